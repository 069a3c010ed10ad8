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


def period_spread_between(edges, start, end, least=2):
    """Peak-to-peak spread of the periods between rising edges inside a window.

    At least least whole periods must lie in the window."""
    edges = _edges(edges, "clock")
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < least + 1:
        raise MeasureError(f"{inside.size - 1 if inside.size else 0} whole periods from "
                           f"{start:.6g} to {end:.6g}, fewer than {least}")
    return float(np.ptp(np.diff(inside)))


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


# ---------------------------------------------------------------------------------------------
# Oscillator frequency and tuning law
# ---------------------------------------------------------------------------------------------

def fitted_frequency(t, v, level=0.0):
    """Frequency from a straight-line fit to every crossing of level, rising and falling.

    Rising crossings count whole cycles and falling ones half cycles, so a window of a few
    periods gives the period to a fraction of the time step."""
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)
    if rising.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    edges = np.concatenate([rising, falling])
    cycles = np.round(2 * (edges - rising[0]) / period) / 2
    if np.unique(cycles).size != edges.size:
        raise MeasureError("crossings do not alternate")
    return float(1.0 / np.polyfit(cycles, edges, 1)[0])


def delays_after(edges, clock, window=None):
    """For each edge in the window, the time since the latest clock edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if clock.size == 0 or edges.size == 0:
        raise MeasureError("no edges or no clock edges")
    index = np.searchsorted(clock, edges, side="right") - 1
    keep = index >= 0
    if window is not None:
        keep &= (edges >= window[0]) & (edges <= window[1])
    if not np.any(keep):
        raise MeasureError("no edge follows a clock edge in the window")
    return edges[keep] - clock[index[keep]]


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity and phase noise
# ---------------------------------------------------------------------------------------------

def kick_phase_steps(rising, falling, kicks, period, skip=1.0):
    """Time shift of the oscillation caused by each kick, s, and the kick's phase, rad.

    rising and falling are the crossings of the oscillator's differential output. One least-
    squares fit gives a common period, a slow frequency drift and one step in the crossing
    times at each kick; crossings within skip periods after a kick are left out while the swing
    recovers. The phase is measured from the rising crossing before the kick."""
    rising = _edges(rising, "rising crossings")
    falling = _edges(falling, "falling crossings")
    kicks = _edges(kicks, "kicks") if np.size(kicks) > 1 else np.asarray(kicks, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    if kicks.size < 1 or kicks[0] < rising[0] + period or kicks[-1] > rising[-1] - 2 * period:
        raise MeasureError("kicks must lie inside the record with a period before the first")
    edges = np.concatenate([rising, falling])
    fall = np.concatenate([np.zeros(rising.size), np.ones(falling.size)])
    order = np.argsort(edges)
    edges, fall = edges[order], fall[order]
    half = np.round(2 * (edges - rising[0]) / period)
    if np.unique(half).size != half.size or np.any(np.diff(half) != 1):
        raise MeasureError("crossings do not alternate once a half period")
    since = edges[:, None] - kicks[None, :]
    quiet = ~np.any((since > 0) & (since < skip * period), axis=1)
    if np.count_nonzero(quiet) < 2 * kicks.size + 6:
        raise MeasureError("too few quiet crossings between the kicks")
    scale = half / half[-1]
    terms = np.column_stack([np.ones(edges.size), half, scale ** 2, fall,
                             (since > 0).astype(float)])
    fit, *_ = np.linalg.lstsq(terms[quiet], edges[quiet], rcond=None)
    residual = edges[quiet] - terms[quiet] @ fit
    before = np.searchsorted(rising, kicks, side="right") - 1
    phase = 2 * np.pi * ((kicks - rising[before]) / period % 1.0)
    return fit[4:], phase, float(np.std(residual))


def periodic_interpolate(theta, values, grid):
    """Values sampled at phases theta (rad), linearly interpolated onto grid, period 2*pi."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.size < 4 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least four finite samples, one a phase")
    order = np.argsort(theta)
    return np.interp(np.mod(grid, 2 * np.pi), theta[order], values[order], period=2 * np.pi)


def isf_phase_noise(sources, offset):
    """Phase noise L(offset) in dBc/Hz and the 1/f**3 corner in Hz from noise sources.

    Each source is (isf, white, flicker) over a common grid of phases through one period: the
    sensitivity in rad/C, the white current noise in A**2/Hz and the flicker coefficient K in
    A**2 (density K/f). White noise adds as the mean of isf**2*white over the cycle; flicker,
    which moves slowly, adds as the square of the mean of isf*sqrt(K)."""
    if not sources:
        raise MeasureError("no noise sources")
    white, flicker = 0.0, 0.0
    for isf, density, coefficient in sources:
        isf, density, coefficient = (np.asarray(x, dtype=float) for x in (isf, density, coefficient))
        if not (isf.shape == density.shape == coefficient.shape) or isf.size < 4:
            raise MeasureError("each source needs isf, white and flicker on one phase grid")
        if not (np.all(np.isfinite(isf)) and np.all(density >= 0) and np.all(coefficient >= 0)):
            raise MeasureError("noise densities must be finite and not negative")
        white += np.mean(isf ** 2 * density)
        flicker += np.mean(isf * np.sqrt(coefficient)) ** 2
    if not (np.isfinite(offset) and offset > 0) or white <= 0:
        raise MeasureError("offset must be positive and some white noise present")
    omega = 2 * np.pi * offset
    level = (white + flicker / offset) / (2 * omega ** 2)
    return float(10 * np.log10(level)), float(flicker / white)


def white_and_flicker(frequencies, density):
    """White density W and flicker coefficient K of density = W + K/f by least squares in
    relative error, both at least zero."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.shape != s.shape or f.size < 2 or np.any(f <= 0) or not np.all(np.isfinite(s)) \
            or np.any(s <= 0):
        raise MeasureError("need at least two positive densities, one a frequency")
    terms = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    fit, *_ = np.linalg.lstsq(terms, np.ones_like(f), rcond=None)
    return max(float(fit[0]), 0.0), max(float(fit[1]), 0.0)


# ---------------------------------------------------------------------------------------------
# Counter
# ---------------------------------------------------------------------------------------------

def counter_value(bits):
    """Count from a counter half's state: Johnson low bits j0, j1 then six binary high bits."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("a counter state holds eight bits of 0 or 1")
    low = 2 * bits[1] + (bits[0] ^ bits[1])
    return low + 4 * sum(bit << k for k, bit in enumerate(bits[2:]))


def counting_limit(counts, frequency, skip=0, modulus=256):
    """Highest clock frequency up to which every count follows the one before by one.

    counts[k] is the state read before clock edge k + 1 and frequency[k] the clock rate over
    the cycle that ends there, rising along the record. The first skip counts are the counter
    leaving its power-up state. Returns the frequency of the last good count before the first
    error, or the last frequency when none erred."""
    counts = np.asarray(counts, dtype=int)
    frequency = np.asarray(frequency, dtype=float)
    if counts.shape != frequency.shape or counts.size < skip + 3:
        raise MeasureError("need one frequency a count and more counts than skipped")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    steps = np.mod(np.diff(counts[skip:]), modulus)
    bad = np.nonzero(steps != 1)[0]
    if bad.size == 0:
        return float(frequency[-1])
    if bad[0] == 0:
        raise MeasureError("the counter erred at the start of the record")
    return float(frequency[skip + bad[0]])


# ---------------------------------------------------------------------------------------------
# Tuning law 1/f**2 = a + b*coarse + g*fine
# ---------------------------------------------------------------------------------------------

def coarse_curve(codes, frequencies):
    """Coefficients (q0, q1, q2) of 1/f**2 = q0 + q1*c + q2*c**2 through coarse codes at one
    fine code, and the largest residual of the fit in ppm of frequency."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or codes.size < 4 or np.unique(codes).size != codes.size:
        raise MeasureError("need at least four distinct coarse codes, one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    q2, q1, q0 = np.polyfit(codes, 1 / frequencies ** 2, 2)
    fitted = q0 + q1 * codes + q2 * codes ** 2
    residual = np.max(np.abs(np.sqrt(fitted) * frequencies - 1)) * 1e6
    return (float(q0), float(q1), float(q2)), float(residual)


def fine_slope(times, codes, frequencies):
    """g in 1/f**2 per fine code from dwells at two or more fine codes, with a drift of 1/f**2
    linear in time fitted alongside, so dwells in the order A B B A cancel a steady drift."""
    times, codes, frequencies = (np.asarray(x, dtype=float) for x in (times, codes, frequencies))
    if not (times.shape == codes.shape == frequencies.shape) or times.size < 4:
        raise MeasureError("need at least four dwells, one time, code and frequency each")
    if np.unique(codes).size < 2 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise MeasureError("need two fine codes and positive frequencies")
    span = times - times.mean()
    terms = np.column_stack([np.ones_like(codes), codes, span])
    fit, *_ = np.linalg.lstsq(terms, 1 / frequencies ** 2, rcond=None)
    return float(fit[1]), float(fit[2])


def law_frequency(law, coarse, fine):
    """Frequency of the law {"a", "b", "g"} at the codes."""
    value = law["a"] + law["b"] * np.asarray(coarse, dtype=float) \
        + law["g"] * np.asarray(fine, dtype=float)
    if np.any(value <= 0):
        raise MeasureError("the law gives no frequency at these codes")
    return 1 / np.sqrt(value)


def lock_code(at_fine0, g, f_target, codes=256, margin=32):
    """Coarse and fine code nearest f_target, given 1/f**2 at fine code 0 for each coarse code
    and g per fine code: among the coarse codes whose fine code falls within margin of neither
    rail, the one nearest mid-range, otherwise the nearest to the range overall."""
    at_fine0 = np.asarray(at_fine0, dtype=float)
    if g <= 0 or at_fine0.ndim != 1 or at_fine0.size < 2 or not np.all(np.diff(at_fine0) > 0):
        raise MeasureError("a set bit must lower the frequency on both banks")
    fine = (1 / f_target ** 2 - at_fine0) / g
    middle = (codes - 1) / 2
    inside = np.nonzero((fine >= margin) & (fine <= codes - 1 - margin))[0]
    if inside.size == 0:
        inside = np.arange(at_fine0.size)
    coarse = int(inside[np.argmin(np.abs(fine[inside] - middle))])
    if not 0 <= fine[coarse] <= codes - 1:
        raise MeasureError(f"{f_target:g} Hz lies outside the tuning range")
    return coarse, int(np.round(fine[coarse]))


def rotation(reference, quarter, period):
    """+1 when a tap a quarter of the ring downstream lags the reference tap by a quarter
    period (forward rotation), -1 when it lags by three quarters (backward)."""
    reference = _edges(reference, "reference tap")
    quarter = _edges(quarter, "quarter tap")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    after = np.searchsorted(quarter, reference, side="right")
    keep = after < quarter.size
    if not np.any(keep):
        raise MeasureError("no quarter-tap crossing follows a reference crossing")
    lag = np.mod((quarter[after[keep]] - reference[keep]) / period, 1.0)
    middle = float(np.median(lag))
    if abs(middle - 0.25) < 0.125:
        return 1
    if abs(middle - 0.75) < 0.125:
        return -1
    raise MeasureError(f"quarter tap lags by {middle:.3f} of a period, neither way round")


def local_step(codes, times, frequencies, drift=0.0):
    """Change of 1/f**2 per code between two dwells, after taking off a drift of 1/f**2 that is
    linear in time (per second)."""
    codes, times, frequencies = (np.asarray(x, dtype=float) for x in (codes, times, frequencies))
    if not (codes.shape == times.shape == frequencies.shape == (2,)) or codes[0] == codes[1]:
        raise MeasureError("need two dwells at different codes")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.isfinite(drift)):
        raise MeasureError("frequencies must be positive and the drift finite")
    corrected = 1 / frequencies ** 2 - drift * times
    return float((corrected[1] - corrected[0]) / (codes[1] - codes[0]))
