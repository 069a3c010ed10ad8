# ---------------------------------------------------------------------------------------------
# measure.py   waveform, lock and TDC measurements
# ---------------------------------------------------------------------------------------------

import numpy as np

STEPS = 24


class MeasureError(ValueError):
    pass


def _samples(t, v):
    """Time and value arrays, checked for length, NaN and rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise MeasureError("fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def _edges(edges, name):
    """Edge times, checked for NaN and order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{name}: fewer than two edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: NaN edge")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edges out of order")
    return edges


def unique_times(t, values):
    """Rows of a record with exactly repeated times dropped, the last of each kept.

    ngspice's wrdata writes a breakpoint twice, which crossings rejects."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.size < 2 or values.shape[:1] != t.shape:
        raise MeasureError("need at least two rows, one value row a time")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time holds NaN or infinity")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two distinct times")
    return t[keep], values[keep]


# ---------------------------------------------------------------------------------------------
# Crossings, frequency and periods
# ---------------------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples."""
    t, v = _samples(t, v)
    above = v - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if index.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    fraction = -above[index] / (above[index + 1] - above[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(t, v, level):
    """Periods between successive rising crossings."""
    edges = crossings(t, v, level)
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return np.diff(edges)


def frequency(t, v, level):
    """Mean frequency over the record from its first and last rising crossings."""
    edges = crossings(t, v, level)
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_jitter_pp(t, v, level):
    """Peak-to-peak spread of the cycle periods."""
    return float(np.ptp(periods(t, v, level)))


# ---------------------------------------------------------------------------------------------
# Pulses, duty and runts
# ---------------------------------------------------------------------------------------------

# A legal pulse may be 5 % of its period short of a half period (row out_duty), so a runt is
# a pulse below 45 % of the faster clock's period rather than below an exact half period.
RUNT_FRACTION = 0.45


def pulses(rises, falls):
    """(start, end) of every high and low pulse between two crossings."""
    rises = np.asarray(rises, dtype=float).ravel()
    falls = np.asarray(falls, dtype=float).ravel()
    edges = np.concatenate([rises, falls])
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("NaN edge")
    order = np.argsort(edges, kind="stable")
    edges = edges[order]
    rising = (order < rises.size).astype(int)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(rising) == 0):
        raise MeasureError("rising and falling edges do not alternate")
    return np.column_stack([edges[:-1], edges[1:]])


def frequency_and_duty(rises, falls, start, end):
    """Mean frequency and duty cycle over the whole periods inside a window."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    inside = rises[(rises >= start) & (rises <= end)]
    if len(inside) < 2:
        raise MeasureError("no whole period in the window")
    highs = []
    for first, second in zip(inside[:-1], inside[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the period at {first:.6g}")
        highs.append((fall[0] - first) / (second - first))
    return (len(inside) - 1) / (inside[-1] - inside[0]), float(np.mean(highs))


def pulses_between(widths, start, end):
    """Pulses of a pulses() array that overlap the window start to end."""
    widths = np.asarray(widths, dtype=float).reshape(-1, 2)
    return widths[(widths[:, 1] > start) & (widths[:, 0] < end)]


def shortest_pulse(widths, start, end):
    """Length of the shortest pulse overlapping the window."""
    chosen = pulses_between(widths, start, end)
    if not len(chosen):
        raise MeasureError("no pulse in the window")
    return worst(chosen[:, 1] - chosen[:, 0], key=min)


def runts(widths, start, end, period, fraction=RUNT_FRACTION):
    """Pulses overlapping the window that are shorter than fraction of period."""
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    chosen = pulses_between(widths, start, end)
    return chosen[(chosen[:, 1] - chosen[:, 0]) < fraction * period]


# ---------------------------------------------------------------------------------------------
# Per reference cycle
# ---------------------------------------------------------------------------------------------

def _cycle_count(t_ref_edges, t_dco_edges):
    """DCO edge count at each reference edge, interpolated between DCO edges."""
    ref = _edges(t_ref_edges, "reference")
    dco = _edges(t_dco_edges, "DCO")
    if ref[0] < dco[0] or ref[-1] > dco[-1]:
        raise MeasureError("DCO edges do not cover the reference edges")
    return ref, np.interp(ref, dco, np.arange(dco.size, dtype=float))


def cycle_frequency(t_ref_edges, t_dco_edges):
    """DCO frequency over each reference cycle, from the interpolated edge count."""
    ref, count = _cycle_count(t_ref_edges, t_dco_edges)
    return np.diff(count) / np.diff(ref)


def phase_error_steps(t_ref_edges, t_dco_edges, period):
    """DCO phase at each reference edge in TDC steps (period/24), unwrapped."""
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    ref = _edges(t_ref_edges, "reference")
    dco = _edges(t_dco_edges, "DCO")
    last = np.searchsorted(dco, ref, side="right") - 1
    if np.any(last < 0):
        raise MeasureError("a reference edge precedes every DCO edge")
    if ref[-1] > dco[-1] + period:
        raise MeasureError("DCO edges stop before the last reference edge")
    fraction = STEPS * (ref - dco[last]) / period
    return np.unwrap(fraction, period=STEPS)


# ---------------------------------------------------------------------------------------------
# Lock time
# ---------------------------------------------------------------------------------------------

def lock_time(t_ref_edges, freq_per_cycle, phase_steps, f_target=2.4e9, ppm=100, steps=2,
              hold=16, phase_target=None):
    """Start of the first hold cycles in a row within ppm of f_target and steps of the target."""
    ref = _edges(t_ref_edges, "reference")
    freq = np.asarray(freq_per_cycle, dtype=float)
    phase = np.asarray(phase_steps, dtype=float)
    if freq.shape != (ref.size - 1,) or phase.shape != ref.shape:
        raise MeasureError("need one frequency a cycle and one phase a reference edge")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(phase))):
        raise MeasureError("frequency or phase holds NaN")
    if freq.size < hold:
        raise MeasureError(f"record of {freq.size} cycles is shorter than the {hold}-cycle window")
    if phase_target is None:
        phase_target = phase[-hold:].mean()

    # a cycle is good when its frequency and the phase at both its edges are in range
    phase_ok = np.abs(phase - phase_target) <= steps
    good = (np.abs(freq / f_target - 1) <= ppm * 1e-6) & phase_ok[:-1] & phase_ok[1:]
    run = np.convolve(good.astype(int), np.ones(hold, dtype=int), mode="valid")
    start = np.nonzero(run == hold)[0]
    if start.size == 0:
        raise MeasureError("record never holds lock for the window")
    return float(ref[start[0]])


# ---------------------------------------------------------------------------------------------
# TDC decode
# ---------------------------------------------------------------------------------------------

def _thermometer_words():
    """The 24 valid words: word m holds ones at taps m-11 .. m (mod 24)."""
    index = np.arange(STEPS)
    return np.array([((m - index) % STEPS) < STEPS // 2 for m in range(STEPS)], dtype=int)


THERMOMETER = _thermometer_words()

# The mirror reflects the taps about tap 0 (bit j takes tap -j), as the logic's decoder does, so a
# backward ring decodes to the same fraction as a forward ring at the same tap-0 phase.
MIRROR = (-np.arange(STEPS)) % STEPS


def tdc_decode_reference(bits, mirror=False):
    """Fraction 0..23 of a 24-bit circular thermometer word, one wrong bit corrected."""
    word = np.asarray(bits)
    if word.shape != (STEPS,):
        raise MeasureError(f"TDC word must hold {STEPS} bits")
    if not np.all((word == 0) | (word == 1)):
        raise MeasureError("TDC word holds a value other than 0 or 1")
    word = word.astype(int)
    if mirror:
        word = word[MIRROR]

    distance = np.sum(word != THERMOMETER, axis=1)
    nearest = np.nonzero(distance == distance.min())[0]
    if distance.min() > 1:
        raise MeasureError("TDC word garbled: more than one bit from a valid word")
    if nearest.size == 1:
        return int(nearest[0])

    # A sampler pair that disagrees at the boundary (11 or 13 ones) lies one bit from two adjacent
    # words. Take the one whose 1-to-0 edge the word shows, because the lock point sits on a
    # boundary and such words are common there.
    falls = [m for m in nearest if word[m] == 1 and word[(m + 1) % STEPS] == 0]
    return int(falls[0])


def bisect_transitions(decide, low, high, rounds):
    """Transition points of monotone decisions by batched bisection.

    Decision i reads 0 at low[i] and 1 at high[i]; low may lie on either side of high.
    decide(points) returns the points actually taken (an aim can land off its point) and the
    decision at each. A taken point outside its bracket narrows nothing, and one whose decision
    contradicts the bracket is garbled. Returns the bracket middles and widths."""
    low = np.array(low, dtype=float).ravel()
    high = np.array(high, dtype=float).ravel()
    if low.size == 0 or low.shape != high.shape:
        raise MeasureError("need one low and one high bound a transition")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low == high):
        raise MeasureError("bounds must be finite and distinct")
    if int(rounds) != rounds or rounds < 1:
        raise MeasureError("rounds must be a positive whole number")

    for _ in range(int(rounds)):
        taken, decisions = decide((low + high) / 2)
        taken = np.asarray(taken, dtype=float).ravel()
        decisions = np.asarray(decisions, dtype=float).ravel()
        if taken.shape != low.shape or decisions.shape != low.shape:
            raise MeasureError("decide returned the wrong number of points")
        if not np.all(np.isfinite(taken)) or not np.all((decisions == 0) | (decisions == 1)):
            raise MeasureError("decision stream garbled: a value other than 0 or 1")

        # position along the bracket, 0 at low and 1 at high
        where = (taken - low) / (high - low)
        if np.any((where <= 0) & (decisions == 1)) or np.any((where >= 1) & (decisions == 0)):
            raise MeasureError("decision stream garbled: a decision outside its bracket contradicts it")
        inside = (where > 0) & (where < 1)
        low = np.where(inside & (decisions == 0), taken, low)
        high = np.where(inside & (decisions == 1), taken, high)
    return (low + high) / 2, np.abs(high - low)


def tdc_steps(transitions, period):
    """Steps between adjacent code transitions over one period, and their DNL in LSB.

    Transition j is where sampler j turns; step j runs from transition j to j+1, and the last
    step wraps through the period."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (STEPS,):
        raise MeasureError(f"need {STEPS} transitions")
    if not (np.all(np.isfinite(transitions)) and np.isfinite(period) and period > 0):
        raise MeasureError("transitions and period must be finite, the period positive")
    steps = np.diff(np.append(transitions, transitions[0] + period))
    steps = np.mod(steps, period)
    if not np.isclose(steps.sum(), period, rtol=1e-9, atol=0.0):
        raise MeasureError("transitions out of order: the steps do not add up to one period")
    return steps, steps / steps.mean() - 1


# ---------------------------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------------------------

def worst(values, key=max):
    """Worst of the values as picked by key (max or min); raises on empty or NaN."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity")
    return key(values)
