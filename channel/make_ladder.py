"""Stripline ladder generator"""

import argparse
import re
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from channel import stripline

LADDER = Path(__file__).resolve().parent / "stripline_ladder.spice"

# Sections per side. 26 would hold S21 within 0.5 dB and 2 degrees to 16 GHz,
# but the pulse peak then arrives 4 ps early, and 34 keep it within 3 ps.
SECTIONS = 34

# Fit band and branch poles
FIT_LOW_HZ = 10e6
FIT_HIGH_HZ = 25e9
CHECK_HIGH_HZ = 16e9
# Poles stop at 50 GHz (time constants of 3.2 ps and up) because the series
# nodes between branches carry no capacitance, so a faster branch is a stiff
# mode for a transient run at a 4 ps step.
BRANCH_POLES_HZ = np.logspace(np.log10(6e6), np.log10(50e9), 6)
SHORTEST_TIME_CONSTANT = 3e-12

# Delay trim grid
TRIM_STEP = 5e-4
TRIM_COUNT = 41


def fit_frequencies():
    return np.logspace(np.log10(FIT_LOW_HZ), np.log10(FIT_HIGH_HZ), 300)


def skin_fit():
    """Parallel R-L branches in series, fitted to the skin term (1 + j) Rs sqrt(f)

    Each branch R_k || L_k adds R_k s / (s + w_k) with w_k = R_k / L_k. A
    series resistor and inductor stand for the poles below and above the set.
    Returns branch resistances, pole frequencies in rad/s, and the extra
    series resistance and inductance, all per metre.
    """
    freq = fit_frequencies()
    s = 2j * np.pi * freq
    target = (1 + 1j) * stripline.RS * np.sqrt(freq)
    poles = 2 * np.pi * BRANCH_POLES_HZ
    columns = np.array([s / (s + pole) for pole in poles] + [np.ones_like(s), s]).T

    # Weight each row by the target so the fit is relative over the band
    scaled = columns / np.abs(target)[:, None]
    wanted = target / np.abs(target)
    weights, _ = nnls(np.vstack([scaled.real, scaled.imag]), np.concatenate([wanted.real, wanted.imag]))
    return weights[:-2], poles, weights[-2], weights[-1]


def skin_model(freq, fit):
    resistances, poles, extra_resistance, extra_inductance = fit
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    branches = sum(resistance * s / (s + pole) for resistance, pole in zip(resistances, poles))
    return branches + extra_resistance + extra_inductance * s


def dielectric_fit():
    """Series R-C branches beside a plain capacitor, fitted to C(w) = Y(w) / jw

    Each branch C_k in series with R_k adds C_k / (1 + jw/w_k), w_k = 1/(R_k C_k).
    Capacitance and conductance are weighted apart because the loss part is
    only about 1.5% of the whole.
    """
    freq = fit_frequencies()
    s = 2j * np.pi * freq
    target = stripline.shunt_admittance(freq) / s
    poles = 2 * np.pi * BRANCH_POLES_HZ
    columns = np.array([1 / (1 + s / pole) for pole in poles] + [np.ones_like(s)]).T
    system = np.vstack([columns.real / np.abs(target.real)[:, None],
                        columns.imag / np.abs(target.imag)[:, None]])
    wanted = np.concatenate([np.sign(target.real), np.sign(target.imag)])
    weights, _ = nnls(system, wanted)
    return weights[:-1], poles, weights[-1]


def dielectric_model(freq, fit):
    capacitances, poles, plain = fit
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * (plain + sum(capacitance / (1 + s / pole) for capacitance, pole in zip(capacitances, poles)))


def fit_errors(skin, dielectric, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    """Worst relative errors of R, internal L, G and C in a band"""
    freq = np.logspace(np.log10(low), np.log10(high), 200)
    target_skin = (1 + 1j) * stripline.RS * np.sqrt(freq)
    model_skin = skin_model(freq, skin)
    target_shunt = stripline.shunt_admittance(freq)
    model_shunt = dielectric_model(freq, dielectric)
    return {
        "R": np.max(np.abs(model_skin.real / target_skin.real - 1)),
        "L internal": np.max(np.abs(model_skin.imag / target_skin.imag - 1)),
        "G": np.max(np.abs(model_shunt.real / target_shunt.real - 1)),
        "C": np.max(np.abs(model_shunt.imag / target_shunt.imag - 1)),
    }


def ladder_s21(freq, skin, dielectric, sections, trim, port_ohms=stripline.IMPEDANCE):
    """S21 of one side of the ladder between port_ohms ports, by cascading pi sections"""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    step = stripline.LENGTH / sections
    series = step * (stripline.RDC + skin_model(freq, skin) + s * stripline.external_inductance() * trim)
    capacitances, poles, plain = dielectric
    shunt = step * s * (plain * trim + sum(c / (1 + s / pole) for c, pole in zip(capacitances, poles)))

    # Half shunt, series, half shunt, then the whole ladder
    one = np.ones_like(s)
    half = np.array([[one, 0 * one], [shunt / 2, one]]).transpose(2, 0, 1)
    middle = np.array([[one, series], [0 * one, one]]).transpose(2, 0, 1)
    section = half @ middle @ half
    chain = np.broadcast_to(np.eye(2), section.shape).astype(complex)
    for _ in range(sections):
        chain = chain @ section
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / port_ohms + c * port_ohms + d)


def ladder_errors(skin, dielectric, sections, trim, high=CHECK_HIGH_HZ):
    """Worst S21 magnitude (dB) and phase (degrees) difference from the line up to high"""
    freq = np.linspace(20e6, high, 400)
    ladder = ladder_s21(freq, skin, dielectric, sections, trim)
    analytic = stripline.s21(freq)
    magnitude = np.abs(20 * np.log10(np.abs(ladder / analytic)))
    phase = np.abs(np.degrees(np.unwrap(np.angle(ladder)) - np.unwrap(np.angle(analytic))))
    return magnitude.max(), phase.max()


def delay_trim(skin, dielectric, sections=SECTIONS):
    """Scale of the external L and plain C that gives the least phase error to 16 GHz

    A lumped ladder gains phase as the cube of frequency. Running it slightly
    short of the line's delay trades that for a linear lag and about halves the
    sections needed for the phase. The trim is taken from a fixed grid so it is repeatable.
    """
    trims = 1 - TRIM_STEP * np.arange(TRIM_COUNT)
    phases = [ladder_errors(skin, dielectric, sections, trim)[1] for trim in trims]
    return float(trims[int(np.argmin(phases))])


def time_constants(text):
    """Time constants of the skin (L/R) and dielectric (RC) branches of a ladder netlist"""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([RLC])(\S+_(?:skin|diel)\d+)\s+\S+\s+\S+\s+(\S+)\s*$", line)
        if match:
            values.setdefault(match.group(2), {})[match.group(1)] = float(match.group(3))
    constants = []
    for name, parts in values.items():
        if "R" not in parts or len(parts) != 2:
            raise ValueError(f"branch {name} lacks its resistor or its reactive element")
        constants.append(parts["L"] / parts["R"] if "L" in parts else parts["R"] * parts["C"])
    if not constants:
        raise ValueError("no skin or dielectric branches in the netlist")
    return np.array(constants)


def value(number):
    return f"{number:.6g}"


def side_lines(prefix, first, last, skin, dielectric, trim, sections=SECTIONS, length=stripline.LENGTH):
    """Ladder of one side from node first to node last"""
    step = length / sections
    resistances, skin_poles, extra_resistance, extra_inductance = skin
    capacitances, dielectric_poles, plain = dielectric
    nodes = [first] + [f"{prefix}{k}" for k in range(1, sections)] + [last]
    lines = []

    for k in range(sections):
        lines.append(f"* {prefix} series section {k + 1}")

        # Series conductor: DC and outer resistance, external inductance, skin branches
        chain = [nodes[k]] + [f"{prefix}{k}_s{j}" for j in range(len(resistances) + 1)] + [nodes[k + 1]]
        resistance = (stripline.RDC + extra_resistance) * step
        inductance = (stripline.external_inductance() * trim + extra_inductance) * step
        lines.append(f"R{prefix}{k}_dc {chain[0]} {chain[1]} {value(resistance)}")
        lines.append(f"L{prefix}{k}_ext {chain[1]} {chain[2]} {value(inductance)}")
        for j, (branch, pole) in enumerate(zip(resistances, skin_poles)):
            left, right = chain[j + 2], chain[j + 3]
            lines.append(f"R{prefix}{k}_skin{j} {left} {right} {value(branch * step)}")
            lines.append(f"L{prefix}{k}_skin{j} {left} {right} {value(branch * step / pole)}")

    # Shunt dielectric at every node, half at each end of the ladder
    lines.append(f"* {prefix} shunt nodes")
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"C{prefix}{k}_c {node} vss {value(plain * trim * step * share)}")
        for j, (capacitance, pole) in enumerate(zip(capacitances, dielectric_poles)):
            if capacitance <= 0:
                continue
            branch = capacitance * step * share
            lines.append(f"R{prefix}{k}_diel{j} {node} {prefix}{k}_d{j} {value(1 / (pole * branch))}")
            lines.append(f"C{prefix}{k}_diel{j} {prefix}{k}_d{j} vss {value(branch)}")
    return lines


def fits():
    skin = skin_fit()
    dielectric = dielectric_fit()

    # Drop unused skin branches so no branch has a zero resistor
    keep = skin[0] > 0
    return (skin[0][keep], skin[1][keep], skin[2], skin[3]), dielectric


def ladder_text(sections=SECTIONS):
    skin, dielectric = fits()
    trim = delay_trim(skin, dielectric, sections)
    lines = [
        "* Stripline channel ladder",
        "* Generated by channel/make_ladder.py from channel/stripline.py; do not edit, rerun",
        "* python3 -m channel.make_ladder instead.",
        "* The channel belongs to the bench, not the IP, so no element is scaled by rscale or cscale.",
        "* Each side is a 50 ohm line of the odd-mode view, returned through vss.",
        f"* External L and plain C are trimmed to {trim:.4f} of the line's to offset the ladder's dispersion.",
        ".subckt stripline inp inn outp outn vss",
    ]
    lines += side_lines("p", "inp", "outp", skin, dielectric, trim, sections)
    lines += side_lines("n", "inn", "outn", skin, dielectric, trim, sections)
    lines.append(".ends stripline")
    return "\n".join(lines) + "\n", skin, dielectric


def main():
    parser = argparse.ArgumentParser(description="Write the stripline ladder netlist")
    parser.add_argument("--out", type=Path, default=LADDER, help="netlist path (default: the committed ladder)")
    arguments = parser.parse_args()

    # Fit the branches
    print(f"fitting skin and dielectric branches, {SECTIONS} sections per side", flush=True)
    text, skin, dielectric = ladder_text()
    for name, error in fit_errors(skin, dielectric).items():
        print(f"fit error {name} = {100 * error:.2f} % (10 MHz to 25 GHz)")
    print(f"skin branches = {len(skin[0])}, dielectric branches = {int(np.sum(dielectric[0] > 0))}")

    # Check the time constants and the cascade
    shortest = time_constants(text).min()
    print(f"shortest branch time constant = {shortest * 1e12:.2f} ps")
    if shortest < SHORTEST_TIME_CONSTANT:
        raise SystemExit(f"a branch time constant of {shortest * 1e12:.2f} ps is below 3 ps")
    trim = delay_trim(skin, dielectric)
    _, inductance, _, capacitance = stripline.rlgc(CHECK_HIGH_HZ)
    section_delay = stripline.LENGTH / SECTIONS * np.sqrt(inductance * capacitance) * trim
    print(f"delay trim = {trim:.4f}, section delay = {section_delay * 1e12:.2f} ps, "
          f"Bragg cutoff = {1 / (np.pi * section_delay) / 1e9:.0f} GHz")
    for high in (8e9, CHECK_HIGH_HZ):
        magnitude, phase = ladder_errors(skin, dielectric, SECTIONS, trim, high)
        print(f"cascade against analytic to {high / 1e9:.0f} GHz: {magnitude:.3f} dB, {phase:.2f} deg")

    # Write the netlist
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}, {text.count(chr(10))} lines")


if __name__ == "__main__":
    main()
