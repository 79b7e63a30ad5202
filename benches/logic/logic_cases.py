"""Self-checking cases of the logic bench, run inside the simulator."""

import dataclasses
import functools
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from kahti import logicsim as sim
from kahti.plant import Plant

F_TARGET = 6.4e9
SEARCH_THRESHOLD = 1 - 2 / 256
COLD_START_LIMIT_US = 30.0
LOCK_WINDOW_US = 1.28
MONITOR_WINDOW_US = 40.96
LOCK_WINDOW_COUNT = 64
QUALIFY_COUNTS = (63, 65)
HANDSHAKE_CYCLES = 64
REF_LOST_LIMIT_NS = 160
STOP_POSITIONS = 16

# CAUSE bits
NO_LOCK, HANDSHAKE, LATE, STUCK_BAND, DROPOUTS = 0x01, 0x02, 0x04, 0x08, 0x80
# STATUS bits
LOCK, LOL, REF_DROPPED, BUSY = 0x01, 0x02, 0x08, 0x80


def typ():
    return sim.params_from_text(os.environ["KAHTI_PLANT"])


def scaled(params, factor):
    """Every band moved by the same factor."""
    return dataclasses.replace(params, band_hz=tuple(f * factor for f in params.band_hz))


def band3_at(params, frequency):
    return scaled(params, frequency / params.band_hz[3])


def pump_ends(params):
    """Highest voltage at which DN and lowest at which UP gives no current."""
    curve = list(zip(params.pump_voltage, params.pump_up, params.pump_dn))
    bottom = max(volts for volts, _, dn in curve if dn == 0 and volts < params.v_mid)
    top = min(volts for volts, up, _ in curve if up == 0 and volts > params.v_mid)
    return bottom, top


def top_of_band(params, band):
    return params.band_hz[band] + params.kvco_hz_per_v * (pump_ends(params)[1] - params.v_mid)


def high(signal):
    return str(signal.value) == "1"


class Checks:
    """Collects the rules of one case; the case passes when every rule holds."""

    def __init__(self):
        self.failed = []
        self.notes = []
        self.figures = {}
        self.loop = None

    def rule(self, ok, text):
        if not ok:
            self.failed.append(text)
        return ok

    def note(self, text):
        self.notes.append(text)


def case(title):
    def wrap(function):
        @functools.wraps(function)
        async def test(dut):
            results = Path(os.environ["KAHTI_RESULTS"])
            checks = Checks()
            record = {"case": function.__name__, "title": title}
            try:
                await function(dut, checks)
                if checks.loop is not None:
                    checks.loop.check()
            except BaseException as error:
                # A plant error ends the loop task, and cocotb then cancels this test.
                found = checks.loop.error if checks.loop is not None else None
                record["error"] = found or f"{type(error).__name__}: {error}"
                with results.open("a") as stream:
                    stream.write(json.dumps(record) + "\n")
                if checks.loop is not None:
                    checks.loop.cancel()
                raise
            if checks.loop is not None:
                await checks.loop.stop()
            record.update(passed=not checks.failed, failed=checks.failed, notes=checks.notes, figures=checks.figures)
            with results.open("a") as stream:
                stream.write(json.dumps(record) + "\n")
            assert not checks.failed, "; ".join(checks.failed)
        return cocotb.test()(test)
    return wrap


async def start(dut, checks, plant):
    checks.loop = await sim.power_up(dut, plant)
    return checks.loop


async def first(dut, loop, seconds, *signals):
    """Wait for the first of signals to rise; returns (signal name or None, time in us)."""
    await sim.settle()
    for signal in signals:
        if high(signal):
            return signal._name, loop.seconds() * 1e6
    edges = [RisingEdge(signal) for signal in signals]
    fired = await First(*edges, Timer(max(round(seconds * 1e12), 1), "ps"))
    await sim.settle()
    for signal, edge in zip(signals, edges):
        if fired is edge:
            return signal._name, loop.seconds() * 1e6
    return None, loop.seconds() * 1e6


async def wait_rise(dut, loop, signal, seconds):
    name, _ = await first(dut, loop, seconds, signal)
    return name is not None


async def wait_low(dut, loop, signal, seconds):
    """True when signal is 0 now or falls within `seconds`."""
    await sim.settle()
    if str(signal.value) == "0":
        return True
    edge = FallingEdge(signal)
    fired = await First(edge, Timer(round(seconds * 1e12), "ps"))
    return fired is edge


async def hold_steady(dut, loop, seconds):
    """True when lol stays low for `seconds`."""
    name, _ = await first(dut, loop, seconds, dut.lol)
    return name is None


async def cold_start(dut, checks, params, mon_phase, log_phase, bands):
    plant = Plant(params, mon_phase=mon_phase, log_phase=log_phase, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    name, at = await first(dut, loop, COLD_START_LIMIT_US * 1e-6 + 5e-6, dut.lock, dut.cal_fail)
    checks.rule(name == "lock", f"no lock ({name} at {at:.2f} us)")
    if name != "lock":
        return
    checks.figures["lock_us"] = at
    band = int(dut.band.value)
    checks.note(f"lock at {at:.2f} us on band {band}, vtune {plant.vtune:.3f} V")
    checks.rule(at <= COLD_START_LIMIT_US, f"lock at {at:.2f} us, later than {COLD_START_LIMIT_US} us")
    checks.rule(band in bands, f"band {band}, expected {bands}")
    checks.rule(not high(dut.ref_lost), "ref_lost high in lock")
    steady = await hold_steady(dut, loop, 3e-6)
    checks.rule(steady and high(dut.lock), "lock not held for 3 us")
    error = abs(plant.frequency() / F_TARGET - 1)
    checks.rule(error < 1e-4, f"VCO {error * 100:.3f} % off target in lock")
    checks.rule(params.v_low < plant.vtune < params.v_high, "vtune on a rail in lock")
    checks.rule(not high(dut.cal_fail), "cal_fail in lock")


# cold starts

@case("cold start, target at mid-band, clk_mon phase 0, clk_log phase 0")
async def cold_start_mid_0(dut, checks):
    await cold_start(dut, checks, band3_at(typ(), F_TARGET), 0, 0, (3,))


@case("cold start, target at mid-band, clk_mon phase 1, clk_log phase 1")
async def cold_start_mid_1(dut, checks):
    await cold_start(dut, checks, band3_at(typ(), F_TARGET), 1, 1, (3,))


@case("cold start, target at a band boundary, clk_mon phase 2, clk_log phase 0")
async def cold_start_boundary_2(dut, checks):
    await cold_start(dut, checks, band3_at(typ(), F_TARGET * SEARCH_THRESHOLD), 2, 0, (2, 3))


@case("cold start, target at a band boundary, clk_mon phase 3, clk_log phase 1")
async def cold_start_boundary_3(dut, checks):
    await cold_start(dut, checks, band3_at(typ(), F_TARGET * SEARCH_THRESHOLD), 3, 1, (2, 3))


# calibration failures

@case("calibration that cannot succeed, every band 6 % slow")
async def cal_out_of_range(dut, checks):
    params = scaled(typ(), 0.94 * F_TARGET / typ().band_hz[0])
    plant = Plant(params, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    name, at = await first(dut, loop, 32e-6, dut.lock, dut.cal_fail)
    checks.rule(name == "cal_fail", f"{name} at {at:.2f} us, cal_fail expected")
    checks.rule(at <= 28.1, f"cal_fail at {at:.2f} us, after 28 us")
    cause = await sim.read_register(dut, sim.CAUSE)
    checks.rule(cause & 0x01, f"cause {cause:#04x}, no-lock bit expected")
    checks.rule(int(dut.band.value) == 0, f"band {int(dut.band.value)}, 0 expected")
    checks.rule(not await wait_rise(dut, loop, dut.lock, 2e-6), "lock after cal_fail")
    checks.note(f"cal_fail at {at:.2f} us, cause {cause:#04x}, vtune {plant.vtune:.3f} V")


@case("clk_mon dead: count handshake times out")
async def clk_mon_dead(dut, checks):
    params = typ()
    plant = Plant(params, vco_running=False)
    loop = await start(dut, checks, plant)

    # count clk_log cycles from the window's close to the timeout
    await FallingEdge(dut.search_counter.gate)
    cycles = 0
    while cycles < 2 * HANDSHAKE_CYCLES:
        await RisingEdge(dut.clk_log)
        await ReadOnly()
        cycles += 1
        if high(dut.search_counter.timeout):
            break
    checks.rule(cycles == HANDSHAKE_CYCLES, f"handshake timeout {cycles} cycles after the window closed, "
                f"{HANDSHAKE_CYCLES} expected")
    name, at = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
    checks.rule(name == "cal_fail", f"{name} at {at:.2f} us, cal_fail expected")
    status = await sim.read_register(dut, sim.STATUS)
    cause = await sim.read_register(dut, sim.CAUSE)
    checks.rule(status & 0x10, f"status {status:#04x}, missing-clock bit expected")
    checks.rule(cause & 0x02, f"cause {cause:#04x}, handshake-timeout bit expected")
    checks.rule(high(dut.hold) and not high(dut.cp_en), "hold low or pump on with clk_mon dead")
    checks.note(f"handshake timeout {cycles} clk_log cycles after the window closed; "
                f"cal_fail at {at:.2f} us, status {status:#04x}, cause {cause:#04x}")


# reference

@case("reference missing at power-up, then present")
async def reference_missing(dut, checks):
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    plant.stop_reference(0.0)
    loop = await start(dut, checks, plant)
    dropped = await wait_low(dut, loop, dut.ref_lost, 3e-6)
    checks.rule(not dropped, "ref_lost fell with no reference")
    await sim.settle()
    checks.rule(high(dut.hold) and not high(dut.cp_en) and not high(dut.lock), "hold, cp_en or lock wrong without a reference")
    checks.rule(int(dut.band.value) == 3, f"band {int(dut.band.value)} before the reference, 3 expected")
    begin = loop.seconds()
    plant.start_reference(plant.t + 1e-9)
    cleared = await wait_low(dut, loop, dut.ref_lost, 1e-6)
    checks.rule(cleared, "ref_lost still high 1 us after the reference started")
    name, at = await first(dut, loop, 32e-6, dut.lock, dut.cal_fail)
    since = at - begin * 1e6
    checks.rule(name == "lock" and since <= COLD_START_LIMIT_US, f"{name} {since:.2f} us after the reference started")
    checks.note(f"ref_lost held for 3 us without a reference; lock {since:.2f} us after it started")


async def lock_then(dut, checks, params):
    plant = Plant(params, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    name, at = await first(dut, loop, COLD_START_LIMIT_US * 1e-6 + 5e-6, dut.lock, dut.cal_fail)
    if not checks.rule(name == "lock", f"no lock before the case ({name} at {at:.2f} us)"):
        return None, loop
    await Timer(1, "us")
    return plant, loop


async def stop_sweep(dut, checks, params, plant, loop):
    """ref_lost delay from the last reference edge present, at every stop position of a detector cycle.

    Positions are counted in reference periods from the edge whose clk_log edge raises activity,
    and the reference returns and lock comes again between them.
    """
    period = 1 / params.f_ref
    worst = None
    delays = []
    for position in range(STOP_POSITIONS):
        plant.trace()
        await RisingEdge(dut.activity)
        raised = loop.seconds() - params.log_delay

        # stop one detector cycle later, where the plant has not yet gone
        last = raised + (STOP_POSITIONS + position) * period
        plant.stop_reference(last + period / 2)
        name, at = await first(dut, loop, 1e-6, dut.ref_lost)
        edges = [edge for edge in plant.ref_edges if edge <= last + period / 2]
        if not checks.rule(name == "ref_lost", f"position {position}: ref_lost not set within 1 us"):
            return None
        if not checks.rule(edges and abs(edges[-1] - last) < 2e-12,
                           f"position {position}: last edge at {edges[-1] * 1e9 if edges else 0:.3f} ns, "
                           f"{last * 1e9:.3f} ns intended"):
            return None
        delay_ns = at * 1e3 - last * 1e9
        delays.append(delay_ns)
        checks.rule(delay_ns <= REF_LOST_LIMIT_NS, f"position {position}: ref_lost {delay_ns:.1f} ns after the last edge")
        if worst is None or delay_ns > worst[0]:
            worst = (delay_ns, position * period * 1e9)

        # check the pins while the reference is missing
        await sim.settle()
        checks.rule(not high(dut.lock) and high(dut.lol) and high(dut.hold) and not high(dut.cp_en),
                    f"position {position}: lock, lol, hold or cp_en wrong with ref_lost")
        if position == STOP_POSITIONS - 1:
            await Timer(2, "us")
            await sim.settle()
            checks.rule(high(dut.hold) and not high(dut.cp_en), "hold or cp_en released while the reference is missing")
            parked = plant.vtune - params.v_mid
            checks.rule(abs(parked) < 0.02, f"vtune {parked * 1e3:+.1f} mV from v_mid 2 us after the loss")
            checks.note(f"vtune {parked * 1e3:+.1f} mV from v_mid 2 us after the last loss")

        # bring the reference back and lock again
        await Timer(200, "ns")
        plant.start_reference(plant.t + 1e-9)
        name, again = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
        if not checks.rule(name == "lock", f"position {position}: {name} after the reference returned"):
            return None
        await sim.write_register(dut, sim.STATUS, LOL | REF_DROPPED)
        await Timer(1, "us")
    plant.ref_edges = plant.fb_edges = None
    checks.figures["ref_lost_flag_ns"] = worst[0]
    checks.figures["ref_lost_worst_stop_ns"] = worst[1]
    checks.note(f"ref_lost at most {worst[0]:.1f} ns after the last edge present, over {STOP_POSITIONS} stops "
                f"5 ns apart; worst with the last edge {worst[1]:.0f} ns after the edge that raises activity")
    checks.note("delays (ns) by stop position: " + " ".join(f"{delay:.1f}" for delay in delays))
    return worst


@case("reference lost in lock at every stop position of a detector cycle")
async def reference_lost(dut, checks):
    params = typ()
    plant, loop = await lock_then(dut, checks, params)
    if plant is None:
        return
    checks.note(f"band {int(dut.band.value)}, vtune {plant.vtune:.3f} V in lock")
    await stop_sweep(dut, checks, params, plant, loop)


@case("reference lost in lock on band 5 forced, at every stop position of a detector cycle")
async def reference_lost_band5(dut, checks):
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    await Timer(200, "ns")
    await sim.write_register(dut, sim.BAND, 5)
    await sim.write_register(dut, sim.CTRL, sim.OVERRIDE | sim.RESTART)
    name, at = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
    if not checks.rule(name == "lock", f"no lock on band 5 ({name} at {at:.2f} us)"):
        return
    await Timer(1, "us")
    checks.note(f"band {int(dut.band.value)}, vtune {plant.vtune:.3f} V in lock")
    await stop_sweep(dut, checks, params, plant, loop)


@case("reference back after a loss in lock: lock qualified again")
async def reference_back(dut, checks):
    params = typ()
    plant, loop = await lock_then(dut, checks, params)
    if plant is None:
        return
    plant.stop_reference(plant.ref_next)
    name, _ = await first(dut, loop, 1e-6, dut.ref_lost)
    if not checks.rule(name == "ref_lost", "ref_lost not set before the reference returns"):
        return
    await Timer(2, "us")
    begin = loop.seconds()
    plant.start_reference(plant.t + 1e-9)
    cleared = await wait_low(dut, loop, dut.ref_lost, 1e-6)
    checks.rule(cleared, "ref_lost still high 1 us after the reference returned")
    name, at = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
    since = at - begin * 1e6
    checks.rule(name == "lock" and since <= 10, f"{name} {since:.2f} us after the reference returned")
    checks.rule(high(dut.lol), "lol did not stay set after the loss")
    await sim.write_register(dut, sim.STATUS, 0x02)
    await Timer(50, "ns")
    await sim.settle()
    checks.rule(not high(dut.lol), "lol not cleared by writing 1")
    checks.note(f"lock again {since:.2f} us after the reference returned")


@case("reference lost and back in lock: STATUS keeps the loss until it is written")
async def reference_sticky(dut, checks):
    params = typ()
    plant, loop = await lock_then(dut, checks, params)
    if plant is None:
        return
    status = await sim.read_register(dut, sim.STATUS)
    checks.rule(status & (LOCK | LOL | REF_DROPPED) == LOCK, f"status {status:#04x} in lock before the loss")
    plant.stop_reference(plant.ref_next)
    name, _ = await first(dut, loop, 1e-6, dut.ref_lost)
    if not checks.rule(name == "ref_lost", "ref_lost not set"):
        return
    await Timer(1, "us")
    plant.start_reference(plant.t + 1e-9)
    cleared = await wait_low(dut, loop, dut.ref_lost, 1e-6)
    checks.rule(cleared, "ref_lost still high 1 us after the reference returned")
    name, _ = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
    checks.rule(name == "lock", f"{name} after the reference returned")
    await Timer(1, "us")
    status = await sim.read_register(dut, sim.STATUS)
    checks.rule(status & REF_DROPPED, f"status {status:#04x} after the return, lost-reference bit 3 expected")
    checks.rule(status & LOCK and status & LOL, f"status {status:#04x} after the return, lock and lol expected")
    await sim.write_register(dut, sim.STATUS, REF_DROPPED)
    written = await sim.read_register(dut, sim.STATUS)
    checks.rule(not written & REF_DROPPED, f"status {written:#04x} after writing bit 3, still set")
    checks.rule(written & LOL, f"status {written:#04x}: writing bit 3 cleared lol")
    checks.note(f"status {status:#04x} with the reference back, {written:#04x} after writing 0x08")


# reference dropouts before the first lock

async def dropouts(dut, checks, starts, length, limit):
    """Cold start with the reference stopped at each of `starts` (s after en) for `length` s.

    Returns (name, time in us) of lock or cal_fail, whichever comes first, and the lock state
    at each dropout.
    """
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    locked = []
    for begin in starts:
        name, at = await first(dut, loop, max(begin - loop.seconds() - 50e-9, 1e-12), dut.lock, dut.cal_fail)
        if name is not None:
            return name, at, locked
        locked.append(high(dut.lock))
        plant.stop_reference(begin)
        await Timer(round((begin + length - loop.seconds()) * 1e12), "ps")
        plant.start_reference(plant.t + 1e-9)
    name, at = await first(dut, loop, limit - loop.seconds(), dut.lock, dut.cal_fail)
    return name, at, locked


async def dropout_once(dut, checks, begin_us, length_us):
    begin, length = begin_us * 1e-6, length_us * 1e-6
    name, at, locked = await dropouts(dut, checks, [begin], length, begin + length + 35e-6)

    # A dropout after the first lock is a loss in lock, and lock is qualified again.
    if name == "lock" and not locked:
        checks.note(f"lock at {at:.2f} us, before the dropout at {begin_us:.1f} us")
        first_lock = at
        plant, loop = checks.loop.plant, checks.loop
        await Timer(round((begin - loop.seconds()) * 1e12), "ps")
        plant.stop_reference(begin)
        await Timer(round(length * 1e12), "ps")
        plant.start_reference(plant.t + 1e-9)
        name, at = await first(dut, loop, 12e-6, dut.lock, dut.cal_fail)
        back = begin_us + length_us
        checks.rule(name == "lock" and at - back <= 10, f"{name} {at - back:.2f} us after the reference returned")
        checks.figures["lock_us"] = at
        checks.note(f"{length_us * 1e3:.0f} ns dropout at {begin_us:.1f} us, in lock; lock again at {at:.2f} us "
                    f"({at - back:.2f} us after the return, first lock at {first_lock:.2f} us)")
        return
    back = begin_us + length_us
    checks.rule(name == "lock", f"{name} at {at:.2f} us, lock expected")
    checks.rule(name != "lock" or at - back <= COLD_START_LIMIT_US,
                f"lock {at - back:.2f} us after the reference returned")
    cause = await sim.read_register(dut, sim.CAUSE)
    status = await sim.read_register(dut, sim.STATUS)
    checks.rule(status & REF_DROPPED, f"status {status:#04x}, lost-reference bit expected")
    if name == "lock":
        checks.figures["lock_us"] = at
    checks.note(f"{length_us * 1e3:.0f} ns dropout at {begin_us:.1f} us; {name} at {at:.2f} us "
                f"({at - back:.2f} us after the return), band {int(dut.band.value)}, cause {cause:#04x}")


@case("1 us reference dropout 4 us after en, in the band search")
async def dropout_4us(dut, checks):
    await dropout_once(dut, checks, 4.0, 1.0)


@case("1 us reference dropout 7 us after en, in the band search")
async def dropout_7us(dut, checks):
    await dropout_once(dut, checks, 7.0, 1.0)


@case("1 us reference dropout 9 us after en, in the band search")
async def dropout_9us(dut, checks):
    await dropout_once(dut, checks, 9.0, 1.0)


@case("1 us reference dropout 13 us after en, in the band search")
async def dropout_13us(dut, checks):
    await dropout_once(dut, checks, 13.0, 1.0)


@case("200 ns reference dropout 19 us after en, after the band search and before lock")
async def dropout_19us(dut, checks):
    await dropout_once(dut, checks, 19.0, 0.2)


@case("200 ns reference dropout 21 us after en")
async def dropout_21us(dut, checks):
    await dropout_once(dut, checks, 21.0, 0.2)


@case("1 us reference dropout every 10 us: cal_fail on the third restart")
async def dropout_every_10us(dut, checks):
    starts = [10e-6 * number for number in range(1, 6)]
    name, at, locked = await dropouts(dut, checks, starts, 1e-6, 70e-6)
    checks.rule(name == "cal_fail", f"{name} at {at:.2f} us, cal_fail expected")
    checks.rule(len(locked) >= 3 and not any(locked[:3]), f"lock before the third dropout ({locked})")
    cause = await sim.read_register(dut, sim.CAUSE)
    checks.rule(cause & DROPOUTS, f"cause {cause:#04x}, dropout bit 7 expected")
    checks.rule(31.0 < at < 32.0, f"cal_fail at {at:.2f} us, just after the third dropout (30 to 31 us) expected")
    checks.figures["dropout_fail_us"] = at
    checks.note(f"{len(locked)} dropouts; cal_fail at {at:.2f} us, cause {cause:#04x}")


# loss of lock inside one band

@case("after lock the VCO drifts until vtune rails and the loop is left 0.15 % slow")
async def drift_latched_edge(dut, checks):
    params = band3_at(typ(), F_TARGET)
    plant, loop = await lock_then(dut, checks, params)
    if plant is None:
        return
    final = F_TARGET * (1 - 0.0015) - top_of_band(params, 3)
    ramp = 4e-6
    begin = loop.seconds()
    rails_before = len(plant.rail_times)
    plant.ramp_offset(final, ramp)
    name, at = await first(dut, loop, ramp + 5e-6, dut.lol)
    rails = plant.rail_times[rails_before:]
    checks.rule(name == "lol", "no lol within 5 us of the end of the drift")
    if name != "lol":
        return
    railed = rails[0] * 1e6 if rails else None
    checks.rule(railed is not None and at >= railed, f"lol at {at:.2f} us before vtune reached the rail")
    late = at - (begin + ramp) * 1e6
    checks.rule(late <= 4.0, f"lol {late:.2f} us after the drift ended")
    checks.rule(not high(dut.lock), "lock still high with lol")
    count = await sim.read_register(dut, sim.LOCK_COUNT)
    status = await sim.read_register(dut, sim.STATUS)
    railed_text = "never" if railed is None else f"at {railed:.2f} us"
    checks.note(f"vtune on the rail {railed_text}, lol at {at:.2f} us ({late:+.2f} us from the end of the drift), "
                f"last window {count} counts, monitor flag {int(bool(status & 0x20))}")


@case("after lock the band moves 1.5 % and vtune rails: lol within one window")
async def band_step(dut, checks):
    params = band3_at(typ(), F_TARGET)
    plant, loop = await lock_then(dut, checks, params)
    if plant is None:
        return
    begin = loop.seconds() * 1e6
    plant.ramp_offset(F_TARGET * (1 - 0.015) - top_of_band(params, 3))
    name, at = await first(dut, loop, 3e-6, dut.lol)
    checks.rule(name == "lol", "no lol within 3 us of the step")
    checks.rule(at - begin <= LOCK_WINDOW_US, f"lol {at - begin:.2f} us after the step, one window is {LOCK_WINDOW_US} us")
    await Timer(max(round((begin + LOCK_WINDOW_US - loop.seconds() * 1e6) * 1e6), 1), "ps")
    checks.rule(plant.vtune > params.v_high, f"vtune {plant.vtune:.3f} V one window after the step, not past v_high")
    checks.note(f"lol {(at - begin) * 1e3:.0f} ns after the step, vtune {plant.vtune:.3f} V one window after it")


# stuck band bits

def stuck_scale(params, band, count, vtune):
    """Band scale at which `band` gives `count` clk_mon cycles a lock window with vtune at `vtune`."""
    frequency = count / LOCK_WINDOW_COUNT * F_TARGET
    return (frequency - params.kvco_hz_per_v * (vtune - params.v_mid)) / params.band_hz[band]


async def stuck(dut, checks, factor, bit, value):
    params = scaled(typ(), factor)
    plant = Plant(params, vtune=params.v_low)
    plant.stick_band_bit(bit, value)
    loop = await start(dut, checks, plant)
    name, at = await first(dut, loop, 32e-6, dut.lock, dut.cal_fail)
    checks.rule(name == "cal_fail", f"{name} at {at:.2f} us, cal_fail expected")
    checks.rule(at <= 30.0, f"flagged at {at:.2f} us, after 30 us")
    if name == "cal_fail":
        checks.figures["stuck_flag_us"] = at
    cause = await sim.read_register(dut, sim.CAUSE)
    checks.note(f"bands scaled by {factor:.4f}; {name} at {at:.2f} us, logic band {int(dut.band.value)}, "
                f"bank band {plant.physical_band}, vtune {plant.vtune:.3f} V, cause {cause:#04x}")


def right_band(params):
    """Band a healthy bank is searched to: the highest code that counts at least the threshold."""
    return max(band for band in range(8) if params.band_hz[band] >= F_TARGET * SEARCH_THRESHOLD)


async def stuck_typical(dut, checks, bit, value):
    params = typ()
    right = right_band(params)
    unseen = (right >> bit) & 1 == value
    plant = Plant(params, vtune=params.v_low)
    plant.stick_band_bit(bit, value)
    loop = await start(dut, checks, plant)
    name, at = await first(dut, loop, 32e-6, dut.lock, dut.cal_fail)
    cause = await sim.read_register(dut, sim.CAUSE)
    where = (f"logic band {int(dut.band.value)}, bank band {plant.physical_band}, vtune {plant.vtune:.3f} V, "
             f"cause {cause:#04x}")
    if name == "cal_fail" and cause & STUCK_BAND:
        checks.figures["stuck_flag_us"] = at
        checks.rule(at <= 30.0, f"flagged at {at:.2f} us, after 30 us")
        checks.note(f"flagged: cal_fail at {at:.2f} us, {where}")
    elif unseen and name == "lock" and plant.physical_band == right:
        checks.figures["stuck_unseen"] = 1
        checks.note(f"unseen: bit {bit} of band {right} is {value} already; lock at {at:.2f} us, {where}")
    else:
        checks.rule(False, f"missed: {name} at {at:.2f} us, {where}")


@case("band bit 0 stuck at 0, typical plant")
async def stuck_typ_bit0_low(dut, checks):
    await stuck_typical(dut, checks, 0, 0)


@case("band bit 0 stuck at 1, typical plant")
async def stuck_typ_bit0_high(dut, checks):
    await stuck_typical(dut, checks, 0, 1)


@case("band bit 1 stuck at 0, typical plant")
async def stuck_typ_bit1_low(dut, checks):
    await stuck_typical(dut, checks, 1, 0)


@case("band bit 1 stuck at 1, typical plant")
async def stuck_typ_bit1_high(dut, checks):
    await stuck_typical(dut, checks, 1, 1)


@case("band bit 2 stuck at 0, typical plant")
async def stuck_typ_bit2_low(dut, checks):
    await stuck_typical(dut, checks, 2, 0)


@case("band bit 2 stuck at 1, typical plant")
async def stuck_typ_bit2_high(dut, checks):
    await stuck_typical(dut, checks, 2, 1)


# The bands are scaled so that the stuck bank's band nearest the target counts 62 or 66 cycles
# of a 64-cycle lock window with vtune at the end of the pump curve, where the pushing source
# gives no more current. Lock qualifies only on 63 to 65, so no band the bank can take locks.

@case("band bit 2 stuck at 1, VCO slow so band 0 is needed")
async def stuck_bit2_high(dut, checks):
    params = typ()
    factor = stuck_scale(params, 4, QUALIFY_COUNTS[0] - 1, pump_ends(params)[1])
    await stuck(dut, checks, factor, 2, 1)


@case("band bit 2 stuck at 0, VCO fast so band 7 is needed")
async def stuck_bit2_low(dut, checks):
    params = typ()
    factor = stuck_scale(params, 3, QUALIFY_COUNTS[1] + 1, pump_ends(params)[0])
    await stuck(dut, checks, factor, 2, 0)


# monitor

async def monitor_setup(dut, checks):
    params = typ()
    plant = Plant(params)
    loop = await start(dut, checks, plant)
    await Timer(100, "ns")
    await sim.write_register(dut, sim.BAND, 3)
    await sim.write_register(dut, sim.CTRL, sim.OVERRIDE | sim.OPEN_LOOP | sim.RESTART)
    return params, plant, loop


def set_error(plant, params, error):
    plant.ramp_offset(F_TARGET * (1 + error) - params.band_hz[3])


async def monitor_result(dut):
    await RisingEdge(dut.monitor.result)
    await sim.settle()
    return int(dut.monitor.reading.value), high(dut.monitor.flag)


async def read_monitor(dut):
    high_byte = await sim.read_register(dut, sim.MON_HI)
    low_byte = await sim.read_register(dut, sim.MON_LO)
    return ((high_byte & 0x1F) << 8) | low_byte, high_byte >> 5


@case("monitor reading at offsets within 0.5 %, and 0.1 % never flagged")
async def monitor_accuracy(dut, checks):
    params, plant, loop = await monitor_setup(dut, checks)
    errors = (-0.005, -0.0025, -0.001, 0.0, 0.001, 0.0025, 0.005, 0.001, -0.001)
    set_error(plant, params, errors[0])
    await monitor_result(dut)
    worst = 0.0
    last_sequence = None
    for index, error in enumerate(errors):
        frequency = plant.frequency()
        await monitor_result(dut)
        if index + 1 < len(errors):
            set_error(plant, params, errors[index + 1])
        reading, sequence = await read_monitor(dut)
        status = await sim.read_register(dut, sim.STATUS)
        expected = 2048 * frequency / F_TARGET
        share = abs(reading - expected) / 2048 * 100
        worst = max(worst, share)
        flagged = bool(status & 0x20)
        checks.note(f"{error * 100:+.2f} %: read {reading}, expected {expected:.2f}, off by {share:.3f} % of the reference, flag {int(flagged)}")
        checks.rule(share <= 0.1, f"{error * 100:+.2f} %: reading {reading} against {expected:.2f}")
        checks.rule(flagged == (abs(error) > 0.002), f"{error * 100:+.2f} %: flag {int(flagged)}")
        if last_sequence is not None:
            checks.rule(sequence == (last_sequence + 1) % 8, f"reading sequence {sequence} after {last_sequence}")
        last_sequence = sequence
    checks.figures["monitor_error_pct"] = worst


@case("monitor flags a 0.5 % error within one window, onset early and late in a window")
async def monitor_flag(dut, checks):
    params, plant, loop = await monitor_setup(dut, checks)
    set_error(plant, params, 0.0)
    await monitor_result(dut)
    worst = 0
    for share, error in ((0.1, 0.005), (0.9, -0.005)):
        await Timer(round(share * MONITOR_WINDOW_US * 1e6), "ps")
        set_error(plant, params, error)
        whole = 0
        _, flagged = await monitor_result(dut)
        while not flagged and whole < 3:
            whole += 1
            _, flagged = await monitor_result(dut)
        checks.rule(flagged, f"{error * 100:+.1f} % from {share:.0%} of a window: not flagged in 3 windows")
        checks.note(f"{error * 100:+.1f} % from {share:.0%} of a window: flagged after {whole} whole windows")
        worst = max(worst, whole)
        set_error(plant, params, 0.0)
    if not checks.failed:
        checks.figures["flag_windows"] = worst
    checks.rule(worst <= 1, f"{worst} whole windows to flag")


# registers

@case("register defaults, writes, reads and read-only fields")
async def registers(dut, checks):
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    await start(dut, checks, plant)

    # read STATUS from the release of reset through the detector's first clear
    await RisingEdge(dut.rst_log_n)
    reads = []
    while len(reads) < 20:
        reads.append(await sim.read_register(dut, sim.STATUS))
    checks.rule(set(reads) == {BUSY}, f"status reads {sorted(set(reads))} over the first 400 ns, 0x80 (busy) expected")
    checks.note(f"{len(reads)} reads of STATUS over the first 400 ns after reset, all {reads[0]:#04x}")

    defaults = {sim.CTRL: 0x00, sim.BAND: 0x33, sim.MON_TOL: 4, sim.OFFSET: 2, sim.MON_LO: 0, sim.MON_HI: 0,
                sim.LOCK_COUNT: 0, 0x9: 0, 0xF: 0}
    for address, value in defaults.items():
        read = await sim.read_register(dut, address)
        checks.rule(read == value, f"register {address:#x} reads {read:#04x} after reset, {value:#04x} expected")
    status = await sim.read_register(dut, sim.STATUS)
    checks.rule(status == 0x80, f"status {status:#04x} in the start-up wait, 0x80 (busy) expected")
    for address, pattern in ((sim.MON_TOL, 0xA5), (sim.OFFSET, 0x5A), (sim.MON_TOL, 0x5A), (sim.OFFSET, 0xA5),
                             (sim.BAND, 0x06)):
        await sim.write_register(dut, address, pattern)
        read = await sim.read_register(dut, address)
        wanted = (0x30 | pattern) if address == sim.BAND else pattern
        checks.rule(read == wanted, f"register {address:#x} reads {read:#04x} after writing {pattern:#04x}")
    for address in (sim.MON_LO, sim.MON_HI, sim.LOCK_COUNT, sim.CAUSE):
        await sim.write_register(dut, address, 0xFF)
        read = await sim.read_register(dut, address)
        if address == sim.CAUSE:
            read &= 0x8F
        checks.rule(read == defaults.get(address, 0), f"read-only register {address:#x} took a write ({read:#04x})")
    await sim.write_register(dut, sim.MON_TOL, 4)
    await sim.write_register(dut, sim.OFFSET, 2)
    checks.rule(int(dut.band.value) == 3, "the band moved with the override value while the override was off")


@case("band override: the search is skipped and the loop locks on the chosen band")
async def band_override(dut, checks):
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    loop = await start(dut, checks, plant)
    await Timer(200, "ns")
    await sim.write_register(dut, sim.BAND, 5)
    begin = loop.seconds() * 1e6
    await sim.write_register(dut, sim.CTRL, sim.OVERRIDE | sim.RESTART)
    await Timer(30, "ns")
    await sim.settle()
    checks.rule(int(dut.band.value) == 5, f"band {int(dut.band.value)} after the override, 5 expected")
    bands = set()
    name, at = None, begin
    while at - begin < 12:
        name, at = await first(dut, loop, 0.5e-6, dut.lock, dut.cal_fail)
        bands.add(int(dut.band.value))
        if name is not None:
            break
    checks.rule(name == "lock", f"{name} {at - begin:.2f} us after the override")
    checks.rule(at - begin <= 10, f"lock {at - begin:.2f} us after the override")
    checks.rule(bands == {5}, f"band took {sorted(bands)} during the override")
    read = await sim.read_register(dut, sim.BAND)
    checks.rule(read == 0x55, f"band register {read:#04x}, 0x55 expected")
    expected = params.v_mid + (F_TARGET - params.band_hz[5]) / params.kvco_hz_per_v
    checks.rule(abs(plant.vtune - expected) < 0.01, f"vtune {plant.vtune:.3f} V in lock, {expected:.3f} V expected")
    checks.note(f"lock {at - begin:.2f} us after the override, vtune {plant.vtune:.3f} V")


# reset

@case("reset test: no unknown output after reset")
async def reset_unknowns(dut, checks):
    params = typ()
    plant = Plant(params, vtune=params.v_low)
    dut.en.value = 0
    dut.wr.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.clk_log.value = 0
    dut.clk_mon.value = 0
    await Timer(1, "ns")
    await sim.settle()
    unknown = sim.unknown_bits(dut)
    checks.note(f"{unknown} unknown output bits with en low before any clock")
    await Timer(1, "ns")
    loop = await start(dut, checks, plant)
    samples = 0
    for _ in range(40):
        await Timer(50, "ns")
        await sim.settle()
        unknown += sim.unknown_bits(dut)
        samples += 1
    for address in range(16):
        await sim.read_register(dut, address)
        unknown += sim.unknown_bits(dut)
        samples += 1
    checks.figures["x_after_reset"] = unknown
    checks.rule(unknown == 0, f"{unknown} unknown output bits after reset")
    checks.note(f"{samples} samples over 2 us and all 16 addresses")
