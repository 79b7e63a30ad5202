Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no
part in it. Each finding below was worked as a concrete case. The table keeps the failing case,
its severity, the fix taken into the plan (or the reason for none) and the test or run that now
covers it. A finding whose test belongs to a part that is not built yet says so, and the part stands
in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At slow the MIM is 10 % high and the band step is about 2 %. The band search can leave the
       lock point S/2 plus one count from mid-tune, more than a 3 % fine range reaches from
       v_mid, so vtune rails and calibration fails.
     - serious
     - Fine range of at least 4 % over a window centred on v_mid at every corner, K_vco of
       450 MHz/V bounded over the reachable lock range, loop re-derived (I_cp·R = 1.88 V).
     - The ``vco`` bench prints each band's fine range, the residual the search allows and
       K_vco over the lock range at typ, slow and fast. The fine range is at least 4.52 % in
       every band against a residual of at most 1.36 % (slow). K_vco over the lock range is 520
       to 722 MHz/V, above the plan's 450 MHz/V ±20 %, so the pump was lowered to 150 µA. The
       model bench's cold start and the logic bench's ``cold_start_boundary`` cases put the
       target on a band boundary.
   * - 2
     - The lock test sampled clk_mon on clk_log edges that can coincide with clk_mon edges, so
       the pattern broke at random and lock never came.
     - serious
     - Sample on both clk_log edges and qualify lock on the stream that keeps its pattern;
       cal_fail 10 µs after hold is released.
     - Logic bench (``make logic``), cases ``cold_start_mid_0``, ``cold_start_mid_1``,
       ``cold_start_boundary_2`` and ``cold_start_boundary_3``: both ÷4 power-up phases, the
       transistor loop's static offset and the dividers' delays in the plant. Lock comes in
       each case (failures 0 of 18 cases).
   * - 3
     - At slow with vtune at 0.9 V the UP stack lacks headroom, UP falls to about 75 % of DN and
       the spur and static error exceed their limits.
     - serious
     - Window 0.3 V to VDD − 0.3 V, replica OTA equalising UP and DN at the output voltage,
       rail-to-rail dump buffer, reset pulse of at most 150 ps.
     - The ``pump`` bench prints UP and DN at both window ends and the spur at the worse of
       them, at typ, slow and fast. UP and DN agree within 2.6 % (slow) and the worst spur is
       −54.2 dBc (fast).
   * - 4
     - A reference lost just after a toggle is flagged after about 8 clk_mon cycles, 165 to
       175 ns with the VCO 3 % slow.
     - serious
     - The detector runs on both clk_mon edges and flags after 6 ticks without an edge.
     - Logic bench case ``reference_lost`` (flag time checked against 160 ns). ``lostref`` bench
       on the transistor loop with the extracted core: 105.8 / 106.0 / 105.4 ns at typ / slow /
       fast from the last reference edge at the stop that raises activity, with the VCO 2.7 to
       3.1 % slow at the flag (``doc/notes/loop-lost-reference.md``).
   * - 5
     - Within one band the VCO is at most about 2.7 % off, under two counts of a 64-count
       window, so a ±2-count test never drops lock when vtune rails.
     - serious
     - The phase-pattern test keeps running after lock, and a broken pattern or a monitor flag
       drops lock and sets lol.
     - Logic bench case ``band_step``: lol within one window after the band moves 1.5 % and
       vtune rails.
   * - 6
     - With no clk_mon the search waits forever, and with no reference at power-up nothing
       starts and ref_lost stays low.
     - serious
     - ``en`` starts bias and VCO with band 3, every count handshake has a timeout, a global
       timer raises cal_fail at 28 µs, and ref_lost resets to 1.
     - Logic bench cases ``clk_mon_dead`` (handshake time-out, cal_fail, missing-clock status)
       and ``reference_missing`` (ref_lost stays 1). The loop bench starts the bias and VCO
       from ``en`` with band 3.
   * - 7
     - A lost reference leaves DN on, vtune on a rail and lock high, and the loop re-acquires
       from the rail with lock still asserted.
     - serious
     - ref_lost drops lock, sets lol and asserts hold from the clk_mon domain, which parks
       vtune at v_mid.
     - Logic bench cases ``reference_lost`` (lock drops, hold asserted) and
       ``reference_back`` (lock qualified again). ``lostref`` bench on transistors at typ, slow
       and fast: lock low, lol high, cp_en low and hold high 15 ns after the flag, and vtune,
       which DN had taken to 0.03 to 0.06 V, within 15 mV of v_mid over the last 15 ns.
   * - 8
     - At 125 °C the coil's Q is 8, so 2.0 mA of tail gives less than the planned 0.9 V
       differential peak.
     - minor
     - Tail of 2.5 mA, amplitude budget of 0.7 V at slow, dividers and buffer sized for it.
     - The ``vco`` bench prints the amplitude at typ, slow and fast: 0.78 V differential peak
       at slow.
   * - 9
     - CI near 30 to 40 minutes when the loop bench re-measured every block.
     - minor
     - The loop bench measures only K_vco, I_cp and the divider delay, then runs 0.7 µs.
     - The loop bench prints the cost of a step from its 20 ns run (6.2 ms at typ, about 25
       minutes a corner for the 0.7 µs settling run). A whole CI run took 40 minutes on 8
       cores.

Cases of the project's own review
---------------------------------

These cases were found while the first cut was checked against the first review's fixes. They are
numbered P1 to P3 to keep them apart from the second round below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A slow part picks its band at −40 °C and heats to 125 °C while locked. The coil's Q
       and the MOS capacitance lower the frequency, and nothing searches the band again, so
       vtune can leave the window.
     - serious
     - None needed. The fine range was sized to at least 4.5 % in every band, which leaves
       window to spare after the band is kept from one temperature end to the other.
     - ``vco_drift`` bench and the project's row ``drift_headroom`` (at least 0 mV): 233.1,
       178.1 and 147.8 mV at typ, slow and fast (schematic, CI run).
   * - P2
     - With the pump dead or vtune pinned, a 0.15 % error slips a reference cycle every 3.3 µs,
       yet each window counts 64 or 65 and one of the two sampling edges keeps its pattern.
     - serious
     - The sampling edge and its pattern are latched when lock is qualified, and every later
       window is compared with that edge, so slow drift accumulates and drops lock.
     - Logic bench case ``drift_latched_edge``: a 0.15 % drift after lock drops lock.
   * - P3
     - Bandwidth and margin judged at one tuning voltage. A part that locks where the varactor
       is flatter can fall below 2.8 MHz while the row passes.
     - serious
     - The model runs at the smallest and largest K_vco over the reachable lock range of every
       band that can hold lock, and reports the worst margin and the crossover farthest from
       4 MHz.
     - ``model`` bench at typ, slow and fast: the worst margin is 58.2°, 58.6° and 56.4° and the crossover farthest from 4 MHz is 4.67, 4.97
       and 4.42 MHz at typ, slow and fast (schematic, CI run).

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - At ss, 1.14 V, −40 °C the start-up's kick device overrode the bias OTA, and every current
       was 35 % high.
     - serious
     - The start-up's sense device is a copy of the tail diode, which sinks about 10 µA
       against a pull-up of 0.3 to 1.0 µA at every corner, so the leg lets go once the tail
       carries 3 to 10 % of its current (``doc/notes/bias-startup-release.md``).
     - ``bias`` bench at −40 and 125 °C of typ, slow and fast, rows ``bias_offset`` (at most
       5 mV), ``bias_settle`` and ``bias_leg_off``: offset at most 1.04 mV (slow, 125 °C), every current within 0.0004 % of its
       operating point and the leg off within 0.066 µs (schematic). The four crossing corners meet the
       same rows (``doc/crossings.md``).
   * - 11
     - No bench started the bias from en, so two stable states at ss cold could go unseen.
     - serious
     - The bias bench steps en and ramps the supply slowly, loaded by the blocks' bias inputs
       and the tail filter.
     - ``bias`` bench transients, rows ``bias_settle`` (every current within 2 %) and
       ``bias_leg_off`` (leg off by 0.5 µs) at −40 and 125 °C of every corner.
   * - 12
     - The vco, vco_drift, pn and div benches fed their bias pins from ideal 100 µA sources.
     - serious
     - Each of them takes its bias from the bias block, loaded as in the top level.
     - ``vco``, ``vco_drift``, ``pn`` and ``div`` benches (``xbias`` in each deck), run in CI
       at the corners their rows name.
   * - 13
     - Margin near 54° at fast with the lowest tuning voltage, crossover 2.95 to 4.1 MHz.
     - serious
     - The model carries R3, the varactor capacitance, the sense branch and the oscillator's
       slow share. C2 removed, sense branch 500 kΩ into 0.1 pF, I_cp 150 µA, R and C1 at
       8.9 kΩ and 19.9 pF (``doc/notes/loop-recentring.md``).
     - ``model`` bench at every corner and both K_vco ends: margin 58.6° / 58.4° at typ, 59.9° / 59.1° at slow and 56.4° / 56.9° at fast at
       the lowest / highest K_vco, crossover 3.77 to 4.97 MHz over every corner (schematic, CI
       run). The specification's 55° is met everywhere. The plan's 57° is missed at fast by 0.6°,
       and its 4.9 MHz at slow by 0.07 MHz.
   * - 14
     - The lock error was the static offset alone, and the pump bench's fb came from a kit
       inverter.
     - serious
     - The loop bench prints the mean offset, the residual about it and the vtune drift. The
       pump bench takes fb from the real TSPC stage with its ÷4 load. The detector's static
       offset is trimmed in the PFD (``doc/notes/pfd-offset-trim.md``).
     - ``loop`` bench: lock error 5.9 / 17.4 / 5.6 ps, mean offset 5.1 / 9.0 / 4.0 ps, residual 1.2 / 8.4 / 1.6 ps and vtune drift 2011 / 983 / 2392 µV over the last 20
       cycles at typ / slow / fast, 0.3 µs settling run with the pump enabled about 75 ns into the run, and 320 cycles
       at every corner (schematic, CI run; ``doc/notes/loop-count-window.md``). ``pump`` bench: nominal static error 0.3, 6.6 and 11.3 ps at typ, slow and fast, at most 26.7 ps
       over ten mismatch samples at typ, worst spur −56.5 dBc (slow).
   * - 15
     - Tail flicker set the 1/f³ corner through a large c0.
     - serious
     - Tail gate filtered (150 kΩ, 12 pF, bypassed by hold). The common-mode conversion was
       not reduced, so the c0 stretch row stays missed (pending).
     - ``pn`` bench: 1/f³ corner 126.1 kHz at typ and 110.8 kHz at slow, L(1 MHz) −103.6 and −106.3 dBc/Hz,
       c0 0.345 and 0.257, c0 of differential kicks 0.004 and −0.003 (estimates, vtune through the loop filter). Not run at fast.
   * - 16
     - In lock every other clk_log edge fell within 0.1 ns of a clk_mon edge, so the lock
       detector could latch the near stream.
     - serious
     - The monitor's ÷4 is clocked from fb's complement (``xmon1`` on ``fbb`` in
       ``ip/pll.sp``), so every clk_mon edge sits 2.5 ns from both clk_log edges.
     - Logic bench cold-start cases with the transistor loop's offsets and the dividers'
       delays. ``lostref`` bench on transistors: the nearest clk_mon edge to a clk_log edge in
       lock is 2.32 / 2.25 / 2.37 ns at typ / slow / fast.
   * - 17
     - A lost reference left cp_en high and vtune about 0.4 V low.
     - serious
     - ref_lost forces cp_en low as well as asserting hold.
     - Logic bench case ``reference_lost`` checks cp_en low and hold high after the flag. The
       planted fault ``tests/faults/logic_ref_lost_pump.patch`` removes the gating and the
       bench catches it. ``lostref`` bench on transistors: cp_en is low and hold high after the
       flag at every corner, and the bench fails if vtune ends outside the tuning window.
   * - 18
     - The pump bench stood 400 fF in for the varactors and took K_vco from one slope. The vco
       bench lacked the 12 fF wire on each tank node.
     - minor
     - The pump bench loads the filter with the running core at each tuning voltage and takes
       K_vco on both sides of each. The vco, vco_drift and pn benches carry 12 fF on each tank
       node.
     - ``pump`` bench figures ``kvco_lo_mhz_per_v``, ``kvco_mid_mhz_per_v``,
       ``kvco_hi_mhz_per_v`` and the spur at each. ``vco`` bench at every corner.
   * - 19
     - The closed-loop −3 dB bandwidth is about 1.5 times the crossover.
     - minor
     - The row judges the open-loop crossover, and the model bench prints both.
     - ``model`` bench figures ``bw_mhz`` and the closed-loop bandwidth range: crossover 4.67, 4.97 and 4.42 MHz against a closed-loop −3 dB bandwidth of 6.5 to 7.8,
       6.4 to 8.4 and 6.2 to 7.4 MHz at typ, slow and fast.
   * - 20
     - CI took 43.5 to 48 minutes and up to 205 CPU-minutes.
     - minor
     - The loop bench is listed first, which does not set the order in which signoff starts
       the runs (R7). A pump mismatch sample runs only its static error. The
       model's jitter estimate runs at typ and the pn bench at typ and slow, where rows judge
       them. The drift bench sweeps only the bands near 6.4 GHz, and the model's noise run leaves
       out the pn bench's checks of c0.
     - A clean-clone run of ``.ci/run`` took 47.7 minutes of wall time and 212.5 CPU-minutes (user and
       system time of the whole run), with both configurations ending SIGNOFF OPEN. Other
       simulations shared the machine during that run, and the pump bench, which did not change,
       took 265 to 278 s a corner against 180 s in the earlier 173-minute run on an idle machine.
       The 200-minute budget is not shown met until a run on an idle machine.
   * - 21
     - vtune carries about 75 mV at twice the carrier in the locked loop, while the pn and vco
       benches hold vtune stiffly.
     - serious
     - The vco, vco_drift and pn benches feed vtune through the loop filter. No gate capacitor is
       drawn, because 0.2 pF already takes the margin at fast to 54.0° (``doc/notes/vtune-gate-capacitor.md``).
     - ``vco`` bench at typ: 73.6 mV of 2f0 ripple at band 3 and v_mid (``ripple_2f0_mid_mv``), every
       band point within 0.04 % of the stiff feed. ``pn`` bench at typ: −103.6 dBc/Hz at 1 MHz, 0.8 dB
       above the stiff feed (estimates). Gate capacitors of 0.2 to 1 pF in scratch runs at typ and
       the model bench at fast (schematic).

Cases of the drawn core
-----------------------

These cases were found when the oscillator core and its band bank were drawn, and D9 in a later
run of the kit's rules on the drawn core. They are numbered D1 to D9, and D1 and D2 are findings
22 and 23 of the third review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The drawn tank carried about 159 fF a side of wiring (outp to vdd 72 fF), and on the
       extracted core band 0 topped out at 6.144 GHz at typ against 6.84 GHz on the schematic.
     - serious
     - Pairs drawn again with 4 um fingers, one gate bar a row, 60 % contacts and 20 % vias at
       opposite ends, and drain bars away from the source and gate bars. The extracted sum on
       outp and on outn is 66.5 fF (``doc/notes/vco-layout-tank-wiring.md``). The tank is not
       re-centred yet, so the high-edge row is still missed at every corner.
     - ``signoff run signoff/kahti_vco.toml`` in CI: DRC zero errors, LVS matched, and the
       ``vco`` bench on the merged extracted core at typ, slow and fast. Band 0 tops out at
       6.406, 6.478 and 6.263 GHz (row: at least 6.53). Capacitor sums from ``make extracted``.
   * - D2
     - signoff's extraction gives one device a finger, 774 transistors against 60, and a vco
       point ran about eight times slower, so the vco bench at one corner passed 30 minutes.
     - serious
     - ``layout/merge_fingers.py`` merges each group of fingers with m (never ng), keeping every
       extracted capacitor, and ``signoff/kahti_vco.toml`` gives the result through ``extracted``
       (``doc/notes/vco-layout-finger-model.md``).
     - ``tests/test_merge_fingers.py``. Scratch runs at typ: merged and signoff's extraction agree
       to five digits at band 0 top, band 3 mid-window and band 7 bottom, at 2.9 s against 21.2 s
       of CPU a point. The whole vco bench takes about 2.7 minutes a corner.
   * - D3
     - Rows with one gate bar and the generator's guard ring break pSD.i and pSD.j in the kit's
       maximal deck at the end without a gate bar.
     - minor
     - The pair rows carry rings drawn by the script, 0.1 um further out at that end
       (``doc/notes/vco-layout-gate-bar-ring.md``).
     - signoff's DRC in ``signoff run signoff/kahti_vco.toml``, in CI.
   * - D4
     - A via left out in the drawn bank (one side's bottom plates cut from their switch) must be
       caught.
     - serious
     - ``tests/faults/bank_tab_via.patch`` plants it in a copy, redrawn with ``make layout``.
     - signoff's fault check in ``signoff run signoff/kahti_vco.toml``: LVS fails on the copy.
   * - D5
     - After the redraw the extracted core topped out at 6.263 GHz at fast, and the schematic ran
       about 10 % faster than the drawn core, so both could not meet the range rows.
     - serious
     - Tank re-centred on the merged extracted netlist: 0.38 nH coil halves, 108 fF bank units,
       30.48 um varactors with 455 fF couplers (``doc/notes/vco-recentring-drawn.md``). Every bench
       of ``signoff/kahti.toml`` that holds the core takes the merged extracted netlist, and the
       12 fF estimated on each tank node left ``ip/pll.sp`` and the decks.
     - ``vco`` bench at typ, slow and fast in both configurations: bottom edge 5.923 to 5.985 GHz,
       top edge 6.721 to 6.852 GHz, at least 2.9 % beyond each edge. ``make crossings`` for the
       four crossing corners (``doc/crossings.md``).
   * - D6
     - The smaller coil and larger bank took the amplitude at slow in band 7 to 0.67 V, under the
       0.7 V budget.
     - serious
     - Tail mirror ratio raised from 28 to 49.
     - ``vco`` bench at slow: 0.72 V differential peak (``amp_min_v``). ``pn`` bench at slow:
       −112.1 dBc/Hz at 1 MHz (estimate).
   * - D7
     - With the extracted core's lower K_vco at fast (442 to 545 MHz/V), the phase margin at fast
       fell to 53.0°.
     - serious
     - C1 raised from 19.9 to 24.9 pF, which lowers the zero and leaves the crossover in place
       (``doc/notes/loop-c1-drawn-core.md``).
     - ``model`` bench: 57.1° at typ, 56.9° at slow and 56.3° at fast.
   * - D8
     - signoff includes a cell given by its own netlist instead of copying it, so the benches that
       read the core's subcircuit from the netlist stopped with "the netlist holds no vco_core".
     - serious
     - The benches read the netlist through ``kahti.spice.netlist_text``, which follows includes.
     - ``tests/test_netlist_text.py``, and the ``model``, ``loop``, ``pn`` and ``pump`` benches on
       the extracted core.
   * - D9
     - The Metal5 bottom plates of the third-section coupling caps lay 0.4 um from the bank's,
       both wider than 10 um over a 16.8 um run, where rule M5.f asks 0.6 um. signoff's DRC,
       which runs the kit's deck, passed the core, because the deck's separation is shielded here.
     - serious
     - Coupling caps placed at ``coupling_x``, 0.6 um of Metal5 beyond the bank's plates
       (``doc/notes/vco-layout-coupling-cap-space.md``).
     - KLayout's separation with ``transparent`` on the drawn core: no Metal5 pair (two markers
       before). ``vco`` bench of ``signoff/kahti_vco.toml`` at typ: band edges 5.9868 and
       6.8200 GHz (extracted core). Clean-clone CI run of commit 4216d7f: every row of both
       configurations has the verdict of the run before the move.

Cases of the loop around the drawn C2
-------------------------------------

These cases were found when C2 was drawn and the loop re-centred on the drawn core. L1 is
finding 24 of the third review, L2 finding 25 and L6 finding 30.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - No C2 was drawn. The ripple pole rested on 0.16 pF of pump output and the varactors behind
       R3, so at fast the margin fell by about 1° for every 100 fF on the pump node, and each
       pump pulse lifted the pump node by I_cp·R at once.
     - serious
     - C2 of 1.0 pF cap_cmim, 3.4 times the 0.29 pF of pump output, sense branch and wire. Pump
       at five units (251 µA at typ), R 4.0 kΩ, C1 50 pF (``doc/notes/loop-c2-drawn.md``).
     - ``model`` bench at typ, slow and fast: margin and crossover at every lock point and both
       K_vco ends. ``pump`` bench: spur and UP and DN currents at both window ends.
   * - L2
     - The model's exp(−sT/2) overstated the sampling lag while the divider delay and the
       detector-to-pump latency were left out, and the detector gain came from two placements
       on one side of lock. The margins came from a hand-written root search.
     - serious
     - The open loop is a ``control`` transfer function, the sampled loop its exact discrete-time
       form with the latency, and the margin comes from ``control.stability_margins``. The
       detector's gain is the slope over placements on both sides of the zero-charge lag. The
       plant's pump follows the pump's DC curve and its pump node carries C2 alone.
     - ``tests/test_phasemodel.py`` (a pure delay, K/(z − 1) in closed form, the sampled loop
       against the event-driven settling run and against G summed over its images, both orders
       of ``spread``, garbled inputs), ``tests/test_lockmeas.py``, ``tests/test_plant.py``.
   * - L3
     - The detector's gain near lock is 1.4 to 1.6 times the pump current, because the PFD's
       pulse widths move faster than the lag. Filter values chosen from the pump current alone
       (R 5.6 kΩ, C1 32 pF) gave 48.5° and a crossover up to 5.7 MHz.
     - serious
     - R chosen from the measured gain, and C1 raised to keep the zero near a fifth of the
       crossover.
     - ``model`` bench at typ, slow and fast (``detector_gain_ua`` beside ``icp_ua``).
   * - L4
     - With the model's settling run at the gain near lock for every pulse, the loop bench's
       model comparison missed its row (24.0 % at typ, 26.3 % at fast).
     - serious
     - The settling run takes each pairing's charge from the detector's placements and grows it
       at the pump's current beyond them (``doc/notes/model-detector-charge.md``).
     - ``loop`` bench at typ, slow and fast (``model_error_pct``). ``tests/test_phasemodel.py``.
   * - L5
     - The wider pump switches moved the detector's zero-charge lag to +16, +24 and +6 ps, and C1
       of 50 pF took vtune too long to reach v_mid with hold asserted, so the logic bench's
       lost-reference case left vtune 40.3 mV from v_mid after 2 µs (limit 20 mV).
     - serious
     - PFD trim cut from 2.3 to 0.6 kΩ. Hold gate widened fourfold and the v_mid divider lowered
       to a 1.5 kΩ source, which takes the hold time constant from 1133 to 687 ns at typ.
     - Detector deck at typ, slow and fast (``doc/notes/pfd-offset-trim.md``). ``logic`` bench
       (``reference_lost``) on the typical plant of the new filter.
   * - L6
     - On a frequency step from the window's bottom end at slow the model departed from the
       transistors (lag peak 711 ps against 538 ps), and a wobble rode on the settling tail.
     - serious
     - A large-signal settling model (``kahti.stepmodel``) that follows the measured tuning curve,
       the pump's DC curve, the charge that a held pump gives for each lag and the equaliser's
       fitted response. The wobble is the pump's equaliser loop, which rings with a 164 ns period
       (``doc/notes/loop-frequency-step.md``).
     - ``make freqstep`` outside CI, at slow on the final filter, a step of −148.7 MHz: peak lag
       1577 ps on transistors against 1620 ps in the large-signal model (13.7 %), while the linear
       model misses by 60.7 %. The top end of the window and the other corners were not run.
   * - L7
     - A clean-clone CI run took 239.1 CPU-minutes against 200, because the margin fault reruns the
       whole model bench, the detector deck ran at 2 ps steps, the pn bench ran its checks of c0
       and the loop bench ran its preset deck apart from the settling run. The jitter estimate
       can't have a bench of its own, because the locked jitter row reads ``model.jitter_ps``.
     - minor
     - Detector deck at 5 ps, the pn bench's checks of c0 under ``make pn-checks``, and the
       reference placed within the settling run (``doc/notes/ci-cpu-budget.md``).
     - Clean-clone ``.ci/run``: 46.7 minutes, 199.9 CPU-minutes, exit 0.
   * - L8
     - With the full 0.5 ns step at fast, the preset that left the least movement ended on a slow
       undershoot, a lock error of 49.31 ps (limit 50 ps).
     - serious
     - The preset is the one whose last 20 cycles in the model stay closest to lock
       (``doc/notes/loop-settling-run.md``).
     - ``loop`` bench in the same CI run: 13.64, 4.28 and 25.12 ps at typ, slow and fast.

Cases of the logic's own reading
--------------------------------

These cases were found by running the logic bench's harness and typical plant on cases of the
review's own, and by reading the RTL. They are findings 26 to 29 of the third review and one
found with them. Every run named is the logic bench (RTL in Icarus on the phase-domain model,
typical plant, ``doc/notes/logic-repairs.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Bit 1 stuck at 0, bit 0 stuck at 0 and bit 2 stuck at 1 lock on bands 1, 2 and 4 with no
       flag, and the stuck-band figure came only from plants where no band can lock.
     - serious
     - Each trial must move the count by at least half of its bit's step, and the chosen band may
       count at most 5 above 256; otherwise cal_fail with CAUSE bit 3.
     - Six ``stuck_typ_*`` cases: four flagged, the worst at 17.60 µs; bit 1 at 1 and bit 2 at 0
       unseen, because band 3 needs those values.
   * - G2
     - A 1 µs dropout at 7, 9 or 13 µs ends in cal_fail at 29.01 µs (CAUSE 0x44) although the
       loop locks, and with timers cleared a reference dropping out every 10 µs would restart the
       search for ever.
     - serious
     - A dropout before the first lock restarts from step 1 with every timer cleared, and the
       third sets cal_fail with CAUSE bit 7.
     - ``dropout_4us`` to ``dropout_21us`` lock (26.56 to 39.69 µs after en);
       ``dropout_every_10us`` ends in cal_fail at 31.03 µs, CAUSE 0xC0.
   * - G3
     - STATUS bits 0 and 1 take the raw ref_lost from the clk_mon domain, and the bus shows a lost
       reference only for 60 to 100 ns after it returns.
     - moderate
     - Both go through the two-flop synchroniser into clk_log, and STATUS bit 3 is a sticky
       lost-reference bit cleared by writing 1. The pins carry the live flags.
     - ``reference_sticky``.
   * - G4
     - The lost-reference flag time was taken from the first missing edge at one clk_mon phase
       (103.5 ns).
     - moderate
     - Measured from the last edge present at 16 stop positions 5 ns apart, at the lock point
       and with band 5 forced.
     - ``reference_lost`` and ``reference_lost_band5``: worst 114.9 ns, at the 0 ns stop. The
       ``lostref`` bench stops the transistor loop's reference at that position.
   * - G5
     - STATUS read 0x88 after reset against the documented 0x00, and the handshake timeout fired
       at 65 cycles against 64.
     - minor
     - STATUS reads 0x80 after reset (busy from en) as documented, and the timeout fires at 64.
     - ``registers`` (20 reads in the first 400 ns) and ``clk_mon_dead``.

Findings of the lost-reference bench and the datasheet
------------------------------------------------------

These were found while the lost reference was run on the transistor loop and the datasheet was
written. The runs are ``signoff sim signoff/kahti.toml lostref --corner CORNER`` on the extracted
core (``doc/notes/loop-lost-reference.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A detector state loaded by hand put an 8.7 ns activity pulse between two rising clk_mon
       edges, and ref_lost rose 2.9 ns after the stop.
     - serious
     - The loaded state is the RTL's own in steady state at the same clock phases, for either
       clk_mon phase.
     - Icarus runs of the bench's logic at four start times and both clk_mon phases flag
       102.682 ns after the last clk_log edge, as a run that was never loaded does. ``lostref``
       at typ, slow and fast: 105.8, 106.0 and 105.4 ns.
   * - R2
     - With DN left on until the flag, vtune reaches the low rail within nanoseconds and the
       oscillator is 2.7 to 3.1 % slow at the flag, which stretches the six ticks by about 3 ns.
     - minor
     - None needed: the flag stays 54 ns inside the specification's 160 ns, and hold brings vtune
       back to v_mid within about 5 ns of the flag.
     - ``lostref``: ``vco_drop_pct``, ``vtune_flag_v`` and ``vtune_after_v`` at every corner.
   * - R3
     - Hold connects v_mid to C1, which DN discharged, so v_mid sags by 30 to 48 mV after the
       flag and recovers with the hold time constant (about 0.7 µs at typ, model bench).
     - minor
     - None taken. vtune follows v_mid within 15 mV, so the oscillator parks about 20 to 30 MHz
       below its centre until C1 has recharged.
     - ``lostref``: ``v_mid_sag_mv`` and ``vtune_from_mid_mv`` at every corner.
   * - R4
     - Icarus cannot step back when ngspice rejects a time step, and the d_cosim shim reports
       an error for each such span, which voids a run.
     - moderate
     - The bench reads each report, fails above 100 ps and prints the count and the largest,
       because an input edge in that span reaches the logic at most that much early.
     - ``lostref``: at most 2 such spans a run, largest 1.7 ps (slow).
   * - R5
     - ``make`` printed nothing for about 20 minutes while the loop bench ran.
     - minor
     - Each make target that runs a bench follows the bench's ``command.log`` as it is written
       (``tools/follow_bench.sh``), and the README gives each target's time.
     - ``make logic`` printed the logic bench's case lines as they came. The other targets use the
       same script and were not run this way.
   * - R6
     - The ISF's DC term c0 stays at 0.077 on the drawn core at typ against the stretch row's
       0.05. It comes from the common mode: the top of the swing sits above VDD, so a
       common-mode current changes the amplitude and through it the frequency.
     - minor
     - Three changes to the schematic core were measured (``doc/notes/pn-c0-attempts.md``). A
       weaker PMOS pair with a stronger NMOS pair gives 0.027, but it has not been drawn and it
       gives up the matched pairs. A tail MIM (0.102) and a stiffer well bias (0.099) do not help.
       The row stays open.
     - ``signoff sim`` of a configuration without the drawn cells, ``pn`` at typ for each attempt
       (schematic core 0.095), and ``vco`` and ``pn`` at slow for the weaker PMOS pair.
   * - R7
     - CI took more than its 200 CPU-minutes once the lostref bench was added, and signoff starts
       the runs in the order of the rows, so the loop bench starts late whatever the bench order.
     - moderate
     - The benches' transients use KLU, and CI runs six simulations at a time
       (``doc/notes/ci-cpu-budget.md``).
     - A cut of the settling run with the pump on took 42.8 s of CPU with KLU against 55.2 s with
       Sparse, run side by side. The CI run of commit afbfc25 printed the same figures as that of
       commit 4d17615, but for the spur at slow (−67.10 against −67.11 dBc) and the bias settling
       error (0.00034 against 0.00033 % at typ). The run took 401.3 CPU-minutes, so the budget stays open
       in ``signoff/pending`` (``ci_time``) with the cost by bench and what further cuts would weaken.
   * - R8
     - Documents gave a stale crossover, claimed it met everywhere and gave one stop position's
       flag time as general.
     - minor
     - Each now gives its run's figures and conditions.
     - Read against the datasheet's table of the b473cf1 CI run and ``doc/crossings.md``.

Findings of the fourth review: detector, pump and loop
------------------------------------------------------

These are findings 31 to 34, 38, 41 to 43, 45 and 50 of the fourth review. Unless a row says
otherwise, the run is the clean-clone CI run of commit b473cf1 (pump bench on the schematic,
model bench on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - With the pump's output held at lock, the detector's slope peaked at 409 / 335 / 433 µA
       within ±20 ps of lock (typ / slow / fast) against 224 to 234 µA beyond ±140 ps at typ,
       because a short pulse cut off the pump's turn-on and the kit NAND of the cut was slower
       when both inputs switched together.
     - serious
     - Both outputs end on one cut from a hand-written NAND with two pull-down stacks in opposite
       order, the flops are cleared by that cut, and the common pulse is set by 1.3 kΩ with
       20 fF (``doc/notes/pfd-detector-slope.md``). The flat slope then needed the pump at seven
       units (``doc/notes/loop-seven-unit-pump.md``).
     - ``pump`` bench slope run at every corner: largest over smallest slope within ±50 ps of lock
       1.134 / 1.197 / 1.166 (typ / slow / fast), slope at lock 414 / 337 / 492 µA and 259 / 223 /
       309 µA beyond ±100 ps. The pulses at lock are 157 / 236 / 112 ps (UP) and 249 / 358 / 181 ps
       (DN), and the spur is −61.75 / −58.45 / −64.24 dBc. ``detector_swing`` is a project row and
       stands in ``signoff/pending`` at slow and fast, with eight attempts on the PFD and one on
       the pump recorded.
   * - 32
     - The pump's equaliser had 26 / 22 / 30° of margin and rang near the loop's bandwidth; its
       zero sat above its crossover.
     - serious
     - Zero near 5 MHz, below the crossover: 6 kΩ with 5.3 pF on vp
       (``doc/notes/pump-equaliser-margin.md``, ``doc/notes/loop-seven-unit-pump.md``).
     - ``pump`` bench, Tian's injections at both window ends, every corner: 59.1 / 61.8 / 57.7°, the
       worse of the two ends. Project row
       ``pump_eq_margin`` (at least 55°).
   * - 33
     - A 600 ps pairing delivered 56 to 65 % of the DC current's charge at the window's low end,
       because the idle side drained the dump node; at the top end the idle current lifted it.
     - serious
     - 4.5 pF on the dump node and a buffer with 100 µA tails (``doc/notes/pump-dump-pairing.md``).
       The node now holds, but the charge share is still short: the rest goes into the pump's
       switch and output nodes while the output moves on C2.
     - ``pump`` bench, 600 ps pairings of both signs at both window ends, every corner:
       excursion 42.4 / 35.9 / 49.0 mV, share 53.7 / 57.2 / 50.3 %. ``pump_pairing_share`` stands in
       ``signoff/pending`` with
       three attempts.
   * - 34
     - The equaliser's and dump buffer's tails ran in triode, and the equaliser's crossover spread
       2.5 times over the corners.
     - moderate
     - The spread is stated with its margin rather than removed: two working tails stay in
       triode at slow, and the margin holds over the whole spread
       (``doc/notes/pump-equaliser-margin.md``).
     - Tail operating points (Vds, Vdsat, current) in the ``pump`` bench's log at both window
       ends, every corner.
   * - 38
     - The PFD and dividers were over the plan's noise budget at typ.
     - moderate
     - The budget is restated for kit cells (finding 45). The longer common pulse adds pump
       noise, which the jitter estimate carries.
     - ``model`` bench jitter by source at typ (estimated): 0.308 ps in all, with the pump's share
       139 fs against 96 fs before the longer pulse and the seven units, and the PFD's 210 fs.
   * - 41
     - A slope that swings by 1.67 to 1 near lock leaves no room in the crossover targets.
     - serious
     - As finding 31. The filter keeps 4.0 kΩ and 50 pF with the pump at seven units, which puts
       the crossovers 4 % below the middle of the 3.0 to 4.9 MHz targets.
     - As finding 31, and ``model`` bench margin and crossover over the slope window (finding 42).
   * - 42
     - The judging window rested on typical samples at the lock point alone, while mismatch moves
       the lock point by up to about 41 ps at 3 σ.
     - serious
     - ``pm_deg`` and ``bw_mhz`` are the worst over the detector's slope within ±50 ps of the lock
       point, from placements of the model's own, as well as over the lock range and both K_vco
       ends (``doc/notes/loop-detector-slope-window.md``).
     - ``model`` bench at every corner: ``pm_deg`` 58.08 / 57.55 / 57.43° and ``bw_mhz`` 3.018 /
       2.992 / 2.804 MHz. The fast figure is 0.004 MHz above the limit, and slow and fast miss the
       3.0 MHz target. ``tests/test_pll_slopes.py``.
   * - 43
     - 2 pF cannot hold the dump node within 70 mV through a 600 ps pulse at fast.
     - serious
     - 4.5 pF and the stronger buffer (finding 33).
     - ``pump`` bench dump excursion at both window ends, every corner: 42.4 / 35.9 / 49.0 mV.
       Project row
       ``pump_dump_excursion`` (at most 70 mV).
   * - 45
     - The plan's −125 dBc/Hz for the PFD and dividers cannot be met with kit cells.
     - serious
     - The budget is what kit cells give, about −111.5 dBc/Hz in band, five times inside the
       jitter limit. A hand-written PFD and reference path is a later step.
     - ``model`` bench jitter by source at typ (estimated), as finding 38.
   * - 50
     - The loop was never judged at the crossing corners.
     - serious
     - The model bench is part of ``make crossings``, with the same targets and slope window as
       the three corners.
     - ``make crossings`` (``crossings/run.py --bench model``) on commit b473cf1, recorded in
       ``doc/crossings.md``: margin 60.44 / 55.31 / 57.53 / 58.52° and crossover 2.499 / 2.274 /
       3.055 / 2.676 MHz at ``slow_cold`` / ``fast_hot_low`` / ``ss_passives_bcs`` /
       ``ff_passives_wcs``. The three crossover misses stand in ``signoff/pending``
       (``crossing_loop_bandwidth``).
