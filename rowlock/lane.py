"""Lane bench"""

import argparse
import dataclasses
import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from rowlock import demux, glitch, measure, model, pi, spice, tx

LEAF_CELLS = ["rx_term", "bias", "ctle", "slicer", "pi", "clkbuf", "clkdiv", "coderegister", "demux"]
TOP = spice.ROOT / "circuits" / "top" / "rowlock_lane.spice"
LADDER = spice.ROOT / "channel" / "stripline_ladder.spice"
LOAD_PINS = spice.ROOT / "benches" / "flop_pins.sp"
CLOCK_NODES = ("ck0", "ck90", "ck180", "ck270")

UI = 125e-12
BIT_RATE = 1 / UI
CLOCK_FREQUENCY = BIT_RATE / 2
SLICERS = ("d0", "d1", "e0", "e1")
TRIM_CODES = list(range(-8, 8))

# Lane mismatch sample: every device draws delvtrand from the header's seed.
# ngspice keeps the first .option seed it reads, so the deck cannot set its own.
LANE_SEED = 1

# Bench timing. The run starts from a supply ramp rather than an operating
# point, which the latches and dividers make ambiguous.
SUPPLY_RAMP = 200e-12
# Steps of 2.5 ps and more stall during a bench clock edge in the first
# nanosecond (at ff, and at tt with 4 ps), so the step is held to 2 ps. At ff
# the lane also stalled at 2 and at 1.5 ps while the word loads' master node
# floated with nothing on it; the stand-in carries that node's load now, and a
# stalled run is still repeated at 1 ps.
TIME_STEPS = ("2p", "1p")
CLOCK_START = 100e-12
TX_START = 100e-12
# The register takes its codes at the first clk_code edge after the reset. The divider's first
# edge falls inside the reset, so the codes settle about 2 ns into the run at tt, ss and ff, and
# the edge PI can lose a pulse on its jump to code 16, so the trims wait 3 ns.
OFFSET_SETTLE = 3.0e-9
OFFSET_CODES = {"data": 0, "edge": 16}
# Each slicer decides once every 250 ps at its own phase, so a hold of 312.5 ps
# gives every slicer one or two decisions that start at least 50 ps after
# its trim moved
OFFSET_HOLD = 312.5e-12
TRIM_SETTLE = 50e-12
PRBS_BITS = 168
PRBS_SKIP = 3e-9
# The code register clears under the logic's reset, takes pie on the first clk_code_e rising edge
# and pid on the first clk_code_d one, and the PIs move onto them within two clk_d periods, so the
# clocks are timed only from then on
CODE_SETTLE = 4 * UI
RESET_RELEASE = 300e-12
RESET_EDGE = 20e-12
CODE_CLOCKS = ("v(xlane.clk_code_d)", "v(xlane.clk_code_e)")
PI_TABLE_CODES = list(range(0, 64, 4))
WORD_SAMPLE_DELAY = 500e-12

# Slicer behind each bit of dword and eword, oldest first, as the logic and the model read them
WORD_SLICERS = {"dword": model.SLOT_SLICERS[:8], "eword": model.SLOT_SLICERS[8:]}
WORD_CLOCKS = {"d0": "v(xlane.clk_d)", "d1": "v(xlane.clk_db)", "e0": "v(xlane.clk_e)", "e1": "v(xlane.clk_eb)"}
WORD_LAG_EDGES = demux.WORD_LAG_EDGES
# After the sweep, two windows hold each slicer at trim ends that give it its own two-bit
# signature, so every word bit can be traced to its slicer whatever the crossing codes.
# A window holds a whole word of decisions inside a margin of one UI at either end,
# which leaves room for a slot sampled up to a UI away from its datasheet edge.
SIGNATURE_CODES = {"d0": (7, 7), "d1": (7, -8), "e0": (-8, 7), "e1": (-8, -8)}
SIGNATURE_HOLD = 1.375e-9
SIGNATURE_MARGIN = UI
# The offset run goes on until the decisions of the last window have come out in the words:
# five clk_d periods for the oldest pair of a word, clk_1g's own delay and the sample delay
OFFSET_WORD_TAIL = 2.0e-9

# Element letters that a transistor-level leaf may hold
ALLOWED_ELEMENTS = set("NRCX")

# The termination is resistors and capacitors alone
PASSIVE_CELLS = {"rx_term"}


class LaneError(RuntimeError):
    """The lane bench could not form a figure"""


def log(message):
    print(f"[lane] {message}", flush=True)


def subckt_bodies(text):
    """Body lines of every subcircuit in a netlist, by lower-case name"""
    bodies = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            current = line.split()[1].lower()
            bodies[current] = []
        elif lower.startswith(".ends"):
            current = None
        elif current is not None:
            bodies[current].append(line)
    return bodies


def check_transistor_netlist(text, cells=LEAF_CELLS):
    """Fail unless every leaf is a transistor subcircuit with mismatch on each device

    A leaf may instantiate its own repeated cells (a flop, a leg), which are
    held to the same rules. Returns the device count of each leaf, through
    its sub-circuits.
    """
    bodies = subckt_bodies(text)
    counts = {}
    for cell in cells:
        if cell not in bodies:
            raise LaneError(f"cell {cell} is missing from the netlist")
        devices = cell_devices(bodies, cell, cell, ())
        if devices == 0 and cell not in PASSIVE_CELLS:
            raise LaneError(f"cell {cell} holds no transistor")
        counts[cell] = devices
    return counts


def cell_devices(bodies, cell, leaf, within):
    """Transistors of one subcircuit and those it instantiates, each held to the leaf rules"""
    if cell in within:
        raise LaneError(f"cell {leaf}: {cell} instantiates itself")
    devices = 0
    for line in bodies[cell]:
        if line.startswith("+") or line.startswith("."):
            continue
        letter = line[0].upper()
        if letter not in ALLOWED_ELEMENTS:
            raise LaneError(f"cell {leaf} holds a non-transistor element in {cell}: {line}")
        if letter == "N":
            fields = line.lower().split()
            if not any(re.fullmatch(r"[np]mos_(slvt|lvt|rvt)", field) for field in fields):
                raise LaneError(f"cell {leaf}: device without a kit model in {cell}: {line}")
            if "delvtrand" not in line.lower():
                raise LaneError(f"cell {leaf}: device without mismatch in {cell}: {line}")
            devices += 1
        if letter == "X":
            target = [field for field in line.split("$")[0].split() if "=" not in field][-1].lower()
            if target not in bodies:
                raise LaneError(f"cell {leaf} instantiates {target}, which the netlist does not hold")
            devices += cell_devices(bodies, target, leaf, within + (cell,))
    return devices


def first_device(text, cell):
    """Name of the first transistor of a cell, for printing its mismatch draw"""
    for line in subckt_bodies(text)[cell]:
        if line[0].upper() == "N":
            return line.split()[0].lower()
    raise LaneError(f"cell {cell} has no device")


def trim_nodes(slicer):
    return [f"trim_{slicer}_{bit}" for bit in range(3, -1, -1)]


def lane_instance():
    pid = " ".join(f"pid{bit}" for bit in range(5, -1, -1))
    pie = " ".join(f"pie{bit}" for bit in range(5, -1, -1))
    trims = " ".join(" ".join(trim_nodes(slicer)) for slicer in SLICERS)
    dword = " ".join(f"dword{bit}" for bit in range(8))
    eword = " ".join(f"eword{bit}" for bit in range(8))
    return (f"Xlane rxp rxn ck0 ck90 ck180 ck270 {pid} {pie} {trims} cal\n"
            f"+ {dword} {eword} clk_1g clk_word rst_n vdd 0 rowlock_lane\n")


def load_flops():
    """The logic's loads: its clock tree root on clk_word, and the 1:2 stage's capture pins on every word bit

    Each word bit feeds two capture flops, one on each clk_word edge: one with
    its clock pins on clk_word, and the D pin stage of the other, whose master
    is open while clk_word is high.
    """
    lines = pi.clock_root_load("clk_word")

    # The second flop's clock pins sit behind the logic's clock tree, so its
    # master clocks are ideal copies of clk_word that load nothing. Its D pin
    # was once bare gates with drain and source on the rail, which stalled the
    # ff PRBS run on a singular matrix at a stand-in's internal drain node.
    lines.append("Bword_clkn word_clkn 0 V=v(clk_word)")
    lines.append("Bword_clkb word_clkb 0 V=v(vddl)-v(clk_word)")
    for bus in ("dword", "eword"):
        for bit in range(8):
            lines.append(f"Xcapture_{bus}{bit} {bus}{bit} clk_word vddl 0 flop_pins")
            lines.append(f"Xcapture_d_{bus}{bit} {bus}{bit} word_clkn word_clkb vddl 0 flop_d_stage")
    return "\n".join(lines) + "\n"


def trim_schedule(slicer_codes):
    """Code sources for the four trims: fixed codes, or one schedule shared by all"""
    text = ""
    for slicer in SLICERS:
        codes = slicer_codes[slicer]
        if isinstance(codes, int):
            text += tx.code_sources(f"trim_{slicer}_", 4, code=codes)
        else:
            first, schedule = codes
            text += tx.code_sources(f"trim_{slicer}_", 4, code=first, schedule=schedule)
    return text


def bias_point(context):
    """Operating point of the CTLE bias alone

    The bias servo charges its 1 pF at a few uA, so it needs about 100 ns
    from a cold supply. The lane runs start it at its own operating point.
    """
    body = """.param mismatch=0
Vdd vdd 0 {vdd}
Xbias nbias vdd 0 bias
.control
op
print v(nbias)
.endc
"""
    values, folder = spice.run(context, "lane_bias", body)
    match = re.search(r"^v\(nbias\)\s*=\s*(\S+)", (folder / "lane_bias.log").read_text(), re.MULTILINE)
    if not match:
        raise LaneError("the bias operating point gave no nbias")
    nbias = float(match.group(1))
    if not 0.1 < nbias < context.vdd:
        raise LaneError(f"the bias operating point is off: nbias {nbias:.3f} V")
    return nbias


def run_deck(context, name, body, stop=None):
    """Run a lane deck, once more at the finer step when the simulator stalls

    The stalled run keeps its own folder and log. With stop given, the
    simulated time is printed as the run goes.
    """
    def progress(now):
        log(f"{name}: {now * 1e9:.2f} of {stop * 1e9:.2f} ns simulated")

    for index, step in enumerate(TIME_STEPS):
        folder_name = name if index == 0 else f"{name}_{step}"
        try:
            return spice.run(context, folder_name, body.replace("{TIME_STEP}", step),
                             progress=progress if stop else None)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error) or step == TIME_STEPS[-1]:
                raise
            stall = stall_line(run_log(Path(context.workdir) / folder_name))
            log(f"{name}: the simulator stalled at a {step} step ({stall}), running again at {TIME_STEPS[index + 1]}")


def run_log(folder):
    """The log of a run folder, which a repeated run names after its step"""
    return Path(folder) / f"{Path(folder).name}.log"


def stall_line(path):
    """Where the simulator gave up, from its log"""
    text = path.read_text(errors="replace").replace("\r", "\n")
    match = re.search(r"Timestep too small;([^\n]*)", text)
    return match.group(1).strip() if match else "no stall line in the log"


def deck(netlist_text, transmitter_text, cal, trims, pid, pie, stop, probes, data_file, nbias):
    """Lane bench deck body

    The offset run and the PRBS run expand the same instances in the same
    order, so both draw the same mismatch sample.
    """
    save = " ".join(probes)
    device_d0 = first_device(netlist_text, "slicer")
    device_ctle = first_device(netlist_text, "ctle")
    mismatch_probe = (f"print @{device_d0[0]}.xlane.xsd0.{device_d0}[delvtrand] "
                      f"@{device_d0[0]}.xlane.xse1.{device_d0}[delvtrand] "
                      f"@{device_ctle[0]}.xlane.xctle.{device_ctle}[delvtrand]")
    return f"""
.param mismatch=1
.include {TOP}
.include {LADDER}
{LOAD_PINS.read_text()}
* supplies ramp up from zero, the lane alone on vdd, bench loads on vddl
Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})
Vddl vddl 0 PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})

{transmitter_text}
Xchannel txp txn rxp rxn 0 stripline

{tx.quadrature_clocks(t0=CLOCK_START)}
{tx.code_sources("pid", 6, code=pid)}
{tx.code_sources("pie", 6, code=pie)}
{trim_schedule(trims)}
* calibration control
Vcal cal_src 0 {cal}
Rcal cal_src cal 1k

* the logic's reset, released before the divider's first word
Vrst rst_n 0 PWL(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + RESET_EDGE:.6g} {{vdd}})

{lane_instance()}
{load_flops()}
.ic v(xlane.nbias)={nbias:.6g}
.option klu
.save {save}
.control
tran {{TIME_STEP}} {stop:.6g} uic
{mismatch_probe}
wrdata {data_file} {save}
.endc
"""


def check_seed(header_text):
    """The header must set the lane's named seed, because it wins over the deck"""
    seeds = re.findall(r"^\s*\.option\s+seed\s*=\s*(\d+)", header_text, re.MULTILINE | re.IGNORECASE)
    if seeds != [str(LANE_SEED)]:
        raise LaneError(f"the header sets seed {seeds or 'none'}, not the lane's seed {LANE_SEED}")


def read_mismatch(text):
    values = re.findall(r"^@\S+\[delvtrand\]\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 3:
        raise LaneError("the mismatch draws were not printed")
    return [float(value) for value in values]


def sample_decisions(time_axis, clock, decision, vdd):
    """Each rising clock edge and the decision it made, read just before the next edge"""
    edges = measure.crossings(time_axis, clock, vdd / 2, "rise")
    if edges.size < 2:
        raise LaneError("the slicer clock has fewer than two edges")
    picks = np.interp(edges[1:] - 5e-12, time_axis, decision)
    return edges[:-1], picks > vdd / 2


class OffsetRun(NamedTuple):
    crossings: dict
    draws: list
    clock_timing: dict
    levels: dict
    word_codes: dict
    slot_identity_errors: int


def sweep_end_time():
    return OFFSET_SETTLE + len(TRIM_CODES) * OFFSET_HOLD


def signature_windows():
    """Start and end of each signature window, the first at the end of the trim sweep"""
    start = sweep_end_time()
    count = len(next(iter(SIGNATURE_CODES.values())))
    return [(start + index * SIGNATURE_HOLD, start + (index + 1) * SIGNATURE_HOLD) for index in range(count)]


def offset_schedules():
    """Each slicer's trim schedule: the sweep from -8 to +7, then its signature codes"""
    sweep = [(OFFSET_SETTLE + index * OFFSET_HOLD, code) for index, code in enumerate(TRIM_CODES)][1:]
    return {slicer: (TRIM_CODES[0], sweep + [(start, code) for (start, _), code in
                                             zip(signature_windows(), SIGNATURE_CODES[slicer])])
            for slicer in SLICERS}


def offset_run(context, netlist_text, nbias, far_end_v=0.0, name="lane_offset"):
    """Trim code at which each slicer of the lane's own mismatch sample turns to ones

    The far end idles at its common mode, by default with no differential,
    cal closes the gate across the CTLE inputs and holds the half-LSB step
    on, and every slicer steps its code upward from -8, as calibration does.
    The signature windows that follow trace every word bit to its slicer.
    """
    trims = offset_schedules()
    sweep_end = sweep_end_time()
    windows = signature_windows()
    stop = windows[-1][1] + OFFSET_WORD_TAIL
    words = {bus: [f"v({bus}{bit})" for bit in range(8)] for bus in WORD_SLICERS}
    probes = list(WORD_CLOCKS.values()) + [f"v(xlane.{slicer}p)" for slicer in SLICERS]
    probes += ["v(ck0)", "v(clk_word)", "v(clk_1g)", *CODE_CLOCKS] + words["dword"] + words["eword"] + LEVEL_PROBES
    body = deck(netlist_text, tx.quiet(differential=far_end_v), "{vdd}", trims, OFFSET_CODES["data"],
                OFFSET_CODES["edge"], stop, probes, "offset.dat", nbias)
    log(f"offset run: trims stepped -8 to +7 and held at their signature codes, {stop * 1e9:.1f} ns, far end "
        f"{far_end_v * 1e3:+.2f} mV differential")
    values, folder = run_deck(context, name, body, stop)
    draws = read_mismatch(run_log(folder).read_text())
    time_axis, waves = spice.read_wrdata(folder / "offset.dat", probes)
    found, at_pins = {}, {}
    for slicer in SLICERS:
        edges, ones = sample_decisions(time_axis, waves[WORD_CLOCKS[slicer]], waves[f"v(xlane.{slicer}p)"],
                                       context.vdd)
        found[slicer] = crossing_code(edges, ones)
        at_pins[slicer] = held_signature(edges, ones, windows)

    # time both slicer clocks from the ck0 pin under the lane's own loads and mismatch, once the codes are in
    settled = codes_settled(time_axis, [waves[name] for name in CODE_CLOCKS], context.vdd)
    timing_start = max(OFFSET_SETTLE, settled)
    if timing_start > sweep_end - 2 * OFFSET_HOLD:
        raise LaneError(f"the codes settle at {settled * 1e9:.2f} ns, too late in the {sweep_end * 1e9:.2f} ns "
                        f"trim sweep")
    log(f"offset run: codes loaded and settled at {settled * 1e9:.2f} ns, clocks timed from "
        f"{timing_start * 1e9:.2f} ns")

    # read the same decisions through dword and eword in the logic's slot order
    read, slot_times = offset_words(time_axis, waves, words, context.vdd, timing_start)
    through_words = word_crossings(read, slot_times, after=timing_start)
    log("offset run: crossing codes at the slicer pins " + ", ".join(
        f"{slicer} {found[slicer]:+d}" for slicer in SLICERS) + ", through the words " + ", ".join(
        f"{slicer} {through_words[slicer]:+d}" for slicer in SLICERS))

    # trace every word bit to its slicer by the signatures
    traced = slot_slicers(at_pins, slot_signatures(read, slot_times, windows))
    identity_errors = slot_identity_errors(traced)
    log("offset run: signatures at the pins " + ", ".join(
        f"{slicer} {''.join(map(str, at_pins[slicer]))}" for slicer in SLICERS) + "; word bits traced to "
        + "; ".join(f"{bus} {' '.join(name or '-' for name in traced[bus])}" for bus in WORD_SLICERS)
        + f"; {identity_errors} differ from the datasheet")
    clock_timing = {"ck0_s": float(measure.crossings(time_axis, waves["v(ck0)"], context.vdd / 2, "rise")[0])}
    for which, clock in (("data", "v(xlane.clk_d)"), ("edge", "v(xlane.clk_e)")):
        clock_timing[which] = measure.edge_lag(time_axis, waves["v(ck0)"], waves[clock], context.vdd / 2,
                                               2 * UI, timing_start)

    # skew of each clkb from half a period after its clk
    clock_timing["pair_skew"] = {
        which: pi.pair_skew(time_axis, waves[clock], waves[complement], context.vdd / 2, timing_start)
        for which, clock, complement in (("data", "v(xlane.clk_d)", "v(xlane.clk_db)"),
                                         ("edge", "v(xlane.clk_e)", "v(xlane.clk_eb)"))}
    return OffsetRun(found, draws, clock_timing, sweep_levels(time_axis, waves, sweep_end), through_words,
                     identity_errors)


def offset_words(time_axis, waves, words, vdd, start):
    """Bits of dword and eword at the word clock, and the clock edge that sampled each

    Decisions taken before start are given no edge. Until both PIs run on their
    codes the edge slots cannot be told apart from the data slots, so start is
    the later of the trim sweep's start and the codes' settling.
    """
    word_edges = measure.crossings(time_axis, waves["v(clk_1g)"], vdd / 2, "rise")
    word_edges = word_edges[(word_edges > start) & (word_edges + WORD_SAMPLE_DELAY <= time_axis[-1])]
    clocks = {slicer: measure.crossings(time_axis, waves[WORD_CLOCKS[slicer]], vdd / 2, "rise") for slicer in SLICERS}
    edges = slot_edges(word_edges, clocks, start=start)
    read = {bus: demux.read_words(time_axis, [waves[name] for name in words[bus]], word_edges + WORD_SAMPLE_DELAY, vdd)
            for bus in WORD_SLICERS}
    return read, edges


def held_signature(times, bits, windows, margin=SIGNATURE_MARGIN):
    """Bit held through each window, None where the window holds no decision or mixed ones

    Decisions within TRIM_SETTLE and margin of a window's start, or within
    margin of its end, are not read.
    """
    times, bits = np.asarray(times, dtype=float), np.asarray(bits)
    if times.shape != bits.shape or times.ndim != 1:
        raise LaneError("a signature needs one decision for each sampling edge")
    held = []
    for start, stop in windows:
        inside = (times >= start + TRIM_SETTLE + margin) & (times <= stop - margin)
        values = set(int(bit) for bit in bits[inside])
        if not values <= {0, 1}:
            raise LaneError(f"undecided bits {sorted(values)} in a signature window")
        held.append(values.pop() if len(values) == 1 else None)
    return tuple(held)


def slot_signatures(words, edges, windows, margin=SIGNATURE_MARGIN):
    """Signature of every place of dword and eword, from the words whose slot there was sampled in each window"""
    signatures = {}
    for bus in WORD_SLICERS:
        bits, moments = bus_rows(words, edges, bus)
        signatures[bus] = []
        for place in range(8):
            placed = ~np.isnan(moments[:, place])
            signatures[bus].append(held_signature(moments[placed, place], bits[placed, place], windows, margin))
    return signatures


def slot_slicers(pin_signatures, word_signatures):
    """Slicer whose pin signature each word place carries, None where it matches no slicer"""
    if set(pin_signatures) != set(SLICERS):
        raise LaneError(f"signatures of {', '.join(SLICERS)} are needed at the pins")
    for slicer, signature in pin_signatures.items():
        if None in signature:
            raise LaneError(f"{slicer} did not hold one decision through every signature window")
        if signature != tuple(int(code >= 0) for code in SIGNATURE_CODES[slicer]):
            raise LaneError(f"{slicer} gave the signature {signature} at its pins, not that of its trim codes "
                            f"{SIGNATURE_CODES[slicer]}")
    owner = {signature: slicer for slicer, signature in pin_signatures.items()}
    return {bus: [None if None in signature else owner.get(signature) for signature in places]
            for bus, places in word_signatures.items()}


def slot_identity_errors(traced, slicers=WORD_SLICERS):
    """Word bits that carry another slicer than the datasheet's, or none"""
    if set(traced) != set(slicers) or any(len(traced[bus]) != len(slicers[bus]) for bus in slicers):
        raise LaneError(f"every place of {' and '.join(slicers)} must be traced")
    return sum(int(found != named) for bus in slicers for found, named in zip(traced[bus], slicers[bus]))


# Far end, pads and CTLE output, read as differentials
LEVEL_PROBES = ["v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(xlane.ctp)", "v(xlane.ctn)"]
LEVEL_NODES = {"far_end": ("v(txp)", "v(txn)"), "pads": ("v(rxp)", "v(rxn)"), "ctle_out": ("v(xlane.ctp)", "v(xlane.ctn)")}


def sweep_levels(time_axis, waves, stop):
    """Mean differential of the far-end pins, the pads and the CTLE output over the trim sweep

    The mean over the sweep takes in the slicers' kickback alike in every
    run, so it cancels in a difference between runs.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    inside = (time_axis >= OFFSET_SETTLE) & (time_axis <= stop)
    if np.count_nonzero(inside) < 2:
        raise LaneError("the offset run holds no samples over its trim sweep")
    levels = {}
    for name, (positive, negative) in LEVEL_NODES.items():
        if positive not in waves or negative not in waves:
            raise LaneError(f"the offset run saved no {positive} and {negative}")
        difference = np.asarray(waves[positive], dtype=float) - np.asarray(waves[negative], dtype=float)
        span = time_axis[inside]
        value = np.trapezoid(difference[inside], span) / (span[-1] - span[0])
        if not math.isfinite(value):
            raise LaneError(f"the {name} differential is not finite")
        levels[name] = float(value)
    return levels


def word_capture_margins(time_axis, waves, vdd, start):
    """Least setup and hold of the word bits against both clk_word edges, at the clk_word pin

    The 1:2 stage takes dword and eword on both edges of clk_word, the clock
    tree's insertion delay later.
    """
    level = vdd / 2
    edges = measure.crossings(time_axis, waves["v(clk_word)"], level, "both")
    moves = [measure.crossings(time_axis, waves[f"v({bus}{bit})"], level, "both")
             for bus in WORD_SLICERS for bit in range(8)]
    moves = np.sort(np.concatenate(moves))
    return glitch.transition_margins(moves[moves > start], edges[edges > start])


def codes_settled(time_axis, clocks, vdd):
    """Instant by which the PIs run on the codes that both halves of the register took at their first rising edges

    An edge while the logic's reset still clears the register loads nothing. At
    ss with doubled wire loads the divider gave its register clocks a start-up
    edge there, 1.5 ns ahead of the first one that loads.
    """
    firsts = []
    for clock in clocks:
        edges = measure.crossings(time_axis, clock, vdd / 2, "rise")
        edges = edges[edges > RESET_RELEASE + RESET_EDGE]
        if edges.size == 0:
            raise LaneError("a code register clock never rises, so the register never takes its codes")
        firsts.append(float(edges[0]))
    if not firsts:
        raise LaneError("no code register clock to time the codes from")
    return max(firsts) + CODE_SETTLE


def crossing_code(edge_times, ones, after=None):
    """First code, stepping upward, whose settled decisions are all ones

    A slicer that never turns to ones up to +7 gives 8, one code past the range.
    Codes whose settled decisions start before after are not read.
    """
    for index, code in enumerate(TRIM_CODES):
        start = OFFSET_SETTLE + index * OFFSET_HOLD
        stop = OFFSET_SETTLE + (index + 1) * OFFSET_HOLD
        if after is not None and start + TRIM_SETTLE < after:
            continue
        # skip decisions taken while the trim moves
        window = (edge_times > start + TRIM_SETTLE) & (edge_times <= stop)
        if not np.any(window):
            raise LaneError(f"no decisions at trim code {code}")
        if np.all(ones[window]):
            return code
    return TRIM_CODES[-1] + 1


def slot_edges(word_edges, clocks, lag=WORD_LAG_EDGES, slicers=WORD_SLICERS, start=None):
    """Clock edge that sampled each slot of each word, for dword and eword

    word_edges are the clk_1g rising edges that put the words out, and clocks
    the rising edges of clk_d, clk_db, clk_e and clk_eb by slicer. A word's
    newest d0 slot was sampled lag clk_d edges before its clk_1g edge, every
    other data slot one UI a place before or after it on its own slicer's
    clock, and each edge slot by the first edge of its slicer's clock after
    the data slot of the same place. Slots sampled before start are given
    as NaN.
    """
    data, edge = slicers["dword"], slicers["eword"]
    if len(data) != 8 or len(edge) != 8 or sorted(set(data) | set(edge)) != sorted(SLICERS):
        raise LaneError(f"the word slots must name the four slicers, got {data} and {edge}")
    if any(name[0] != "e" or name[1] != partner[1] for name, partner in zip(edge, data)):
        raise LaneError("each edge slot must follow a data slot of the same pair")
    edges = {}
    for slicer in SLICERS:
        values = np.asarray(clocks.get(slicer, []), dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise LaneError(f"the rising edges of {slicer}'s clock must be two or more rising times")
        edges[slicer] = values
    newest = max(index for index, name in enumerate(data) if name == "d0")
    data_times, edge_times = [], []
    for word in np.asarray(word_edges, dtype=float):
        last = int(np.searchsorted(edges["d0"], word, side="right")) - 1 - lag
        if last < 0 or last >= edges["d0"].size:
            raise LaneError(f"no clk_d edge {lag} edges before the word at {word * 1e9:.3f} ns")
        row, following = [], []
        for place, (name, partner) in enumerate(zip(data, edge)):
            target = edges["d0"][last] + (model.SLOT_UI[place] - model.SLOT_UI[newest]) * UI
            if start is not None and target < start - 2 * UI:
                row.append(np.nan)
                following.append(np.nan)
                continue
            nearest = edges[name][np.argmin(np.abs(edges[name] - target))]
            if abs(nearest - target) > UI / 2:
                raise LaneError(f"no {name} edge near {target * 1e9:.3f} ns for slot {place}")
            after = edges[partner][edges[partner] > nearest]
            if after.size == 0 or after[0] >= nearest + 2 * UI:
                raise LaneError(f"no {partner} edge within a period after the {name} edge at {nearest * 1e9:.3f} ns")
            early = start is not None and nearest < start
            row.append(np.nan if early else nearest)
            following.append(np.nan if start is not None and after[0] < start else after[0])
        data_times.append(row)
        edge_times.append(following)
    return {"dword": np.array(data_times), "eword": np.array(edge_times)}


def bus_rows(words, edges, bus):
    """Bits and sampling edges of one bus, one row of eight a word"""
    bits, moments = np.asarray(words[bus]), np.asarray(edges[bus], dtype=float)
    if bits.shape != moments.shape or bits.ndim != 2 or bits.shape[1] != 8:
        raise LaneError(f"{bus} needs one row of 8 bits and 8 edges a word")
    return bits, moments


def word_crossings(words, edges, slicers=WORD_SLICERS, after=None):
    """Crossing code of each slicer from its decisions read through the words

    words and edges hold, for dword and eword, one row of eight bits and of
    eight sampling edges a word. Codes whose settled decisions start before after are not read.
    """
    found = {}
    for slicer in SLICERS:
        times, ones = [], []
        for bus in ("dword", "eword"):
            bits, moments = bus_rows(words, edges, bus)
            if not np.all(np.isin(bits[~np.isnan(moments)], (0, 1))):
                raise LaneError(f"{bus} holds undecided bits")
            for place, name in enumerate(slicers[bus]):
                if name == slicer:
                    times.append(moments[:, place])
                    ones.append(bits[:, place] == 1)
        times, ones = np.concatenate(times), np.concatenate(ones)
        placed = ~np.isnan(times)
        times, ones = times[placed], ones[placed]
        order = np.argsort(times)
        found[slicer] = crossing_code(times[order], ones[order], after)
    return found


def slot_errors(pin_codes, word_codes):
    """Slicers whose crossing code read through the words differs from the one at their pins"""
    if set(pin_codes) != set(SLICERS) or set(word_codes) != set(SLICERS):
        raise LaneError(f"crossing codes of {', '.join(SLICERS)} are needed on both sides")
    return sum(int(pin_codes[slicer] != word_codes[slicer]) for slicer in SLICERS)


def offsets_from_crossings(crossings, lsb):
    """Input-referred offsets that put each slicer's crossing where the lane found it

    With the half step on, a slicer that turns to ones at code c has its
    offset between -(c + 1/2) and -(c - 1/2) LSB, and the middle, -c LSB, is
    given to the model. Codes -8 and 8 stand for offsets at or beyond the ends.
    """
    if not lsb > 0:
        raise LaneError(f"trim LSB {lsb} is not positive")
    offsets = {}
    for slicer in SLICERS:
        code = crossings[slicer]
        if not TRIM_CODES[0] <= code <= TRIM_CODES[-1] + 1:
            raise LaneError(f"crossing code {code} of {slicer} lies outside -8 to 8")
        offsets[slicer] = -code * lsb
    return offsets


PHASE_STEPS = 1 << 16
CODE_STEPS = 1 << 10
PI_CODES = 64
TRACKING_WORDS = 64


def tracking_code(phases):
    """Mean data code of the last tracking words, taken on the unwrapped accumulator

    A mean of wrapped codes that straddle 63 and 0 lands half a UI away, so
    the 6.10 accumulator is unwrapped first, each word's code is its integer
    part, and only the rounded mean is wrapped.
    """
    values = np.asarray(phases, dtype=float)
    if values.size < TRACKING_WORDS:
        raise LaneError(f"{values.size} tracking words, fewer than the {TRACKING_WORDS} the code is taken over")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values >= PHASE_STEPS):
        raise LaneError("the phase accumulator holds values outside 0 to 65535")
    if np.any(values != np.round(values)):
        raise LaneError("the phase accumulator holds fractions")
    unwrapped = np.unwrap(values[-TRACKING_WORDS:], period=PHASE_STEPS)
    codes = np.floor(unwrapped / CODE_STEPS)
    return int(np.round(np.mean(codes))) % PI_CODES


def prbs_run(context, netlist_text, trims, pid, pie, bits, nbias):
    """PRBS7 through channel and lane with fixed trims and PI codes"""
    stop = TX_START + len(bits) * UI
    dword = [f"v(dword{bit})" for bit in range(8)]
    eword = [f"v(eword{bit})" for bit in range(8)]
    clocks = [f"v({node}_src)" for node in CLOCK_NODES] + [f"i(v{node})" for node in CLOCK_NODES]
    probes = ["v(xlane.ctp)", "v(xlane.ctn)", "v(xlane.clk_d)", "v(clk_1g)", "v(clk_word)", *CODE_CLOCKS, "i(vdd)"]
    probes += clocks + dword + eword
    body = deck(netlist_text, tx.transmitter(bits, t0=TX_START), 0, trims, pid, pie, stop, probes, "prbs.dat",
                nbias)
    log(f"PRBS run: {len(bits)} bits, pid {pid}, pie {pie}, {stop * 1e9:.1f} ns")
    values, folder = run_deck(context, "lane_prbs", body, stop)
    draws = read_mismatch(run_log(folder).read_text())
    time_axis, waves = spice.read_wrdata(folder / "prbs.dat", probes)
    settled = codes_settled(time_axis, [waves[name] for name in CODE_CLOCKS], context.vdd)
    if settled > PRBS_SKIP:
        raise LaneError(f"the codes settle at {settled * 1e9:.2f} ns, after the {PRBS_SKIP * 1e9:.1f} ns "
                        f"at which the words are compared")
    log(f"PRBS run: codes loaded and settled at {settled * 1e9:.2f} ns, words compared from {PRBS_SKIP * 1e9:.1f} ns")
    return time_axis, waves, draws, folder


def lane_figures(context, time_axis, waves, bits):
    """Errors, bits, eye, energy and edge checks of the PRBS run"""
    vdd = context.vdd
    pattern = tx.prbs7(127)
    dword = [waves[f"v(dword{bit})"] for bit in range(8)]
    eword = [waves[f"v(eword{bit})"] for bit in range(8)]
    clock = waves["v(clk_1g)"]
    data_words = measure.sample_bus(time_axis, dword, clock, vdd, "rise", WORD_SAMPLE_DELAY, settle=PRBS_SKIP)
    edge_words = measure.sample_bus(time_axis, eword, clock, vdd, "rise", WORD_SAMPLE_DELAY, settle=PRBS_SKIP)
    data_bits = measure.words_to_bits(data_words, 8)
    edge_bits = measure.words_to_bits(edge_words, 8)
    errors, compared, rotation = measure.prbs_compare(data_bits, pattern)
    edge_errors, edge_checked = measure.edge_word_errors(data_bits, edge_bits)

    diff = waves["v(xlane.ctp)"] - waves["v(xlane.ctn)"]
    delay = model.align_delay(time_axis, diff, bits, TX_START)
    eye = measure.eye(time_axis, diff, UI, bits=bits, delay=TX_START + delay, t_start=PRBS_SKIP)
    energy = measure.energy_per_bit(time_axis, waves["i(vdd)"], vdd, BIT_RATE, PRBS_SKIP, time_axis[-1])

    # take the clock drive at the sources, because a capacitive pin returns over a cycle what it takes
    periods = np.floor((time_axis[-1] - PRBS_SKIP) * CLOCK_FREQUENCY)
    clock_energy = measure.delivered_energy_per_bit(
        time_axis, [waves[f"v({node}_src)"] for node in CLOCK_NODES], [waves[f"i(v{node})"] for node in CLOCK_NODES],
        BIT_RATE, PRBS_SKIP, PRBS_SKIP + periods / CLOCK_FREQUENCY)
    return {
        "errors": errors, "bits": compared, "rotation": rotation,
        "edge_word_errors": edge_errors, "edge_bits_checked": edge_checked,
        "eye": eye, "delay": delay, "energy": energy, "clock_energy": clock_energy,
    }


def model_runs(context):
    """Block runs at this corner for the model that the RTL trains on

    The PI table is taken at nominal devices on every fourth code, so the
    model knows of the lane's own mismatch sample only the four slicer
    offsets and the two clock delays that the offset run gives it.
    """
    from rowlock import ctle as ctle_block
    from rowlock import slicer as slicer_block

    with ThreadPoolExecutor(max_workers=2) as pool:
        ctle_job = pool.submit(ctle_block.Ctle.from_bench, context)
        noise_job = pool.submit(spice.run_file, context, ctle_block.NOISE_BENCH, expect=["noise_out_uv_rms"])
        pi_job = pool.submit(pi.delay_table, context, "data", 0, pi.HOLD_CYCLES, PI_TABLE_CODES)
        trim_job = pool.submit(slicer_block.trim_lsb, context)
        sampling = slicer_block.sampling_delay(context)
        slicer_noise = slicer_block.noise(context)
        fitted, ctle_values, _ = ctle_job.result()
        ctle_noise = noise_job.result()[0]["noise_out_uv_rms"] * 1e-6
        table = pi_job.result()
        trim = trim_job.result()["trim_lsb_mv"] * 1e-3
    delays = model.interpolate_table(PI_TABLE_CODES, np.asarray(table["delay_ps"], dtype=float) * 1e-12)
    runs = {
        "ctle": fitted, "ctle_values": ctle_values, "ctle_noise_v_rms": ctle_noise,
        "pi_table_s": delays,
        "sampling_delay_s": sampling["sampling_delay_ps"] * 1e-12, "aperture_s": sampling["aperture_ps"] * 1e-12,
        "trim_lsb_v": trim, "slicer_noise_v_rms": slicer_noise["slicer_noise_mv"] * 1e-3,
    }
    log(f"CTLE fit {fitted!r}, output noise {ctle_noise * 1e3:.3f} mV rms; PI code 0 at "
        f"{delays[0] * 1e12:.1f} ps after the ck0 pin; "
        f"slicer samples {runs['sampling_delay_s'] * 1e12:.1f} ps after its clock pin, trim LSB "
        f"{trim * 1e3:.2f} mV, noise {slicer_noise['slicer_noise_mv']:.2f} mV rms (estimate)")
    return runs


def anchored_table(table, code, lag):
    """PI table moved so that one code's delay equals a lag measured in the lane

    The lag is known modulo one clock period, so the table moves by the
    smallest shift that brings that code onto it.
    """
    table = np.asarray(table, dtype=float)
    if table.size != PI_CODES or not np.all(np.isfinite(table)):
        raise LaneError("the PI table must hold 64 finite delays")
    period = 2 * UI
    shift = np.mod(lag - table[code] + period / 2, period) - period / 2
    return table + shift


def lane_parameters(context, runs, offsets, clock_timing):
    """Model parameters of this corner, with the lane's own slicer offsets and clock timing

    The PI block bench loads its buffer with stand-ins for the slicer clock
    pins alone, and its devices are nominal, so its table is moved onto the
    clock delays that the offset run measured at codes 0 and 16 under the
    lane's whole load (slicers, divider and demultiplexer retiming flops).
    """
    fitted = runs["ctle"]
    data_table = anchored_table(runs["pi_table_s"], OFFSET_CODES["data"], clock_timing["data"])
    edge_table = anchored_table(runs["pi_table_s"], OFFSET_CODES["edge"], clock_timing["edge"])
    log(f"PI tables moved onto the lane's clocks: data {(data_table[0] - runs['pi_table_s'][0]) * 1e12:+.2f} ps, "
        f"edge {(edge_table[0] - runs['pi_table_s'][0]) * 1e12:+.2f} ps")
    skew = clock_timing["pair_skew"]
    log(f"clkb skew from half a period after clk: data {skew['data'] * 1e12:+.2f} ps, "
        f"edge {skew['edge'] * 1e12:+.2f} ps")
    return model.LaneParameters(
        corner=context.corner,
        ctle_gain=fitted.gain, ctle_zeros_hz=list(fitted.zeros), ctle_poles_hz=list(fitted.poles),
        ctle_input_cap_f=runs["ctle_values"]["input_cap_ff"] * 1e-15,
        ctle_noise_v_rms=runs["ctle_noise_v_rms"],
        rscale=context.params["rscale"], cscale=context.params["cscale"],
        trim_lsb_v=runs["trim_lsb_v"], offsets_v=dict(offsets),
        slicer_noise_v_rms=runs["slicer_noise_v_rms"], aperture_s=runs["aperture_s"],
        sampling_delay_s=runs["sampling_delay_s"],
        pi_data_table_s=[float(value) for value in data_table],
        pi_edge_table_s=[float(value) for value in edge_table],
        clock_pair_skew_s={which: float(value) for which, value in clock_timing["pair_skew"].items()},
        clock_start_s=clock_timing["ck0_s"], launch_s=TX_START)


def slicer_instants(parameters, pid, pie):
    """Sampling instant of each slicer from its PI table and the sampling delay

    d1 and e1 add their pair's clkb skew to the UI after d0 and e0.
    """
    data = parameters.clock_start_s + parameters.pi_data_table_s[pid] + parameters.sampling_delay_s
    edge = parameters.clock_start_s + parameters.pi_edge_table_s[pie] + parameters.sampling_delay_s
    skew = parameters.clock_pair_skew_s
    return {"d0": data, "d1": data + UI + skew["data"], "e0": edge, "e1": edge + UI + skew["edge"]}


def slicer_offsets(parameters, pid, pie, centre):
    """Signed distance of each slicer's sampling instant from its target, in UI (model.signed_phase)

    d0 and d1 are taken from the eye centre and e0 and e1 from the crossing
    centre half a UI after it. Each instant comes from its PI table and the
    sampling delay, and d1 and e1 add their pair's clkb skew to the UI after
    d0 and e0.
    """
    if not isinstance(parameters, model.LaneParameters):
        raise LaneError("the slicer offsets need LaneParameters")
    pid, pie = model.check_code("pid", pid), model.check_code("pie", pie)
    instants = slicer_instants(parameters, pid, pie)
    try:
        return {slicer: model.signed_phase(instants[slicer], centre + (UI / 2 if slicer[0] == "e" else 0.0))
                for slicer in SLICERS}
    except (model.ModelError, TypeError) as error:
        raise LaneError(f"no slicer offsets from an eye centre of {centre!r}: {error}") from None


def worst_data_offset(offsets):
    """Distance of the worse data slicer from the eye centre, in UI"""
    if not isinstance(offsets, dict) or not {"d0", "d1"} <= offsets.keys():
        raise LaneError(f"the offsets of d0 and d1 are needed, got {offsets!r}")
    values = [offsets[slicer] for slicer in ("d0", "d1")]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise LaneError(f"the offsets of d0 and d1 must be finite, got {values}")
    return max(abs(value) for value in values)


TIMEOUT_FLAGS = ("cal_timeout", "data_timeout", "lock_timeout")


def accept_training(result):
    """Trims and PI codes of an RTL run that ended in tracking with no time-out

    A failed calibration leaves trims at the sweep's end and the PI at its
    reset code, and such codes can still carry a short PRBS, so any other
    ending stops the lane.
    """
    flags = result["flags"]
    log(f"RTL ended in {result['state']} after {result['words']} words, flags "
        + ", ".join(f"{name} {int(value)}" for name, value in flags.items()))
    log("RTL trims: " + ", ".join(f"{slicer} {result['trims'][slicer]:+d}" for slicer in SLICERS)
        + f"; last codes pid {result['pid']}, pie {result['pie']}")
    raised = [name for name in TIMEOUT_FLAGS if flags.get(name)]
    missing = [name for name in TIMEOUT_FLAGS if name not in flags]
    if missing:
        raise LaneError(f"the RTL run reports no {', '.join(missing)} flag")
    if raised or result["state"] != "track":
        raise LaneError(f"the RTL did not end in tracking: state {result['state']}, "
                        f"time-outs {', '.join(raised) or 'none'}")
    pid = tracking_code(result["phases"])
    return dict(result["trims"]), pid, (pid + 16) % PI_CODES


def train(parameters, folder):
    """Run the RTL on the model of these parameters and take its codes"""
    from rowlock import rtl

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lane_parameters.json"
    parameters.to_json(path)
    log(f"RTL training on the model in Icarus, parameters in {path}")
    result = rtl.train(path, folder / "rtl", seed=LANE_SEED, ppm=0.0, log=log)
    trims, pid, pie = accept_training(result)
    log(f"mean data code of the last {TRACKING_WORDS} tracking words {pid}, edge code {pie}")
    return trims, pid, pie


def run_lane(context, netlist_text, started):
    bits = tx.prbs7(PRBS_BITS)

    # measure the slicer offsets of the lane's own mismatch sample beside the model's block runs
    nbias = bias_point(context)
    log(f"bias operating point: nbias {nbias:.4f} V")
    log("block runs for the model: CTLE AC and noise, PI table, slicer sampling delay, trim LSB and noise")
    with ThreadPoolExecutor(max_workers=1) as pool:
        offset_job = pool.submit(offset_run, context, netlist_text, nbias)
        runs = model_runs(context)
        offset = offset_job.result()
    crossings, offset_draws, clock_timing = offset.crossings, offset.draws, offset.clock_timing
    word_slot_errors = slot_errors(crossings, offset.word_codes)
    offsets = offsets_from_crossings(crossings, runs["trim_lsb_v"])
    log("slicer offsets of the lane: " + ", ".join(
        f"{slicer} {offsets[slicer] * 1e3:+.1f} mV (turns at code {crossings[slicer]:+d})" for slicer in SLICERS))

    # let the RTL find trims and PI codes on the model
    parameters = lane_parameters(context, runs, offsets, clock_timing)
    trims, pid, pie = train(parameters, Path(context.workdir) / "training")
    link = model.Link(ctle=runs["ctle"], receiver=model.Receiver(
        ctle_input=parameters.ctle_input_cap_f, rscale=parameters.rscale, cscale=parameters.cscale))
    duration = TX_START + len(bits) * UI
    model_axis, model_diff = link.slicer_input(bits, TX_START, duration)
    model_delay = model.align_delay(model_axis, model_diff, bits, TX_START)
    model_eye = measure.eye(model_axis, model_diff, UI, bits=bits, delay=TX_START + model_delay, t_start=PRBS_SKIP)
    table = np.asarray(parameters.pi_data_table_s)
    clock_start = parameters.clock_start_s
    sampling_delay = parameters.sampling_delay_s
    log(f"model: eye width {model_eye.width:.3f} UI, centre {model_eye.centre * 1e12:.1f} ps; the RTL's code {pid} "
        f"samples {model.phase_distance(clock_start + table[pid] + sampling_delay, model_eye.centre):.3f} UI "
        f"from that centre")

    # carry PRBS7 through channel and lane
    time_axis, waves, prbs_draws, folder = prbs_run(context, netlist_text, trims, pid, pie, bits, nbias)
    if not np.allclose(offset_draws, prbs_draws, rtol=0, atol=1e-9):
        raise LaneError(f"the two runs drew different mismatch: {offset_draws} against {prbs_draws}")
    log("mismatch draws equal in both runs: " + ", ".join(f"{value * 1e3:+.3f} mV" for value in prbs_draws))
    figures = lane_figures(context, time_axis, waves, bits)
    eye = figures["eye"]
    capture_setup, capture_hold = word_capture_margins(time_axis, waves, context.vdd, PRBS_SKIP)

    # compare the model with the transistors
    offsets = slicer_offsets(parameters, pid, pie, eye.centre)
    offset_ui = worst_data_offset(offsets)
    log("model sampling instants from the transistor eye, positive late: " + ", ".join(
        f"{slicer} {offsets[slicer]:+.4f} UI" for slicer in SLICERS) + " (e0 and e1 from the crossing centre)")
    if eye.width <= 0:
        raise LaneError("the transistor eye is closed, so the model cannot be compared on width")
    width_error = abs(model_eye.width - eye.width) / eye.width * 100

    cpu = time.process_time() - started + child_cpu()
    simulated_bits = (signature_windows()[-1][1] + OFFSET_WORD_TAIL) / UI + len(bits)
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"energy_pj_per_bit = {figures['energy'] * 1e12:.4f}")
    print(f"clock_input_pj_per_bit = {figures['clock_energy'] * 1e12:.6f}")
    print(f"edge_word_errors = {figures['edge_word_errors']}")
    print(f"edge_bits_checked = {figures['edge_bits_checked']}")
    print(f"offset_word_slot_errors = {word_slot_errors}")
    print(f"offset_slot_identity_errors = {offset.slot_identity_errors}")
    print(f"word_capture_setup_ps = {capture_setup * 1e12:.2f}")
    print(f"word_capture_hold_ps = {capture_hold * 1e12:.2f}")
    print(f"model_eye_width_ui = {model_eye.width:.4f}")
    print(f"model_eye_width_error_pct = {width_error:.2f}")
    print(f"model_sampling_offset_ui = {offset_ui:.4f}")
    for slicer in SLICERS:
        print(f"model_offset_{slicer}_ui = {offsets[slicer]:.4f}")
    print(f"pi_data_code = {pid}")
    print(f"pi_edge_code = {pie}")
    for slicer, code in trims.items():
        print(f"trim_{slicer} = {code}")
    print(f"simulated_bits = {simulated_bits:.0f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"cpu_seconds_per_bit = {cpu / simulated_bits:.3f}")
    instants = {slicer: value for slicer, value in slicer_instants(parameters, pid, pie).items() if slicer[0] == "d"}
    write_eye_plot(eye, instants, context.workdir / f"lane_eye_{context.corner}.png", context.corner)
    return 0


def far_end_offsets(context, netlist_text, far_end_v, blocks_log, started):
    """Offset runs with the far end quiet and with a DC differential, and the far-end limit

    Both runs expand the same instances in the same order, so they share the
    lane's mismatch sample and differ in the far end alone. The trim LSB and
    the worst residual come from a blocks bench log of the same corner.
    """
    from rowlock import offsets as far

    figures = far.log_figures(Path(blocks_log).read_text())
    lsb_mv = far.log_figure(figures, "slicer_trim_lsb_mv")
    residual_mv = far.log_figure(figures, "slicer_residual_mv")
    log(f"blocks log {blocks_log}: trim LSB {lsb_mv:.3f} mV, worst residual {residual_mv:.3f} mV")
    nbias = bias_point(context)
    log(f"bias operating point: nbias {nbias:.4f} V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet_job = pool.submit(offset_run, context, netlist_text, nbias, 0.0, "lane_offset_quiet")
        driven_job = pool.submit(offset_run, context, netlist_text, nbias, far_end_v,
                                 f"lane_offset_{far_end_v * 1e3:g}mv")
        quiet, driven_run = quiet_job.result(), driven_job.result()
    quiet_codes, quiet_draws, quiet_levels = quiet.crossings, quiet.draws, quiet.levels
    driven_codes, driven_draws, driven_levels = driven_run.crossings, driven_run.draws, driven_run.levels
    if not np.allclose(quiet_draws, driven_draws, rtol=0, atol=1e-9):
        raise LaneError(f"the two runs drew different mismatch: {quiet_draws} against {driven_draws}")

    # offsets of each slicer in both runs
    quiet = {slicer: value * 1e3 for slicer, value in offsets_from_crossings(quiet_codes, lsb_mv * 1e-3).items()}
    driven = {slicer: value * 1e3 for slicer, value in offsets_from_crossings(driven_codes, lsb_mv * 1e-3).items()}
    for slicer in SLICERS:
        log(f"{slicer}: turns at code {quiet_codes[slicer]:+d} quiet and {driven_codes[slicer]:+d} driven")
    far_end_mv = far_end_v * 1e3
    code_shares = far.far_end_shares(quiet, driven, far_end_mv)

    # measured differentials, each against the far end's launched level
    moved = {name: (driven_levels[name] - quiet_levels[name]) * 1e3 for name in LEVEL_NODES}
    shares = {name: value / far_end_mv for name, value in moved.items()}
    bound = lsb_mv / abs(far_end_mv)

    # settled shares from the operating point, which the transient runs approach from below
    values, _ = spice.run(context, "far_end_dc", far.far_end_dc_deck(LADDER, far_end_v),
                          expect=[f"dc_{name}_moved_mv" for name in LEVEL_NODES])
    settled = {name: values[f"dc_{name}_moved_mv"] / far_end_mv for name in LEVEL_NODES}
    limit_mv, worst = far.far_end_limit(residual_mv, {"settled": settled["ctle_out"], "sweep": shares["ctle_out"]})
    log(f"far-end limit set by the {worst} share at the CTLE output")
    code_limit_mv, _ = far.far_end_limit(
        residual_mv, {slicer: abs(share) + bound for slicer, share in code_shares.items()})

    cpu = time.process_time() - started + child_cpu()
    print(f"far_end_mv = {far_end_mv:.4g}")
    for name in LEVEL_NODES:
        print(f"{name}_moved_mv = {moved[name]:.4f}")
    print(f"pad_share = {shares['pads']:.4f}")
    print(f"ctle_out_share = {shares['ctle_out']:.4f}")
    print(f"far_end_dc_share = {settled['far_end']:.4f}")
    print(f"pad_dc_share = {settled['pads']:.4f}")
    print(f"ctle_out_dc_share = {settled['ctle_out']:.4f}")
    for slicer in SLICERS:
        print(f"share_{slicer} = {code_shares[slicer]:.4f}")
    print(f"share_code_bound = {bound:.4f}")
    print(f"trim_lsb_mv = {lsb_mv:.4f}")
    print(f"residual_mv = {residual_mv:.4f}")
    print(f"far_end_limit_mv = {limit_mv:.3f}")
    print(f"far_end_limit_code_bound_mv = {code_limit_mv:.3f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def write_eye_plot(eye, instants, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    phase = eye.phase / UI
    for trace in eye.traces:
        axes.plot(phase, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)

    # mark the transistor eye centre and each data slicer's sampling instant
    centre = np.mod(eye.centre - eye.origin, UI) / UI
    axes.axvline(centre, color="black", linewidth=0.8, label="eye centre (schematic)")
    for (slicer, instant), style in zip(sorted(instants.items()), ("--", ":")):
        sample = np.mod(instant - eye.origin, UI) / UI
        axes.axvline(sample, color="tab:red", linestyle=style, linewidth=0.9, label=f"{slicer} sampling instant (model)")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Lane eye at {corner}, schematic, python3 -m rowlock.lane lane", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def train_case(path, folder):
    """The lane's training step on the nominal model with a case's fields in place of its own"""
    case = json.loads(Path(path).read_text())
    parameters = model.LaneParameters.nominal()
    unknown = [key for key in case if not hasattr(parameters, key)]
    if unknown:
        raise LaneError(f"{path}: unknown model fields {', '.join(unknown)}")
    log(f"training case {path}: " + ", ".join(f"{key} {value}" for key, value in case.items()))
    return train(dataclasses.replace(parameters, **case), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rowlock lane bench at one corner")
    parser.add_argument("bench", choices=["blocks", "lane", "train", "offsets"])
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--case", help="model fields for the train step alone, as JSON")
    parser.add_argument("--workdir", help="run folder of the train step or the offset runs")
    parser.add_argument("--far-end-mv", type=float, default=10.0,
                        help="DC differential that the far end launches during the offset runs, in mV")
    parser.add_argument("--blocks-log", help="blocks bench log of the same corner, for the trim LSB and residual")
    args = parser.parse_args(argv)
    started = time.process_time()
    if args.bench == "train":
        if not args.case:
            parser.error("train needs --case")
        folder = Path(args.workdir or spice.ROOT / "build" / "train" / Path(args.case).stem)
        try:
            trims, pid, pie = train_case(args.case, folder)
        except LaneError as error:
            log(f"training failed: {error}")
            raise SystemExit(1)
        print("trims = " + ", ".join(f"{slicer} {trims[slicer]:+d}" for slicer in SLICERS))
        print(f"pi_data_code = {pid}")
        print(f"pi_edge_code = {pie}")
        raise SystemExit(0)
    if args.bench == "offsets" and not args.blocks_log:
        parser.error("offsets needs --blocks-log")
    if args.bench == "offsets" and args.far_end_mv == 0:
        parser.error("offsets needs a far-end differential other than 0 mV")
    workdir = None
    if args.bench == "offsets":
        workdir = args.workdir or spice.ROOT / "build" / "offsets" / (args.corner or "tt")
    context = spice.Context(corner=args.corner, workdir=workdir, cells=LEAF_CELLS)
    log(f"corner {context.corner}, run folder {context.workdir}")
    netlist_text = context.netlist.read_text()
    counts = check_transistor_netlist(netlist_text)
    check_seed(context.header.read_text())
    log("transistor leaves: " + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    if args.bench == "blocks":
        from rowlock import blocks
        raise SystemExit(blocks.run(context, started))
    if args.bench == "offsets":
        raise SystemExit(far_end_offsets(context, netlist_text, args.far_end_mv * 1e-3, args.blocks_log, started))
    raise SystemExit(run_lane(context, netlist_text, started))


if __name__ == "__main__":
    main()
