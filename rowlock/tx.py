"""Bench transmitter and clocks"""

# Every edge here is a linear PWL or PULSE ramp whose 0 to 100% time is the
# edge argument, centred on the nominal transition instant (10-90% is 0.8 of it).

SOURCE_OHMS = 50.0
PAD_FARADS = 150e-15
CLOCK_OHMS = 100.0
CODE_OHMS = 1e3


def prbs7(n_bits, seed=0x7F):
    """PRBS7 bits from the Fibonacci register of x^7 + x^6 + 1

    Each output bit is the new feedback bit, so seed 0x7F starts 0000001.
    """
    if n_bits < 0:
        raise ValueError(f"negative bit count {n_bits}")
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed:#x} must be a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(n_bits):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def number(value):
    """SPICE text of a number or of a parameter such as {vdd}"""
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def pwl_lines(name, plus, minus, points, prefix=""):
    """Voltage source with a PWL list, wrapped on continuation lines"""
    pairs = [f"{time:.6g} {number(level)}" for time, level in points]
    lines = [f"{name} {plus} {minus} {prefix}PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines[-1] += ")"
    return lines


def level_points(levels, ui, edge, t0):
    """Corner points of a ramped level sequence, one level per UI from t0"""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        crossing = t0 + k * ui
        points.append((crossing - edge / 2, levels[k - 1]))
        points.append((crossing + edge / 2, levels[k]))
    return points


def check_timing(ui, edge, t0):
    if not ui > 0:
        raise ValueError(f"unit interval {ui} must be positive")
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be positive and shorter than the interval {ui}")
    if t0 < edge / 2:
        raise ValueError(f"start {t0} leaves no room for the first half edge")


def check_bits(bits):
    bits = [int(bit) for bit in bits]
    if not bits:
        raise ValueError("empty bit sequence")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return bits


def driver_lines(name, source_p, source_n, outp, outn, ground):
    """Series resistors and pads behind a pair of sources"""
    return [
        "* Bench driver resistors and pads, not scaled by rscale or cscale (bench, not IP)",
        f"R{name}_p {source_p} {outp} {SOURCE_OHMS:g}",
        f"R{name}_n {source_n} {outn} {SOURCE_OHMS:g}",
        f"C{name}_p {outp} {ground} {PAD_FARADS:.6g}",
        f"C{name}_n {outn} {ground} {PAD_FARADS:.6g}",
    ]


def transmitter(bits, ui=125e-12, edge=25e-12, swing=0.4, cm=0.5, t0=100e-12,
                outp="txp", outn="txn", ground="0", name="tx", ac=0.0):
    """Differential NRZ source, 50 ohm per side with a 150 fF pad

    Bit k is sent from t0 + k*ui, and the line holds bits[0] before t0. A one
    drives outp high. swing is the differential peak-to-peak launched into a
    matched 100 ohm load, so each open-circuit source swings cm +- swing/2.
    A nonzero ac gives the open-circuit differential magnitude for AC runs.
    """
    bits = check_bits(bits)
    check_timing(ui, edge, t0)
    if not swing > 0:
        raise ValueError(f"swing {swing} must be positive")
    half = swing / 2
    positive = [cm + half if bit else cm - half for bit in bits]
    negative = [cm - half if bit else cm + half for bit in bits]
    source_p, source_n = f"{name}_srcp", f"{name}_srcn"

    ac_p = f"AC {ac / 2:.6g} " if ac else ""
    ac_n = f"AC {ac / 2:.6g} 180 " if ac else ""

    lines = [f"* Transmitter {name}"]
    lines += pwl_lines(f"V{name}_p", source_p, ground, level_points(positive, ui, edge, t0), ac_p)
    lines += pwl_lines(f"V{name}_n", source_n, ground, level_points(negative, ui, edge, t0), ac_n)
    lines += driver_lines(name, source_p, source_n, outp, outn, ground)
    return "\n".join(lines) + "\n"


def quiet(cm=0.5, outp="txp", outn="txn", ground="0", name="tx", differential=0.0):
    """Far end quiet: both sides at the common mode behind the same 50 ohm and pads

    A nonzero differential is the DC level that the far end launches into a
    matched 100 ohm load, so each open-circuit source sits that far from the
    common mode.
    """
    source_p, source_n = f"{name}_srcp", f"{name}_srcn"
    lines = [
        f"* Quiet transmitter {name}",
        f"V{name}_p {source_p} {ground} DC {cm + differential:.6g}",
        f"V{name}_n {source_n} {ground} DC {cm - differential:.6g}",
    ]
    lines += driver_lines(name, source_p, source_n, outp, outn, ground)
    return "\n".join(lines) + "\n"


def quadrature_clocks(freq=4e9, edge=25e-12, t0=100e-12, vdd="{vdd}", ground="0",
                      nodes=("ck0", "ck90", "ck180", "ck270")):
    """Four 50% clocks, each 90 degrees later than the one before, through 100 ohm

    ck0 rises through half supply at t0, and ck90 a quarter period later.
    """
    if not freq > 0:
        raise ValueError(f"clock frequency {freq} must be positive")
    period = 1.0 / freq
    check_timing(period / 2, edge, t0)
    if len(nodes) != 4:
        raise ValueError("four clock nodes are needed")
    width = period / 2 - edge

    lines = ["* Quadrature clocks"]
    for index, node in enumerate(nodes):
        delay = t0 + index * period / 4 - edge / 2
        lines.append(f"V{node} {node}_src {ground} PULSE(0 {number(vdd)} {delay:.6g} {edge:.6g} "
                     f"{edge:.6g} {width:.6g} {period:.6g})")
        lines.append(f"R{node} {node}_src {node} {CLOCK_OHMS:g}")
    return "\n".join(lines) + "\n"


def code_bits(code, width):
    """Bits of a code, least significant first; negative codes are two's complement"""
    if not -(1 << (width - 1)) <= code < (1 << width):
        raise ValueError(f"code {code} does not fit in {width} bits")
    code &= (1 << width) - 1
    return [(code >> index) & 1 for index in range(width)]


def code_sources(name, bits, code=0, schedule=(), edge=20e-12, vdd="{vdd}", ground="0",
                 node_format="{name}{index}"):
    """Code bits at 0 or vdd through 1 kohm

    bits is the bus width. With a schedule of (time, code) pairs the code
    steps at each time, with a ramp of one edge starting there. Node names
    come from node_format, e.g. pid0 to pid5.
    """
    if bits < 1:
        raise ValueError(f"code width {bits} must be at least 1")
    if not edge > 0:
        raise ValueError(f"edge {edge} must be positive")
    times = [time for time, _ in schedule]
    if any(later - earlier <= edge for earlier, later in zip(times, times[1:])):
        raise ValueError("schedule times must rise by more than one edge")
    if times and times[0] <= 0:
        raise ValueError("schedule must start after time zero")
    codes = [code_bits(code, bits)] + [code_bits(value, bits) for _, value in schedule]

    lines = [f"* Code {name}"]
    for index in range(bits):
        node = node_format.format(name=name, index=index)
        levels = [vdd if word[index] else 0.0 for word in codes]
        if len(levels) == 1 or len(set(map(str, levels))) == 1:
            lines.append(f"V{node} {node}_src {ground} DC {number(levels[0])}")
        else:
            points = [(0.0, levels[0])]
            for step, time in enumerate(times, start=1):
                if levels[step] != levels[step - 1]:
                    points.append((time, levels[step - 1]))
                    points.append((time + edge, levels[step]))
            lines += pwl_lines(f"V{node}", f"{node}_src", ground, points)
        lines.append(f"R{node} {node}_src {node} {CODE_OHMS:g}")
    return "\n".join(lines) + "\n"
