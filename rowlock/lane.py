"""Lane bench"""

import argparse
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rowlock import measure, model, spice, tx

LEAF_CELLS = ["rx_term", "bias", "ctle", "slicer", "pi", "clkbuf", "clkdiv", "demux"]
TOP = spice.ROOT / "circuits" / "top" / "rowlock_lane.spice"
LADDER = spice.ROOT / "channel" / "stripline_ladder.spice"
LOAD_FLOP = "DFFHQNx1_ASAP7_75t_R"

UI = 125e-12
BIT_RATE = 1 / UI
SLICERS = ("d0", "d1", "e0", "e1")
TRIM_CODES = list(range(-8, 8))

# Lane mismatch sample: every device draws delvtrand from the header's seed.
# ngspice keeps the first .option seed it reads, so the deck cannot set its own.
LANE_SEED = 1

# Bench timing. The run starts from a supply ramp rather than an operating
# point, which the latches and dividers make ambiguous.
SUPPLY_RAMP = 200e-12
# Steps of 2.5 ps and more stall during a bench clock edge in the first
# nanosecond (at ff, and at tt with 4 ps), so the step is held to 2 ps and a
# stalled run is repeated at 1.5 ps
TIME_STEPS = ("2p", "1.5p")
CLOCK_START = 100e-12
TX_START = 100e-12
OFFSET_SETTLE = 2.5e-9
OFFSET_HOLD = 0.5e-9
PRBS_BITS = 168
PRBS_SKIP = 3e-9
PI_TABLE_CODES = list(range(0, 64, 4))
WORD_SAMPLE_DELAY = 500e-12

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

    Returns the device count of each cell.
    """
    bodies = subckt_bodies(text)
    counts = {}
    for cell in cells:
        if cell not in bodies:
            raise LaneError(f"cell {cell} is missing from the netlist")
        devices = 0
        for line in bodies[cell]:
            if line.startswith("+") or line.startswith("."):
                continue
            letter = line[0].upper()
            if letter not in ALLOWED_ELEMENTS:
                raise LaneError(f"cell {cell} holds a non-transistor element: {line}")
            if letter == "N":
                fields = line.lower().split()
                if not any(re.fullmatch(r"[np]mos_(slvt|lvt|rvt)", field) for field in fields):
                    raise LaneError(f"cell {cell}: device without a kit model: {line}")
                if "delvtrand" not in line.lower():
                    raise LaneError(f"cell {cell}: device without mismatch: {line}")
                devices += 1
            if letter == "X":
                target = line.split()[-1].lower()
                if "=" in target:
                    target = [field for field in line.split() if "=" not in field][-1].lower()
                if target not in bodies:
                    raise LaneError(f"cell {cell} instantiates {target}, which the netlist does not hold")
        if devices == 0 and cell not in PASSIVE_CELLS:
            raise LaneError(f"cell {cell} holds no transistor")
        counts[cell] = devices
    return counts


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
            f"+ {dword} {eword} clk_1g clk_word vdd 0 rowlock_lane\n")


def load_flops():
    """Kit flip-flops on every word output, on their own supply"""
    lines = []
    for bus in ("dword", "eword"):
        for bit in range(8):
            lines.append(f"Xload_{bus}{bit} clk_1g {bus}{bit} q_{bus}{bit} vddl 0 {LOAD_FLOP}")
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


def run_deck(context, name, body):
    """Run a lane deck, once more at the finer step when the simulator stalls

    The stalled run keeps its own folder and log.
    """
    for index, step in enumerate(TIME_STEPS):
        folder_name = name if index == 0 else f"{name}_{step}"
        try:
            return spice.run(context, folder_name, body.replace("{TIME_STEP}", step))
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
{spice.kit_cell(LOAD_FLOP)}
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

{lane_instance()}
{load_flops()}
.ic v(xlane.nbias)={nbias:.6g}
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


def offset_run(context, netlist_text, nbias):
    """Trim codes that calibration would keep, found on the lane's own mismatch sample

    The far end is quiet at its common mode, cal shorts the CTLE inputs and
    holds the half-LSB step on, and every slicer steps its code upward from
    -8. The first code that decides ones leaves at most half an LSB with the
    half step off.
    """
    schedule = [(OFFSET_SETTLE + index * OFFSET_HOLD, code) for index, code in enumerate(TRIM_CODES)][1:]
    trims = {slicer: (TRIM_CODES[0], schedule) for slicer in SLICERS}
    stop = OFFSET_SETTLE + len(TRIM_CODES) * OFFSET_HOLD
    probes = ["v(xlane.clk_d)", "v(xlane.clk_db)", "v(xlane.clk_e)", "v(xlane.clk_eb)",
              "v(xlane.d0p)", "v(xlane.d1p)", "v(xlane.e0p)", "v(xlane.e1p)"]
    body = deck(netlist_text, tx.quiet(), "{vdd}", trims, 0, 16, stop, probes, "offset.dat", nbias)
    log(f"offset run: trims stepped -8 to +7, {stop * 1e9:.1f} ns")
    values, folder = run_deck(context, "lane_offset", body)
    draws = read_mismatch(run_log(folder).read_text())
    time_axis, waves = spice.read_wrdata(folder / "offset.dat", probes)
    clocks = {"d0": "v(xlane.clk_d)", "d1": "v(xlane.clk_db)", "e0": "v(xlane.clk_e)", "e1": "v(xlane.clk_eb)"}
    found = {}
    for slicer in SLICERS:
        edges, ones = sample_decisions(time_axis, waves[clocks[slicer]], waves[f"v(xlane.{slicer}p)"], context.vdd)
        found[slicer] = calibration_code(edges, ones)
    return found, draws


def calibration_code(edge_times, ones):
    """First code, stepping upward, whose settled decisions are all ones"""
    for index, code in enumerate(TRIM_CODES):
        start = OFFSET_SETTLE + index * OFFSET_HOLD
        stop = OFFSET_SETTLE + (index + 1) * OFFSET_HOLD
        # skip the first half of each hold, while the trim node settles
        window = (edge_times > start + OFFSET_HOLD / 2) & (edge_times < stop)
        if not np.any(window):
            raise LaneError(f"no decisions at trim code {code}")
        if np.all(ones[window]):
            if code == TRIM_CODES[0]:
                raise LaneError("offset beyond the trim range: ones already at code -8")
            return code
    raise LaneError("offset beyond the trim range: no ones up to code +7")


def prbs_run(context, netlist_text, trims, pid, pie, bits, nbias):
    """PRBS7 through channel and lane with fixed trims and PI codes"""
    stop = TX_START + len(bits) * UI
    dword = [f"v(dword{bit})" for bit in range(8)]
    eword = [f"v(eword{bit})" for bit in range(8)]
    probes = ["v(xlane.ctp)", "v(xlane.ctn)", "v(xlane.clk_d)", "v(ck0)", "v(clk_1g)", "i(vdd)"] + dword + eword
    body = deck(netlist_text, tx.transmitter(bits, t0=TX_START), 0, trims, pid, pie, stop, probes, "prbs.dat",
                nbias)
    log(f"PRBS run: {len(bits)} bits, pid {pid}, pie {pie}, {stop * 1e9:.1f} ns")
    values, folder = run_deck(context, "lane_prbs", body)
    draws = read_mismatch(run_log(folder).read_text())
    time_axis, waves = spice.read_wrdata(folder / "prbs.dat", probes)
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
    return {
        "errors": errors, "bits": compared, "rotation": rotation,
        "edge_word_errors": edge_errors, "edge_bits_checked": edge_checked,
        "eye": eye, "delay": delay, "energy": energy,
    }


def model_figures(context):
    """Block runs at this corner for the first-cut model

    The PI table is taken at nominal devices on every fourth code, so the
    model knows nothing of the lane's own mismatch sample.
    """
    from rowlock import ctle as ctle_block
    from rowlock import pi as pi_block
    from rowlock import slicer as slicer_block

    with ThreadPoolExecutor(max_workers=2) as pool:
        ctle_job = pool.submit(ctle_block.Ctle.from_bench, context)
        pi_job = pool.submit(pi_block.delay_table, context, "data", 0, 3, PI_TABLE_CODES)
        fitted, ctle_values, _ = ctle_job.result()
        sampling = slicer_block.sampling_delay(context)
        table = pi_job.result()
    delays = model.interpolate_table(PI_TABLE_CODES, np.asarray(table["delay_ps"], dtype=float) * 1e-12)
    pin_lag = clock_pin_lag(table["folder"], context.vdd, pi_block)
    sampling_delay = sampling["sampling_delay_ps"] * 1e-12
    log(f"CTLE fit {fitted!r}; PI code 0 at {delays[0] * 1e12:.1f} ps after the ck0 pin, "
        f"pin {pin_lag * 1e12:.1f} ps after its source; slicer samples {sampling_delay * 1e12:.1f} ps "
        f"after its clock pin")
    return fitted, ctle_values, delays, pin_lag, sampling_delay


def clock_pin_lag(folder, vdd, pi_block):
    """Delay of the ck0 pin crossing behind the bench source's own 50% instant"""
    axis, wave = spice.read_wrdata(Path(folder) / "table.dat", ["ck0", "clk", "clkb", "supply"])
    pins = measure.crossings(axis, wave["ck0"], vdd / 2, "rise")
    source = pi_block.START / 2 + pi_block.CLOCK_EDGE / 2
    if pins.size == 0 or not 0 <= pins[0] - source < pi_block.QUADRANT:
        raise LaneError("the PI table run shows no ck0 pin edge after its source edge")
    return float(pins[0] - source)


def run_lane(context, netlist_text, started):
    bits = tx.prbs7(PRBS_BITS)

    # find the trims on the lane's own mismatch sample beside the model's block runs
    nbias = bias_point(context)
    log(f"bias operating point: nbias {nbias:.4f} V")
    log("block runs for the model: CTLE AC, PI table, slicer sampling delay")
    with ThreadPoolExecutor(max_workers=1) as pool:
        offset_job = pool.submit(offset_run, context, netlist_text, nbias)
        fitted, ctle_values, table, pin_lag, sampling_delay = model_figures(context)
        trims, offset_draws = offset_job.result()
    log("trim codes kept: " + ", ".join(f"{slicer} {code:+d}" for slicer, code in trims.items()))
    link = model.Link(ctle=fitted, receiver=model.Receiver(
        ctle_input=ctle_values["input_cap_ff"] * 1e-15,
        rscale=context.params["rscale"], cscale=context.params["cscale"]))
    duration = TX_START + len(bits) * UI
    model_axis, model_diff = link.slicer_input(bits, TX_START, duration)
    model_delay = model.align_delay(model_axis, model_diff, bits, TX_START)
    model_eye = measure.eye(model_axis, model_diff, UI, bits=bits, delay=TX_START + model_delay, t_start=PRBS_SKIP)
    clock_start = CLOCK_START + pin_lag
    pid, model_error = model.sampling_code(table, clock_start, sampling_delay, model_eye.centre)
    pie = (pid + 16) % 64
    log(f"model: eye width {model_eye.width:.3f} UI, centre {model_eye.centre * 1e12:.1f} ps, "
        f"PI code {pid} lands {model_error * 1e12:+.1f} ps from it")

    # carry PRBS7 through channel and lane
    time_axis, waves, prbs_draws, folder = prbs_run(context, netlist_text, trims, pid, pie, bits, nbias)
    if not np.allclose(offset_draws, prbs_draws, rtol=0, atol=1e-9):
        raise LaneError(f"the two runs drew different mismatch: {offset_draws} against {prbs_draws}")
    log("mismatch draws equal in both runs: " + ", ".join(f"{value * 1e3:+.3f} mV" for value in prbs_draws))
    figures = lane_figures(context, time_axis, waves, bits)
    eye = figures["eye"]

    # compare the model with the transistors
    sampling_instant = clock_start + table[pid] + sampling_delay
    offset_ui = model.phase_distance(sampling_instant, eye.centre)
    if eye.width <= 0:
        raise LaneError("the transistor eye is closed, so the model cannot be compared on width")
    width_error = abs(model_eye.width - eye.width) / eye.width * 100

    cpu = time.process_time() - started + child_cpu()
    simulated_bits = (OFFSET_SETTLE + len(TRIM_CODES) * OFFSET_HOLD) / UI + len(bits)
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"energy_pj_per_bit = {figures['energy'] * 1e12:.4f}")
    print(f"edge_word_errors = {figures['edge_word_errors']}")
    print(f"edge_bits_checked = {figures['edge_bits_checked']}")
    print(f"model_eye_width_ui = {model_eye.width:.4f}")
    print(f"model_eye_width_error_pct = {width_error:.2f}")
    print(f"model_sampling_offset_ui = {offset_ui:.4f}")
    print(f"pi_data_code = {pid}")
    print(f"pi_edge_code = {pie}")
    for slicer, code in trims.items():
        print(f"trim_{slicer} = {code}")
    print(f"cpu_seconds_per_bit = {cpu / simulated_bits:.3f}")
    write_eye_plot(eye, sampling_instant, context.workdir / f"lane_eye_{context.corner}.png", context.corner)
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def write_eye_plot(eye, sampling_instant, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    phase = eye.phase / UI
    for trace in eye.traces:
        axes.plot(phase, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)

    # mark the transistor eye centre and the model's sampling instant
    centre = np.mod(eye.centre - eye.origin, UI) / UI
    sample = np.mod(sampling_instant - eye.origin, UI) / UI
    axes.axvline(centre, color="black", linewidth=0.8, label="eye centre (schematic)")
    axes.axvline(sample, color="tab:red", linestyle="--", linewidth=0.8, label="sampling instant (model)")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Lane eye at {corner}, schematic, python3 -m rowlock.lane lane", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rowlock lane bench at one corner")
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", help="corner when run outside signoff")
    args = parser.parse_args(argv)
    started = time.process_time()
    context = spice.Context(corner=args.corner, cells=LEAF_CELLS)
    log(f"corner {context.corner}, run folder {context.workdir}")
    netlist_text = context.netlist.read_text()
    counts = check_transistor_netlist(netlist_text)
    check_seed(context.header.read_text())
    log("transistor leaves: " + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    raise SystemExit(run_lane(context, netlist_text, started))


if __name__ == "__main__":
    main()
