# ---------------------------------------------------------------------------------------------
# bench_saff.py   sampler decision instant, offset, load and kickback
# ---------------------------------------------------------------------------------------------

import bisect
import re

import numpy as np

import spice
from session import Session

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

COMMON = 0.69                  # tap crossing's common mode
TAP_FREQUENCY = 2.4e9
PERIOD = 1 / TAP_FREQUENCY

# Single-ended tap amplitude: half the ring bench's differential peak at the lock code
# (doc/runs.md section 7), so the crossing's slope is the ring's own.
TAP_AMPLITUDE = {"tt": 0.631, "ss": 0.644, "ff": 0.608}
SOURCE_OHMS = 50
TAP_CAPACITANCE = 349e-15      # L / Z0^2 of a loaded segment
Q_LOAD = "10f"                 # sampler to logic wire, as cwq in pll_analog

# Every instance is a separate sampler with its own draw of the kit's mismatch, so one run
# gives the whole population. The seed is the bench's own and fixed.
SAMPLERS = 32
SEED = 1

# The run without mismatch gives the systematic instant. Its samplers' spans are staggered, so
# that each probes its own times, and their spread is the search's own scatter.
NOMINAL_SAMPLERS = 8
NOMINAL_STAGGER = 0.137        # ps

# ---------------------------------------------------------------------------------------------
# Tree
# ---------------------------------------------------------------------------------------------

# As in tdc.spice: a half drives two quarters, a quarter four sampler leaves and one dummy leaf
# (five leaves, as every quarter there), and a leaf its sampler and a second sampler's clock pin
# (6.4 fF). The halves' input is an ideal source resting high, since three stages invert.
LEAVES_PER_QUARTER = 4
QUARTERS_PER_HALF = 2
WIRE_HALF = "51f"
WIRE_QUARTER = "8.5f"
WIRE_LEAF = "55.8f"
WIRE_DUMMY = "53.4f"
PARTNER_PIN = "6.4f"
PAD = "w=8.6 l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78"
RETIMER = "w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58"

# ---------------------------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------------------------

# One transient holds every probe. Reference edges come SPACING apart, a whole number of tap
# periods, so the sines stand at the same phase at every edge. Each sampler has its own source
# value, changed over RAMP in the dead time before the next edge and after its decision is read.
SPACING = 4 * PERIOD
FIRST_EDGE = 0.5e-9
EDGE = 60e-12                  # source ramp at the halves' input
WIDTH = 0.5e-9                 # reference pulse between 50 % points, as at the TDC's leaves
READ_LEAD = 0.25e-9            # Q read this long before the next edge
SWITCH_LEAD = 0.22e-9          # source values change this long before the next edge
RAMP = 0.1e-9
DECISION_READ = 50e-12         # a decision pair's Q is read this long before the next edge
MAX_STEP = 5e-12

# The shift of the sines is bisected from half a tap period wide, and the offset from +-0.6 V.
# A sampler whose Q is still between 20 % and 80 % when read is taken to be at its turn, and its
# bracket closes there; the bench notes how many such reads it met.
SCAN_START = 0.0               # a run without a centre spreads its samplers over one period
SHIFT_SPAN = PERIOD / 2
SHIFT_STEPS = 13               # 25 fs last bracket
SHIFT_CHECK = 0.5e-12          # the turn is checked this far either side
SPAN = 0.6
LEVEL_STEPS = 11               # 0.59 mV last bracket
OVERDRIVE = 1e-3               # decision time about each sampler's own threshold

# ---------------------------------------------------------------------------------------------
# Load, kickback and energy, without mismatch
# ---------------------------------------------------------------------------------------------

# The clock is held in each phase for PHASE, so that the load is read over whole tap periods
# after the edge's transient, and the charge of each edge over KICK_WINDOW.
PHASE = 3.0e-9
SETTLE = 1.0e-9
KICK_WINDOW = 1.0e-9
KICK_LEAD = 20e-12
LOAD_STEP = 1e-12
CK_EDGE = 40e-12

# The cycle's energy is taken with 20 mV at the input (about 1 ps of the taps' crossing), so
# that it does not hang on how long a latch stays balanced: at 1 mV with the clock held high,
# the sampler of the design drew 0.02 uA in one deck and 4.5 uA in another (tt).
ENERGY_LEVEL = 20e-3
ENERGY_LEAD = 2e-9             # lead pulse before the measured one, which sets the latch


# ---------------------------------------------------------------------------------------------
# Models with mismatch
# ---------------------------------------------------------------------------------------------

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed.

    A header already switched on (a mismatch sample of signoff) keeps its own seed."""
    if re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", text, re.M | re.I):
        return text
    switched, count = re.subn(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", text,
                              flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError("header has no single MC_MM_SWITCH=0 line to switch on")
    switched, count = re.subn(r"^(\s*\.option\s+)seed\s*=\s*\S+", rf"\g<1>seed={seed}", switched,
                              flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError("header has no single .option seed line to set")
    return switched


# ---------------------------------------------------------------------------------------------
# Search arithmetic
# ---------------------------------------------------------------------------------------------

def decisions(values, vdd):
    """Q read as 1, 0, or -1 where it lies between 20 % and 80 % of the supply."""
    values = np.asarray(values, dtype=float)
    read = (values > vdd / 2).astype(int)
    read[(values > 0.2 * vdd) & (values < 0.8 * vdd)] = -1
    return read


def bisect_step(low, high, probe, read, rising):
    """New brackets from one probe of each sampler.

    rising: a decision of 1 means the turn lies below the probe. A sampler read as -1 has its
    turn at the probe, and its bracket closes there."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    probe, read = np.asarray(probe, dtype=float), np.asarray(read)
    below = (read == 1) if rising else (read == 0)
    above = (read == 0) if rising else (read == 1)
    high = np.where(below, probe, high)
    low = np.where(above, probe, low)
    stuck = read == -1
    low = np.where(stuck, probe, low)
    high = np.where(stuck, probe, high)
    return low, high


def settled_brackets(low, high, start_low, start_high):
    """Fails where a bracket never left an end of its first span: the turn lies outside it."""
    low, high = np.asarray(low), np.asarray(high)
    width = high - low
    outside = np.nonzero((low <= start_low + width) | (high >= start_high - width))[0]
    outside = [index for index in outside if not (low[index] == high[index]
                                                  and start_low < low[index] < start_high)]
    if outside:
        index = outside[0]
        raise spice.SimulationError(f"sampler {index} has its turn at an end of the search span "
                                    f"({low[index]:.6g} to {high[index]:.6g})")


def scan_turn(probes, reads, period):
    """Middle of the one place, round the period, where decisions taken at spread shifts turn
    from 1 to 0 as the shift grows."""
    probes, reads = np.asarray(probes, dtype=float), np.asarray(reads)
    if np.any((reads != 0) & (reads != 1)):
        raise spice.SimulationError("scan: a decision is unresolved")
    order = np.argsort(np.mod(probes, period))
    shifts, bits = np.mod(probes, period)[order], reads[order]
    turns = np.nonzero((bits == 1) & (np.roll(bits, -1) == 0))[0]
    if turns.size != 1:
        raise spice.SimulationError(f"scan: decisions {''.join(map(str, bits))} over the period "
                                    "do not turn from 1 to 0 exactly once")
    low = shifts[turns[0]]
    high = shifts[(turns[0] + 1) % shifts.size] + (period if turns[0] == shifts.size - 1 else 0.0)
    return (low + high) / 2


def spread(values):
    """Mean, rms about the mean (one degree of freedom taken) and largest deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("spread needs at least two finite values")
    mean = float(np.mean(values))
    return mean, float(np.std(values, ddof=1)), float(np.max(np.abs(values - mean)))


def after_clock(values, period):
    """Values moved by whole periods into (-period/4, 3 period/4]."""
    values = np.asarray(values, dtype=float)
    return period * 0.75 - np.mod(period * 0.75 - values, period)


def tap_amplitude(corner):
    if corner not in TAP_AMPLITUDE:
        raise spice.SimulationError(f"no tap swing recorded for corner {corner}")
    return TAP_AMPLITUDE[corner]


def rc_delay(frequency, ohms, farads):
    """Phase delay (s) and gain of a source behind ohms into farads, at frequency."""
    angle = 2 * np.pi * frequency * ohms * farads
    return np.arctan(angle) / (2 * np.pi * frequency), 1 / np.sqrt(1 + angle ** 2)


def crossing(time, wave, level, start, stop, rising=True):
    """First time in [start, stop] that wave crosses level in the given direction, by linear
    interpolation, or None."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    above = v >= level
    changes = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if changes.size == 0:
        return None
    k = changes[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# ---------------------------------------------------------------------------------------------
# Sampler array deck
# ---------------------------------------------------------------------------------------------

def reference_pwl(edges, vdd):
    """Source resting high with a low pulse for each edge, WIDTH between its 50 % points."""
    points = [f"0 {vdd:.4g}"]
    for edge in edges:
        start = edge - EDGE / 2
        end = start + WIDTH
        points += [f"{start:.9e} {vdd:.4g}", f"{start + EDGE:.9e} 0",
                   f"{end:.9e} 0", f"{end + EDGE:.9e} {vdd:.4g}"]
    return " ".join(points)


def tree_lines(count):
    if count % (LEAVES_PER_QUARTER * QUARTERS_PER_HALF):
        raise spice.SimulationError(f"{count} samplers do not fill whole halves of the tree")
    quarters = count // LEAVES_PER_QUARTER
    lines = []
    for half in range(quarters // QUARTERS_PER_HALF):
        lines += [f"xhalf{half} ref half{half} vdd 0 treebuf2",
                  f"cwhalf{half} half{half} 0 {WIRE_HALF}"]
    for quarter in range(quarters):
        half = quarter // QUARTERS_PER_HALF
        lines += [f"xquarter{quarter} half{half} quarter{quarter} vdd 0 treebuf2",
                  f"cwquarter{quarter} quarter{quarter} 0 {WIRE_QUARTER}",
                  f"xdummy{quarter} quarter{quarter} dummy{quarter} vdd 0 treebuf",
                  f"xpad{quarter} 0 dummy{quarter} 0 0 sky130_fd_pr__nfet_01v8 {PAD}",
                  f"xret{quarter} 0 dummy{quarter} 0 0 sky130_fd_pr__nfet_01v8 {RETIMER}",
                  f"cwdummy{quarter} dummy{quarter} 0 {WIRE_DUMMY}"]
    for sampler in range(count):
        quarter = sampler // LEAVES_PER_QUARTER
        lines += [f"xleaf{sampler} quarter{quarter} ck{sampler} vdd 0 treebuf",
                  f"cwck{sampler} ck{sampler} 0 {WIRE_LEAF}",
                  f"cpartner{sampler} ck{sampler} 0 {PARTNER_PIN}"]
    return lines


def tap_lines(sampler, amplitude):
    """Sampler's taps: sines shifted by v(x) ps while sel is low, levels of v(x) mV once it is
    high, each source behind SOURCE_OHMS into the tap's capacitance."""
    _, gain = rc_delay(TAP_FREQUENCY, SOURCE_OHMS, TAP_CAPACITANCE)
    drive = amplitude / gain
    phase = f"2*pi*{TAP_FREQUENCY:.6g}*(time-{FIRST_EDGE:.6e}-v(x{sampler})*1e-12)"
    lines = [f"vx{sampler} x{sampler} 0 dc 0 external"]
    for side, sign in (("p", "+"), ("n", "-")):
        lines += [f"b{side}{sampler} s{side}{sampler} 0 v = {COMMON} "
                  f"{sign} v(sine)*{drive:.6f}*sin({phase}) {sign} v(sel)*v(x{sampler})*0.5e-3",
                  f"r{side}{sampler} s{side}{sampler} t{side}{sampler} {SOURCE_OHMS}",
                  f"c{side}{sampler} t{side}{sampler} 0 {TAP_CAPACITANCE:.4g}"]
    lines += [f"xs{sampler} tp{sampler} tn{sampler} ck{sampler} q{sampler} qb{sampler} vdd 0 saff",
              f"cq{sampler} q{sampler} 0 {Q_LOAD}", f"cqb{sampler} qb{sampler} 0 {Q_LOAD}"]
    return lines


def array_deck(context, header, count, edges, level_start, stop, amplitude):
    """Session deck of the sampler array: the sines until level_start, DC levels after it."""
    vdd = context.vdd
    lines = [f"sampler array at {context.corner}", f".include {header}",
             f".include {context.netlist}",
             f"vsup vdd 0 {vdd}",
             f"vref ref 0 pwl({reference_pwl(edges, vdd)})",
             f"vsine sine 0 pwl(0 1 {level_start:.9e} 1 {level_start + RAMP / 3:.9e} 0)",
             f"vsel sel 0 pwl(0 0 {level_start + 2 * RAMP / 3:.9e} 0 {level_start + RAMP:.9e} 1)"]
    lines += tree_lines(count)
    for sampler in range(count):
        lines += tap_lines(sampler, amplitude)
    saved = [f"q{sampler}" for sampler in range(count)]
    saved += [f"ck{sampler}" for sampler in range(count)]
    saved += [f"quarter{quarter}" for quarter in range(count // LEAVES_PER_QUARTER)]
    lines += [".option klu pivrel=0.1",
              f".tran {MAX_STEP:.3e} {stop:.9e} 0 {MAX_STEP:.3e}",
              ".save " + " ".join(saved), ".end"]
    return "\n".join(lines) + "\n"


class Sources:
    """Each sampler's source value (shift in ps, then level in mV), ramped between values."""

    def __init__(self, first):
        self.starts = []
        self.values = [[float(value)] for value in first]
        self.index = {f"vx{sampler}": sampler for sampler in range(len(self.values))}

    def set(self, start, values):
        if self.starts and start <= self.starts[-1] + RAMP:
            raise spice.SimulationError("source values changed before the last ramp ended")
        self.starts.append(start)
        for column, value in zip(self.values, values):
            column.append(float(value))

    def value(self, time, name):
        column = self.values[self.index[name.lower()]]
        step = bisect.bisect_right(self.starts, time)
        if step == 0:
            return column[0]
        into = time - self.starts[step - 1]
        if into >= RAMP:
            return column[step]
        return column[step - 1] + (column[step] - column[step - 1]) * into / RAMP


# ---------------------------------------------------------------------------------------------
# One transient: shift search, offset search, decision times
# ---------------------------------------------------------------------------------------------

def schedule(levels, scan):
    """Phase and index within it of every edge: a lead edge whose read is not used, with scan
    an edge whose samplers spread over one period to find the turn, the shift bisection and
    its check either side, and with levels the level bisection, each level held for a hold
    edge before the edge that is read, and the decision pair.

    The first decision after the operating point differs from the later ones (a sampler read
    1 at 208.23 ps there and 0 down to 207.6 ps after it, tt), so no search uses it. A level is
    held because a sampler whose tail floats in reset keeps the last level's charge: read on the
    first edge after a step, three of 32 samplers decided against their later threshold."""
    steps = [("lead", 0)] + ([("scan", 0)] if scan else [])
    steps += [("shift", index) for index in range(SHIFT_STEPS)]
    steps += [("shift_check", 0), ("shift_check", 1)]
    if levels:
        for index in range(LEVEL_STEPS):
            steps += [("hold", index), ("level", index)]
        steps += [("decision", 0), ("decision", 1)]
    return steps


class Search:
    """Brackets of every sampler, and the probe each one takes at the next edge."""

    def __init__(self, count, centre, stagger):
        self.count = count
        self.stagger = np.zeros(count) if stagger is None else np.asarray(stagger, dtype=float)
        self.centre(centre)
        self.level_span = (np.full(count, -SPAN * 1e3), np.full(count, SPAN * 1e3))
        self.level = [array.copy() for array in self.level_span]
        self.shift_turn = self.level_turn = self.first_sign = None

    def centre(self, centre):
        """Shift span of every sampler about centre (ps), each moved by its stagger."""
        middle = centre + self.stagger
        self.shift_span = (middle - SHIFT_SPAN * 1e12 / 2, middle + SHIFT_SPAN * 1e12 / 2)
        self.shift = [array.copy() for array in self.shift_span]

    def first(self):
        return (self.shift[0] + self.shift[1]) / 2

    def following(self, phase, index, probe, read):
        """Probe of the next edge after the read of this one, or None after the last."""
        if phase == "hold":
            return probe
        if phase == "shift":
            self.shift = list(bisect_step(*self.shift, probe, read, rising=False))
            if index < SHIFT_STEPS - 1:
                return (self.shift[0] + self.shift[1]) / 2
            settled_brackets(*self.shift, *self.shift_span)
            self.shift_turn = (self.shift[0] + self.shift[1]) / 2
            return self.shift_turn - SHIFT_CHECK * 1e12
        if phase == "shift_check":
            return self.shift_turn + SHIFT_CHECK * 1e12 if index == 0 else \
                (self.level[0] + self.level[1]) / 2
        if phase == "level":
            self.level = list(bisect_step(*self.level, probe, read, rising=True))
            if index < LEVEL_STEPS - 1:
                return (self.level[0] + self.level[1]) / 2
            settled_brackets(*self.level, *self.level_span)
            self.level_turn = (self.level[0] + self.level[1]) / 2
            # the first decision probe moves Q away from its last state
            self.first_sign = np.where(read == 1, -1.0, 1.0)
            return self.level_turn + self.first_sign * OVERDRIVE * 1e3
        if phase == "decision" and index == 0:
            return self.level_turn - self.first_sign * OVERDRIVE * 1e3
        return None


def array_run(context, header, name, count, levels, centre=None, stagger=None):
    """Probes and reads of every edge, the searches' results and the saved waves.

    Without centre (ps after the source edge) the scan edge finds the turn of identical
    samplers, and every shift span is centred on it."""
    vdd = context.vdd
    scan = centre is None
    steps = schedule(levels, scan)
    edges = np.array([FIRST_EDGE + index * SPACING for index in range(len(steps))])
    phases = [phase for phase, _ in steps]
    level_start = edges[phases.index("hold")] - SWITCH_LEAD if levels else edges[-1] + SPACING
    stop = edges[-1] + SPACING
    amplitude = tap_amplitude(context.corner)

    search = Search(count, 0.0 if scan else centre, stagger)
    scanned = (SCAN_START + np.arange(count) * PERIOD / count) * 1e12
    probe = scanned if scan else search.first()
    sources = Sources(probe)
    session = Session(context.workdir, name, sources.value)
    session.named = True
    session.load(array_deck(context, header, count, edges, level_start, stop, amplitude))

    probes, reads = [], []
    with open(context.workdir / f"{name}_probes.txt", "w") as record:
        record.write("# edge phase index, then each sampler's probe (ps or mV) and read\n")
        for edge, (phase, index) in zip(edges, steps):
            read_at = edge + SPACING - READ_LEAD
            session.run_until(read_at, bool(probes))
            time = session.vector("time")
            read = decisions([np.interp(read_at, time, session.vector(f"q{sampler}"))
                              for sampler in range(count)], vdd)
            probes.append(probe)
            reads.append(read)
            record.write(f"{len(reads) - 1} {phase} {index} "
                         + " ".join(f"{value:.4f}:{bit}" for value, bit in zip(probe, read)) + "\n")
            record.flush()

            # next probe of every sampler
            if phase == "lead":
                following = scanned if scan else search.first()
            elif phase == "scan":
                search.centre(scan_turn(probe, read, PERIOD * 1e12))
                following = search.first()
            else:
                following = search.following(phase, index, probe, read)
            if following is None:
                session.run_until(stop - MAX_STEP, True)
                break
            switch = edge + SPACING - SWITCH_LEAD
            if session.now() >= switch:
                raise spice.SimulationError(f"{name}: simulated past the source change at "
                                            f"{switch * 1e9:.4f} ns")
            sources.set(switch, following)
            session.breakpoint(switch)
            session.breakpoint(switch + RAMP)
            probe = np.asarray(following, dtype=float)

    waves = {"time": session.vector("time")}
    for prefix, number in (("q", count), ("ck", count), ("quarter", count // LEAVES_PER_QUARTER)):
        waves[prefix] = np.column_stack([session.vector(f"{prefix}{item}")
                                         for item in range(number)])
    session.command("remcirc")
    return {"edges": edges, "steps": steps, "probes": np.array(probes), "reads": np.array(reads),
            "search": search, "waves": waves}


# ---------------------------------------------------------------------------------------------
# Decision instants and times from the array run
# ---------------------------------------------------------------------------------------------

def clock_times(result, vdd):
    """Each sampler's CK pin (rising) and its leaf's input (falling) 50 % points after every
    edge, relative to the edge, as arrays [edge, sampler]."""
    waves, edges = result["waves"], result["edges"]
    time = waves["time"]
    count = waves["ck"].shape[1]
    pin = np.full((edges.size, count), np.nan)
    leaf = np.full((edges.size, count), np.nan)
    for row, edge in enumerate(edges):
        stop = edge + SPACING / 2
        for sampler in range(count):
            at = crossing(time, waves["ck"][:, sampler], vdd / 2, edge, stop)
            into = crossing(time, waves["quarter"][:, sampler // LEAVES_PER_QUARTER], vdd / 2,
                            edge - EDGE, stop, rising=False)
            if at is None or into is None:
                raise spice.SimulationError(f"sampler {sampler}: no clock edge after source edge "
                                            f"{row}")
            pin[row, sampler] = at - edge
            leaf[row, sampler] = into - edge
    return pin, leaf


def instants(result, vdd):
    """Tap crossing at each sampler's turn, against its CK pin and against its leaf's input (s).

    The crossing is that of the sines at the tap without the sampler: the source's crossing
    delayed by its resistance into the tap's capacitance."""
    search = result["search"]
    delay, _ = rc_delay(TAP_FREQUENCY, SOURCE_OHMS, TAP_CAPACITANCE)
    pin, leaf = clock_times(result, vdd)
    rows = [row for row, (phase, _) in enumerate(result["steps"])
            if phase in ("shift", "shift_check")]
    # the sines repeat every period, so the crossing taken is the one that falls from a
    # quarter period before the CK pin's 50 % point to three quarters after it
    against_pin = after_clock(search.shift_turn * 1e-12 + delay - pin[rows].mean(axis=0), PERIOD)
    against_leaf = against_pin + pin[rows].mean(axis=0) - leaf[rows].mean(axis=0)
    return against_pin, against_leaf, np.ptp(pin[rows], axis=0).max()


def checked(result):
    """The reads of the shift check edges must be those the turns predict."""
    reads, steps = result["reads"], result["steps"]
    for row, (phase, index) in enumerate(steps):
        if phase != "shift_check":
            continue
        expected = np.full(reads.shape[1], 1 - index)
        wrong = np.nonzero(reads[row] != expected)[0]
        if wrong.size:
            raise spice.SimulationError(f"{phase} edge {index}: samplers {wrong.tolist()} decide "
                                        f"{reads[row, wrong].tolist()} where their turns predict "
                                        f"{expected[wrong].tolist()}")


def decision_misses(result):
    """Where the decision edges' reads differ from those the thresholds predict, as a boolean
    array [decision edge, sampler], and the rows of those edges."""
    search, reads, steps = result["search"], result["reads"], result["steps"]
    rows = [row for row, (phase, _) in enumerate(steps) if phase == "decision"]
    expected = np.array([(search.first_sign > 0).astype(int),
                         (search.first_sign < 0).astype(int)])
    return reads[rows] != expected, rows


def decision_times(result, vdd):
    """CK pin to Q (50 % to 50 %) at every decision edge where Q switches as the sampler's
    threshold predicts."""
    waves, edges = result["waves"], result["edges"]
    time = waves["time"]
    pin, _ = clock_times(result, vdd)
    missed, rows = decision_misses(result)
    values = []
    for column, row in enumerate(rows):
        for sampler in range(waves["q"].shape[1]):
            if missed[:column + 1, sampler].any():
                continue
            start = edges[row] + pin[row, sampler]
            stop = edges[row] + SPACING - DECISION_READ
            end = np.interp(stop, time, waves["q"][:, sampler])
            at = crossing(time, waves["q"][:, sampler], vdd / 2, start, stop, rising=end > vdd / 2)
            if at is None:
                raise spice.SimulationError(f"sampler {sampler} does not switch Q at decision "
                                            f"edge {row}")
            values.append(at - start)
    return np.array(values)


# ---------------------------------------------------------------------------------------------
# Input load and kickback
# ---------------------------------------------------------------------------------------------

def capacitance(time, voltage, current, frequency, start, stop):
    """Capacitance at one frequency over the whole periods from start: imag(I/V) / omega.

    current is the current into the node."""
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise spice.SimulationError(f"window {start:.3e} to {stop:.3e} s holds no whole period")
    if time[0] > start or time[-1] < start + periods / frequency:
        raise spice.SimulationError("waveform does not cover the capacitance window")
    grid = np.linspace(start, start + periods / frequency, 400 * periods, endpoint=False)
    omega = 2 * np.pi * frequency
    phasor = np.exp(-1j * omega * grid)
    sampled = np.interp(grid, time, voltage)
    v = np.mean((sampled - np.mean(sampled)) * phasor)
    i = np.mean(np.interp(grid, time, current) * phasor)
    if abs(v) == 0:
        raise spice.SimulationError("no swing in the capacitance window")
    return (i / v).imag / omega


def charge(time, current, start, stop):
    """Charge into the node over [start, stop] by the trapezoid rule on the waveform's points."""
    if time[0] > start or time[-1] < stop:
        raise spice.SimulationError("waveform does not cover the charge window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return np.trapezoid(np.interp(grid, time, current), grid)


def peak_charge(time, current, start, stop):
    """Largest magnitude of the charge into the node, integrated from start, within the window."""
    if time[0] > start or time[-1] < stop:
        raise spice.SimulationError("waveform does not cover the charge window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, current)
    running = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(grid))])
    return running[np.argmax(np.abs(running))]


def phase_clock(vdd):
    """Clock low for PHASE, high for PHASE, then low again, each long enough to settle."""
    rise = PHASE
    fall = 2 * PHASE
    return (f"pwl(0 0 {rise:.6e} 0 {rise + CK_EDGE:.6e} {vdd} {fall:.6e} {vdd} "
            f"{fall + CK_EDGE:.6e} 0)"), rise, fall + CK_EDGE


def pulse_clock(vdd):
    """A lead reference pulse, then the measured one rising at PHASE, each WIDTH between its
    50 % points."""
    points = ["0 0"]
    for rise in (PHASE - ENERGY_LEAD, PHASE):
        fall = rise + WIDTH
        points += [f"{rise:.6e} 0", f"{rise + CK_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}",
                   f"{fall + CK_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def energy_input(sign):
    """Input of the energy sampler: one sign for the lead pulse, the other for the measured
    one, so that Q switches in the measured cycle."""
    switch = PHASE - ENERGY_LEAD / 2
    low, high = COMMON - sign * ENERGY_LEVEL / 2, COMMON + sign * ENERGY_LEVEL / 2
    return f"pwl(0 {low:.6f} {switch:.6e} {low:.6f} {switch + CK_EDGE:.6e} {high:.6f})"


def load_deck(context, amplitude):
    """Three samplers on ideal sources, each with its own supply and clock: on tap sines with
    the clock held in each phase in turn (load), at the crossing with 1 mV differential and
    the same clock (kickback), and at ENERGY_LEVEL differential with reference pulses (cycle
    energy and clock pin)."""
    vdd = context.vdd
    held, _, _ = phase_clock(vdd)
    lines = [f"sampler load and kickback at {context.corner}", f".include {context.header}",
             f".include {context.netlist}",
             f"vpa inpa 0 sin({COMMON} {amplitude} {TAP_FREQUENCY:.6g})",
             f"vna inna 0 sin({COMMON} {amplitude} {TAP_FREQUENCY:.6g} 0 0 180)",
             f"vpb inpb 0 {COMMON + 0.5e-3}", f"vnb innb 0 {COMMON - 0.5e-3}",
             f"vpc inpc 0 {energy_input(1)}", f"vnc innc 0 {energy_input(-1)}"]
    for name, clock in (("a", held), ("b", held), ("c", pulse_clock(vdd))):
        lines += [f"vsup{name} vdd{name} 0 {vdd}", f"vck{name} ck{name} 0 {clock}",
                  f"xs{name} inp{name} inn{name} ck{name} q{name} qn{name} vdd{name} 0 saff",
                  f"cq{name} q{name} 0 {Q_LOAD}", f"cqn{name} qn{name} 0 {Q_LOAD}"]
    vectors = "v(inpa) v(inna) i(vpa) i(vna) i(vpb) i(vnb) i(vsupc) i(vckc)"
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran {LOAD_STEP:.3e} {3 * PHASE:.6e} 0 {LOAD_STEP:.3e}",
              f"wrdata {context.workdir}/load.dat {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_and_kickback(context, amplitude):
    """Input capacitance in each clock phase on tap sines, the charge of each clock edge at
    the crossing, the supply's charge of one reference pulse and the clock pin's of its rise."""
    _, rise, fall = phase_clock(context.vdd)
    spice.run(load_deck(context, amplitude), context.workdir, "load")
    time, values = spice.read_wrdata(context.workdir / "load.dat")
    if values.shape[1] != 8:
        raise spice.SimulationError(f"load: {values.shape[1]} columns for 8 vectors")
    # a voltage source's current runs into its positive node, so the sampler takes -i
    voltages, currents = values[:, :2], -values[:, 2:]
    figures = {}
    for index, pin in enumerate(("inp", "inn")):
        figures[f"{pin}_low"] = capacitance(time, voltages[:, index], currents[:, index],
                                            TAP_FREQUENCY, SETTLE, rise)
        figures[f"{pin}_high"] = capacitance(time, voltages[:, index], currents[:, index],
                                             TAP_FREQUENCY, rise + SETTLE, 2 * PHASE)
        kick = currents[:, 2 + index]
        for edge, start in (("rise", rise - KICK_LEAD), ("fall", fall - CK_EDGE - KICK_LEAD)):
            figures[f"{pin}_{edge}"] = charge(time, kick, start, start + KICK_LEAD + KICK_WINDOW)
            figures[f"{pin}_{edge}_peak"] = peak_charge(time, kick, start,
                                                        start + KICK_LEAD + KICK_WINDOW)
    figures["cycle_charge"] = charge(time, currents[:, 4], rise - KICK_LEAD,
                                     rise + CK_EDGE + WIDTH + KICK_WINDOW)
    figures["clock_charge"] = charge(time, currents[:, 5], rise - KICK_LEAD,
                                     rise + CK_EDGE + 0.2e-9)
    return figures


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    vdd = context.vdd
    amplitude = tap_amplitude(context.corner)
    spice.note(f"tap sines {COMMON} V +- {amplitude} V at {TAP_FREQUENCY / 1e9:g} GHz behind "
               f"{SOURCE_OHMS} ohm and {TAP_CAPACITANCE * 1e15:g} fF")

    # without mismatch
    stagger = np.arange(NOMINAL_SAMPLERS) * NOMINAL_STAGGER
    nominal = array_run(context, context.header, "nominal", NOMINAL_SAMPLERS, False,
                        stagger=stagger)
    checked(nominal)
    nominal_pin, nominal_leaf, _ = instants(nominal, vdd)
    centre = float(np.mean(nominal["search"].shift_turn - stagger))

    # with mismatch
    switched = context.workdir / "header_mismatch.spice"
    switched.write_text(mismatch_header(context.header.read_text(), SEED))
    result = array_run(context, switched, "array", SAMPLERS, True, centre=centre)
    checked(result)
    pin, leaf, clock_drift = instants(result, vdd)
    search = result["search"]
    offsets = search.level_turn * 1e-3
    times = decision_times(result, vdd)
    missed, _ = decision_misses(result)
    misses = int(np.count_nonzero(missed))
    if misses:
        samplers = np.nonzero(missed.any(axis=0))[0].tolist()
        spice.note(f"samplers {samplers} do not switch Q at {OVERDRIVE * 1e3:g} mV about their "
                   f"thresholds; the others take up to "
                   + (f"{times.max() * 1e12:.1f} ps" if times.size else "no time"))
    metastable = int(np.count_nonzero(result["reads"] == -1))
    spice.note(f"{metastable} reads between 20 % and 80 % of the supply, taken as turns")
    spice.note(f"clock pin times move by up to {clock_drift * 1e12:.3f} ps between edges")
    spice.note("instants against CK (ps): " + " ".join(f"{value * 1e12:+.2f}" for value in pin))
    spice.note("instants against the leaf input (ps): "
               + " ".join(f"{value * 1e12:+.2f}" for value in leaf))
    spice.note("offsets (mV): " + " ".join(f"{offset * 1e3:+.1f}" for offset in offsets))

    figures = load_and_kickback(context, amplitude)

    # figures
    pin_mean, pin_rms, pin_worst = spread(pin)
    leaf_mean, leaf_rms, leaf_worst = spread(leaf)
    spice.figure("instant_pin_rms_ps", pin_rms * 1e12)
    spice.figure("instant_pin_max_dev_ps", pin_worst * 1e12)
    spice.figure("instant_leaf_rms_ps", leaf_rms * 1e12)
    spice.figure("instant_leaf_max_dev_ps", leaf_worst * 1e12)
    spice.figure("instant_pin_mean_ps", pin_mean * 1e12)
    spice.figure("instant_leaf_mean_ps", leaf_mean * 1e12)
    spice.figure("instant_pin_nominal_ps", np.mean(nominal_pin) * 1e12)
    spice.figure("instant_leaf_nominal_ps", np.mean(nominal_leaf) * 1e12)
    spice.figure("instant_nominal_pp_ps", np.ptp(nominal_pin) * 1e12)
    spice.figure("instant_bracket_ps", np.max(search.shift[1] - search.shift[0]))
    spice.figure("offset_max_mv", np.abs(offsets).max() * 1e3)
    spice.figure("offset_rms_mv", np.sqrt(np.mean(offsets ** 2)) * 1e3)
    spice.figure("offset_bracket_mv", np.max(search.level[1] - search.level[0]))
    # A sampler that does not switch Q at 1 mV about its threshold has no decision time, so
    # the largest is printed only where every one switched.
    spice.figure("decision_1mv_missed", misses)
    if misses == 0:
        spice.figure("decision_1mv_max_ps", times.max() * 1e12)
        spice.figure("decision_1mv_median_ps", np.median(times) * 1e12)
    for pin_name in ("inp", "inn"):
        spice.figure(f"cin_ck_low_{pin_name}_ff", figures[f"{pin_name}_low"] * 1e15)
        spice.figure(f"cin_ck_high_{pin_name}_ff", figures[f"{pin_name}_high"] * 1e15)
        spice.figure(f"kick_rise_{pin_name}_fc", figures[f"{pin_name}_rise"] * 1e15)
        spice.figure(f"kick_fall_{pin_name}_fc", figures[f"{pin_name}_fall"] * 1e15)
    pins, phases, edges = ("inp", "inn"), ("low", "high"), ("rise", "fall")
    spice.figure("cin_max_ff", max(figures[f"{pin_name}_{phase}"] for pin_name in pins
                                   for phase in phases) * 1e15)
    spice.figure("cin_phase_diff_ff", max(abs(figures[f"{pin_name}_high"]
                                              - figures[f"{pin_name}_low"])
                                          for pin_name in pins) * 1e15)
    spice.figure("kick_max_fc", max(abs(figures[f"{pin_name}_{edge}"]) for pin_name in pins
                                    for edge in edges) * 1e15)
    # net charge of an edge, and the largest charge taken and returned within it
    spice.figure("kick_peak_fc", max(abs(figures[f"{pin_name}_{edge}_peak"]) for pin_name in pins
                                     for edge in edges) * 1e15)
    spice.figure("cycle_energy_fj", figures["cycle_charge"] * vdd * 1e15)
    spice.figure("clock_load_ff", figures["clock_charge"] / vdd * 1e15)
