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

# Decisions inside a chatter band wider than this are not a crossing
MAX_CHATTER = 6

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


def crossing(values, decisions):
    """Input where decisions of a rising ramp turn from 0 to 1

    Returns the midpoint between the last 0 and the first 1. Where the
    decisions chatter, the midpoint of the band's outer edges is returned.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or len(values) < 2:
        raise ValueError("ramp values and decisions must be equal-length sequences")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError("ramp values must be finite and rising")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("no 0 to 1 crossing inside the ramp")

    ones = np.flatnonzero(decisions == 1)
    zeros = np.flatnonzero(decisions == 0)
    first_one, last_zero = ones[0], zeros[-1]
    if last_zero < first_one:
        return 0.5 * (values[last_zero] + values[first_one])
    if last_zero - first_one + 1 > MAX_CHATTER:
        raise ValueError(f"decisions chatter over {last_zero - first_one + 1} steps")
    return 0.5 * (values[first_one - 1] + values[last_zero + 1])


def calibration_code(codes, decisions):
    """First code of an upward sweep whose decision is 1, or None"""
    codes = list(codes)
    decisions = list(decisions)
    if len(codes) != len(decisions) or not codes:
        raise ValueError("codes and decisions must be equal-length sequences")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError("the calibration sweep must step upward")
    for code, decision in zip(codes, decisions):
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")
        if decision == 1:
            return code
    return None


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

def instance_text(index, inputs, trims):
    """One slicer with its own clock driver, input sources, trim sources and loads

    inputs is a PWL list of (time, differential volts); trims maps each trim
    pin to a PWL list of (time, logic level).
    """
    name = f"s{index}"
    plus = " ".join(f"{time:.6g} {COMMON_MODE + value / 2:.6g}" for time, value in inputs)
    minus = " ".join(f"{time:.6g} {COMMON_MODE - value / 2:.6g}" for time, value in inputs)
    lines = [
        f"Rclock_{name} clocksrc clockin_{name} 100",
        f"Ndriverp_{name} clk_{name} clockin_{name} vdd vdd pmos_slvt l=20n nfin=6 $ as the resolve bench driver",
        f"Ndrivern_{name} clk_{name} clockin_{name} vss vss nmos_slvt l=20n nfin=4 $ as the resolve bench driver",
        f"Cw_clk_{name} clk_{name} vss {{0.15f*cscale*wscale}}",
        f"Vinp_{name} inpsrc_{name} 0 pwl({plus})",
        f"Vinn_{name} innsrc_{name} 0 pwl({minus})",
        f"Rinp_{name} inpsrc_{name} inp_{name} 50",
        f"Rinn_{name} innsrc_{name} inn_{name} 50",
        f"Cw_inp_{name} inp_{name} vss {{0.15f*cscale*wscale}}",
        f"Cw_inn_{name} inn_{name} vss {{0.15f*cscale*wscale}}",
    ]
    for pin in ("trim3", "trim2", "trim1", "trim0", "trimh"):
        levels = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in trims[pin])
        lines.append(f"V{pin}_{name} {pin}src_{name} 0 pwl({levels})")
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


def deck_body(instances, cycles, mismatch=0, extra_saves=()):
    """Deck body for instances of (inputs, trims) over a number of clock cycles"""
    stop = START + (cycles + 1) * PERIOD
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
    lines += [
        ".control",
        f"tran {STEP} {stop:.6g} uic",
        f"wrdata decisions.dat {' '.join(vectors)}",
        ".endc",
    ]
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


def ramp_points(start_mv, stop_mv, cycles):
    """PWL of a differential ramp across a number of clock cycles, in volts"""
    begin = START
    end = START + cycles * PERIOD
    return [(0.0, start_mv * 1e-3), (begin, start_mv * 1e-3), (end, stop_mv * 1e-3)]


def ramp_value_mv(points, times):
    pwl_time = np.array([time for time, _ in points])
    pwl_value = np.array([value for _, value in points]) * 1e3
    return np.interp(times, pwl_time, pwl_value)


def offsets(context, name, cases, mismatch=0, step_mv=1.0):
    """Input-referred offset (mV) of each case from one transient

    cases is a list of (trims, centre_mv, half_window_mv). Every instance
    gets its own ramp around its centre.
    """
    cycles = max(int(math.ceil(2 * half / step_mv)) for _, _, half in cases) + 2
    instances, ramps = [], []
    for trims, centre, half in cases:
        points = ramp_points(centre - half, centre + half, cycles)
        ramps.append(points)
        instances.append((points, trims))
    body, _ = deck_body(instances, cycles, mismatch=mismatch)
    _, folder = spice.run(context, name, body)
    found = []
    for (edges, decisions), points in zip(read_decisions(folder, len(cases), context.vdd), ramps):
        values = ramp_value_mv(points, edges)
        inside = (edges > START) & (edges < points[-1][0])
        try:
            found.append(crossing(values[inside], decisions[inside]))
        except ValueError as error:
            raise SlicerError(f"{name}: {error}") from error
    return found


# Figures

def trim(context, codes=CODES, window_mv=10.0, step_mv=0.5):
    """Trim ladder at mismatch 0, the half step, from two transients

    The LSB is taken between codes -8 and +7 and the half step at code 0, so
    a ladder of those three codes gives both. The other codes add the steps.
    """
    codes = sorted(set(codes))
    if not {CODES[0], 0, CODES[-1]} <= set(codes) or not set(codes) <= set(CODES):
        raise ValueError(f"the ladder needs codes -8, 0 and +7 inside -8..7, got {codes}")
    print(f"trim ladder at {context.corner}: codes -8 and +7 first", flush=True)
    ends = offsets(context, "trim_ends",
                   [(static_trims(-8, 0), 0.0, 200.0), (static_trims(7, 0), 0.0, 200.0)],
                   step_mv=4.0)
    lsb_guess = (ends[0] - ends[1]) / 15
    centre = 0.5 * (ends[0] + ends[1])
    print(f"  coarse LSB {lsb_guess:.2f} mV, centre {centre:.2f} mV", flush=True)

    cases = []
    for code in codes:
        expected = centre - (code + 0.5) * lsb_guess
        cases.append((static_trims(code, 0), expected, window_mv))
    cases.append((static_trims(0, 1), centre - lsb_guess, window_mv))
    print(f"  fine ramps, {len(cases)} instances", flush=True)
    found = offsets(context, "trim_ladder", cases, step_mv=step_mv)
    ladder = dict(zip(codes, found[:len(codes)]))
    figures = trim_figures(ladder, codes)
    figures["offset_code0_mv"] = ladder[0]
    figures["trimh_mv"] = ladder[0] - found[-1]
    for code in codes:
        print(f"  code {code:+d}: offset {ladder[code]:.2f} mV", flush=True)
    return figures


def sweep_trims(start, settle_cycles):
    """Trim PWLs from start on, stepping the code upward from -8 with trimh set"""
    bits = {code: dict(zip(("trim3", "trim2", "trim1", "trim0"), code_bits(code))) for code in CODES}
    trims = {pin: [(0.0, 0)] for pin in ("trim3", "trim2", "trim1", "trim0", "trimh")}
    for step, code in enumerate(CODES):
        change = start + (step * settle_cycles - 0.5) * PERIOD
        for pin, level in bits[code].items():
            trims[pin] += [(change, trims[pin][-1][1]), (change + 20e-12, level)]
    trims["trimh"] += [(start - 0.5 * PERIOD, 0), (start - 0.5 * PERIOD + 20e-12, 1)]
    return trims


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


def calibrate_one(context, seed, half_window_mv=60.0, residual_window_mv=12.0, settle_cycles=2, ramp=True):
    """Offset at code 0, calibration sweep and residual of one mismatch sample

    Without the ramp the offset comes back as None, and the caller takes it
    from the code and the residual with offset_at_code0.
    """
    # Ramp at code 0 if asked, then sweep the code at 0 V, in one transient
    ramp_cycles = int(2 * half_window_mv) if ramp else 0
    sweep_start = START + (ramp_cycles + 2) * PERIOD
    inputs = ramp_points(-half_window_mv, half_window_mv, ramp_cycles) if ramp else [(0.0, 0.0)]
    inputs.append((sweep_start - 0.5 * PERIOD, 0.0))
    cycles = ramp_cycles + 2 + settle_cycles * len(CODES)
    context = seeded_context(context, seed)
    body, _ = deck_body([(inputs, sweep_trims(sweep_start, settle_cycles))], cycles, mismatch=1)
    _, folder = spice.run(context, f"calibrate_{seed}", body)
    if "multiple 'option seed" in (folder / f"calibrate_{seed}.log").read_text().lower():
        raise SlicerError(f"seed {seed}: the deck holds more than one seed option")
    edges, decisions = read_decisions(folder, 1, context.vdd)[0]

    offset = None
    if ramp:
        inside = (edges > START) & (edges < START + ramp_cycles * PERIOD)
        try:
            offset = crossing(ramp_value_mv(inputs[:3], edges[inside]), decisions[inside])
        except ValueError as error:
            raise SlicerError(f"seed {seed}: {error}") from error

    # Take the last decision at each code
    sweep_decisions = []
    for step in range(len(CODES)):
        last = sweep_start + ((step + 1) * settle_cycles - 1) * PERIOD
        index = int(np.argmin(np.abs(edges - last)))
        if abs(edges[index] - last) > 0.3 * PERIOD:
            raise SlicerError(f"seed {seed}: no clock edge near {last * 1e12:.0f} ps")
        sweep_decisions.append(int(decisions[index]))
    code = calibration_code(CODES, sweep_decisions)
    if code is None:
        raise SlicerError(f"seed {seed}: no code gives ones, so the offset lies beyond the trim range")

    residual = offsets(context, f"residual_{seed}", [(static_trims(code, 0), 0.0, residual_window_mv)],
                       mismatch=1, step_mv=0.5)[0]
    return offset, code, residual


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

    def one(seed):
        result = calibrate_one(context, seed)
        print(f"  seed {seed}: offset {result[0]:+.2f} mV, code {result[1]:+d}, "
              f"residual {result[2]:+.2f} mV", flush=True)
        return result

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


def step_inputs(baseline_mv, amplitude_mv, delays, reference):
    """PWL of one short differential step a cycle, each at its own delay from a reference edge"""
    low = (baseline_mv - amplitude_mv) * 1e-3
    high = (baseline_mv + amplitude_mv) * 1e-3
    points = [(0.0, low)]
    for cycle, delay in enumerate(delays):
        step = reference + cycle * PERIOD + delay
        points += [(step - 5e-12, low), (step + 5e-12, high),
                   (step + 0.4 * PERIOD, high), (step + 0.4 * PERIOD + 10e-12, low)]
    return points


def sampling_delay(context, amplitude_mv=40.0, span=(-30e-12, 50e-12), resolution=1e-12):
    """Sampling instant after the clock pin crossing, and the aperture from 10 to 90 percent

    A step of +-amplitude around a baseline b flips the decision where the
    sensitivity before the step holds (amplitude + b)/(2 amplitude) of the
    total, so baselines of -0.8 and +0.8 amplitude give the 10 and 90 percent
    points, on the assumption that the slicer is linear before it regenerates.
    """
    delays = np.arange(span[0], span[1] + resolution / 2, resolution)
    reference = START + 12.5e-12
    baselines = [0.0, -0.8 * amplitude_mv, 0.8 * amplitude_mv]
    instances = [(step_inputs(baseline, amplitude_mv, delays, reference), static_trims(0, 0))
                 for baseline in baselines]
    print(f"sampling delay at {context.corner}: {len(delays)} step delays, "
          f"{len(baselines)} baselines", flush=True)
    body, _ = deck_body(instances, len(delays) + 1, mismatch=0)
    _, folder = spice.run(context, "sampling_delay", body)

    instants = []
    for (edges, decisions), baseline in zip(read_decisions(folder, len(baselines), context.vdd), baselines):
        inside = edges > START
        edges, decisions = edges[inside][:len(delays)], decisions[inside][:len(delays)]
        if len(edges) < len(delays):
            raise SlicerError("fewer clock edges than step delays")
        steps = reference + np.arange(len(delays)) * PERIOD + delays
        # Late steps give zeros, so the step delay rises as the decisions fall
        try:
            instants.append(crossing(steps - edges, 1 - decisions))
        except ValueError as error:
            raise SlicerError(f"baseline {baseline:+.0f} mV: {error}") from error
        print(f"  baseline {baseline:+.0f} mV: flip {instants[-1] * 1e12:.2f} ps after the clock pin", flush=True)
    return {"sampling_delay_ps": instants[0] * 1e12,
            "aperture_ps": (instants[2] - instants[1]) * 1e12}


def noise(context, input_mv=20.0, cycles=6):
    """Input-referred slicer noise estimated from gm, node capacitance and integration time"""
    saves = ["v(xs0.intn)", "v(xs0.intp)", "v(xs0.regn)", "v(xs0.regp)",
             "@n.xs0.ninp[gm]", "@n.xs0.ninp[ids]", "@n.xs0.nlatchn[ids]"]
    inputs = [(0.0, input_mv * 1e-3)]
    body, vectors = deck_body([(inputs, static_trims(0, 0))], cycles, mismatch=0, extra_saves=saves)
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
