"""The logic's RTL in Icarus through cocotb, with the plant closing its loops."""

import dataclasses
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer, current_gpi_trigger

from kahti.plant import Plant, PlantError, PlantParams

ROOT = Path(__file__).resolve().parents[2]
MODEL = Path(__file__).resolve().parents[1]
TOP = "kahti_logic"
EN_DELAY_PS = 2000
COLD_START_LIMIT = 35e-6
CLOCKS = ("clk_log", "clk_mon")
OUTPUTS = ("band", "hold", "cp_en", "lock", "lol", "cal_fail", "ref_lost", "rdata")

# register map
CTRL, BAND, STATUS, CAUSE, MON_LO, MON_HI, MON_TOL, OFFSET, LOCK_COUNT = range(9)
RESTART, OVERRIDE, OPEN_LOOP = 0x01, 0x02, 0x04


class LogicSimError(RuntimeError):
    """The RTL could not be built or run, or left no result."""


@dataclass
class ColdStart:
    lock_us: float | None
    band: int
    cal_fail: bool
    ref_lost: bool


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LogicSimError(f"rtl/{TOP}.sv is missing")
    return files


def params_to_text(params):
    return json.dumps(dataclasses.asdict(params))


def params_from_text(text):
    values = json.loads(text)
    values["band_hz"] = tuple(values["band_hz"])
    params = PlantParams(**values)
    params.check()
    return params


def build(folder):
    """Compile the RTL with Icarus into folder/build."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "build",
                                   always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise LogicSimError(f"the RTL did not build: {error}; see {folder / 'build.log'}") from None


def run(folder, module, testcases, env, name):
    """Run cocotb tests of the built RTL in a fresh simulator; the log goes to folder/NAME.log.

    Each call has its own runner, so two calls can run at once from two threads.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    # The simulator takes its module path from sys.path, and a relative entry would not
    # survive its own working folder.
    if str(MODEL) not in sys.path:
        sys.path.insert(0, str(MODEL))
    try:
        return get_runner("icarus").test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                                         testcase=list(testcases), build_dir=folder / "build", test_dir=folder / name,
                                         extra_env=env, seed=1, log_file=folder / f"{name}.log",
                                         results_xml=str(folder / name / "results.xml"))
    except (SystemExit, Exception) as error:
        raise LogicSimError(f"the simulation {name} failed: {error}; see {folder / f'{name}.log'}") from None


def cold_start(params: PlantParams, folder: Path, mon_phase: int = 0, log_phase: int = 0) -> ColdStart:
    """Cold start of the RTL on the plant: time from en to lock, band, cal_fail and ref_lost."""
    params.check()
    folder = Path(folder).resolve()
    build(folder)
    result = folder / "cold_start.json"
    result.unlink(missing_ok=True)
    env = {"KAHTI_PLANT": params_to_text(params), "KAHTI_PHASES": f"{mon_phase} {log_phase}", "KAHTI_RESULT": str(result)}
    run(folder, "kahti.logicsim", ["cold_start_case"], env, "cold_start")
    if not result.exists():
        raise LogicSimError(f"the cold start left no result; see {folder / 'cold_start.log'}")
    values = json.loads(result.read_text())
    if "error" in values:
        raise LogicSimError(f"the cold start failed: {values['error']}")
    return ColdStart(**values)


# inside the simulator

def now_ps():
    return round(get_sim_time("ps"))


class Loop:
    """Feeds the plant's clock edges to the RTL and the RTL's controls back to the plant."""

    def __init__(self, dut, plant, origin_ps):
        self.dut = dut
        self.plant = plant
        self.origin = origin_ps
        self.task = None
        self.error = None

    def seconds(self, ps=None):
        """Simulator time as plant time (seconds after en)."""
        return ((now_ps() if ps is None else ps) - self.origin) * 1e-12

    async def run(self):
        dut, plant = self.dut, self.plant
        clocks = {name: getattr(dut, name) for name in CLOCKS}
        try:
            while True:
                edge = plant.next_edge()
                at = self.origin + round(edge.time * 1e12)
                wait = at - now_ps()
                await Timer(max(wait, 1), "ps")
                clocks[edge.clock].value = edge.level
                # edges that round to the same picosecond go in together
                limit = (now_ps() - self.origin + 0.5) * 1e-12
                while (more := plant.next_edge(until=limit)) is not None:
                    clocks[more.clock].value = more.level
                await ReadOnly()
                plant.set_controls(int(dut.band.value), int(dut.hold.value), int(dut.cp_en.value))
        except (PlantError, ValueError) as error:
            self.error = f"{type(error).__name__}: {error} at {self.seconds() * 1e6:.3f} us"
            raise

    def check(self):
        if self.error is not None:
            raise LogicSimError(self.error)
        if self.task is not None and self.task.done():
            raise LogicSimError("the plant loop stopped")

    def cancel(self):
        if self.task is not None and not self.task.done():
            self.task.cancel()

    async def stop(self):
        self.cancel()
        await Timer(1, "ns")
        self.dut.en.value = 0
        await Timer(10, "ns")


async def settle():
    """Reach the read-only phase of this time step, unless already there."""
    if not isinstance(current_gpi_trigger(), ReadOnly):
        await ReadOnly()


async def power_up(dut, plant):
    """Hold en low, then raise it with the plant starting at that instant."""
    dut.en.value = 0
    dut.wr.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.clk_log.value = plant.clk_log
    dut.clk_mon.value = plant.clk_mon
    await Timer(EN_DELAY_PS, "ps")
    loop = Loop(dut, plant, now_ps())
    dut.en.value = 1
    loop.task = cocotb.start_soon(loop.run())
    return loop


async def wait_high(signal, seconds):
    """Wait up to `seconds` for signal to be 1; True when it is."""
    await settle()
    if str(signal.value) == "1":
        return True
    edge = RisingEdge(signal)
    fired = await First(edge, Timer(max(round(seconds * 1e12), 1), "ps"))
    return fired is edge


async def write_register(dut, address, value):
    await RisingEdge(dut.clk_log)
    dut.addr.value = address
    dut.wdata.value = value
    dut.wr.value = 1
    await RisingEdge(dut.clk_log)
    dut.wr.value = 0


async def read_register(dut, address):
    await RisingEdge(dut.clk_log)
    dut.addr.value = address
    await RisingEdge(dut.clk_log)
    await settle()
    return int(dut.rdata.value)


def unknown_bits(dut):
    """Output bits that are not 0 or 1."""
    return sum(sum(character not in "01" for character in str(getattr(dut, name).value)) for name in OUTPUTS)


@cocotb.test()
async def cold_start_case(dut):
    result = Path(os.environ["KAHTI_RESULT"])
    loop = None
    try:
        params = params_from_text(os.environ["KAHTI_PLANT"])
        mon_phase, log_phase = (int(word) for word in os.environ["KAHTI_PHASES"].split())
        plant = Plant(params, mon_phase=mon_phase, log_phase=log_phase, vtune=params.v_low)
        loop = await power_up(dut, plant)
        step = 1e-6
        lock_us = None
        while loop.seconds() < COLD_START_LIMIT:
            if await wait_high(dut.lock, step):
                lock_us = loop.seconds() * 1e6
                break
            loop.check()
            if str(dut.cal_fail.value) == "1":
                break
        await settle()
        loop.check()
        values = {"lock_us": lock_us, "band": int(dut.band.value), "cal_fail": str(dut.cal_fail.value) == "1",
                  "ref_lost": str(dut.ref_lost.value) == "1"}
        await loop.stop()
    except BaseException as error:
        found = loop.error if loop is not None else None
        result.write_text(json.dumps({"error": found or f"{type(error).__name__}: {error}"}))
        raise
    result.write_text(json.dumps(values))


# results

def parse_record(line, where="record"):
    """One case record written by the bench's cocotb module."""
    try:
        record = json.loads(line)
    except json.JSONDecodeError:
        raise LogicSimError(f"{where}: not a case record") from None
    if not isinstance(record, dict) or not isinstance(record.get("case"), str):
        raise LogicSimError(f"{where}: a record needs a case name")
    if "error" not in record and not isinstance(record.get("passed"), bool):
        raise LogicSimError(f"{where}: {record['case']} has no verdict")
    return record


def read_records(path):
    """Case records of a results file, one JSON object a line."""
    lines = Path(path).read_text().splitlines()
    return [parse_record(line, f"{path}:{number}") for number, line in enumerate(lines, 1) if line.strip()]


def summarise(records, expected):
    """Bench figures from the case records; every expected case must have run to a verdict.

    A figure that no case measured is None, so it is not printed and its row cannot pass.
    """
    names = [record["case"] for record in records]
    duplicated = sorted({name for name in names if names.count(name) > 1})
    if duplicated:
        raise LogicSimError(f"cases recorded twice: {', '.join(duplicated)}")
    crashed = [f"{record['case']} ({record['error']})" for record in records if "error" in record]
    if crashed:
        raise LogicSimError(f"cases that crashed: {'; '.join(crashed)}")
    missing = [name for name in expected if name not in names]
    if missing:
        raise LogicSimError(f"cases with no result: {', '.join(missing)}")

    def figure(name, pick):
        values = [record.get("figures", {}).get(name) for record in records]
        values = [value for value in values if value is not None]
        if not all(isinstance(value, (int, float)) for value in values):
            raise LogicSimError(f"figure {name} is not a number")
        return pick(values) if values else None

    # Every stuck-bit case must be flagged or shown unseen, or the figure is left out.
    stuck = [record for record in records if record["case"].startswith("stuck_")]
    flagged = [record.get("figures", {}).get("stuck_flag_us") for record in stuck]
    unseen = [record["case"] for record in stuck if record.get("figures", {}).get("stuck_unseen")]
    accounted = all(time is not None or record["case"] in unseen for time, record in zip(flagged, stuck))
    flagged = [time for time in flagged if time is not None]

    # the worst ref_lost delay and the stop position that gave it
    worst_stop = None
    lost = figure("ref_lost_flag_ns", max)
    for record in records:
        figures = record.get("figures", {})
        if lost is not None and figures.get("ref_lost_flag_ns") == lost:
            worst_stop = figures.get("ref_lost_worst_stop_ns")
    if lost is not None and not isinstance(worst_stop, (int, float)):
        raise LogicSimError("the worst ref_lost delay has no stop position")

    return {
        "failures": sum(not record["passed"] for record in records),
        "cases": len(records),
        "failed": [record["case"] for record in records if not record["passed"]],
        "monitor_error_pct": figure("monitor_error_pct", max),
        "flag_windows": figure("flag_windows", max),
        "stuck_band_flag_us": max(flagged) if stuck and flagged and accounted else None,
        "stuck_unseen": unseen,
        "ref_lost_flag_ns": lost,
        "ref_lost_worst_stop_ns": worst_stop,
        "dropout_fail_us": figure("dropout_fail_us", max),
        "x_after_reset": figure("x_after_reset", max),
    }


def synthesis_counts(log_text):
    """Cells and latches from a Yosys log that ends with `stat`.

    Latches are the latch cells of the last statistics block plus every wire that the
    check pass finds on a combinational loop, which is what an incomplete always_comb
    becomes after read_slang.
    """
    blocks = log_text.split("Printing statistics")
    if len(blocks) < 2:
        raise LogicSimError("the Yosys log has no statistics")
    last = blocks[-1]
    cells = re.findall(r"(?m)^\s*(\d+)\s+cells\s*$", last)
    if not cells:
        raise LogicSimError("the Yosys statistics have no cell count")
    kinds = re.findall(r"(?m)^\s*(\d+)\s+(\$\S+)\s*$", last)
    latch_cells = sum(int(count) for count, kind in kinds if "latch" in kind.lower())
    loops = set()
    for module, body in re.findall(r"found logic loop in module (\S+):\n((?:[ \t]+.*\n?)+)", log_text):
        loops.update((module, wire) for wire in re.findall(r"(?m)^\s+wire (\S+)", body))
    return int(cells[-1]), latch_cells + len(loops)
