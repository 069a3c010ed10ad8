# ---------------------------------------------------------------------------------------------
# bench_tdc.py   TDC step and DNL on the running ring
# ---------------------------------------------------------------------------------------------

import numpy as np

import spice
from bench_ring import (BUFFER, HEAVY_BUFFER, buffered, fine_bits, kick, ring_instance,
                        static_controls, supplies, tap_loads)
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

COARSE = 16                    # near 2.4 GHz at tt (ring bench lock code)
FINE = 144
F_NOMINAL = 2.4e9
MAX_STEP = 1.0 / (50 * F_NOMINAL)

START = 4e-9                   # ring period within 0.3 ps of its final value, tt
EDGE = 200e-12                 # reference rise and fall at the source
HIGH = 0.3e-9                  # reference high time between the edges
SOURCE_OHMS = 50
ROUNDS = 4                     # bisection runs after the first run, 20 CPU minutes at tt

# One reference edge a slot. A slot of 3 13/24 nominal periods moves an unaimed edge by about 13
# TDC steps a slot, so the first run's 24 edges spread over the period. Later edges are aimed
# within the first DCO period of their slot.
SLOT = (3 + 13 / 24) / F_NOMINAL
READ_BEFORE = 50e-12           # Q is read this long before the next sampler clock edge

Q_LOAD = "10f"                 # sampler to logic, about 100 um of met2 (estimate)
KIT = [BUFFER, HEAVY_BUFFER, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
STEPS = measure.STEPS


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def reference_pwl(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.9e} 0", f"{edge + EDGE:.9e} {vdd:.4g}",
                   f"{edge + EDGE + HIGH:.9e} {vdd:.4g}", f"{edge + 2 * EDGE + HIGH:.9e} 0"]
    return " ".join(points)


def deck(context, cells, edges, name):
    taps = " ".join(f"tap{index}" for index in range(STEPS))
    q = " ".join(f"q{index}" for index in range(STEPS))
    lines = [f"TDC bench {name}", context.includes("rtwo_ring.spice", "tdc.spice"),
             f".include {cells}", supplies(), "vtdc   vtdc   0 {vdd}", "vrefb  vrefb  0 {vdd}"]

    # ring at a fixed code
    for bit in range(5):
        lines.append(buffered(f"c{bit}", f"c{bit}", "0 {vdd}" if (COARSE >> bit) & 1 else "0 0",
                              HEAVY_BUFFER if bit >= 3 else BUFFER))
    for level in (0, 1):
        lines.append(buffered(f"f{level}", f"f{level}", "0 {vdd}" if level else "0 0"))
    lines += [static_controls(), ring_instance([f"f{bit}" for bit in fine_bits(FINE)]), tap_loads()]
    lines.append(kick("ks", 0, [0.3e-9], 0.1e-9))

    # reference through refbuf, then the TDC with its logic and retimer loads
    lines += [f"vref   refsrc 0 pwl({reference_pwl(edges, context.vdd)})",
              f"rref   refsrc refin {SOURCE_OHMS}",
              "xrefb  refin fref vrefb 0 refbuf",
              f"xtdc   {taps} fref {q} fl0 fl12 vtdc 0 tdc"]
    for index in range(STEPS):
        lines += [f"xlq{index} q{index} 0 0 vlog vlog lq{index} sky130_fd_sc_hd__inv_1",
                  f"cwq{index} q{index} 0 {Q_LOAD}"]
    lines += ["xlfl0  fl0  0 0 vlog vlog lfl0  sky130_fd_sc_hd__inv_2",
              "xlfl12 fl12 0 0 vlog vlog lfl12 sky130_fd_sc_hd__inv_2"]

    stop = (edges[-1] if len(edges) else START) + SLOT
    vectors = ["v(tap0)", "v(tap12)", "v(xtdc.ck0)"] + [f"v(q{index})" for index in range(STEPS)]
    lines += [f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
              ".control", "set num_threads=1", "run",
              f"wrdata {context.workdir}/{name}.dat " + " ".join(vectors),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# ---------------------------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------------------------

def aim(crossings, phases):
    """Edge times at the given phases after a tap-0 crossing, each in the first period of its slot."""
    base = START + SLOT * np.arange(len(phases))
    index = np.searchsorted(crossings, base - phases)
    if np.any(index >= crossings.size):
        raise spice.SimulationError("settling run ends before the last slot")
    return crossings[index] + phases


def simulate(context, cells, edges, name):
    """Tap-0 crossings of one run, the phase of each edge after its crossing, the sampler words."""
    text, stop = deck(context, cells, edges, name)
    spice.run(text, context.workdir, name)

    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name}: transient ended at {time[-1]:.4g} s")
    late = time > START
    swing = np.ptp(values[late, 0] - values[late, 1]) / 2
    if swing < 0.2:
        raise spice.SimulationError(f"{name}: ring stopped (swing {swing:.3f} V)")
    crossings = measure.crossings(time, values[:, 0] - values[:, 1], 0.0)
    clocks = measure.crossings(time, values[:, 2], context.vdd / 2)
    if clocks.size != len(edges):
        raise spice.SimulationError(f"{name}: {clocks.size} sampler clock edges for {len(edges)} "
                                    "reference edges")

    # phase of each edge after its tap-0 crossing, and the word just before the next clock edge
    last = np.searchsorted(crossings, edges, side="right") - 1
    if np.any(last < 0):
        raise spice.SimulationError(f"{name}: a reference edge precedes the ring's first crossing")
    taken = edges - crossings[last]
    reads = np.append(clocks[1:], stop) - READ_BEFORE
    words = np.array([[np.interp(read, time, values[:, 3 + index]) > context.vdd / 2
                       for index in range(STEPS)] for read in reads], dtype=int)
    for word in words:
        measure.tdc_decode_reference(word)
    return crossings, taken, words


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    cells = spice.kit_cells(KIT, context.workdir / "kit_cells.spice")

    # first run: the ring's crossings and period, and one unaimed edge in each TDC step
    crossings, taken, words = simulate(context, cells, START + SLOT * np.arange(STEPS), "tdc_settle")
    period = float(np.mean(np.diff(crossings[crossings > START])))
    spice.note(f"DCO period {period * 1e12:.2f} ps ({1e-9 / period:.4f} GHz)")

    # bracket of each sampler's 0 to 1 turn between edges adjacent in phase
    order = np.argsort(taken)
    phases, words = taken[order], words[order]
    low, high = np.empty(STEPS), np.empty(STEPS)
    for sampler in range(STEPS):
        turns = [edge for edge in range(STEPS)
                 if words[edge, sampler] == 0 and words[(edge + 1) % STEPS, sampler] == 1]
        if len(turns) != 1:
            raise spice.SimulationError(f"sampler {sampler} turns {len(turns)} times over a period")
        edge = turns[0]
        low[sampler] = phases[edge]
        high[sampler] = phases[(edge + 1) % STEPS] + (period if edge == STEPS - 1 else 0.0)
    spice.note(f"widest starting bracket {np.max(high - low) * 1e12:.2f} ps")

    # Bisection runs. A bracket can run past the period, so each point is aimed modulo the
    # period and its taken phase is moved back into the bracket's own period. The samplers'
    # kickback moves the ring's later crossings a little, so each aim is corrected by the miss
    # of the run before.
    runs, miss = [], np.zeros(STEPS)

    def decide(points):
        runs.append(len(runs) + 1)
        _, taken, words = simulate(context, cells, aim(crossings, np.mod(points - miss, period)),
                                   f"tdc_bisect{runs[-1]}")
        taken = taken + period * np.round((points - taken) / period)
        miss[:] = taken - points + miss
        return taken, words[np.arange(STEPS), np.arange(STEPS)]

    transitions, widths = measure.bisect_transitions(decide, low, high, ROUNDS)
    steps, dnl = measure.tdc_steps(transitions, period)

    spice.note(f"resolution {widths.max() * 1e12:.3f} ps after {ROUNDS} bisection runs")
    spice.note("steps ps: " + " ".join(f"{step * 1e12:.2f}" for step in steps))
    spice.figure("step_max_ps", measure.worst(steps) * 1e12)
    spice.figure("dnl_max_lsb", measure.worst(np.abs(dnl)))
