# ---------------------------------------------------------------------------------------------
# bench_model.py   oscillator, TDC and counter fitted for the loop model
# ---------------------------------------------------------------------------------------------

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
from bench_ring import (BUFFER, HEAVY_BITS, HEAVY_BUFFER, buffered, fine_bits, ring_instance,
                        pwl, static_controls, supplies, tap_loads)
from model import loop as model_loop
from model import measure, rotary

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
F_TARGET = 2.4e9
STEPS = 24
CODES = 256
COARSE_CODES = 32
MAX_STEP = 1.0 / (50 * F_TARGET)
EDGE = 50e-12                  # code edges at the buffer inputs
RELTOL = 3e-3                  # as the ring bench: frequency within 1e-5 of reltol 1e-3

# Ring start: a forward wave set by .ic on the taps, then START for the swing to settle.
START = 5e-9
SETTLE = 1.0e-9                # after any code step
SETTLE_EXTRA = {1: 0.2e-9, 2: 0.6e-9, 3: 1.2e-9, 4: 2.5e-9, "fine": 1.0e-9}   # as the ring bench
MEASURE = 1.5e-9               # window of the frequency fit at the end of each dwell

# Coarse sweep: every step switches one more bit on, because a bit switched off leaves its
# plates floating for several nanoseconds. The fine code stays at 0 until the last dwell.
COARSE_SWEEP = [(0, 0), (1, 0), (3, 0), (7, 0), (15, 0), (31, 0), (31, 255)]

# Fine steps at the lock coarse code, FINE_SPAN each side, in the order A B B A so that a
# linear drift of the ring's frequency cancels from the slope; then the two adjacent coarse
# codes, whose step is corrected by the drift that the fine steps show.
FINE_SPAN = 24

# Tap buffer and TDC run on the analog level
REF_EDGES = 3
REF_SPACING = 1.5e-9
REF_EDGE = 200e-12
REF_OHMS = 50.0
LEVEL_START = 5.5e-9
SEQUENCED_RAMP = (0.2e-9, 0.7e-9)

# Counter chirp: the clock period shrinks by a fixed ratio each cycle from F_CHIRP_START. One
# counter half is simulated, since the two are equal. The chirp passes each path of one and of
# four clock periods many times, but the carry into the top bits only where the count happens
# to roll over.
F_CHIRP_START = 2.5e9
F_CHIRP_STOP = 6.0e9
CHIRP_CYCLES = 192
CHIRP_STEPS = 40               # time steps a cycle at F_CHIRP_STOP
CLOCK_EDGE = 25e-12
CLOCK_OHMS = 50.0
READ_BEFORE = 5e-12            # state read this long before the next rising clock edge

# Impulse sensitivity: KICKS charge kicks of KICK_CHARGE into tap 0 and out of tap 12 after the
# fine steps, KICK_SPACING DCO periods plus 1/KICKS apart so that their phases step once through
# the cycle.
# Crossings within KICK_SKIP periods after a kick are left out of the phase fit while the
# swing recovers.
KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 15e-15
KICK_WIDTH = 6e-12
KICK_SETTLE = 2.0e-9
KICK_SKIP = 1.2

# .noise at the cycle's bias points
NOISE_POINTS = 24
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
BOLTZMANN = 1.380649e-23

LOCK_CODE_MARGIN = 32          # preferred distance of the lock fine code from either rail

# Bias enable with the supply up: VBP settles within BIAS_BAND of its end value
ENABLE_AT = 5e-9
BIAS_STOP = 1.0e-6
BIAS_STEP = 1e-9
BIAS_BAND = 0.01


class BenchError(RuntimeError):
    pass


# KLU with pivrel 0.1, as in the loop bench. On the ring and counter decks it gives the time
# points of Sparse 1.3 and node voltages within 1 uV, in about 11 % less CPU.
KLU = ".options klu pivrel=0.1"


def save_command(vectors):
    """ngspice save of every node voltage and branch current that the written vectors name, so
    that no other vector is kept."""
    names = dict.fromkeys(re.findall(r"[vi]\([^()]+\)", " ".join(vectors)))
    return "save " + " ".join(names)


# ---------------------------------------------------------------------------------------------
# Ring decks
# ---------------------------------------------------------------------------------------------

def forward_start(vdd, prefix="", swing=0.3):
    """.ic of the 24 taps for a forward wave around the lines' common mode."""
    common = 0.45 * vdd
    return " ".join(f"v({prefix}tap{j})={common + swing * np.cos(2 * np.pi * j / STEPS):.4f}"
                    for j in range(STEPS))


def code_sources(codes, times):
    """Kit-buffered code pins c0..c4 and one buffer for each distinct fine bit pattern."""
    lines = []
    for bit in range(5):
        levels = [(coarse >> bit) & 1 for coarse, _ in codes]
        lines.append(buffered(f"c{bit}", f"c{bit}", pwl(levels, times),
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    patterns, fine_nodes = {}, []
    for index in range(60):
        levels = tuple(fine_bits(fine)[index] for _, fine in codes)
        if levels not in patterns:
            node = f"f{len(patterns)}"
            patterns[levels] = node
            lines.append(buffered(node, node, pwl(list(levels), times)))
        fine_nodes.append(patterns[levels])
    return lines, fine_nodes


def dwell_plan(codes):
    """Start and end of each code's dwell; the first carries the ring's start, and a heavy
    coarse bit or a fine step adds its settling time."""
    windows, time = [], 0.0
    for index, (coarse, fine) in enumerate(codes):
        if index == 0:
            settle = START
        else:
            previous, previous_fine = codes[index - 1]
            settle = SETTLE + sum(SETTLE_EXTRA.get(bit, 0.0) for bit in range(5)
                                  if ((previous ^ coarse) >> bit) & 1)
            if fine != previous_fine:
                settle += SETTLE_EXTRA["fine"]
        windows.append((time, time + settle + MEASURE))
        time += settle + MEASURE
    return windows


def kick_times(period, first):
    """Times of the charge kicks, each KICK_SPACING + 1/KICKS periods after the one before."""
    return first + period * (KICK_SPACING + 1.0 / KICKS) * np.arange(KICKS)


def kick_source(times):
    """Current pulses of KICK_CHARGE into tap 0 and out of tap 12, trapezoids of KICK_WIDTH at
    the base. The kick is differential because a single-ended one also moves the lines' common
    mode, which settles over several periods and blurs the phase step."""
    rise = KICK_WIDTH / 3
    height = KICK_CHARGE / (KICK_WIDTH - rise)
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + rise, height), (time + KICK_WIDTH - rise, height),
                   (time + KICK_WIDTH, 0.0)]
    text = " ".join(f"{t:.9e} {i:.6e}" for t, i in points)
    return f"ikick0 0 tap0 pwl({text})\nikick12 tap12 0 pwl({text})"


PROBES = ["v(tap0)", "v(tap12)", "v(tap6)", "v(tap18)", "v(tap23)", "v(tap11)", "v(vbp)",
          "v(xring.xs0.vl)", "i(vring)"]


def tuning_deck(context, cells, name, codes, kicks=None):
    """Ring with its tap loads stepping through codes; kick times, if given, follow the last
    dwell at the last code."""
    windows = dwell_plan(codes)
    stop = windows[-1][1]
    if kicks is not None:
        stop = kicks[-1] + (KICK_SPACING + 1) / F_TARGET
    lines = [f"model bench {name}", context.includes("rtwo_ring.spice"), f".include {cells}",
             supplies()]
    sources, fine_nodes = code_sources(codes, [start for start, _ in windows])
    lines += sources + [static_controls(), ring_instance(fine_nodes), tap_loads()]
    if kicks is not None:
        lines.append(kick_source(kicks))
    lines += [f".ic {forward_start(context.vdd)}",
              f".option reltol={RELTOL}", KLU,
              ".control", "set num_threads=1", save_command(PROBES),
              f"tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
              f"wrdata {name}.dat " + " ".join(PROBES),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, stop


def dwell_frequencies(context, name, windows, stop):
    """Frequency of each dwell from the differential tap crossings in its last MEASURE."""
    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * stop:
        raise BenchError(f"{name}: transient ended at {time[-1]:.4g} s")
    differential = values[:, 0] - values[:, 1]
    result = []
    for start, end in windows:
        inside = (time >= end - MEASURE) & (time <= end)
        swing = np.ptp(differential[inside]) / 2
        if swing < 0.2:
            raise BenchError(f"{name}: ring stopped in the dwell ending {end:.3e} s "
                             f"(swing {swing:.3f} V)")
        result.append(measure.fitted_frequency(time[inside], differential[inside]))
    return np.array(result), time, values


def tuning_run(context, cells, name, codes, kicks=None):
    """Dwell frequencies, waveforms and the CPU minutes of the run's own ngspice."""
    text, windows, stop = tuning_deck(context, cells, name, codes, kicks)
    _, minutes = spice.run_timed(text, context.workdir, name)
    return (*dwell_frequencies(context, name, windows, stop), minutes)


# ---------------------------------------------------------------------------------------------
# Analog level at the lock code: TDC steps, tap buffer and retimer delays
# ---------------------------------------------------------------------------------------------

LEVEL_SUPPLIES = ("vdd_ring", "vdd_bias", "vdd_tap", "vdd_ref", "vdd_tdc", "vdd_cnt", "vdd_out")
LEVEL_SEQUENCED = ("vdd_cnt", "vdd_out")
LEVEL_TIES = {"en": 1, "amp0": 0, "amp1": 0, "amp2": 1, "mode1": 0, "mode0": 0, "out_en": 1}


def level_reference(vdd):
    """REF_EDGES reference pulses REF_SPACING apart from LEVEL_START, behind REF_OHMS."""
    points = [(0.0, 0.0)]
    for k in range(REF_EDGES):
        start = LEVEL_START + k * REF_SPACING
        points += [(start, 0.0), (start + REF_EDGE, vdd), (start + REF_SPACING / 2, vdd),
                   (start + REF_SPACING / 2 + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def level_deck(context, cells, name, coarse, fine):
    """The whole analog level with the codes held, the logic's pins loaded by kit cells."""
    vdd = context.vdd
    stop = LEVEL_START + REF_EDGES * REF_SPACING
    lines = [f"model bench {name}", context.includes("rtwo_ring.spice", "tdc.spice",
                                                     "pll_analog.spice"),
             f".include {cells}", f"vsupply vdd_main 0 {vdd}", f"vlog vlog 0 {vdd}"]

    # The counter and divider sit on the DC-shorted ring's tap buffers, where the operating
    # point finds no solution, so their supplies come up after it.
    for pin in LEVEL_SUPPLIES:
        if pin in LEVEL_SEQUENCED:
            low, high = SEQUENCED_RAMP
            lines.append(f"vi_{pin} vdd_main {pin} pwl(0 {vdd} {low:.3e} {vdd} {high:.3e} 0)")
        else:
            lines.append(f"vi_{pin} vdd_main {pin} 0")
    sources, fine_nodes = code_sources([(coarse, fine)], [0.0])
    lines += sources
    ties = {name: ("vdd_main" if level else "0") for name, level in LEVEL_TIES.items()}
    lines += [f"vref refsrc 0 pwl({level_reference(vdd)})", f"rref refsrc ref_in {REF_OHMS}"]

    pins = ["ref_in", "clk_out", "ckr"] + [f"q{j}" for j in range(STEPS)]
    pins += [f"cnt0_{b}" for b in range(8)] + [f"cnt12_{b}" for b in range(8)]
    pins += [f"c{b}" for b in range(5)] + fine_nodes
    pins += [ties[name] for name in ("en", "amp0", "amp1", "amp2", "mode1", "mode0", "out_en")]
    pins += list(LEVEL_SUPPLIES) + ["0"]
    lines.append("xpll " + " ".join(pins) + " pll_analog")
    lines.append("cload clk_out 0 250f")

    # the logic's inputs: a kit inverter on every sampler and count bit, a clock buffer on ckr
    logic_inputs = [f"q{j}" for j in range(STEPS)] + [f"cnt{side}_{b}" for side in (0, 12)
                                                      for b in range(8)]
    lines += [f"xlog_{node} {node} 0 0 vlog vlog nlog_{node} sky130_fd_sc_hd__inv_1"
              for node in logic_inputs]
    lines.append("xlog_ckr ckr 0 0 vlog vlog nlog_ckr sky130_fd_sc_hd__clkbuf_4")

    lines.append(f".ic {forward_start(vdd, 'xpll.')} v(xpll.ck0)={vdd:.3f} v(xpll.ck12)=0")
    vectors = [f"v(xpll.tap{j})-v(xpll.tap{j + 12})" for j in range(12)]
    vectors += [f"v(xpll.xtdc.ck{j})" for j in range(12)]
    vectors += ["v(xpll.ck0)", "v(xpll.ck12)", "v(xpll.ckr0)", "v(xpll.ckr12)"]
    vectors += [f"v(q{j})" for j in range(STEPS)]
    # KLU with pivrel 0.1, as in the loop bench, and no plain Newton attempt from zero, which
    # never converges on the DC-shorted ring.
    lines += [f".option reltol={RELTOL}", ".options klu pivrel=0.1 noopiter",
              ".control", "set num_threads=1", save_command(vectors),
              f"tran {MAX_STEP / 4:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
              f"wrdata {name}.dat " + " ".join(vectors),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def level_results(context, name, stop):
    """TDC steps, tap buffer delay and retimer delay from the analog level run."""
    time, values = spice.read_wrdata(context.workdir / f"{name}.dat")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * stop:
        raise BenchError(f"{name}: transient ended at {time[-1]:.4g} s")
    vdd = context.vdd
    pairs = values[:, :12]
    leaves = values[:, 12:24]
    ck0, ck12, ckr0, ckr12 = (values[:, 24 + k] for k in range(4))
    words = values[:, 28:28 + STEPS]

    settled = time > LEVEL_START - 2e-9
    swing = np.ptp(pairs[settled, 0]) / 2
    if swing < 0.2:
        raise BenchError(f"{name}: ring stopped (swing {swing:.3f} V)")
    rising0 = measure.crossings(time, pairs[:, 0], 0.0)
    rising0 = rising0[rising0 > LEVEL_START - 2e-9]
    period = float(np.mean(np.diff(rising0)))

    # sampler clocks: each leaf's edge after each reference edge
    clocks = np.array([measure.crossings(time, leaves[:, j], vdd / 2) for j in range(12)],
                      dtype=object)
    for j, edges in enumerate(clocks):
        if len(edges) != REF_EDGES:
            raise BenchError(f"{name}: leaf {j} has {len(edges)} edges for {REF_EDGES} "
                             "reference edges")
    clocks = np.array([list(edges) for edges in clocks], dtype=float)

    steps = []
    for edge in range(REF_EDGES):
        sample = clocks[0, edge]
        transitions = []
        for sampler in range(STEPS):
            pair, rising = sampler % 12, sampler < 12
            crossing = measure.crossings(time, pairs[:, pair], 0.0, rising=rising)
            nearest = crossing[np.argmin(np.abs(crossing - sample
                                                - ((sampler * period / STEPS + period / 2)
                                                   % period - period / 2)))]
            transitions.append(nearest - (clocks[pair, edge] - sample))
        step_list, _ = measure.tdc_steps(np.array(transitions) - transitions[0], period)
        steps.append(step_list)
        word = (words[np.searchsorted(time, sample + 0.9 * REF_SPACING / 2)] > vdd / 2)
        measure.tdc_decode_reference(word.astype(int))
    steps = np.mean(steps, axis=0)

    tap0 = measure.crossings(time, pairs[:, 0], 0.0, rising=True)
    tap12 = measure.crossings(time, pairs[:, 0], 0.0, rising=False)
    window = (LEVEL_START - 3e-9, stop)
    tapbuf = np.concatenate([
        measure.delays_after(measure.crossings(time, ck0, vdd / 2), tap0, window),
        measure.delays_after(measure.crossings(time, ck12, vdd / 2), tap12, window)])
    retimer = np.concatenate([
        measure.delays_after(measure.crossings(time, ckr0, vdd / 2),
                             measure.crossings(time, ck12, vdd / 2), window),
        measure.delays_after(measure.crossings(time, ckr12, vdd / 2),
                             measure.crossings(time, ck0, vdd / 2), window)])
    step = period / STEPS
    return {"period": period, "tdc_step_ps": steps * 1e12,
            "tapbuf_delay_steps": float(np.mean(tapbuf) / step),
            "retimer_delay_steps": float(np.mean(retimer) / step),
            "tapbuf_spread_ps": float(np.ptp(tapbuf) * 1e12)}


def level_run(context, cells, coarse, fine):
    text, stop = level_deck(context, cells, "level", coarse, fine)
    _, minutes = spice.run_timed(text, context.workdir, "level")
    return level_results(context, "level", stop), minutes


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity from the kicks
# ---------------------------------------------------------------------------------------------

def isf_results(time, values, kicks, period):
    """Sensitivity of the phase to charge at tap 0, rad/C, at each kick's phase."""
    differential = values[:, 0] - values[:, 1]
    late = time > kicks[0] - 3 * period
    rising = measure.crossings(time[late], differential[late], 0.0, rising=True)
    falling = measure.crossings(time[late], differential[late], 0.0, rising=False)
    shifts, phase, residual = measure.kick_phase_steps(rising, falling, kicks + KICK_WIDTH / 2,
                                                       period, KICK_SKIP)
    isf = -2 * np.pi * shifts / period / KICK_CHARGE
    return phase, isf, residual


# ---------------------------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ---------------------------------------------------------------------------------------------

def bias_points(time, values, start, period):
    """Tap 0, 12, 23 and 11 voltages and VBP at NOISE_POINTS phases of one period after start,
    the phase counted from the rising crossing of tap 0 against tap 12, and the mean of the
    segment's local supply VL over that period."""
    differential = values[:, 0] - values[:, 1]
    rising = measure.crossings(time, differential, 0.0, rising=True)
    first = rising[rising >= start][0]
    instants = first + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    columns = [values[:, PROBES.index(probe)] for probe in
               ("v(tap0)", "v(tap12)", "v(tap23)", "v(tap11)", "v(vbp)")]
    inside = (time >= first) & (time <= first + period)
    local = float(np.mean(values[inside, PROBES.index("v(xring.xs0.vl)")]))
    return 2 * np.pi * np.arange(NOISE_POINTS) / NOISE_POINTS, \
        np.array([[np.interp(t, time, column) for column in columns] for t in instants]), local


def noise_deck(context, points, local, coarse, fine):
    """One segment with its line nodes held at each bias point; the short-circuit noise current
    into A and B is read through a current-controlled source, which adds no noise of its own.

    The local supply VL sits on its 0.4 pF and moves little over a cycle, so it is held at its
    mean for the operating point through an inductor that leaves it free at the noise
    frequencies."""
    vdd = context.vdd
    bits = fine_bits(fine)[:5]
    lines = ["model bench segment noise", context.includes(),
             f"vdd vdd 0 {vdd}", f"vbp vbp 0 {points[0][4]:.5f}",
             "va xa 0 dc 0 ac 1", "vb xb 0 0", "vau au 0 0", "vbu bu 0 0",
             "vsa xa a 0", "vsb xb b 0", "ha na 0 vsa 1", "hb nb 0 vsb 1"]
    lines += [f"vc{bit} c{bit} 0 {vdd if (coarse >> bit) & 1 else 0}" for bit in range(5)]
    lines += [f"vf{bit} f{bit} 0 {vdd if bits[bit] else 0}" for bit in range(5)]
    lines.append("xs a b au bu vdd 0 vbp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 rtwo_seg")
    lines += [f"vvl vlhold 0 {local:.5f}", "lvl vlhold xs.vl 1e6"]
    lines += [".control", "set num_threads=1", "set noaskquit"]
    first, last = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    decades = int(round(np.log10(last / first)))
    for index, (a, b, au, bu, vbp) in enumerate(points):
        lines += [f"alter va dc={a:.5f}", f"alter vb dc={b:.5f}", f"alter vau dc={au:.5f}",
                  f"alter vbu dc={bu:.5f}", f"alter vbp dc={vbp:.5f}"]
        for node in ("a", "b"):
            lines += [f"noise v(n{node}) va dec 1 {first:g} {last:g}", "setplot previous",
                      f"wrdata noise_{index}_{node}.dat onoise_spectrum",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", decades + 1


def noise_results(context, count):
    """White density and flicker coefficient of the currents into A and B at each point."""
    white, flicker = np.zeros((NOISE_POINTS, 2)), np.zeros((NOISE_POINTS, 2))
    for index in range(NOISE_POINTS):
        for column, node in enumerate(("a", "b")):
            f, values = spice.read_wrdata(context.workdir / f"noise_{index}_{node}.dat")
            if f.size != count:
                raise BenchError(f"noise point {index} {node}: {f.size} frequencies, not {count}")
            white[index, column], flicker[index, column] = \
                measure.white_and_flicker(f, values[:, 0] ** 2)
    return white, flicker


def noise_run(context, points, local, coarse, fine):
    text, count = noise_deck(context, points, local, coarse, fine)
    _, minutes = spice.run_timed(text, context.workdir, "noise")
    return (*noise_results(context, count), minutes)


# ---------------------------------------------------------------------------------------------
# Counter at a rising clock frequency
# ---------------------------------------------------------------------------------------------

COUNT_BITS = ["j0", "j1", "q2", "q3", "q4", "q5", "q6", "q7"]


def chirp_edges():
    """Rising clock edges whose period shrinks by one ratio a cycle from F_CHIRP_START to
    F_CHIRP_STOP, after two nanoseconds at the start frequency."""
    ratio = (F_CHIRP_START / F_CHIRP_STOP) ** (1.0 / CHIRP_CYCLES)
    periods = np.concatenate([np.full(5, 1 / F_CHIRP_START),
                              ratio ** np.arange(1, CHIRP_CYCLES + 1) / F_CHIRP_START])
    return 0.5e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def clock_pwl(rising, vdd, invert=False):
    """Square clock with CLOCK_EDGE transitions, high for the first half of each period."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start, end in zip(rising[:-1], rising[1:]):
        middle = (start + end) / 2
        points += [(start, low), (start + CLOCK_EDGE, high), (middle, high),
                   (middle + CLOCK_EDGE, low)]
    return " ".join(f"{t:.9e} {v:g}" for t, v in points)


def counter_deck(context, rising):
    """One counter half clocked by a square wave behind CLOCK_OHMS, its outputs loaded by the
    logic's kit inverters; the capture clock rests low."""
    vdd = context.vdd
    counts = " ".join(f"cnt{b}" for b in range(8))
    lines = ["model bench counter chirp", context.includes(),
             f".include {context.workdir}/kit.spice", f"vdd vdd 0 {vdd}",
             f"vck cks 0 pwl({clock_pwl(rising, vdd)})", f"rck cks ck {CLOCK_OHMS}",
             "cck ck 0 10f", f"xcnt ck 0 {counts} vdd 0 counter_half"]
    lines += [f"xlog{b} cnt{b} 0 0 vdd vdd nl{b} sky130_fd_sc_hd__inv_1" for b in range(8)]
    stop = rising[-1] + 50e-12
    step = 1.0 / (CHIRP_STEPS * F_CHIRP_STOP)
    vectors = ["v(ck)"] + [f"v(xcnt.{bit})" for bit in COUNT_BITS]
    lines += [KLU, ".control", "set num_threads=1", save_command(vectors),
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              "wrdata counter.dat " + " ".join(vectors),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def counter_results(context, rising, stop):
    """Highest clock frequency below which the counter counted every edge."""
    time, values = spice.read_wrdata(context.workdir / "counter.dat")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * stop:
        raise BenchError(f"counter: transient ended at {time[-1]:.4g} s")
    vdd = context.vdd
    edges = measure.crossings(time, values[:, 0], vdd / 2)
    reads = edges[1:] - READ_BEFORE
    states = np.array([[np.interp(read, time, values[:, 1 + k]) > vdd / 2 for k in range(8)]
                       for read in reads], dtype=int)
    counts = np.array([measure.counter_value(state) for state in states])
    return measure.counting_limit(counts, 1 / np.diff(edges), skip=8)


def counter_run(context):
    rising = chirp_edges()
    text, stop = counter_deck(context, rising)
    _, minutes = spice.run_timed(text, context.workdir, "counter")
    return counter_results(context, rising, stop), minutes


# ---------------------------------------------------------------------------------------------
# Bias settling from enable
# ---------------------------------------------------------------------------------------------

def enable_deck(context, cells):
    """Bias enabled at ENABLE_AT with the supply up, loaded by the twelve segments at rest."""
    lines = ["model bench bias enable", context.includes(), f".include {cells}",
             "vsup vsup 0 {vdd}",
             f"ven en_in 0 pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + EDGE:.4e} {{vdd}})",
             f"xben en_in 0 0 vsup vsup en {BUFFER}",
             f"xbamp2 vsup 0 0 vsup vsup amp2 {BUFFER}",
             f"xbamp0 0 0 0 vsup vsup amp0 {BUFFER}",
             f"xbamp1 0 0 0 vsup vsup amp1 {BUFFER}",
             "xbias vsup 0 en amp0 amp1 amp2 vbp rtwo_bias",
             "cline line 0 5p"]
    for segment in range(12):
        lines.append(f"xs{segment} line line line line vsup 0 vbp 0 0 0 0 0 0 0 0 0 0 rtwo_seg")
    vectors = ["v(vbp)", "v(en)"]
    lines += [KLU, ".control", "set num_threads=1", save_command(vectors),
              f"tran {BIAS_STEP:.4e} {BIAS_STOP:.4e} 0 {BIAS_STEP:.4e}",
              "wrdata bias_enable.dat " + " ".join(vectors), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_settle_ns(context):
    """Time from the enable edge until VBP stays within BIAS_BAND of its end value, ns."""
    time, values = spice.read_wrdata(context.workdir / "bias_enable.dat")
    time, values = measure.unique_times(time, values)
    vbp = values[:, 0]
    final = vbp[-1]
    if not np.isfinite(final) or final <= 0 or time[-1] < 0.999 * BIAS_STOP:
        raise BenchError(f"bias run ended at {time[-1]:.3g} s with VBP {final} V")
    outside = np.flatnonzero(np.abs(vbp - final) > BIAS_BAND * final)
    if outside.size == 0 or time[outside[0]] > ENABLE_AT + 50e-9:
        raise BenchError("VBP did not move after the enable edge")
    if time[outside[-1]] > BIAS_STOP - 0.2e-6:
        raise BenchError("VBP still moving at the end of the bias run")
    return (time[outside[-1] + 1] - ENABLE_AT) * 1e9


def enable_run(context, cells):
    _, minutes = spice.run_timed(enable_deck(context, cells), context.workdir, "bias_enable")
    return enable_settle_ns(context), minutes


# ---------------------------------------------------------------------------------------------
# Phase noise by analysis
# ---------------------------------------------------------------------------------------------

def analytical_noise(context, time, values, settled, period, white):
    """L at 1 MHz by the thesis' equation 4.20, from the loaded line impedance (a wave takes one
    period over the 24 sections), twelve stages, the ring's supply power, the line's Q and the
    stages' differential noise current, the mean over the cycle of (S_A + S_B)/4 each."""
    z0 = STEPS * line_inductance() / period
    power = context.vdd * float(np.mean(-values[settled, PROBES.index("i(vring)")]))
    density = 12 * float(np.mean(white[:, 0] + white[:, 1])) / 4
    level = rotary.analytical_phase_noise(z0, 12, power, context.params["line_q"], density,
                                          1 / period, 1e6)
    return {"z0": z0, "power": power, "density": density, "l_1mhz_dbc": level}


# ---------------------------------------------------------------------------------------------
# Fitted parameters
# ---------------------------------------------------------------------------------------------

def line_inductance():
    """lseg of the ring level, from its .param line."""
    for line in (spice.ANALOG / "rtwo_ring.spice").read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:3] == [".param", "lseg", "="]:
            return float(words[3].lower().replace("p", "e-12"))
    raise BenchError("no .param lseg in rtwo_ring.spice")


def noise_sources(phase, isf, theta, white, flicker, context, frequency):
    """(isf, white, flicker) of every source: both line nodes of the twelve segments and the
    loss of the 24 line sections.

    The kicks give the sensitivity h to differential charge on taps 0 and 12; a charge on one
    tap is half of it, and tap j (j + 12) is tap 0 (12) a j/24 period later. The series loss of
    a section is a current 4kT/(Q*omega*L) across it, whose sensitivity is the difference of
    its two taps'."""
    def tap(j):
        shifted = measure.periodic_interpolate(phase, isf, theta - 2 * np.pi * (j % 12) / 12 / 2)
        return (shifted if j < 12 else -shifted) / 2

    sources = [(tap(0), 12 * white[:, 0], 12 * flicker[:, 0]),
               (tap(12), 12 * white[:, 1], 12 * flicker[:, 1])]
    kelvin = context.temp + 273.15
    section = 4 * BOLTZMANN * kelvin / (context.params["line_q"] * 2 * np.pi * frequency
                                        * line_inductance())
    zero = np.zeros_like(theta)
    for j in range(STEPS):
        sources.append((tap(j) - tap((j + 1) % STEPS), zero + section, zero))
    return sources, section


def git_state():
    """Short commit of the project and whether its tree differs from it, outside the case
    files that the bench itself writes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":(exclude)tests/cases"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if dirty.strip() else "")


def write_case(context, params):
    """The corner's model parameters, in the run folder and in tests/cases.

    The case file is replaced in one step, because the logic bench may read it at the same
    time."""
    text = json.dumps(params, indent=2) + "\n"
    (Path(context.workdir) / f"model_{context.corner}.json").write_text(text)
    CASES.mkdir(parents=True, exist_ok=True)
    target = CASES / f"model_{context.corner}.json"
    partial = target.with_name(f".{target.name}.{context.corner}.partial")
    partial.write_text(text)
    partial.replace(target)


def plant_runner():
    """model.plant.run_rtl, or None while the plant runner is not in the project."""
    try:
        from model import plant
    except ImportError:
        return None
    return getattr(plant, "run_rtl", None)


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    workdir = Path(context.workdir)
    cells = spice.kit_cells([BUFFER, HEAVY_BUFFER, "sky130_fd_sc_hd__inv_1",
                             "sky130_fd_sc_hd__clkbuf_4"], workdir / "kit.spice")
    cost = {}

    # Every ngspice run goes through this pool of two. The counter chirp and the bias run need
    # nothing of the ring's runs, so they go beside the coarse sweep and the lock run, and the
    # noise and analog level runs, which need only the lock run, go side by side. Each run has
    # files of its own name and its own single-threaded ngspice, so the figures equal those of
    # a serial run, and the notes keep the serial order.
    with ThreadPoolExecutor(max_workers=2) as beside:
        coarse_sweep = beside.submit(tuning_run, context, cells, "coarse", COARSE_SWEEP)
        bias_enable = beside.submit(enable_run, context, cells)
        counter_chirp = beside.submit(counter_run, context)

        # (1) coarse sweep: the ring's highest frequency and the curve through the coarse codes
        sweep, _, _, cost["coarse sweep"] = coarse_sweep.result()
        at_zero = [(coarse, value) for (coarse, fine), value in zip(COARSE_SWEEP, sweep)
                   if fine == 0]
        curve, curve_residual = measure.coarse_curve(*zip(*at_zero))
        coarse_axis = np.arange(COARSE_CODES)
        at_fine0 = curve[0] + curve[1] * coarse_axis + curve[2] * coarse_axis ** 2
        g_sweep = (sweep[-1] ** -2 - sweep[-2] ** -2) / (CODES - 1)
        guess = measure.lock_code(at_fine0, g_sweep, F_TARGET, margin=LOCK_CODE_MARGIN)
        spice.note("coarse sweep: " + ", ".join(f"({c}, {f}) {value / 1e9:.4f} GHz"
                                               for (c, f), value in zip(COARSE_SWEEP, sweep))
                   + f"; quadratic fit within {curve_residual:.0f} ppm; lock code estimate "
                   f"{guess[0]}/{guess[1]}")

        # (2) fine steps at the lock code, then the charge kicks
        coarse, centre = guess
        low = int(np.clip(centre - FINE_SPAN, 0, CODES - 1))
        high = int(np.clip(centre + FINE_SPAN, 0, CODES - 1))
        neighbours = [code for code in (coarse + 1, coarse - 1) if 0 <= code < COARSE_CODES]
        codes = [(coarse, low), (coarse, high), (coarse, high), (coarse, low)]
        codes += [(code, centre) for code in neighbours] + [(coarse, centre)]
        windows = dwell_plan(codes)
        kicks = kick_times(1 / F_TARGET, windows[-1][1] + KICK_SETTLE)
        lock_steps = beside.submit(tuning_run, context, cells, "lock", codes, kicks)
        dwell, time, values, cost["fine and coarse steps and kicks"] = lock_steps.result()
        ends = [end for _, end in windows]
        g, drift = measure.fine_slope(ends[:4], [fine for _, fine in codes[:4]], dwell[:4])

        # coarse step across the lock code: the two neighbours, or one neighbour and the lock code
        pair = [4, 5] if len(neighbours) == 2 else [4, len(codes) - 1]
        b = measure.local_step([codes[k][0] for k in pair], [ends[k] for k in pair],
                               [dwell[k] for k in pair], drift)
        spice.note(f"coarse step at {coarse}: {F_TARGET ** 3 / 2 * b / 1e6:.2f} MHz measured, "
                   f"{F_TARGET ** 3 / 2 * (curve[1] + 2 * curve[2] * coarse) / 1e6:.2f} MHz by "
                   "the quadratic through the coarse sweep")
        a = dwell[-1] ** -2 - b * coarse - g * centre
        law = {"a": float(a), "b": float(b), "g": float(g)}
        ring_lock = measure.lock_code(a + b * coarse_axis, g, F_TARGET, margin=LOCK_CODE_MARGIN)
        kdco = F_TARGET ** 3 / 2 * g
        coarse_step = F_TARGET ** 3 / 2 * b
        spice.note("steps at the lock code: {}; ring drift {:+.1f} ppm a nanosecond".format(
            ", ".join(f"({c}, {fine}) {value / 1e9:.5f} GHz" for (c, fine), value
                      in zip(codes, dwell)), -drift / 2 * F_TARGET ** 2 * 1e6 * 1e-9))

        settled = (time > windows[-1][1] - MEASURE) & (time < windows[-1][1])
        reference = measure.crossings(time[settled], values[settled, 0] - values[settled, 1], 0.0)
        quarter = measure.crossings(time[settled], values[settled, 2] - values[settled, 3], 0.0)
        period = float(np.mean(np.diff(reference)))
        direction = measure.rotation(reference, quarter, period)

        # noise and analog level side by side
        theta, points, local = bias_points(time, values, windows[-1][1] - MEASURE, period)
        noise_spectra = beside.submit(noise_run, context, points, local, coarse, centre)
        analog_level = beside.submit(level_run, context, cells, *ring_lock)

        # (3) impulse sensitivity and device noise at the cycle's bias points
        phase, isf, fit_residual = isf_results(time, values, kicks, period)
        white, flicker, cost["noise"] = noise_spectra.result()
        sources, section = noise_sources(phase, isf, theta, white, flicker, context, 1 / period)
        l_1mhz, corner = measure.isf_phase_noise(sources, 1e6)
        analysis = analytical_noise(context, time, values, settled, period, white)
        spice.note(f"impulse sensitivity from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC: rms "
                   f"{np.sqrt(np.mean(isf ** 2)):.4g} rad/C, mean {np.mean(isf):.4g} rad/C, fit "
                   f"residual {fit_residual * 1e15:.1f} fs; device noise at A "
                   f"{white[:, 0].min():.3g} to {white[:, 0].max():.3g} A^2/Hz, line section "
                   f"{section:.3g} A^2/Hz")

        # (4) analog level at the lock code: TDC steps, tap buffer and retimer delays
        level, cost["analog level"] = analog_level.result()

        # The samplers, tree and tap buffers of the analog level load the taps more than the
        # ring bench's loads, which adds capacitance at every code, so the law's constant term
        # takes the analog level's frequency at the ring's lock code.
        ring_period = 1 / float(measure.law_frequency(law, *ring_lock))
        law["a"] = float(a + level["period"] ** 2 - ring_period ** 2)
        a = law["a"]
        spice.note(f"analog level at {ring_lock[0]}/{ring_lock[1]}: "
                   f"{1e-9 / level['period']:.5f} GHz, "
                   f"{(ring_period / level['period'] - 1) * 1e6:+.0f} ppm from the ring with its "
                   "tap loads; the law's constant term moved to match")
        # The law's coarse term is the step measured across the lock code, so only the coarse
        # sweep's curvature about that code is left to the residuals.
        bow = curve[2] * (coarse_axis - coarse) ** 2
        residual_ppm = 1e6 * (np.sqrt((a + b * coarse_axis) / (a + b * coarse_axis + bow)) - 1)
        lock = measure.lock_code(a + b * coarse_axis, g, F_TARGET, margin=LOCK_CODE_MARGIN)

        # (5) counter, (6) bias settling
        counter_fmax, cost["counter"] = counter_chirp.result()
        settle, cost["bias"] = bias_enable.result()

    for name, minutes in cost.items():
        spice.note(f"{name}: {minutes:.2f} CPU minutes")

    # The steps keep their measured shares of the period and add up to the law's period at
    # the lock code.
    law_period = 1 / float(measure.law_frequency(law, *lock))
    tdc_steps = level["tdc_step_ps"] * law_period * 1e12 / np.sum(level["tdc_step_ps"])
    spice.note(f"lock code {lock[0]}/{lock[1]}; TDC steps ps "
               + " ".join(f"{step:.2f}" for step in tdc_steps))

    params = {
        "generated_by": f"benches/bench_model.py (python3 benches/pllbench.py model) at corner "
                        f"{context.corner}, {git_state()}",
        "corner": context.corner,
        "inv_f2": law,
        "coarse_resid_ppm": [float(value) for value in residual_ppm],
        "coarse_resid_source": "square term, about coarse code " + str(coarse) + ", of the "
                               "quadratic fit of 1/f^2 through coarse codes "
                               + " ".join(str(c) for c, _ in at_zero) + " at fine 0",
        "direction": direction,
        "tdc_step_ps": [float(step) for step in tdc_steps],
        "tapbuf_delay_steps": level["tapbuf_delay_steps"],
        "retimer_delay_steps": level["retimer_delay_steps"],
        "counter_fmax_hz": counter_fmax,
        "bias_settle_ns": settle,
        "dco_noise": {"l_1mhz_dbc": l_1mhz, "flicker_corner_hz": corner},
        "lock_code": {"coarse": lock[0], "fine": lock[1]},
        "f_max_hz": float(sweep[0]),
    }
    write_case(context, params)

    spice.figure("f_max_ghz", sweep[0] / 1e9)
    spice.figure("counter_fmax_ghz", counter_fmax / 1e9)
    spice.figure("counter_margin_pct", (counter_fmax / sweep[0] - 1) * 100)
    spice.figure("kdco_khz", kdco / 1e3)
    spice.figure("coarse_step_mhz", coarse_step / 1e6)
    spice.figure("lock_coarse", lock[0])
    spice.figure("lock_fine", lock[1])
    spice.figure("direction", direction)
    spice.figure("tdc_step_max_ps", max(tdc_steps))
    spice.figure("tdc_step_min_ps", min(tdc_steps))
    spice.figure("tapbuf_delay_steps", level["tapbuf_delay_steps"])
    spice.figure("retimer_delay_steps", level["retimer_delay_steps"])
    spice.figure("bias_settle_ns", settle)
    spice.figure("l_1mhz_dbc", l_1mhz)
    spice.figure("flicker_corner_khz", corner / 1e3)
    spice.figure("l_1mhz_analysis_dbc", analysis["l_1mhz_dbc"])
    spice.note(f"phase noise at 1 MHz: simulation (sensitivity from kicks, .noise at the bias "
               f"points) {l_1mhz:.1f} dBc/Hz; analysis (equation 4.20 of the rotary thesis, "
               f"Z0 {analysis['z0']:.1f} ohm, N 12, Pdiss {analysis['power'] * 1e3:.2f} mW, "
               f"QL {context.params['line_q']:g}, iT^2/df {analysis['density']:.3g} A^2/Hz) "
               f"{analysis['l_1mhz_dbc']:.1f} dBc/Hz")
    model_figures(context, params, kdco, tdc_steps)


def model_figures(context, params, kdco, tdc_steps):
    """Cold lock and relock through the RTL around the fitted plant, then bandwidth, peaking and
    jitter at the norm that the RTL's cold lock chose."""
    noise = model_loop.DcoNoise.from_dbc(params["dco_noise"]["l_1mhz_dbc"], 1e6,
                                         params["dco_noise"]["flicker_corner_hz"])
    runner = plant_runner()
    if runner is None:
        # Without the RTL's sequencer there is no cold lock, no relock and no norm that the
        # logic chose, so those figures are left out and their rows read as not measured.
        reference = model_loop.pick_norm(kdco)
        spice.note(f"model.plant.run_rtl not in the project: cold_lock_us, relock_us, bw_mhz, "
                   f"peaking_db and jitter_rms_ps not measured; for reference only, the model's "
                   f"own norm {reference} gives "
                   f"{model_loop.bandwidth(kdco, norm=reference) / 1e6:.3f} MHz and "
                   f"{model_loop.peaking_db(kdco, norm=reference):.2f} dB")
        return
    workdir = Path(context.workdir).resolve()
    cold = runner(params, "cold_lock", workdir / "rtl_cold_lock")
    relock = runner(params, "relock", workdir / "rtl_relock")
    norm = int(cold["norm"])
    terms = model_loop.jitter_terms(kdco, noise, norm=norm, tdc_steps=np.asarray(tdc_steps) * 1e-12)
    steps = ", ".join(f"{name} {value:.3f} us" for name, value
                      in cold.get("lock_time_us_by_step", {}).items())
    spice.note(f"RTL cold lock: norm {norm}, codes {cold.get('coarse')}/{cold.get('fine')}; "
               f"{steps}")
    spice.figure("cold_lock_us", cold["cold_lock_us"])
    spice.figure("relock_us", relock["relock_us"])
    spice.figure("norm", norm)
    spice.figure("bw_mhz", model_loop.bandwidth(kdco, norm=norm) / 1e6)
    spice.figure("peaking_db", model_loop.peaking_db(kdco, norm=norm))
    spice.figure("jitter_tdc_ps", terms["tdc"] * 1e12)
    spice.figure("jitter_dco_ps", terms["dco"] * 1e12)
    spice.figure("jitter_fine_ps", terms["fine"] * 1e12)
    spice.figure("jitter_rms_ps", terms["total"] * 1e12)
    spice.note("cold_lock_us and relock_us from the RTL under Icarus around the fitted plant; "
               "bw_mhz, peaking_db and jitter_rms_ps from the model at the norm of that cold "
               "lock; jitter is an estimate from simulated sensitivities and device noise")
