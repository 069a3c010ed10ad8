# ---------------------------------------------------------------------------------------------
# bench_ring.py   ring tuning range, rotation direction and bias settling
# ---------------------------------------------------------------------------------------------

import numpy as np

import spice
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

F_TARGET = 2.4e9
BAND = (2.34e9, 2.46e9)        # the specification's output range
MAX_STEP = 1.0 / (50 * F_TARGET)
EDGE = 50e-12                  # code and enable edges at the buffer inputs
COARSE_CODES = 32
FINE_CODES = (0, 255)
MAPPING_CODES = (64, 180, 181, 192, 255)   # normalisation points, the 15 to 16 group change, top

# Each code holds for one window: a settling time, longer after a heavy bit has moved and longer
# still after a bit has turned off, while its keepers lift the plate, then MEASURE for the
# crossings. The coarse codes run in Gray order, so each step moves one bit. The first window
# also carries the start-up from rest.
START = 8e-9
SETTLE = 1.0e-9
SETTLE_EXTRA = {1: 0.2e-9, 2: 0.6e-9, 3: 1.2e-9, 4: 2.5e-9, "fine": 1.0e-9}
SETTLE_OFF = {0: 2.0e-9, 1: 3.0e-9, 2: 4.0e-9, 3: 5.0e-9, 4: 5.0e-9}
MEASURE = 1.8e-9
RELTOL = 3e-3                  # frequency within 1e-5 of reltol 1e-3 at a third less CPU
SOLVER = ".option klu pivrel=0.1"   # time points as with Sparse 1.3, a fifth less CPU

# direction starts: symmetric, backward and forward, each from a ring stopped by shorting the lines
KILL = 2.0e-9
KICK_CYCLES = 2
SYMMETRIC_RUN = 12e-9
BACKWARD_RUN = 16e-9
FORWARD_RUN = 7e-9
JUDGE = 3e-9

# bias start-up
RAMP = 1e-6
BIAS_STOP = 1.6e-6
BIAS_STEP = 1e-9
SETTLE_BAND = 0.01

BUFFER = "sky130_fd_sc_hd__buf_2"
HEAVY_BUFFER = "sky130_fd_sc_hd__buf_4"   # coarse bits 2 to 4 drive 0.3 to 1.2 pF of switch gates
HEAVY_BITS = (2, 3, 4)
AMP_CODE = (0, 0, 1)           # AMP0 AMP1 AMP2, nominal 100
MIN_SWING = 0.2                # differential peak below which a run counts as stopped

# direction injector tail of segment 0, read from the device
TAIL = "m.xring.xs0.xmt3.msky130_fd_pr__pfet_01v8"
TAIL_VECTORS = [f"@{TAIL}[id]", f"@{TAIL}[vds]", f"@{TAIL}[vdsat]"]

# CK0 and CK12 loads of pll_analog: the clock pins of the counter, retimer and output divider
# (31 and 27 fF from their charge per edge at tt) and the 10 fF wire estimates cwck0 and cwck12
CK0_LOAD = "41f"
CK12_LOAD = "37f"


# ---------------------------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------------------------

def segment_counts(fine):
    """Unit pairs in each of the 12 segments for fine code 0..255."""
    return [fine // 12 + (1 if segment < fine % 12 else 0) for segment in range(12)]


def group_bits(count):
    """F0..F4 of one segment for 0..22 unit pairs (groups 1, 2, 4, 8 and 7)."""
    if not 0 <= count <= 22:
        raise ValueError(f"segment count {count} out of range")
    if count > 15:
        count -= 7
        return [(count >> bit) & 1 for bit in range(4)] + [1]
    return [(count >> bit) & 1 for bit in range(4)] + [0]


def fine_bits(fine):
    """F0..F59 for fine code 0..255."""
    bits = []
    for count in segment_counts(fine):
        bits += group_bits(count)
    return bits


def schedule():
    """(coarse, fine, start, end) of each window: Gray order at fine 0, then back at fine 255."""
    gray = [index ^ (index >> 1) for index in range(COARSE_CODES)]
    codes = [(coarse, FINE_CODES[0]) for coarse in gray]
    codes += [(coarse, FINE_CODES[1]) for coarse in reversed(gray)]
    windows, time = [], 0.0
    for index, (coarse, fine) in enumerate(codes):
        if index == 0:
            settle = START
        else:
            previous, previous_fine = codes[index - 1]
            settle = SETTLE
            moved = previous ^ coarse
            for bit in range(5):
                if (moved >> bit) & 1:
                    settle += SETTLE_EXTRA.get(bit, 0.0)
            turned_off = [bit for bit in range(5) if (previous & ~coarse) >> bit & 1]
            settle += max((SETTLE_OFF[bit] for bit in turned_off), default=0.0)
            if fine != previous_fine:
                settle += SETTLE_EXTRA["fine"]
        windows.append((coarse, fine, time, time + settle + MEASURE))
        time += settle + MEASURE
    return windows


def pwl(levels, times):
    """PWL text for a logic level held from each time, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)


# ---------------------------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------------------------

def source(name, node, pwl_text, breakpoints=True):
    """A PWL voltage source, or without breakpoints a B source whose pwl() the time step samples.

    Each corner of a V source's PWL cuts the time step short. A B source's pwl() extends its last
    segment past the last point, which drove the kick gates to -600 V, so a flat point at 1 s is
    appended."""
    if breakpoints:
        return f"v{name} {node} 0 pwl({pwl_text})"
    values = pwl_text.split()
    values += ["1", values[-1]]
    return f"b{name} {node} 0 v=pwl(time, {', '.join(values)})"


def buffered(name, node, pwl_text, cell=BUFFER):
    """A logic input driven from a PWL source through a kit buffer."""
    return (f"v{name}  {name}_in 0 pwl({pwl_text})\n"
            f"xb{name} {name}_in 0 0 vlog vlog {node} {cell}")


def supplies():
    return "\n".join([
        "vring  vring  0 {vdd}",
        "vbias  vbias  0 {vdd}",
        "vtap   vtap   0 {vdd}",
        "vlog   vlog   0 {vdd}"])


def ring_instance(fine_nodes):
    taps = " ".join(f"tap{index}" for index in range(24))
    return (f"xring {taps} vring 0 vbp c0 c1 c2 c3 c4 {' '.join(fine_nodes)} rtwo_ring\n"
            "xbias vbias 0 en amp0 amp1 amp2 vbp rtwo_bias")


def tap_loads():
    lines = ["xbuf0  tap0  tap12 ck0  vtap 0 tapbuf", "xbuf12 tap12 tap0  ck12 vtap 0 tapbuf",
             f"cck0   ck0  0 {CK0_LOAD}", f"cck12  ck12 0 {CK12_LOAD}"]
    lines += [f"xload{index} tap{index} vtap 0 tapload" for index in range(24) if index not in (0, 12)]
    return "\n".join(lines)


def static_controls():
    lines = [buffered("en", "en", "0 {vdd}")]
    for bit, level in enumerate(AMP_CODE):
        lines.append(buffered(f"amp{bit}", f"amp{bit}", "0 {vdd}" if level else "0 0"))
    return "\n".join(lines)


def kick(name, tap, pulses, width, breakpoints=True):
    """A kit NMOS pulling one tap down during each pulse."""
    points = [(0.0, "0")]
    for start in sorted(pulses):
        points += [(start, "0"), (start + 20e-12, "{vdd}"), (start + width - 20e-12, "{vdd}"),
                   (start + width, "0")]
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return (source(name, f"g{name}", text, breakpoints) + "\n"
            f"x{name} tap{tap} g{name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 "
            "ad=1.45 as=2.9 pd=5.58 ps=11.16")


def control_block(workdir, name, stop, step, vectors):
    return "\n".join([
        ".save " + " ".join(vectors),
        f".option reltol={RELTOL}",
        SOLVER,
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control", "set num_threads=1", "run",
        f"wrdata {workdir}/{name}.dat " + " ".join(vectors),
        "quit", ".endc", ".end"])


# ---------------------------------------------------------------------------------------------
# Tuning sweep
# ---------------------------------------------------------------------------------------------

def sweep_deck(context, cells):
    windows = schedule()
    times = [start for _, _, start, _ in windows]
    lines = ["ring tuning sweep", context.includes("rtwo_ring.spice"), f".include {cells}", supplies()]

    # coarse bits, and one buffer for each distinct fine bit pattern
    for bit in range(5):
        levels = [(coarse >> bit) & 1 for coarse, _, _, _ in windows]
        lines.append(buffered(f"c{bit}", f"c{bit}", pwl(levels, times),
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    patterns, fine_nodes = {}, []
    for index in range(60):
        levels = tuple(fine_bits(fine)[index] for _, fine, _, _ in windows)
        if levels not in patterns:
            node = f"f{len(patterns)}"
            patterns[levels] = node
            lines.append(buffered(node, node, pwl(list(levels), times)))
        fine_nodes.append(patterns[levels])
    lines += [static_controls(), ring_instance(fine_nodes), tap_loads()]
    lines.append(kick("ks", 0, [0.3e-9], 0.1e-9))

    stop = windows[-1][3]
    lines.append(control_block(context.workdir, "ring_sweep", stop, MAX_STEP,
                               ["v(tap0)", "v(tap12)", "i(vring)"] + TAIL_VECTORS))
    return "\n".join(lines) + "\n", stop


def fitted_frequency(time, volts):
    """Frequency from a straight-line fit to every zero crossing of the differential tap voltage.

    Rising crossings count whole cycles and falling ones half cycles, so a short window gives the
    period to a fraction of the time step."""
    rising = measure.crossings(time, volts, 0.0, rising=True)
    falling = measure.crossings(time, volts, 0.0, rising=False)
    if rising.size < 3:
        raise measure.MeasureError("fewer than three rising crossings in the window")
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    edges = np.concatenate([rising, falling])
    cycles = np.round(2 * (edges - rising[0]) / period) / 2
    if np.unique(cycles).size != edges.size:
        raise measure.MeasureError("crossings do not alternate")
    slope = np.polyfit(cycles, edges, 1)[0]
    return 1.0 / slope


def tail_state(values):
    """Mean current, and the mean drain-source voltage above saturation, of the injector tail."""
    current, vds, vdsat = (np.abs(values[:, column]) for column in range(3))
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise spice.SimulationError("injector tail vectors hold no values")
    return float(np.mean(current)), float(np.mean(vds - vdsat))


def sweep_results(context):
    time, values = spice.read_wrdata(context.workdir / "ring_sweep.dat")
    if values.shape[1] != 3 + len(TAIL_VECTORS):
        raise spice.SimulationError("ring sweep data lacks columns")
    differential = values[:, 0] - values[:, 1]
    ring_current = -values[:, 2]
    freq, power, swing, tail = {}, {}, {}, {}
    for coarse, fine, _, end in schedule():
        inside = (time >= end - MEASURE) & (time <= end)
        peak = np.ptp(differential[inside]) / 2
        if peak < MIN_SWING:
            raise spice.SimulationError(f"ring stopped at coarse {coarse} fine {fine} "
                                        f"(swing {peak:.3f} V)")
        freq[coarse, fine] = fitted_frequency(time[inside], differential[inside])
        power[coarse, fine] = context.vdd * float(np.mean(ring_current[inside]))
        swing[coarse, fine] = float(peak)
        tail[coarse, fine] = tail_state(values[inside, 3:])
    return freq, power, swing, tail


def tuning_figures(freq):
    low, high = FINE_CODES
    ratios = []
    for coarse in range(COARSE_CODES):
        fine_range = freq[coarse, low] - freq[coarse, high]
        steps = []
        for neighbour in (coarse - 1, coarse + 1):
            if 0 <= neighbour < COARSE_CODES:
                steps += [abs(freq[neighbour, fine] - freq[coarse, fine]) for fine in FINE_CODES]
        ratios.append(fine_range / max(steps))

    # lock code: the coarse code whose fine range holds 2.4 GHz nearest its middle
    def offset(coarse):
        middle = (freq[coarse, low] + freq[coarse, high]) / 2
        return abs(middle - F_TARGET)

    lock_coarse = min(range(COARSE_CODES), key=offset)
    span = freq[lock_coarse, low] - freq[lock_coarse, high]
    lock_fine = int(round(np.clip(255 * (freq[lock_coarse, low] - F_TARGET) / span, 0, 255)))
    return {
        "f_low_ghz": freq[COARSE_CODES - 1, high] / 1e9,
        "f_high_ghz": freq[0, low] / 1e9,
        "fine_over_coarse": measure.worst(ratios, key=min),
        "fine_lsb_khz": span / 255 / 1e3,
        "lock_coarse": lock_coarse,
        "lock_fine": lock_fine,
    }


# ---------------------------------------------------------------------------------------------
# Fine mapping
# ---------------------------------------------------------------------------------------------

def mapping_schedule():
    """(fine, start, end) of each window at the lock coarse code."""
    windows, time = [], 0.0
    for index, fine in enumerate(MAPPING_CODES):
        settle = START if index == 0 else SETTLE + SETTLE_EXTRA["fine"]
        windows.append((fine, time, time + settle + MEASURE))
        time += settle + MEASURE
    return windows


def mapping_deck(context, cells, lock_coarse):
    windows = mapping_schedule()
    times = [start for _, start, _ in windows]
    lines = ["ring fine mapping", context.includes("rtwo_ring.spice"), f".include {cells}",
             supplies()]
    for bit in range(5):
        lines.append(buffered(f"c{bit}", f"c{bit}", "0 {vdd}" if (lock_coarse >> bit) & 1 else "0 0",
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    patterns, fine_nodes = {}, []
    for index in range(60):
        levels = tuple(fine_bits(fine)[index] for fine, _, _ in windows)
        if levels not in patterns:
            node = f"f{len(patterns)}"
            patterns[levels] = node
            lines.append(buffered(node, node, pwl(list(levels), times)))
        fine_nodes.append(patterns[levels])
    lines += [static_controls(), ring_instance(fine_nodes), tap_loads()]
    lines.append(kick("ks", 0, [0.3e-9], 0.1e-9))
    lines.append(control_block(context.workdir, "ring_mapping", windows[-1][2], MAX_STEP,
                               ["v(tap0)", "v(tap12)"]))
    return "\n".join(lines) + "\n"


def mapping_results(context):
    time, values = spice.read_wrdata(context.workdir / "ring_mapping.dat")
    differential = values[:, 0] - values[:, 1]
    freq = {}
    for fine, _, end in mapping_schedule():
        inside = (time >= end - MEASURE) & (time <= end)
        peak = np.ptp(differential[inside]) / 2
        if peak < MIN_SWING:
            raise spice.SimulationError(f"ring stopped at fine {fine} (swing {peak:.3f} V)")
        freq[fine] = fitted_frequency(time[inside], differential[inside])
    return freq


# ---------------------------------------------------------------------------------------------
# Rotation direction
# ---------------------------------------------------------------------------------------------

def direction_plan():
    """Start, kick kind and judging end of each run."""
    runs, start = [], 0.0
    for kind, length in (("symmetric", SYMMETRIC_RUN), ("backward", BACKWARD_RUN),
                         ("forward", FORWARD_RUN)):
        runs.append((kind, start, start + length))
        start += length + KILL
    return runs


def direction_deck(context, cells, lock_coarse, lock_fine):
    lines = ["ring rotation direction", context.includes("rtwo_ring.spice"), f".include {cells}",
             supplies()]
    for bit in range(5):
        lines.append(buffered(f"c{bit}", f"c{bit}", "0 {vdd}" if (lock_coarse >> bit) & 1 else "0 0",
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    for level in (0, 1):
        lines.append(buffered(f"f{level}", f"f{level}", "0 {vdd}" if level else "0 0"))
    fine_nodes = [f"f{bit}" for bit in fine_bits(lock_fine)]
    lines += [static_controls(), ring_instance(fine_nodes), tap_loads()]

    # Each run after the first begins with the two lines shorted at every segment, which stops the
    # wave; the kick then drives every tap low in the chosen order for two cycles.
    period = 1.0 / F_TARGET
    runs = direction_plan()
    kill_times = [start - KILL for _, start, _ in runs[1:]]
    points = [(0.0, "0")]
    for time in kill_times:
        points += [(time, "0"), (time + 50e-12, "{vdd}"), (time + KILL - 100e-12, "{vdd}"),
                   (time + KILL - 50e-12, "0")]
    lines.append("vkill gkill 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")")
    for segment in range(12):
        lines.append(f"xkill{segment} tap{segment} gkill tap{segment + 12} 0 sky130_fd_pr__nfet_01v8 "
                     "w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16")
    pulses = {tap: [] for tap in range(24)}
    for kind, start, _ in runs:
        if kind == "symmetric":
            pulses[0].append(start + 0.3e-9)
            continue
        sign = 1 if kind == "forward" else -1
        for tap in range(24):
            phase = (sign * tap / 24 + 0.25) % 1.0
            for cycle in range(KICK_CYCLES):
                pulses[tap].append(start + 0.1e-9 + (phase + cycle) * period)
    for tap in range(24):
        lines.append(kick(f"kd{tap}", tap, pulses[tap], period / 2, breakpoints=False))

    stop = runs[-1][2]
    lines.append(control_block(context.workdir, "ring_direction", stop, MAX_STEP,
                               ["v(tap0)", "v(tap12)", "v(tap6)", "v(tap18)"]))
    return "\n".join(lines) + "\n"


def direction_results(context):
    time, values = spice.read_wrdata(context.workdir / "ring_direction.dat")
    reference = values[:, 0] - values[:, 1]
    quarter = values[:, 2] - values[:, 3]
    backward = 0
    for kind, _, end in direction_plan():
        inside = (time >= end - JUDGE) & (time <= end)
        swing = np.ptp(reference[inside]) / 2
        if swing < MIN_SWING:
            spice.note(f"{kind} start: ring stopped (swing {swing:.3f} V), counted as backward")
            backward += 1
            continue
        edges0 = measure.crossings(time[inside], reference[inside], 0.0)
        edges6 = measure.crossings(time[inside], quarter[inside], 0.0)
        period = np.mean(np.diff(edges0))
        after = edges6[edges6 > edges0[0]]
        lag = ((after[0] - edges0[0]) / period) % 1.0
        turning = "forward" if abs(lag - 0.25) < 0.125 else "backward" if abs(lag - 0.75) < 0.125 \
            else "unclear"
        spice.note(f"{kind} start: tap 6 lags tap 0 by {lag:.3f} of a period, {turning}, "
                   f"swing {swing:.3f} V")
        if turning != "forward":
            backward += 1
    return backward


# ---------------------------------------------------------------------------------------------
# Bias start-up
# ---------------------------------------------------------------------------------------------

def bias_deck(context, cells):
    """Bias from all nodes at zero under a supply ramp, loaded by the 12 segments at rest."""
    ramp = f"pwl(0 0 {RAMP:.4e} {{vdd}})"
    lines = ["ring bias start-up", context.includes(), f".include {cells}",
             f"vsup vsup 0 {ramp}",
             f"ven en_in 0 {ramp}",
             f"xben en_in 0 0 vsup vsup en {BUFFER}",
             f"vamp2 amp2_in 0 {ramp}",
             f"xbamp2 amp2_in 0 0 vsup vsup amp2 {BUFFER}",
             f"xbamp0 0 0 0 vsup vsup amp0 {BUFFER}",
             f"xbamp1 0 0 0 vsup vsup amp1 {BUFFER}",
             "xbias vsup 0 en amp0 amp1 amp2 vbp rtwo_bias",
             "cline line 0 5p"]
    for segment in range(12):
        lines.append(f"xs{segment} line line line line vsup 0 vbp 0 0 0 0 0 0 0 0 0 0 rtwo_seg")
    lines += [SOLVER,
              f".tran {BIAS_STEP:.4e} {BIAS_STOP:.4e} 0 {BIAS_STEP:.4e} uic",
              ".control", "set num_threads=1", "run",
              f"wrdata {context.workdir}/ring_bias.dat v(vbp) v(vsup)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_settle_ns(context):
    """Time from the start of the supply ramp until VBP stays within SETTLE_BAND of its end value."""
    time, values = spice.read_wrdata(context.workdir / "ring_bias.dat")
    vbp = values[:, 0]
    final = vbp[-1]
    if not np.isfinite(final) or final <= 0:
        raise spice.SimulationError(f"VBP ends at {final} V")
    outside = np.flatnonzero(np.abs(vbp - final) > SETTLE_BAND * final)
    if outside.size == 0:
        raise spice.SimulationError("VBP never left its final band, so the ramp did not reach it")
    if time[outside[-1]] > time[-1] - 0.2e-6:
        raise spice.SimulationError("VBP still moving at the end of the bias run")
    return time[outside[-1] + 1] * 1e9


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    cells = spice.kit_cells([BUFFER, HEAVY_BUFFER], context.workdir / "ring_cells.spice")

    deck, _ = sweep_deck(context, cells)
    spice.run(deck, context.workdir, "ring_sweep")
    freq, power, swing, tail = sweep_results(context)
    figures = tuning_figures(freq)
    for (coarse, fine), value in sorted(freq.items()):
        spice.note(f"coarse {coarse:2d} fine {fine:3d}: {value / 1e9:.4f} GHz, "
                   f"ring {power[coarse, fine] * 1e3:.2f} mW, swing {swing[coarse, fine]:.3f} V, "
                   f"injector {tail[coarse, fine][0] * 1e6:.0f} uA, "
                   f"tail headroom {tail[coarse, fine][1] * 1e3:.0f} mV")

    lock = figures["lock_coarse"]
    spice.run(mapping_deck(context, cells, lock), context.workdir, "ring_mapping")
    mapping = mapping_results(context)
    lsb = (freq[lock, FINE_CODES[0]] - freq[lock, FINE_CODES[1]]) / 255

    spice.run(direction_deck(context, cells, figures["lock_coarse"], figures["lock_fine"]),
              context.workdir, "ring_direction")
    backward = direction_results(context)

    spice.run(bias_deck(context, cells), context.workdir, "ring_bias")
    settle = bias_settle_ns(context)

    for name in ("f_low_ghz", "f_high_ghz", "fine_over_coarse", "fine_lsb_khz"):
        spice.figure(name, figures[name])
    spice.figure("backward_runs", backward)
    spice.figure("bias_settle_ns", settle)
    spice.figure("lock_coarse", lock)
    spice.figure("lock_fine", figures["lock_fine"])
    spice.figure("ring_power_mw", 1e3 * (power[lock, FINE_CODES[0]] + power[lock, FINE_CODES[1]]) / 2)

    # swing and injector, least over the windows inside the output range
    in_band = [code for code, value in freq.items() if BAND[0] <= value <= BAND[1]]
    if not in_band:
        raise spice.SimulationError("no tuning window inside the output range")
    spice.figure("swing_min_v", min(swing[code] for code in in_band))
    spice.figure("swing_lock_v", (swing[lock, FINE_CODES[0]] + swing[lock, FINE_CODES[1]]) / 2)
    spice.figure("injector_ua", 1e6 * (tail[lock, FINE_CODES[0]][0] + tail[lock, FINE_CODES[1]][0]) / 2)
    spice.figure("injector_min_ua", 1e6 * min(tail[code][0] for code in in_band))
    spice.figure("tail_headroom_mv", 1e3 * min(tail[code][1] for code in in_band))

    # fine mapping at the lock coarse code
    for fine in MAPPING_CODES:
        spice.figure(f"f_fine{fine}_ghz", mapping[fine] / 1e9)
    spice.figure("step_180_181_lsb", (mapping[180] - mapping[181]) / lsb)
