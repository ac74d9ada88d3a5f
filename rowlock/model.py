"""Link model"""

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from channel import stripline
from rowlock import loop, measure, tx
from rowlock.ctle import Ctle

UI = 125e-12
STEP = 0.5e-12
CODES = loop.CODES
ClockRecovery = loop.ClockRecovery
SLICERS = ("d0", "d1", "e0", "e1")
DATA_MODES = ("prbs7", "quiet", "zeros", "ones")
TRIM_RANGE = (-8, 7)
PRBS7 = np.array(tx.prbs7(127), dtype=np.int8)

SLICER_SET = set(SLICERS)
# The demultiplexer retimes d1 on clk_db half a period before d0 on clk_d, so
# bit 0 of each word, the oldest, is a d1 decision one UI before the word's
# first d0 decision, and edge bit n follows data bit n.
SLOT_SLICERS = ("d1", "d0") * 4 + ("e1", "e0") * 4
FIRST_SLOT_UI = -1.0
SLOT_UI = np.tile(np.arange(8.0) + FIRST_SLOT_UI, 2)
EDGE_MASK = np.repeat([0.0, 1.0], 8)
# Slots clocked by clkb, whose pair skew moves them
DATA_COMPLEMENT_MASK = np.array([name == "d1" for name in SLOT_SLICERS], dtype=float)
EDGE_COMPLEMENT_MASK = np.array([name == "e1" for name in SLOT_SLICERS], dtype=float)

# Pulse response grids. The fine grid holds the first TAPS UIs of a pulse
# and the coarse one its tail, which lasts about a microsecond. Each FFT
# period is long enough that the wrapped tail stays below 3 uV.
NEAR_POINTS_PER_UI = 1000
NEAR_SPAN_UI = 1024
TAIL_POINTS_PER_UI = 4
BANDWIDTH = 100e9
TAIL_SPAN_UI = 16384
TAIL_BLOCK_RATIO = 8
PULSE_LEAD_UI = 8
TAPS = 40
LOOKAHEAD = 256


class ModelError(ValueError):
    """The model got parameters or inputs it cannot use"""


# Blocks

@dataclass
class Transmitter:
    """Bench transmitter: open-circuit source of +-swing behind 50 ohm and a pad

    A swing of 0.4 V launches 400 mVppd into a matched 100 ohm load. edge is
    the 0 to 100% rise time. rj_s and dj_s are the jitter of its edges (rms,
    and dual-Dirac peak to peak) and snr_db the ratio of the launch to its
    own noise (None for a noiseless source).
    """
    swing: float = 0.4
    edge: float = 25e-12
    source_ohms: float = tx.SOURCE_OHMS
    pad: float = tx.PAD_FARADS
    rj_s: float = 0.3e-12
    dj_s: float = 0.0
    snr_db: float | None = None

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

    def pulse_spectrum(self, freq, start):
        """Spectrum of one bit of +swing whose UI begins at start"""
        return stripline.trapezoid_spectrum(freq, UI, self.edge, start - self.edge / 2, self.swing)

    def noise_rms(self):
        if self.snr_db is None:
            return 0.0
        return self.swing / 2 * 10 ** (-self.snr_db / 20)


@dataclass
class Channel:
    """One side of the differential stripline as an ABCD chain (RLGC of channel.stripline)"""
    length: float = stripline.LENGTH

    def rlgc(self, freq):
        """R, L, G and C per metre"""
        return stripline.rlgc(freq)

    def abcd(self, freq):
        return stripline.line(freq, self.length).a

    def dc_ohms(self):
        return stripline.RDC * self.length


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
class Slicer:
    """StrongARM slicer with its trim, as the model decides

    The decision is 1 when v + offset + (trim + cal/2) * lsb + noise > 0. The
    sampling instant lies sampling_delay after the rising crossing of the
    clock pin, and the slicer weighs its input evenly over a window whose 10
    to 90% span is the aperture.
    """
    offset: float = 0.0
    trim_lsb: float = 10.23e-3
    aperture: float = 13e-12
    sampling_delay: float = 6.32e-12
    noise: float = 1.43e-3

    def window(self):
        return self.aperture / 0.8

    def threshold(self, trim, cal):
        return self.offset + (trim + 0.5 * cal) * self.trim_lsb

    def residual(self, trim):
        return self.offset + trim * self.trim_lsb


@dataclass
class PhaseInterpolator:
    """Absolute code-to-delay table, ck0 pin crossing to slicer clock pin crossing"""
    table: np.ndarray
    period: float = 2 * UI

    def __post_init__(self):
        self.table = check_table("PI table", self.table)

    def delay(self, code):
        """Delay of an unwrapped code, which may leave 0..63 by whole turns"""
        code = np.asarray(code)
        return self.table[code % CODES] + (code // CODES) * self.period

    def inl(self):
        """Largest distance of the table from its least-squares straight line"""
        codes = np.arange(CODES)
        slope, intercept = np.polyfit(codes, self.table, 1)
        return float(np.max(np.abs(self.table - (slope * codes + intercept))))

    def steps(self):
        return measure.pi_steps(self.table, self.period)


def check_table(name, values):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ModelError(f"{name} must hold {CODES} finite delays")
    # A measured table may step back by a little, which the loop must then live with, but a step of
    # an eighth of a turn either way means a table that was unwrapped wrongly
    steps = np.diff(table)
    if np.any(np.abs(steps) >= 2 * UI / 8) or not 0 < table[-1] - table[0] < 2 * UI:
        raise ModelError(f"{name} must run over less than one turn of {2 * UI * 1e12:.0f} ps in steps "
                         f"under {2 * UI / 8 * 1e12:.2f} ps")
    return table


@dataclass
class Link:
    """Transmitter, channel, termination and CTLE, stepped as a linear system"""
    ctle: object
    transmitter: Transmitter = field(default_factory=Transmitter)
    receiver: Receiver = field(default_factory=Receiver)
    channel: Channel = field(default_factory=Channel)

    def pad_transfer(self, freq):
        """Receiver pad voltage over open-circuit source voltage, by ABCD of one side"""
        result = np.empty(freq.shape, dtype=complex)
        positive = freq > 0
        if np.any(positive):
            omega = 2 * np.pi * freq[positive]
            line = self.channel.abcd(freq[positive])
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

        # Divide DC by the series resistances alone
        dc_load = self.receiver.ohms * self.receiver.rscale
        result[~positive] = dc_load / (dc_load + self.transmitter.source_ohms + self.channel.dc_ohms())
        return result

    def transfer(self, freq):
        return self.pad_transfer(freq) * self.ctle.response(freq)

    def slicer_input(self, bits, t0, duration):
        """Differential CTLE output for a bit sequence launched from t0, on a 0.5 ps grid

        The line holds the first bit's level before t0 and the last bit's
        after the sequence, as the bench transmitter does. The waveform is a
        sum of pulse responses, tails included.
        """
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ModelError("bits must be a non-empty sequence of 0 and 1")
        axis = np.arange(int(round(duration / STEP))) * STEP
        levels = 2 * bits.astype(np.int8) - 1
        since = (axis - t0) / UI
        first = np.floor(since).astype(np.int64)
        stream = SymbolStream(before=levels[0])
        stream.append(np.concatenate([levels, np.full(max(int(first.max()) + 1 - levels.size, 0),
                                                      levels[-1], dtype=np.int8)]))
        return axis, stream.voltage(pulse_table(self, 0.0), first, since - first)

    def spectrum(self, freq, start, window=0.0):
        """Spectrum at the slicer input of one bit of +swing whose UI begins at start

        Above BANDWIDTH the spectrum is taken as zero, where the channel has
        removed it, so the link is evaluated over that band alone.
        """
        result = np.zeros(freq.shape, dtype=complex)
        inside = freq <= BANDWIDTH
        result[inside] = self.transmitter.pulse_spectrum(freq[inside], start) * self.transfer(freq[inside])
        if window > 0:
            result *= np.sinc(freq * window)
        return result

    def pulse_response(self, window=0.0, points_per_ui=NEAR_POINTS_PER_UI, span_ui=NEAR_SPAN_UI):
        """Slicer input for one bit of +swing, against time from the start of its UI

        The response starts PULSE_LEAD_UI before the bit. A window above zero
        averages it over that span centred on each point, as a slicer with an
        aperture sees it.
        """
        step = UI / points_per_ui
        samples = span_ui * points_per_ui
        freq = np.fft.rfftfreq(samples, step)
        response = np.fft.irfft(self.spectrum(freq, PULSE_LEAD_UI * UI, window), samples) / step
        return (np.arange(samples) - PULSE_LEAD_UI * points_per_ui) * step, response

    def periodic_input(self, levels, window=0.0, points_per_ui=NEAR_POINTS_PER_UI):
        """Steady-state slicer input of a repeated symbol pattern, over one period

        The pattern is taken to have run for ever, so every tail is in. Time
        runs from the start of the first symbol's UI.
        """
        levels = np.asarray(levels, dtype=float)
        samples = levels.size * points_per_ui
        step = UI / points_per_ui
        freq = np.fft.rfftfreq(samples, step)
        symbols = np.fft.fft(levels)[np.arange(freq.size) % levels.size]
        return np.arange(samples) * step, np.fft.irfft(symbols * self.spectrum(freq, 0.0, window), samples) / step


# Parameters

@dataclass
class LaneParameters:
    """Figures of one corner that the model of the lane is built from, in SI units"""
    corner: str
    ctle_gain: float
    ctle_zeros_hz: list
    ctle_poles_hz: list
    ctle_input_cap_f: float
    ctle_noise_v_rms: float
    rscale: float
    cscale: float
    trim_lsb_v: float
    offsets_v: dict
    slicer_noise_v_rms: float
    aperture_s: float
    sampling_delay_s: float
    pi_data_table_s: list
    pi_edge_table_s: list
    clock_pair_skew_s: dict      # clkb rising crossing less half a period after clk's, data and edge pairs
    clock_start_s: float
    launch_s: float
    clock_rj_s: float = 0.4e-12
    tx_rj_s: float = 0.3e-12
    # On resistance of the cal gate across the CTLE inputs; files written before it was measured hold none
    cal_gate_ohms: float | None = None

    def __post_init__(self):
        self.check()

    @classmethod
    def nominal(cls):
        """Typed-in typical figures, for the logic bench

        The figures are those of the typical corner of the project's block
        benches (schematic), as the rowlock datasheet draft of commit b52e770
        gave them in its sections "Termination, bias and CTLE", "Slicer" and
        "Phase interpolator". The PI tables are ideal and linear, 3.906 ps a code
        from 106.0 ps after the ck0 pin, and the edge table equals the data
        table, so the edge code 16 above the data code lies half a UI later.
        The offsets are zero, and the clock and the first bit start where
        the lane bench starts them.
        """
        table = [106.0e-12 + code * 2 * UI / CODES for code in range(CODES)]
        return cls(
            corner="nominal",
            ctle_gain=10 ** (-1.49 / 20), ctle_zeros_hz=[0.89e9], ctle_poles_hz=[2.11e9, 17.3e9],
            ctle_input_cap_f=2.05e-15, ctle_noise_v_rms=948e-6,
            rscale=1.0, cscale=1.0,
            trim_lsb_v=10.23e-3, offsets_v={slicer: 0.0 for slicer in SLICERS},
            slicer_noise_v_rms=1.43e-3, aperture_s=13e-12, sampling_delay_s=6.32e-12,
            pi_data_table_s=list(table), pi_edge_table_s=list(table),
            clock_pair_skew_s={"data": 0.0, "edge": 0.0},
            clock_start_s=100e-12, launch_s=100e-12)

    def check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError(f"corner must be a name, got {self.corner!r}")
        for name in ("ctle_gain", "ctle_input_cap_f", "ctle_noise_v_rms", "rscale", "cscale", "trim_lsb_v",
                     "slicer_noise_v_rms", "aperture_s", "sampling_delay_s", "clock_start_s", "launch_s",
                     "clock_rj_s", "tx_rj_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, got {value!r}")
        for name in ("ctle_input_cap_f", "ctle_noise_v_rms", "slicer_noise_v_rms", "aperture_s",
                     "clock_rj_s", "tx_rj_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        for name in ("rscale", "cscale", "trim_lsb_v"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        if self.ctle_gain == 0:
            raise ModelError("ctle_gain is zero")
        for name in ("ctle_zeros_hz", "ctle_poles_hz"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in values):
                raise ModelError(f"{name} must be a list of finite numbers, got {values!r}")
        if not isinstance(self.offsets_v, dict) or sorted(self.offsets_v) != sorted(SLICERS):
            raise ModelError(f"offsets_v must give exactly {', '.join(SLICERS)}, got {self.offsets_v!r}")
        for slicer, value in self.offsets_v.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"offset of {slicer} must be a finite number, got {value!r}")
        if not isinstance(self.clock_pair_skew_s, dict) or sorted(self.clock_pair_skew_s) != ["data", "edge"]:
            raise ModelError(f"clock_pair_skew_s must give data and edge, got {self.clock_pair_skew_s!r}")
        for pair, value in self.clock_pair_skew_s.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"clock pair skew of {pair} must be a finite number, got {value!r}")
            if abs(value) >= UI / 2:
                raise ModelError(f"clock pair skew of {pair} is {value * 1e12:.1f} ps, not a skew")
        if self.cal_gate_ohms is not None:
            value = self.cal_gate_ohms
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ModelError(f"cal_gate_ohms must be a positive finite resistance or absent, got {value!r}")
        check_table("pi_data_table_s", self.pi_data_table_s)
        check_table("pi_edge_table_s", self.pi_edge_table_s)
        try:
            self.ctle()
        except ValueError as error:
            raise ModelError(f"CTLE: {error}") from error

    def ctle(self):
        return Ctle(self.ctle_gain, self.ctle_zeros_hz, self.ctle_poles_hz)

    def link(self):
        return Link(ctle=self.ctle(), transmitter=Transmitter(rj_s=self.tx_rj_s),
                    receiver=Receiver(ctle_input=self.ctle_input_cap_f, rscale=self.rscale, cscale=self.cscale))

    def slicer(self, name):
        return Slicer(offset=self.offsets_v[name], trim_lsb=self.trim_lsb_v, aperture=self.aperture_s,
                      sampling_delay=self.sampling_delay_s, noise=self.slicer_noise_v_rms)

    def calibration_gain(self):
        """Slicer input over the far end's launched DC differential while cal is high

        The far end drives through its 50 ohm and the channel into the
        termination, which the cal gate's on resistance shunts, and the CTLE
        passes the pad differential at its DC gain.
        """
        if self.cal_gate_ohms is None:
            raise ModelError(f"the {self.corner} parameters hold no cal gate resistance, so a far-end "
                             "differential during calibration cannot be modelled")
        from rowlock import offsets
        link = self.link()
        share = offsets.pad_share(link.receiver.ohms * self.rscale, self.cal_gate_ohms,
                                  link.transmitter.source_ohms, link.channel.dc_ohms())
        return 2 * share * float(self.ctle().response(np.array([0.0]))[0].real)

    def noise_rms(self):
        """Voltage noise at each decision: CTLE output and slicer estimate together"""
        return math.hypot(self.ctle_noise_v_rms, self.slicer_noise_v_rms)

    def jitter_rms(self):
        return math.hypot(self.clock_rj_s, self.tx_rj_s)

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read lane parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path} does not hold an object of lane parameters")
        names = [item.name for item in dataclasses.fields(cls)]
        required = [item.name for item in dataclasses.fields(cls)
                    if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING]
        missing = [name for name in required if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        return cls(**data)


# Pulse responses

class PulseTable:
    """Pulse response of the link through the slicer aperture, laid out for tap sums

    near[k, m] holds the response k / NEAR_POINTS_PER_UI + m UI after the
    start of a bit's UI, for m below TAPS; row NEAR_POINTS_PER_UI repeats row
    0 one tap on. The tail beyond TAPS lasts about a microsecond, because the
    skin and dielectric loss move below 10 MHz. It is kept at whole UIs and
    summed over blocks of bits that widen with age, linear in phase between
    whole UIs.
    """

    def __init__(self, link, window):
        self.window = window
        _, fine = link.pulse_response(window, NEAR_POINTS_PER_UI, NEAR_SPAN_UI)
        start = PULSE_LEAD_UI * NEAR_POINTS_PER_UI
        span = fine[start:start + (TAPS + 1) * NEAR_POINTS_PER_UI]
        grid = span[:TAPS * NEAR_POINTS_PER_UI].reshape(TAPS, NEAR_POINTS_PER_UI).T
        self.near = np.vstack([grid, span[NEAR_POINTS_PER_UI::NEAR_POINTS_PER_UI][None, :TAPS]])

        # Sample the tail at whole UIs on a coarse grid
        _, coarse = link.pulse_response(window, TAIL_POINTS_PER_UI, TAIL_SPAN_UI)
        whole = coarse[PULSE_LEAD_UI * TAIL_POINTS_PER_UI::TAIL_POINTS_PER_UI]
        self.whole = whole[:TAIL_SPAN_UI - 2 * PULSE_LEAD_UI]
        self.dc = float(link.transfer(np.array([0.0]))[0].real * link.transmitter.swing)

        # Group the tail into blocks that widen with age
        edges = [TAPS]
        while edges[-1] < self.whole.size - 1:
            edges.append(min(edges[-1] + max(1, edges[-1] // TAIL_BLOCK_RATIO), self.whole.size - 1))
        self.block_start = np.array(edges[:-1])
        self.block_end = np.array(edges[1:])
        self.block_now = np.array([self.whole[a:b].mean() for a, b in zip(edges[:-1], edges[1:])])
        self.block_next = np.array([self.whole[a + 1:b + 1].mean() for a, b in zip(edges[:-1], edges[1:])])
        self.ages = np.arange(TAPS)

    def cursor(self):
        """Phase (UI after the start of the bit) and value of the pulse peak"""
        flat = self.near[:-1].T.reshape(-1)
        index = int(np.argmax(flat))
        return index / NEAR_POINTS_PER_UI, float(flat[index])

    def taps_at(self, phase):
        """Near taps and whole-UI tail taps for a bit sampled phase UI into its interval"""
        index = min(int(round(phase * NEAR_POINTS_PER_UI)), NEAR_POINTS_PER_UI)
        tail = self.whole[TAPS:-1] * (1 - phase) + self.whole[TAPS + 1:] * phase
        return self.near[index], tail


_TABLES = {}


def pulse_table(link, window):
    """PulseTable of a link, kept for links whose figures are all equal

    A CTLE other than rowlock.ctle.Ctle has no figures to compare, so its
    table is built afresh.
    """
    ctle = link.ctle
    if not isinstance(ctle, Ctle):
        return PulseTable(link, window)
    key = (ctle.gain, tuple(ctle.zeros), tuple(ctle.poles), dataclasses.astuple(link.transmitter),
           dataclasses.astuple(link.receiver), dataclasses.astuple(link.channel), float(window))
    if key not in _TABLES:
        if len(_TABLES) >= 16:
            _TABLES.clear()
        _TABLES[key] = PulseTable(link, window)
    return _TABLES[key]


class SymbolStream:
    """Symbols launched so far, after a long run of one level, with running sums"""

    def __init__(self, before=0):
        self.pad = TAIL_SPAN_UI + TAPS
        self.count = 0
        self.levels = np.full(self.pad + 4096, before, dtype=np.int8)
        self.sums = np.cumsum(self.levels, dtype=np.int64)
        self.tail_now = np.zeros(self.levels.size)
        self.tail_step = np.zeros(self.levels.size)
        self.tail_done = self.pad - TAPS
        self.tail_table = None

    def append(self, levels):
        end = self.pad + self.count + len(levels)
        if end > self.levels.size:
            grow = max(end, 2 * self.levels.size) - self.levels.size
            self.levels = np.concatenate([self.levels, np.zeros(grow, np.int8)])
            self.sums = np.concatenate([self.sums, np.zeros(grow, np.int64)])
            self.tail_now = np.concatenate([self.tail_now, np.zeros(grow)])
            self.tail_step = np.concatenate([self.tail_step, np.zeros(grow)])
        start = self.pad + self.count
        self.levels[start:end] = levels
        self.sums[start:end] = self.sums[start - 1] + np.cumsum(levels)
        self.count += len(levels)

    def truncate(self, count):
        """Forget every symbol from count on"""
        self.count = min(self.count, count)
        self.tail_done = min(self.tail_done, self.pad + self.count + TAPS)

    def _tails(self, table, last):
        """Tail sums of every bit up to last, each from bits TAPS or more before it"""
        if table is not self.tail_table:
            self.tail_table, self.tail_done = table, self.pad - TAPS
        if last < self.tail_done:
            return
        stop = min(self.pad + self.count + TAPS, self.levels.size)
        reach = np.arange(self.tail_done, stop)[:, None]
        blocks = self.sums[reach - table.block_start] - self.sums[reach - table.block_end]
        self.tail_now[self.tail_done:stop] = blocks @ table.block_now
        self.tail_step[self.tail_done:stop] = blocks @ (table.block_next - table.block_now)
        self.tail_done = stop

    def voltage(self, table, first, phase):
        """Slicer input of samples taken phase UI into the interval of bit first"""
        if first.min() < -TAPS:
            first = np.maximum(first, -TAPS)
        first = first + self.pad
        index = np.rint(phase * NEAR_POINTS_PER_UI).astype(np.int64)
        near = np.einsum("ij,ij->i", table.near[index], self.levels[first[:, None] - table.ages])
        self._tails(table, int(first.max()))
        return near + self.tail_now[first] + self.tail_step[first] * phase


# Behavioural lane

class LaneModel:
    """Four slicers sampling the model's slicer input at the PI codes, 8 UI a call

    Each call of word() returns the data and edge bytes of the next eight
    UIs, bit 0 oldest. Data bit n comes from d1 (even n) or d0 (odd n),
    which sample at the data PI's instants one UI apart; edge bit n comes
    from e1 or e0 at the edge PI's instants. The sample of slot n lies at

        clock_start + T_data(code) + sampling_delay + (n - 1 + start_phase) * UI * (1 + ppm * 1e-6)

    with the code unwrapped across 63/0, because the slicer clock moves on
    by one code there rather than back by a turn. The edge sample of slot n
    lies (T_edge(pie) - T_data(pid)) mod 2 UI after it, because each edge
    decision is retimed on the next rising edge of its data slicer's clock.
    """

    def __init__(self, parameters, seed=1, ppm=0.0, start_phase_ui=0.0, data="prbs7", far_end_v=0.0):
        if not isinstance(parameters, LaneParameters):
            raise ModelError("LaneModel needs LaneParameters")
        parameters.check()
        if isinstance(far_end_v, bool) or not isinstance(far_end_v, (int, float)) or not math.isfinite(far_end_v):
            raise ModelError(f"far_end_v must be a finite voltage, got {far_end_v!r}")

        # Take the far end's DC differential through the cal gate, which a quiet far end leaves out
        self.far_end_v = float(far_end_v)
        self.calibration_level = self.far_end_v * parameters.calibration_gain() if self.far_end_v else 0.0
        self.parameters = parameters
        self.ppm = float(ppm)
        self.start_phase_ui = float(start_phase_ui)
        self.stream = None
        self.data = data
        self.rng = np.random.default_rng(seed)
        self.data_pi = PhaseInterpolator(parameters.pi_data_table_s)
        self.edge_pi = PhaseInterpolator(parameters.pi_edge_table_s)
        self.noise = parameters.noise_rms()
        self.jitter = parameters.jitter_rms()
        self.pulses = pulse_table(parameters.link(), parameters.slicer("d0").window())
        self.stream = SymbolStream()
        self.slot = 0
        self.data_code = None
        self._last_pid = None
        self._bits = np.zeros(4096, dtype=np.int8)
        self._prbs_index = 0
        self._sent = 0
        self.slicers = {name: parameters.slicer(name) for name in SLICERS}
        self._offsets = np.array([self.slicers[name].offset for name in SLOT_SLICERS])
        self._draws = np.empty((0, 32))
        self._drawn = 0
        self._thresholds = (None, None)
        self._spacings = {}

    @property
    def data(self):
        return self._data

    @data.setter
    def data(self, value):
        if value not in DATA_MODES:
            raise ModelError(f"data must be one of {DATA_MODES}, got {value!r}")

        # Take back the bits launched ahead in the old mode, which no slicer has reached
        if self.stream is not None and value != self._data and self.stream.count > self._sent:
            if self._data == "prbs7":
                self._prbs_index = (self._prbs_index - (self.stream.count - self._sent)) % PRBS7.size
            self.stream.truncate(self._sent)
        self._data = value

    @property
    def sent_bits(self):
        """Bits launched so far, oldest first; a quiet UI is recorded as 0"""
        return self._bits[:self._sent].copy()

    @property
    def sent_levels(self):
        """Symbols launched so far: +1, -1, or 0 for a quiet UI"""
        return self.stream.levels[self.stream.pad:self.stream.pad + self._sent].copy()

    def word(self, pid, pie, trims, cal):
        pid, pie = check_code("pid", pid), check_code("pie", pie)
        cal = check_cal(cal)
        if (trims, cal) != self._thresholds[0]:
            levels = self._offsets + (check_trims(trims) + 0.5 * cal) * self.parameters.trim_lsb_v
            if cal:
                levels = levels + self.calibration_level
            self._thresholds = ((dict(trims), cal), levels)

        # Follow the data code across the 63/0 wrap
        if self._last_pid is None:
            self.data_code = pid
        else:
            self.data_code += (pid - self._last_pid + CODES // 2) % CODES - CODES // 2
        self._last_pid = pid

        # Draw jitter (in UI) and noise a block of words at a time
        if self._drawn == len(self._draws):
            self._draws = self.rng.standard_normal((1024, 32)) * np.repeat([self.jitter / UI, self.noise], 16)
            self._drawn = 0
        draws = self._draws[self._drawn]
        self._drawn += 1

        # Place the eight sampling instants, in UI after the launch
        p = self.parameters
        turns, code = divmod(self.data_code, CODES)
        rate = 1 + self.ppm * 1e-6
        start = float((p.clock_start_s + self.data_pi.table[code] + p.sampling_delay_s - p.launch_s) / UI) \
            + turns * 2 + (self.slot + self.start_phase_ui) * rate
        key = (pid, pie, rate)
        if key not in self._spacings:
            spacing = (self.edge_pi.table[pie] - self.data_pi.table[pid]) % (2 * UI) / UI
            skew = p.clock_pair_skew_s
            self._spacings[key] = (SLOT_UI * rate + EDGE_MASK * spacing + DATA_COMPLEMENT_MASK * skew["data"] / UI
                                   + EDGE_COMPLEMENT_MASK * skew["edge"] / UI)
        since = self._spacings[key] + (start + draws[:16])
        first = np.floor(since).astype(np.int64)
        self.slot += 8

        # Launch the bits up to the latest instant, then decide
        self._launch(int(first.max()) + 1)
        levels = self._thresholds[1] + draws[16:]
        if not cal:
            levels = levels + self.stream.voltage(self.pulses, first, since - first)
        packed = np.packbits(levels > 0, bitorder="little")
        return int(packed[0]), int(packed[1])

    def slicer_input(self, times):
        """Noiseless slicer input at the given instants, from the bits sent"""
        since = (np.asarray(times, dtype=float) - self.parameters.launch_s) / UI
        first = np.floor(since).astype(np.int64)
        self._launch(int(first.max()) + 1)
        return self.stream.voltage(self.pulses, first, since - first)

    def _launch(self, count):
        """Send bits in the present data mode until count bits have been launched

        Bits are launched LOOKAHEAD at a time and taken back when the data
        mode changes, which saves a call per word.
        """
        self._sent = max(self._sent, count)
        extra = count - self.stream.count
        if extra <= 0:
            return
        extra = max(extra, LOOKAHEAD)
        if self._data == "prbs7":
            index = (self._prbs_index + np.arange(extra)) % PRBS7.size
            self._prbs_index = int(index[-1] + 1) % PRBS7.size
            bits = PRBS7[index]
            levels = 2 * bits - 1
        else:
            level = {"quiet": 0, "zeros": -1, "ones": 1}[self._data]
            bits = np.full(extra, int(level > 0), dtype=np.int8)
            levels = np.full(extra, level, dtype=np.int8)
        if self.stream.count + extra > self._bits.size:
            self._bits = np.concatenate([self._bits, np.zeros(max(extra, self._bits.size), np.int8)])
        self._bits[self.stream.count:self.stream.count + extra] = bits
        self.stream.append(levels)


def check_code(name, code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"{name} must be an integer code in 0..{CODES - 1}, got {code!r}")
    return int(code)


def check_cal(cal):
    if isinstance(cal, (bool, np.bool_)):
        return int(cal)
    if not isinstance(cal, (int, np.integer)) or cal not in (0, 1):
        raise ModelError(f"cal must be 0 or 1, got {cal!r}")
    return int(cal)


def check_trims(trims):
    """Trim codes of the sixteen slots, from a dict of the four slicers"""
    if not isinstance(trims, dict) or trims.keys() != SLICER_SET:
        raise ModelError(f"trims must give exactly {', '.join(SLICERS)}, got {trims!r}")
    for name in SLICERS:
        code = trims[name]
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) \
                or not TRIM_RANGE[0] <= code <= TRIM_RANGE[1]:
            raise ModelError(f"trim of {name} must be an integer in -8..7, got {code!r}")
    return np.array([trims[name] for name in SLOT_SLICERS], dtype=float)


# Alignment and codes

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

    # Correlate through the FFT, with zero padding so that lags do not wrap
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


def signed_phase(instant, reference):
    """Signed distance of an instant from a reference modulo one UI, in UI, positive when the instant is late"""
    for name, value in (("instant", instant), ("reference", reference)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite time, got {value!r}")
    return float((np.mod(instant - reference + UI / 2, UI) - UI / 2) / UI)


def phase_distance(first, second):
    """Distance between two instants modulo one UI, in UI"""
    return abs(signed_phase(first, second))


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


def __getattr__(name):
    # The rows module imports this one, so its two entry points are looked up on first use
    if name in ("model_rows", "write_plots"):
        from rowlock import rows
        return getattr(rows, name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
