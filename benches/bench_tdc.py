# ---------------------------------------------------------------------------------------------
# bench_tdc.py   TDC step and DNL on the running ring
# ---------------------------------------------------------------------------------------------

import os

import numpy as np

import spice
from bench_ring import (BUFFER, HEAVY_BUFFER, HEAVY_BITS, MIN_SWING, buffered, fine_bits,
                        fitted_frequency, kick, ring_instance, static_controls, supplies)
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

# The steps are largest at the bottom of the tuning range, so every corner is tuned there. The
# band is where the bracketing run's unaimed edges still spread over the period (see SLOT).
F_TARGET = 2.34e9
F_BAND = (-5e-3, 3e-3)
MAX_STEP = 1.0 / (50 * 2.4e9)  # 50 steps a cycle, as the ring bench

# Starting codes near 2.34 GHz with the coarse plate keepers. The bench measures the frequency
# before the first reference edge and tunes again from there when it lies outside F_BAND.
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
ROUNDS = 4                     # bisection runs after the bracketing run

# One reference edge a slot, about 1.5 ns, since the samplers precharge within 0.2 ns. A slot
# of 3 13/24 periods moves an unaimed edge by 13 TDC steps, so the first run's 24 edges spread
# over the period. Phases adjacent in the period are 13 slots apart, so the slot is counted in
# periods of the ring while the samplers work, which run LOADING longer than 1/F_TARGET (tt and
# ff). Later edges are aimed within the first DCO period of their slot.
# The spread needs the ring near F_TARGET, because a slot moves the edge by 3.5 periods. At 1 %
# slow the move is 12.2 steps, the edges gather into two clusters and the widest gap is 151 ps,
# which four bisection runs cut only to about 9 ps. From 0.5 % slow to 0.3 % fast the widest gap
# stays under 2.1 steps, and a wider starting bracket stops the run.
LOADING = 8e-4
MAX_BRACKET = 2.5              # widest starting bracket, in mean steps
SLOT = (3 + 13 / 24) * (1 + LOADING) / F_TARGET
SAME_CIRCUIT = 0.05e-12        # crossings of every run before its first edge agree this well
READ_BEFORE = 50e-12           # Q is read this long before the next sampler clock edge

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
    lines = ["xbuf0  tap0  ck0  vtap 0 tapbuf", "xbuf12 tap12 ck12 vtap 0 tapbuf"]
    lines += [f"xload{index} tap{index} vtap 0 tapload" for index in range(STEPS)
              if index not in (0, 12)]
    lines += [f"cb{node} {node} 0 {value}" for node, value in BLOCKS.items()]
    lines += [f"cw{node} {node} 0 {value}" for node, value in WIRES.items()]
    for index in range(STEPS):
        lines += [f"xlq{index} q{index} 0 0 vlog vlog lq{index} sky130_fd_sc_hd__inv_1",
                  f"cwq{index} q{index} 0 {Q_WIRE}"]
    return "\n".join(lines)


def deck(context, cells, code, edges, name, stop, fine_switch=None):
    taps = " ".join(f"tap{index}" for index in range(STEPS))
    q = " ".join(f"q{index}" for index in range(STEPS))
    lines = [f"TDC bench {name}", context.includes("rtwo_ring.spice", "tdc.spice"),
             f".include {cells}", supplies(), "vtdc   vtdc   0 {vdd}", "vrefb  vrefb  0 {vdd}"]

    code_text, fine_nodes = code_lines(*code, fine_switch=fine_switch)
    lines += code_text
    lines += [static_controls(), ring_instance(fine_nodes), loads(), forward_start()]

    # reference behind its source resistance, then refbuf and the TDC
    lines += [f"vref   refsrc 0 pwl({reference_pwl(edges, context.vdd)})",
              f"rref   refsrc refin {SOURCE_OHMS}",
              "xrefb  refin fref vrefb 0 refbuf",
              f"xtdc   {taps} fref {q} fl0 fl12 vtdc 0 tdc"]

    vectors = WAVES + [f"v(q{index})" for index in range(STEPS)]
    # KLU with pivrel 0.1, as the loop bench, cuts the factor time by more than half.
    lines += [".option klu pivrel=0.1",
              f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
              ".control", "set num_threads=1", "run",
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
# One run of reference edges
# ---------------------------------------------------------------------------------------------

def aim(crossings, phases):
    """Edge times at the given phases after a tap-0 crossing, each in the first period of its slot."""
    base = FIRST_EDGE + SLOT * np.arange(len(phases))
    index = np.searchsorted(crossings, base - phases)
    if np.any(index >= crossings.size):
        raise spice.SimulationError("bracketing run ends before the last slot")
    return crossings[index] + phases


def simulate(context, cells, code, edges, name):
    """Run summary, the tap-0 crossings, the phase of each edge after its crossing, and words.

    Every word is checked: a word more than one bit from a valid thermometer word fails the
    run, with the edge, its phase and the word in the message."""
    stop = edges[-1] + SLOT
    time, values = waves(context, cells, code, edges, name, stop)
    frequency, swing = settled_ring(time, values, edges[0], name)

    crossings = measure.crossings(time, values[:, 0] - values[:, 1], 0.0)
    clocks = measure.crossings(time, values[:, 4], context.vdd / 2)
    if clocks.size != len(edges):
        raise spice.SimulationError(f"{name}: {clocks.size} sampler clock edges for {len(edges)} "
                                    "reference edges")

    # phase of each edge after its tap-0 crossing, and the word just before the next clock edge
    last = np.searchsorted(crossings, edges, side="right") - 1
    if np.any(last < 0):
        raise spice.SimulationError(f"{name}: a reference edge precedes the ring's first crossing")
    taken = edges - crossings[last]
    reads = np.append(clocks[1:], stop) - READ_BEFORE
    columns = len(WAVES)
    words = np.array([[np.interp(read, time, values[:, columns + index]) > context.vdd / 2
                       for index in range(STEPS)] for read in reads], dtype=int)
    for number, word in enumerate(words):
        try:
            measure.tdc_decode_reference(word)
        except measure.MeasureError as error:
            raise spice.SimulationError(
                f"{name}: edge {number} at {edges[number] * 1e9:.4f} ns, phase "
                f"{taken[number] * 1e12:.2f} ps: word {''.join(map(str, word))}: {error}") from error
    during = crossings[crossings > edges[0]]
    period = float(np.mean(np.diff(during)))

    # Every run is the same circuit up to its first edge, which no aim moves before FIRST_EDGE
    # less one period, so the crossings before then fingerprint the run's devices.
    early = crossings[crossings < FIRST_EDGE - 1.0 / F_TARGET - MAX_STEP]
    return {"frequency": frequency, "swing": swing, "period": period, "crossings": crossings,
            "taken": taken, "words": words, "fingerprint": early[-8:]}


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def brackets(taken, words, period):
    """Bracket of each sampler's 0 to 1 turn between edges adjacent in phase."""
    order = np.argsort(taken)
    phases, words = taken[order], words[order]
    low, high = np.empty(STEPS), np.empty(STEPS)
    for sampler in range(STEPS):
        turns = [edge for edge in range(STEPS)
                 if words[edge, sampler] == 0 and words[(edge + 1) % STEPS, sampler] == 1]
        if len(turns) != 1:
            column = "".join(str(bit) for bit in words[:, sampler])
            raise spice.SimulationError(f"sampler {sampler} turns {len(turns)} times over a "
                                        f"period (its decisions in phase order: {column})")
        edge = turns[0]
        low[sampler] = phases[edge]
        high[sampler] = phases[(edge + 1) % STEPS] + (period if edge == STEPS - 1 else 0.0)
    return low, high


def run(context):
    cells = spice.kit_cells(KIT, context.workdir / "kit_cells.spice")
    process = os.environ.get("SIGNOFF_PROCESS", context.corner)
    code = GUESS.get(process, GUESS["tt"])

    # bracketing run at the starting code, tuned again if it misses F_TARGET
    unaimed = FIRST_EDGE + SLOT * np.arange(STEPS)
    for attempt in range(2):
        first = simulate(context, cells, code, unaimed, f"tdc_bracket{attempt}")
        if F_BAND[0] <= first["frequency"] / F_TARGET - 1 <= F_BAND[1]:
            break
        spice.note(f"code {code[0]}/{code[1]}: {first['frequency'] / 1e9:.4f} GHz, tuning again")
        code = tune(context, cells, code[0])
    else:
        raise spice.SimulationError(f"code {code[0]}/{code[1]} gives {first['frequency'] / 1e9:.4f} "
                                    f"GHz, outside {F_BAND[0]:+.1%} to {F_BAND[1]:+.1%} of {F_TARGET / 1e9:.2f} GHz")
    period = first["period"]
    spice.note(f"code {code[0]}/{code[1]}, settled swing {first['swing']:.3f} V")
    spice.note(f"DCO period {period * 1e12:.2f} ps over the edges")

    low, high = brackets(first["taken"], first["words"], period)
    with open(context.workdir / "tdc_decisions.txt", "w") as record:
        record.write("# run sampler aimed_ps taken_ps decision; run 0 holds the brackets\n")
        for sampler in range(STEPS):
            record.write(f"0 {sampler} {low[sampler] * 1e12:.3f} {high[sampler] * 1e12:.3f} -\n")
    spice.note(f"widest starting bracket {np.max(high - low) * 1e12:.2f} ps")
    if np.max(high - low) > MAX_BRACKET * period / STEPS:
        raise spice.SimulationError(f"widest starting bracket {np.max(high - low) * 1e12:.2f} ps, "
                                    f"more than {MAX_BRACKET} steps: the unaimed edges did not "
                                    "spread over the period")

    # Bisection runs. A bracket can run past the period, so each point is aimed modulo the
    # period and its taken phase is moved back into the bracket's own period. The samplers'
    # kickback moves the ring's later crossings a little, so each aim is corrected by the miss
    # of the run before.
    runs, miss = [], np.zeros(STEPS)
    crossings = first["crossings"]

    def decide(points):
        runs.append(len(runs) + 1)
        result = simulate(context, cells, code, aim(crossings, np.mod(points - miss, period)),
                          f"tdc_bisect{runs[-1]}")
        if result["fingerprint"].size != first["fingerprint"].size:
            raise spice.SimulationError(f"tdc_bisect{runs[-1]}: fewer ring crossings before the "
                                        "first edge than in the bracketing run")
        moved = np.max(np.abs(result["fingerprint"] - first["fingerprint"]))
        if moved > SAME_CIRCUIT:
            raise spice.SimulationError(f"tdc_bisect{runs[-1]}: the ring's crossings before the "
                                        f"first edge moved by {moved * 1e12:.3f} ps from the "
                                        "bracketing run's, so the runs are not the same circuit")
        taken = result["taken"] + period * np.round((points - result["taken"]) / period)
        miss[:] = taken - points + miss
        decisions = result["words"][np.arange(STEPS), np.arange(STEPS)]
        with open(context.workdir / "tdc_decisions.txt", "a") as record:
            for sampler in range(STEPS):
                record.write(f"{runs[-1]} {sampler} {points[sampler] * 1e12:.3f} "
                             f"{taken[sampler] * 1e12:.3f} {decisions[sampler]}\n")
        return taken, decisions

    try:
        transitions, widths = measure.bisect_transitions(decide, low, high, ROUNDS)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"bisection run {runs[-1]}: {error}") from error
    steps, dnl = measure.tdc_steps(transitions, period)

    spice.note(f"resolution {widths.max() * 1e12:.3f} ps after {ROUNDS} bisection runs")
    spice.note("steps ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    spice.figure("freq_ghz", first["frequency"] / 1e9)
    spice.figure("resolution_ps", widths.max() * 1e12)
    spice.figure("step_max_ps", measure.worst(steps) * 1e12)
    spice.figure("dnl_max_lsb", measure.worst(np.abs(dnl)))
