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
EDGE_OFFSET = 16
# The register clears to code 0 under the logic's reset and takes the first code at its first
# clock edges, at the anchor at the latest. That word settles the PIs on it, and periods are
# measured from the next.
LEAD_WORDS = 1
MEASURED_FROM_WORD = 1
RESET_RELEASE = 0.3e-9
# A jump between boundaries moves the count by 16 and is no step under test
JUMP_EXCLUDED_CYCLES = 6
TAIL = 3 * PERIOD
# The clocks start at 0.5 ns and the divider counts from its first clk_d edges, so the first
# clk_word rising edge after 1.2 ns anchors the word grid. The first run stops after it.
ANCHOR_AFTER = 1.2e-9
ANCHOR_RUN = ANCHOR_AFTER + WORD + 0.3e-9
ANCHOR_TOLERANCE = 50e-12
SAMPLE_BEFORE = 60e-12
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


# Schedule

def step_schedule(boundaries=BOUNDARIES, lead=LEAD_WORDS):
    """Data code of every word, with its kind and its step from the word before

    Each boundary is crossed up and down by one code and by two codes from the
    code below it. Between boundaries the code jumps up to the next one in one
    word, because a longer period is no risk to the divider, and that word is
    left out of the period check.
    """
    if not boundaries:
        raise GlitchError("no boundary to cross")
    lows = [(boundary - 1) % CODES for boundary in boundaries]
    words = [{"code": lows[0], "kind": "lead", "step": 0} for _ in range(lead)]
    current = lows[0]
    for low in lows:
        if low != current:
            words.append({"code": low, "kind": "jump", "step": (low - current) % CODES})
            current = low
        for step in (1, -1, 2, -2):
            current = (current + step) % CODES
            words.append({"code": current, "kind": "step", "step": step})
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


def register_and_pis():
    pid = " ".join(f"pid{bit}" for bit in range(5, -1, -1))
    pie = " ".join(f"pie{bit}" for bit in range(5, -1, -1))
    data = " ".join(f"dcode{bit}" for bit in range(5, -1, -1))
    edge = " ".join(f"ecode{bit}" for bit in range(5, -1, -1))
    lines = [f"Xregister clk_code_d clk_code_e rst_n {pid} {pie}", f"+ {data} {edge} vdd_register vss coderegister",
             "Vdd_register vdd_register 0 {vdd}",
             f"Vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + pi.CODE_EDGE:.6g} {{vdd}})"]
    lines += [f"Cw_{prefix}code{bit} {prefix}code{bit} 0 {{0.15f*cscale*wscale}}"
              for prefix in ("d", "e") for bit in range(6)]
    lines += [f"Cw_{group}{bit} {group}{bit} 0 {{0.15f*cscale*wscale}}" for group in ("pid", "pie") for bit in range(6)]

    # both PIs with their buffers and slicer pins, the real divider on clk_d
    lines += pi.pi_lane("d", "edge") + pi.pi_lane("e", "edge")
    lines.append("Xdiv dclk dclkb clk_2g clk_1g clk_word clk_code_d clk_code_e vdd_pi vss clkdiv")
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


def bench_lines(words, anchor, delays, vdd):
    return launch_sequencer(words, anchor, delays, vdd) + register_and_pis()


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
    times = pi._series("edges", edges, 2)
    if np.any(np.diff(times) <= 0):
        raise GlitchError("edges are not increasing")
    keep = np.ones(times.size - 1, dtype=bool)
    for start, stop in excluded:
        keep &= ~((times[1:] >= start) & (times[1:] < stop))
    return np.diff(times)[keep]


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
    """First clk_word rising edge after ANCHOR_AFTER, from the start of the same bench"""
    words = step_schedule()
    lines = bench_lines(words[:1], ANCHOR_RUN, delays, context.vdd)
    folder, step = stepped_run(context, "pi_glitch_anchor",
                               lambda step: pi.deck(lines, ANCHOR_RUN, ["v(clk_word)"], "anchor.dat", mismatch, step),
                               steps)
    time, wave = pi.waves(folder, "anchor.dat", ["clk_word"])
    edges = word_edges(time, wave["clk_word"], context.vdd / 2, ANCHOR_AFTER)
    if edges.size == 0:
        raise GlitchError(f"clk_word does not rise between {ANCHOR_AFTER * 1e9:.1f} and {ANCHOR_RUN * 1e9:.1f} ns")
    return float(edges[0]), step


def run(context, mismatch=1, step=TIME_STEP, name="pi_glitch"):
    """Period errors of the four slicer clocks while the codes step every word through the register

    The launch delays come from one kit-flop run. The main run takes the step
    at which the anchor run went through, so both start alike and clk_word
    rises where the anchor run found it.
    """
    steps = [step] + [finer for finer in FINER_STEPS if spice_seconds(finer) < spice_seconds(step)]
    delays = launch_run(context, mismatch, steps)
    for tap, (rise, fall) in delays.items():
        print(f"[pi] launch tap {tap}: {rise * 1e12:.1f} ps rising, {fall * 1e12:.1f} ps falling after clk_word falls",
              flush=True)
    anchor, step = anchor_run(context, mismatch, delays, steps)
    words = step_schedule()
    lines = bench_lines(words, anchor, delays, context.vdd)
    # a jump may stretch its word by a period or so beyond its ideal delay
    predicted = predicted_edges(words, anchor)
    stop = predicted[-1] + (WORD_CYCLES // 2 + sum(word["kind"] == "jump" for word in words)) * PERIOD
    names, vectors = probes()
    data_name = "glitch.dat"
    print(f"[pi] {name}: clk_word anchored at {anchor * 1e9:.4f} ns, {len(words)} words, {step} step", flush=True)
    folder, _ = stepped_run(context, name, lambda step: pi.deck(lines, stop, vectors, data_name, mismatch, step),
                            steps[steps.index(step):])
    time, waves = pi.waves(folder, data_name, names)
    result = figures(context, time, waves, words, anchor, folder)
    for tap, (rise, fall) in delays.items():
        result[f"coderegister_launch_{tap}_ps"] = max(rise, fall) * 1e12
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
    start = edges[MEASURED_FROM_WORD]
    excluded = [(edges[index], edges[index] + JUMP_EXCLUDED_CYCLES * PERIOD)
                for index, word in enumerate(words) if word["kind"] == "jump"]
    errors, slips = {}, {}
    for signal, wave in CLOCKS:
        clock = pi.rising_crossings(time, waves[wave], level)
        periods = periods_outside(clock[clock > start], excluded)
        errors[signal] = pi.worst_signed(periods - PERIOD)
        slips[signal] = slipped_pulses(periods)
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
        "pi_step_changes": sum(1 for word in words if word["kind"] == "step"),
        "pi_slipped_pulses": sum(lost + gained for lost, gained in slips.values()),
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
    "pi_clk_d_period_error_ps", "pi_clk_db_period_error_ps", "pi_clk_e_period_error_ps", "pi_clk_eb_period_error_ps",
    "pi_data_code_arrival_first_ps", "pi_data_code_arrival_last_ps", "pi_data_capture_first_ps",
    "pi_data_capture_last_ps", "pi_data_code_setup_ps", "pi_data_code_hold_ps",
    "pi_edge_code_arrival_first_ps", "pi_edge_code_arrival_last_ps", "pi_edge_capture_first_ps",
    "pi_edge_capture_last_ps", "pi_edge_code_setup_ps", "pi_edge_code_hold_ps", "pi_code_setup_ps", "pi_code_hold_ps",
    "coderegister_data_setup_margin_ps", "coderegister_data_hold_margin_ps", "coderegister_edge_setup_margin_ps",
    "coderegister_edge_hold_margin_ps", "coderegister_power_uw",
)


def print_figures(result):
    if not result.get("pi_step_changes", 0) > 0:
        raise GlitchError("the glitch run made no code change")
    missing = [name for name in FIGURES if name not in result]
    if missing:
        raise GlitchError("the glitch run gave no " + ", ".join(missing))
    for key, value in result.items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.6g}", flush=True)
    print(f"worst period error on {result['pi_step_worst_clock']}", flush=True)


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
    print_figures(run(context, args.mismatch, step=args.step))
    usage = os.times()
    print(f"cpu_minutes = {(time.process_time() - started + usage.children_user + usage.children_system) / 60:.2f}",
          flush=True)


if __name__ == "__main__":
    main()
