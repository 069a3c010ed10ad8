# ---------------------------------------------------------------------------------------------
# bench_tdc.py   TDC step and DNL on the running ring
# ---------------------------------------------------------------------------------------------

import bisect
import os

import numpy as np

import spice
from session import Session
from bench_ring import (BUFFER, HEAVY_BUFFER, HEAVY_BITS, MIN_SWING, buffered, fine_bits,
                        fitted_frequency, kick, ring_instance, static_controls, supplies)
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

# The steps are largest at the bottom of the tuning range, so every corner is tuned there.
F_TARGET = 2.34e9
F_BAND = (-5e-3, 3e-3)
MAX_STEP = 1.0 / (50 * 2.4e9)  # 50 steps a cycle, as the ring bench

# Starting codes near 2.34 GHz with the coarse plate keepers. The bench measures the frequency
# before the first reference edge and tunes again from there when it lies outside F_BAND. A
# mismatch sample keeps its corner's code, since the DNL is relative to the mean step.
GUESS = {"tt": (16, 60), "ss": (8, 89), "ff": (27, 87)}
TUNE_ATTEMPTS = 4
FINE_SETTLE = 2e-9
FINE_MEASURE = 2e-9

# forward 24-tap start, as the ring bench's forward start
KICK_START = 0.1e-9
KICK_CYCLES = 2

# settled-ring check before the first reference edge
FIRST_EDGE = 10e-9
CHECK = 1.5e-9                 # two windows of this length end at the first edge
SWING_SETTLED = 0.03
PERIOD_SETTLED = 1e-3

EDGE = 200e-12                 # reference rise and fall at the source
HIGH = 0.3e-9                  # reference high time between the edges
SOURCE_OHMS = 50

# Edges come one at a time into a single transient, each aimed at a phase chosen from the
# decisions read so far. SPACING is the least time between edges, that of the earlier bench's
# slot of 3 13/24 loaded periods: closer edges moved sampler 7's transition at ss (doc/runs.md
# section 1.3). An edge is aimed after a tap-0 crossing that has already been simulated where
# its phase allows, so it lands on its phase.
SPACING = (3 + 13 / 24) * (1 + 8e-4) / F_TARGET
LOOKAHEAD = 0.55e-9            # the next edge is chosen this long before the earliest it may come
SETTLE_AIM = 12e-12            # an aiming crossing is read this long after it
MARGIN = 15e-12                # an edge is set at least this long after the simulated time
READ_BEFORE = 50e-12           # Q is read this long before the next sampler clock edge
PLACED = 0.05e-12              # every source edge lies this close to its plan

# Search for each sampler's 0 to 1 turn: probes at its expected phase, then outward by
# PROBE_STEP doubling, then halving, until its bracket is at most RESOLUTION wide.
LEARN = (0.0, 0.5 + 1 / 48)    # first edges' phases, in periods
RESOLUTION = 1.7e-12
PROBE_STEP = 1.5e-12
OWN_PROBES = 9                 # an unbracketed sampler's own probes before the run fails
MAX_EDGES = 120
GRID = 0.25e-12                # offset grid for the expected phases

# Loads of the analog level (pll_analog). The counter, retimer and output divider are
# represented by their input charge over the supply for one edge, measured on the blocks at tt:
# 29.9 fF on ck0 and 26.1 fF on ck12 (counter and divider 11.3 fF each, retimer 18.6 and
# 14.8 fF), 12.1 fF on fl0 and 6.5 fF on fl12 (retimer), 3.2 fF on fref (divider).
BLOCKS = {"ck0": "29.9f", "ck12": "26.1f", "fl0": "12.1f", "fl12": "6.5f", "fref": "3.2f"}
WIRES = {"ck0": "10f", "ck12": "10f", "fref": "15f", "fl0": "5f", "fl12": "5f", "vbp": "30f"}
Q_WIRE = "10f"

KIT = [BUFFER, HEAVY_BUFFER, "sky130_fd_sc_hd__inv_1"]
STEPS = measure.STEPS
WAVES = ["v(tap0)", "v(tap12)", "v(tap6)", "v(tap18)", "v(xtdc.ck0)"]
WAVES_SAVED = ["tap0", "tap12", "tap6", "tap18", "xtdc.ck0", "refsrc"]

# taps and tree leaves read for the shares of the sources
LEAVES = STEPS // 2
TAPS = [f"tap{index}" for index in range(STEPS)]
CLOCKS = [f"xtdc.ck{leaf}" for leaf in range(LEAVES)]


class StartError(spice.SimulationError):
    """The ring did not turn forward at a settled swing and period before the first edge."""


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def reference_pwl(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.9e} 0", f"{edge + EDGE:.9e} {vdd:.4g}",
                   f"{edge + EDGE + HIGH:.9e} {vdd:.4g}", f"{edge + 2 * EDGE + HIGH:.9e} 0"]
    return " ".join(points)


def forward_start():
    """Kicks that drive every tap low in forward order for two cycles."""
    period = 1.0 / F_TARGET
    lines = []
    for tap in range(STEPS):
        phase = (tap / STEPS + 0.25) % 1.0
        pulses = [KICK_START + (phase + cycle) * period for cycle in range(KICK_CYCLES)]
        lines.append(kick(f"kf{tap}", tap, pulses, period / 2))
    return "\n".join(lines)


def code_lines(coarse, fine, fine_switch=None):
    """Code pins through kit buffers; with fine_switch the fine code moves from 0 to 255 then.

    Every deck holds the same instances in the same order, because the kit draws each
    device's mismatch in turn: one more buffer in the tuning deck made it another sample."""
    lines = []
    for bit in range(5):
        lines.append(buffered(f"c{bit}", f"c{bit}", "0 {vdd}" if (coarse >> bit) & 1 else "0 0",
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    lines += [buffered("f0", "f0", "0 0"), buffered("f1", "f1", "0 {vdd}")]
    if fine_switch is None:
        lines.append(buffered("fs", "fs", "0 0"))
        nodes = [f"f{bit}" for bit in fine_bits(fine)]
    else:
        lines.append(buffered("fs", "fs", f"0 0 {fine_switch:.6e} 0 {fine_switch + 50e-12:.6e} {{vdd}}"))
        nodes = ["fs" if bit else "f0" for bit in fine_bits(255)]
    return lines, nodes


def loads():
    """Tap buffers and matched tap loads, and the analog level's loads on the TDC's nets."""
    lines = ["xbuf0  tap0  tap12 ck0  vtap 0 tapbuf", "xbuf12 tap12 tap0  ck12 vtap 0 tapbuf"]
    lines += [f"xload{index} tap{index} vtap 0 tapload" for index in range(STEPS)
              if index not in (0, 12)]
    lines += [f"cb{node} {node} 0 {value}" for node, value in BLOCKS.items()]
    lines += [f"cw{node} {node} 0 {value}" for node, value in WIRES.items()]
    for index in range(STEPS):
        lines += [f"xlq{index} q{index} 0 0 vlog vlog lq{index} sky130_fd_sc_hd__inv_1",
                  f"cwq{index} q{index} 0 {Q_WIRE}"]
    return "\n".join(lines)


def deck(context, cells, code, edges, name, stop, fine_switch=None, session=False):
    """Bench deck; a session deck saves only the vectors read and holds no control block."""
    taps = " ".join(f"tap{index}" for index in range(STEPS))
    q = " ".join(f"q{index}" for index in range(STEPS))
    lines = [f"TDC bench {name}", context.includes("rtwo_ring.spice", "tdc.spice"),
             f".include {cells}", supplies(), "vtdc   vtdc   0 {vdd}", "vrefb  vrefb  0 {vdd}"]

    code_text, fine_nodes = code_lines(*code, fine_switch=fine_switch)
    lines += code_text
    lines += [static_controls(), ring_instance(fine_nodes), loads(), forward_start()]

    # Reference behind its source resistance, then refbuf and the TDC. In a session the bench
    # gives the source its value as the transient runs, with a time point on every corner.
    source = "dc 0 external" if session else f"pwl({reference_pwl(edges, context.vdd)})"
    lines += [f"vref   refsrc 0 {source}",
              f"rref   refsrc refin {SOURCE_OHMS}",
              "xrefb  refin fref vrefb 0 refbuf",
              f"xtdc   {taps} fref {q} fl0 fl12 vtdc 0 tdc"]

    vectors = WAVES + ["v(refsrc)"] + [f"v(q{index})" for index in range(STEPS)]
    if session:
        vectors += [f"v({name})" for name in TAPS + CLOCKS if f"v({name})" not in WAVES]
    # KLU with pivrel 0.1, as the loop bench, cuts the factor time by more than half.
    lines += [".option klu pivrel=0.1",
              f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}"]
    if session:
        lines += [".save " + " ".join(vectors), ".end"]
    else:
        lines += [".control", "set num_threads=1", "run",
                  f"wrdata {context.workdir}/{name}.dat " + " ".join(vectors),
                  "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def waves(context, cells, code, edges, name, stop, fine_switch=None):
    spice.run(deck(context, cells, code, edges, name, stop, fine_switch), context.workdir, name)
    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient ended at {time[-1]:.4g} s")
    return time, values


# ---------------------------------------------------------------------------------------------
# Start-up check
# ---------------------------------------------------------------------------------------------

def settled_ring(time, values, end, name):
    """Frequency of a ring that turns forward at a settled swing and period before end.

    Two windows of CHECK end at end; any failure is a ring start-up failure."""
    differential = values[:, 0] - values[:, 1]
    quarter = values[:, 2] - values[:, 3]
    figures = []
    for start in (end - 2 * CHECK, end - CHECK):
        inside = (time >= start) & (time <= start + CHECK)
        swing = np.ptp(differential[inside]) / 2
        if swing < MIN_SWING:
            raise StartError(f"{name}: ring start-up failure, swing {swing:.3f} V "
                             f"at {start * 1e9:.1f} ns")
        try:
            frequency = fitted_frequency(time[inside], differential[inside])
        except measure.MeasureError as error:
            raise StartError(f"{name}: ring start-up failure, {error}") from error
        figures.append((swing, frequency))
    (swing_early, f_early), (swing, frequency) = figures
    if abs(swing / swing_early - 1) > SWING_SETTLED:
        raise StartError(f"{name}: ring start-up failure, swing {swing_early:.3f} V then "
                         f"{swing:.3f} V before the first edge")
    if abs(frequency / f_early - 1) > PERIOD_SETTLED:
        raise StartError(f"{name}: ring start-up failure, frequency {f_early / 1e9:.4f} GHz then "
                         f"{frequency / 1e9:.4f} GHz before the first edge")

    # direction: tap 6 lags tap 0 by a quarter period when the wave runs forward
    inside = (time >= end - CHECK) & (time <= end)
    edges0 = measure.crossings(time[inside], differential[inside], 0.0)
    edges6 = measure.crossings(time[inside], quarter[inside], 0.0)
    after = edges6[edges6 > edges0[0]]
    if after.size == 0:
        raise StartError(f"{name}: ring start-up failure, no tap-6 crossing after tap 0")
    lag = ((after[0] - edges0[0]) * frequency) % 1.0
    if abs(lag - 0.25) > 0.125:
        raise StartError(f"{name}: ring start-up failure, tap 6 lags tap 0 by {lag:.3f} of a "
                         "period, so the wave does not run forward")
    return frequency, swing


# ---------------------------------------------------------------------------------------------
# Tuning
# ---------------------------------------------------------------------------------------------

def fine_range(context, cells, coarse, attempt):
    """Frequencies at fine 0 and 255 of one coarse code, from one start-up."""
    name = f"tdc_tune{attempt}"
    switch = FIRST_EDGE
    stop = switch + FINE_SETTLE + FINE_MEASURE
    time, values = waves(context, cells, (coarse, 0), [], name, stop, fine_switch=switch)
    low_code, _ = settled_ring(time, values, switch, name)
    inside = time >= stop - FINE_MEASURE
    high_code = fitted_frequency(time[inside], values[inside, 0] - values[inside, 1])
    spice.note(f"coarse {coarse}: {low_code / 1e9:.4f} GHz at fine 0, "
               f"{high_code / 1e9:.4f} GHz at fine 255")
    return low_code, high_code


def tune(context, cells, coarse):
    """Coarse and fine code for F_TARGET, by whole fine ranges and 1/f^2 interpolation."""
    for attempt in range(TUNE_ATTEMPTS):
        top, bottom = fine_range(context, cells, coarse, attempt)
        if bottom <= F_TARGET <= top:
            share = (F_TARGET ** -2 - top ** -2) / (bottom ** -2 - top ** -2)
            return coarse, int(round(255 * share))

        # a fine range spans about two coarse steps
        coarse_step = (top - bottom) / 2
        move = int(round(((top + bottom) / 2 - F_TARGET) / coarse_step))
        move = move if move else (1 if bottom > F_TARGET else -1)
        following = int(np.clip(coarse + move, 0, 31))
        if following == coarse:
            raise spice.SimulationError(f"{F_TARGET / 1e9:.2f} GHz out of reach at coarse {coarse}")
        coarse = following
    raise spice.SimulationError(f"no code for {F_TARGET / 1e9:.2f} GHz after {TUNE_ATTEMPTS} "
                                "tuning runs")


# ---------------------------------------------------------------------------------------------
# Brackets and expected phases
# ---------------------------------------------------------------------------------------------

def wrapped(values, period):
    """Values moved into -period/2 .. period/2."""
    return np.mod(np.asarray(values, dtype=float) + period / 2, period) - period / 2


def sampler_bracket(phases, column, period, sampler):
    """Bracket (low, high) of one sampler's 0 to 1 turn from its own decisions, or None.

    The decisions in phase order must turn from 0 to 1 once over the period; high can lie past
    the period. None while they do not turn; more than one turn fails the run."""
    phases = np.asarray(phases, dtype=float)
    column = np.asarray(column, dtype=int)
    if phases.shape != column.shape or not np.all((column == 0) | (column == 1)):
        raise spice.SimulationError(f"sampler {sampler}: decisions garbled")
    order = np.argsort(phases, kind="stable")
    phases, column = phases[order], column[order]
    turns = np.nonzero((column == 0) & (np.roll(column, -1) == 1))[0]
    if turns.size == 0:
        return None
    if turns.size > 1:
        raise spice.SimulationError(f"sampler {sampler} turns {turns.size} times over a period "
                                    "(its decisions in phase order: "
                                    f"{''.join(str(bit) for bit in column)})")
    edge = turns[0]
    high = phases[(edge + 1) % phases.size] + (period if edge == phases.size - 1 else 0.0)
    return float(phases[edge]), float(high)


def grid_offset(phases, words, period):
    """Phase of sampler 0's turn if the turns lay one mean step apart, from every decision.

    Sampler j reads 1 for half a period from offset + j/24 of a period; the offset taken is
    the middle of the longest run of offsets that disagree with the fewest decisions."""
    phases = np.asarray(phases, dtype=float)
    words = np.asarray(words, dtype=int)
    if phases.size == 0 or words.shape != (phases.size, STEPS):
        raise spice.SimulationError("no decisions to place the turns from")
    offsets = np.arange(0.0, period, GRID)
    shares = phases[:, None, None] - offsets[None, None, :] \
        - (np.arange(STEPS) * period / STEPS)[None, :, None]
    expected = np.mod(shares, period) < period / 2
    misses = np.sum(expected != words[:, :, None].astype(bool), axis=(0, 1))
    best = misses == misses.min()

    # middle of the longest circular run of best offsets
    if best.all():
        return 0.0
    starts = np.flatnonzero(best & ~np.roll(best, 1))
    ends = np.flatnonzero(best & ~np.roll(best, -1))
    lengths = np.mod(ends[np.searchsorted(ends, starts) % ends.size] - starts, offsets.size) + 1
    longest = int(np.argmax(lengths))
    return float(np.mod(offsets[starts[longest]] + (lengths[longest] - 1) * GRID / 2, period))


def expected_phase(sampler, offset, found, period):
    """Expected turn of a sampler: its resolved neighbours' turns one step on, else the grid."""
    grid = offset + sampler * period / STEPS
    near = [wrapped(found[other] + (sampler - other) * period / STEPS - grid, period)
            for other in ((sampler - 1) % STEPS, (sampler + 1) % STEPS) if other in found]
    return float(np.mod(grid + (np.mean(near) if near else 0.0), period))


def next_probe(bracket, expected, own, period):
    """Phase of a sampler's next probe, or None once its bracket is RESOLUTION or narrower.

    The first probe goes to the expected phase, the next ones outward from the bracket end
    nearest it by PROBE_STEP doubling, and halve the bracket once the step would pass its
    middle. A sampler without a bracket is probed round the period from its expected phase."""
    if bracket is None:
        return float(np.mod(expected + own * 0.375 * period, period))
    low, high = bracket
    width = high - low
    if width <= RESOLUTION:
        return None
    anchor = low + wrapped(expected - low, period)
    if own == 0 and low + PROBE_STEP < anchor < high - PROBE_STEP:
        return float(np.mod(anchor, period))
    step = PROBE_STEP * 2 ** max(own - 1, 0)
    if step >= width / 2:
        return float(np.mod((low + high) / 2, period))
    if abs(anchor - low) <= abs(anchor - high):
        return float(np.mod(low + step, period))
    return float(np.mod(high - step, period))


def signed_steps(transitions, period):
    """Steps from each sampler's turn to the next, each within half a period, and their DNL.

    A sampler that turns past its neighbour gives a negative step rather than a failure; the
    steps must still add up to one period."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (STEPS,) or not np.all(np.isfinite(transitions)) \
            or not (np.isfinite(period) and period > 0):
        raise spice.SimulationError(f"need {STEPS} finite turns and a positive period")
    steps = wrapped(np.diff(np.append(transitions, transitions[0] + period)), period)
    if not np.isclose(steps.sum(), period, rtol=1e-9, atol=0.0):
        raise spice.SimulationError("turns out of order by more than half a period: the steps do "
                                    "not add up to one period")
    return steps, steps / (period / STEPS) - 1


def garbled(words):
    """Number of words more than one bit from a valid thermometer word."""
    count = 0
    for word in np.asarray(words, dtype=int):
        try:
            measure.tdc_decode_reference(word)
        except measure.MeasureError:
            count += 1
    return count


# ---------------------------------------------------------------------------------------------
# One transient with edges set as it runs
# ---------------------------------------------------------------------------------------------

class Run:
    """The bench's transient, halted before each edge so that the edge can be aimed."""

    def __init__(self, context, cells, code, name):
        self.context, self.name = context, name
        self.edges, self.targets, self.aimed = [], [], []
        self.session = Session(context.workdir, name, self.source)
        stop = FIRST_EDGE + (MAX_EDGES + 2) * (SPACING + 1.1 / F_TARGET)
        self.session.load(deck(context, cells, code, [], name, stop, session=True))
        self.started = False

    def advance(self, time):
        self.session.run_until(time, self.started)
        self.started = True

    def now(self):
        return self.session.now()

    def waves(self, names):
        return self.session.vector("time"), np.column_stack(
            [self.session.vector(name) for name in names])

    def crossings(self):
        time, values = self.waves(["tap0", "tap12"])
        return measure.crossings(time, values[:, 0] - values[:, 1], 0.0)

    def clocks(self):
        time, values = self.waves(["xtdc.ck0"])
        try:
            return measure.crossings(time, values[:, 0], self.context.vdd / 2)
        except measure.MeasureError:
            return np.empty(0)

    def set_edge(self, edge, target, phase):
        if edge < self.now() + MARGIN * 0.5:
            raise spice.SimulationError(f"{self.name}: edge at {edge * 1e9:.4f} ns set after the "
                                        f"simulated time {self.now() * 1e9:.4f} ns")
        self.edges.append(edge)
        self.targets.append(target)
        self.aimed.append(phase)
        for corner in (edge, edge + EDGE, edge + EDGE + HIGH, edge + 2 * EDGE + HIGH):
            self.session.breakpoint(corner)

    def source(self, time):
        """Reference source: the pulse of the latest edge at or before time, as reference_pwl."""
        index = bisect.bisect_right(self.edges, time) - 1
        if index < 0:
            return 0.0
        into = time - self.edges[index]
        if into < EDGE:
            return self.context.vdd * into / EDGE
        if into < EDGE + HIGH:
            return self.context.vdd
        if into < 2 * EDGE + HIGH:
            return self.context.vdd * (1 - (into - EDGE - HIGH) / EDGE)
        return 0.0

    def place(self, earliest, phase, target):
        """Set the next edge at the phase after a tap-0 crossing, no earlier than earliest."""
        crossings = self.crossings()
        period = float(np.mean(np.diff(crossings[-5:])))
        count = np.ceil((earliest - phase - crossings[-1]) / period)
        aiming = crossings[-1] + max(count, 0) * period

        # read the aiming crossing itself where the phase leaves time, else the one before
        if phase >= SETTLE_AIM + MARGIN + MAX_STEP:
            read = aiming
        else:
            read = aiming - period
        if read + SETTLE_AIM > self.now():
            self.advance(read + SETTLE_AIM)
        crossings = self.crossings()
        last = crossings[-1]
        period = float(np.mean(np.diff(crossings[-5:])))
        edge = last + phase
        while edge < earliest - 2e-12 or edge < self.now() + MARGIN:
            edge += period
        self.set_edge(edge, target, phase)

    def words(self, clocks):
        """Taken phases and words of the edges whose words can be read by now.

        A word is read READ_BEFORE the next sampler clock edge, the last edge's READ_BEFORE
        SPACING after that edge."""
        time, values = self.waves(["tap0", "tap12"] + [f"q{index}" for index in range(STEPS)])
        crossings = measure.crossings(time, values[:, 0] - values[:, 1], 0.0)
        # each edge's sampler clock is the first after it; the word is read before the next one
        edges = np.array(self.edges)
        index = np.searchsorted(clocks, edges, side="right")
        own = np.where(index < clocks.size, clocks[np.minimum(index, clocks.size - 1)], np.inf)
        if np.any(own[np.isfinite(own)] - edges[np.isfinite(own)] > SPACING / 2):
            raise spice.SimulationError(f"{self.name}: a sampler clock edge comes more than "
                                        f"{SPACING / 2 * 1e9:.2f} ns after its reference edge")
        reads = own[1:]
        reads = reads[:np.argmax(~np.isfinite(reads))] if np.any(~np.isfinite(reads)) else reads
        if reads.size == edges.size - 1 and time[-1] >= edges[-1] + SPACING:
            reads = np.append(reads, edges[-1] + SPACING)
        reads = reads - READ_BEFORE
        edges = edges[:reads.size]
        last = np.searchsorted(crossings, edges, side="right") - 1
        if np.any(last < 0):
            raise spice.SimulationError(f"{self.name}: an edge precedes the ring's first crossing")
        taken = edges - crossings[last]
        index = np.clip(np.searchsorted(time, reads), 1, time.size - 1)
        share = ((reads - time[index - 1]) / (time[index] - time[index - 1]))[:, None]
        q = values[index - 1, 2:] + share * (values[index, 2:] - values[index - 1, 2:])
        return taken.reshape(-1), (q > self.context.vdd / 2).astype(int).reshape(-1, STEPS)


def search(run, frequency):
    """Aim edges until every sampler's bracket is RESOLUTION or narrower, or MAX_EDGES."""
    period = 1.0 / frequency
    earliest = FIRST_EDGE
    for phase in LEARN:
        run.place(earliest, phase * period, -1)
        earliest = run.edges[-1] + SPACING
        run.advance(earliest - LOOKAHEAD)

    own = np.zeros(STEPS, dtype=int)
    for target in run.targets:
        if target >= 0:
            own[target] += 1
    while len(run.edges) < MAX_EDGES:
        taken, words = run.words(run.clocks())
        crossings = run.crossings()
        period = float(np.mean(np.diff(crossings[crossings > run.edges[0]])))
        pending = set(run.targets[taken.size:])

        offset = grid_offset(taken, words, period)
        brackets = [sampler_bracket(taken, words[:, sampler], period, sampler)
                    for sampler in range(STEPS)]
        found = {sampler: np.mod(np.mean(bracket), period)
                 for sampler, bracket in enumerate(brackets)
                 if bracket is not None and bracket[1] - bracket[0] <= RESOLUTION}
        if len(found) == STEPS:
            break

        # probes of every sampler not yet resolved and not awaiting its word
        probes = []
        for sampler in range(STEPS):
            if sampler in pending or sampler in found:
                continue
            if brackets[sampler] is None and own[sampler] >= OWN_PROBES:
                raise spice.SimulationError(f"{run.name}: sampler {sampler} cannot be bracketed: "
                                            f"its decisions never turn over {taken.size} edges")
            phase = next_probe(brackets[sampler], expected_phase(sampler, offset, found, period),
                               own[sampler], period)
            if phase is not None:
                probes.append((phase, sampler))
        if not probes:
            if run.now() >= run.edges[-1] + SPACING:
                raise spice.SimulationError(
                    f"{run.name}: {run.clocks().size} sampler clock edges for {len(run.edges)} "
                    f"reference edges by {run.now() * 1e9:.4f} ns, so a word cannot be read")
            run.advance(run.edges[-1] + SPACING)
            earliest = max(earliest, run.now() + LOOKAHEAD)
            continue

        # the probe that comes soonest after the earliest time keeps the edges close
        last = crossings[-1]
        soonest = [(np.mod(last + phase - earliest, period), sampler, phase)
                   for phase, sampler in probes]
        _, sampler, phase = min(soonest)
        run.place(earliest, phase, sampler)
        own[sampler] += 1
        earliest = run.edges[-1] + SPACING
        run.advance(earliest - LOOKAHEAD)

    run.advance(run.edges[-1] + SPACING)


# ---------------------------------------------------------------------------------------------
# Shares of the sources
# ---------------------------------------------------------------------------------------------

def tap_phases(time, taps, start, stop, period):
    """Mean phase of each tap pair's rising zero crossing after tap 0's, from start to stop.

    Pair k is tap k against tap k+12. Each tap-0 crossing from start to one period before stop
    is paired with every other pair's crossing nearest one mean step a pair later."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (np.size(time), STEPS):
        raise spice.SimulationError(f"need {STEPS} tap columns")
    pairs = [taps[:, index] - taps[:, (index + STEPS // 2) % STEPS] for index in range(STEPS)]
    zero = measure.crossings(time, pairs[0], 0.0)
    zero = zero[(zero >= start) & (zero + period <= stop)]
    if zero.size < 2:
        raise spice.SimulationError("fewer than two tap-0 crossings between the first edge and "
                                    "the end of the run")
    phases = np.empty(STEPS)
    for index, pair in enumerate(pairs):
        found = measure.crossings(time, pair, 0.0)
        aimed = zero + index * period / STEPS
        nearest = np.clip(np.searchsorted(found, aimed), 1, found.size - 1)
        nearest -= (aimed - found[nearest - 1]) < (found[nearest] - aimed)
        if np.max(np.abs(found[nearest] - aimed)) > period / 4:
            raise spice.SimulationError(f"tap pair {index} crosses more than a quarter period "
                                        "from its place in a forward wave")
        phases[index] = np.mean(found[nearest] - zero)
    return phases


def leaf_arrivals(time, clocks, edges, vdd, window):
    """Mean delay from each reference edge to each tree leaf's rising clock.

    Every edge must bring exactly one rising clock at every leaf within window."""
    clocks = np.asarray(clocks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if clocks.shape != (np.size(time), LEAVES) or edges.size == 0:
        raise spice.SimulationError(f"need {LEAVES} leaf clock columns and at least one edge")
    delays = np.empty(LEAVES)
    for leaf in range(LEAVES):
        rising = measure.crossings(time, clocks[:, leaf], vdd / 2)
        first = np.searchsorted(rising, edges)
        if np.any(first >= rising.size) or np.any(rising[np.minimum(first, rising.size - 1)]
                                                  > edges + window):
            raise spice.SimulationError(f"leaf {leaf}: an edge brought no clock within "
                                        f"{window * 1e9:.2f} ns")
        if np.any(np.searchsorted(rising, edges + window) - first != 1):
            raise spice.SimulationError(f"leaf {leaf}: an edge brought more than one clock")
        delays[leaf] = np.mean(rising[first] - edges)
    return delays


def source_shares(transitions, phases, arrivals, period):
    """Each sampler's transition split into the ring's, the tree's and its own share.

    A transition lies at its tap crossing less its leaf's delay less its sampler's decision
    delay. Each share is the deviation from its own mean, the ring's from one mean step a
    sampler, signed as it moves the transition. The sampler's share is what is left, so the
    residual checks only the bookkeeping of phases, wraps and means. DNL arrays give each
    step k (from sampler k to k+1) as that share alone would move it."""
    transitions = np.asarray(transitions, dtype=float)
    phases = np.asarray(phases, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if transitions.shape != (STEPS,) or phases.shape != (STEPS,) or arrivals.shape != (LEAVES,):
        raise spice.SimulationError(f"need {STEPS} transitions and tap phases and {LEAVES} leaves")
    lsb = period / STEPS
    grid = np.arange(STEPS) * lsb
    leaf = arrivals[np.arange(STEPS) % LEAVES]

    def centred(values):
        values = wrapped(values - values[0], period)
        return values - values.mean()

    ring = centred(phases - grid)
    tree = -(leaf - leaf.mean())
    delays = phases - leaf - transitions
    sampler = -centred(delays)
    delay = delays[0] + wrapped(np.mean(wrapped(delays - delays[0], period)), period)

    # rebuilt transitions against the measured ones
    position = centred(transitions - grid)
    middle = transitions[0] - position[0]
    rebuilt = middle + grid + ring + tree + sampler
    residual = np.max(np.abs(wrapped(rebuilt - transitions, period)))

    def dnl(share):
        return (np.roll(share, -1) - share) / lsb

    return {"ring": ring, "tree": tree, "sampler": sampler, "delay": float(delay),
            "leaf_delay": float(arrivals.mean()), "residual": float(residual),
            "dnl_ring": dnl(ring), "dnl_tree": dnl(tree), "dnl_sampler": dnl(sampler)}


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def start(context, cells, code, name):
    """A run at code, advanced to just before the first edge, with its settled frequency."""
    run = Run(context, cells, code, name)
    run.advance(FIRST_EDGE - LOOKAHEAD)
    time, values = run.waves(["tap0", "tap12", "tap6", "tap18"])
    frequency, swing = settled_ring(time, values, run.now(), name)
    return run, frequency, swing


def check_edges(time, source, edges, vdd, name):
    """Every source edge lies where the bench set it, and the source was low before the first.

    This holds the single transient to the plan that the decisions are read against."""
    rising = measure.crossings(time, source, vdd / 2)
    if rising.size != len(edges):
        raise spice.SimulationError(f"{name}: {rising.size} reference edges at the source for "
                                    f"{len(edges)} set")
    moved = np.max(np.abs(rising - (np.asarray(edges) + EDGE / 2)))
    if moved > PLACED:
        raise spice.SimulationError(f"{name}: a reference edge lies {moved * 1e12:.3f} ps from "
                                    "where it was set")
    if np.max(np.abs(source[time < edges[0]])) > 1e-6:
        raise spice.SimulationError(f"{name}: the reference source moved before the first edge")


def run(context):
    cells = spice.kit_cells(KIT, context.workdir / "kit_cells.spice")
    process = os.environ.get("SIGNOFF_PROCESS", context.corner)
    code = GUESS.get(process, GUESS["tt"])
    sample = bool(os.environ.get("SIGNOFF_SEED", ""))

    # frequency before the first edge; a corner outside F_BAND is tuned again, a sample is not
    measuring, frequency, swing = start(context, cells, code, "tdc_run0")
    if not F_BAND[0] <= frequency / F_TARGET - 1 <= F_BAND[1]:
        spice.note(f"code {code[0]}/{code[1]}: {frequency / 1e9:.4f} GHz")
        if not sample:
            measuring.session.command("remcirc")
            code = tune(context, cells, code[0])
            measuring, frequency, swing = start(context, cells, code, "tdc_run1")
            if not F_BAND[0] <= frequency / F_TARGET - 1 <= F_BAND[1]:
                raise spice.SimulationError(
                    f"code {code[0]}/{code[1]} gives {frequency / 1e9:.4f} GHz, outside "
                    f"{F_BAND[0]:+.1%} to {F_BAND[1]:+.1%} of {F_TARGET / 1e9:.2f} GHz")
    spice.note(f"code {code[0]}/{code[1]}, settled swing {swing:.3f} V, "
               f"{spice.cpu_minutes():.2f} CPU minutes before the first edge")

    search(measuring, frequency)
    name = measuring.name
    time, values = measuring.waves(WAVES_SAVED)
    edges = np.array(measuring.edges)
    check_edges(time, values[:, 5], edges, context.vdd, name)
    clocks = measure.crossings(time, values[:, 4], context.vdd / 2)
    if clocks.size != edges.size:
        raise spice.SimulationError(f"{name}: {clocks.size} sampler clock edges for {edges.size} "
                                    "reference edges")
    taken, words = measuring.words(clocks)
    if taken.size != edges.size:
        raise spice.SimulationError(f"{name}: {taken.size} words read for {edges.size} edges")
    crossings = measure.crossings(time, values[:, 0] - values[:, 1], 0.0)
    period = float(np.mean(np.diff(crossings[crossings > edges[0]])))
    _, taps = measuring.waves(TAPS)
    _, leaves = measuring.waves(CLOCKS)
    measuring.session.command("remcirc")

    with open(context.workdir / "tdc_decisions.txt", "w") as record:
        record.write("# edge time_ns sampler_aimed aimed_ps taken_ps word; sampler -1 places the turns\n")
        for index, edge in enumerate(edges):
            record.write(f"{index} {edge * 1e9:.6f} {measuring.targets[index]} "
                         f"{measuring.aimed[index] * 1e12:.3f} {taken[index] * 1e12:.3f} "
                         f"{''.join(str(bit) for bit in words[index])}\n")

    brackets = []
    for sampler in range(STEPS):
        bracket = sampler_bracket(taken, words[:, sampler], period, sampler)
        if bracket is None:
            raise spice.SimulationError(f"{name}: sampler {sampler} cannot be bracketed: its "
                                        f"decisions never turn over {edges.size} edges")
        brackets.append(bracket)
    low, high = np.array(brackets).T
    transitions, widths = np.mod((low + high) / 2, period), high - low
    steps, dnl = signed_steps(transitions, period)

    spice.note(f"{edges.size} edges, DCO period {period * 1e12:.2f} ps over the edges")
    spice.note("steps ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    spice.figure("freq_ghz", frequency / 1e9)
    spice.figure("resolution_ps", widths.max() * 1e12)
    spice.figure("garbled_words", garbled(words))
    spice.figure("step_max_ps", measure.worst(steps) * 1e12)
    spice.figure("dnl_max_lsb", measure.worst(np.abs(dnl)))

    # shares of the ring, the tree and the samplers, from the same transient
    phases = tap_phases(time, taps, edges[0], time[-1], period)
    arrivals = leaf_arrivals(time, leaves, edges, context.vdd, SPACING / 2)
    shares = source_shares(transitions, phases, arrivals, period)
    for source in ("ring", "tree", "sampler"):
        spice.note(f"{source} share ps: " + " ".join(f"{value * 1e12:.2f}"
                                                   for value in shares[source]))
    spice.note(f"leaf delay {shares['leaf_delay'] * 1e12:.2f} ps after the edge, decision "
               f"{np.mod(shares['delay'], period) * 1e12:.2f} ps after the leaf clock (modulo "
               "the period)")
    for source in ("ring", "tree", "sampler"):
        spice.figure(f"dnl_{source}_lsb", measure.worst(np.abs(shares[f"dnl_{source}"])))
    for source in ("ring", "tree", "sampler"):
        spice.figure(f"spread_{source}_ps", rms(shares[source]) * 1e12)
    spice.figure("sampler_max_ps", measure.worst(np.abs(shares["sampler"])) * 1e12)
    spice.figure("decomposition_residual_ps", shares["residual"] * 1e12)
