"""Lane measurements"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from rowlock import checks

# Use 200 phase points a UI, so a 0.45 UI window spans a whole number of points
PHASE_POINTS = 200
UNKNOWN_LOW = 0.3
UNKNOWN_HIGH = 0.7
ALIGNMENT_LIMIT = 0.25
EDGES = ("rise", "fall", "both")


class MeasureError(ValueError):
    """A measurement got input it cannot use, or found nothing to measure"""


@dataclass
class Eye:
    height: float
    width: float
    centre: float
    origin: float
    phase: np.ndarray
    traces: np.ndarray
    levels: np.ndarray


class PiSteps(NamedTuple):
    step_max: float
    step_min: float
    turns: int
    inl: float


# Input checks

def _number(name, value, positive=False):
    return checks.number(name, value, MeasureError, positive=positive)


def _array(name, values, length=None, minimum=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, needs at least {minimum}")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} holds {array.size} values, the time axis {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _time(time):
    axis = _array("time", time, minimum=2)
    if np.any(np.diff(axis) <= 0):
        raise MeasureError("time is not strictly increasing")
    return axis


def _bits(name, values, minimum=1):
    array = _array(name, values, minimum=minimum)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int64)


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")
    return edge


def worst(values, key=abs):
    try:
        items = list(values)
    except TypeError:
        raise MeasureError(f"cannot pick the worst from {values!r}") from None
    if not items:
        raise MeasureError("no values to pick the worst from")

    # Keep the first of equal keys
    chosen, chosen_key = None, None
    for item in items:
        try:
            score = key(item)
        except (TypeError, ValueError):
            raise MeasureError(f"cannot rank {item!r}") from None
        score = _number("worst key", score)
        if chosen_key is None or score > chosen_key:
            chosen, chosen_key = item, score
    return chosen


def crossings(time, wave, level, edge="rise"):
    axis = _time(time)
    values = _array("wave", wave, length=axis.size)
    threshold = _number("level", level)
    _edge(edge)

    # Count a sample exactly at the level as above it. A touch then gives one rise and one fall.
    above = values >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # Interpolate between the samples on either side
    t0, t1 = axis[index], axis[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_bus(time, waves, clock, vdd, edge="rise", delay=0.0, settle=None):
    axis = _time(time)
    supply = _number("vdd", vdd, positive=True)
    offset = _number("delay", delay)
    if waves is None or len(waves) == 0:
        raise MeasureError("no waves to sample")
    lines = [_array(f"waves[{bit}]", wave, length=axis.size) for bit, wave in enumerate(waves)]
    ticks = _array("clock", clock, length=axis.size)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Find the sampling instants
    instants = crossings(axis, ticks, supply / 2, edge) + offset
    if settle is not None:
        instants = instants[instants - offset >= _number("settle", settle)]

    # Drop instants past the end of the record, which has no sample there
    instants = instants[(instants >= axis[0]) & (instants <= axis[-1])]
    if instants.size == 0:
        raise MeasureError(f"no {edge} clock edge to sample on")

    # Slice each line and pack the word
    words = np.zeros(instants.size, dtype=np.int64)
    for bit, line in enumerate(lines):
        sampled = np.interp(instants, axis, line)
        unknown = (sampled > UNKNOWN_LOW * supply) & (sampled < UNKNOWN_HIGH * supply)
        if np.any(unknown):
            first = np.flatnonzero(unknown)[0]
            raise MeasureError(
                f"waves[{bit}] is {sampled[first]:.3f} V at {instants[first]:.4e} s, "
                f"between {UNKNOWN_LOW:.0%} and {UNKNOWN_HIGH:.0%} of vdd")
        words |= (sampled >= UNKNOWN_HIGH * supply).astype(np.int64) << bit
    return words


def words_to_bits(words, width):
    if isinstance(width, (bool, np.bool_)) or not isinstance(width, (int, np.integer)):
        raise MeasureError(f"width must be an integer, got {width!r}")
    if not 1 <= width <= 32:
        raise MeasureError(f"width must be 1 to 32, got {width}")
    values = _array("words", words)
    if np.any(values != np.round(values)):
        raise MeasureError("words holds values that are not integers")
    if np.any(values < 0) or np.any(values >= 2 ** width):
        raise MeasureError(f"words holds values outside 0 to {2 ** width - 1}")

    # Unpack bit 0 first, because it is the oldest
    integers = values.astype(np.int64)
    shifts = np.arange(width, dtype=np.int64)
    return ((integers[:, None] >> shifts[None, :]) & 1).reshape(-1)


def prbs_compare(received, pattern):
    period = _bits("pattern", pattern, minimum=2)
    if period.min() == period.max():
        raise MeasureError("pattern holds a single level, so it cannot be aligned")
    stream = _bits("received", received)
    if stream.size < period.size:
        raise MeasureError(f"received holds {stream.size} bits, fewer than the pattern's {period.size}")

    # Count errors at every rotation
    count = stream.size
    index = (np.arange(period.size)[:, None] + np.arange(count)[None, :]) % period.size
    errors = np.count_nonzero(period[index] != stream[None, :], axis=1)
    limit = ALIGNMENT_LIMIT * count

    # Match the pattern as sent
    matched = np.flatnonzero(errors < limit)
    if matched.size > 1:
        raise MeasureError(f"pattern matches at {matched.size} rotations, so it is not one period")
    if matched.size == 1:
        rotation = int(matched[0])
        return int(errors[rotation]), count, rotation

    # Report an inverted stream as all bits in error, because a polarity swap is a fault
    inverted = np.flatnonzero(count - errors < limit)
    if inverted.size == 1:
        return count, count, int(inverted[0])
    raise MeasureError(
        f"no rotation of the pattern matches: fewest errors {errors.min()} of {count} bits")


def edge_word_errors(data_bits, edge_bits):
    data = _bits("data_bits", data_bits, minimum=2)
    edges = _bits("edge_bits", edge_bits, minimum=2)
    if data.size != edges.size:
        raise MeasureError(f"data_bits holds {data.size} bits, edge_bits {edges.size}")

    # Check edge i only where data i and i + 1 agree, leaving out the last edge
    held = data[:-1] == data[1:]
    checked = int(np.count_nonzero(held))
    if checked == 0:
        raise MeasureError("the data never holds between two bits, so no edge bit can be checked")
    errors = int(np.count_nonzero(held & (edges[:-1] != data[:-1])))
    return errors, checked


def _fold(axis, values, ui, origin, start):
    # Keep every whole UI inside the record and after the start
    first = math.ceil((start - origin) / ui - 1e-9)
    last = math.floor((axis[-1] - origin) / ui + 1e-9) - 1
    rows = np.arange(max(first, 0), last + 1)
    phase = np.arange(PHASE_POINTS) * (ui / PHASE_POINTS)
    if rows.size == 0:
        return rows, phase, np.empty((0, PHASE_POINTS))
    instants = origin + rows[:, None] * ui + phase[None, :]
    return rows, phase, np.interp(instants, axis, values)


def _opening_run(margin):
    # Find the longest run of open phases and extend it to the interpolated zero on each side
    open_phase = margin > 0
    if not np.any(open_phase):
        return None
    edges = np.diff(np.concatenate([[0], open_phase.astype(np.int8), [0]]))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(stops - starts))
    start, stop = int(starts[longest]), int(stops[longest])
    if start == 0 or stop == margin.size - 1:
        raise MeasureError("the eye opening reaches the end of the fold, so the bit alignment is wrong")
    left = margin[start] / (margin[start] - margin[start - 1])
    right = margin[stop] / (margin[stop] - margin[stop + 1])
    return start - left, stop + right


def eye(time, diff, ui, bits=None, delay=None, window_ui=0.45, t_start=None):
    axis = _time(time)
    values = _array("diff", diff, length=axis.size)
    interval = _number("ui", ui, positive=True)
    window = _number("window_ui", window_ui)
    if not 0 < window < 1:
        raise MeasureError(f"window_ui must lie between 0 and 1, got {window}")
    start = axis[0] if t_start is None else _number("t_start", t_start)
    if not axis[0] <= start < axis[-1]:
        raise MeasureError(f"t_start {start} lies outside the record")

    # Align rows to the bits sent
    if bits is not None:
        sent = _bits("bits", bits)
        if delay is None:
            raise MeasureError("bits were given without the delay that aligns them")
        origin = _number("delay", delay)
        rows, phase, traces = _fold(axis, values, interval, origin, start)
        keep = rows < sent.size
        rows, traces = rows[keep], traces[keep]
        if rows.size == 0:
            raise MeasureError("no whole UI of the record holds a bit that was sent")
        levels = sent[rows]

    # Align rows to the mean zero crossing and classify by the sign at the row middle
    else:
        if delay is not None:
            raise MeasureError("delay was given without the bits it aligns")
        after = axis >= start
        if np.count_nonzero(after) < 2:
            raise MeasureError("the record holds fewer than two points after t_start")
        passes = crossings(axis[after], values[after], 0.0, "both")
        if passes.size == 0:
            raise MeasureError("the waveform never crosses 0 V")
        angle = np.exp(2j * np.pi * np.mod(passes, interval) / interval)
        resultant = np.mean(angle)

        # Refuse crossings with no common phase, because the sign at any row middle would be arbitrary
        if abs(resultant) < 0.2:
            raise MeasureError("zero crossings spread over the whole UI, so no eye centre can be found")
        origin = float(np.mod(np.angle(resultant), 2 * np.pi) / (2 * np.pi) * interval)
        rows, phase, traces = _fold(axis, values, interval, origin, start)
        if rows.size == 0:
            raise MeasureError("the record holds no whole UI after t_start")
        levels = (traces[:, PHASE_POINTS // 2] > 0).astype(np.int64)

    ones, zeros = traces[levels == 1], traces[levels == 0]
    if ones.shape[0] == 0 or zeros.shape[0] == 0:
        raise MeasureError("the folded eye holds only one level")

    # Take the vertical opening over the best window
    opening = ones.min(axis=0) - zeros.max(axis=0)
    span = int(round(window * PHASE_POINTS)) + 1
    worst_in_window = np.lib.stride_tricks.sliding_window_view(opening, span).min(axis=1)
    height = float(worst_in_window.max())

    # Take the horizontal opening at 0 V
    margin = np.minimum(ones.min(axis=0), -zeros.max(axis=0))
    run = _opening_run(margin)
    step = interval / PHASE_POINTS
    if run is None:
        # Place the centre of a closed eye where it is least closed
        width, middle = 0.0, float(np.argmax(margin))
    else:
        width, middle = (run[1] - run[0]) / PHASE_POINTS, (run[0] + run[1]) / 2
    centre = float(np.mod(origin + middle * step, interval))

    return Eye(height=height, width=float(width), centre=centre, origin=float(origin),
               phase=phase, traces=traces, levels=levels)


def edge_lag(time, reference, clock, level, period, start):
    """Median delay of each rising clock crossing behind the reference crossing before it, modulo period"""
    axis = _time(time)
    span = _number("period", period, positive=True)
    begin = _number("start", start)
    references = crossings(axis, reference, level, "rise")
    edges = crossings(axis, clock, level, "rise")
    references = references[references >= begin]
    edges = edges[edges >= begin]
    if references.size < 2 or edges.size < 2:
        raise MeasureError("fewer than two rising crossings after the start")

    # Pair each clock edge with the last reference edge at or before it
    index = np.searchsorted(references, edges, side="right") - 1
    paired = index >= 0
    if np.count_nonzero(paired) < 2:
        raise MeasureError("no clock edge follows a reference edge")
    lags = np.mod(edges[paired] - references[index[paired]], span)
    return float(np.median(lags))


def _window(axis, t_start, t_stop):
    begin = _number("t_start", t_start)
    end = _number("t_stop", t_stop)
    if not axis[0] <= begin < end <= axis[-1]:
        raise MeasureError(f"window {begin} to {end} s does not lie inside the record")
    return begin, end


def _window_mean(axis, values, begin, end):
    # Integrate over the window with its ends interpolated
    inside = (axis > begin) & (axis < end)
    points = np.concatenate([[begin], axis[inside], [end]])
    samples = np.interp(points, axis, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (end - begin))


def energy_per_bit(time, current, vdd, bit_rate, t_start, t_stop):
    axis = _time(time)
    supply_current = _array("current", current, length=axis.size)
    supply = _number("vdd", vdd, positive=True)
    rate = _number("bit_rate", bit_rate, positive=True)
    begin, end = _window(axis, t_start, t_stop)
    mean = _window_mean(axis, supply_current, begin, end)

    # Reject a source that takes power, because ngspice gives a delivering supply a negative current
    if mean >= 0:
        raise MeasureError(f"mean supply current is {mean:.4e} A, not negative as for a supply that delivers power")
    return supply * abs(mean) / rate


def delivered_energy_per_bit(time, pin_voltages, source_currents, bit_rate, t_start, t_stop):
    """Energy a bit that sources deliver, from the voltage at each source's node and its current

    ngspice counts a source's current positive into its plus node, so a
    source that delivers power carries a negative current.
    """
    axis = _time(time)
    if len(pin_voltages) == 0 or len(pin_voltages) != len(source_currents):
        raise MeasureError("one source current is needed for each pin voltage")
    rate = _number("bit_rate", bit_rate, positive=True)
    begin, end = _window(axis, t_start, t_stop)
    power = 0.0
    for index, (voltage, current) in enumerate(zip(pin_voltages, source_currents)):
        pin = _array(f"pin_voltages[{index}]", voltage, length=axis.size)
        source = _array(f"source_currents[{index}]", current, length=axis.size)
        power += _window_mean(axis, -pin * source, begin, end)
    if power <= 0:
        raise MeasureError(f"the sources deliver {power:.4e} W, not a positive power")
    return power / rate


def pi_steps(delays, period):
    times = _array("delays", delays, minimum=2)
    cycle = _number("period", period, positive=True)

    # Fold each step into half a period either way. The step from the last code back to code 0
    # is included, because the code counter wraps there in operation.
    closed = np.concatenate([times, times[:1]])
    steps = np.mod(np.diff(closed) + cycle / 2, cycle) - cycle / 2

    # Count turns, which a closed loop makes whole
    advance = float(np.sum(steps)) / cycle
    turns = round(advance)
    if abs(advance - turns) > 1e-6:
        raise MeasureError(f"the code loop advances {advance} periods, not a whole number")

    # Fit a straight line to the unwrapped delays
    unwrapped = times[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    codes = np.arange(unwrapped.size)
    slope, intercept = np.polyfit(codes, unwrapped, 1)
    inl = abs(float(worst(unwrapped - (slope * codes + intercept))))
    return PiSteps(step_max=float(steps.max()), step_min=float(steps.min()), turns=int(turns), inl=inl)


def period_error(edge_times, nominal):
    edges = _array("edge_times", edge_times, minimum=2)
    expected = _number("nominal", nominal, positive=True)
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge_times is not strictly increasing")
    return abs(float(worst(periods - expected)))
