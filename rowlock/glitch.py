"""PI code steps through the code register"""

import argparse
import copy
import os
import time
from pathlib import Path

import numpy as np

from rowlock import pi, spice

PERIOD = pi.PERIOD
CODES = pi.CODES
WORD_CYCLES = 8
WORD = WORD_CYCLES * PERIOD
BOUNDARIES = (16, 32, 48, 0)
# The largest two-code steps of the PI tables start at codes 4, 5, 36 and 37 at ff (blocks bench
# at commit 1d99b98), so a walk climbs and falls by two codes from 5 and from 37
MIDDLE_STARTS = (5, 37)
MIDDLE_STEPS = (2, -2, 1, -1)
BOUNDARY_STEPS = (1, -1, 2, -2)
EDGE_OFFSET = 16
# The register clears to code 0 under the logic's reset and takes the first code at its first
# clock edges, at the anchor at the latest. That word settles the PIs on it, and periods are
# measured from the next.
LEAD_WORDS = 1
MEASURED_FROM_WORD = 1
RESET_RELEASE = 0.3e-9
TAIL = 3 * PERIOD
# The clocks start at 0.5 ns and the divider counts from its first clk_d edges, so the first
# clk_word rising edge after 1.2 ns anchors the word grid. The first run stops after it.
ANCHOR_AFTER = 1.2e-9
ANCHOR_RUN = ANCHOR_AFTER + WORD + 0.3e-9
ANCHOR_TOLERANCE = 50e-12
SAMPLE_BEFORE = 60e-12
# Restart from the clear
# One run asserts the clear for three clk_d periods at three phases of clk_d while the lane runs at
# data code 40, the first from four periods after the anchor, when the first code has reached both
# PIs, and each later one a whole number of periods on. The phases come from a clk_d edge of the
# anchor run moved by the ideal delay of the code change, and the PI comes back to the same phase
# at the same code after each clear.
RESTART_CODE = 40
RESTART_PHASES = (0.0, 1 / 3, 2 / 3)
RESTART_ASSERT_AFTER = 4 * PERIOD
CLEAR_CYCLES = 3
PHASE_TOLERANCE = 1 / 6
REFERENCE_SETTLE = 3 * PERIOD
RESTART_WORDS = 2.5
RESTART_TOLERANCE = 0.25
# A stopped PI would have both port latches of every mixer at mid-rail, so both quadrant selects
# conduct and the shaper input sits near mid-rail. That state is an unstable balance, which the
# run sets by .ic with the clear held off and the clocks starting at 0.5 ns. clk_d is counted over
# eight periods, and the run measures how long the PI takes to run again from the clocks' start.
STOPPED_NODES = ("porti", "porti_b", "portq", "portq_b")
STOPPED_MIXERS = ("xfirst", "xsecond")
STOPPED_WATCH = (pi.START / 2, pi.START / 2 + 8 * PERIOD)
STOPPED_RELEASE = pi.START / 2
# The PI decks run at 4 ps. With the kit's flops and buffers in, this bench stalled at 4 ps (at ff
# 40 ps into the start, at tt at 6 ns); a run that stalls is repeated at the finer steps.
TIME_STEP = "4p"
FINER_STEPS = ("2p", "1p")

# The logic's pid and pie flops, the kit's falling-edge flop, launch on clk_word's falling edge
# through its clock tree. One kit-flop run at the corner times each launch tap, and the glitch
# run drives the register inputs from sources at those delays. The data code leaves on the short
# tree and the edge code on the long one, every odd bit two buffers later than its even
# neighbour. A BUFx2 gave 9.6 ps at tt, so 10 and 3 buffers give about 100 and 30 ps at tt.
FLOP_CELL = "DFFLQNx1_ASAP7_75t_R"
BUFFER_CELL = "BUFx2_ASAP7_75t_R"
TAP_BUFFERS = {"short": 0, "short_skew": 3, "long": 10, "long_skew": 13}
LAUNCH_WORDS = 4
LAUNCH_START = 0.5e-9
LAUNCH_CLOCK_EDGE = 20e-12
# The register's D pin, a 1-fin pass gate pair and its wire, as seen by the logic's flop
REGISTER_PIN_LOAD = 0.3e-15
REGISTER_INPUT_SOURCE = pi.CODE_SOURCE
# The launch chains shift from a quarter word after the anchor, before clk_word first falls
LAUNCH_ENABLE_AFTER = WORD / 4
# The sense, inversion, gate and flop before each tap's wait take 1 ps each, and the output
# crosses mid-rail half its edge after it starts
LAUNCH_DIGITAL_DELAY = 5e-12


class GlitchError(pi.PiError):
    """The glitch run through the code register cannot give a figure"""


def glitch_deck(lines, stop, probes, data_name, mismatch, step):
    """A PI deck whose quadrant clocks are behavioural sources without breakpoints

    The corners of the four PULSE sources cut the step after each of them. Over
    the first 15 ns of the tt run both kinds of source lie within 1.2 ps of a
    2 ps run with PULSE sources on every clock and code clock edge, and the
    behavioural ones take 27% less CPU time.
    """
    return pi.deck(lines, stop, probes, data_name, mismatch, step, breakpoints=False)


# Schedule

def glitch_schedule(boundaries=BOUNDARIES, starts=MIDDLE_STARTS, lead=LEAD_WORDS):
    """Boundary crossings and mid-quadrant walks in code order, one word each

    Each boundary is crossed up and down by one and by two codes from the code
    below it, and each walk climbs and falls by two and by one code from its
    start. The code jumps upward between the groups in one word.
    """
    if not boundaries:
        raise GlitchError("no boundary to cross")
    groups = [((boundary - 1) % CODES, "boundary", BOUNDARY_STEPS) for boundary in boundaries]
    for start in starts:
        if not isinstance(start, (int, np.integer)) or not 0 <= start < CODES:
            raise GlitchError(f"walk start {start!r} is not a code")
        if any((boundary - start) % CODES in (1, 2) for boundary in boundaries):
            raise GlitchError(f"a walk from code {start} crosses a quadrant boundary")
        groups.append((int(start), "middle", MIDDLE_STEPS))
    groups.sort(key=lambda group: group[0])
    current = groups[0][0]
    words = [{"code": current, "kind": "lead", "step": 0, "part": groups[0][1]} for _ in range(lead)]
    for code, part, steps in groups:
        if code != current:
            words.append({"code": code, "kind": "jump", "step": (code - current) % CODES, "part": part})
            current = code
        for step in steps:
            current = (current + step) % CODES
            words.append({"code": current, "kind": "step", "step": step, "part": part})
    return words


def edge_code(code):
    return (code + EDGE_OFFSET) % CODES


def crossed_boundaries(words):
    """Boundaries and steps crossed by the step words, as (boundary, step) pairs"""
    crossed = set()
    for before, after in zip(words, words[1:]):
        if after["kind"] != "step":
            continue
        for offset in range(1, abs(after["step"]) + 1):
            code = (before["code"] + offset * np.sign(after["step"])) % CODES
            edge = code if after["step"] > 0 else (code + 1) % CODES
            if edge % 16 == 0:
                crossed.add((int(edge), after["step"]))
    return crossed


def unwrapped_codes(words):
    codes = [words[0]["code"]]
    for word in words[1:]:
        step = word["step"] if word["kind"] != "lead" else 0
        codes.append(codes[-1] + step)
    return codes


def predicted_edges(words, anchor):
    """clk_word rising edges at which each word's code loads, from the ideal code slope

    A code change moves clk_d, and so the next clk_word edge, by its ideal delay.
    """
    codes = unwrapped_codes(words)
    edges = []
    for index in range(len(words)):
        moved = codes[index - 1] - codes[0] if index > 0 else 0
        edges.append(anchor + index * WORD + moved * pi.CODE_STEP)
    return edges


def launch_sequencer(words, anchor, delays, vdd):
    """The logic's code flops as digital shift registers on clk_word's falling edges

    Each register input bit has a chain of flops preset to its value in every
    word, the current word first. From just after the anchor, every clk_word
    falling edge shifts the chain, so word k's code leaves within word k-1 at
    the simulated edge, whatever the code steps did to the word grid. The
    output then waits its tap's launch delay (delays[tap] holds the rise and the
    fall) and drives the pin through the bench source resistance.
    """
    lines = [f".model launch_adc adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 "
             "fall_delay=1e-12)",
             f".model launch_dac dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={pi.CODE_EDGE:.6g} "
             f"t_fall={pi.CODE_EDGE:.6g})",
             ".model launch_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             ".model launch_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
             ".model launch_flop0 d_dff(ic=0 clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             ".model launch_flop1 d_dff(ic=1 clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)"]
    for tap, (rise, fall) in delays.items():
        wait = [max(delay - LAUNCH_DIGITAL_DELAY - pi.CODE_EDGE / 2, 1e-12) for delay in (rise, fall)]
        lines.append(f".model launch_{tap} d_buffer(rise_delay={wait[0]:.6g} fall_delay={wait[1]:.6g})")

    # shift clock, the falling edges of clk_word from just after the anchor
    enable = anchor + LAUNCH_ENABLE_AFTER
    lines += [f"Vlaunch_enable launch_enable_level 0 pwl(0 0 {enable:.6g} 0 {enable + pi.CODE_EDGE:.6g} {{vdd}})",
              "Alaunch_sense [clk_word launch_enable_level] [launch_word launch_enable] launch_adc",
              "Alaunch_falling launch_word launch_word_n launch_inverter",
              "Alaunch_clock [launch_word_n launch_enable] launch_clock launch_and"]

    for group in ("pid", "pie"):
        codes = [word["code"] if group == "pid" else edge_code(word["code"]) for word in words]
        for bit in range(6):
            node = f"{group}{bit}"
            values = [(code >> bit) & 1 for code in codes]
            stages = [f"{node}_s{index}" for index in range(len(values))]
            for index, value in enumerate(values):
                following = stages[min(index + 1, len(values) - 1)]
                lines.append(f"A{node}_s{index} {following} launch_clock NULL NULL {stages[index]} NULL "
                             f"launch_flop{value}")
            lines.append(f"A{node}_tap {stages[0]} {node}_late launch_{tap_of(group, bit)}")
            lines.append(f"A{node}_out [{node}_late] [{node}_drive] launch_dac")
            lines.append(f"R{node} {node}_drive {node} {REGISTER_INPUT_SOURCE}")
    return lines


def tap_of(group, bit):
    base = "short" if group == "pid" else "long"
    return base if bit % 2 == 0 else f"{base}_skew"


# Bench deck

def gate_load(name, pin, nfin, model="lvt"):
    """Gate capacitance of a clock pin, an NMOS and a PMOS with their channels tied off"""
    return [pi._device(f"{name}_n", "vss", pin, "vss", f"nmos_{model}", nfin),
            pi._device(f"{name}_p", "vdd_load", pin, "vdd_load", f"pmos_{model}", nfin)]


def divider_loads():
    """The lane's other loads on the divider and clk_d, as gate capacitance

    clk_d and clk_db carry the demultiplexers' retiming latches (3 gate fins each
    per demultiplexer), clk_2g their 2 GHz latches and inverters (14 a
    demultiplexer) and clk_1g their 1 GHz latches and inverters (28 a
    demultiplexer). clk_word carries the logic's clock root and the 1:2 stage's
    sixteen capture flops (4 rvt clock fins each).
    """
    lines = gate_load("demux_dclk", "dclk", 3) + gate_load("demux_dclkb", "dclkb", 3)
    lines += gate_load("demux_clk_2g", "clk_2g", 14) + gate_load("demux_clk_1g", "clk_1g", 28)
    lines += gate_load("capture_clk_word", "clk_word", 32, "rvt") + pi.clock_root_load("clk_word")
    lines += [f"Cw_{node} {node} 0 {{0.15f*cscale*wscale}}"
              for node in ("clk_2g", "clk_word", "clk_code_d", "clk_code_e")]
    return lines


def reset_source(clear_until=RESET_RELEASE, pulses=()):
    """The rst_n source, low from the start up to clear_until and again over each (assert, release) pulse

    With clear_until None, rst_n is high from the start. Each pulse's
    instants are its mid-rail crossings.
    """
    edge = pi.CODE_EDGE
    if clear_until is None:
        points = [(0.0, "{vdd}")]
    else:
        points = [(0.0, "0"), (clear_until, "0"), (clear_until + edge, "{vdd}")]
    for start, stop in pulses:
        if not points[-1][0] < start - edge / 2 < start + edge / 2 < stop - edge / 2:
            raise GlitchError(f"the clear pulse from {start:.4g} to {stop:.4g} s overlaps the one before "
                              "or is too short")
        points += [(start - edge / 2, "{vdd}"), (start + edge / 2, "0"), (stop - edge / 2, "0"),
                   (stop + edge / 2, "{vdd}")]
    if len(points) == 1:
        return "Vrst_n rst_n 0 {vdd}"
    return "Vrst_n rst_n 0 pwl(" + " ".join(f"{when:.6g} {level}" for when, level in points) + ")"


def register_and_pis(reset=None):
    pid = " ".join(f"pid{bit}" for bit in range(5, -1, -1))
    pie = " ".join(f"pie{bit}" for bit in range(5, -1, -1))
    data = " ".join(f"dcode{bit}" for bit in range(5, -1, -1))
    edge = " ".join(f"ecode{bit}" for bit in range(5, -1, -1))
    lines = [f"Xregister clk_code_d clk_code_e rst_n {pid} {pie}", f"+ {data} {edge} vdd_register vss coderegister",
             "Vdd_register vdd_register 0 {vdd}", reset or reset_source()]
    lines += [f"Cw_{prefix}code{bit} {prefix}code{bit} 0 {{0.15f*cscale*wscale}}"
              for prefix in ("d", "e") for bit in range(6)]
    lines += [f"Cw_{group}{bit} {group}{bit} 0 {{0.15f*cscale*wscale}}" for group in ("pid", "pie") for bit in range(6)]

    # both PIs with their buffers and slicer pins, the real divider on clk_d and clk_e
    lines += pi.pi_lane("d", False, "rst_n") + pi.pi_lane("e", False, "rst_n")
    lines.append("Xdiv dclk eclk clk_2g clk_1g clk_word clk_code_d clk_code_e vdd_pi vss clkdiv")
    return lines + divider_loads()


def pi_flop_inputs(prefix):
    """Nets on the D pins of a PI's retiming flops"""
    return [f"x{prefix}pi.fold{bit}" for bit in range(4)] + [f"{prefix}code4", f"{prefix}code5"]


def probes():
    names = {"dclk": "dclk", "eclk": "eclk", "dclkb": "dclkb", "eclkb": "eclkb", "clk_word": "clk_word",
             "clk_code_d": "clk_code_d", "clk_code_e": "clk_code_e", "supply": "i(vdd_register)",
             "dfclk": "xdpi.fclk", "efclk": "xepi.fclk"}
    for group in ("pid", "pie"):
        for bit in range(6):
            names[f"{group}{bit}"] = f"{group}{bit}"
    for prefix in ("d", "e"):
        for bit in range(6):
            names[f"{prefix}code{bit}"] = f"{prefix}code{bit}"
        for bit in range(4):
            names[f"{prefix}fold{bit}"] = f"x{prefix}pi.fold{bit}"
    vectors = [value if value.startswith("i(") else f"v({value})" for value in names.values()]
    return list(names), vectors


def bench_lines(words, anchor, delays, vdd, reset=None):
    return launch_sequencer(words, anchor, delays, vdd) + register_and_pis(reset)


# Launch timing

def launch_lines():
    """The logic's flop behind each launch tap, on a kit buffer chain from a 500 MHz clock

    Each flop's D toggles every word a quarter word after the rising edge, so Q
    moves once a word, alternately up and down, on the falling edge.
    """
    half = WORD / 2
    clock = (f"Vclk_logic clk_logic 0 pulse(0 {{vdd}} {LAUNCH_START:.6g} {LAUNCH_CLOCK_EDGE:.6g} "
             f"{LAUNCH_CLOCK_EDGE:.6g} {half - LAUNCH_CLOCK_EDGE:.6g} {WORD:.6g})")
    toggle = (f"Vd_logic d_logic 0 pulse(0 {{vdd}} {LAUNCH_START + WORD / 4:.6g} {pi.CODE_EDGE:.6g} "
              f"{pi.CODE_EDGE:.6g} {WORD - pi.CODE_EDGE:.6g} {2 * WORD:.6g})")
    lines = [spice.kit_cell(FLOP_CELL), spice.kit_cell(BUFFER_CELL), "Vdd_load vdd_load 0 {vdd}", "Vss vss 0 0",
             clock, toggle]
    previous = "clk_logic"
    for index in range(1, max(TAP_BUFFERS.values()) + 1):
        lines.append(f"Xtree{index} {previous} vdd_load vss tree{index} {BUFFER_CELL}")
        lines.append(f"Cw_tree{index} tree{index} 0 {{0.15f*cscale*wscale}}")
        previous = f"tree{index}"
    for tap in TAP_BUFFERS:
        lines.append(f"Xlaunch_{tap} {tap_node(tap)} d_logic q_{tap} vdd_load vss {FLOP_CELL}")
        lines.append(f"Cpin_{tap} q_{tap} 0 {REGISTER_PIN_LOAD:.6g}")
        lines.append(f"Cw_q_{tap} q_{tap} 0 {{0.15f*cscale*wscale}}")
    return lines


def tap_node(tap):
    count = TAP_BUFFERS[tap]
    return "clk_logic" if count == 0 else f"tree{count}"


def launch_delays(time, waves, level):
    """Rise and fall delay of each tap's Q after the clock's falling edge"""
    reference = pi.falling_crossings(time, waves["clk_logic"], level)
    if reference.size == 0:
        raise GlitchError("the launch clock never falls")
    delays = {}
    for tap in TAP_BUFFERS:
        moves = {}
        for direction, crossings in (("rise", pi.rising_crossings), ("fall", pi.falling_crossings)):
            found = crossings(time, waves[f"q_{tap}"], level)
            found = found[found > reference[0]]
            if found.size == 0:
                raise GlitchError(f"the {tap} launch flop's output never moved with a {direction}")
            moves[direction] = after_reference(found, reference)
        rises, falls = moves["rise"], moves["fall"]
        if np.any(rises > WORD / 2) or np.any(falls > WORD / 2):
            raise GlitchError(f"the {tap} launch flop moved its output more than half a word after the falling edge")
        delays[tap] = (float(np.median(rises)), float(np.median(falls)))
    return delays


def launch_run(context, mismatch, steps):
    stop = LAUNCH_START + LAUNCH_WORDS * WORD
    vectors = ["v(clk_logic)"] + [f"v(q_{tap})" for tap in TAP_BUFFERS]
    lines = launch_lines()
    folder, _ = stepped_run(context, "pi_glitch_launch",
                            lambda step: "\n".join([f".param mismatch={mismatch}"] + lines + [
                                ".option klu", ".control", f"tran {step} {stop:.6g} uic",
                                "wrdata launch.dat " + " ".join(vectors), "echo bench_done = 1", ".endc"]),
                            steps)
    time, waves = pi.waves(folder, "launch.dat", ["clk_logic"] + [f"q_{tap}" for tap in TAP_BUFFERS])
    return launch_delays(time, waves, context.vdd / 2)


# Measurement

def word_edges(time, clock, level, after):
    edges = pi.rising_crossings(time, clock, level)
    return edges[edges > after]


def check_divider(word_edges_, clock_edges, cycles=WORD_CYCLES):
    """Fail unless every clk_word period holds exactly eight clk_d rising edges"""
    words = pi._series("clk_word edges", word_edges_, 2)
    clocks = pi._series("clk_d edges", clock_edges, 1)
    if np.any(np.diff(words) <= 0) or np.any(np.diff(clocks) <= 0):
        raise GlitchError("edges are not increasing")
    counts = np.searchsorted(clocks, words[1:], side="left") - np.searchsorted(clocks, words[:-1], side="left")
    wrong = np.flatnonzero(counts != cycles)
    if wrong.size:
        index = wrong[0]
        raise GlitchError(f"the divider slipped: {counts[index]} clk_d edges in the clk_word period from "
                          f"{words[index] * 1e9:.4f} ns")
    return counts.size


def periods_outside(edges, excluded):
    """Periods between consecutive edges, without those that end inside an excluded window"""
    return periods_within(edges, [(-np.inf, np.inf)], excluded)


def periods_within(edges, windows, excluded=()):
    """Periods between consecutive edges that end inside a window and in no excluded window"""
    times = pi._series("edges", edges, 2)
    if np.any(np.diff(times) <= 0):
        raise GlitchError("edges are not increasing")
    ends = times[1:]
    keep = np.zeros(ends.size, dtype=bool)
    for start, stop in windows:
        keep |= (ends >= start) & (ends < stop)
    for start, stop in excluded:
        keep &= ~((ends >= start) & (ends < stop))
    return np.diff(times)[keep]


def largest_period_change(clocks, windows, excluded=(), period=PERIOD):
    """Clock and size of the largest departure from the nominal period over the windows

    clocks maps each clock's name to its rising edges. Every clock must hold a
    period inside the windows.
    """
    if not clocks:
        raise GlitchError("no clock to compare")
    if not windows:
        raise GlitchError("no window to measure")
    changes = {}
    for name, edges in clocks.items():
        periods = periods_within(edges, windows, excluded)
        if periods.size == 0:
            raise GlitchError(f"{name} has no period inside the step words")
        changes[name] = float(np.max(np.abs(periods - period)))
    name = max(changes, key=changes.get)
    return name, changes[name]


def worst_period_error(errors):
    """Name and signed value of the largest period error among the clocks"""
    if not errors:
        raise GlitchError("no clock to compare")
    for name, value in errors.items():
        if value is None or not np.isfinite(value):
            raise GlitchError(f"the period error of {name} is missing")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, float(errors[name])


def transition_margins(transitions, clock_edges):
    """Least time from a data transition to the next clock edge, and from the edge before it

    Returns (setup, hold): setup is the smallest (next edge - transition) and
    hold the smallest (transition - edge before). A transition with no edge
    on one side is left out of that side, and the run must hold at least one
    transition with edges on both sides.
    """
    changes = pi._series("transitions", transitions, 1)
    edges = pi._series("clock edges", clock_edges, 2)
    if np.any(np.diff(edges) <= 0):
        raise GlitchError("clock edges are not increasing")
    after = np.searchsorted(edges, changes, side="right")
    both = (after > 0) & (after < edges.size)
    if not np.any(both):
        raise GlitchError("no transition lies between two clock edges")
    setup = edges[after[both]] - changes[both]
    hold = changes[both] - edges[after[both] - 1]
    return float(setup.min()), float(hold.min())


def after_reference(times, reference_edges):
    """Time of each event after the last reference edge at or before it"""
    events = pi._series("events", times, 1)
    reference = pi._series("reference edges", reference_edges, 1)
    position = np.searchsorted(reference, events, side="right") - 1
    if np.any(position < 0):
        raise GlitchError("an event comes before the first reference edge")
    return events - reference[position]


def bus_code(time, waves, prefix, instant, level):
    return sum(int(np.interp(instant, time, waves[f"{prefix}code{bit}"]) > level) << bit for bit in range(6))


def check_loaded_codes(time, waves, words, edges, level):
    """Fail unless the register holds each word's codes just before the next clk_word edge"""
    for index in range(1, len(words)):
        instant = edges[index + 1] - SAMPLE_BEFORE if index + 1 < len(edges) else None
        if instant is None:
            break
        expected = {"d": words[index]["code"], "e": edge_code(words[index]["code"])}
        for prefix, code in expected.items():
            found = bus_code(time, waves, prefix, instant, level)
            if found != code:
                raise GlitchError(f"the register held {prefix} code {found} instead of {code} at "
                                  f"{instant * 1e9:.4f} ns")


def all_crossings(time, waves, names, level, start):
    times = [pi.measure.crossings(time, waves[name], level, "both") for name in names]
    joined = np.sort(np.concatenate(times)) if times else np.array([])
    return joined[joined > start]


def outside(times, excluded):
    """Events that fall in no excluded window"""
    events = np.asarray(times, dtype=float)
    keep = np.ones(events.size, dtype=bool)
    for start, stop in excluded:
        keep &= ~((events >= start) & (events < stop))
    return events[keep]


# Restart

def settled_edge(edges, changes, settle):
    """Last clock edge that comes at least settle after every code change before it"""
    times = pi._series("clock edges", edges, 1)
    moves = np.sort(np.asarray(changes, dtype=float))
    if moves.ndim != 1 or not np.all(np.isfinite(moves)):
        raise GlitchError("code changes are not finite times")
    last = np.full(times.size, -np.inf)
    if moves.size:
        before = np.searchsorted(moves, times, side="right") - 1
        last[before >= 0] = moves[before[before >= 0]]
    settled = times[times - last >= settle]
    if settled.size == 0:
        raise GlitchError(f"no clock edge comes {settle * 1e12:.0f} ps after a code change")
    return float(settled[-1])


def clock_phase(instant, edges, period=PERIOD):
    """Time from the last edge at or before instant, over the period"""
    times = pi._series("clock edges", edges, 1)
    before = times[times <= instant]
    if before.size == 0:
        raise GlitchError(f"no clock edge before {instant * 1e9:.4f} ns")
    phase = (instant - before[-1]) / period
    if phase >= 1.5:
        raise GlitchError(f"the clock stopped {phase:.1f} periods before {instant * 1e9:.4f} ns")
    return float(phase)


def runs_from(edges, instant, stop, period, tolerance=RESTART_TOLERANCE):
    """Whether a clock toggles at its nominal rate from instant to stop

    Its first edge must come within (1 + tolerance) periods of instant, every
    period after it must lie within tolerance of the nominal one, and the last
    edge must come within (1 + tolerance) periods of stop.
    """
    times = np.asarray(edges, dtype=float)
    times = times[(times >= instant) & (times <= stop)]
    if times.size < 2:
        return False
    longest = (1 + tolerance) * period
    periods = np.diff(times)
    return bool(times[0] - instant <= longest and stop - times[-1] <= longest
                and np.all(np.abs(periods - period) <= tolerance * period))


def restart_time(release, stop, word_edges_, clocks, tolerance=RESTART_TOLERANCE):
    """Time from the release to the first clk_word rising edge from which every clock runs at its rate

    clocks maps each clock's name to its rising edges and nominal period. A
    clock that does not run at its rate up to stop fails the run.
    """
    if not clocks:
        raise GlitchError("no clock to watch")
    if not release < stop:
        raise GlitchError("the run stops before the release")
    words = pi._series("clk_word edges", word_edges_, 1)
    checked = {}
    for name, (edges, period) in clocks.items():
        times = np.asarray(edges, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise GlitchError(f"the {name} edges are not increasing finite times")
        checked[name] = (times, period)
    candidates = words[(words > release) & (words < stop)]
    for instant in candidates:
        if all(runs_from(times, instant, stop, period, tolerance) for times, period in checked.values()):
            return float(instant - release)
    last = candidates[-1] if candidates.size else release
    stopped = [name for name, (times, period) in checked.items() if not runs_from(times, last, stop, period, tolerance)]
    raise GlitchError(f"{', '.join(stopped) or 'clk_word'} never ran at the nominal rate in the "
                      f"{(stop - release) * 1e9:.2f} ns after the release at {release * 1e9:.4f} ns")


def load_time(release, changes, held, expected):
    """Time from the release to the last move of a register half that ends holding the expected code"""
    moves = np.asarray(changes, dtype=float)
    if moves.ndim != 1 or not np.all(np.isfinite(moves)):
        raise GlitchError("register changes are not finite times")
    if not 0 <= expected < CODES:
        raise GlitchError(f"code {expected} lies outside 0 to {CODES - 1}")
    if held != expected:
        raise GlitchError(f"the register ends holding code {held} instead of {expected}")
    later = moves[moves > release]
    return float(later.max() - release) if later.size else 0.0


RESTART_CLOCKS = (("clk_d", "dclk", PERIOD), ("clk_db", "dclkb", PERIOD), ("clk_word", "clk_word", WORD),
                  ("clk_code_d", "clk_code_d", WORD), ("clk_code_e", "clk_code_e", WORD))


def restart_words(time, waves, level, data_code, simulated=RESTART_WORDS):
    """Restart after the last release of rst_n up to the end of the record, in words

    The restart ends at the later of the first clk_word rising edge from which
    clk_d, clk_db, clk_word and both register clocks run at their rates, and
    the last move of either register half into its code. Both halves must
    read code 0 at the release, so the clear reached the register.
    """
    releases = pi.rising_crossings(time, waves["rst_n"], level)
    if releases.size == 0:
        raise GlitchError("rst_n is never released")
    release = float(releases[-1])
    return release, running_words(time, waves, level, data_code, release, simulated, cleared=True)


def running_words(time, waves, level, data_code, start, simulated, cleared):
    """Words from start until the clocks run at their rates and both register halves hold their codes

    With cleared set, both halves must read code 0 at start.
    """
    stop = float(time[-1])
    if stop - start < simulated * WORD:
        raise GlitchError(f"the run stops {(stop - start) / WORD:.2f} words after {start * 1e9:.4f} ns, "
                          f"short of {simulated}")
    clocks = {name: (pi.rising_crossings(time, waves[wave], level), period) for name, wave, period in RESTART_CLOCKS}
    ready = restart_time(start, stop, clocks["clk_word"][0], clocks)
    loads = []
    for prefix, code in (("d", data_code), ("e", edge_code(data_code))):
        held = bus_code(time, waves, prefix, start, level)
        if cleared and held != 0:
            raise GlitchError(f"the register held {prefix} code {held} at the release, not 0")
        changes = all_crossings(time, waves, [f"{prefix}code{bit}" for bit in range(6)], level, start)
        loads.append(load_time(start, changes, bus_code(time, waves, prefix, stop, level), code))
    return max([ready] + loads) / WORD


def stopped_state(vdd):
    """Initial conditions that stop every mixer of both PIs"""
    nodes = [f"x{prefix}pi.{mixer}.{node}" for prefix in ("d", "e") for mixer in STOPPED_MIXERS
             for node in STOPPED_NODES]
    return nodes, [".ic " + " ".join(f"v({node})={vdd / 2:.6g}" for node in nodes)]


def stopped_edges(time, waves, nodes, level, watch=STOPPED_WATCH):
    """clk_d rising edges over the watch of a run that set the stopped state

    Fails unless every state node starts near mid-rail, so the state took.
    """
    # The first time point already moves the nodes by up to 0.12 V at tt, because the device charges
    # start from zero, so a node need only start within a quarter of vdd of mid-rail.
    for node in nodes:
        if abs(waves[node][0] - level) > level / 2:
            raise GlitchError(f"{node} starts at {waves[node][0]:.3f} V, not at {level:.3f} V")
    if time[-1] < watch[1]:
        raise GlitchError(f"the stopped run ends at {time[-1] * 1e9:.3f} ns, before {watch[1] * 1e9:.3f} ns")
    edges = pi.rising_crossings(time, waves["dclk"], level)
    return int(np.count_nonzero((edges >= watch[0]) & (edges <= watch[1])))


def stopped_restart_words(time, waves, level, data_code, start=STOPPED_RELEASE, simulated=RESTART_WORDS):
    """Words from the clocks' start until the lane runs, in a run with the clear held off"""
    return running_words(time, waves, level, data_code, start, simulated, cleared=False)


def clear_windows(time, waves, level):
    """(release, next assertion or end of record) of every clear pulse after the bench's own"""
    rises = pi.rising_crossings(time, waves["rst_n"], level)
    falls = pi.falling_crossings(time, waves["rst_n"], level)
    windows = []
    for release in rises:
        later = falls[falls > release]
        windows.append((float(release), float(later[0]) if later.size else float(time[-1])))
    return windows


# Runs

def spice_seconds(step):
    """A step such as 2p in seconds"""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        return float(step[:-1]) * units[step[-1].lower()]
    except (KeyError, ValueError, IndexError):
        raise GlitchError(f"time step {step!r} is not a number of f, p or n seconds") from None


def stepped_run(context, name, make_deck, steps):
    """Run a deck at the first step that does not stall, keeping each stalled log in its own folder"""
    for index, step in enumerate(steps):
        folder_name = name if index == 0 else f"{name}_{step}"
        try:
            return pi.run_deck(context, folder_name, make_deck(step)), step
        except spice.SpiceError as error:
            if "timestep too small" not in str(error) or index == len(steps) - 1:
                raise
            print(f"[pi] {folder_name} stalled at a {step} step, running again at {steps[index + 1]}", flush=True)


def anchor_run(context, mismatch, delays, steps):
    """First clk_word rising edge after ANCHOR_AFTER, from the start of the same bench

    Also returns a clk_d rising edge of that run with the data code the PI
    had settled on there.
    """
    words = glitch_schedule()
    lines = bench_lines(words[:1], ANCHOR_RUN, delays, context.vdd)
    names = ["clk_word", "dclk"] + [f"dcode{bit}" for bit in range(6)]
    folder, step = stepped_run(context, "pi_glitch_anchor",
                               lambda step: glitch_deck(lines, ANCHOR_RUN, [f"v({name})" for name in names],
                                                        "anchor.dat", mismatch, step),
                               steps)
    time, waves = pi.waves(folder, "anchor.dat", names)
    level = context.vdd / 2
    edges = word_edges(time, waves["clk_word"], level, ANCHOR_AFTER)
    if edges.size == 0:
        raise GlitchError(f"clk_word does not rise between {ANCHOR_AFTER * 1e9:.1f} and {ANCHOR_RUN * 1e9:.1f} ns")
    clock = pi.rising_crossings(time, waves["dclk"], level)
    changes = all_crossings(time, waves, [f"dcode{bit}" for bit in range(6)], level, 0.0)
    edge = settled_edge(clock[clock > pi.START], changes, REFERENCE_SETTLE)
    return float(edges[0]), step, (edge, bus_code(time, waves, "d", edge, level))


def restart_cases(context, mismatch, delays, anchor, reference, steps, result):
    """Restart after a clear at three phases of clk_d, and from the stopped state, into result

    The launch chains hold the code through each clear, so the register takes
    it again at its first clock edges after the release.
    """
    level = context.vdd / 2
    words = [{"code": RESTART_CODE, "kind": "lead", "step": 0}]
    names = ["dclk", "dclkb", "clk_word", "clk_code_d", "clk_code_e", "rst_n"]
    names += [f"{prefix}code{bit}" for prefix in ("d", "e") for bit in range(6)]

    # clear the lane at three phases of clk_d at the restart code, in one run
    shift = (RESTART_CODE - reference[1]) * pi.CODE_STEP
    first = reference[0] + shift + np.ceil((anchor + RESTART_ASSERT_AFTER - reference[0] - shift) / PERIOD) * PERIOD
    spacing = (CLEAR_CYCLES + np.ceil(RESTART_WORDS * WORD_CYCLES) + 1) * PERIOD
    pulses = [(first + index * spacing + phase * PERIOD, first + index * spacing + (phase + CLEAR_CYCLES) * PERIOD)
              for index, phase in enumerate(RESTART_PHASES)]
    stop = pulses[-1][1] + (RESTART_WORDS + 0.25) * WORD
    lines = bench_lines(words, anchor, delays, context.vdd, reset_source(pulses=pulses))
    folder, _ = stepped_run(context, "pi_glitch_restart",
                            lambda step: glitch_deck(lines, stop, [f"v({name})" for name in names], "restart.dat",
                                                     mismatch, step),
                            steps)
    time, waves = pi.waves(folder, "restart.dat", names)
    windows = clear_windows(time, waves, level)[1:]
    if len(windows) != len(RESTART_PHASES):
        raise GlitchError(f"the restart run shows {len(windows)} clears, not {len(RESTART_PHASES)}")
    clock = pi.rising_crossings(time, waves["dclk"], level)
    assertions = pi.falling_crossings(time, waves["rst_n"], level)
    for phase, (release, end) in zip(RESTART_PHASES, windows):
        case = f"at_{round(phase * 360)}deg"
        inside = time <= end
        released, taken = restart_words(time[inside], {name: wave[inside] for name, wave in waves.items()}, level,
                                        RESTART_CODE)
        asserted = assertions[assertions < released]
        measured = clock_phase(asserted[-1], clock)
        if abs((measured - phase + 0.5) % 1 - 0.5) > PHASE_TOLERANCE:
            raise GlitchError(f"the clear fell {measured:.2f} periods after a clk_d edge, not {phase:.2f}")
        result[f"pi_restart_{case}_words"] = taken
        result[f"pi_restart_{case}_phase_deg"] = measured * 360
        print(f"[pi] restart {case}: {taken:.2f} words after the release at {released * 1e9:.4f} ns, the clear "
              f"asserted {measured * 360:.0f} degrees after a clk_d rising edge", flush=True)

    # start both PIs from the stopped state with the clear held off
    nodes, initial = stopped_state(context.vdd)
    lines = bench_lines(words, anchor, delays, context.vdd, reset_source(None)) + initial
    stop = STOPPED_RELEASE + (RESTART_WORDS + 0.25) * WORD
    probes = names + [node for node in nodes if node not in names]
    folder, _ = stepped_run(context, "pi_glitch_stopped",
                            lambda step: glitch_deck(lines, stop, [f"v({name})" for name in probes], "stopped.dat",
                                                     mismatch, step),
                            steps)
    time, waves = pi.waves(folder, "stopped.dat", probes)
    result["pi_stopped_clk_d_edges"] = stopped_edges(time, waves, nodes, level)
    result["pi_restart_stopped_words"] = stopped_restart_words(time, waves, level, RESTART_CODE)
    print(f"[pi] stopped state: {result['pi_stopped_clk_d_edges']} clk_d rising edges from "
          f"{STOPPED_WATCH[0] * 1e9:.2f} to {STOPPED_WATCH[1] * 1e9:.2f} ns with the clear held off, running "
          f"{result['pi_restart_stopped_words']:.2f} words after the clocks start", flush=True)
    result["pi_restart_words"] = max(value for key, value in result.items()
                                     if key.startswith("pi_restart_") and key.endswith("_words"))
    return result


def run(context, mismatch=1, step=TIME_STEP, name="pi_glitch"):
    """Period errors of the four slicer clocks while the codes step every word through the register

    The launch delays come from one kit-flop run. The main run takes the step
    at which the anchor run went through, so both start alike and clk_word
    rises where the anchor run found it. The restart cases are short runs of
    the same bench at one code, each from the start.
    """
    steps = [step] + [finer for finer in FINER_STEPS if spice_seconds(finer) < spice_seconds(step)]
    delays = launch_run(context, mismatch, steps)
    for tap, (rise, fall) in delays.items():
        print(f"[pi] launch tap {tap}: {rise * 1e12:.1f} ps rising, {fall * 1e12:.1f} ps falling after clk_word falls",
              flush=True)
    anchor, step, reference = anchor_run(context, mismatch, delays, steps)
    print(f"[pi] clk_d rises at {reference[0] * 1e9:.4f} ns at data code {reference[1]} in the anchor run", flush=True)

    # The restart cases run first and a failure among them is raised after the main run, so
    # both sets of figures are printed.
    restart, failure = {}, None
    try:
        restart_cases(context, mismatch, delays, anchor, reference, steps[steps.index(step):], restart)
    except (pi.PiError, spice.SpiceError) as error:
        print(f"[pi] restart cases failed: {error}", flush=True)
        failure = error

    words = glitch_schedule()
    lines = bench_lines(words, anchor, delays, context.vdd)
    # a jump may stretch its word by a period or so beyond its ideal delay
    predicted = predicted_edges(words, anchor)
    stop = predicted[-1] + (WORD_CYCLES // 2 + sum(word["kind"] == "jump" for word in words)) * PERIOD
    names, vectors = probes()
    data_name = "glitch.dat"
    print(f"[pi] {name}: clk_word anchored at {anchor * 1e9:.4f} ns, {len(words)} words, {step} step", flush=True)
    folder, _ = stepped_run(context, name, lambda step: glitch_deck(lines, stop, vectors, data_name, mismatch, step),
                            steps[steps.index(step):])
    time, waves = pi.waves(folder, data_name, names)
    result = figures(context, time, waves, words, anchor, folder)
    for tap, (rise, fall) in delays.items():
        result[f"coderegister_launch_{tap}_ps"] = max(rise, fall) * 1e12
    result.update(restart)
    if failure is not None:
        print_figures(result, restart=False)
        raise failure
    return result


def slipped_pulses(periods, period=PERIOD):
    """Pulses lost and gained over periods between consecutive rising edges

    A period of about k whole periods lost k - 1 pulses. An extra pulse splits
    one period in two, and one of the two is shorter than half a period.
    """
    values = pi._series("periods", periods, 1)
    if np.any(values <= 0):
        raise GlitchError("periods must be positive")
    lost = int(np.sum(np.maximum(np.round(values / period) - 1, 0)))
    gained = int(np.count_nonzero(values < period / 2))
    return lost, gained


HALVES = (("d", "data", "pid", "clk_code_d"), ("e", "edge", "pie", "clk_code_e"))
CLOCKS = (("clk_d", "dclk"), ("clk_db", "dclkb"), ("clk_e", "eclk"), ("clk_eb", "eclkb"))


def figures(context, time, waves, words, anchor, folder):
    level = context.vdd / 2

    # word grid and divider
    edges = word_edges(time, waves["clk_word"], level, anchor - ANCHOR_TOLERANCE)
    if edges.size == 0 or abs(edges[0] - anchor) > ANCHOR_TOLERANCE:
        raise GlitchError(f"clk_word did not rise within {ANCHOR_TOLERANCE * 1e12:.0f} ps of the anchor "
                          f"{anchor * 1e9:.4f} ns of the first run")
    data_edges = pi.rising_crossings(time, waves["dclk"], level)
    check_divider(edges, data_edges)
    if edges.size < len(words):
        raise GlitchError(f"clk_word gave {edges.size} of {len(words)} word edges, so clk_d stopped after "
                          f"{data_edges[-1] * 1e9:.3f} ns")
    edges = edges[:len(words)]
    check_loaded_codes(time, waves, words, edges, level)

    # periods of every slicer clock outside the jumps
    # The period errors come from the boundary steps alone, and slips from the whole run. A jump
    # moves the count by up to 16 and is no step under test. Across a boundary it moves the first
    # mixer's legs onto a port whose input changes only at the next falling edge, so both mixers
    # lose pulses and settle into the word's last periods, and the whole jump word is left out.
    start = edges[MEASURED_FROM_WORD]
    word_ends = np.append(edges[1:], edges[-1] + WORD)
    excluded = [(edges[index], word_ends[index]) for index, word in enumerate(words) if word["kind"] == "jump"]
    step_windows = [(edges[index], word_ends[index]) for index, word in enumerate(words) if word["kind"] == "step"]
    boundary_windows = [(edges[index], word_ends[index]) for index, word in enumerate(words)
                        if word["kind"] == "step" and word["part"] == "boundary"]
    errors, slips, clocks = {}, {}, {}
    for signal, wave in CLOCKS:
        clock = pi.rising_crossings(time, waves[wave], level)
        clocks[signal] = clock[clock > start]
        periods = periods_within(clocks[signal], boundary_windows, excluded)
        errors[signal] = pi.worst_signed(periods - PERIOD)
        slips[signal] = slipped_pulses(periods_outside(clocks[signal], excluded))
    change_name, change = largest_period_change(clocks, step_windows, excluded)
    worst_name, worst = worst_period_error({name: errors[name] for name in ("clk_d", "clk_e")})
    complement_name, complement = worst_period_error({name: errors[name] for name in ("clk_db", "clk_eb")})
    for index, word in enumerate(words[:-1]):
        if word["kind"] == "jump":
            print(f"[pi] jump to code {word['code']}: word of {(edges[index + 1] - edges[index]) * 1e12:.1f} ps "
                  f"with {WORD_CYCLES} clk_d edges", flush=True)

    result = {
        "pi_step_period_error_ps": abs(worst) * 1e12,
        "pi_step_worst_clock": worst_name,
        "pi_complement_period_error_ps": abs(complement) * 1e12,
        "pi_complement_worst_clock": complement_name,
        "pi_step_changes": sum(1 for word in words if word["kind"] == "step" and word["part"] == "boundary"),
        "pi_middle_step_changes": sum(1 for word in words if word["kind"] == "step" and word["part"] == "middle"),
        "pi_slipped_pulses": sum(lost + gained for lost, gained in slips.values()),
        "pi_largest_step_period_change_ps": change * 1e12,
        "pi_largest_step_period_change_clock": change_name,
    }
    for signal, _ in CLOCKS:
        result[f"pi_{signal}_period_error_ps"] = errors[signal] * 1e12

    # each half: code arrival at its PI's retiming flops against that PI's captures, and the
    # register inputs against the half's own clock
    for prefix, which, group, register_clock in HALVES:
        nets = [f"{prefix}fold{bit}" for bit in range(4)] + [f"{prefix}code4", f"{prefix}code5"]
        moves = all_crossings(time, waves, nets, level, start)
        fclk = pi.rising_crossings(time, waves[f"{prefix}fclk"], level)
        arrival = after_reference(outside(moves, excluded), data_edges)
        setup, hold = transition_margins(moves, fclk)
        captures = after_reference(outside(fclk[fclk > start], excluded), data_edges)
        inputs = all_crossings(time, waves, [f"{group}{bit}" for bit in range(6)], level, edges[0])
        clock = pi.rising_crossings(time, waves[register_clock], level)
        register_setup, register_hold = transition_margins(inputs, clock[clock > edges[0] - WORD])
        result.update({
            f"pi_{which}_code_arrival_first_ps": float(arrival.min()) * 1e12,
            f"pi_{which}_code_arrival_last_ps": float(arrival.max()) * 1e12,
            f"pi_{which}_capture_first_ps": float(captures.min()) * 1e12,
            f"pi_{which}_capture_last_ps": float(captures.max()) * 1e12,
            f"pi_{which}_code_setup_ps": setup * 1e12,
            f"pi_{which}_code_hold_ps": hold * 1e12,
            f"coderegister_{which}_setup_margin_ps": register_setup * 1e12,
            f"coderegister_{which}_hold_margin_ps": register_hold * 1e12,
        })
    for name in ("code_setup", "code_hold"):
        result[f"pi_{name}_ps"] = min(result[f"pi_data_{name}_ps"], result[f"pi_edge_{name}_ps"])
    result["coderegister_power_uw"] = pi.supply_power(time, waves["supply"], context.vdd, start, edges[-1]) * 1e6
    result["folder"] = folder
    return result


FIGURES = (
    "pi_step_period_error_ps", "pi_complement_period_error_ps", "pi_step_changes", "pi_slipped_pulses",
    "pi_middle_step_changes", "pi_largest_step_period_change_ps",
    "pi_clk_d_period_error_ps", "pi_clk_db_period_error_ps", "pi_clk_e_period_error_ps", "pi_clk_eb_period_error_ps",
    "pi_data_code_arrival_first_ps", "pi_data_code_arrival_last_ps", "pi_data_capture_first_ps",
    "pi_data_capture_last_ps", "pi_data_code_setup_ps", "pi_data_code_hold_ps",
    "pi_edge_code_arrival_first_ps", "pi_edge_code_arrival_last_ps", "pi_edge_capture_first_ps",
    "pi_edge_capture_last_ps", "pi_edge_code_setup_ps", "pi_edge_code_hold_ps", "pi_code_setup_ps", "pi_code_hold_ps",
    "coderegister_data_setup_margin_ps", "coderegister_data_hold_margin_ps", "coderegister_edge_setup_margin_ps",
    "coderegister_edge_hold_margin_ps", "coderegister_power_uw",
)
RESTART_FIGURES = ("pi_restart_words", "pi_stopped_clk_d_edges")


def print_figures(result, restart=True):
    if not result.get("pi_step_changes", 0) > 0:
        raise GlitchError("the glitch run made no code change")
    missing = [name for name in FIGURES if name not in result]
    if restart:
        missing += [name for name in RESTART_FIGURES if name not in result]
    if missing:
        raise GlitchError("the glitch run gave no " + ", ".join(missing))
    for key, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}", flush=True)
    print(f"worst period error on {result['pi_step_worst_clock']}", flush=True)
    print(f"largest step period change on {result['pi_largest_step_period_change_clock']}", flush=True)


# Command line

def crossed_context(context, settings):
    """Copy of a context whose header moves vdd, temp or a parameter, as signoff sim --at does"""
    text = Path(context.header).read_text()
    copied = copy.copy(context)
    copied.params = dict(context.params)
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise GlitchError(f"--at {setting} is not KEY=NUMBER") from None
        if key == "temp":
            text = pi.replace_line(text, r"^\s*\.temp\s+.*$", f".temp {number:g}")
            copied.temp = number
        elif key == "vdd" or key in context.params:
            text = pi.replace_line(text, rf"^\s*\.param\s+{key}\s*=.*$", f".param {key}={number:g}")
            if key == "vdd":
                copied.vdd = number
            else:
                copied.params[key] = number
        else:
            raise GlitchError(f"--at {setting}: no such corner value")
    header = Path(context.workdir) / "header_crossed.spice"
    header.write_text(text)
    copied.header = header
    return copied


def main(argv=None):
    parser = argparse.ArgumentParser(description="PI glitch run through the divider and the code register")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--at", action="append", default=[], help="KEY=VALUE moved from the corner (vdd, temp, "
                                                                     "rscale, cscale, wscale)")
    parser.add_argument("--mismatch", type=int, default=1, choices=(0, 1))
    parser.add_argument("--step", default=TIME_STEP)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    started = time.process_time()
    workdir = args.workdir or spice.ROOT / "build" / "glitch" / args.corner
    context = spice.Context(corner=args.corner, workdir=workdir, cells=list(pi.GLITCH_CELLS))
    if args.at:
        context = crossed_context(context, args.at)
        print(f"[pi] {args.corner} with " + ", ".join(args.at), flush=True)
    try:
        print_figures(run(context, args.mismatch, step=args.step))
    finally:
        usage = os.times()
        print(f"cpu_minutes = {(time.process_time() - started + usage.children_user + usage.children_system) / 60:.2f}",
              flush=True)


if __name__ == "__main__":
    main()
