"""Slicer offset, trim and timing"""

import argparse
import copy
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rowlock import spice

PERIOD = 250e-12
CLOCK_DELAY = 100e-12
START = CLOCK_DELAY + 2 * PERIOD
COMMON_MODE = 0.50
STEP = "1p"
CODES = list(range(-8, 8))
BOLTZMANN = 1.380649e-23

# Search accumulators move inside a 20 ps window a cycle, after the decision
SEARCH_CAP = 1e-12
WINDOW = 20e-12
WINDOW_RAMP = 2e-12
# The input and trim searches move 135 ps after the clock source's edge, as
# the clock pin falls. The delay search moves at 160 ps, so that the step
# wave sits at its low level over the whole span of delays.
LEVEL_WINDOW = 135e-12
DELAY_WINDOW = 160e-12
CODE_STEPS = (4, 2, 1, 1)
BIT_GAIN = 4.0

# D input stage of the kit's DFFHQNx1_ASAP7_75t_R with its clock held low
FLOP_INPUT = """
.subckt flop_input d vdd vss
Nstagen pd1 d vss vss nmos_rvt l=20n nfin=3
Nclockn master vdd pd1 vss nmos_rvt l=20n nfin=3
Nstagep pu1 d vdd vdd pmos_rvt l=20n nfin=3
Nclockp master vss pu1 vdd pmos_rvt l=20n nfin=3
Nkeepn slave master vss vss nmos_rvt l=20n nfin=1
Nkeepp slave master vdd vdd pmos_rvt l=20n nfin=1
.ends flop_input
"""


class SlicerError(RuntimeError):
    """A slicer measurement could not be made"""


# Decision sequences

def code_bits(code):
    """Four-bit two's complement of a code in -8..7, as (trim3, trim2, trim1, trim0)"""
    if not -8 <= code <= 7 or int(code) != code:
        raise ValueError(f"trim code {code} outside -8..7")
    word = int(code) & 0xF
    return tuple((word >> bit) & 1 for bit in (3, 2, 1, 0))


def bracket(values, decisions):
    """Input where decisions turn from 0 to 1, from inputs tested in any order

    Returns the midpoint between the highest input that gave 0 and the
    lowest that gave 1. Both must be there, and every 0 must lie below
    every 1.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or len(values) < 2:
        raise ValueError("tested inputs and decisions must be equal-length sequences")
    if not np.all(np.isfinite(values)):
        raise ValueError("tested inputs must be finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if np.all(decisions == 0) or np.all(decisions == 1):
        raise ValueError("the crossing lies outside the tested inputs")
    highest_zero = values[decisions == 0].max()
    lowest_one = values[decisions == 1].min()
    if highest_zero >= lowest_one:
        raise ValueError(f"a 0 at {highest_zero:.4g} lies at or above a 1 at {lowest_one:.4g}")
    return 0.5 * (highest_zero + lowest_one)


def calibration_code(codes, decisions):
    """First code of an upward sweep whose decision is 1, or None, from codes tested in any order

    Decisions rise with the code, so the first code with 1 is known once it
    gave 1 and the code below it gave 0, or it is -8. A code tested twice
    counts by its last decision, as a sweep reads the last decision at each
    code, and a code that gave both sits on the boundary. None means that
    +7 gave 0, so the offset lies beyond the trim range.
    """
    codes = list(codes)
    decisions = list(decisions)
    if len(codes) != len(decisions) or not codes:
        raise ValueError("codes and decisions must be equal-length sequences")
    last, boundary = {}, set()
    for code, decision in zip(codes, decisions):
        code_bits(code)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        if last.get(code, decision) != decision:
            boundary.add(code)
        last[code] = decision
    zeros = {code for code, decision in last.items() if decision == 0}
    ones = {code for code, decision in last.items() if decision == 1}
    if zeros and ones and max(zeros) >= min(ones):
        raise ValueError(f"code {max(zeros)} gave 0 at or above code {min(ones)}, which gave 1")
    if len(boundary) > 1:
        raise ValueError(f"codes {sorted(boundary)} each gave both 0 and 1")

    # Take the code after a boundary code whose last decision was 0
    if boundary:
        code = boundary.pop()
        first = code if last[code] else code + 1
        if first in zeros:
            raise ValueError(f"code {first} gave 0 above code {code}, which gave both")
        return first if first <= CODES[-1] else None
    if not ones:
        if CODES[-1] in zeros:
            return None
        raise ValueError("no code gave 1, and code +7 was not tested")
    first = min(ones)
    if first != CODES[0] and first - 1 not in zeros:
        raise ValueError(f"code {first} gave 1 but code {first - 1} was not tested")
    return first


def worst_abs(values):
    """The value of largest magnitude, with its sign"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or non-finite set")
    return float(values[np.argmax(np.abs(values))])


def trim_figures(offsets, codes=CODES):
    """LSB and end offsets from offsets (mV) by code, and the steps when every code is there"""
    missing = [code for code in codes if code not in offsets]
    if missing or CODES[0] not in codes or CODES[-1] not in codes:
        raise ValueError(f"no offset for codes {missing or [CODES[0], CODES[-1]]}")
    ladder = np.array([offsets[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(ladder)):
        raise ValueError("non-finite offset in the trim ladder")
    figures = {
        "trim_lsb_mv": (offsets[CODES[0]] - offsets[CODES[-1]]) / (len(CODES) - 1),
        "offset_code_plus7_mv": offsets[7],
        "offset_code_minus8_mv": offsets[-8],
    }
    if list(codes) == CODES:
        steps = -np.diff(ladder)
        figures.update({
            "trim_step_min_mv": float(steps.min()),
            "trim_step_max_mv": float(steps.max()),
            "trim_monotonic": int(np.all(steps > 0)),
        })
    return figures


def noise_estimate(gm, capacitance, integration_time, temperature_c, gamma=1.0):
    """Input-referred rms noise (V) of an integrating StrongARM, an estimate

    The pair's channel noise integrated over the window gives
    4kT*gamma/(gm*T), and the reset noise of both integrating nodes,
    divided by the integration gain gm*T/C, gives 2kT*C/(gm*T)^2.
    """
    for name, value in (("gm", gm), ("capacitance", capacitance),
                        ("integration_time", integration_time), ("gamma", gamma)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    kelvin = temperature_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temperature_c!r} is not physical")
    thermal = BOLTZMANN * kelvin
    charge = gm * integration_time
    variance = 4 * thermal * gamma / charge + 2 * thermal * capacitance / charge**2
    return math.sqrt(variance)


# Decks

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def instance_text(index, inputs, trims):
    """One slicer with its own clock driver, input sources, trim sources and loads

    inputs is a PWL list of (time, differential volts) or an expression of
    the differential input in volts; trims maps each trim pin to a PWL list
    of (time, logic level) or to an expression of the pin voltage.
    """
    name = f"s{index}"
    if isinstance(inputs, str):
        sources = [f"Binp_{name} inpsrc_{name} 0 v={COMMON_MODE:g}+({inputs})/2",
                   f"Binn_{name} innsrc_{name} 0 v={COMMON_MODE:g}-({inputs})/2"]
    else:
        sources = [f"Vinp_{name} inpsrc_{name} 0 " + pwl((time, f"{COMMON_MODE + value / 2:.6g}") for time, value in inputs),
                   f"Vinn_{name} innsrc_{name} 0 " + pwl((time, f"{COMMON_MODE - value / 2:.6g}") for time, value in inputs)]
    lines = [
        f"Rclock_{name} clocksrc clockin_{name} 100",
        f"Ndriverp_{name} clk_{name} clockin_{name} vdd vdd pmos_slvt l=20n nfin=6 $ as the resolve bench driver",
        f"Ndrivern_{name} clk_{name} clockin_{name} vss vss nmos_slvt l=20n nfin=4 $ as the resolve bench driver",
        f"Cw_clk_{name} clk_{name} vss {{0.15f*cscale*wscale}}",
        *sources,
        f"Rinp_{name} inpsrc_{name} inp_{name} 50",
        f"Rinn_{name} innsrc_{name} inn_{name} 50",
        f"Cw_inp_{name} inp_{name} vss {{0.15f*cscale*wscale}}",
        f"Cw_inn_{name} inn_{name} vss {{0.15f*cscale*wscale}}",
    ]
    for pin in ("trim3", "trim2", "trim1", "trim0", "trimh"):
        wave = trims[pin]
        if isinstance(wave, str):
            lines.append(f"B{pin}_{name} {pin}src_{name} 0 v={wave}")
        else:
            lines.append(f"V{pin}_{name} {pin}src_{name} 0 " + pwl((time, f"{{{level}*vdd}}") for time, level in wave))
        lines.append(f"R{pin}_{name} {pin}src_{name} {pin}_{name} 1k")
    lines += [
        f"X{name} inp_{name} inn_{name} clk_{name} outp_{name} outn_{name} "
        f"trim3_{name} trim2_{name} trim1_{name} trim0_{name} trimh_{name} vdd vss slicer",
        f"Xloadp_{name} outp_{name} vdd vss flop_input",
        f"Xloadn_{name} outn_{name} vdd vss flop_input",
    ]
    return "\n".join(lines)


def static_trims(code, trimh):
    bits = dict(zip(("trim3", "trim2", "trim1", "trim0"), code_bits(code)))
    bits["trimh"] = int(trimh)
    return {pin: [(0.0, level)] for pin, level in bits.items()}


def deck_body(instances, stop, mismatch=0, extra_saves=(), extra_lines=(), searches=()):
    """Deck body for instances of (inputs, trims), simulated to stop

    searches names the vectors that go to searches.dat beside the decisions.
    """
    # Start from zero with uic because the latch makes the operating point fail to converge
    lines = [
        f".param mismatch={mismatch}",
        "Vsupply vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vclock clocksrc 0 pulse({{vdd}} 0 {CLOCK_DELAY:.6g} 25p 25p 100p {PERIOD:.6g})",
        FLOP_INPUT,
    ]
    vectors = []
    for index, (inputs, trims) in enumerate(instances):
        lines.append(instance_text(index, inputs, trims))
        vectors += [f"v(clk_s{index})", f"v(outp_s{index})", f"v(outn_s{index})"]
    vectors += list(extra_saves)
    lines += list(extra_lines)
    lines += [
        ".option klu",
        ".control",
        f"tran {STEP} {stop:.6g} uic",
        f"wrdata decisions.dat {' '.join(vectors)}",
    ]
    if searches:
        lines.append(f"wrdata searches.dat {' '.join(f'v({node})' for node in searches)}")
    lines.append(".endc")
    return "\n".join(lines), vectors


def read_decisions(folder, count, vdd):
    """Clock edge times and decisions of each instance from decisions.dat"""
    columns = []
    for index in range(count):
        columns += [f"clk{index}", f"outp{index}", f"outn{index}"]
    time, data = spice.read_wrdata(Path(folder) / "decisions.dat", columns)
    half = vdd / 2
    results = []
    for index in range(count):
        clock = data[f"clk{index}"]
        above = clock > half
        rising = np.flatnonzero(~above[:-1] & above[1:])
        edges = []
        for i in rising:
            fraction = (half - clock[i]) / (clock[i + 1] - clock[i])
            edges.append(time[i] + fraction * (time[i + 1] - time[i]))
        edges = np.array(edges)

        # Drop the power-up edge, which comes before the clock source's first edge and decides nothing
        edges = edges[edges > CLOCK_DELAY / 2]

        # Read each decision just before the next edge, where the SR latch holds it
        probe = edges + 0.8 * PERIOD
        keep = probe < time[-1]
        edges, probe = edges[keep], probe[keep]
        outp = np.interp(probe, time, data[f"outp{index}"])
        outn = np.interp(probe, time, data[f"outn{index}"])
        decided = (np.abs(outp - outn) > 0.6 * vdd)
        if not np.all(decided):
            bad = int(np.flatnonzero(~decided)[0])
            raise SlicerError(f"instance {index} undecided at edge {edges[bad] * 1e12:.1f} ps "
                              f"(outp {outp[bad]:.3f} V, outn {outn[bad]:.3f} V)")
        results.append((edges, (outp > outn).astype(int)))
    return results


# Searches

# A search instance carries a bench source that follows its own decisions
# (successive approximation), so a crossing is bracketed to a fraction of a
# mV or ps in a handful of cycles instead of along a ramp. The sources sense
# the outputs without loading them.

def cycle_reference(cycle):
    """Mid-point of the clock source's edge that starts counted cycle number cycle"""
    return START + 12.5e-12 + cycle * PERIOD


def search_steps(window, resolution):
    """Halving steps of a search over centre +- window that ends with a step of at most resolution

    A search makes one more test than it has steps. Its tests bracket the
    crossing within the last step, as long as the crossing lies within
    window less the last step of the centre.
    """
    if not (math.isfinite(window) and math.isfinite(resolution)) or not 0 < resolution < window:
        raise ValueError(f"a search needs 0 < resolution < window, got {resolution} and {window}")
    count = math.ceil(math.log2(window / resolution) - 1e-9)
    return [window / 2**step for step in range(1, count + 1)]


def search_text(index, node, updates, window_start):
    """Accumulator that moves after each decision of one instance, by bias + gain * sign

    updates is a list of (cycle, gain, bias); sign is +1 after a decision of
    1 and -1 after a 0. The move takes place inside a window that starts
    window_start after the cycle's reference, while the SR latch holds the
    decision.
    """
    name = f"{node}_s{index}"
    gain, bias = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, step_gain, step_bias in updates:
        begin = cycle_reference(cycle) + window_start
        for wave, height in ((gain, step_gain), (bias, step_bias)):
            wave += [(begin, 0.0), (begin + WINDOW_RAMP, height),
                     (begin + WINDOW, height), (begin + WINDOW + WINDOW_RAMP, 0.0)]
    sign = f"(v(outp_s{index})-v(outn_s{index}))/v(vdd)"
    return "\n".join([
        f"C{name} {name} 0 {SEARCH_CAP:g}",
        f"R{name} {name} 0 1e12",
        f"V{name}_gain {name}_gain 0 " + pwl((time, f"{value:.6g}") for time, value in gain),
        f"V{name}_bias {name}_bias 0 " + pwl((time, f"{value:.6g}") for time, value in bias),
        f"B{name} 0 {name} i={SEARCH_CAP / WINDOW:.6g}*(v({name}_bias)+v({name}_gain)*{sign})",
    ])


def bit_expression(position, bit):
    """Level of one bit of an offset-binary position, 0 or 1 at whole positions and smooth between"""
    angle = f"3.14159265358979*({position}-{(2**bit - 1) / 2:g})/{2**bit}"
    return f"max(0,min(1,0.5-{BIT_GAIN:g}*cos({angle})))"


def code_trims(index, trimh):
    """Trim pins that follow the code accumulator of one instance, and a trimh PWL"""
    position = f"max(0,min(15,v(code_s{index})+8))"
    trims = {"trim3": f"v(vdd)*(1-{bit_expression(position, 3)})"}
    for bit in (2, 1, 0):
        trims[f"trim{bit}"] = f"v(vdd)*{bit_expression(position, bit)}"
    trims["trimh"] = trimh
    return trims


def level_search(index, centre_mv, window_mv, resolution_mv, first_cycle=0):
    """Input expression and accumulator of a search for the input where decisions turn to 1"""
    steps = search_steps(window_mv, resolution_mv)
    updates = [(first_cycle + step, -size * 1e-3, 0.0) for step, size in enumerate(steps)]
    return (f"{centre_mv * 1e-3:.6g}+v(level_s{index})", search_text(index, "level", updates, LEVEL_WINDOW),
            len(steps) + 1)


def search_stop(tests):
    """End of a deck whose last counted decision is test number tests"""
    return START + tests * PERIOD


def counted(edges, decisions, tests, label):
    """The first tests edges and decisions after the start"""
    inside = edges > START
    edges, decisions = edges[inside][:tests], decisions[inside][:tests]
    if len(edges) < tests:
        raise SlicerError(f"{label}: {len(edges)} clock edges for {tests} tests")
    late = edges - np.array([cycle_reference(cycle) for cycle in range(tests)])
    stray = np.flatnonzero((late < 0) | (late > 0.2 * PERIOD))
    if stray.size:
        raise SlicerError(f"{label}: the clock edge of cycle {stray[0]} lies {late[stray[0]] * 1e12:.1f} ps "
                          f"from the clock source")
    return edges, decisions


def offsets(context, name, cases, mismatch=0, step_mv=1.0):
    """Input-referred offset (mV) of each case from one transient

    cases is a list of (trims, centre_mv, half_window_mv). Every instance
    searches its own window by halving steps, and its offset is bracketed
    within step_mv.
    """
    instances, lines, tests = [], [], []
    for index, (trims, centre, half) in enumerate(cases):
        inputs, text, count = level_search(index, centre, half, step_mv)
        instances.append((inputs, trims))
        lines.append(text)
        tests.append(count)
    nodes = [f"level_s{index}" for index in range(len(cases))]
    body, _ = deck_body(instances, search_stop(max(tests)), mismatch=mismatch, extra_lines=lines, searches=nodes)
    _, folder = spice.run(context, name, body)
    time, levels = spice.read_wrdata(folder / "searches.dat", nodes)
    found = []
    for index, ((edges, decisions), (_, centre, _)) in enumerate(zip(read_decisions(folder, len(cases), context.vdd),
                                                                     cases)):
        edges, decisions = counted(edges, decisions, tests[index], f"{name} instance {index}")
        values = centre + 1e3 * np.interp(edges, time, levels[nodes[index]])
        try:
            found.append(bracket(values, decisions))
        except ValueError as error:
            raise SlicerError(f"{name} instance {index}: {error}") from error
    return found


# Figures

def trim_lsb(context, window_mv=128.0, resolution_mv=0.5):
    """Trim LSB and the offsets (mV) at codes -8 and +7, at nominal devices"""
    ends = offsets(context, "trim_ends", [(static_trims(CODES[0], 0), 0.0, window_mv),
                                          (static_trims(CODES[-1], 0), 0.0, window_mv)], step_mv=resolution_mv)
    lsb = (ends[0] - ends[1]) / (len(CODES) - 1)
    if not lsb > 0:
        raise SlicerError(f"the trim ends give an LSB of {lsb:.2f} mV")
    return {"trim_lsb_mv": lsb, "offset_code_minus8_mv": ends[0], "offset_code_plus7_mv": ends[1]}


def trim(context, codes=CODES, window_mv=8.0, resolution_mv=0.25):
    """Trim ladder at mismatch 0, the half step, from two transients

    The LSB is taken between codes -8 and +7 and the half step at code 0, so
    a ladder of those three codes gives both. The other codes add the steps.
    """
    ladder, half_step = trim_ladder(context, codes, window_mv, resolution_mv)
    figures = trim_figures(ladder, sorted(ladder))
    figures["offset_code0_mv"] = ladder[0]
    figures["trimh_mv"] = half_step
    return figures


def trim_ladder(context, codes=CODES, window_mv=8.0, resolution_mv=0.25, fine_ends=False):
    """Offset (mV) at each code of a ladder at mismatch 0, and the half step at code 0

    With fine_ends, codes -8 and +7 are searched again beside the inner
    codes, because the first search of the ends resolves 0.5 mV in a
    128 mV window and can set the end steps 0.6 mV off.
    """
    codes = sorted(set(codes))
    if not {CODES[0], 0, CODES[-1]} <= set(codes) or not set(codes) <= set(CODES):
        raise ValueError(f"the ladder needs codes -8, 0 and +7 inside -8..7, got {codes}")
    print(f"trim ladder at {context.corner}: codes -8 and +7 first", flush=True)
    ends = trim_lsb(context)
    lsb = ends["trim_lsb_mv"]
    centre = 0.5 * (ends["offset_code_minus8_mv"] + ends["offset_code_plus7_mv"])
    print(f"  LSB {lsb:.2f} mV, centre {centre:.2f} mV", flush=True)

    inner = [code for code in codes if fine_ends or code not in (CODES[0], CODES[-1])]
    cases = [(static_trims(code, 0), centre - (code + 0.5) * lsb, window_mv) for code in inner]
    cases.append((static_trims(0, 1), centre - lsb, window_mv))
    print(f"  {'every code' if fine_ends else 'inner codes'} and the half step, {len(cases)} instances", flush=True)
    found = offsets(context, "trim_ladder", cases, step_mv=resolution_mv)
    ladder = {CODES[0]: ends["offset_code_minus8_mv"], CODES[-1]: ends["offset_code_plus7_mv"]}
    ladder.update(zip(inner, found))
    for code in codes:
        print(f"  code {code:+d}: offset {ladder[code]:.2f} mV", flush=True)
    return ladder, ladder[0] - found[-1]


def seeded_context(context, seed):
    """Copy of a context whose header draws mismatch from its own seed

    ngspice keeps the first seed option of a deck and only warns about a
    later one, so the header is copied with its seed line replaced.
    """
    text = Path(context.header).read_text()
    line = f".option seed={seed}"
    text, count = re.subn(r"^\s*\.options?\s+seed\s*=\s*\S+.*$", line, text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count > 1:
        raise SlicerError(f"{context.header} holds {count} seed options")
    if count == 0:
        text = line + "\n" + text
    header = Path(context.workdir) / f"header_seed{seed}.spice"
    header.write_text(text)
    seeded = copy.copy(context)
    seeded.header = header
    return seeded


def calibrate_one(context, seed, window_mv=12.0, resolution_mv=0.25):
    """Kept code and residual (mV) of one mismatch sample, from one transient

    With the half step set and 0 V at the input, the code is searched from
    code 0 by halving steps for the first code whose decision is 1, which is
    the code that an upward sweep from -8 keeps. The code then stays, the
    half step is released, and the input is searched around 0 V for the
    residual.
    """
    code_cycles = list(range(len(CODE_STEPS) + 1))
    code_updates = [(cycle, -size, 0.0) for cycle, size in zip(code_cycles, CODE_STEPS)]
    # Move the code after the last code test by one up after a 0, which leaves the first code with 1
    code_updates.append((code_cycles[-1], -0.5, 0.5))
    release = cycle_reference(code_cycles[-1]) + LEVEL_WINDOW
    trims = code_trims(0, [(0.0, 1), (release, 1), (release + WINDOW, 0)])
    first_level = code_cycles[-1] + 1
    inputs, level_text, level_tests = level_search(0, 0.0, window_mv, resolution_mv, first_cycle=first_level)
    level_cycles = list(range(first_level, first_level + level_tests))
    extra = [search_text(0, "code", code_updates, LEVEL_WINDOW), level_text]

    context = seeded_context(context, seed)
    name = f"calibrate_{seed}"
    body, _ = deck_body([(inputs, trims)], search_stop(level_cycles[-1] + 1), mismatch=1,
                        extra_lines=extra, searches=["code_s0", "level_s0"])
    _, folder = spice.run(context, name, body)
    if "multiple 'option seed" in (folder / f"{name}.log").read_text().lower():
        raise SlicerError(f"seed {seed}: the deck holds more than one seed option")
    edges, decisions = read_decisions(folder, 1, context.vdd)[0]
    edges, decisions = counted(edges, decisions, level_cycles[-1] + 1, f"seed {seed}")
    time, data = spice.read_wrdata(folder / "searches.dat", ["code", "level"])

    # Read the tested codes, which sit on whole codes between moves
    positions = np.interp(edges[code_cycles + level_cycles], time, data["code"])
    if np.any(np.abs(positions - np.round(positions)) > 0.1):
        raise SlicerError(f"seed {seed}: the code accumulator lies between codes ({positions})")
    tested = np.clip(np.round(positions).astype(int), CODES[0], CODES[-1])
    try:
        code = calibration_code(tested[:len(code_cycles)], decisions[code_cycles])
    except ValueError as error:
        raise SlicerError(f"seed {seed}: {error}") from error
    if code is None:
        raise SlicerError(f"seed {seed}: no code gives ones, so the offset lies beyond the trim range")
    if np.any(tested[len(code_cycles):] != code):
        raise SlicerError(f"seed {seed}: the residual search ran at codes {tested[len(code_cycles):]}, not {code}")

    levels = 1e3 * np.interp(edges[level_cycles], time, data["level"])
    try:
        residual = bracket(levels, decisions[level_cycles])
    except ValueError as error:
        raise SlicerError(f"seed {seed}: {error}") from error
    return code, residual


def offset_at_code0(code, residual_mv, lsb_mv):
    """Offset (mV) at code 0 of a slicer whose offset at a kept code is its residual

    Each code moves the offset down by one LSB. Taken through the nominal
    LSB, the model's own calibration keeps the same code and residual.
    """
    if not -8 <= code <= 7 or int(code) != code:
        raise ValueError(f"trim code {code} outside -8..7")
    for name, value in (("residual", residual_mv), ("LSB", lsb_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if lsb_mv <= 0:
        raise ValueError(f"LSB must be positive, got {lsb_mv}")
    return residual_mv + code * lsb_mv


def residual(context, seeds=range(1, 21), workers=1):
    """Worst residual after calibration over fixed mismatch seeds"""
    seeds = list(seeds)
    print(f"residual at {context.corner} over seeds {seeds[0]}..{seeds[-1]}", flush=True)
    lsb = trim_lsb(context)["trim_lsb_mv"]

    def one(seed):
        code, residual_mv = calibrate_one(context, seed)
        offset = offset_at_code0(code, residual_mv, lsb)
        print(f"  seed {seed}: offset {offset:+.2f} mV, code {code:+d}, residual {residual_mv:+.2f} mV", flush=True)
        return offset, code, residual_mv

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, seeds))
    return residual_figures(results)


def residual_figures(results):
    """Worst residual and offset spread from (offset, code, residual) of each sample"""
    if len(results) < 2:
        raise SlicerError("the residual needs at least two mismatch samples")
    offsets_mv = np.array([result[0] for result in results], dtype=float)
    residuals = np.array([result[2] for result in results], dtype=float)
    if not (np.all(np.isfinite(offsets_mv)) and np.all(np.isfinite(residuals))):
        raise SlicerError("a mismatch sample holds a non-finite offset or residual")
    # Equal offsets in every sample mean the seeds did not reach the mismatch draws
    if np.ptp(offsets_mv) == 0:
        raise SlicerError("every sample gave the same offset, so the mismatch draws did not change")
    return {
        "slicer_residual_mv": abs(worst_abs(residuals)),
        "slicer_samples": len(results),
        "offset_sigma_mv": float(np.std(offsets_mv, ddof=1)),
        "offset_mean_mv": float(np.mean(offsets_mv)),
    }


def step_wave(index, baseline_mv, amplitude_mv, centre):
    """Differential input of one instance: a short step a cycle, at the delay its search holds

    The step rises over 10 ps around its instant, holds for 0.4 of a
    period and falls over 10 ps. The delay accumulator holds nanoseconds.
    """
    low = (baseline_mv - amplitude_mv) * 1e-3
    high = (baseline_mv + amplitude_mv) * 1e-3
    period_ps = PERIOD * 1e12
    hold_ps = 0.4 * period_ps
    since = f"(time*1e12-{(cycle_reference(0) + centre) * 1e12:.6g}-v(delay_s{index})*1e3)"
    # Wrap inside the low level, so the wave is periodic and continuous
    phase = f"({since}-{period_ps:g}*floor(({since}+5)/{period_ps:g}))"
    shape = f"(min(1,max(0,({phase}+5)/10))-min(1,max(0,({phase}-{hold_ps:g})/10)))"
    return f"{low:.6g}+{high - low:.6g}*{shape}"


def sampling_delay(context, amplitude_mv=40.0, span=(-30e-12, 50e-12), resolution=1e-12):
    """Sampling instant after the clock pin crossing, and the aperture from 10 to 90 percent

    A step of +-amplitude around a baseline b flips the decision where the
    sensitivity before the step holds (amplitude + b)/(2 amplitude) of the
    total, so baselines of -0.8 and +0.8 amplitude give the 10 and 90 percent
    points, on the assumption that the slicer is linear before it regenerates.
    Each instance searches the step delay by halving steps, later after a 1
    and earlier after a 0.
    """
    centre = 0.5 * (span[0] + span[1])
    steps = search_steps(0.5 * (span[1] - span[0]), resolution)
    tests = len(steps) + 1
    baselines = [0.0, -0.8 * amplitude_mv, 0.8 * amplitude_mv]
    instances, lines = [], []
    for index, baseline in enumerate(baselines):
        instances.append((step_wave(index, baseline, amplitude_mv, centre), static_trims(0, 0)))
        updates = [(cycle, size * 1e9, 0.0) for cycle, size in enumerate(steps)]
        lines.append(search_text(index, "delay", updates, DELAY_WINDOW))
    nodes = [f"delay_s{index}" for index in range(len(baselines))]
    print(f"sampling delay at {context.corner}: {tests} step delays, {len(baselines)} baselines", flush=True)
    body, _ = deck_body(instances, search_stop(tests), mismatch=0, extra_lines=lines, searches=nodes)
    _, folder = spice.run(context, "sampling_delay", body)
    time, delays = spice.read_wrdata(folder / "searches.dat", nodes)

    instants = []
    for index, ((edges, decisions), baseline) in enumerate(zip(read_decisions(folder, len(baselines), context.vdd),
                                                               baselines)):
        label = f"baseline {baseline:+.0f} mV"
        edges, decisions = counted(edges, decisions, tests, label)
        steps_at = (np.array([cycle_reference(cycle) for cycle in range(tests)]) + centre
                    + 1e-9 * np.interp(edges, time, delays[nodes[index]]))
        # Late steps give zeros, so the decisions fall as the step delay rises
        try:
            instants.append(bracket(steps_at - edges, 1 - decisions))
        except ValueError as error:
            raise SlicerError(f"{label}: {error}") from error
        print(f"  {label}: flip {instants[-1] * 1e12:.2f} ps after the clock pin", flush=True)
    return {"sampling_delay_ps": instants[0] * 1e12,
            "aperture_ps": (instants[2] - instants[1]) * 1e12}


def noise(context, input_mv=20.0, cycles=6):
    """Input-referred slicer noise estimated from gm, node capacitance and integration time"""
    saves = ["v(xs0.intn)", "v(xs0.intp)", "v(xs0.regn)", "v(xs0.regp)",
             "@n.xs0.ninp[gm]", "@n.xs0.ninp[ids]", "@n.xs0.nlatchn[ids]"]
    inputs = [(0.0, input_mv * 1e-3)]
    body, vectors = deck_body([(inputs, static_trims(0, 0))], START + (cycles + 1) * PERIOD, mismatch=0,
                              extra_saves=saves)
    body = body.replace(".control\n", ".control\nsave " + " ".join(vectors) + "\n")
    print(f"noise estimate at {context.corner}: {cycles} cycles at {input_mv:+.0f} mV", flush=True)
    _, folder = spice.run(context, "noise", body)
    names = ["clk", "outp", "outn", "intn", "intp", "regn", "regp", "gm", "ids", "latch"]
    time, data = spice.read_wrdata(folder / "decisions.dat", names)

    # Integrate over the last full cycle, from the clock pin crossing to the start of regeneration
    half = context.vdd / 2
    above = data["clk"] > half
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if len(rising) < 2:
        raise SlicerError("no clock edge in the noise run")
    begin = rising[-2] + 1
    regen = np.flatnonzero((np.minimum(data["regn"], data["regp"]) < 0.9 * context.vdd)
                           & (np.arange(len(time)) > begin))
    if len(regen) == 0:
        raise SlicerError("the latch never regenerated in the noise run")
    end = regen[0]
    window = slice(begin, end + 1)
    integration_time = time[end] - time[begin]
    gm = np.trapezoid(data["gm"][window], time[window]) / integration_time

    # Charge the node lost, less what the cross-coupled NMOS put back
    charge = np.trapezoid(data["ids"][window] - data["latch"][window], time[window])
    drop = data["intn"][begin] - data["intn"][end]
    if drop <= 0:
        raise SlicerError("the integrating node did not fall")
    capacitance = charge / drop
    rms = noise_estimate(float(gm), float(capacitance), float(integration_time), context.temp)
    return {"slicer_noise_mv": rms * 1e3, "noise_gm_ms": gm * 1e3,
            "noise_node_cap_ff": capacitance * 1e15, "integration_time_ps": integration_time * 1e12}


def resolve(context):
    """Resolve time, power and input capacitance from the block bench"""
    bench = spice.ROOT / "benches" / "slicer_resolve.sp"
    values, _ = spice.run_file(context, bench, expect=["resolve_ps", "power_uw", "input_cap_ff"])
    return {key: values[key] for key in ("resolve_ps", "power_uw", "input_cap_ff")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer figures at one corner")
    parser.add_argument("figure", choices=["resolve", "trim", "residual", "sampling", "noise"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else spice.ROOT / "build" / "slicer" / args.corner
    context = spice.Context(corner=args.corner, workdir=workdir.resolve(), cells=["slicer"])
    action = {"resolve": resolve, "trim": trim, "residual": residual,
              "sampling": sampling_delay, "noise": noise}[args.figure]
    for key, value in action(context).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
