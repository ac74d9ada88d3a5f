"""Ladder runs in ngspice"""


from channel import make_ladder
from rowlock import spice

PORT_OHMS = 50.0


def context(corner="tt", workdir=None):
    """Run context with no cells, since the channel holds no kit devices"""
    folder = workdir or spice.ROOT / "build" / "channel" / corner
    return spice.Context(corner=corner, workdir=folder, cells=[])


def ladder_netlist():
    if not make_ladder.LADDER.is_file():
        raise spice.SpiceError(f"no ladder netlist {make_ladder.LADDER.name}; run build/venv/bin/python -m channel.make_ladder")
    return make_ladder.LADDER.read_text()


def ports(source_p, source_n):
    """50 ohm source and load on each side of the ladder"""
    return f"""{ladder_netlist()}
Rsource_p {source_p} inp {PORT_OHMS:g}
Rsource_n {source_n} inn {PORT_OHMS:g}
Xchannel inp inn outp outn 0 stripline
Rload_p outp 0 {PORT_OHMS:g}
Rload_n outn 0 {PORT_OHMS:g}
"""


def ac_s21(run_context, start=10e6, stop=16e9, points=800, name="ladder_ac"):
    """Differential S21 of the ladder at 100 ohm, from an ngspice AC run

    The source is 1 V differential, so S21 is twice the far-end voltage.
    Returns frequency and complex S21 arrays.
    """
    body = ports("srcp", "srcn") + f"""
Vsource_p srcp 0 DC 0.5 AC 0.5
Vsource_n srcn 0 DC 0.5 AC 0.5 180
.control
ac lin {points} {start:.6g} {stop:.6g}
let s21 = 2 * (v(outp) - v(outn))
let s21_real = real(s21)
let s21_imag = imag(s21)
wrdata s21.dat s21_real s21_imag
let count = length(s21_real)
echo "s21_points = $&count"
.endc
"""
    _, folder = spice.run(run_context, name, body, expect=["s21_points"])
    freq, columns = spice.read_wrdata(folder / "s21.dat", ["real", "imag"])
    if len(freq) != points:
        raise spice.SpiceError(f"{name}: {len(freq)} AC points for {points}")
    return freq, columns["real"] + 1j * columns["imag"]


def pulse(run_context, width=125e-12, edge=25e-12, start=100e-12, amplitude=1.0,
          step=1e-12, duration=4e-9, name="ladder_pulse"):
    """Far-end differential pulse response of the ladder from an ngspice transient

    amplitude is the open-circuit differential source voltage of a trapezoid
    with linear 0-100% edges, matching stripline.trapezoid_spectrum.
    """
    half = amplitude / 2
    corners = [0.0, start, start + edge, start + edge + width - edge, start + edge + width]
    heights = [0.0, 0.0, 1.0, 1.0, 0.0]
    positive = " ".join(f"{time:.6g} {0.5 + half * level:.6g}" for time, level in zip(corners, heights))
    negative = " ".join(f"{time:.6g} {0.5 - half * level:.6g}" for time, level in zip(corners, heights))
    body = ports("srcp", "srcn") + f"""
Vsource_p srcp 0 PWL({positive})
Vsource_n srcn 0 PWL({negative})
.control
tran {step:.6g} {duration:.6g} 0 {step:.6g}
let far = v(outp) - v(outn)
wrdata pulse.dat far
meas tran far_peak max far
.endc
"""
    _, folder = spice.run(run_context, name, body, expect=["far_peak"])
    time, columns = spice.read_wrdata(folder / "pulse.dat", ["far"])
    return time, columns["far"]
