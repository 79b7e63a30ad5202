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

# Typical plant, schematic figures at typ.
# The band frequencies at v_mid and K_vco at band 3's lock point are the loop bench's
# staircase and tuning runs. Pump current, divider delay and the static offset (the mean
# offset over the last 20 cycles, fb ahead of ref) are the loop bench's as well, and R, C1
# and the pump node's capacitance with the varactors and the sense branch are the model
# bench's. The logic clock delays and the hold settling were measured once with the kit at typ:
# ref to clk_log 126 and 151 ps, fb falling to clk_mon 291 and 317 ps (rising and
# falling edges, the model takes the mean), and vtune 15 mV from v_mid 1.0 us after hold
# is asserted from 0.05 V, which a single time constant of 280 ns matches.
TYP = PlantParams(
    band_hz=(6.6606e9, 6.5529e9, 6.4386e9, 6.3544e9, 6.2592e9, 6.1738e9, 6.0902e9, 6.0091e9),
    kvco_hz_per_v=576e6,
    v_mid=0.6,
    v_low=0.05,
    v_high=1.15,
    icp=151e-6,
    r=8.88e3,
    c1=19.9e-12,
    c2=0.77e-12,
    hold_tau=280e-9,
    div_delay=618e-12,
    log_delay=139e-12,
    mon_delay=304e-12,
    static_offset=1.7e-12,
)

# two simulators at once, about equal in length
GROUPS = {
    "group_a": ["monitor_accuracy", "cold_start_mid_0", "cold_start_mid_1", "cold_start_boundary_2",
                "cold_start_boundary_3", "registers", "band_override"],
    "group_b": ["monitor_flag", "cal_out_of_range", "clk_mon_dead", "reference_missing", "reference_lost",
                "reference_back", "drift_latched_edge", "band_step", "stuck_bit2_high", "stuck_bit2_low"],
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
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    log(f"{time.time() - start:.0f} s, {cpu:.0f} s of CPU")
    print(f"failures = {failures}")
    print(f"cases = {summary['cases']}")
    if counts is not None:
        print(f"latches = {counts[1]}")
    for name in ("monitor_error_pct", "flag_windows", "stuck_band_flag_us", "x_after_reset"):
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
