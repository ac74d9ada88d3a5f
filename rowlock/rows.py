"""Model rows and budgets at one corner"""

import dataclasses
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rowlock import loop, model, stateye, trials

UI = model.UI
LATENCY_WORDS = loop.LATENCY_WORDS
LOCK_TRIALS = 1000
LOCK_PPM = 100.0
TRACK_SETTLE_WORDS = 64
TRACK_WORDS = 448
SJ_FREQUENCY = 10e6
SJ_AMPLITUDES = np.round(np.arange(0.05, 1.0001, 0.05), 2)
SJ_TRIALS = 8
SJ_PERIODS = 4
SLICER_RESOLVES = 10e-3
BER_FLOOR = 1e-30
PLOT_COMMAND = "python3 -m rowlock.lane blocks"
DATA_SLICERS = ("d0", "d1")

# Idle entries, a pair of signs every third tracking word from the earliest.
# The sequencer sets idle_ready after 512 tracking words and takes idle at
# the end of the next, so the loop tracks 513 words at the earliest. The 128
# entries span 384 words, many periods of the integral's limit cycle (11 to
# 16 words) and more than one of its slower wander (250 to 330 words at tt).
IDLE_EARLIEST_WORDS = 513
IDLE_ENTRIES = 128
IDLE_ENTRY_STRIDE = 3
IDLE_TIME = 1e-6
IDLE_RESUME_WORDS = 64
IDLE_SEED_STREAM = 7


@dataclass
class Evaluation:
    """Everything the rows, the budgets and the plots of one corner are made from"""
    rows: dict
    eye: object
    rates: np.ndarray
    rates_rj: np.ndarray
    rates_all: np.ndarray
    sampling_phase: float
    corner: str


_EVALUATIONS = {}


def worst_lock(lock_words):
    """Longest lock of a set of trials, in UI"""
    lock_words = np.asarray(lock_words)
    if lock_words.size == 0:
        raise ValueError("no lock trials")
    return int(lock_words.max()) * loop.WORD_BITS


def worst_side(deviations):
    """Larger of the two one-sided extents of a set of deviations"""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.size == 0 or not np.all(np.isfinite(deviations)):
        raise ValueError("no finite deviations")
    return float(max(deviations.max(), -deviations.min(), 0.0))


def worst_residuals(offsets, codes, lsb):
    """Residual offset of largest magnitude of each slicer over calibration runs, with its sign"""
    residual = np.asarray(offsets, dtype=float)[None, :] + np.atleast_2d(codes) * lsb
    pick = np.argmax(np.abs(residual), axis=0)
    return residual[pick, np.arange(residual.shape[1])]


@dataclass
class SlicerFigures:
    """Margins of one data slicer at its own instants, the worst trial of each"""
    name: str
    trials: int
    count: int
    mean_offset: float
    earliest: float
    latest: float
    dither: float
    rates: np.ndarray           # error rate against phase of the trial with the least timing margin
    timing_margin: float
    median_margin: float
    worst_trial_offset: float   # mean distance of that trial's instants from the eye centre
    voltage: float
    ber: float


def data_slicer_figures(eye, centre, deviations, residuals, rj_ui, dj_ui=0.0):
    """Timing margin, voltage margin and error rate of d0 and d1, each at its own instants, trial by trial

    deviations holds, for d0 and then d1, the distance of each recorded
    instant from the eye centre (UI, positive late), one row a trial, and
    residuals the residual offset of each slicer. Each trial's instants,
    spread by random jitter and DJ, are looked up on the eye about the
    centre, and the worst trial of each figure is kept.
    """
    if len(deviations) != len(DATA_SLICERS) or len(residuals) != len(DATA_SLICERS):
        raise ValueError(f"need the instants and the residual of each of {', '.join(DATA_SLICERS)}")
    row = int(np.argmin(np.abs(eye.phases - centre)))
    figures = []
    for name, spread, residual in zip(DATA_SLICERS, deviations, residuals):
        spread = np.atleast_2d(np.asarray(spread, dtype=float))
        if spread.ndim != 2 or spread.size == 0 or not np.all(np.isfinite(spread)):
            raise ValueError(f"the instants of {name} are missing or not finite")
        grid, pdfs = stateye.jitter_pdfs(rj_ui, spread, dj_ui)
        rates = stateye.with_jitters(eye.error_rate(residual), grid, pdfs)
        margins = np.array([stateye.centred_margin(eye.phases, rates[:, trial], centre)
                            for trial in range(spread.shape[0])])
        voltages = stateye.voltage_edges(eye, centre, grid, pdfs) - abs(residual)
        worst = int(np.argmin(margins))
        figures.append(SlicerFigures(
            name=name, trials=spread.shape[0], count=int(spread.size), mean_offset=float(spread.mean()),
            earliest=float(spread.min()), latest=float(spread.max()), dither=worst_side(spread),
            rates=rates[:, worst], timing_margin=float(margins[worst]), median_margin=float(np.median(margins)),
            worst_trial_offset=float(spread[worst].mean()), voltage=float(voltages.min()),
            ber=float(rates[row].max())))
    return figures


def worst_slicer(figures):
    """Worse of the data slicers on each figure: smaller margins, larger dither and error rate"""
    figures = list(figures)
    if not figures:
        raise ValueError("no data slicer figures")
    return {
        "timing_margin": min(figure.timing_margin for figure in figures),
        "voltage": min(figure.voltage for figure in figures),
        "ber": max(figure.ber for figure in figures),
        "dither": max(figure.dither for figure in figures),
        "rates": np.max([figure.rates for figure in figures], axis=0),
    }


def sj_tolerance(amplitudes, passed):
    """Largest amplitude of a rising grid up to which every amplitude passed"""
    amplitudes = np.asarray(amplitudes, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if amplitudes.size == 0 or amplitudes.size != passed.size or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must rise and match the pass list")
    failed = np.flatnonzero(~passed)
    last = failed[0] if failed.size else amplitudes.size
    return float(amplitudes[last - 1]) if last > 0 else 0.0


def lock_trials(parameters, rng, log):
    """Calibrate, acquire and track 1,000 random start phases at each of +-100 ppm

    A trial whose calibration ends in cal_timeout stops there, as the RTL
    does, and its lock time counts as the lock time-out. Returns the lock
    time of every trial in words, the trials that acquired, the
    calibration codes and time-outs, and the frequency offsets.
    """
    count = 2 * LOCK_TRIALS
    ppm = np.where(np.arange(count) < LOCK_TRIALS, LOCK_PPM, -LOCK_PPM)
    start = rng.uniform(0.0, 2.0, count)
    offsets = [parameters.offsets_v[name] for name in model.SLICERS]
    codes, slicer_timeouts = loop.calibrate(offsets, parameters.trim_lsb_v, parameters.noise_rms(), rng,
                                            trials=count)
    cal_timeouts = np.any(slicer_timeouts, axis=1)
    log(f"calibration: {count} runs of the trim rule, {loop.CAL_DECISIONS} decisions a code, "
        f"{int(cal_timeouts.sum())} in cal_timeout; codes most often "
        + ", ".join(f"{name} {int(np.bincount(codes[:, index] + 8).argmax()) - 8:+d}"
                    for index, name in enumerate(model.SLICERS)))
    log(f"lock trials: {count} at +-{LOCK_PPM:g} ppm, random start phases over 2 UI, latency "
        f"{LATENCY_WORDS} words, time-out {loop.LOCK_TIMEOUT} words")
    lock_words = np.full(count, loop.LOCK_TIMEOUT)
    calibrated = np.flatnonzero(~cal_timeouts)
    result = None
    if calibrated.size:
        lane = trials.BatchLane(parameters, calibrated.size, rng, ppm[calibrated], start[calibrated])
        result = trials.run(lane, codes[calibrated], LATENCY_WORDS, TRACK_WORDS, TRACK_SETTLE_WORDS)
        lock_words[calibrated] = result.lock_words
    return lock_words, result, codes, cal_timeouts, ppm


def sj_trials(parameters, rng, log):
    """Tracking with sinusoidal jitter from lock onwards, errors counted over whole periods

    A trial whose calibration times out cannot track, so it fails without a run.
    """
    amplitudes = np.repeat(SJ_AMPLITUDES, SJ_TRIALS)
    count = amplitudes.size
    ppm = np.tile(np.where(np.arange(SJ_TRIALS) % 2 == 0, LOCK_PPM, -LOCK_PPM), SJ_AMPLITUDES.size)
    words = int(round(SJ_PERIODS / SJ_FREQUENCY / (loop.WORD_BITS * UI)))
    log(f"jitter tolerance: {SJ_FREQUENCY / 1e6:g} MHz, {SJ_AMPLITUDES[0]:g} to {SJ_AMPLITUDES[-1]:g} UIpp, "
        f"{SJ_TRIALS} trials an amplitude at +-{LOCK_PPM:g} ppm, errors over {words} tracking words "
        f"({SJ_PERIODS} periods) from lock")
    offsets = [parameters.offsets_v[name] for name in model.SLICERS]
    codes, slicer_timeouts = loop.calibrate(offsets, parameters.trim_lsb_v, parameters.noise_rms(), rng,
                                            trials=count)
    failed = np.any(slicer_timeouts, axis=1)
    errors = np.zeros(count, dtype=np.int64)
    calibrated = np.flatnonzero(~failed)
    if calibrated.size:
        lane = trials.BatchLane(parameters, calibrated.size, rng, ppm[calibrated],
                                rng.uniform(0.0, 2.0, calibrated.size))
        lane.sj_amplitude[:] = amplitudes[calibrated]
        lane.sj_frequency = SJ_FREQUENCY
        lane.sj_phase[:] = rng.uniform(0.0, 2 * np.pi, calibrated.size)
        result = trials.run(lane, codes[calibrated], LATENCY_WORDS, words, 0, sj_after_lock=True)
        errors[calibrated] = result.track_errors
        failed[calibrated] = (result.track_errors > 0) | result.timed_out
    by_amplitude = failed.reshape(SJ_AMPLITUDES.size, SJ_TRIALS)
    passed = ~by_amplitude.any(axis=1)
    for amplitude, ok, fails, count_errors in zip(SJ_AMPLITUDES, passed, by_amplitude.sum(axis=1),
                                                  errors.reshape(SJ_AMPLITUDES.size, SJ_TRIALS).sum(axis=1)):
        log(f"  SJ {amplitude:.2f} UIpp: {'pass' if ok else 'fail'}, {int(fails)} of {SJ_TRIALS} trials failed, "
            f"{int(count_errors)} checker errors")
    return sj_tolerance(SJ_AMPLITUDES, passed)


def held_ppm(held):
    """Frequency offset that a held integral follows, in ppm of the far end's clock

    A far end at +1 ppm moves the eye 16 UI x 32 codes x 1024 x 1e-6 LSB
    later a word, and the loop follows with a negative integral.
    """
    return -np.asarray(held, dtype=float) / (loop.WORD_BITS * loop.CODES / 2 * loop.CODE_LSB * 1e-6)


def idle_recovery(recover_words, ended, entered):
    """Worst time from resume to the end of the errors, in UI

    Fails with nan when a trial never reached idle, and gives the whole
    recorded time when the errors of a trial had not ended.
    """
    recover_words = np.asarray(recover_words)
    ended, entered = np.asarray(ended, dtype=bool), np.asarray(entered, dtype=bool)
    if recover_words.size == 0 or not (recover_words.shape == ended.shape == entered.shape):
        raise ValueError("the idle trials are missing or do not match")
    if not np.all(entered):
        return float("nan")
    return float(recover_words.max() * loop.WORD_BITS)


def idle_trials(parameters, seed=1, log=print, entries=IDLE_ENTRIES, hold="mean", held=None,
                idle_time=IDLE_TIME, resume_words=IDLE_RESUME_WORDS):
    """Idle of 1 us at each of +-100 ppm after each of entries tracking words from the earliest

    Returns the worst recovery in UI, the worst held frequency error in ppm
    and the result of every trial. A trial whose calibration times out
    cannot idle, so the recovery becomes nan.
    """
    if not isinstance(parameters, model.LaneParameters):
        raise model.ModelError("the idle row needs LaneParameters")
    if entries < 1:
        raise ValueError(f"entries must be positive, got {entries!r}")
    rng = np.random.default_rng([seed, IDLE_SEED_STREAM])
    count = 2 * entries
    ppm = np.where(np.arange(count) % 2 == 0, LOCK_PPM, -LOCK_PPM)
    entry_words = IDLE_EARLIEST_WORDS + IDLE_ENTRY_STRIDE * (np.arange(count) // 2)
    idle_words = int(round(idle_time / (loop.WORD_BITS * UI)))
    log(f"idle: {count} trials at +-{LOCK_PPM:g} ppm entering idle after {entry_words[0]} to {entry_words[-1]} "
        f"tracking words, {idle_words} idle words with the far end stopped, errors recorded over "
        f"{resume_words} words after the resume, holding the {'running mean' if hold == 'mean' else 'raw integral'}"
        + ("" if held is None else " set by hand"))
    offsets = [parameters.offsets_v[name] for name in model.SLICERS]
    codes, slicer_timeouts = loop.calibrate(offsets, parameters.trim_lsb_v, parameters.noise_rms(), rng,
                                            trials=count)
    calibrated = np.flatnonzero(~np.any(slicer_timeouts, axis=1))
    entered = np.zeros(count, dtype=bool)
    ended = np.zeros(count, dtype=bool)
    recover_words = np.zeros(count, dtype=np.int64)
    held_values = np.zeros(count, dtype=np.int64)
    raw = np.zeros(count, dtype=np.int64)
    if calibrated.size:
        lane = trials.BatchLane(parameters, calibrated.size, rng, ppm[calibrated],
                                rng.uniform(0.0, 2.0, calibrated.size))
        result = trials.idle_run(lane, codes[calibrated], entry_words[calibrated], idle_words, resume_words,
                                 LATENCY_WORDS, hold=hold, held=None if held is None else np.broadcast_to(
                                     np.asarray(held), (count,))[calibrated])
        entered[calibrated], ended[calibrated] = result.entered, result.ended
        recover_words[calibrated], held_values[calibrated], raw[calibrated] = \
            result.recover_words, result.held, result.raw
    recover_ui = idle_recovery(recover_words, ended, entered)
    errors_ppm = np.where(entered, held_ppm(held_values) - ppm, np.nan)
    worst_error = float(np.max(np.abs(errors_ppm))) if np.all(entered) else float("nan")
    for sign in (1, -1):
        chosen = (np.sign(ppm) == sign) & entered
        if np.any(chosen):
            log(f"  {sign * LOCK_PPM:+g} ppm: worst recovery {int(recover_words[chosen].max()) * loop.WORD_BITS} UI, "
                f"{int((recover_words[chosen] > 1).sum())} of {int(chosen.sum())} with errors after the first word, "
                f"held {held_ppm(held_values[chosen]).min():+.1f} to {held_ppm(held_values[chosen]).max():+.1f} ppm, "
                f"raw integral {held_ppm(raw[chosen]).min():+.1f} to {held_ppm(raw[chosen]).max():+.1f} ppm")
    if not np.all(entered):
        log(f"  {int((~entered).sum())} of {count} trials never reached idle, so the recovery is nan")
    if not np.all(ended[entered]):
        log(f"  the errors of {int((entered & ~ended).sum())} trials had not ended after {resume_words} words")
    return recover_ui, worst_error, {"ppm": ppm, "entry_words": entry_words, "held": held_values, "raw": raw,
                                     "recover_words": recover_words, "entered": entered, "ended": ended}


def evaluate(parameters, seed=1, log=print):
    """Run every model figure of one corner"""
    if not isinstance(parameters, model.LaneParameters):
        raise model.ModelError("the model rows need LaneParameters")
    key = (json.dumps(dataclasses.asdict(parameters), sort_keys=True), seed)
    if key in _EVALUATIONS:
        return _EVALUATIONS[key]
    started = time.process_time()
    rng = np.random.default_rng(seed)
    corner = parameters.corner
    log(f"model rows at {corner}: seed {seed}")

    # Lock and tracking
    lock_words, result, codes, cal_timeouts, ppm = lock_trials(parameters, rng, log)
    lock_ui = worst_lock(lock_words)
    for sign in (1, -1):
        chosen = lock_words[np.sign(ppm) == sign]
        log(f"  {sign * LOCK_PPM:+g} ppm: worst lock {worst_lock(chosen)} UI, median "
            f"{int(np.median(chosen)) * loop.WORD_BITS} UI, {int((chosen >= loop.LOCK_TIMEOUT).sum())} at the "
            f"time-out")
    lock_timeouts = int(result.timed_out.sum()) if result else 0
    locked = result is not None and not np.all(result.timed_out)
    if locked:
        log(f"  largest code step {result.largest_step}, checker errors over {TRACK_WORDS} tracking words "
            f"of every trial {int(result.track_errors.sum())}, {result.words} words stepped")
    else:
        log("  no trial locked, so the dither, the timing margin, the voltage margin and the error rate "
            "cannot be formed and are given as nan")

    # Take the data slicers' residual offsets, at the sweep's end where calibration timed out
    offsets = np.array([parameters.offsets_v[name] for name in model.SLICERS])
    kept = codes[~cal_timeouts] if np.any(~cal_timeouts) else codes
    data_residuals = worst_residuals(offsets, kept, parameters.trim_lsb_v)[:2]

    # Statistical eye
    log("statistical eye: bits independent and equally likely, pulse response through the slicer aperture")
    eye = stateye.StatEye.from_parameters(parameters)
    deterministic, _ = stateye.deterministic_eye(parameters)
    rj_ui = parameters.jitter_rms() / UI
    rates = eye.worst_error_rate(data_residuals)
    rates_rj = stateye.with_jitter(rates, stateye.jitter_pdf(rj_ui))
    stat_width, left, right = stateye.opening(eye.phases, rates_rj)
    centre = (left + right) / 2
    inl = max(model.PhaseInterpolator(parameters.pi_data_table_s).inl(),
              model.PhaseInterpolator(parameters.pi_edge_table_s).inl()) / UI
    spacing = abs(parameters.clock_pair_skew_s["data"]) / UI
    q = stateye.q_factor(stateye.TARGET_BER)
    rates_all = np.full(rates.size, np.nan)
    jitter_width = timing_margin = voltage = ber = dither = float("nan")
    if locked:
        # Take d0 and d1 at their own recorded instants, each from the centre of the 1e-12 opening
        phases = result.phases[~result.timed_out]
        deviations = [trials.offsets_from_centre(phases[..., index], centre) for index in range(len(DATA_SLICERS))]
        slicers = data_slicer_figures(eye, centre, deviations, data_residuals, rj_ui,
                                      parameters.link().transmitter.dj_s / UI)
        for figure in slicers:
            log(f"  {figure.name}: {figure.mean_offset:+.4f} UI from the eye centre on average, "
                f"{figure.earliest:+.4f} to {figure.latest:+.4f} UI over {figure.count} words of {figure.trials} "
                f"trials; timing margin {figure.median_margin:.3f} UI in the median trial and "
                f"{figure.timing_margin:.3f} UI in the worst, whose instants average {figure.worst_trial_offset:+.4f} "
                f"UI; least voltage margin {figure.voltage * 1e3:.1f} mV, largest error rate {figure.ber:.1e}")
        worst = worst_slicer(slicers)
        dither, voltage, rates_all = worst["dither"], worst["voltage"], worst["rates"]
        timing_margin = worst["timing_margin"] - inl
        ber = max(worst["ber"], BER_FLOOR)
        jitter_width, _, _ = stateye.opening(eye.phases, rates_all)

    # Jitter tolerance
    tolerance = sj_trials(parameters, rng, log)

    # Idle and resume
    idle_recover_ui, idle_error_ppm, _ = idle_trials(parameters, seed, log)

    # Budgets
    noise_text = (f"CTLE {parameters.ctle_noise_v_rms * 1e3:.3f} mV rms, slicer {parameters.slicer_noise_v_rms * 1e3:.3f} "
                  f"mV rms (estimate), long ISI tail {eye.tail_rms * 1e3:.3f} mV rms, {eye.sigma * 1e3:.3f} mV rms "
                  f"together")
    jitter_text = (f"clock RJ {parameters.clock_rj_s * 1e12:.2f} ps rms and transmitter RJ "
                   f"{parameters.tx_rj_s * 1e12:.2f} ps rms (assumed), d0 and d1 at their own instants within "
                   f"+-{dither:.3f} UI of the eye centre")
    log(f"voltage budget at {corner} (model, 0.45 UI window):")
    half = deterministic.height / 2
    worst_residual = float(np.max(np.abs(data_residuals)))
    left_per_side = half - worst_residual - q * parameters.noise_rms() - SLICER_RESOLVES
    log(f"  deterministic eye after channel and CTLE (PRBS7): {deterministic.height * 1e3:.1f} mV, "
        f"{half * 1e3:.1f} mV per side")
    log(f"  residual offset after trim, worse data slicer: {worst_residual * 1e3:.2f} mV")
    log(f"  CTLE and slicer noise at 1e-12 ({q:.2f} sigma): {q * parameters.noise_rms() * 1e3:.2f} mV")
    log(f"  left per side against the {SLICER_RESOLVES * 1e3:.0f} mV half of the 20 mV the slicer resolves: "
        f"{left_per_side * 1e3:.1f} mV")
    rj_line = 2 * q * rj_ui
    remaining = deterministic.width - inl - 2 * dither - rj_line
    log(f"timing budget at {corner} (model):")
    log(f"  deterministic eye width at 0 V (PRBS7): {deterministic.width:.3f} UI")
    log(f"  PI nonlinearity, worse of the data and edge tables: {inl:.3f} UI")
    log(f"  d0 and d1 about the eye centre, worse side of either, latency {LATENCY_WORDS} words: "
        f"2 x {dither:.3f} UI")
    skew = parameters.clock_pair_skew_s
    log(f"  clk/clkb spacing error, data pair {skew['data'] * 1e12:+.2f} ps and edge pair "
        f"{skew['edge'] * 1e12:+.2f} ps ({spacing:.3f} UI for the data pair), inside the d1 and e1 instants "
        "above (the data/edge spacing error is in the PI tables that the loop runs on)")
    log(f"  clock and transmitter random jitter at 1e-12 ({parameters.clock_rj_s * 1e12:.1f} and "
        f"{parameters.tx_rj_s * 1e12:.1f} ps rms, assumed): {rj_line:.3f} UI")
    log(f"  remaining margin: {remaining:.3f} UI")
    log(f"statistical eye width at 1e-12: {stat_width:.3f} UI with noise ({noise_text}), residual offsets "
        f"{', '.join(f'{value * 1e3:+.2f}' for value in data_residuals)} mV and RJ; {jitter_width:.3f} UI with the "
        f"instants of the worst trial of the worse slicer as well; timing margin {timing_margin:.3f} UI, twice "
        "that slicer's distance to the nearer edge of its opening in that trial, after the PI nonlinearity")
    log(f"voltage margin at the eye centre, worse data slicer and worst trial: {voltage * 1e3:.1f} mV per side at 1e-12, with {noise_text}, "
        f"{jitter_text}")
    log(f"error rate estimate at the eye centre, worse data slicer and worst trial: {'below ' if ber <= BER_FLOOR else ''}{ber:.1e}, with "
        f"{noise_text}, {jitter_text}")

    rows = {
        "model_lock_ui": int(lock_ui),
        "model_lock_trials": int(lock_words.size),
        "model_lock_timeouts": lock_timeouts,
        "model_cal_timeouts": int(cal_timeouts.sum()),
        "model_largest_code_step": int(result.largest_step) if result else float("nan"),
        "model_dither_ui": round(float(dither), 4),
        "model_pi_inl_ui": round(float(inl), 4),
        "model_clock_spacing_ui": round(float(spacing), 4),
        "model_eye_width_ui": round(float(deterministic.width), 4),
        "model_eye_height_mv": round(float(deterministic.height) * 1e3, 2),
        "model_stat_eye_width_ui": round(float(stat_width), 4),
        "model_timing_margin_ui": round(float(timing_margin), 4),
        "model_voltage_margin_mv": round(float(voltage) * 1e3, 2),
        "model_ber_estimate": float(f"{ber:.2e}"),
        "model_sj_tolerance_uipp": float(tolerance),
        "model_idle_recover_ui": idle_recover_ui,
        "model_idle_frequency_error_ppm": round(idle_error_ppm, 2),
    }
    log(f"model rows at {corner}: {time.process_time() - started:.1f} CPU seconds")
    evaluation = Evaluation(rows=rows, eye=eye, rates=rates, rates_rj=rates_rj, rates_all=rates_all,
                            sampling_phase=centre, corner=corner)
    _EVALUATIONS.clear()
    _EVALUATIONS[key] = evaluation
    return evaluation


def model_rows(parameters, seed=1, log=print):
    """Figures of the model's rows at one corner, keyed by their printed names"""
    return dict(evaluate(parameters, seed, log).rows)


def write_plots(parameters, folder, seed=1, log=print):
    """Statistical eye and bathtub of one corner as small PNGs; returns their paths"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    evaluation = evaluate(parameters, seed, log)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = evaluation.corner
    eye = evaluation.eye
    paths = []

    # Eye contours of the error rate over phase and threshold
    levels = np.linspace(-0.3, 0.3, 241)
    rates = np.clip(eye.map(levels), 1e-300, 1.0)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    image = axes.contourf(eye.phases - eye.peak, levels * 1e3, np.log10(rates).T, levels=np.arange(-16, 1, 1),
                          cmap="viridis", extend="min")
    axes.contour(eye.phases - eye.peak, levels * 1e3, np.log10(rates).T, levels=[-12], colors="white",
                 linewidths=0.8)
    axes.axvline(evaluation.sampling_phase - eye.peak, color="tab:red", linestyle="--", linewidth=0.8,
                 label="eye centre")
    figure.colorbar(image, ax=axes, label="log10 error rate")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("phase from pulse peak (UI)")
    axes.set_ylabel("slicer threshold (mV)")
    axes.set_title(f"Statistical eye at {corner}, model, {PLOT_COMMAND}", fontsize=8)
    figure.tight_layout()
    path = folder / f"stat_eye_{corner}.png"
    figure.savefig(path)
    plt.close(figure)
    paths.append(path)

    # Bathtub with each timing spread added in turn
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    phases = eye.phases - eye.peak
    for values, label in ((evaluation.rates, "noise and offset"), (evaluation.rates_rj, "with RJ"),
                          (evaluation.rates_all, "with RJ and dither")):
        axes.semilogy(phases, np.clip(values, 1e-30, 1.0), linewidth=0.9, label=label)
    axes.axhline(stateye.TARGET_BER, color="black", linewidth=0.6)
    axes.axvline(evaluation.sampling_phase - eye.peak, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_xlabel("phase from pulse peak (UI)")
    axes.set_ylabel("error rate estimate")
    axes.set_title(f"Bathtub at {corner}, model, {PLOT_COMMAND}", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path = folder / f"bathtub_{corner}.png"
    figure.savefig(path)
    plt.close(figure)
    paths.append(path)
    log("plots: " + ", ".join(str(path) for path in paths))
    return paths
