"""Stripline channel equations"""

import numpy as np
import skrf

LIGHT = 299_792_458.0

# Differential stripline, seen as two uncoupled 50 ohm lines (odd mode)
LENGTH = 20e-3                # die-to-die route on the package
IMPEDANCE = 50.0              # half of the 100 ohm differential termination
EPSILON_R = 3.1               # build-up film; with the skin inductance gives 130 ps over 20 mm
LOSS_TANGENT = 0.015          # epoxy build-up film at the 4 GHz reference
REFERENCE_HZ = 4e9            # Nyquist frequency at 8 Gb/s, where epsilon_r and tan(delta) hold
RDC = 150.0                   # ohm/m, copper trace about 10 um by 12 um
RS = 0.0624                   # ohm/(m sqrt(Hz)), sets 6.0 dB of loss at 4 GHz with the values above

# Djordjevic-Sarkar corner frequencies, outside of which tan(delta) falls off
DIELECTRIC_LOW_HZ = 10e6
DIELECTRIC_HIGH_HZ = 1e12


def external_inductance():
    """L per metre of a homogeneous line of the given impedance and permittivity"""
    return IMPEDANCE * np.sqrt(EPSILON_R) / LIGHT


def reference_capacitance():
    """C per metre at the reference frequency"""
    return np.sqrt(EPSILON_R) / (IMPEDANCE * LIGHT)


def series_impedance(freq):
    """Z = Rdc + (1 + j) Rs sqrt(f) + j w L per metre

    The skin-effect term carries its internal inductance (reactance equal to
    the AC resistance), which keeps Z causal.
    """
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    return RDC + (1 + 1j) * RS * np.sqrt(freq) + 1j * omega * external_inductance()


def permittivity(freq):
    """Complex relative permittivity, Djordjevic-Sarkar wideband Debye model

    epsilon(w) = epsilon_inf + delta / ln(w2/w1) * ln((w2 + jw) / (w1 + jw)),
    with delta and epsilon_inf chosen so that Re(epsilon) = EPSILON_R and
    -Im/Re = LOSS_TANGENT at the reference frequency.
    """
    omega1 = 2 * np.pi * DIELECTRIC_LOW_HZ
    omega2 = 2 * np.pi * DIELECTRIC_HIGH_HZ
    span = np.log(omega2 / omega1)

    def shape(omega):
        return np.log((omega2 + 1j * omega) / (omega1 + 1j * omega)) / span

    reference = shape(2 * np.pi * REFERENCE_HZ)
    delta = -LOSS_TANGENT * EPSILON_R / reference.imag
    epsilon_inf = EPSILON_R - delta * reference.real
    return epsilon_inf + delta * shape(2 * np.pi * np.asarray(freq, dtype=float))


def shunt_admittance(freq):
    """Y = G + j w C = j w C_ref epsilon(w) / epsilon_r per metre"""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1j * omega * reference_capacitance() * permittivity(freq) / EPSILON_R


def rlgc(freq):
    """R, L, G, C per metre at each frequency"""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    impedance = series_impedance(freq)
    admittance = shunt_admittance(freq)
    return impedance.real, impedance.imag / omega, admittance.real, admittance.imag / omega


def line(freq, length=LENGTH, port_ohms=IMPEDANCE):
    """Single-ended two-port of one side, S-parameters at port_ohms (f > 0)"""
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise ValueError("the line is evaluated above DC only")
    impedance = series_impedance(freq)
    admittance = shunt_admittance(freq)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=port_ohms,
                                      z0=np.sqrt(impedance / admittance),
                                      gamma=np.sqrt(impedance * admittance))
    return media.line(length, unit="m")


def differential(freq, length=LENGTH):
    """Mixed-mode four-port of the two uncoupled sides

    Single-ended ports are ordered inp, inn, outp, outn, the order that
    se2gmm pairs. Port 0 of the result is the differential input and port 1
    the differential output, both at 100 ohm.
    """
    side = line(freq, length)
    s = np.zeros((len(side.f), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = side.s[:, 0, 0]
        s[:, near, far] = side.s[:, 0, 1]
        s[:, far, near] = side.s[:, 1, 0]
        s[:, far, far] = side.s[:, 1, 1]
    network = skrf.Network(frequency=side.frequency, s=s, z0=IMPEDANCE)
    network.se2gmm(p=2)
    return network


def s21(freq, length=LENGTH):
    """Differential S21 at 100 ohm, including f = 0"""
    freq = np.asarray(freq, dtype=float)
    result = np.empty(freq.shape, dtype=complex)
    at_dc = freq == 0
    result[at_dc] = 2 * IMPEDANCE / (2 * IMPEDANCE + RDC * length)
    if np.any(~at_dc):
        result[~at_dc] = line(freq[~at_dc], length).s[:, 1, 0]
    return result


def loss_db(transfer):
    """Insertion loss in dB of a complex transfer"""
    transfer = np.asarray(transfer)
    if np.any(transfer == 0) or not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds zeros or non-finite values")
    return -20 * np.log10(np.abs(transfer))


def group_delay(freq, transfer):
    """Group delay -d(phase)/d(omega) at each frequency, from unwrapped phase"""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("group delay needs at least two rising frequencies")
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * np.pi * freq)


def trapezoid_spectrum(freq, width=125e-12, edge=25e-12, start=0.0, amplitude=1.0):
    """Spectrum of a trapezoid pulse

    The pulse is width long at half height with linear 0-100% edges, and its
    rising edge begins at start. It is a box of length width convolved with a
    box of length edge, so its spectrum is a product of two sinc terms.
    """
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(width=125e-12, edge=25e-12, start=100e-12, amplitude=1.0,
                   step=1e-12, duration=4e-9):
    """Far-end differential voltage for a trapezoid from a 50 ohm per side source

    amplitude is the open-circuit differential source voltage, so a matched
    load sees S21 times half of it. Returns time and voltage arrays.
    """
    samples = int(round(duration / step))
    freq = np.fft.rfftfreq(samples, step)
    spectrum = s21(freq) * trapezoid_spectrum(freq, width, edge, start, amplitude) / 2
    voltage = np.fft.irfft(spectrum, samples) / step
    return np.arange(samples) * step, voltage
