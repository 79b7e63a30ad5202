# Logic through the OpenROAD flow

The calibration and monitor logic (`kahti_logic`) is taken from RTL to a routed, filled and
extracted layout by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2).
`flow/run.sh` runs it and `benches/flow.py` reads the flow's own reports and prints the figures.
The flow times the slow and fast corners in one session, with a 5 % derate, so the bench prints
one set of figures that covers both.

## Running it

You run the whole flow and the bench with

```
PYTHONPATH=model python3 benches/flow.py
```

The bench calls `flow/run.sh`, which empties `build/flow/`, copies the files of `flow/` into it and
runs `make finish` in `$FLOW_HOME` with `WORK_HOME` set to that folder. Nothing is written into
`$FLOW_HOME` or the repository. The RTL files are gathered at run time exactly as the logic bench
gathers them (`kahti.logicsim.sources()`, every `rtl/*.sv`), and their list and checksums are kept
in `build/flow/rtl_files.txt` and `rtl_sha256.txt`. ORFS's own progress is printed as it runs, and
the script exits non-zero when any step fails or the final database, GDS or SPEF is missing.

To read a finished run again without running the flow, you give its folder:

```
PYTHONPATH=model python3 benches/flow.py --run build/flow
```

Either way the bench says whether the RTL on disk still matches the one the run read.

| File | Contents |
|---|---|
| `flow/config.mk` | design configuration |
| `flow/constraint.sdc` | clocks, derates, port budgets and the synchroniser exceptions |
| `flow/tracks.tcl` | routing tracks (MAKE_TRACKS) |
| `flow/fastroute.tcl` | global routing layers and their adjustment (FASTROUTE_TCL) |
| `flow/post_cts.tcl` | timing repair after the clock tree (POST_CTS_TCL) |
| `flow/final_figures.tcl` | slack at each corner and unrouted nets (POST_FINAL_REPORT_TCL) |

The flow's own `make lvs` is known to fail as installed on this machine, so it is left out and was not run here. The flow's KLayout DRC is not run either, and no signoff check reads the routed logic.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and Yosys has `read_slang` built in |
| CORNERS | slow fast | the stock flow repairs one corner only unless both are listed |
| NUM_CORES | 2 | the machine is shared |
| OR_SEED | 1 | fixed seed of the detailed router |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | leaves room for repair buffers and routes without DRC violations |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing takes about a third of the time |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 µm | the root needs buffers along its wire for the same limit |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | port budgets must count from the built tree |
| HOLD_SLACK_MARGIN | 0.05 ns | the flow's last slack can differ from sign-off's by about 25 ps |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are clean only when placed before detailed routing |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | the clk_log period, set here rather than parsed from the SDC |

After the tree is built, `post_cts.tcl` sets `::clock_tree_built`, reads the SDC again from its own
variable (KAHTI_SDC, because SDC_FILE is unset by then), runs `repair_timing_helper` and legalises
the placement. The SDC takes its port budgets from `/opt/signoff/sdc.tcl` (`at_mean_arrival`),
which gives `-clock` alone before the tree and adds a `-reference_pin` at the register nearest the
mean clock arrival once the tree is built.

## Constraints

| Clock | Period | Port |
|---|---|---|
| clk_log | 10 ns | `clk_log` |
| clk_mon | 20 ns | `clk_mon` |

The two clocks are asynchronous clock groups. Cell and net delays are derated by 0.95 early and
1.05 late. Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| Ports | Clock | Max | Min |
|---|---|---|---|
| `wr`, `addr`, `wdata`, `en` (inputs) | clk_log | 3.0 ns | 0.1 ns |
| `rdata`, `band`, `cal_fail` (outputs) | clk_log | 3.0 ns | 0.0 ns |
| `hold`, `cp_en`, `lock`, `lol` (outputs) | clk_log and clk_mon | 3.0 ns | 0.0 ns |
| `ref_lost` (output) | clk_mon | 3.0 ns | 0.0 ns |

The four outputs in the third row mix clk_log state with `ref_lost`, which comes from clk_mon, so
they carry a budget against each clock. `en` is asynchronous and has a budget only so that every
input is constrained.

False paths end only at the first stages of the synchronisers, found by reading `rtl/`. The names
are leaf pins of the flat netlist, and the SDC stops with an error when a pattern matches nothing.

| Crossing | First stage | Direction |
|---|---|---|
| `en` into each reset synchroniser (`log_reset`, `mon_reset`) | `RESET_B` of both flops | asynchronous input |
| count gate of each counter (`gate_sync`) | `meta` | clk_log to clk_mon |
| activity bit into the reference detector | `rise_sync[0]`, `fall_sync[0]` | clk_log to clk_mon |
| count toggle of each counter (`toggle_sync`) | `meta` | clk_mon to clk_log |
| `ref_lost` (`ref_lost_sync`) | `meta` | clk_mon to clk_log |
| clk_mon sampled by the lock detector | `rise_meta`, `fall_meta` | clk_mon to clk_log |

The held count of each counter reaches clk_log without a synchroniser and is cut by the clock
groups alone. It is stable when the synchronised toggle arrives, as `rtl/kahti_count.sv` explains.

The nine negative-edge flops (`lock_detect.fall_meta`, `fall_sample` and seven in `ref_detect`)
are timed on their half cycles, and no exception covers them beyond the two first stages above.
In the final run of the table below, the half-cycle path from `lock_detect.fall_sample` to
`fall_retimed` is the worst setup path of the design, and the recovery checks
from the reset synchronisers to the negative-edge flops are timed against the falling edge
(4.51 ns at `lock_detect` and at least 8.6 ns at `ref_detect`).

## Figures

`violations` adds up routing DRC violations after detailed routing, antenna violations after
routing, unrouted nets, and max slew and max capacitance violations. The slacks are the worst over
the slow and fast corners on the extracted layout (OpenRCX parasitics of the routed design).

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_ns | 4.49 (slow corner, 4.79 at fast) |
| hold_slack_ns | 0.10 (fast corner, 0.24 at slow) |
| cells | 2057 |
| area_um2 | 37235 |
| utilisation_pct | 43.8 |

The figures come from the `flow` bench on `build/flow` (extracted layout), run on the RTL as it
stands with this note. The run took 206 s of wall time and 334 s of CPU time on two threads
(`build/flow/time.txt`), and detailed routing was the longest step at about two minutes. The
first complete run was already clean, so no setting was changed to fix violations or slack.

## What failed on the way

The first pattern for the activity bit's first stages (`rise_sync*0*`) also caught the second and
third stages, because the flop names end in their type (`$_DFF_PN0_`), which holds a 0 as well.
That false path would have hidden two timed stages on each edge. The pattern now matches each
bracket with `?` (`rise_sync?0?$*`), and the written SDC of the run lists only `[0]`.

`check_setup` reported `en` as an input without a delay. It now has the bus budget, and its only
paths, to the reset synchronisers, stay false.

Copying a changed `config.mk` into a finished run folder makes ORFS rerun every step, because the
configuration is newer than each result. `run.sh` always starts from an empty folder, so this
only matters when you rerun a step by hand.
