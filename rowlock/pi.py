"""Phase interpolator benches"""

import argparse
import copy
import csv
import re
import time as clock
from pathlib import Path

import numpy as np

from rowlock import measure, spice

PERIOD = 250e-12
CODES = 64
CODE_STEP = PERIOD / CODES
QUADRANT = PERIOD / 4
CLOCK_EDGE = 25e-12
CLOCK_SOURCE = 100
CODE_EDGE = 20e-12
CODE_SOURCE = 1000
START = 1.0e-9
TIME_STEP = "4p"
HOLD_CYCLES = 2
SPACING_HOLD_CYCLES = 8
SPACING_SETTLE_CYCLES = 5
MEASURED_CYCLES = 1
LEAD_CYCLES = 2
# Table codes arrive about half a period after the clk edge, as they do from the logic,
# for code-0 delays from 80 to 170 ps. On a fixed ck0 grid the arrival swept the whole
# cycle over the table, and at one code the PI's flops took a count half old and half new.
TABLE_ARRIVAL = 230e-12
# Code walk: the logic moves a code at most 2 a word, so each walk step holds for one word
WALK_HOLD_CYCLES = 8
# Both polarities carry a new code from the second clk edge after it arrives
WALK_SETTLE_CYCLES = 2
WALK_STEPS = (1, -2)
JUMP_CODES = 21
SETTLING_HOLD_CYCLES = 40
PAIR_LIMIT = 4e-12
PI_CELLS = ("pi", "clkbuf")
GLITCH_CELLS = ("pi", "clkbuf", "clkdiv", "coderegister")


class PiError(RuntimeError):
    """A PI measurement got input it cannot use"""


# Measurement

def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PiError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise PiError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise PiError(f"{name} holds NaN or infinite values")
    return array


def rising_crossings(time, wave, level):
    """Times where wave rises through level, by linear interpolation"""
    try:
        return measure.crossings(time, wave, level, "rise")
    except measure.MeasureError as error:
        raise PiError(str(error)) from error


def delays_in_windows(reference_edges, output_edges, windows, period=PERIOD):
    """Mean delay, folded into one period, of the output edges inside each window

    reference_edges and output_edges are rising crossing times; windows is a
    list of (start, stop). Each output edge is measured from the last reference
    edge at or before it.
    """
    reference = _series("reference_edges", reference_edges, 2)
    output = _series("output_edges", output_edges, 1)
    delays = []
    for start, stop in windows:
        picked = output[(output >= start) & (output < stop)]
        if picked.size == 0:
            raise PiError(f"no output edge between {start:.4g} and {stop:.4g} s")
        position = np.searchsorted(reference, picked, side="right") - 1
        if np.any(position < 0):
            raise PiError("an output edge comes before the first reference edge")
        folded = np.mod(picked - reference[position], period)

        # Average around the first edge so a spread across the fold stays together
        offset = np.mod(folded - folded[0] + period / 2, period) - period / 2
        delays.append(float(np.mod(folded[0] + offset.mean(), period)))
    return np.array(delays)


def unwrap_table(delays, period=PERIOD):
    """Code table that starts in [0, period) and grows by each folded step"""
    values = _series("delays", delays, 2)
    first = float(np.mod(values[0], period))
    steps = np.mod(np.diff(values) + period / 2, period) - period / 2
    return first + np.concatenate([[0.0], np.cumsum(steps)])


def step_figures(table, period=PERIOD):
    """Largest and smallest step, turns and INL of an unwrapped code table

    The step from the last code back to code 0 counts, because the code wraps
    there in operation. INL is measured against the ideal slope of one turn
    over the table, with the best offset.
    """
    values = _series("table", table, 2)
    steps = np.diff(values)
    if np.any(np.abs(steps) >= period / 2):
        raise PiError("a step reaches half a period, so the table is not unwrapped")
    wrap = np.mod(values[0] - values[-1] + period / 2, period) - period / 2
    steps = np.append(steps, wrap)
    advance = float(steps.sum()) / period
    turns = round(advance)
    if abs(advance - turns) > 1e-6:
        raise PiError(f"the table advances {advance} periods")
    codes = np.arange(values.size)
    ideal = codes * period / values.size
    residual = values - ideal
    residual -= 0.5 * (residual.max() + residual.min())
    return {"step_max": float(steps.max()), "step_min": float(steps.min()), "turns": int(turns),
            "inl": float(np.abs(residual).max())}


def period_error(edges, period=PERIOD):
    """Largest departure of any period between consecutive edges from the nominal one"""
    times = _series("edges", edges, 2)
    periods = np.diff(times)
    if np.any(periods <= 0):
        raise PiError("edges are not increasing")
    departure = periods - period
    return float(departure[np.argmax(np.abs(departure))])


# Bench decks

def _device(name, drain, gate, source, model, nfin):
    bulk = "vss" if model.startswith("nmos") else "vdd_load"
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} "
            f"delvtrand={{agauss(0,8m,1)*mismatch}} asej={{{nfin}*ajf}} adej={{{nfin}*ajf}} "
            f"psej={{{nfin}*pjf}} pdej={{{nfin}*pjf}}")


def clock_sources(duty=0.5, quadrature=0.0, breakpoints=True):
    """Quadrant clocks at 4 GHz through the bench source resistance

    duty is each clock's high time over the period at mid-swing, and
    quadrature moves ck90 and ck270 late of their quarter period. Without
    breakpoints the same waves come from behavioural sources.
    """
    if not 0.4 <= duty <= 0.6:
        raise PiError(f"a reference duty of {duty} lies outside 0.4 to 0.6")
    if abs(quadrature) >= QUADRANT / 4:
        raise PiError(f"a quadrature error of {quadrature} s is a quarter of a quadrant or more")
    lines = []
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = START / 2 + index * QUADRANT + (quadrature if index % 2 else 0.0)
        width = duty * PERIOD - CLOCK_EDGE
        if breakpoints:
            lines.append(f"V{name} {name}_drive 0 pulse(0 {{vdd}} {delay:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
                         f"{width:.6g} {PERIOD:.6g})")
        else:
            lines.append(f"B{name} {name}_drive 0 v={spice.pulse_expression('0', 'vdd', delay, CLOCK_EDGE, width, PERIOD)}")
        lines.append(f"R{name} {name}_drive {name} {CLOCK_SOURCE}")
    return lines


def code_pwl(schedule, bit, skew=None):
    """PWL points of one code bit

    schedule is a list of (time, code) with the first entry at time 0. skew
    gives each bit its own delay after the scheduled time.
    """
    delay = 0.0 if skew is None else skew[bit]
    value = (schedule[0][1] >> bit) & 1
    points = [(0.0, value)]
    for when, code in schedule[1:]:
        new = (code >> bit) & 1
        if new != value:
            start = when + delay
            if start <= points[-1][0]:
                raise PiError(f"code bit {bit} changes again before its last edge ends")
            points += [(start, value), (start + CODE_EDGE, new)]
            value = new
    return points


def code_sources(prefix, schedule, skew=None):
    lines = []
    for bit in range(6):
        points = " ".join(f"{when:.6g} {{{level}*vdd}}" for when, level in code_pwl(schedule, bit, skew))
        lines.append(f"V{prefix}code{bit} {prefix}code{bit}_drive 0 pwl({points})")
        lines.append(f"R{prefix}code{bit} {prefix}code{bit}_drive {prefix}code{bit} {CODE_SOURCE}")
    return lines


def slicer_load(pin):
    """Stand-in for one StrongARM clock pin: its clock NMOS and two precharge PMOS"""
    return [_device(f"load_{pin}_n", "vss", pin, "vss", "nmos_slvt", 4),
            _device(f"load_{pin}_p1", "vdd_load", pin, "vdd_load", "pmos_slvt", 2),
            _device(f"load_{pin}_p2", "vdd_load", pin, "vdd_load", "pmos_slvt", 2),
            f"Cpin_{pin} {pin} 0 {{0.3f*cscale*wscale}}"]


def divider_load(pin):
    """Stand-in for the clock divider input: one inverter"""
    return [_device(f"div_{pin}_p", f"div_{pin}", pin, "vdd_load", "pmos_slvt", 2),
            _device(f"div_{pin}_n", f"div_{pin}", pin, "vss", "nmos_slvt", 2),
            f"Cw_div_{pin} div_{pin} 0 {{0.15f*cscale*wscale}}"]


def pi_lane(prefix, divider=True, reset="vdd_pi"):
    """One PI with its clock buffer and the loads of its slicer clock pins, cleared while reset is low

    Both clk_d and clk_e drive one inverter of the divider, which a bench that
    holds the divider itself leaves out.
    """
    codes = " ".join(f"{prefix}code{bit}" for bit in range(5, -1, -1))
    clk, clkb = f"{prefix}clk", f"{prefix}clkb"
    lines = [f"X{prefix}pi ck0 ck90 ck180 ck270 {codes} {reset} {prefix}pi_out {prefix}pi_outb vdd_pi vss pi",
             f"X{prefix}buf {prefix}pi_out {prefix}pi_outb {clk} {clkb} vdd_pi vss clkbuf"]
    lines += slicer_load(clk) + slicer_load(clkb)
    if divider:
        lines += divider_load(clk)
    return lines


# The logic's clock root as the routed flow gives it: the route from the clk_word pin to the root
# buffer, 2.59 fF in the SPEF of the flow bench in the CI run of commit bb9dfc0, and the input of
# that buffer, BUFx8_ASAP7_75t_R, 0.85 fF in the kit's typical Liberty
CLOCK_ROOT_ROUTE = 2.59e-15
CLOCK_ROOT_PIN = 0.85e-15


def clock_root_load(pin):
    """Capacitance of the logic's clock tree root and its route on a clk_word pin"""
    return [f"Cclock_root_route {pin} 0 {{{CLOCK_ROOT_ROUTE:.6g}*cscale*wscale}}",
            f"Cclock_root_pin {pin} 0 {CLOCK_ROOT_PIN:.6g}"]


def supplies():
    return [".param ajf=7.29e-16 pjf=54n",
            "Vdd_pi vdd_pi 0 {vdd}", "Vdd_load vdd_load 0 {vdd}", "Vss vss 0 0"]


def deck(lines, stop, probes, data_name, mismatch, step=TIME_STEP, duty=0.5, quadrature=0.0, breakpoints=True):
    # Start from zero with uic. The code flops leave the operating point without a unique
    # solution, and gmin stepping reports a singular matrix on the way.
    control = [".option klu", ".control", f"tran {step} {stop:.6g} uic",
               f"wrdata {data_name} " + " ".join(probes), "echo bench_done = 1", ".endc"]
    sources = clock_sources(duty, quadrature, breakpoints)
    return "\n".join([f".param mismatch={mismatch}"] + supplies() + sources + lines + control)


def waves(folder, data_name, columns):
    return spice.read_wrdata(Path(folder) / data_name, columns)


def run_deck(context, name, body):
    started = clock.monotonic()
    print(f"[pi] {name} at {context.corner} in {context.workdir}", flush=True)
    values, folder = spice.run(context, name, body, expect=["bench_done"])
    print(f"[pi] {name} done in {clock.monotonic() - started:.0f} s", flush=True)
    return folder


def supply_power(time_axis, current, vdd, start, stop):
    """Mean power drawn from a supply between two instants"""
    mask = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(mask) < 2:
        raise PiError("no samples in the power window")
    energy = -np.trapezoid(current[mask], time_axis[mask]) * vdd
    return energy / (time_axis[mask][-1] - time_axis[mask][0])


# Code table

def table_arrivals(codes, hold=HOLD_CYCLES, phase=0.0, track=False):
    """Arrival time of each code after the first, one hold of whole cycles apart

    With track set, each arrival also moves by the ideal delay of its code from
    the first one, so the code reaches the PI at one phase of its own output
    clock, as it does from the logic.
    """
    arrivals = []
    for index, code in enumerate(codes):
        when = START + phase + index * hold * PERIOD
        if track:
            when += ((code - codes[0]) % CODES) * CODE_STEP
        arrivals.append(when)
    return arrivals


def table_schedule(codes, hold=HOLD_CYCLES, phase=0.0, track=False):
    """Times at which each code is applied, the first one from time 0"""
    arrivals = table_arrivals(codes, hold, phase, track)
    return [(0.0, codes[0])] + [(arrivals[index], code) for index, code in enumerate(codes) if index > 0]


def table_windows(codes, hold, phase=0.0, track=False):
    """Measured cycle of each code: the first cycle after the next code arrives

    The PI takes a new code on its own output edge, which can fall anywhere
    in the cycle after the code arrives. Arrivals are at least one cycle apart
    beyond that, so the output edge in the first cycle after the next arrival
    was formed by the held code at least one cycle after it took effect, and
    the next code can only act after it.
    """
    arrivals = table_arrivals(codes, hold, phase, track)
    ends = arrivals[1:] + [arrivals[-1] + hold * PERIOD]
    return [(end, end + MEASURED_CYCLES * PERIOD) for end in ends]


def delay_table(context, which="data", mismatch=1, hold=HOLD_CYCLES, codes=None, step=TIME_STEP, duty=0.5,
                quadrature=0.0):
    """Absolute delay of every code from ck0 to the slicer clock pin"""
    codes = list(range(CODES)) if codes is None else list(codes)
    # With a hold of one cycle the measured edge still carried the code before: the table
    # moved by up to 2.6 ps where several bits change (ss), and with tracked arrivals by 1.4 ps
    # at codes 16, 32 and 48 and the clkb spacing by 7.0 ps at code 44 (tt), so two cycles stay.
    if hold < 2:
        raise PiError("a code needs a hold of at least 2 cycles")
    # Give the first code a longer hold, because the deck starts from zero
    lead = LEAD_CYCLES * PERIOD
    schedule = table_schedule(codes, hold, lead + TABLE_ARRIVAL, track=True)
    windows = table_windows(codes, hold, lead + TABLE_ARRIVAL, track=True)
    stop = windows[-1][1]
    lines = code_sources("", schedule) + pi_lane("")
    data_name = "table.dat"

    # Drive the table from clocks without breakpoints. The corners of the four PULSE sources
    # took a quarter of the time points, and the table lies as close to a 2 ps run without them.
    folder = run_deck(context, f"pi_table_{which}",
                      deck(lines, stop, ["v(ck0)", "v(clk)", "v(clkb)", "i(vdd_pi)"], data_name, mismatch, step,
                           duty, quadrature, breakpoints=False))
    axis, wave = waves(folder, data_name, ["ck0", "clk", "clkb", "supply"])
    level = context.vdd / 2
    reference = rising_crossings(axis, wave["ck0"], level)
    output = rising_crossings(axis, wave["clk"], level)
    delays = delays_in_windows(reference, output, windows)
    table = unwrap_table(delays)
    figures = step_figures(table) if len(codes) == CODES else {}
    power = supply_power(axis, wave["supply"], context.vdd, START, stop)

    skew = pair_skew(axis, wave["clk"], wave["clkb"], level, START)
    spacings = pair_spacing_in_windows(output, rising_crossings(axis, wave["clkb"], level), windows)
    result = {"codes": codes, "delay_ps": table * 1e12, "power_uw": power * 1e6, "clkb_skew_ps": skew * 1e12,
              "clkb_spacing_ps": spacings * 1e12, "pair_spacing_ps": worst_signed(spacings) * 1e12,
              "folder": folder}
    for key, value in figures.items():
        result[f"{key}_ps" if key != "turns" else key] = value * 1e12 if key != "turns" else value
    return result


# Clock buffer and data-to-edge spacing

def pair_skew(time, clk, clkb, level, start):
    """Median of clkb's rising crossings less half a period after clk's, from start on"""
    return measure.edge_lag(time, clk, clkb, level, PERIOD, start) - PERIOD / 2


def pair_spacing_in_windows(clk_edges, clkb_edges, windows, period=PERIOD):
    """Mean lag of clkb's rising crossing behind half a period after clk's, over each window

    Each clk rising crossing inside a window is paired with the clkb rising
    crossing nearest half a period before it. The PI retimes a new code on
    that clk edge, so the clkb edge after it can already carry the next
    code. A late clkb gives a positive spacing.
    """
    clk = _series("clk_edges", clk_edges, 1)
    clkb = _series("clkb_edges", clkb_edges, 1)
    spacings = []
    for start, stop in windows:
        picked = clk[(clk >= start) & (clk < stop)]
        if picked.size == 0:
            raise PiError(f"no clk edge between {start:.4g} and {stop:.4g} s")
        targets = picked - period / 2
        if targets[0] < clkb[0] - period / 2 or targets[-1] > clkb[-1] + period / 2:
            raise PiError(f"no clkb edge near half a period before the clk edges between {start:.4g} and "
                          f"{stop:.4g} s")
        spacings.append(float(np.mean(-pair_offsets(clkb, targets, period))))
    return np.array(spacings)


def falling_crossings(time, wave, level):
    return rising_crossings(time, -np.asarray(wave, dtype=float), -level)


def transition_times(time, wave, low, high, rising=True):
    """Time from the low to the high level of each full edge (fall: high to low)"""
    if rising:
        starts, ends = rising_crossings(time, wave, low), rising_crossings(time, wave, high)
    else:
        starts, ends = falling_crossings(time, wave, high), falling_crossings(time, wave, low)
    position = np.searchsorted(starts, ends, side="right") - 1
    keep = position >= 0
    if not np.any(keep):
        raise PiError("no complete edge")
    return ends[keep] - starts[position[keep]]


def pair_offsets(first, second, period=PERIOD):
    """Offset of each edge in second from the nearest edge in first, in (-period/2, period/2]"""
    first = _series("first", first, 1)
    second = _series("second", second, 1)
    index = np.clip(np.searchsorted(first, second), 1, first.size - 1) if first.size > 1 else np.zeros(
        second.size, dtype=int)
    before, after = first[index - 1], first[index]
    nearest = np.where(np.abs(second - before) <= np.abs(second - after), before, after)
    return np.mod(second - nearest + period / 2, period) - period / 2


def worst_signed(values):
    array = _series("values", values, 1)
    return float(array[np.argmax(np.abs(array))])


def spacing_windows(count, hold=SPACING_HOLD_CYCLES, settle=SPACING_SETTLE_CYCLES):
    """Settled cycles of each code: from settle cycles after it arrives up to the next code

    The spacing codes jump by many codes at once, which moves the quadrant inputs
    while they carry legs, so the first cycles after a jump are left out.
    """
    if not 0 <= settle < hold:
        raise PiError(f"a hold of {hold} cycles leaves nothing after {settle} settling cycles")
    return [(START + (index * hold + settle) * PERIOD, START + (index + 1) * hold * PERIOD)
            for index in range(count)]


def spacing(context, mismatch=1, data_codes=(0, 21, 42, 63), hold=SPACING_HOLD_CYCLES, step=TIME_STEP):
    """clk/clkb skew, duty and edges at the slicer pins, and data-to-edge spacing"""
    data_schedule = table_schedule(list(data_codes), hold)
    edge_schedule = [(when, (code + 16) % CODES) for when, code in data_schedule]
    stop = START + len(data_codes) * hold * PERIOD
    lines = code_sources("d", data_schedule) + code_sources("e", edge_schedule)
    lines += pi_lane("d") + pi_lane("e")
    data_name = "spacing.dat"
    probes = ["v(dclk)", "v(dclkb)", "v(eclk)", "v(eclkb)"]
    folder = run_deck(context, "pi_spacing", deck(lines, stop, probes, data_name, mismatch, step))
    axis, wave = waves(folder, data_name, ["dclk", "dclkb", "eclk", "eclkb"])
    vdd = context.vdd
    windows = spacing_windows(len(data_codes), hold)

    def inside(edges):
        return np.concatenate([edges[(edges >= start) & (edges < stop)] for start, stop in windows])

    skews, duties, edges = [], [], []
    for prefix in ("d", "e"):
        clk, clkb = wave[f"{prefix}clk"], wave[f"{prefix}clkb"]
        rise, fall = rising_crossings(axis, clk, vdd / 2), falling_crossings(axis, clk, vdd / 2)
        rise_b, fall_b = rising_crossings(axis, clkb, vdd / 2), falling_crossings(axis, clkb, vdd / 2)
        skews += list(pair_offsets(fall, inside(rise_b))) + list(pair_offsets(rise, inside(fall_b)))
        picked = inside(rise)
        following = fall[np.searchsorted(fall, picked)[np.searchsorted(fall, picked) < fall.size]]
        duties += list((following - picked[:following.size]) / PERIOD * 100 - 50)
        for signal in (clk, clkb):
            for rising in (True, False):
                edges += list(inside_edges(axis, signal, vdd, rising, windows))
    data_rise = inside(rising_crossings(axis, wave["dclk"], vdd / 2))
    edge_rise = rising_crossings(axis, wave["eclk"], vdd / 2)
    spacing_error = pair_offsets(data_rise, inside(edge_rise))
    spacing_error = np.mod(spacing_error, PERIOD) - QUADRANT
    return {"clkbuf_skew_ps": worst_signed(skews) * 1e12, "clkbuf_duty_pct": 50 + worst_signed(duties),
            "clkbuf_edge_ps": float(np.max(edges)) * 1e12,
            "de_spacing_error_ps": worst_signed(spacing_error) * 1e12, "folder": folder}


def walk_codes(first=0, steps=WALK_STEPS):
    """Codes of a walk that turns once with each step size from first, then jumps JUMP_CODES"""
    codes = [first]
    for step in steps:
        if step == 0 or CODES % abs(step):
            raise PiError(f"a step of {step} does not walk every code of a turn")
        for _ in range(CODES // abs(step)):
            codes.append((codes[-1] + step) % CODES)
    codes.append((codes[-1] + JUMP_CODES) % CODES)
    return codes


def walk_arrivals(codes, hold=WALK_HOLD_CYCLES, lead=SETTLING_HOLD_CYCLES, tail=SETTLING_HOLD_CYCLES):
    """Arrival of each walk code at one phase of the PI's own clock, and the run's end

    The first code is held lead cycles for the start-up and the last one
    tail cycles after the jump. Each arrival follows the ideal delay of its
    code, so that the code reaches the PI where the logic would deliver it.
    """
    arrivals, when, delay = [START], START + TABLE_ARRIVAL + lead * PERIOD, 0.0
    for previous, code in zip(codes, codes[1:]):
        delay += ((code - previous + CODES // 2) % CODES - CODES // 2) * CODE_STEP
        arrivals.append(when + delay)
        when += hold * PERIOD
    return arrivals, arrivals[-1] + tail * PERIOD


def cycle_spacings(clk_edges, clkb_edges, period=PERIOD):
    """Each clk rising edge with the lag of the clkb rising edge nearest half a period before it"""
    clk = _series("clk_edges", clk_edges, 1)
    clkb = _series("clkb_edges", clkb_edges, 1)
    targets = clk - period / 2
    keep = (targets >= clkb[0] - period / 4) & (targets <= clkb[-1] + period / 4)
    if not np.any(keep):
        raise PiError("no clkb edge lies near half a period before a clk edge")
    return clk[keep], -pair_offsets(clkb, targets[keep], period)


def cycle_duties(rise, fall, period=PERIOD):
    """Each rising edge with the high time up to the next falling edge, over the period"""
    rise, fall = _series("rise", rise, 1), _series("fall", fall, 1)
    following = np.searchsorted(fall, rise)
    keep = following < fall.size
    if not np.any(keep):
        raise PiError("no falling edge follows a rising edge")
    return rise[keep], (fall[following[keep]] - rise[keep]) / period


def settling_time(times, values, limit, start):
    """Time from start to the first sample after which every value stays within limit"""
    times, values = _series("times", times, 1), _series("values", values, 1)
    if times.size != values.size:
        raise PiError("times and values differ in length")
    inside = (times >= start)
    if not np.any(inside):
        raise PiError(f"no sample after {start:.4g} s")
    times, values = times[inside], values[inside]
    outside = np.flatnonzero(np.abs(values) > limit)
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == values.size - 1:
        raise PiError(f"the value is still {values[-1]:.3g} at the end of the hold, past {limit:.3g}")
    return float(times[outside[-1] + 1] - start)


def walk(context, mismatch=1, step=TIME_STEP, duty=0.5, quadrature=0.0):
    """Pair spacing and duty over a walk of every code in steps of 1 and 2, and settling times

    Both PIs run with pie = pid + 16. After each step the cycles from the
    second clk edge on, when both polarities carry the new code, are read.
    The settling after start-up is read over the first code's hold, and
    after the last step's jump of JUMP_CODES over the last hold.
    """
    codes = walk_codes()
    arrivals, stop = walk_arrivals(codes)
    data_schedule = [(0.0, codes[0])] + list(zip(arrivals[1:], codes[1:]))
    edge_schedule = [(when, (code + 16) % CODES) for when, code in data_schedule]
    lines = code_sources("d", data_schedule) + code_sources("e", edge_schedule)
    lines += pi_lane("d") + pi_lane("e")
    data_name = "walk.dat"
    probes = ["v(dclk)", "v(dclkb)", "v(eclk)", "v(eclkb)"]
    folder = run_deck(context, "pi_walk", deck(lines, stop, probes, data_name, mismatch, step, duty, quadrature))
    axis, wave = waves(folder, data_name, ["dclk", "dclkb", "eclk", "eclkb"])
    return walk_figures(axis, wave, arrivals, context.vdd / 2)


def walk_figures(axis, wave, arrivals, level):
    """Worst pair spacing and duty over the walk's steps, and the settling of start-up and jump

    A pair that is still outside the limit at the end of its hold gives the
    hold as its settling time and a settled flag of 0.
    """
    steps = [(arrival + WALK_SETTLE_CYCLES * PERIOD, following)
             for arrival, following in zip(arrivals[1:-1], arrivals[2:])]
    figures = {"walk_steps": len(steps)}
    for prefix, which in (("d", "data"), ("e", "edge")):
        rise = rising_crossings(axis, wave[f"{prefix}clk"], level)
        edges, spacings = cycle_spacings(rise, rising_crossings(axis, wave[f"{prefix}clkb"], level))
        starts, duties = cycle_duties(rise, falling_crossings(axis, wave[f"{prefix}clk"], level))
        walked = np.zeros(edges.size, dtype=bool)
        duty_walked = np.zeros(starts.size, dtype=bool)
        for begin, end in steps:
            walked |= (edges >= begin) & (edges < end)
            duty_walked |= (starts >= begin) & (starts < end)
        if not np.any(walked) or not np.any(duty_walked):
            raise PiError(f"the {which} walk holds no settled cycle")
        figures[f"walk_{which}_pair_spacing_ps"] = worst_signed(spacings[walked]) * 1e12
        figures[f"walk_{which}_duty_pct"] = 50 + worst_signed(duties[duty_walked] * 100 - 50)
        lead = edges < arrivals[1]
        holds = {"startup": (edges[lead], spacings[lead], edges[0], arrivals[1]),
                 "jump": (edges, spacings, arrivals[-1], edges[-1])}
        for name, (times, values, begin, end) in holds.items():
            try:
                settle, settled = settling_time(times, values, PAIR_LIMIT, begin), 1
            except PiError as error:
                print(f"[pi] {which} pair after the {name}: {error}", flush=True)
                settle, settled = end - begin, 0
            figures[f"walk_{which}_{name}_settle_ns"] = settle * 1e9
            figures[f"walk_{which}_{name}_settled"] = settled
    return figures


def inside_edges(axis, signal, vdd, rising, windows):
    """20 to 80 percent edge times of the edges that end inside the windows"""
    low, high = 0.2 * vdd, 0.8 * vdd
    durations = transition_times(axis, signal, low, high, rising)
    ends = rising_crossings(axis, signal, high) if rising else falling_crossings(axis, signal, low)
    ends = ends[-durations.size:]
    keep = np.zeros(ends.size, dtype=bool)
    for start, stop in windows:
        keep |= (ends >= start) & (ends < stop)
    return durations[keep]


# Command line

def write_table(path, codes, delays):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps"])
        for code, delay in zip(codes, delays):
            writer.writerow([code, f"{delay:.3f}"])


def replace_line(text, pattern, line):
    """Text with the one line that matches pattern replaced"""
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise PiError(f"the header holds {count} lines for '{line}', not one")
    return text


def header_copy(context, seed=1, wscale=None):
    """Copy of a context whose header draws another mismatch seed or scales the wire loads"""
    text = replace_line(Path(context.header).read_text(), r"^\s*\.options?\s+seed\s*=.*$", f".option seed={seed}")
    name = f"header_seed{seed}"
    if wscale is not None:
        text = replace_line(text, r"^\s*\.param\s+wscale\s*=.*$", f".param wscale={wscale:g}")
        name += f"_wscale{wscale:g}"
    header = Path(context.workdir) / f"{name}.spice"
    header.write_text(text)
    copied = copy.copy(context)
    copied.header = header
    return copied


def print_figures(figures):
    for key, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase interpolator benches at one corner")
    parser.add_argument("bench", choices=("table", "spacing", "walk", "glitch"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--which", default="data", choices=("data", "edge"))
    parser.add_argument("--mismatch", type=int, default=1, choices=(0, 1))
    parser.add_argument("--step", help=f"transient time step, {TIME_STEP} unless named (the glitch bench 2p)")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed written into the header")
    parser.add_argument("--wscale", type=float, help="wire-load scale written into the header")
    parser.add_argument("--ref-duty", type=float, default=0.5, help="duty of the four reference clocks")
    parser.add_argument("--ref-quadrature-ps", type=float, default=0.0,
                        help="lag of ck90 and ck270 behind their quarter period, in ps")
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    reference = {"duty": args.ref_duty, "quadrature": args.ref_quadrature_ps * 1e-12}
    workdir = args.workdir or spice.ROOT / "build" / "pi" / args.corner
    cells = GLITCH_CELLS if args.bench == "glitch" else PI_CELLS
    context = spice.Context(corner=args.corner, workdir=workdir, cells=list(cells))
    if args.seed != 1 or args.wscale is not None:
        context = header_copy(context, args.seed, args.wscale)
    if args.bench == "table":
        result = delay_table(context, args.which, args.mismatch, step=args.step or TIME_STEP, **reference)
        path = Path(context.workdir) / f"pi_table_{args.which}.csv"
        write_table(path, result["codes"], result["delay_ps"])
        for code, delay in zip(result["codes"], result["delay_ps"]):
            print(f"code {code:2d}  {delay:8.3f} ps")
        print(f"table written to {path}")
        result["delay_code0_ps"] = float(result["delay_ps"][0])
        print_figures({f"pi_{args.which}_{key}": value for key, value in result.items()
                       if key not in ("codes", "delay_ps", "folder")})
    elif args.bench == "spacing":
        print_figures(spacing(context, args.mismatch, step=args.step or TIME_STEP))
    elif args.bench == "walk":
        figures = walk(context, args.mismatch, args.step or TIME_STEP, **reference)
        print_figures(figures)
        if not all(figures[key] for key in figures if key.endswith("_settled")):
            raise SystemExit(1)
    else:
        from rowlock import glitch
        glitch.print_figures(glitch.run(context, args.mismatch, step=args.step or glitch.TIME_STEP))


if __name__ == "__main__":
    main()
