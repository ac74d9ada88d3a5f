"""First-cut link model"""

from dataclasses import dataclass, field

import numpy as np

from channel import stripline
from rowlock import measure, tx

UI = 125e-12
STEP = 0.5e-12


@dataclass
class Transmitter:
    swing: float = 0.4
    edge: float = 25e-12
    source_ohms: float = tx.SOURCE_OHMS
    pad: float = tx.PAD_FARADS

    def source(self, bits, t0, axis):
        """Open-circuit differential source voltage, linear edges centred on each boundary"""
        levels = np.where(np.asarray(bits) > 0, self.swing, -self.swing)
        boundaries = t0 + np.arange(1, len(levels)) * UI
        corners_t = [axis[0]]
        corners_v = [levels[0]]
        for index, boundary in enumerate(boundaries, start=1):
            if levels[index] != levels[index - 1]:
                corners_t += [boundary - self.edge / 2, boundary + self.edge / 2]
                corners_v += [levels[index - 1], levels[index]]
        corners_t.append(axis[-1])
        corners_v.append(levels[-1])
        return np.interp(axis, corners_t, corners_v)


@dataclass
class Receiver:
    """Termination and pad of one side, with the CTLE's own input capacitance"""
    ohms: float = 50.0
    pad: float = 150e-15
    ctle_input: float = 0.0
    rscale: float = 1.0
    cscale: float = 1.0

    def admittance(self, freq):
        omega = 2 * np.pi * freq
        return 1 / (self.ohms * self.rscale) + 1j * omega * (self.pad * self.cscale + self.ctle_input)


@dataclass
class Link:
    """Transmitter, channel, termination and CTLE, stepped as a linear system"""
    ctle: object
    transmitter: Transmitter = field(default_factory=Transmitter)
    receiver: Receiver = field(default_factory=Receiver)

    def pad_transfer(self, freq):
        """Receiver pad voltage over open-circuit source voltage, by ABCD of one side"""
        result = np.empty(freq.shape, dtype=complex)
        positive = freq > 0
        if np.any(positive):
            omega = 2 * np.pi * freq[positive]
            line = stripline.line(freq[positive]).a
            source = np.zeros_like(line)
            source[:, 0, 0] = 1
            source[:, 0, 1] = self.transmitter.source_ohms
            source[:, 1, 1] = 1
            pad = np.zeros_like(line)
            pad[:, 0, 0] = 1
            pad[:, 1, 0] = 1j * omega * self.transmitter.pad
            pad[:, 1, 1] = 1
            chain = source @ pad @ line
            load = self.receiver.admittance(freq[positive])
            result[positive] = 1 / (chain[:, 0, 0] + chain[:, 0, 1] * load)

        # divide DC by the series resistances alone
        dc_load = self.receiver.ohms * self.receiver.rscale
        result[~positive] = dc_load / (dc_load + self.transmitter.source_ohms
                                       + stripline.RDC * stripline.LENGTH)
        return result

    def slicer_input(self, bits, t0, duration):
        """Differential CTLE output for a bit sequence launched from t0"""
        samples = int(round(duration / STEP))
        axis = np.arange(samples) * STEP
        source = self.transmitter.source(bits, t0, axis)
        freq = np.fft.rfftfreq(samples, STEP)
        spectrum = np.fft.rfft(source - source[0])
        response = self.pad_transfer(freq) * self.ctle.response(freq)
        output = np.fft.irfft(spectrum * response, samples) + source[0] * response[0].real
        return axis, output


def align_delay(axis, diff, bits, t0, longest=2e-9):
    """Delay from the launch of each bit to the start of its UI at the observed node

    The sent bits are correlated with the observed waveform, and the lag of
    the best match is the delay of the UI boundaries.
    """
    axis = np.asarray(axis, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if axis.size < 2 or axis.size != diff.size or not np.all(np.isfinite(diff)):
        raise measure.MeasureError("waveform missing or garbled")
    bits = np.asarray(bits)
    if bits.size < 8 or bits.min() == bits.max():
        raise measure.MeasureError("too few bits, or one level only, to align")
    grid = np.arange(axis[0], axis[-1], STEP)
    observed = np.interp(grid, axis, diff)
    observed = observed - observed.mean()
    index = np.floor((grid - t0) / UI).astype(int)
    inside = (index >= 0) & (index < bits.size)
    reference = np.zeros_like(grid)
    reference[inside] = np.where(bits[index[inside]] > 0, 1.0, -1.0)

    # correlate through the FFT, with zero padding so that lags do not wrap
    size = 1 << int(np.ceil(np.log2(2 * grid.size)))
    score = np.fft.irfft(np.conj(np.fft.rfft(reference, size)) * np.fft.rfft(observed, size), size)
    lags = int(longest / STEP)
    return float(int(np.argmax(score[:lags])) * STEP)


def sampling_code(table, clock_start, sampling_delay, centre):
    """PI code whose slicer sampling instant lands nearest the eye centre

    table holds the absolute delay of each code from the ck0 crossing to the
    slicer clock pin. Both clock edges sample, so the distance is taken
    modulo one UI. Returns the code and its distance in seconds.
    """
    table = np.asarray(table, dtype=float)
    if table.size != 64 or not np.all(np.isfinite(table)):
        raise measure.MeasureError("the PI table must hold 64 finite delays")
    instants = clock_start + table + sampling_delay
    distance = np.mod(instants - centre + UI / 2, UI) - UI / 2
    code = int(np.argmin(np.abs(distance)))
    return code, float(distance[code])


def phase_distance(first, second):
    """Distance between two instants modulo one UI, in UI"""
    return float(abs(np.mod(first - second + UI / 2, UI) - UI / 2) / UI)


def interpolate_table(codes, delays, period=2 * UI, size=64):
    """Full PI table from delays measured on some codes, linear between them

    The table is periodic: code size sits one period after code 0.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.size != delays.size or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("the PI table needs at least two finite delays, one per code")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(delays) <= 0):
        raise measure.MeasureError("PI codes and their delays must both rise")
    wrapped_codes = np.append(codes, codes[0] + size)
    wrapped_delays = np.append(delays, delays[0] + period)
    return np.interp(np.arange(size), wrapped_codes, wrapped_delays)
