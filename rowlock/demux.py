"""Demultiplexer bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from rowlock import measure, model, spice, tx

CELLS = ["clkdiv", "demux"]
LOAD_CELL = "DFFHQNx1_ASAP7_75t_R"
PERIOD = 250e-12
# A shortening beyond a quarter period is no PI step the loop can make
MAX_SHORTENING = PERIOD / 4
SOURCE_START = 200e-12
EDGE = 25e-12
DATA_EDGE = 15e-12
SAMPLE_DELAY = 500e-12
WARMUP = 2.5e-9
POWER_WINDOW = 8e-9
INSTANCES = ("data", "edge")

# Load flip-flop pin charge: a 1 GHz clock and data edges in the middle of its high and low phases
PINS_FILE = spice.ROOT / "benches" / "flop_pins.sp"
PINS_CLOCK_START = 500e-12
PINS_PERIOD = 1e-9
PINS_DATA_EDGES = [(1.75e-9, True, "clk_high"), (2.75e-9, False, "clk_high"),
                   (3.25e-9, True, "clk_low"), (4.25e-9, False, "clk_low"),
                   (5.75e-9, True, "clk_high"), (6.75e-9, False, "clk_high"),
                   (7.25e-9, True, "clk_low"), (8.25e-9, False, "clk_low")]
PINS_FIRST_CLOCK = 1.4e-9
PINS_STOP = 8.6e-9
PINS_LEAD = 10e-12
PINS_SPAN = 200e-12
PINS_TOLERANCE = 0.10

# Delay from the clock source's start to the clk crossing, and from the PWL
# midpoint to the slicer output crossing, trimmed from the nominal runs; every
# run still reports the settling it actually produced.
ESTIMATED_DELAYS = {"tt": (29e-12, 8e-12), "ss": (32.5e-12, 10e-12), "ff": (26.5e-12, 7e-12)}

# Internal latch outputs and local clocks probed for timing
INTERNAL_NODES = ["ret0", "ret1", "clk_2g_b", "branch0", "branch1", "branch2", "branch3", "clk_1g_b", "word_fall0"]

# Clocks that the bench drives or the divider makes, read at the demux pins
PIN_CLOCKS = ("clk", "clkb", "clk_2g", "clk_1g")

# Internal capture points: stage, its data node, its clock node and capture edges
CAPTURES = [("2 GHz split of s0", "ret0", "clk_2g", (True, False)),
            ("2 GHz split of s1", "ret1", "clk_2g", (True, False)),
            ("1 GHz split of branch0", "branch0", "clk_1g", (True, False)),
            ("1 GHz split of branch1", "branch1", "clk_1g", (True, False)),
            ("1 GHz split of branch2", "branch2", "clk_1g", (True, False)),
            ("1 GHz split of branch3", "branch3", "clk_1g", (True, False))]

# Slicer input of each word bit, oldest first, as the datasheet, the logic and the model read them
WORD_LANES = tuple(f"s{name[1]}" for name in model.SLOT_SLICERS[:8])
# clk rising edges after the one that samples a word's newest s0 decision, up to and including
# the clk_1g rising edge that puts the word out
WORD_LAG_EDGES = 2

# Retiming latch output of each slicer lane, and whether it carries the inverse of the bit
RETIMED = {"s0": ("ret0", False), "s1": ("ret1", True)}

# Settling of the slicer latch after its clock edge: data slicers settle in 30 to
# 60 ps, edge slicers are clocked half a UI later and settle up to 80 ps late.
EARLIEST = 30e-12
NOMINAL = {"data": 45e-12, "edge": 62.5e-12 + 80e-12}
LATEST = NOMINAL["edge"]


def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in one direction"""
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def read_words(time, outputs, instants, vdd):
    """Logic levels of the eight outputs at each instant, -1 where a level is undecided"""
    if len(outputs) != 8:
        raise ValueError(f"expected 8 word outputs, got {len(outputs)}")
    words = np.empty((len(instants), 8), dtype=int)
    for bit, wave in enumerate(outputs):
        level = np.interp(instants, time, wave)
        if not np.all(np.isfinite(level)):
            raise ValueError(f"output w{bit} holds non-numbers")
        words[:, bit] = np.where(level > 0.8 * vdd, 1, np.where(level < 0.2 * vdd, 0, -1))
    return words


def word_errors(words, bits, base):
    """Bits of words (w0 oldest) that differ from bits[base + 8 j + k]"""
    words = np.asarray(words)
    end = base + 8 * len(words)
    if base < 0 or end > len(bits):
        raise ValueError(f"alignment {base} runs outside the {len(bits)} bits sent")
    expected = np.asarray(bits[base:end]).reshape(len(words), 8)
    return int(np.count_nonzero(words != expected))


def align(words, bits):
    """Bit offset of the first word that gives the fewest errors, and that count"""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or len(words) == 0:
        raise ValueError(f"words must be rows of 8 bits, got shape {words.shape}")
    if not np.all(np.isin(words, (-1, 0, 1))):
        raise ValueError("words hold values other than 0, 1 and undecided")
    last = len(bits) - 8 * len(words)
    if last < 0:
        raise ValueError("fewer bits sent than words read")
    counts = [word_errors(words, bits, base) for base in range(last + 1)]
    base = int(np.argmin(counts))
    return base, counts[base]


def slot_errors(base, lanes=WORD_LANES):
    """Word bits whose slicer input differs from the one named for their slot

    The bench drives the even bits of its stream into s0 and the odd bits
    into s1, so with words aligned at base, bit k comes from s0 where
    base + k is even.
    """
    if isinstance(base, (bool, np.bool_)) or not isinstance(base, (int, np.integer)) or base < 0:
        raise ValueError(f"alignment must be a whole number of bits, got {base!r}")
    if len(lanes) != 8 or not set(lanes) <= {"s0", "s1"}:
        raise ValueError(f"the slots must name s0 or s1 for each of 8 bits, got {lanes}")
    return sum(int(lane != ("s0" if (base + bit) % 2 == 0 else "s1")) for bit, lane in enumerate(lanes))


def word_lag(clock_edges, word_edges, base, lanes=WORD_LANES):
    """clk edges from the one that sampled each word's newest s0 bit up to its clk_1g edge

    Bit n of the stream is sampled by clk edge n // 2 (s0) or by the clkb
    edge half a period after it (s1). Fails unless every word gives one lag.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if slot_errors(base, lanes):
        raise ValueError(f"words aligned at {base} do not carry the named slots")
    newest = max(bit for bit, lane in enumerate(lanes) if lane == "s0")
    lags = set()
    for word, edge in enumerate(word_edges):
        index = (base + 8 * word + newest) // 2
        if index >= clock_edges.size:
            raise ValueError(f"word {word} needs clk edge {index}, past the {clock_edges.size} edges")
        lags.add(int(np.count_nonzero((clock_edges > clock_edges[index]) & (clock_edges <= edge))))
    if len(lags) != 1:
        raise ValueError(f"the words lag their newest s0 bit by {sorted(lags)} clk edges, not one count")
    return lags.pop()


def slicer_pwl(bits, times, vdd, inverted=True):
    """PWL text of a bit stream whose n-th bit switches at times[n]"""
    levels = (1 - np.asarray(bits)) if inverted else np.asarray(bits)
    points = [(0.0, levels[0] * vdd)]
    for n in range(1, len(levels)):
        if levels[n] == levels[n - 1]:
            continue
        points.append((times[n] - DATA_EDGE / 2, levels[n - 1] * vdd))
        points.append((times[n] + DATA_EDGE / 2, levels[n] * vdd))
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def settle_times(count, delay, first, period=PERIOD):
    """Switching instants of count bits, one a period, each delay after its clock edge"""
    delay = np.broadcast_to(np.asarray(delay, dtype=float), (count,)) if np.ndim(delay) == 0 else np.asarray(delay)
    if len(delay) < count:
        delay = np.concatenate([delay, np.full(count - len(delay), delay[-1])])
    return first + period * np.arange(count) + delay[:count]


def device(name, drain, gate, source, kind, fins, flavor="lvt"):
    bulk = "0" if kind == "n" else "vdd_bench"
    return (f"N{name} {drain} {gate} {source} {bulk} {kind}mos_{flavor} l=20n nfin={fins} "
            f"delvtrand={{agauss(0,8m,1)*mismatch}} asej={{{fins}*ajf}} adej={{{fins}*ajf}} "
            f"psej={{{fins}*pjf}} pdej={{{fins}*pjf}}")


def inverter(name, a, y, fins):
    return [device(f"{name}_n", y, a, "0", "n", fins), device(f"{name}_p", y, a, "vdd_bench", "p", fins)]


def shortened_period(shortening):
    """clk period less a PI step's shortening, in seconds"""
    shortening = float(shortening)
    if not np.isfinite(shortening) or not 0 <= shortening <= MAX_SHORTENING:
        raise ValueError(f"a period shortening of {shortening * 1e12:.4g} ps lies outside 0 to "
                         f"{MAX_SHORTENING * 1e12:.4g} ps")
    return PERIOD - shortening


def check_duty(duty):
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"a clock duty of {duty} lies outside 0.3 to 0.7")


def rising_pulse(start, high, period):
    """Pulse source from 0 that first rises at start and stays high for high, in seconds"""
    return (f"pulse(0 {{vdd}} {start * 1e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
            f"{high * 1e12:.3f}p {period * 1e12:.3f}p)")


def clock_pulses(duty=0.5, shortening=0.0):
    """Pulse sources of clk and clkb, whose rising edges lie half a period apart at the given duty

    clkb starts high, so that at 50% the two are complementary from the
    first instant and no divider stage starts as a ring oscillator.
    """
    check_duty(duty)
    period = shortened_period(shortening)
    high = duty * period - EDGE
    return {"clk": rising_pulse(SOURCE_START, high, period),
            "clkb": f"pulse({{vdd}} 0 {(SOURCE_START + (duty - 0.5) * period) * 1e12:.3f}p {EDGE * 1e12:.1f}p "
                    f"{EDGE * 1e12:.1f}p {(period - high - 2 * EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)"}


def edge_clock_pulse(duty=0.5, shortening=0.0):
    """Pulse source of clk_e, a quarter period after clk as pie = pid + 16 places it

    Only the divider's edge code clock takes clk_e, so the bench drives it at
    the duty of clk.
    """
    check_duty(duty)
    period = shortened_period(shortening)
    return rising_pulse(SOURCE_START + period / 4, duty * period - EDGE, period)


def deck(vdd, bits, delays, driver_delay, buffer_delay, stop, load_text, duty=0.5, shortening=0.0):
    """Bench body: clock buffers, slicer-like drivers, clkdiv, two demux and their kit loads"""
    period = shortened_period(shortening)
    lines = [".param mismatch=1", ".param ajf=7.29e-16 pjf=54n", load_text,
             "Vdd_bench vdd_bench 0 {vdd}", "Vdd_clkdiv vdd_clkdiv 0 {vdd}"]
    for name in INSTANCES:
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")

    # clock sources and buffers
    pulses = clock_pulses(duty, shortening) | {"clk_e": edge_clock_pulse(duty, shortening)}
    for name, pulse in pulses.items():
        lines.append(f"V{name}_source {name}_source 0 {pulse}")
        lines.append(f"R{name}_source {name}_source {name}_gate 100")
        lines += inverter(f"{name}_first", f"{name}_gate", f"{name}_mid", 3)
        lines += inverter(f"{name}_last", f"{name}_mid", name, 8)

    # clock divider and its loads
    lines.append("Xclkdiv clk clk_e clk_2g clk_1g clk_word clk_code_d clk_code_e vdd_clkdiv 0 clkdiv")
    for k in range(4):
        lines.append(f"Xword_load{k} clk_word 0 word_load_qn{k} vdd_bench 0 {LOAD_CELL}")

    # slicer-like drivers, demux and kit flip-flop loads
    for name in INSTANCES:
        for lane, offset in (("s0", 0.0), ("s1", period / 2)):
            lane_bits = bits[0::2] if lane == "s0" else bits[1::2]
            first = SOURCE_START + buffer_delay + offset - driver_delay
            times = settle_times(len(lane_bits), delays[name], first, period)
            lines.append(f"V{name}_{lane} {name}_{lane}_pwl 0 pwl({slicer_pwl(lane_bits, times, vdd)})")
            lines.append(f"R{name}_{lane} {name}_{lane}_pwl {name}_{lane}_gate 100")
            lines += inverter(f"{name}_{lane}_driver", f"{name}_{lane}_gate", f"{name}_{lane}", 2)
        outputs = " ".join(f"{name}_w{k}" for k in range(8))
        lines.append(f"X{name} {name}_s0 {name}_s1 clk clkb clk_2g clk_1g {outputs} vdd_{name} 0 demux")
        for k in range(8):
            lines.append(f"X{name}_load{k} clk_1g {name}_w{k} {name}_qn{k} vdd_bench 0 {LOAD_CELL}")

    vectors = ["clk", "clkb", "clk_1g", "clk_2g", "clk_word", "clk_source"]
    for name in INSTANCES:
        vectors += [f"{name}_s0", f"{name}_s1", f"{name}_s0_pwl", f"{name}_s1_pwl"]
        vectors += [f"{name}_w{k}" for k in range(8)] + [f"{name}_qn{k}" for k in range(8)]
        vectors += [f"x{name}.{node}" for node in INTERNAL_NODES]
    currents = ["vdd_clkdiv"] + [f"vdd_{name}" for name in INSTANCES]
    saved = " ".join(f"v({v})" for v in vectors) + " " + " ".join(f"i({c})" for c in currents)
    # Start from zero with uic because the kit flip-flop loads leave the operating
    # point without a solution; the warm-up covers the power-up.
    lines += [".control", f"tran 1p {stop * 1e12:.0f}p 0 1p uic", f"wrdata waves.dat {saved}",
              "echo bench_done = 1", ".endc"]
    return "\n".join(lines), vectors + [f"i_{c}" for c in currents]


def simulate(context, name, bits, delays, driver_delay, buffer_delay, stop, duty=0.5, shortening=0.0):
    print(f"  simulating {name} at {context.corner}, clock duty {duty:.0%}, "
          f"clk period {shortened_period(shortening) * 1e12:.1f} ps", flush=True)
    body, columns = deck(context.vdd, bits, delays, driver_delay, buffer_delay, stop, spice.kit_cell(LOAD_CELL),
                         duty, shortening)
    _, folder = spice.run(context, name, body, expect=["bench_done"])
    time, waves = spice.read_wrdata(folder / "waves.dat", columns)
    return time, waves


def nearest_before(events, instants):
    """Time from the latest event at or before each instant (NaN if none)"""
    index = np.searchsorted(events, instants, side="right") - 1
    result = np.full(len(instants), np.nan)
    valid = index >= 0
    result[valid] = np.asarray(instants)[valid] - events[index[valid]]
    return result


def capture_slack(time, data, clock, vdd, directions):
    """Least time from a data change to the next capture edge, and from an edge to the next change"""
    half = vdd / 2
    changes = np.sort(np.concatenate([crossings(time, data, half, rising) for rising in (True, False)]))
    edges = np.sort(np.concatenate([crossings(time, clock, half, rising) for rising in directions]))
    if len(changes) < 2 or len(edges) < 2:
        raise ValueError("too few data changes or clock edges to time a capture")
    edges = edges[(edges > changes[0]) & (edges < changes[-1])]
    following = np.searchsorted(changes, edges, side="right")
    return float(np.min(nearest_before(changes, edges))), float(np.min(changes[following] - edges))


def analyse(time, waves, vdd, bits, period=PERIOD):
    """Words, errors, realised slicer delays, clock delays and power of one run"""
    half = vdd / 2
    clock_rise = crossings(time, waves["clk"], half)
    clockb_rise = crossings(time, waves["clkb"], half)
    divided_rise = crossings(time, waves["clk_1g"], half)
    divided_rise = divided_rise[divided_rise > WARMUP]
    instants = divided_rise + SAMPLE_DELAY
    instants = instants[instants < time[-1]]
    result = {"clk_to_clk_1g_ps": 1e12 * np.median(nearest_before(clock_rise, divided_rise))}

    for name in INSTANCES:
        words = read_words(time, [waves[f"{name}_w{k}"] for k in range(8)], instants, vdd)
        base, errors = align(words, bits)
        result[f"{name}_base"] = base
        result[f"{name}_errors"] = errors
        result[f"{name}_words"] = len(words)
        result[f"{name}_slot_errors"] = slot_errors(base)
        if errors == 0 and result[f"{name}_slot_errors"] == 0:
            result[f"{name}_lag_edges"] = word_lag(clock_rise, divided_rise[:len(words)], base)

        # slicer output timing as seen at the demux pins
        settle = []
        for lane, reference in (("s0", clock_rise), ("s1", clockb_rise)):
            edges = np.sort(np.concatenate([crossings(time, waves[f"{name}_{lane}"], half, rising)
                                            for rising in (True, False)]))
            settle.append(nearest_before(reference, edges[edges > WARMUP]))
        settle = np.concatenate(settle)
        result[f"{name}_settle_min_ps"] = 1e12 * np.nanmin(settle)
        result[f"{name}_settle_max_ps"] = 1e12 * np.nanmax(settle)

        # word output changes after clk_1g rising
        changes = np.sort(np.concatenate([
            crossings(time, waves[f"{name}_w{k}"], half, rising) for k in range(8) for rising in (True, False)]))
        changes = changes[changes > divided_rise[0]]
        delay = nearest_before(divided_rise, changes)
        if len(delay) == 0 or np.any(np.isnan(delay)):
            raise spice.SpiceError(f"{name}: no word output changes after warm-up")
        result[f"{name}_word_delay_min_ps"] = 1e12 * np.min(delay)
        result[f"{name}_word_delay_max_ps"] = 1e12 * np.max(delay)

        # data to clock timing between demux stages, without the hand-offs inside each latch chain
        if name == "data":
            keep = time > WARMUP
            for flop, data, clock, directions in CAPTURES:
                clock_wave = waves[clock] if clock in PIN_CLOCKS else waves[f"x{name}.{clock}"]
                setup, hold = capture_slack(time[keep], waves[f"x{name}.{data}"][keep], clock_wave[keep],
                                            vdd, directions)
                print(f"  {flop}: data settles {1e12 * setup:.1f} ps before and holds {1e12 * hold:.1f} ps "
                      f"after its edge", flush=True)
                result["internal_setup_ps"] = min(result.get("internal_setup_ps", np.inf), 1e12 * setup)
                result["internal_hold_ps"] = min(result.get("internal_hold_ps", np.inf), 1e12 * hold)

        # kit flip-flop loads capture each word one clk_1g period later, inverted
        loaded = 1 - read_words(time, [waves[f"{name}_qn{k}"] for k in range(8)], instants, vdd)
        loaded[loaded == 2] = -1
        result[f"{name}_load_errors"] = word_errors(loaded[1:], bits, result[f"{name}_base"])

    # supply power over whole clk_word periods after warm-up
    span = POWER_WINDOW * period / PERIOD
    window = (time > WARMUP) & (time <= WARMUP + span)
    if time[-1] < WARMUP + span:
        raise spice.SpiceError("run too short for the power window")
    for supply in ["clkdiv"] + list(INSTANCES):
        current = waves[f"i_vdd_{supply}"][window]
        average = -np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0])
        result[f"power_{supply}_uw"] = 1e6 * vdd * average
    return result


def nominal(context, stop, duty=0.5, shortening=0.0):
    """One run with slicer timing of the data and edge slicers"""
    buffer_delay, driver_delay = ESTIMATED_DELAYS[context.corner]
    print(f"  clock buffer {buffer_delay * 1e12:.1f} ps, slicer driver {driver_delay * 1e12:.1f} ps", flush=True)
    period = shortened_period(shortening)
    bits = np.array(tx.prbs7(int(stop / (period / 2)) + 8), dtype=int)
    time, waves = simulate(context, "nominal", bits, NOMINAL, driver_delay, buffer_delay, stop, duty, shortening)
    return analyse(time, waves, context.vdd, bits, period)


def window_edge(delays, passed, failing_below):
    """Passing delay nearest the failures: the lowest pass above every failure, or the reverse"""
    delays, passed = np.asarray(delays), np.asarray(passed, dtype=bool)
    if not np.any(~passed):
        return None
    if failing_below:
        worst = np.max(delays[~passed])
        good = delays[passed & (delays > worst)]
        return np.min(good) if len(good) else None
    worst = np.min(delays[~passed])
    good = delays[passed & (delays < worst)]
    return np.max(good) if len(good) else None


def retime_window(context, periods=34, lead=4, duty=0.5, shortening=0.0):
    """Hold and setup margins of the retiming stage

    The data instance's settling is ramped early and the edge instance's late,
    one step a clock period, and each retimed bit is read at the retiming
    output 100 ps after its capture edge. A shortening applies to every clk
    period of the run, so each retimed bit sees a short period.
    """
    buffer_delay, driver_delay = ESTIMATED_DELAYS[context.corner]
    period = shortened_period(shortening)
    count = lead + periods
    ramps = {"data": np.concatenate([np.full(lead, NOMINAL["data"]), np.linspace(NOMINAL["data"], -55e-12, periods)]),
             "edge": np.concatenate([np.full(lead, NOMINAL["edge"]), np.linspace(NOMINAL["edge"], 262.5e-12, periods)])}
    bits = np.tile([0, 0, 1, 1], count // 2 + 2)
    stop = SOURCE_START + (count + 2) * period
    time, waves = simulate(context, "window", bits, ramps, driver_delay, buffer_delay, stop, duty, shortening)
    half = context.vdd / 2
    edges = {"s0": crossings(time, waves["clk"], half), "s1": crossings(time, waves["clkb"], half)}
    result = {}
    for name in INSTANCES:
        delays, passed = [], []
        for k, lane in enumerate(("s0", "s1")):
            lane_bits = (bits[0::2] if lane == "s0" else bits[1::2])[:count]
            first = SOURCE_START + buffer_delay + k * period / 2 - driver_delay
            planned = settle_times(count, ramps[name], first, period)
            switching = np.sort(np.concatenate([crossings(time, waves[f"{name}_{lane}"], half, rising)
                                                for rising in (True, False)]))
            node, inverted = RETIMED[lane]
            retimed = waves[f"x{name}.{node}"]
            for n in range(lead, count - 1):
                clock = edges[lane][np.argmin(np.abs(edges[lane] - (planned[n] - ramps[name][n])))]
                following = edges[lane][edges[lane] > clock + period / 2]
                if len(following) == 0:
                    continue
                level = np.interp(following[0] + 100e-12, time, retimed)
                high = bool(lane_bits[n]) != inverted
                correct = (level > 0.8 * context.vdd) if high else (level < 0.2 * context.vdd)
                # the hold side is judged by the next bit's arrival, the setup side by this one's
                judged = n + 1 if name == "data" else n
                nearest = switching[np.argmin(np.abs(switching - planned[judged]))]
                delays.append(nearest - (following[0] if judged > n else clock))
                passed.append(correct)
        delays = np.array(delays)
        print(f"  {name}: {int(np.sum(passed))} of {len(passed)} retimed bits correct, settling "
              f"{1e12 * delays.min():.1f} to {1e12 * delays.max():.1f} ps", flush=True)
        edge = window_edge(delays, passed, failing_below=(name == "data"))
        if name == "data":
            result["hold_ps"] = 1e12 * (EARLIEST - (edge if edge is not None else delays.min()))
            result["hold_found"] = int(edge is not None)
        else:
            result["setup_ps"] = 1e12 * ((edge if edge is not None else delays.max()) - LATEST)
            result["setup_found"] = int(edge is not None)
    return result


def edge_charge(time, current, start, stop):
    """Charge carried by current between start and stop, by the trapezoid rule"""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be matching 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds non-numbers")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    axis = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(axis, time, current)
    return float(np.trapezoid(values, axis))


def pin_charges(time, current, edges, span, lead=PINS_LEAD):
    """Mean charge a pin draws on each kind of edge

    current flows into the pin, and edges holds (start, rising, label) of
    each source ramp. The charge of a rising edge is what flows in, of a
    falling edge what flows back out; both must come out positive.
    """
    if len(edges) == 0:
        raise ValueError("no edges to measure")
    groups = {}
    for start, rising, label in edges:
        charge = edge_charge(time, current, start - lead, start + span)
        charge = charge if rising else -charge
        if charge <= 0:
            raise ValueError(f"{'rising' if rising else 'falling'} edge at {start:.4g} s moves no charge "
                             f"the expected way ({charge:.3g} C)")
        key = f"{label}_{'rise' if rising else 'fall'}" if label else ("rise" if rising else "fall")
        groups.setdefault(key, []).append(charge)
    return {key: float(np.mean(values)) for key, values in groups.items()}


def worst_mismatch(reference, candidate):
    """Key and relative error of the candidate charge furthest from its reference"""
    if not reference:
        raise ValueError("no reference charges")
    missing = sorted(set(reference) ^ set(candidate))
    if missing:
        raise ValueError(f"charges missing on one side: {', '.join(missing)}")
    errors = {}
    for key, value in reference.items():
        if not np.isfinite(value) or value <= 0 or not np.isfinite(candidate[key]):
            raise ValueError(f"charge {key} is not a positive number")
        errors[key] = (candidate[key] - value) / value
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def pins_deck(vdd, kit_text, stand_in_text):
    """Kit flip-flop and its stand-in, each pin on its own source of the same shape"""
    points = [(0.0, 0.0)]
    for start, rising, _ in PINS_DATA_EDGES:
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(start, before), (start + EDGE, after)]
    data = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    width = PINS_PERIOD / 2 - EDGE
    clock = (f"pulse(0 {{vdd}} {PINS_CLOCK_START * 1e12:.1f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
             f"{width * 1e12:.1f}p {PINS_PERIOD * 1e12:.1f}p)")
    lines = [".param mismatch=0", kit_text, stand_in_text, "Vdd_bench vdd_bench 0 {vdd}"]
    for name in ("kit", "pins"):
        lines += [f"Vd_{name} d_{name}_source 0 pwl({data})", f"Rd_{name} d_{name}_source d_{name} 100",
                  f"Vclk_{name} clk_{name}_source 0 {clock}", f"Rclk_{name} clk_{name}_source clk_{name} 100"]
    lines.append(f"Xkit clk_kit d_kit qn_kit vdd_bench 0 {LOAD_CELL}")
    lines.append("Xpins d_pins clk_pins vdd_bench 0 flop_pins")
    currents = ["vd_kit", "vclk_kit", "vd_pins", "vclk_pins"]
    saved = " ".join(f"i({name})" for name in currents) + " v(d_kit) v(clk_kit)"
    lines += [".control", f"tran 0.5p {PINS_STOP * 1e12:.0f}p 0 0.5p uic", f"wrdata pins.dat {saved}",
              "echo bench_done = 1", ".endc"]
    return "\n".join(lines), currents + ["d_kit", "clk_kit"]


def clock_edges(first, stop):
    """Ramp starts of the pin bench clock from first to stop"""
    edges = []
    start = PINS_CLOCK_START
    while start < stop:
        for offset, rising in ((0.0, True), (PINS_PERIOD / 2, False)):
            if first <= start + offset and start + offset + PINS_SPAN < stop:
                edges.append((start + offset, rising, ""))
        start += PINS_PERIOD
    return edges


def pin_loads(context, stand_in=PINS_FILE):
    """Charge that the kit flip-flop and its stand-in draw on D and CLK"""
    stand_in = Path(stand_in)
    if not stand_in.is_file():
        raise spice.SpiceError(f"no stand-in netlist {stand_in}")
    print(f"  simulating pin loads at {context.corner}", flush=True)
    body, columns = pins_deck(context.vdd, spice.kit_cell(LOAD_CELL), stand_in.read_text())
    _, folder = spice.run(context, "pins", body, expect=["bench_done"])
    time, waves = spice.read_wrdata(folder / "pins.dat", columns)
    result = {}
    for name in ("kit", "pins"):
        # ngspice counts source current from its positive node through the source
        data = pin_charges(time, -waves[f"vd_{name}"], PINS_DATA_EDGES, PINS_SPAN)
        clock = pin_charges(time, -waves[f"vclk_{name}"], clock_edges(PINS_FIRST_CLOCK, PINS_STOP), PINS_SPAN)
        result[name] = {**{f"d_{key}": value for key, value in data.items()},
                        **{f"clk_{key}": value for key, value in clock.items()}}
    for key in result["kit"]:
        error = (result["pins"][key] - result["kit"][key]) / result["kit"][key]
        print(f"  {key}: kit {1e15 * result['kit'][key]:.4f} fC, stand-in {1e15 * result['pins'][key]:.4f} fC, "
              f"{100 * error:+.1f}%", flush=True)
    key, error = worst_mismatch(result["kit"], result["pins"])
    print(f"  worst: {key}", flush=True)
    return {"pins_worst_error_pct": 100 * error, "pins_within_tolerance": int(abs(error) <= PINS_TOLERANCE)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="clkdiv and demux bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir")
    parser.add_argument("--stop", type=float, default=11e-9, help="nominal run length in seconds")
    parser.add_argument("--margins", action="store_true", help="also sweep the slicer timing for margins")
    parser.add_argument("--pins", action="store_true",
                        help="only compare the load flip-flop's pin charge with its stand-in")
    parser.add_argument("--stand-in", default=str(PINS_FILE), help="stand-in netlist for --pins")
    parser.add_argument("--clock-duty", type=float, default=0.5,
                        help="duty of clk and of clkb, whose rising edges stay half a period apart")
    parser.add_argument("--short-period-ps", type=float, default=0.0,
                        help="ps taken off every clk and clkb period, as a 2-code PI step takes it off one")
    args = parser.parse_args(argv)
    shortening = args.short_period_ps * 1e-12
    try:
        period = shortened_period(shortening)
    except ValueError as error:
        parser.error(str(error))
    context = spice.Context(corner=args.corner, workdir=args.workdir, cells=CELLS)
    if args.pins:
        print(f"pin load bench at {context.corner} in {context.workdir}", flush=True)
        figures = pin_loads(context, args.stand_in)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        return 0 if figures["pins_within_tolerance"] else 1

    missing = [cell for cell in CELLS if cell not in context.netlist_cells()]
    if missing:
        raise spice.SpiceError(f"netlist lacks {', '.join(missing)}")

    print(f"demux bench at {context.corner} in {context.workdir}, clk period {period * 1e12:.1f} ps", flush=True)
    result = nominal(context, args.stop, args.clock_duty, shortening)
    if result["data_base"] != result["edge_base"]:
        raise spice.SpiceError("data and edge words are not aligned alike")
    figures = {
        "clk_period_ps": period * 1e12,
        "errors": result["data_errors"] + result["edge_errors"],
        "load_errors": result["data_load_errors"] + result["edge_load_errors"],
        "words": result["data_words"] + result["edge_words"],
        "power_clkdiv_uw": result["power_clkdiv_uw"],
        "power_demux_uw": max(result["power_data_uw"], result["power_edge_uw"]),
        "clk_to_clk_1g_ps": result["clk_to_clk_1g_ps"],
        "word_delay_min_ps": min(result[f"{n}_word_delay_min_ps"] for n in INSTANCES),
        "word_delay_max_ps": max(result[f"{n}_word_delay_max_ps"] for n in INSTANCES),
        "internal_setup_ps": result["internal_setup_ps"],
        "internal_hold_ps": result["internal_hold_ps"],
        "slot_errors": result["data_slot_errors"] + result["edge_slot_errors"],
    }
    lags = {result.get(f"{name}_lag_edges") for name in INSTANCES}
    if len(lags) == 1 and None not in lags:
        figures["word_lag_edges"] = lags.pop()
    else:
        print(f"  no single word lag: {sorted(str(lag) for lag in lags)}", flush=True)
    for key, value in result.items():
        print(f"  {key}: {value:.6g}")
    if args.margins:
        figures.update(retime_window(context, duty=args.clock_duty, shortening=shortening))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if figures["slot_errors"]:
        print(f"the words do not carry the slicers of the datasheet's order ({', '.join(WORD_LANES)})", flush=True)
    if figures.get("word_lag_edges") != WORD_LAG_EDGES:
        print(f"the words do not lag their newest s0 bit by the {WORD_LAG_EDGES} clk edges that the lane reads them "
              f"with", flush=True)
    passed = figures["errors"] == 0 and figures["slot_errors"] == 0 and figures.get("word_lag_edges") == WORD_LAG_EDGES
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
