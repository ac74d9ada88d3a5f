"""Logic bench around the lane model"""

import dataclasses
import os
import time

import cocotb

from rowlock import rows, rtl
from rowlock.model import ClockRecovery, LaneModel, LaneParameters

CASES = []
MAX_CODE_STEP = 2
CASE_ENV = "ROWLOCK_CASES"

# PI codes in one UI
CODES_PER_UI = 32


def case(function):
    CASES.append(function)
    return function


class Checks:
    """Misses of one case, kept so that the case runs to its end"""

    def __init__(self):
        self.misses = []

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition


def lane_with(offsets_mv=None, seed=1, ppm=0.0, start_phase_ui=0.0):
    """Lane model at the nominal figures, with the given raw offsets in mV"""
    parameters = LaneParameters.nominal()
    if offsets_mv is not None:
        offsets = {name: offsets_mv[name] * 1e-3 for name in rtl.SLICERS}
        parameters = dataclasses.replace(parameters, offsets_v=offsets)
    return LaneModel(parameters, seed=seed, ppm=ppm, start_phase_ui=start_phase_ui)


def lsb_mv():
    return LaneParameters.nominal().trim_lsb_v * 1e3


def check_trims(harness, checks, offsets_mv):
    """Trims found against the first-crossing code of each raw offset"""
    found = harness.trims()
    parameters = harness.lane.parameters
    noise = parameters.noise_rms()
    for name in rtl.SLICERS:
        offset = parameters.offsets_v[name]
        expected = rtl.expected_trim(offset, parameters.trim_lsb_v)
        if expected is None:
            continue

        # Judge only codes whose neighbours sit clear of the noise
        lsb = parameters.trim_lsb_v
        margin = min(abs(offset + (expected + 0.5) * lsb), abs(offset + (expected - 0.5) * lsb))
        if margin > 1.5 * noise:
            checks.check(found[name] == expected, f"trim {name} is {found[name]}, expected {expected} "
                                                  f"for {offsets_mv[name]:+.2f} mV")
    return found


async def check_registers(harness, checks):
    """Read the register port and compare it with the ports"""
    dut = harness.dut
    status = await harness.read("status")
    flags = harness.flags()
    expected = dut.state.value.to_unsigned()
    for bit, name in enumerate(rtl.FLAGS, start=3):
        expected |= flags[name] << bit
    expected |= dut.trim_end.value.to_unsigned() << 9
    checks.check(status == expected, f"status register {status:#06x}, ports give {expected:#06x}")

    trims = await harness.read("trims")
    found = harness.trims()
    packed = sum((found[name] & 0xF) << (4 * index) for index, name in enumerate(rtl.SLICERS))
    checks.check(trims == packed, f"trims register {trims:#06x}, ports give {packed:#06x}")

    codes = await harness.read("codes")
    pid, pie = dut.pid.value.to_unsigned(), dut.pie.value.to_unsigned()
    checks.check(codes == (pie << 8 | pid), f"codes register {codes:#06x}, ports give pid {pid} pie {pie}")
    checks.check(pie == (pid + 16) % 64, f"pie {pie} is not pid {pid} + 16")


async def track_and_check(harness, checks, ppm, words):
    """Track for words words, then check the drift over the second half, the errors and the register port"""
    await harness.write("errors", 0)
    await harness.run(words // 2)
    moved = 0
    previous = harness.phase()
    for _ in range(words - words // 2):
        await harness.word()
        phase = harness.phase()
        moved += (phase - previous + 32768) % 65536 - 32768
        previous = phase
    drift = moved / 1024 / (words - words // 2)
    expected = -ppm * 1e-6 * rtl.WORD_UI * CODES_PER_UI
    harness.log(f"tracked {words} words: drift {drift:+.4f} code a word over the last {words - words // 2} "
                f"(ramp {expected:+.4f}), integral {harness.integ()}")
    checks.check(abs(drift - expected) <= 0.2 * abs(expected) + 0.002,
                 f"drift {drift:+.4f} code a word does not follow the ramp {expected:+.4f}")
    errors = await harness.read("errors")
    checks.check(errors == 0, f"{errors} PRBS7 checker errors while tracking")
    await check_registers(harness, checks)


async def lock_case(harness, checks, ppm, start_phase_ui, delay_words=8, track_words=512):
    offsets = {"d0": 12.0, "d1": -7.0, "e0": 3.0, "e1": -21.0}
    lane = lane_with(offsets, seed=3, ppm=ppm, start_phase_ui=start_phase_ui)
    await harness.reset(lane)
    await harness.calibrate()
    checks.check(harness.flags()["cal_done"] == 1, "cal_done is not set")
    check_trims(harness, checks, offsets)
    await harness.acquire(delay_words=delay_words)
    lock_ui = harness.lock_ui()
    if checks.check(lock_ui is not None, f"no lock, state {rtl.STATES.get(harness.state)}"):
        checks.check(lock_ui <= rtl.LOCK_TIME_UI, f"lock took {lock_ui} UI")
        checks.check(harness.flags()["locked"] == 1, "locked is not set while tracking")
        await track_and_check(harness, checks, ppm, track_words)
    return f"lock after {lock_ui} UI"


# Cases

@case
async def lock_plus_100ppm(harness, checks):
    """Calibrate, wait for data, acquire and track at +100 ppm"""
    return await lock_case(harness, checks, ppm=100.0, start_phase_ui=0.0)


@case
async def lock_minus_100ppm(harness, checks):
    """Calibrate, wait for data, acquire and track at -100 ppm"""
    return await lock_case(harness, checks, ppm=-100.0, start_phase_ui=0.61)


@case
async def trim_out_of_range(harness, checks):
    """A slicer beyond the trim range ends calibration in cal_timeout"""
    offsets = {"d0": 0.0, "d1": 0.0, "e0": 0.0, "e1": -8.5 * lsb_mv()}
    await harness.reset(lane_with(offsets))
    await harness.calibrate()
    flags = harness.flags()
    checks.check(flags["cal_timeout"] == 1, "cal_timeout is not set")
    checks.check(flags["cal_done"] == 0, "cal_done is set")
    checks.check(harness.state == 7, f"state {rtl.STATES.get(harness.state)}, not failed")
    checks.check(harness.trims()["e1"] == 7, f"e1 trim {harness.trims()['e1']}, not 7")
    checks.check(harness.dut.trim_end.value.to_unsigned() & 0b1000, "e1 is not flagged at the end of its range")
    check_trims(harness, checks, offsets)

    # Stay failed with cal low
    await harness.run(64)
    checks.check(harness.state == 7 and int(harness.dut.cal.value) == 0, "left the failed state or kept cal high")
    checks.check(not harness.locked_seen, "declared lock")
    await check_registers(harness, checks)
    return f"state {rtl.STATES.get(harness.state)} after {harness.words} words, trims {harness.trims()}"


@case
async def quiet_line(harness, checks):
    """No transitions on a quiet line, with about 5 mV left after trim, end in lock_timeout"""
    lsb = lsb_mv()
    offsets = {"d0": 5.0 + 2 * lsb, "d1": -5.0 - lsb, "e0": 5.0 - 3 * lsb, "e1": -5.0}
    await harness.reset(lane_with(offsets, seed=5, ppm=100.0))
    await harness.calibrate()
    checks.check(harness.flags()["cal_done"] == 1, "cal_done is not set")
    trims = harness.trims()
    residuals = {name: offsets[name] + trims[name] * lsb for name in rtl.SLICERS}
    harness.log("residual offsets after trim: "
                + ", ".join(f"{name} {value:+.2f} mV" for name, value in residuals.items()))
    checks.check(all(abs(value) <= 0.55 * lsb for value in residuals.values()), "a residual exceeds half an LSB")

    await harness.acquire(data="quiet")
    flags = harness.flags()
    checks.check(flags["lock_timeout"] == 1, "lock_timeout is not set")
    checks.check(harness.state == 7, f"state {rtl.STATES.get(harness.state)}, not failed")
    checks.check(not harness.locked_seen, "declared lock on a quiet line")
    acquire_words = harness.words - harness.acquire_word
    checks.check(rtl.LOCK_TIMEOUT_WORDS <= acquire_words <= rtl.LOCK_TIMEOUT_WORDS + 2,
                 f"time-out after {acquire_words} words")
    return f"lock_timeout after {acquire_words} words of acquisition"


@case
async def trim_range_ends(harness, checks):
    """Offsets half an LSB inside each end of the range calibrate to -8 and +7"""
    lsb = lsb_mv()
    offsets = {"d0": 8 * lsb, "d1": -7 * lsb, "e0": 8 * lsb, "e1": -7 * lsb}
    await harness.reset(lane_with(offsets))
    await harness.calibrate()
    trims = harness.trims()
    flags = harness.flags()
    checks.check(trims == {"d0": -8, "d1": 7, "e0": -8, "e1": 7}, f"trims {trims}")
    checks.check(flags["cal_done"] == 1 and flags["cal_timeout"] == 0, f"flags {flags}")
    checks.check(harness.state == 2, f"state {rtl.STATES.get(harness.state)}, not wait_data")
    checks.check(harness.dut.trim_end.value.to_unsigned() == 0b1111, "the end codes are not flagged")
    await check_registers(harness, checks)
    return f"trims {trims}"


@case
async def late_data(harness, checks):
    """Data 100 words after calibration still locks within the specification's time"""
    return await lock_case(harness, checks, ppm=-100.0, start_phase_ui=0.3, delay_words=100)


@case
async def all_zero_stream(harness, checks):
    """An all-zero stream never declares lock"""
    await harness.reset(lane_with(seed=7))
    await harness.calibrate()
    await harness.acquire(data="zeros")
    flags = harness.flags()
    checks.check(flags["lock_timeout"] == 1, "lock_timeout is not set")
    checks.check(not harness.locked_seen, "declared lock on an all-zero stream")
    checks.check(harness.state == 7, f"state {rtl.STATES.get(harness.state)}, not failed")
    return f"state {rtl.STATES.get(harness.state)} after {harness.words - harness.acquire_word} words of acquisition"


@case
async def no_data_present(harness, checks):
    """Without data_present the wait for data ends in data_timeout"""
    await harness.reset(lane_with(seed=9))
    await harness.calibrate()
    waited = await harness.run(rtl.DATA_TIMEOUT_WORDS + 16, until=lambda h: h.state != 2)
    flags = harness.flags()
    checks.check(flags["data_timeout"] == 1, "data_timeout is not set")
    checks.check(harness.state == 7, f"state {rtl.STATES.get(harness.state)}, not failed")
    checks.check(rtl.DATA_TIMEOUT_WORDS <= waited <= rtl.DATA_TIMEOUT_WORDS + 1, f"time-out after {waited} words")
    checks.check(harness.integ() == 0, f"integral {harness.integ()} moved while waiting")
    checks.check(not harness.locked_seen, "declared lock")
    return f"data_timeout after {waited} words of waiting"


@case
async def quadrant_crossings(harness, checks):
    """Every quadrant boundary and the 63/0 wrap crossed at +100 ppm while tracking"""
    ppm = 100.0
    await harness.reset(lane_with(seed=11, ppm=ppm, start_phase_ui=0.8))
    await harness.calibrate()
    await harness.acquire()
    if not checks.check(harness.state == 4, f"no lock, state {rtl.STATES.get(harness.state)}"):
        return "no lock"
    checks.check(harness.lock_ui() <= rtl.LOCK_TIME_UI, f"lock took {harness.lock_ui()} UI")
    await harness.write("errors", 0)
    limit = int(1.25 * rtl.CODES / (ppm * 1e-6 * rtl.WORD_UI * CODES_PER_UI))
    words = await harness.run(limit, until=lambda h: h.crossed == set(rtl.BOUNDARIES))
    crossed = sorted(harness.crossed)
    checks.check(harness.crossed == set(rtl.BOUNDARIES), f"crossed only {crossed}")
    errors = await harness.read("errors")
    checks.check(errors == 0, f"{errors} PRBS7 checker errors across the boundaries")
    checks.check(harness.state == 4, f"state {rtl.STATES.get(harness.state)} after the crossings")
    return f"crossed {crossed} in {words} tracking words with {errors} errors"


@case
async def model_agreement(harness, checks):
    """ClockRecovery repeats the RTL's phase and code on its own vote stream"""
    words = 2000
    await harness.reset(lane_with(seed=13, ppm=100.0, start_phase_ui=0.45))
    await harness.calibrate()
    await harness.run(rtl.TRAIN_DATA_DELAY)
    start = harness.phase()
    harness.record = []
    await harness.acquire(delay_words=0)
    await harness.run(words - len(harness.record))
    record = harness.record[:words]
    harness.record = None

    # Compare the code the lane ran at in the word before, both halves, with the model's latency
    loop = ClockRecovery(latency_words=rows.LATENCY_WORDS, phase=start, mode="hold")
    mismatches = []
    late = []
    for index, entry in enumerate(record):
        loop.mode = entry["mode"]
        lane_pid = loop.step(entry["vote"])
        if loop.phase != entry["phase"] or loop.pid != entry["pid"]:
            mismatches.append((index, loop.phase, entry["phase"], loop.pid, entry["pid"]))
        if index > 0 and record[index - 1]["lane_pids"] != [lane_pid, lane_pid]:
            late.append((index, lane_pid, record[index - 1]["lane_pids"]))
    acquire = sum(entry["mode"] == "acquire" for entry in record)
    track = sum(entry["mode"] == "track" for entry in record)
    votes = sum(entry["vote"] != 0 for entry in record)
    if mismatches:
        index, model_phase, rtl_phase, model_pid, rtl_pid = mismatches[0]
        checks.check(False, f"{len(mismatches)} words differ, first at word {index}: model phase {model_phase} "
                            f"pid {model_pid}, RTL phase {rtl_phase} pid {rtl_pid}")
    if late:
        index, model_pid, lane_pids = late[0]
        checks.check(False, f"{len(late)} words ran the lane at other codes than the model's latency of "
                            f"{rows.LATENCY_WORDS} words gives, first at word {index}: model {model_pid}, "
                            f"lane {lane_pids}")
    checks.check(track > 0, "the vote stream never reached tracking")
    checks.check(harness.lock_ui() is not None and harness.lock_ui() <= rtl.LOCK_TIME_UI,
                 f"lock took {harness.lock_ui()} UI")
    return (f"{len(record)} words ({acquire} acquire, {track} track, {votes} votes), "
            f"{len(mismatches)} differ, {len(late)} ran the lane at other codes")


@cocotb.test()
async def bench(dut):
    """Every case in turn, each from reset"""
    selected = [name for name in os.environ.get(CASE_ENV, "").split(",") if name]
    unknown = sorted(set(selected) - {function.__name__ for function in CASES})
    if unknown:
        raise ValueError(f"unknown cases {unknown}")
    harness = rtl.Harness(dut, lane_with())
    failed = []
    count = 0
    for function in CASES:
        name = function.__name__
        if selected and name not in selected:
            continue
        count += 1
        print(f"case {name}: {function.__doc__}", flush=True)
        checks = Checks()
        started = time.process_time()
        detail = await function(harness, checks)
        checks.check(harness.largest_step <= MAX_CODE_STEP,
                     f"a word changed the code by {harness.largest_step}")
        verdict = "pass" if not checks.misses else "FAIL"
        print(f"case {name}: {verdict}, {detail}, largest code step {harness.largest_step}, "
              f"{harness.words} words, {time.process_time() - started:.1f} CPU s", flush=True)
        for miss in checks.misses:
            print(f"case {name}: miss: {miss}", flush=True)
        if checks.misses:
            failed.append(name)

    print(f"failures = {len(failed)}", flush=True)
    print(f"cases = {count}", flush=True)
    if failed:
        print(f"missed cases: {', '.join(failed)}", flush=True)
