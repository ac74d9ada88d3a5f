"""Sizing tables"""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from rowlock import spice

DEVICES = ("nmos_slvt", "nmos_lvt", "pmos_slvt", "pmos_lvt")
FLAVORS = ("slvt", "lvt")
NFINS = (1, 2, 4, 8)
FANOUTS = (1, 2, 4)
ANCHORS = (8, 12, 16, 20)
VGS_STEP = 0.01
LOW_VDS = 0.15
DELTA_VDS = 0.01
DEVICE_COLUMNS = ("vds", "vgs", "id_per_fin", "gm_per_fin", "gds_per_fin", "gm_over_id",
                  "intrinsic_gain", "cgg_per_fin", "ft")
INVERTER_COLUMNS = ("nfin", "fanout", "tpd_rise_ps", "tpd_fall_ps", "slew_ps", "input_slew_ps",
                    "energy_fj", "supply")
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "qg")
DEFAULT_OUT = spice.ROOT / "build" / "tables"

# Inverter bench timing
EDGE_START = 20e-12
EDGE_TIME = 10e-12
HALF_PERIOD = 150e-12
STOP_TIME = 330e-12
TIME_STEP = 0.2e-12

# Cross-check limits for the kit's own small-signal figures
CHECK_TOLERANCE = 0.02
CHECK_FLOOR = 0.02


def device_line(name, drain, gate, source, bulk, model, nfin):
    """One kit device with junction areas and the mismatch hook"""
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} "
            f"delvtrand={{agauss(0,8m,1)*mismatch}} asej={{{nfin}*ajf}} adej={{{nfin}*ajf}} "
            f"psej={{{nfin}*pjf}} pdej={{{nfin}*pjf}}")


def sweep_points(vdd):
    """VGS grid from 0 to the last step at or below vdd"""
    count = int(math.floor(vdd / VGS_STEP + 1e-6))
    return np.round(np.arange(count + 1) * VGS_STEP, 6)


def drain_voltages(vdd):
    """VDS values of one device run: each table point and its two neighbours for the gds check"""
    values = []
    for vds in (vdd / 2, LOW_VDS):
        values += [vds, vds - DELTA_VDS, vds + DELTA_VDS]
    return [f"{value:.4f}" for value in values]


# Device sweeps

def device_deck(device, vdd):
    """Deck body sweeping VGS of one nfin=1 device at each drain voltage

    The pmos is swept with negative gate and drain voltages against a grounded
    source and bulk, and its table holds magnitudes.
    """
    sign = "-" if device.startswith("pmos") else ""
    stop = sweep_points(vdd)[-1]
    vectors = " ".join(f"@ndut[{name}]" for name in OPERATING_POINT)
    return "\n".join([
        ".param mismatch=0",
        ".param ajf=7.29e-16 pjf=54n",
        "vd d 0 0",
        "vg g 0 0",
        device_line("Ndut", "d", "g", "0", "0", device, 1),
        ".control",
        f"save {vectors}",
        f"foreach vds {' '.join(drain_voltages(vdd))}",
        f"  alter vd = {sign}$vds",
        f"  dc vg 0 {sign}{stop:.4f} {sign}{VGS_STEP}",
        f"  wrdata vds$vds {vectors}",
        "end",
        ".endc",
    ])


def read_sweep(path, vdd):
    """Operating-point vectors of one VGS sweep, checked against the expected grid

    The vectors keep their sign, so a pmos sweep returns negative currents.
    """
    try:
        axis, vectors = spice.read_wrdata(path, OPERATING_POINT)
    except ValueError as error:
        raise spice.SpiceError(f"{path}: unreadable sweep ({error})") from error
    expected = sweep_points(vdd)
    if len(axis) != len(expected) or not np.allclose(np.abs(axis), expected, atol=1e-6):
        raise spice.SpiceError(f"{path}: sweep axis does not match 0 to {expected[-1]} V "
                               f"in {VGS_STEP} V steps")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"{path}: non-finite {name}")
    return expected, vectors


def numeric_derivative(x, y):
    """dy/dx by central differences, one-sided at both ends"""
    return np.gradient(np.asarray(y, dtype=float), np.asarray(x, dtype=float), edge_order=2)


def derived_columns(vgs, current, gm, gds, cgg):
    """Per-fin table columns from one sweep"""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    gds = np.asarray(gds, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id_per_fin": current,
        "gm_per_fin": gm,
        "gds_per_fin": gds,
        "gm_over_id": gm / current,
        "intrinsic_gain": gm / gds,
        "cgg_per_fin": cgg,
        "ft": gm / (2 * math.pi * cgg),
    }


def check_agreement(label, reference, numeric, weight):
    """Fail when the kit's small-signal figure and the numeric one part

    Points are compared only where weight is above CHECK_FLOOR of its peak.
    Deeper in subthreshold a 10 mV central difference of the exponential reads
    up to 4 percent high at -40 C, which is the difference, not the kit.
    """
    reference = np.asarray(reference, dtype=float)
    numeric = np.asarray(numeric, dtype=float)
    weight = np.asarray(weight, dtype=float)
    mask = weight > CHECK_FLOOR * weight.max()
    error = np.abs(numeric[mask] - reference[mask]) / np.abs(reference[mask])
    if error.size == 0 or error.max() > CHECK_TOLERANCE:
        worst = error.max() if error.size else float("nan")
        raise spice.SpiceError(f"{label}: operating-point and numeric figures differ by {worst:.1%}")
    return error.max()


def sweep_device(context, device):
    """Per-fin rows for one device at VDS = vdd/2 and VDS = LOW_VDS

    gm, gds and cgg are the BSIM-CMG operating-point outputs that the OSDI
    device exposes (@ndut[gm], [gds], [cgg]). Each is cross-checked against a
    numeric derivative of the same run (dId/dVgs, dId/dVds from the VDS
    neighbours, dQg/dVgs) so a wrong name or sign fails the run.
    """
    _, folder = spice.run(context, device, device_deck(device, context.vdd), timeout=120)
    labels = drain_voltages(context.vdd)
    rows = []
    for point, vds in enumerate((context.vdd / 2, LOW_VDS)):
        centre, below, above = labels[3 * point: 3 * point + 3]
        vgs, sweep = read_sweep(folder / f"vds{centre}", context.vdd)
        _, lower = read_sweep(folder / f"vds{below}", context.vdd)
        _, upper = read_sweep(folder / f"vds{above}", context.vdd)
        current, gm, gds, cgg = (np.abs(sweep[name]) for name in ("ids", "gm", "gds", "cgg"))

        # Cross-check against numeric derivatives of the same run
        label = f"{device} {context.corner} vds={vds:.4g}"
        check_agreement(f"{label} gm", gm, numeric_derivative(vgs, current), current)
        gds_numeric = np.abs(upper["ids"] - lower["ids"]) / (2 * DELTA_VDS)
        check_agreement(f"{label} gds", gds, gds_numeric, current)
        cgg_numeric = np.abs(numeric_derivative(vgs, sweep["qg"]))
        check_agreement(f"{label} cgg", cgg, cgg_numeric, cgg)

        columns = derived_columns(vgs, current, gm, gds, cgg)
        for index in range(len(vgs)):
            row = {"vds": round(vds, 6)}
            row.update({key: float(values[index]) for key, values in columns.items()})
            rows.append(row)
    return rows


# Inverter chains

def inverter_cell(flavor):
    """Inverter subcircuit of one threshold flavor, sized by its parameter n"""
    return "\n".join([
        f".subckt table_inverter_{flavor} in out vdd vss n=1",
        ".param ajf=7.29e-16 pjf=54n",
        device_line("Nn", "out", "in", "vss", "vss", f"nmos_{flavor}", "n"),
        device_line("Np", "out", "in", "vdd", "vdd", f"pmos_{flavor}", "n"),
        ".ends",
    ])


def chain_name(nfin, fanout):
    return f"n{nfin}f{fanout}"


def inverter_deck(flavor):
    """Deck body with one driver chain, device under test and load per size and fan-out

    The device under test has its own supply so its energy can be integrated.
    Its driver carries the same fan-out, so the input edge is the edge of a
    real stage of the same size and load.
    """
    wire = "{0.15f*cscale*wscale}"
    cell = f"table_inverter_{flavor}"
    lines = [
        ".param mismatch=0",
        inverter_cell(flavor),
        "vsupply vdd 0 {vdd}",
        f"vsource src 0 pulse(0 {{vdd}} {EDGE_START:g} {EDGE_TIME:g} {EDGE_TIME:g} "
        f"{HALF_PERIOD - EDGE_TIME:g} {2 * HALF_PERIOD:g})",
    ]
    vectors = []
    for nfin in NFINS:
        for fanout in FANOUTS:
            tag = chain_name(nfin, fanout)
            lines += [
                f"Xshape_{tag} src a_{tag} vdd 0 {cell} n={nfin}",
                f"Xdrive_{tag} a_{tag} b_{tag} vdd 0 {cell} n={nfin}",
                f"vdut_{tag} vdut_{tag} 0 {{vdd}}",
                f"Xdut_{tag} b_{tag} y_{tag} vdut_{tag} 0 {cell} n={nfin}",
                f"Cw_a_{tag} a_{tag} 0 {wire}",
                f"Cw_b_{tag} b_{tag} 0 {wire}",
                f"Cw_y_{tag} y_{tag} 0 {wire}",
            ]
            for load in range(fanout):
                lines += [
                    f"Xload_{tag}_{load} y_{tag} z_{tag}_{load} vdd 0 {cell} n={nfin}",
                    f"Cw_z_{tag}_{load} z_{tag}_{load} 0 {wire}",
                ]
            for load in range(fanout - 1):
                lines += [
                    f"Xside_{tag}_{load} b_{tag} s_{tag}_{load} vdd 0 {cell} n={nfin}",
                    f"Cw_s_{tag}_{load} s_{tag}_{load} 0 {wire}",
                ]
            vectors += [f"v(b_{tag})", f"v(y_{tag})", f"i(vdut_{tag})"]
    lines += [
        ".control",
        f"tran {TIME_STEP:g} {STOP_TIME:g} 0 {TIME_STEP:g}",
        "linearize",
        f"wrdata chains {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


def crossing(time_axis, wave, level, rising, after=None):
    """Time of the first crossing of level in one direction, interpolated linearly"""
    time_axis = np.asarray(time_axis, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        hits = hits[time_axis[hits + 1] > after]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise spice.SpiceError(f"no {direction} crossing of {level:.4g}")
    index = hits[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def transition_time(time_axis, wave, vdd, rising, after=None):
    """10 to 90 percent transition time of the first edge in one direction"""
    low, high = 0.1 * vdd, 0.9 * vdd
    if rising:
        start = crossing(time_axis, wave, low, True, after)
        return crossing(time_axis, wave, high, True, start) - start
    start = crossing(time_axis, wave, high, False, after)
    return crossing(time_axis, wave, low, False, start) - start


def static_current(current, node_in, node_out, vdd, input_high):
    """Median supply current while both nodes sit within 2 percent of their rails"""
    input_rail, output_rail = (vdd, 0.0) if input_high else (0.0, vdd)
    quiet = (np.abs(node_in - input_rail) < 0.02 * vdd) & (np.abs(node_out - output_rail) < 0.02 * vdd)
    if not np.any(quiet):
        state = "high" if input_high else "low"
        raise spice.SpiceError(f"no settled samples with the input {state}")
    return float(np.median(current[quiet]))


def measure_inverter(time_axis, node_in, node_out, supply_current, vdd):
    """Delays, output slew and switching energy of one inverter under test

    supply_current is the current delivered by the inverter's own supply. The
    input is expected to rise and then fall once. Energy is integrated over one
    full period starting ahead of the rising input, less the mean of the two
    static currents, and halved to give one transition.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    node_in = np.asarray(node_in, dtype=float)
    node_out = np.asarray(node_out, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    half = vdd / 2

    # Find both input edges and the output response to each
    in_rise = crossing(time_axis, node_in, half, True)
    in_fall = crossing(time_axis, node_in, half, False, in_rise)
    out_fall = crossing(time_axis, node_out, half, False, in_rise)
    out_rise = crossing(time_axis, node_out, half, True, in_fall)
    if out_fall > in_fall:
        raise spice.SpiceError("output did not fall before the input fell again")

    # Measure output and input transitions
    slew_fall = transition_time(time_axis, node_out, vdd, False, in_rise - 2 * EDGE_TIME)
    slew_rise = transition_time(time_axis, node_out, vdd, True, in_fall - 2 * EDGE_TIME)
    input_slew = 0.5 * (transition_time(time_axis, node_in, vdd, True)
                        + transition_time(time_axis, node_in, vdd, False, in_rise))

    # Integrate supply energy over one period
    start = max(in_rise - 0.25 * (in_fall - in_rise), time_axis[0])
    stop = start + 2 * (in_fall - in_rise)
    if stop > time_axis[-1]:
        raise spice.SpiceError("run ends before one full period after the first edge")
    leakage = 0.5 * (static_current(supply_current, node_in, node_out, vdd, False)
                     + static_current(supply_current, node_in, node_out, vdd, True))
    window = (time_axis >= start) & (time_axis <= stop)
    charge = np.trapezoid(supply_current[window] - leakage, time_axis[window])
    return {
        "tpd_rise_ps": (out_rise - in_fall) * 1e12,
        "tpd_fall_ps": (out_fall - in_rise) * 1e12,
        "slew_ps": 0.5 * (slew_rise + slew_fall) * 1e12,
        "input_slew_ps": input_slew * 1e12,
        "energy_fj": 0.5 * vdd * charge * 1e15,
    }


def sweep_inverters(context, flavor):
    """Inverter delay rows for every size and fan-out of one flavor"""
    _, folder = spice.run(context, f"inverter_{flavor}", inverter_deck(flavor), timeout=240)
    columns = []
    for nfin in NFINS:
        for fanout in FANOUTS:
            tag = chain_name(nfin, fanout)
            columns += [f"b_{tag}", f"y_{tag}", f"i_{tag}"]
    try:
        time_axis, waves = spice.read_wrdata(folder / "chains", columns)
    except ValueError as error:
        raise spice.SpiceError(f"{folder / 'chains'}: unreadable waveforms ({error})") from error
    rows = []
    for nfin in NFINS:
        for fanout in FANOUTS:
            tag = chain_name(nfin, fanout)
            # Flip the source current so it reads as current delivered
            figures = measure_inverter(time_axis, waves[f"b_{tag}"], waves[f"y_{tag}"],
                                       -waves[f"i_{tag}"], context.vdd)
            rows.append({"nfin": nfin, "fanout": fanout, **figures, "supply": context.vdd})
    return rows


# Anchors and lookup

def descending_branch(gm_over_id, *columns):
    """Points from the gm/ID peak upward in VGS, where gm/ID falls monotonically"""
    gm_over_id = np.asarray(gm_over_id, dtype=float)
    peak = int(np.argmax(gm_over_id))
    branch = gm_over_id[peak:]
    keep = np.concatenate([[True], np.diff(np.minimum.accumulate(branch)) < 0])
    return (branch[keep],) + tuple(np.asarray(column, dtype=float)[peak:][keep] for column in columns)


def at_gm_over_id(gm_over_id, target, *columns):
    """Columns interpolated to one gm/ID on the strong-inversion side of the peak"""
    branch, *values = descending_branch(gm_over_id, *columns)
    if not branch[-1] <= target <= branch[0]:
        raise ValueError(f"gm/ID {target} is outside the table ({branch[-1]:.3g} to {branch[0]:.3g})")
    order = np.argsort(branch)
    return tuple(float(np.interp(target, branch[order], column[order])) for column in values)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run make tables")
    with open(path, newline="") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[key]:.6g}" for key in columns])


def mid_rows(rows):
    """Rows at VDS = vdd/2, the first VDS written for each device"""
    vds = rows[0]["vds"]
    return [row for row in rows if row["vds"] == vds]


def lookup(corner, device, gm_over_id, folder=None):
    """Current per fin (A) and ft (Hz) of a device at VDS = vdd/2 and one gm/ID"""
    rows = mid_rows(read_csv(Path(folder or DEFAULT_OUT) / corner / f"{device}.csv"))
    current, ft = at_gm_over_id([row["gm_over_id"] for row in rows], gm_over_id,
                                [row["id_per_fin"] for row in rows], [row["ft"] for row in rows])
    return {"id_per_fin": current, "ft": ft}


def inverter_delay(corner, nfin, fanout, flavor="slvt", folder=None):
    """One row of the inverter delay table"""
    rows = read_csv(Path(folder or DEFAULT_OUT) / corner / f"inverter_{flavor}.csv")
    for row in rows:
        if row["nfin"] == nfin and row["fanout"] == fanout:
            return row
    raise KeyError(f"no inverter_{flavor} row for nfin={nfin} fanout={fanout} at {corner}")


def summary_text(corner, context, command, device_rows, inverter_rows):
    table = spice.corners()[corner]
    lines = [
        f"rowlock sizing anchors, corner {corner} ({table['process']} models, {context.vdd} V, "
        f"{table['temp']} C)",
        "",
        "Made from ngspice runs of kit devices (schematic, transistor simulation,",
        f"mismatch=0) by {command}",
        "Per-fin figures scale with nfin.",
        "gm, gds and cgg are the BSIM-CMG operating-point outputs, cross-checked against",
        "numeric derivatives of the same sweeps. ft = gm / (2 pi cgg).",
        "",
        "Current per fin at VDS = vdd/2, uA (ft in GHz)",
        "device      " + "".join(f"gm/ID={anchor:<12d}" for anchor in ANCHORS),
    ]
    for device in DEVICES:
        rows = mid_rows(device_rows[device])
        cells = []
        for anchor in ANCHORS:
            try:
                current, ft = at_gm_over_id([row["gm_over_id"] for row in rows], anchor,
                                            [row["id_per_fin"] for row in rows],
                                            [row["ft"] for row in rows])
                cells.append(f"{current * 1e6:.3g} ({ft * 1e-9:.0f})")
            except ValueError:
                cells.append("out of range")
        lines.append(f"{device:<12s}" + "".join(f"{cell:<18s}" for cell in cells))
    lines += [
        "",
        "FO4 delay, mean of rise and fall, ps",
        "The inverter drives four copies of itself and a 0.15 fF wire load (times cscale",
        "and wscale), and its input edge comes from a stage of the same size and fan-out.",
        "inverter    " + "".join(f"nfin={nfin:<7d}" for nfin in NFINS),
    ]
    for flavor, rows in inverter_rows.items():
        delays = []
        for nfin in NFINS:
            row = next(row for row in rows if row["nfin"] == nfin and row["fanout"] == 4)
            delays.append(0.5 * (row["tpd_rise_ps"] + row["tpd_fall_ps"]))
        lines.append(f"{flavor:<12s}" + "".join(f"{delay:<12.2f}" for delay in delays))
    return "\n".join(line.rstrip() for line in lines) + "\n"


def build_corner(corner, out, workdir, command, flavors=FLAVORS):
    """Every table and the summary of one corner"""
    target = Path(out) / corner
    target.mkdir(parents=True, exist_ok=True)
    context = spice.Context(corner=corner, workdir=(Path(workdir) / corner).resolve(), cells=[])
    device_rows = {}
    for device in DEVICES:
        started = time.monotonic()
        print(f"[{corner}] sweeping {device}", flush=True)
        device_rows[device] = sweep_device(context, device)
        write_csv(target / f"{device}.csv", DEVICE_COLUMNS, device_rows[device])
        print(f"[{corner}] {device} done in {time.monotonic() - started:.1f} s", flush=True)
    inverter_rows = {}
    for flavor in flavors:
        started = time.monotonic()
        print(f"[{corner}] running inverter chains, {flavor}", flush=True)
        inverter_rows[flavor] = sweep_inverters(context, flavor)
        write_csv(target / f"inverter_{flavor}.csv", INVERTER_COLUMNS, inverter_rows[flavor])
        print(f"[{corner}] inverter_{flavor} done in {time.monotonic() - started:.1f} s", flush=True)
    text = summary_text(corner, context, command, device_rows, inverter_rows)
    (target / "summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables from ngspice")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--workdir", help="folder for the ngspice runs (default OUT/runs)")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m rowlock.tables"] + list(sys.argv[1:] if argv is None else argv))
    corners = [name for name in args.corners.split(",") if name]
    unknown = sorted(set(corners) - set(spice.corners()))
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    workdir = Path(args.workdir or Path(args.out) / "runs")
    started = time.monotonic()
    for corner in corners:
        print(build_corner(corner, args.out, workdir, command), flush=True)
    print(f"tables written to {args.out} in {time.monotonic() - started:.1f} s", flush=True)


if __name__ == "__main__":
    main()
