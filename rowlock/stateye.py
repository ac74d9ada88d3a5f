"""Statistical eye at the slicer input"""

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtr, ndtri

from rowlock import measure, model

UI = model.UI
PHASE_STEP_UI = 0.004
VOLTAGE_BIN = 0.1e-3
TARGET_BER = 1e-12


class EyeError(ValueError):
    """The statistical eye got input it cannot use"""


def q_factor(ber):
    """Gaussian tail multiplier of an error rate (7.03 at 1e-12)"""
    if not 0 < ber < 0.5:
        raise EyeError(f"error rate {ber!r} must lie between 0 and 0.5")
    return float(-ndtri(ber))


def deterministic_eye(parameters, window_ui=0.45):
    """Noise-free eye of PRBS7 at the slicer input, through the slicer aperture

    The PRBS7 steady state is folded from its mean zero crossing, so the
    width at 0 V and the height over the window come from every one of the
    127 patterns with all tails in. Each fold holds the bit whose pulse peak
    lies inside it. Returns the eye and the phase of the pulse peak.
    """
    link = parameters.link()
    window = parameters.slicer("d0").window()
    peak, _ = model.pulse_table(link, window).cursor()
    axis, wave = link.periodic_input(2.0 * model.PRBS7 - 1, window, points_per_ui=200)
    step = axis[1] - axis[0]
    passes = measure.crossings(axis, wave, 0.0, "both")
    if passes.size == 0:
        raise EyeError("the PRBS7 input never crosses 0 V")
    mean = np.angle(np.mean(np.exp(2j * np.pi * passes / UI))) / (2 * np.pi)
    origin = (peak - np.mod(peak - mean, 1.0)) * UI
    time = np.arange(3 * axis.size) * step
    eye = measure.eye(time, np.tile(wave, 3), UI, bits=np.tile(model.PRBS7, 3), delay=origin,
                      window_ui=window_ui, t_start=origin + 127 * UI)
    return eye, peak


class StatEye:
    """Distribution of the slicer input for a sent one at each sampling phase

    The bits are taken as independent and equally likely. Each row holds
    the cursor and the ISI taps of one phase, and every ISI bit enters as a
    two-point distribution on a VOLTAGE_BIN grid. Gaussian noise of sigma is
    added when error rates are taken. Phases are in UI after the start of
    the sent bit, PHASE_STEP_UI apart.
    """

    def __init__(self, phases, cursor, isi, sigma, peak=0.0):
        self.phases = np.asarray(phases, dtype=float)
        self.cursor = np.asarray(cursor, dtype=float)
        isi = np.atleast_2d(np.asarray(isi, dtype=float))
        if self.phases.ndim != 1 or self.cursor.shape != self.phases.shape or isi.shape[0] != self.phases.size:
            raise EyeError("phases, cursor and ISI taps must have one row a phase")
        if not (np.all(np.isfinite(self.cursor)) and np.all(np.isfinite(isi))):
            raise EyeError("the taps hold NaN or infinite values")
        if not (np.isfinite(sigma) and sigma > 0):
            raise EyeError(f"noise {sigma!r} must be positive")
        self.sigma = float(sigma)
        self.peak = float(peak)

        # Convolve the two-point distribution of every ISI bit on the voltage grid
        centres = np.rint(self.cursor / VOLTAGE_BIN).astype(np.int64)
        shifts = np.abs(np.rint(isi / VOLTAGE_BIN).astype(np.int64))
        reach = int(np.max(np.sum(shifts, axis=1) + np.abs(centres))) + 1
        self.voltages = np.arange(-reach, reach + 1) * VOLTAGE_BIN
        self.pdf = np.zeros((self.phases.size, self.voltages.size))
        for row, (centre, steps) in enumerate(zip(centres, shifts)):
            line = np.zeros(self.voltages.size)
            line[centre + reach] = 1.0
            for shift in steps[steps != 0]:
                spread = np.zeros_like(line)
                spread[shift:] += line[:-shift]
                spread[:-shift] += line[shift:]
                line = 0.5 * spread
            self.pdf[row] = line

    @classmethod
    def from_parameters(cls, parameters):
        """Eye of a corner's link over two UIs about the pulse peak

        The long tail beyond model.TAPS enters as Gaussian noise of its own
        variance, beside the CTLE and slicer noise and any transmitter noise.
        """
        link = parameters.link()
        table = model.pulse_table(link, parameters.slicer("d0").window())
        peak, _ = table.cursor()
        flat = table.near[:-1].T.reshape(-1)
        points = model.NEAR_POINTS_PER_UI
        phases = peak + np.arange(-1.0, 1.0 + PHASE_STEP_UI / 2, PHASE_STEP_UI)

        # Gather the taps of every bit from 2 UIs after the sent one to TAPS before it
        offsets = np.arange(-2, model.TAPS)
        index = np.rint((phases[:, None] + offsets[None, :]) * points).astype(np.int64)
        inside = (index >= 0) & (index < flat.size)
        taps = np.where(inside, flat[np.clip(index, 0, flat.size - 1)], 0.0)

        # Sum the CTLE, slicer, transmitter and tail noise
        _, tail = table.taps_at(peak % 1.0)
        tail_rms = float(np.sqrt(np.sum(tail ** 2)))
        transmitter = link.transmitter.noise_rms() / link.transmitter.swing
        transmitter_rms = float(transmitter * np.sqrt(np.sum(flat[::points] ** 2)))
        sigma = float(np.sqrt(parameters.noise_rms() ** 2 + tail_rms ** 2 + transmitter_rms ** 2))
        eye = cls(phases, taps[:, offsets == 0][:, 0], taps[:, offsets != 0], sigma, peak)
        eye.tail_rms = tail_rms
        eye.transmitter_rms = transmitter_rms
        return eye

    def below(self, levels):
        """Probability that the input for a sent one plus noise lies below each level, at every phase"""
        levels = np.atleast_1d(np.asarray(levels, dtype=float))
        kernel = ndtr((levels[None, :] - self.voltages[:, None]) / self.sigma)
        return self.pdf @ kernel

    def error_rate(self, offset):
        """Error rate at every phase of a slicer whose residual offset is given

        The slicer decides v + offset + noise > 0, so a one fails below
        -offset and a zero, by symmetry, below +offset.
        """
        below = self.below([-offset, offset])
        return 0.5 * (below[:, 0] + below[:, 1])

    def worst_error_rate(self, offsets):
        """Error rate at every phase of the worse of several slicers"""
        offsets = list(offsets)
        if not offsets:
            raise EyeError("no slicer offsets")
        return np.max([self.error_rate(offset) for offset in offsets], axis=0)

    def map(self, levels):
        """Error rate over phases and thresholds, for the eye contour plot"""
        levels = np.asarray(levels, dtype=float)
        return 0.5 * (self.below(levels) + self.below(-levels))


def jitter_pdf(rj_ui, dither_ui=None, dj_ui=0.0, step=PHASE_STEP_UI):
    """Timing distribution on a grid of step, centred on zero

    Random jitter is Gaussian of rj_ui rms, the dither is a histogram of
    measured deviations, and DJ is dual-Dirac of dj_ui peak to peak.
    """
    if not (np.isfinite(rj_ui) and rj_ui >= 0) or not (np.isfinite(dj_ui) and dj_ui >= 0):
        raise EyeError("jitter must be finite and not negative")
    reach = 8 * rj_ui + dj_ui / 2
    if dither_ui is not None:
        dither_ui = np.asarray(dither_ui, dtype=float)
        if dither_ui.size == 0 or not np.all(np.isfinite(dither_ui)):
            raise EyeError("the dither histogram is empty or not finite")
        reach += np.max(np.abs(dither_ui))
    half = int(np.ceil(reach / step)) + 1
    grid = np.arange(-half, half + 1) * step
    pdf = np.zeros(grid.size)
    pdf[half] = 1.0

    # Fold in each part
    if rj_ui > 0:
        edges = np.append(grid - step / 2, grid[-1] + step / 2)
        gauss = np.diff(ndtr(edges / rj_ui))
        pdf = np.convolve(pdf, gauss / gauss.sum(), mode="same")
    if dither_ui is not None:
        counts = np.bincount(np.rint(dither_ui / step).astype(np.int64) + half, minlength=grid.size)
        pdf = np.convolve(pdf, counts / counts.sum(), mode="same")
    if dj_ui > 0:
        shift = int(round(dj_ui / 2 / step))
        pdf = 0.5 * (np.roll(pdf, shift) + np.roll(pdf, -shift))
    return grid, pdf / pdf.sum()


def jitter_pdfs(rj_ui, dither_rows, dj_ui=0.0, step=PHASE_STEP_UI):
    """Timing distribution of each row of measured deviations, with RJ and DJ, on one shared grid

    Unlike jitter_pdf, each row's deviations keep their mean, so a row
    that sits off zero gives a distribution centred off zero.
    """
    rows = np.atleast_2d(np.asarray(dither_rows, dtype=float))
    if rows.ndim != 2 or rows.size == 0 or not np.all(np.isfinite(rows)):
        raise EyeError("the dither rows are empty or not finite")
    shared_grid, shared = jitter_pdf(rj_ui, dj_ui=dj_ui, step=step)
    half = int(np.ceil((np.max(np.abs(rows)) + shared_grid[-1]) / step)) + 1
    grid = np.arange(-half, half + 1) * step
    counts = np.zeros((rows.shape[0], grid.size))
    index = np.rint(rows / step).astype(np.int64) + half
    np.add.at(counts, (np.repeat(np.arange(rows.shape[0]), rows.shape[1]), index.reshape(-1)), 1.0)
    pdfs = np.array([np.convolve(line, shared, mode="same") for line in counts])
    return grid, pdfs / pdfs.sum(axis=1, keepdims=True)


def with_jitters(rates, grid, pdfs):
    """Error rate against phase under each row of timing distributions, one column a row"""
    half = grid.size // 2
    padded = np.concatenate([np.full(half, 0.5), rates, np.full(half, 0.5)])
    return np.lib.stride_tricks.sliding_window_view(padded, grid.size) @ np.atleast_2d(pdfs).T


def with_jitter(rates, jitter):
    """Error rate against phase after the sampling instant is spread by a timing distribution"""
    grid, pdf = jitter
    half = grid.size // 2
    padded = np.concatenate([np.full(half, 0.5), rates, np.full(half, 0.5)])
    return np.convolve(padded, pdf[::-1], mode="valid")


def opening(phases, rates, target=TARGET_BER):
    """Width, left and right edge of the open region about the lowest error rate

    The edges are interpolated on the logarithm of the rate. Returns zeros
    and the phase of the lowest rate when no phase reaches the target.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.size != rates.size or phases.size < 3 or not np.all(np.isfinite(rates)):
        raise EyeError("phases and error rates must match and be finite")
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0, phases[best], phases[best]
    logs = np.log10(np.maximum(rates, 1e-300))
    level = np.log10(target)
    left = best
    while left > 0 and logs[left - 1] <= level:
        left -= 1
    right = best
    while right < phases.size - 1 and logs[right + 1] <= level:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise EyeError("the open region reaches the end of the phases")
    left_edge = np.interp(level, [logs[left], logs[left - 1]], [phases[left], phases[left - 1]])
    right_edge = np.interp(level, [logs[right], logs[right + 1]], [phases[right], phases[right + 1]])
    return float(right_edge - left_edge), float(left_edge), float(right_edge)


def centred_margin(phases, rates, centre, target=TARGET_BER):
    """Twice the distance from a sampling phase to the nearer edge of the target-rate opening

    A phase outside the opening, or an eye with no opening, gives a margin
    below zero.
    """
    _, left, right = opening(phases, rates, target)
    return float(2 * min(centre - left, right - centre))


def voltage_edges(eye, phase, grid, pdfs, target=TARGET_BER, chunk=256):
    """Target-rate edge of the inputs for a sent one at one phase, under each row of timing distributions

    The input for a sent one, noise and timing spread included, lies above
    the edge with probability 1 - target, and the zeros mirror it.
    """
    row = int(np.argmin(np.abs(eye.phases - phase)))
    if abs(eye.phases[row] - phase) > PHASE_STEP_UI:
        raise EyeError(f"phase {phase:.3f} UI lies outside the eye")
    rows = row + np.rint(np.asarray(grid) / PHASE_STEP_UI).astype(np.int64)
    if rows.min() < 0 or rows.max() >= eye.phases.size:
        raise EyeError("the timing spread reaches beyond the eye's phases")
    pdfs = np.atleast_2d(pdfs)

    # Add the noise and accumulate from the low side
    half = int(np.ceil(12 * eye.sigma / VOLTAGE_BIN))
    bins = (np.arange(-half, half + 2) - 0.5) * VOLTAGE_BIN
    gauss = np.diff(ndtr(bins / eye.sigma))
    levels = (np.arange(eye.voltages.size + gauss.size - 1) - half) * VOLTAGE_BIN + eye.voltages[0] + VOLTAGE_BIN / 2
    edges = []
    for start in range(0, pdfs.shape[0], chunk):
        lines = pdfs[start:start + chunk] @ eye.pdf[rows]
        cumulative = np.maximum(np.cumsum(fftconvolve(lines, gauss[None, :], axes=1), axis=1), 1e-300)
        above = cumulative >= target
        first = np.argmax(above, axis=1)
        if not np.all(above.any(axis=1)) or np.any(first == 0):
            raise EyeError("the target rate lies outside the voltage grid")
        picked = np.arange(lines.shape[0])
        low, high = np.log10(cumulative[picked, first - 1]), np.log10(cumulative[picked, first])
        fraction = (np.log10(target) - low) / (high - low)
        edges.append(levels[first - 1] + fraction * VOLTAGE_BIN)
    return np.concatenate(edges)


def voltage_margin(eye, phase, offsets, jitter=None, target=TARGET_BER):
    """Smallest distance from a slicer's threshold to the target-rate edge of the inputs, at one phase

    With a slicer offset r the margin on each side is the edge less |r|,
    and the worse slicer is taken. Returns the margin and the edge.
    """
    offsets = list(offsets)
    if not offsets:
        raise EyeError("no slicer offsets")
    grid, weights = (np.zeros(1), np.ones(1)) if jitter is None else jitter
    edge = float(voltage_edges(eye, phase, grid, weights, target)[0])
    return edge - max(abs(offset) for offset in offsets), edge
