#!/usr/bin/env python3
"""Logic bench"""

import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from kahti import logicsim
from kahti.logicsim import LogicSimError
from kahti.plant import PlantParams

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "benches" / "logic"

# Typical plant
# Typed in from the typ model bench run of the re-centred loop (C2 of 1.0 pF, R 4.0 kOhm, C1 50 pF,
# five pump units), which simulated the VCO core and bank from the extracted layout and every
# other cell from the schematic. That run measured the band frequencies at v_mid, R, C1, C2 (the
# pump node, the pump's own capacitance and wire included), R3, C3 (the varactors at the lock
# point), the sense branch, the pump's DC curve, its current at the lock point (icp), the divider
# delay and the detector's zero-charge lag (fb 2.0 ps behind ref, so static_offset is negative).
# The hold time constant is that bench's hold deck rerun at typ after the hold gate was widened
# and the v_mid divider lowered to a 1.5 kOhm source. v_low and v_high are the pump's reach on the same DC sweep
# (pump.txt), and K_vco is the slope of the run's band 3 tuning staircase at its lock point of
# 0.6085 V. The sweep stops 20 mV short of each rail. The curve's end points at 0 and 1.2 V are
# extrapolated to no current, because a source with no headroom left gives none.
# The logic clock delays were measured once with the kit at typ: ref to clk_log 126 and 151 ps,
# fb falling to clk_mon 291 and 317 ps (rising and falling edges, the model takes the mean).
TYP = PlantParams(
    band_hz=(6.6550e9, 6.5624e9, 6.4703e9, 6.3999e9, 6.3254e9, 6.2497e9, 6.1789e9, 6.1151e9),
    kvco_hz_per_v=570e6,
    v_mid=0.6,
    v_low=0.06,
    v_high=1.11,
    icp=251.6e-6,
    pump_voltage=(0.00, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.10, 0.11, 0.12, 0.13, 0.14, 0.15,
                  0.17, 0.19, 0.21, 0.24, 0.27, 0.33, 0.50, 0.73, 0.83, 0.88, 0.91, 0.94, 0.96, 0.98, 1.00,
                  1.02, 1.04, 1.06, 1.08, 1.10, 1.12, 1.14, 1.16, 1.18, 1.20),
    pump_up=(158.4e-6, 158.4e-6, 161.3e-6, 164.5e-6, 168.1e-6, 172.1e-6, 176.5e-6, 181.4e-6, 186.8e-6, 192.5e-6,
             198.4e-6, 204.3e-6, 210.1e-6, 215.4e-6, 220.3e-6, 228.6e-6, 234.7e-6, 239.1e-6, 243.3e-6, 245.6e-6,
             247.9e-6, 250.4e-6, 251.4e-6, 249.9e-6, 247.1e-6, 243.7e-6, 238.0e-6, 232.3e-6, 224.9e-6, 215.5e-6,
             203.9e-6, 190.0e-6, 173.9e-6, 155.5e-6, 134.9e-6, 112.1e-6, 87.1e-6, 60.1e-6, 31.0e-6, 0.0),
    pump_dn=(0.0, 42.0e-6, 61.3e-6, 79.5e-6, 96.5e-6, 112.5e-6, 127.4e-6, 141.1e-6, 153.9e-6, 165.6e-6,
             176.3e-6, 186.0e-6, 194.7e-6, 202.6e-6, 209.6e-6, 221.1e-6, 229.7e-6, 236.0e-6, 242.1e-6, 245.5e-6,
             248.6e-6, 251.3e-6, 252.1e-6, 252.2e-6, 252.2e-6, 252.3e-6, 252.3e-6, 252.3e-6, 252.3e-6, 252.3e-6,
             252.3e-6, 252.3e-6, 252.3e-6, 252.3e-6, 252.3e-6, 252.3e-6, 252.4e-6, 252.4e-6, 252.4e-6, 252.4e-6),
    r=4.001e3,
    c1=49.99e-12,
    c2=1.175e-12,
    r3=2048.0,
    c3=0.7614e-12,
    r_sense=499.0e3,
    c_sense=0.1022e-12,
    hold_tau=687e-9,
    div_delay=618e-12,
    log_delay=139e-12,
    mon_delay=304e-12,
    static_offset=-2.0e-12,
)

# two simulators at once, about equal in length
GROUPS = {
    "group_a": ["monitor_accuracy", "cold_start_mid_0", "cold_start_mid_1", "cold_start_boundary_2",
                "cold_start_boundary_3", "registers", "band_override", "reference_lost",
                "stuck_typ_bit0_low", "stuck_typ_bit0_high", "stuck_typ_bit1_low", "dropout_4us", "dropout_7us",
                "dropout_9us", "dropout_19us", "reference_sticky"],
    "group_b": ["monitor_flag", "cal_out_of_range", "clk_mon_dead", "reference_missing", "reference_lost_band5",
                "reference_back", "drift_latched_edge", "band_step", "stuck_bit2_high", "stuck_bit2_low",
                "stuck_typ_bit1_high", "stuck_typ_bit2_low", "stuck_typ_bit2_high", "dropout_13us", "dropout_21us",
                "dropout_every_10us"],
}
RESET = ["reset_unknowns"]


def log(message):
    print(f"logic: {message}", flush=True)


def synthesise(folder):
    """Yosys on every rtl file; returns (cells, latches), or None when Yosys fails."""
    files = " ".join(str(path) for path in logicsim.sources())
    script = f"read_slang {files}; synth -top {logicsim.TOP}; stat"
    record = folder / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(record), "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        log(f"Yosys failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}; see {record}")
        return None
    return logicsim.synthesis_counts(record.read_text())


class Progress:
    """Prints each case record as it lands in a results file."""

    def __init__(self, paths, total):
        self.paths = paths
        self.seen = {path: 0 for path in paths}
        self.done = 0
        self.total = total

    def poll(self):
        for path in self.paths:
            if not path.exists():
                continue
            lines = path.read_text().splitlines()
            for line in lines[self.seen[path]:]:
                try:
                    record = logicsim.parse_record(line)
                except LogicSimError:
                    continue
                self.done += 1
                self.report(record)
            self.seen[path] = len(lines)

    def report(self, record):
        if "error" in record:
            verdict = f"crashed: {record['error']}"
        elif record["passed"]:
            verdict = "pass"
        else:
            verdict = "FAIL: " + "; ".join(record["failed"])
        log(f"case {self.done}/{self.total} {record['title']}: {verdict}")
        for note in record.get("notes", []):
            log(f"    {note}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not installed")

    # synthesise
    log("Yosys: read_slang on every rtl file, synth -top kahti_logic")
    counts = synthesise(folder)
    if counts is not None:
        log(f"Yosys: {counts[0]} cells, {counts[1]} latches or combinational loops")

    # build and run the reset test alone, from time 0
    log("Icarus: building the RTL")
    logicsim.build(folder)
    env = {"KAHTI_PLANT": logicsim.params_to_text(TYP)}
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    paths = {name: folder / f"{name}.jsonl" for name in ("reset", *GROUPS)}
    for path in paths.values():
        path.unlink(missing_ok=True)
    total = len(RESET) + sum(len(cases) for cases in GROUPS.values())
    progress = Progress(list(paths.values()), total)
    log(f"{total} cases on the typical plant, two simulators at once")
    logicsim.run(folder, "logic_cases", RESET, {**env, "KAHTI_RESULTS": str(paths["reset"])}, "reset")
    progress.poll()

    # run the two groups side by side
    errors = []

    def group(name):
        try:
            logicsim.run(folder, "logic_cases", GROUPS[name], {**env, "KAHTI_RESULTS": str(paths[name])}, name)
        except LogicSimError as error:
            errors.append(str(error))

    threads = [threading.Thread(target=group, args=(name,)) for name in GROUPS]
    for thread in threads:
        thread.start()
    while any(thread.is_alive() for thread in threads):
        time.sleep(0.5)
        progress.poll()
    progress.poll()

    records = []
    for path in paths.values():
        if path.exists():
            records += logicsim.read_records(path)
    summary = logicsim.summarise(records, RESET + [case for cases in GROUPS.values() for case in cases])
    if errors:
        raise LogicSimError("; ".join(errors))

    # figures
    failures = summary["failures"] + (1 if counts is None or counts[1] else 0)
    if summary["failed"]:
        log("failed cases: " + ", ".join(summary["failed"]))
    if summary["stuck_unseen"]:
        log("stuck bits that equal the right band's bit, unseen by the search: " + ", ".join(summary["stuck_unseen"]))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    log(f"{time.time() - start:.0f} s, {cpu:.0f} s of CPU")
    print(f"failures = {failures}")
    print(f"cases = {summary['cases']}")
    if counts is not None:
        print(f"latches = {counts[1]}")
    for name in ("monitor_error_pct", "flag_windows", "stuck_band_flag_us", "x_after_reset", "ref_lost_flag_ns",
                 "ref_lost_worst_stop_ns", "dropout_fail_us"):
        if summary[name] is None:
            log(f"{name} was not measured")
        elif isinstance(summary[name], int):
            print(f"{name} = {summary[name]}")
        else:
            print(f"{name} = {summary[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicSimError, OSError, KeyError) as error:
        sys.exit(f"logic: {error}")
