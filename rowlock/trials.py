"""Lock, tracking and jitter trials on the model"""

from dataclasses import dataclass

import numpy as np

from rowlock import loop, model
from rowlock.loop import CODES, EDGE_OFFSET, FRACTION_BITS, GAINS, LOCK_TIMEOUT, LOCK_WORDS, WORD_BITS

UI = model.UI
ACQUIRE, TRACK, DONE = 0, 1, 2
# Slicer of each data slot (0 for d0, 1 for d1) and its time in UI from the word's first d0
SLICER_OF_SLOT = np.tile([model.SLICERS.index(name) for name in model.SLOT_SLICERS[:2]], WORD_BITS // 2)
SLOT_UI = np.arange(WORD_BITS) + model.FIRST_SLOT_UI
FIRST_D0, FIRST_D1 = (int(np.flatnonzero(SLICER_OF_SLOT == index)[0]) for index in (0, 1))


class BatchLane:
    """Many copies of the model lane, each with its own clock, stepped a 16-bit word at a time

    Every copy receives PRBS7 that has run for ever, so the slicer input is
    the periodic steady state, tails included, looked up at each instant on
    a 1/1000 UI grid. Each copy has its own start phase, frequency offset,
    sinusoidal jitter, trims, noise and random jitter.
    """

    def __init__(self, parameters, trials, rng, ppm=0.0, start_phase_ui=0.0):
        link = parameters.link()
        _, self.wave = link.periodic_input(2.0 * model.PRBS7 - 1, parameters.slicer("d0").window())
        self.points_per_ui = model.NEAR_POINTS_PER_UI
        self.trials = trials
        self.rng = rng
        self.data_table = np.asarray(parameters.pi_data_table_s) / UI
        self.edge_table = np.asarray(parameters.pi_edge_table_s) / UI
        self.base = (parameters.clock_start_s + parameters.sampling_delay_s - parameters.launch_s) / UI
        self.pair_skew = {which: value / UI for which, value in parameters.clock_pair_skew_s.items()}
        self.rate = 1 + np.broadcast_to(np.asarray(ppm, dtype=float), (trials,)) * 1e-6
        self.start = np.broadcast_to(np.asarray(start_phase_ui, dtype=float), (trials,)).copy()
        self.offsets = np.array([parameters.offsets_v[name] for name in model.SLICERS])
        self.lsb = parameters.trim_lsb_v
        self.noise = parameters.noise_rms()
        self.jitter = parameters.jitter_rms() / UI
        self.slot = np.zeros(trials, dtype=np.int64)
        self.sj_amplitude = np.zeros(trials)
        self.sj_frequency = 0.0
        self.sj_phase = np.zeros(trials)

    def word(self, rows, codes, trims):
        """Data and edge bits of the next 16-bit word of the given copies

        codes are unwrapped data PI codes, one per row, and the edge code is
        16 above each. trims has a row of four codes (d0, d1, e0, e1) per
        row. Returns both words, oldest bit first, and the sampling instants
        of each row's first d0 and first d1 slot, in UI after the launch and
        before random jitter.
        """
        code = codes % CODES
        clock = self.base + self.data_table[code] + (codes // CODES) * 2.0
        spacing = np.mod(self.edge_table[(code + EDGE_OFFSET) % CODES] - self.data_table[code], 2.0)
        slots = self.slot[rows, None] + SLOT_UI
        instants = clock[:, None] + (slots + self.start[rows, None]) * self.rate[rows, None]
        if np.any(self.sj_amplitude[rows]):
            angle = 2 * np.pi * self.sj_frequency * slots * UI + self.sj_phase[rows, None]
            instants = instants + self.sj_amplitude[rows, None] / 2 * np.sin(angle)
        self.slot[rows] += WORD_BITS

        # Move the d1 and e1 slots by their clkb skew
        complement = SLICER_OF_SLOT[None, :] == 1
        data_times = instants + complement * self.pair_skew["data"]
        edge_times = instants + spacing[:, None] + complement * self.pair_skew["edge"]

        # Decide at the data and edge instants with random jitter and noise
        count = len(rows)
        times = np.concatenate([data_times, edge_times], axis=1)
        times = times + self.rng.standard_normal((count, 2 * WORD_BITS)) * self.jitter
        index = np.rint(times * self.points_per_ui).astype(np.int64) % self.wave.size
        thresholds = self.offsets[None, :] + trims * self.lsb
        slicer = np.concatenate([SLICER_OF_SLOT, SLICER_OF_SLOT + 2])
        levels = self.wave[index] + thresholds[:, slicer] + self.rng.standard_normal((count, 2 * WORD_BITS)) * self.noise
        decisions = (levels > 0).astype(np.int8)
        return decisions[:, :WORD_BITS], decisions[:, WORD_BITS:], data_times[:, [FIRST_D0, FIRST_D1]]


@dataclass
class TrialResult:
    lock_words: np.ndarray      # words from the start of acquisition to lock, LOCK_TIMEOUT for a time-out
    timed_out: np.ndarray
    phases: np.ndarray          # d0 and d1 instants of each recorded tracking word, UI after the launch (last axis)
    track_errors: np.ndarray    # checker errors over the recorded tracking words
    largest_step: int           # largest change of the data code in one word, in codes
    words: int                  # words stepped by the slowest trial


def first_word(lane, pending, trims):
    """One word before acquisition, for the detector's and the checker's history: (history, last data, last edge)"""
    data, edges, _ = lane.word(np.arange(lane.trials), pending[:, 0] >> FRACTION_BITS, trims)
    return data[:, -7:], data[:, -1], edges[:, -1]


def run(lane, trims, latency_words=loop.LATENCY_WORDS, track_words=256, settle_words=64, sj_after_lock=False):
    """Acquire and track on every copy of a BatchLane, all stepping together

    Each copy starts at phase 0 with the integral at zero, acquires until the
    checker has seen LOCK_WORDS clean words with transitions (or
    LOCK_TIMEOUT words pass), then tracks for settle_words and records
    track_words more. With sj_after_lock the lane's sinusoidal jitter starts
    at each copy's lock.
    """
    trials = lane.trials
    sj_amplitude = lane.sj_amplitude.copy()
    if sj_after_lock:
        lane.sj_amplitude[:] = 0.0
    pending = np.zeros((trials, latency_words), dtype=np.int64)
    unwrapped = np.zeros(trials, dtype=np.int64)
    integ = np.zeros(trials, dtype=np.int64)
    mode = np.full(trials, ACQUIRE)
    good = np.zeros(trials, dtype=np.int64)
    lock_words = np.full(trials, LOCK_TIMEOUT)
    tracked = np.zeros(trials, dtype=np.int64)
    phases = np.full((trials, track_words, 2), np.nan)
    track_errors = np.zeros(trials, dtype=np.int64)
    largest = 0

    history, last_data, last_edge = first_word(lane, pending, trims)

    words = 0
    while True:
        rows = np.flatnonzero(mode != DONE)
        if rows.size == 0:
            break
        codes = pending[rows, 0] >> FRACTION_BITS
        data, edges, instants = lane.word(rows, codes, trims[rows])
        votes = loop.word_votes(data, edges, last_data[rows], last_edge[rows])
        errors, moving = loop.prbs_errors(history[rows], data)
        history[rows], last_data[rows], last_edge[rows] = data[:, -7:], data[:, -1], edges[:, -1]

        # Record tracking words after the settling words
        tracking = mode[rows] == TRACK
        tracked[rows[tracking]] += 1
        column = tracked[rows] - settle_words - 1
        recorded = tracking & (column >= 0)
        phases[rows[recorded], column[recorded]] = instants[recorded]
        track_errors[rows[recorded]] += errors[recorded]

        # Step the loop with the gains of each copy's mode
        proportional = np.where(tracking, GAINS["track"][0], GAINS["acquire"][0])
        integral = np.where(tracking, GAINS["track"][1], GAINS["acquire"][1])
        unwrapped[rows], integ[rows] = loop.loop_update(unwrapped[rows], integ[rows], votes, (proportional, integral))
        pending[rows] = np.concatenate([pending[rows, 1:], unwrapped[rows, None]], axis=1)
        step = np.abs((pending[rows, 0] >> FRACTION_BITS) - codes)
        largest = max(largest, int(step.max()))
        words += 1

        # End acquisition on clean words with transitions, or on the time-out
        acquiring = rows[~tracking]
        good[acquiring] = np.where((errors[~tracking] == 0) & moving[~tracking], good[acquiring] + 1, 0)
        locked = acquiring[good[acquiring] >= LOCK_WORDS]
        lock_words[locked] = words
        mode[locked] = TRACK
        if sj_after_lock:
            lane.sj_amplitude[locked] = sj_amplitude[locked]
        if words >= LOCK_TIMEOUT:
            mode[acquiring[good[acquiring] < LOCK_WORDS]] = DONE
        mode[rows[tracked[rows] >= settle_words + track_words]] = DONE

    return TrialResult(lock_words=lock_words, timed_out=lock_words >= LOCK_TIMEOUT, phases=phases,
                       track_errors=track_errors, largest_step=largest, words=words)


def offsets_from_centre(phases, centre):
    """Signed distance of every recorded instant from the eye centre, in UI, positive late

    Instants are taken modulo one UI, so a trial that slips whole UIs under a
    frequency offset still gives its distance from the centre alone. The
    result has the shape of phases.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("no recorded tracking words, or words with no instant")
    if not np.isfinite(centre):
        raise ValueError(f"eye centre {centre!r} is not finite")
    return np.mod(phases - centre + 0.5, 1.0) - 0.5


PAUSED, RESUMED = 3, 4
HOLDS = ("mean", "raw")


@dataclass
class IdleResult:
    entered: np.ndarray         # the copy reached idle after its tracking words
    track_words: np.ndarray     # tracking words before idle
    held: np.ndarray            # integral that idle turned the PI at, 2^-10 code a word
    raw: np.ndarray             # integral of the last tracking word, for comparison
    recover_words: np.ndarray   # words from resume to the end of the last word with checker errors
    ended: np.ndarray           # the errors ended before the last recorded word
    words: int


def idle_run(lane, trims, entry_words, idle_words, resume_words, latency_words=loop.LATENCY_WORDS, hold="mean",
             held=None):
    """Acquire, track, idle and resume on every copy of a BatchLane

    Copy i tracks entry_words[i] words, then idles for idle_words words with
    the far end stopped, so its votes are blocked and no sample is taken, and
    the PI turns at the held integral. The far end then resumes and the copy
    tracks resume_words more words, over which the checker's errors are
    recorded. The checker's history at the resume is drawn at random, as the
    quiet line leaves it. hold "mean" holds the running mean as the RTL does,
    "raw" the integral of the last tracking word; held, when given, sets the
    held integral of every copy.
    """
    if hold not in HOLDS:
        raise ValueError(f"hold must be one of {HOLDS}, got {hold!r}")
    trials = lane.trials
    entry_words = np.broadcast_to(np.asarray(entry_words, dtype=np.int64), (trials,))
    if np.any(entry_words < 1) or idle_words < 1 or resume_words < 1:
        raise ValueError("tracking, idle and resume words must be positive")
    if held is not None:
        held = np.broadcast_to(np.asarray(held, dtype=np.int64), (trials,))
    pending = np.zeros((trials, latency_words), dtype=np.int64)
    unwrapped = np.zeros(trials, dtype=np.int64)
    integ = np.zeros(trials, dtype=np.int64)
    mean = np.zeros(trials, dtype=np.int64)
    mode = np.full(trials, ACQUIRE)
    good = np.zeros(trials, dtype=np.int64)
    counted = np.zeros(trials, dtype=np.int64)
    entered = np.zeros(trials, dtype=bool)
    held_integral = np.zeros(trials, dtype=np.int64)
    raw = np.zeros(trials, dtype=np.int64)
    recover = np.zeros(trials, dtype=np.int64)
    last_clean = np.zeros(trials, dtype=bool)
    names = np.array(["acquire", "track", "hold", "idle", "track"])

    history, last_data, last_edge = first_word(lane, pending, trims)

    words = 0
    while True:
        rows = np.flatnonzero(mode != DONE)
        if rows.size == 0:
            break
        votes = np.zeros(rows.size, dtype=np.int64)
        errors = np.zeros(rows.size, dtype=np.int64)
        moving = np.zeros(rows.size, dtype=bool)

        # Sample the copies whose far end sends, and move the clock of the others on
        sending = mode[rows] != PAUSED
        live = rows[sending]
        if live.size:
            data, edges, _ = lane.word(live, pending[live, 0] >> FRACTION_BITS, trims[live])
            votes[sending] = loop.word_votes(data, edges, last_data[live], last_edge[live])
            errors[sending], moving[sending] = loop.prbs_errors(history[live], data)
            history[live], last_data[live], last_edge[live] = data[:, -7:], data[:, -1], edges[:, -1]
        lane.slot[rows[~sending]] += WORD_BITS

        # Step the loop, with the votes blocked and the held integral in idle
        step_mode = mode[rows]
        idling = step_mode == PAUSED
        tracking = (step_mode == TRACK) | (step_mode == RESUMED)
        proportional = np.where(tracking, GAINS["track"][0], GAINS["acquire"][0])
        integral = np.where(tracking, GAINS["track"][1], GAINS["acquire"][1])
        held_now = loop.held_integral(mean[rows])
        mean[rows] = loop.mean_update(mean[rows], integ[rows], names[step_mode])
        unwrapped[rows], integ_next = loop.loop_update(unwrapped[rows], integ[rows], np.where(idling, 0, votes),
                                                       (proportional, integral))
        integ[rows] = np.where(idling, held_now, integ_next)
        pending[rows] = np.concatenate([pending[rows, 1:], unwrapped[rows, None]], axis=1)
        words += 1

        # End acquisition on clean words with transitions, or on the time-out
        acquiring = rows[step_mode == ACQUIRE]
        clean = (errors == 0) & moving
        good[acquiring] = np.where(clean[step_mode == ACQUIRE], good[acquiring] + 1, 0)
        mode[acquiring[good[acquiring] >= LOCK_WORDS]] = TRACK
        if words >= LOCK_TIMEOUT:
            mode[acquiring[good[acquiring] < LOCK_WORDS]] = DONE

        # Enter idle after each copy's tracking words
        counted[rows[step_mode != ACQUIRE]] += 1
        tracked = rows[step_mode == TRACK]
        going = tracked[counted[tracked] >= entry_words[tracked]]
        raw[going] = integ[going]
        if held is not None:
            mean[going] = held[going] << loop.MEAN_SHIFT
        elif hold == "raw":
            mean[going] = integ[going] << loop.MEAN_SHIFT
        held_integral[going] = loop.held_integral(mean[going])
        entered[going] = True
        mode[going] = PAUSED
        counted[going] = 0

        # Resume after the idle words with the checker's history from the quiet line
        paused = rows[step_mode == PAUSED]
        back = paused[counted[paused] >= idle_words]
        history[back] = lane.rng.integers(0, 2, (back.size, 7), dtype=np.int8)
        last_data[back] = lane.rng.integers(0, 2, back.size, dtype=np.int8)
        last_edge[back] = lane.rng.integers(0, 2, back.size, dtype=np.int8)
        mode[back] = RESUMED
        counted[back] = 0

        # Note the last resumed word with errors
        resumed = step_mode == RESUMED
        after = rows[resumed]
        hit = after[errors[resumed] > 0]
        recover[hit] = counted[hit]
        done = after[counted[after] >= resume_words]
        last_clean[done] = errors[resumed][counted[after] >= resume_words] == 0
        mode[done] = DONE

    return IdleResult(entered=entered, track_words=entry_words.copy(), held=held_integral, raw=raw,
                      recover_words=recover, ended=entered & last_clean, words=words)
