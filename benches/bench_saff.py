# ---------------------------------------------------------------------------------------------
# bench_saff.py   sampler offset, input load, kickback and decision time
# ---------------------------------------------------------------------------------------------

import re

import numpy as np

import spice

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

COMMON = 0.69                  # tap crossing's common mode
TAP_AMPLITUDE = 0.5            # single-ended tap swing, +-V
TAP_FREQUENCY = 2.4e9

# Every instance of the offset deck is a separate sampler with its own draw of the kit's
# mismatch, so one run gives the whole population. The seed is the bench's own and fixed.
SAMPLERS = 32
SEED = 1
SPAN = 0.6                     # first bracket of the differential threshold, +-V
LEVELS = 5                     # levels a sampler is given in each search run
ROUNDS = 4                     # the bracket shrinks LEVELS + 1 times a run
HOLD = 2                       # cycles a level is held; the last one is read

# Q is read as the TDC bench reads it: 50 ps before the next clock edge, 1.52 ns later.
PERIOD = 1.52e-9
SETUP = 0.3e-9                 # input levels change this long before the clock rises
CK_EDGE = 40e-12
CK_HIGH = 0.3e-9               # reference pulse at a tree leaf, between its edges
IN_EDGE = 50e-12
READ_BEFORE = 50e-12
MAX_STEP = 5e-12
Q_LOAD = "10f"                 # sampler to logic wire, as cwq in pll_analog

OVERDRIVE = 1e-3               # decision-time input about each sampler's own threshold

# Load and kickback: the clock held in each phase for PHASE, so that the load is read over
# whole tap periods after the edge's transient, and the charge of each edge over KICK_WINDOW.
PHASE = 3.0e-9
SETTLE = 1.0e-9
KICK_WINDOW = 1.0e-9
KICK_LEAD = 20e-12
LOAD_STEP = 1e-12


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
    switched = re.sub(r"^\s*\.option\s+seed\s*=.*$", "", switched, flags=re.M | re.I)
    return f".option seed={seed}\n" + switched


def deck(context, title, header, body, control):
    lines = [title, f".include {header}", f".include {context.netlist}"] + body
    lines += [".control", "set num_threads=1"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Sampler array on stepped inputs
# ---------------------------------------------------------------------------------------------

def clock_pwl(cycles, vdd):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = cycle * PERIOD + SETUP
        points += [f"{rise:.6e} 0", f"{rise + CK_EDGE:.6e} {vdd}",
                   f"{rise + CK_EDGE + CK_HIGH:.6e} {vdd}", f"{rise + 2 * CK_EDGE + CK_HIGH:.6e} 0"]
    return " ".join(points)


def input_pwl(levels, sign):
    """Input at COMMON + sign * level / 2 through each cycle, moved at its start."""
    values = [COMMON + sign * level / 2 for level in levels]
    points = [f"0 {values[0]:.6f}"]
    for cycle in range(1, len(values)):
        start = cycle * PERIOD
        points += [f"{start:.6e} {values[cycle - 1]:.6f}", f"{start + IN_EDGE:.6e} {values[cycle]:.6f}"]
    return " ".join(points)


def array_run(context, header, name, levels):
    """Clock and Q of every sampler for levels[sampler, cycle], after a lead-in cycle that
    settles each set-reset latch from its start-up state."""
    levels = np.hstack([levels[:, :1], levels])
    count, cycles = levels.shape
    vdd = context.vdd
    body = [f"vsup vdd 0 {vdd}", f"vck ck 0 pwl({clock_pwl(cycles, vdd)})"]
    for sampler in range(count):
        body += [f"vp{sampler} inp{sampler} 0 pwl({input_pwl(levels[sampler], 1)})",
                 f"vn{sampler} inn{sampler} 0 pwl({input_pwl(levels[sampler], -1)})",
                 f"xs{sampler} inp{sampler} inn{sampler} ck q{sampler} qb{sampler} vdd 0 saff",
                 f"cq{sampler} q{sampler} 0 {Q_LOAD}", f"cqb{sampler} qb{sampler} 0 {Q_LOAD}"]
    vectors = "v(ck) " + " ".join(f"v(q{sampler})" for sampler in range(count))
    control = [f"save {vectors}", f"tran 1p {cycles * PERIOD + SETUP:.6e} 0 {MAX_STEP:.3e}",
               f"wrdata {context.workdir}/{name}.dat {vectors}"]
    spice.run(deck(context, f"sampler array {name}", header, body, control), context.workdir, name)
    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    if values.shape[1] != count + 1:
        raise spice.SimulationError(f"{name}: {values.shape[1]} columns for {count + 1} vectors")
    return time, values[:, 0], values[:, 1:]


def decisions(time, outputs, cycles, vdd):
    """Q of each sampler read at the end of each cycle after the lead-in, 0 or 1.

    Q within 20 % to 80 % of the supply when read is a failure."""
    reads = np.array([(cycle + 2) * PERIOD + SETUP - READ_BEFORE for cycle in range(cycles)])
    if time[-1] < reads[-1]:
        raise spice.SimulationError(f"waveform ends at {time[-1]:.3e} s, before its last read")
    read = np.array([np.interp(reads, time, outputs[:, sampler])
                     for sampler in range(outputs.shape[1])])
    middle = (read > 0.2 * vdd) & (read < 0.8 * vdd)
    if np.any(middle):
        sampler, cycle = np.argwhere(middle)[0]
        raise spice.SimulationError(f"sampler {sampler} has Q at {read[sampler, cycle]:.3f} V at the "
                                    f"end of cycle {cycle}")
    return (read > vdd / 2).astype(int)


# ---------------------------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------------------------

def search_levels(low, high, first):
    """Levels of one search run: LEVELS inside each bracket, and its ends in the first run."""
    fractions = np.arange(1, LEVELS + 1) / (LEVELS + 1)
    levels = low[:, None] + (high - low)[:, None] * fractions[None, :]
    if first:
        levels = np.hstack([low[:, None], levels, high[:, None]])
    return levels


def narrow(low, high, levels, words, first):
    """New bracket of each sampler from its words (0 below its threshold, 1 above).

    A word that falls back to 0 is a failure, and so is a first run that does not turn."""
    low, high = low.copy(), high.copy()
    for sampler, word in enumerate(words):
        text = "".join(str(bit) for bit in word)
        if np.any(np.diff(word) < 0):
            raise spice.SimulationError(f"sampler {sampler} decides out of order: {text}")
        if first and (word[0] != 0 or word[-1] != 1):
            raise spice.SimulationError(f"sampler {sampler} has its threshold beyond "
                                        f"+-{(high[sampler] - low[sampler]) * 500:.0f} mV: {text}")
        edges = levels[sampler] if first else np.concatenate([[low[sampler]], levels[sampler],
                                                              [high[sampler]]])
        turn = int(np.argmax(word)) if np.any(word) else len(word)
        if first:
            low[sampler], high[sampler] = edges[turn - 1], edges[turn]
        else:
            low[sampler], high[sampler] = edges[turn], edges[turn + 1]
    return low, high


def thresholds(context, header, count):
    """Differential threshold of each sampler and the width of its last bracket."""
    low = np.full(count, -SPAN)
    high = np.full(count, SPAN)
    for round_index in range(ROUNDS):
        first = round_index == 0
        levels = search_levels(low, high, first)
        held = np.repeat(levels, HOLD, axis=1)
        time, _, outputs = array_run(context, header, f"search{round_index}", held)
        words = decisions(time, outputs, held.shape[1], context.vdd)[:, HOLD - 1::HOLD]
        low, high = narrow(low, high, levels, words, first)
    return (low + high) / 2, high - low


# ---------------------------------------------------------------------------------------------
# Decision time
# ---------------------------------------------------------------------------------------------

def crossing(time, wave, level, start, stop):
    """First time in [start, stop] that wave crosses level, by linear interpolation."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return None
    k = index[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


# Each measured cycle must move Q: 1 0 1 0 about the threshold, after a cycle that sets Q to 1.
DECISION_SIGNS = (1, -1, 1, -1, 1)
MEASURED = (1, 2, 3, 4)


def decision_times(context, header, offsets):
    """Clock to Q at +-OVERDRIVE about each sampler's threshold, every sampler and cycle."""
    levels = np.array([[offset + sign * OVERDRIVE for sign in DECISION_SIGNS] for offset in offsets])
    time, clock, outputs = array_run(context, header, "decision", levels)
    vdd = context.vdd
    words = decisions(time, outputs, len(DECISION_SIGNS), vdd)
    expected = np.array([1 if sign > 0 else 0 for sign in DECISION_SIGNS])
    wrong = [sampler for sampler in range(len(offsets)) if np.any(words[sampler] != expected)]
    if wrong:
        raise spice.SimulationError(f"samplers {wrong} do not decide as their thresholds predict "
                                    f"at {OVERDRIVE * 1e3:g} mV: "
                                    + " ".join("".join(map(str, words[s])) for s in wrong[:4]))
    return clock_to_q(time, clock, outputs, MEASURED, vdd)


def clock_to_q(time, clock, outputs, cycles, vdd):
    """Clock to Q (50 % to 50 %) of every sampler in each cycle after the lead-in."""
    values = []
    for cycle in cycles:
        rise = (cycle + 1) * PERIOD + SETUP
        clock_at = crossing(time, clock, vdd / 2, rise - 1e-12, rise + CK_EDGE + 1e-12)
        if clock_at is None:
            raise spice.SimulationError(f"no clock edge in cycle {cycle}")
        for sampler in range(outputs.shape[1]):
            at = crossing(time, outputs[:, sampler], vdd / 2, rise, (cycle + 2) * PERIOD)
            if at is None:
                raise spice.SimulationError(f"sampler {sampler} does not switch Q in cycle {cycle}")
            values.append(at - clock_at)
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
    v = np.mean((np.interp(grid, time, voltage) - np.mean(np.interp(grid, time, voltage))) * phasor)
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


def load_run(context, header, name, sine):
    """Input voltages and currents into INP and INN of one sampler with the clock held in each
    phase in turn: tap sines when sine is set, else the crossing with +1 mV differential."""
    vdd = context.vdd
    clock, _, _ = phase_clock(vdd)
    if sine:
        sources = [f"vp inp 0 sin({COMMON} {TAP_AMPLITUDE} {TAP_FREQUENCY:.6g})",
                   f"vn inn 0 sin({COMMON} {TAP_AMPLITUDE} {TAP_FREQUENCY:.6g} 0 0 180)"]
    else:
        sources = [f"vp inp 0 {COMMON + 0.5e-3}", f"vn inn 0 {COMMON - 0.5e-3}"]
    body = [f"vsup vdd 0 {vdd}", f"vck ck 0 {clock}"] + sources
    body += ["xs inp inn ck q qb vdd 0 saff", f"cq q 0 {Q_LOAD}", f"cqb qb 0 {Q_LOAD}"]
    vectors = "v(inp) v(inn) i(vp) i(vn) i(vsup) i(vck)"
    stop = 3 * PHASE
    control = [f"save {vectors}", f"tran {LOAD_STEP:.3e} {stop:.6e} 0 {LOAD_STEP:.3e}",
               f"wrdata {context.workdir}/{name}.dat {vectors}"]
    spice.run(deck(context, f"sampler {name}", header, body, control), context.workdir, name)
    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    if values.shape[1] != 6:
        raise spice.SimulationError(f"{name}: {values.shape[1]} columns for 6 vectors")
    # a voltage source's current runs into its positive node, so the sampler takes -i
    return time, values[:, :2], -values[:, 2:4], -values[:, 4:6]


def load_and_kickback(context, header):
    """Input capacitance in each clock phase on tap sines, and the charge of each clock edge at
    the crossing, for INP and INN."""
    vdd = context.vdd
    _, rise, fall = phase_clock(vdd)
    time, voltages, currents, _ = load_run(context, header, "load", True)
    figures = {}
    for index, pin in enumerate(("inp", "inn")):
        low = capacitance(time, voltages[:, index], currents[:, index], TAP_FREQUENCY,
                          SETTLE, rise)
        high = capacitance(time, voltages[:, index], currents[:, index], TAP_FREQUENCY,
                           rise + SETTLE, 2 * PHASE)
        figures[f"{pin}_low"] = low
        figures[f"{pin}_high"] = high
    time, _, currents, supplies = load_run(context, header, "kick", False)
    for index, pin in enumerate(("inp", "inn")):
        figures[f"{pin}_rise"] = charge(time, currents[:, index], rise - KICK_LEAD,
                                        rise + KICK_WINDOW)
        figures[f"{pin}_fall"] = charge(time, currents[:, index], fall - CK_EDGE - KICK_LEAD,
                                        fall + KICK_WINDOW)
        figures[f"{pin}_rise_peak"] = peak_charge(time, currents[:, index], rise - KICK_LEAD,
                                                  rise + KICK_WINDOW)
        figures[f"{pin}_fall_peak"] = peak_charge(time, currents[:, index],
                                                  fall - CK_EDGE - KICK_LEAD, fall + KICK_WINDOW)
    # supply charge of one sampling cycle, edge to settled precharge
    figures["cycle_charge"] = charge(time, supplies[:, 0], rise - KICK_LEAD, fall + KICK_WINDOW)
    figures["clock_charge"] = charge(time, supplies[:, 1], rise - KICK_LEAD, rise + CK_EDGE + 0.2e-9)
    return figures


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    nominal = context.header
    switched = context.workdir / "header_mismatch.spice"
    switched.write_text(mismatch_header(nominal.read_text(), SEED))

    offsets, brackets = thresholds(context, switched, SAMPLERS)
    spice.note("offsets (mV): " + " ".join(f"{offset * 1e3:+.1f}" for offset in offsets))
    times = decision_times(context, switched, offsets)
    figures = load_and_kickback(context, nominal)

    spice.figure("offset_max_mv", np.abs(offsets).max() * 1e3)
    spice.figure("offset_rms_mv", np.sqrt(np.mean(offsets ** 2)) * 1e3)
    spice.figure("offset_bracket_mv", brackets.max() * 1e3)
    spice.figure("decision_1mv_max_ps", times.max() * 1e12)
    spice.figure("decision_1mv_median_ps", np.median(times) * 1e12)
    for pin in ("inp", "inn"):
        spice.figure(f"cin_ck_low_{pin}_ff", figures[f"{pin}_low"] * 1e15)
        spice.figure(f"cin_ck_high_{pin}_ff", figures[f"{pin}_high"] * 1e15)
        spice.figure(f"kick_rise_{pin}_fc", figures[f"{pin}_rise"] * 1e15)
        spice.figure(f"kick_fall_{pin}_fc", figures[f"{pin}_fall"] * 1e15)
    spice.figure("cin_max_ff", max(figures[f"{pin}_{phase}"] for pin in ("inp", "inn")
                                   for phase in ("low", "high")) * 1e15)
    spice.figure("cin_phase_diff_ff", max(abs(figures[f"{pin}_high"] - figures[f"{pin}_low"])
                                          for pin in ("inp", "inn")) * 1e15)
    spice.figure("kick_max_fc", max(abs(figures[f"{pin}_{edge}"]) for pin in ("inp", "inn")
                                    for edge in ("rise", "fall")) * 1e15)
    # net charge of an edge, and the largest charge taken and returned within it
    spice.figure("kick_peak_fc", max(abs(figures[f"{pin}_{edge}_peak"]) for pin in ("inp", "inn")
                                     for edge in ("rise", "fall")) * 1e15)
    spice.figure("cycle_energy_fj", figures["cycle_charge"] * context.vdd * 1e15)
    spice.figure("clock_load_ff", figures["clock_charge"] / context.vdd * 1e15)
