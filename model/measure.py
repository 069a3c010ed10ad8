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


def tdc_decode_reference(bits, mirror=False):
    """Fraction 0..23 of a 24-bit circular thermometer word, one wrong bit corrected."""
    word = np.asarray(bits)
    if word.shape != (STEPS,):
        raise MeasureError(f"TDC word must hold {STEPS} bits")
    if not np.all((word == 0) | (word == 1)):
        raise MeasureError("TDC word holds a value other than 0 or 1")
    word = word.astype(int)
    if mirror:
        word = word[::-1]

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
