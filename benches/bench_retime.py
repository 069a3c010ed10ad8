# ---------------------------------------------------------------------------------------------
# bench_retime.py   count capture, retiming and synchroniser resolution
# ---------------------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spice

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

F_DCO = 2.4e9
T_DCO = 1.0 / F_DCO
F_DATA = 100e6
TAP_AMPLITUDE = 0.6          # single-ended, 1.2 V differential peak at the taps
TAP_OHMS = 50
SOURCE_OHMS = 50
REF_EDGE = 200e-12
# CK0 and CK12 as pll_analog loads them beyond the counter and retimer: the output divider's clock
# pin (4.1 fF from its charge per edge at tt) and the 10 fF wire estimates cwck0 and cwck12
CLOCK_LOAD = "14f"
RESOLUTION_CLOCK_LOAD = "22f"  # the same with the counter's clock pins (7.6 fF), where no counter is placed
LEAF_LOAD = "64f"            # tdc retimer leaf: 53.4 fF of route and its pad

# The sweep runs fref at three DCO periods plus 2 ps, so 212 fref cycles walk its phase over 1.02
# DCO periods in 2 ps steps (424 count captures) and the low count bits take all four values.
# Capture timing does not depend on the fref period, and the short period keeps the run within
# its CPU budget. One 100 MHz cycle comes first for the logic clock's high time and the power.
# The walk is split into two transients that run side by side, each single-threaded, to cut
# the wall time. Each half has two power-up captures, the captures read, and one more capture.
# A run ends about when its last capture would be read, so that capture is read at some corners
# and on some sides only. The halves read phase steps 2 to 79 and 80 to 210, as one walk does.
# Only the first half has the 100 MHz cycle. The second half's fref edges come 256 DCO periods
# earlier than in one walk, a whole counter cycle and a whole number of synchroniser periods, so
# every capture meets the same tap phase, count and divider state. Other shifts change which
# high count bits move at a capture, and with them its setup and hold. The split at step 78 puts
# the second half's first fref edge 0.99 ns after START, so it simulates no idle lead.
SLOW_CYCLES = 1
SLOW_PERIOD = 10e-9
SWEEP_CAPTURES = 212
SWEEP_PERIOD = 3 * T_DCO + 2e-12
START = 2e-9
MAX_STEP = 40e-12            # margins within 1 ps of a 5 ps step run
POWER_UP_CAPTURES = 2        # captures while the counters leave their power-up state
READ_DELAY = 0.9e-9          # capture edge to reading the count, or just before the next capture

READ_CAPTURES = SWEEP_CAPTURES - POWER_UP_CAPTURES - 1
FIRST_HALF = 78
# run name, first phase step, captures read, 100 MHz cycles
SWEEP_HALVES = (("sweep_first", 0, FIRST_HALF, SLOW_CYCLES),
                ("sweep_second", FIRST_HALF, READ_CAPTURES - FIRST_HALF, 0))

SYNC_STAGES = 3              # flops between fref and CKR
SYNC_DIVIDE = 4              # CK0 periods a synchroniser clock period
COUNT_CYCLE = 256            # CK0 periods an 8-bit count cycle
YEAR = 365.25 * 86400

KIT_LOADS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_4"]


# ---------------------------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------------------------

def crossings(time, volts, level, rising=None):
    """Interpolated times where volts crosses level (both directions unless rising is set)."""
    above = volts >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        change = change[above[change + 1] == rising]
    v0, v1 = volts[change], volts[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fref_pwl(edges_up, edges_down):
    # nine digits keep the 2 ps phase steps exact to 1 fs
    points = [(0.0, "0")]
    for up, down in zip(edges_up, edges_down):
        points += [(up, "0"), (up + REF_EDGE, "{vdd}"), (down, "{vdd}"), (down + REF_EDGE, "0")]
    return " ".join(f"{time:.9e} {level}" for time, level in points)


def tap_sources():
    return "\n".join([
        f"vtap0   tap0s  0  sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 0)",
        f"vtap12  tap12s 0  sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 180)",
        f"rtap0   tap0s  tap0   {TAP_OHMS}",
        f"rtap12  tap12s tap12  {TAP_OHMS}"])


# ---------------------------------------------------------------------------------------------
# Capture sweep
# ---------------------------------------------------------------------------------------------

def sweep_times(first, reads, slow_cycles):
    """fref edges and stop time of a half that starts at phase step first and reads that many captures."""
    ups = [START + k * SLOW_PERIOD for k in range(slow_cycles)]
    walk = SLOW_CYCLES * SLOW_PERIOD + first * SWEEP_PERIOD
    lead = walk - slow_cycles * SLOW_PERIOD
    lead -= np.floor(lead / (COUNT_CYCLE * T_DCO)) * COUNT_CYCLE * T_DCO
    sweep_start = START + slow_cycles * SLOW_PERIOD + lead
    ups += [sweep_start + k * SWEEP_PERIOD for k in range(POWER_UP_CAPTURES + reads + 1)]
    downs = [up + SLOW_PERIOD / 2 for up in ups[:slow_cycles]]
    downs += [up + SWEEP_PERIOD / 2 for up in ups[slow_cycles:]]
    stop = ups[-1] + SWEEP_PERIOD + 1e-9
    return ups, downs, stop


BITS = ["j0", "j1", "q2", "q3", "q4", "q5", "q6", "q7"]


def sweep_deck(context, kit, name, first, reads, slow_cycles):
    ups, downs, stop = sweep_times(first, reads, slow_cycles)
    counts = " ".join(f"cnt0_{bit}" for bit in range(8))
    counts12 = " ".join(f"cnt12_{bit}" for bit in range(8))
    loads = "\n".join(f"xload{side}_{bit} cnt{side}_{bit} 0 0 vdd vdd nc{side}_{bit} sky130_fd_sc_hd__inv_1"
                      for side in (0, 12) for bit in range(8))
    probes = ["v(ck0)", "v(ck12)", "v(ckr0)", "v(ckr12)", "v(fl0)", "v(xcnt.xtap0.clkr)", "v(xcnt.xtap12.clkr)"]
    probes += [f"v(xcnt.xtap{side}.{bit})" for side in (0, 12) for bit in BITS]
    probes += [f"v(cnt{side}_{bit})" for side in (0, 12) for bit in range(8)]
    if slow_cycles:
        probes += ["v(ckr)", "i(vcounter)", "i(vretimer)"]
    return "\n".join([
        "retime capture sweep",
        context.includes(),
        f".include {kit}",
        ".option method=trap",
        "vsupply vdd      0 {vdd}",
        "vcounter vddc    0 {vdd}",
        "vretimer vddr    0 {vdd}",
        "",
        "* ring taps 0 and 12 and their buffers",
        tap_sources(),
        "xtapbuf0  tap0  tap12 ck0   vdd 0 tapbuf",
        "xtapbuf12 tap12 tap0  ck12  vdd 0 tapbuf",
        f"cdiv0  ck0  0 {CLOCK_LOAD}",
        f"cdiv12 ck12 0 {CLOCK_LOAD}",
        "",
        "* reference, input buffer and the fref tree's path to the retimer leaves, with the tree's",
        "* own wire estimates and the other branches as loads",
        f"vref refs 0 pwl({fref_pwl(ups, downs)})",
        f"rref refs refin {SOURCE_OHMS}",
        "xrefbuf refin fref vdd 0 refbuf",
        "cwfref fref 0 51f",
        "xroot   fref  root  vdd 0 treebuf",
        "cwroot  root  0 51f",
        "xhalf0  root  half0 vdd 0 treebuf2",
        "xhalf1  root  half1 vdd 0 treebuf2",
        "cwhalf0 half0 0 51f",
        "cwhalf1 half1 0 51f",
        "xquart0 half0 quart0 vdd 0 treebuf2",
        "xquart1 half0 quart1 vdd 0 treebuf2",
        "cwquart0 quart0 0 8.5f",
        "cwquart1 quart1 0 8.5f",
        *[f"xleafck{leaf} quart0 ckleaf{leaf} vdd 0 treebuf\ncwck{leaf} ckleaf{leaf} 0 70f" for leaf in range(3)],
        "xleaf0  quart0 fl0  vdd 0 treebuf",
        "xleaf12 quart0 fl12 vdd 0 treebuf",
        f"cwfl0  fl0  0 {LEAF_LOAD}",
        f"cwfl12 fl12 0 {LEAF_LOAD}",
        "",
        "* retimer and counter, with the logic as their load",
        "xret fl0 fl12 ck0 ck12 ckr0 ckr12 ckr vddr 0 retimer",
        f"xcnt ck0 ck12 ckr0 ckr12 {counts} {counts12} vddc 0 counter",
        loads,
        "xclkroot ckr 0 0 vdd vdd ckrbuf sky130_fd_sc_hd__clkbuf_4",
        "",
        # keeping every node at every step costs about 8 % of the run
        ".save " + " ".join(probes),
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}",
        f"wrdata {name}.dat " + " ".join(probes),
        ".endc",
        ".end"]), probes, stop


def count_value(volts, level):
    """Binary count from the Johnson low bits and the six high bits."""
    bits = [int(volt > level) for volt in volts]
    low = 2 * bits[1] + (bits[0] ^ bits[1])
    return low + 4 * sum(bit << k for k, bit in enumerate(bits[2:]))


def capture_check(time, wave, names, vdd, reads, skip):
    """Least setup and hold of the captures, and captures that disagree with the CK edges."""
    level = vdd / 2
    column = {name: wave[:, k] for k, name in enumerate(names)}
    margin_setup, margin_hold, errors, samples = [], [], 0, 0
    for side, clock in ((0, "v(ck0)"), (12, "v(ck12)")):
        edges = crossings(time, column[clock], level, rising=True)
        retimed = crossings(time, column[f"v(ckr{side})"], level, rising=True)
        captures = crossings(time, column[f"v(xcnt.xtap{side}.clkr)"], level, rising=True)
        moves = np.sort(np.concatenate([crossings(time, column[f"v(xcnt.xtap{side}.{bit})"], level)
                                        for bit in BITS]))

        # the counter's own state at a quiet instant before the first capture anchors the count,
        # since the counter has no reset
        first = captures[0] if len(captures) else time[-1]
        anchor = None
        for previous, edge in zip(edges[4:], edges[5:]):
            settled = moves[(moves > previous) & (moves < edge)]
            if edge < first and len(settled) and edge - settled[-1] > 30e-12:
                anchor = 0.5 * (settled[-1] + edge)
                break
        if anchor is None:
            raise spice.SimulationError(f"CNT{side}: no settled count before the first capture")
        index = np.searchsorted(time, anchor)
        anchor_value = count_value([column[f"v(xcnt.xtap{side}.{bit})"][index] for bit in BITS], level)

        for number, capture in enumerate(captures):
            if number < skip:
                continue
            before, after = moves[moves < capture], moves[moves > capture]
            later = captures[captures > capture]
            read = min(capture + READ_DELAY, later[0] - 20e-12) if len(later) else capture + READ_DELAY
            if len(before) == 0 or len(after) == 0 or read > time[-1]:
                continue
            margin_setup.append(capture - before[-1])
            margin_hold.append(after[0] - capture)

            # count read after the capture, against the CK edges before the retimer edge
            launch = retimed[retimed <= capture]
            if len(launch) == 0:
                raise spice.SimulationError(f"capture {number} of CNT{side} has no retimer edge before it")
            index = np.searchsorted(time, read)
            volts = np.array([column[f"v(cnt{side}_{bit})"][index] for bit in range(8)])
            samples += 1
            counted = int(np.count_nonzero((edges > anchor) & (edges < launch[-1])))
            garbled = np.any((volts > 0.2 * vdd) & (volts < 0.8 * vdd))
            value = int(sum(1 << bit for bit in range(8) if volts[bit] > level))
            if garbled or value != (anchor_value + counted) % 256:
                errors += 1
    if samples < 2 * reads:
        raise spice.SimulationError(f"only {samples} captures found")
    return min(min(margin_setup), min(margin_hold)), errors, samples, min(margin_setup), min(margin_hold)


def retimer_choice(time, wave, names, vdd, skip):
    """Least distance from fref at the leaves to the farther of the two retimer clock edges.

    CKR0 samples fref on CK12 and CKR12 on CK0, so the farther edge names the count in use."""
    column = {name: wave[:, k] for k, name in enumerate(names)}
    level = vdd / 2
    edges0 = crossings(time, column["v(ck0)"], level, rising=True)
    edges12 = crossings(time, column["v(ck12)"], level, rising=True)
    arrivals = crossings(time, column["v(fl0)"], level, rising=True)
    worst = np.inf
    for arrival in arrivals[skip:]:
        near0 = np.min(np.abs(edges0 - arrival))
        near12 = np.min(np.abs(edges12 - arrival))
        worst = min(worst, max(near0, near12))
    return worst


def logic_clock_high(time, wave, names, vdd):
    column = {name: wave[:, k] for k, name in enumerate(names)}
    rises = crossings(time, column["v(ckr)"], vdd / 2, rising=True)
    falls = crossings(time, column["v(ckr)"], vdd / 2, rising=False)
    slow_end = START + SLOW_CYCLES * SLOW_PERIOD
    highs = [falls[falls > rise][0] - rise for rise in rises if rise < slow_end and np.any(falls > rise)]
    if not highs:
        raise spice.SimulationError("no logic clock pulse in the 100 MHz cycles")
    return min(highs)


def supply_power(time, wave, names, vdd, start, stop):
    column = {name: wave[:, k] for k, name in enumerate(names)}
    window = (time >= start) & (time <= stop)
    power = {}
    for name, probe in (("counter", "i(vcounter)"), ("retimer", "i(vretimer)")):
        current = -np.trapezoid(column[probe][window], time[window]) / (time[window][-1] - time[window][0])
        power[name] = current * vdd
    return power


# ---------------------------------------------------------------------------------------------
# Synchroniser resolution
# ---------------------------------------------------------------------------------------------
# Copies of the retimer, each with its own tap sources, tap buffers and inverting tree leaf (fed
# a falling edge, so fref rises at the leaf), share one transient, so every copy sees the same
# time steps and the offsets between their fref edges are exact. Bracketing runs find the fref
# offset past which the first synchroniser stage no longer passes the edge within 0.45 of its
# period. Runs differ by about 0.5 ps in their edge times, so the last run carries its own
# boundary: edges spaced by doubling before the last bracket and three inside it. The stage
# delay is fitted as a - tau ln(offset0 - offset), with offset0 free, over the delays that the
# master latch alone resolves (below 0.45 of a period).

EDGE_TARGET = 0.5e-9         # the second synchroniser clock edge after this time is used,
                             # so the first one has set the first stage low
RESOLVE_WINDOW = 0.8e-9
RESOLVE_STEP = 15e-12
BRACKET_COPIES = 6
BRACKETS = 2
FIT_BEFORE = np.array([8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12])
FIT_INSIDE = np.array([0.25, 0.5, 0.75])
MASTER_SHARE = 0.45


def resolution_deck(context, offsets, edge, stop):
    lines = ["retime synchroniser resolution", context.includes(), ".option method=trap",
             "vsupply vdd 0 {vdd}"]
    for copy, offset in enumerate(offsets):
        start = edge + offset - REF_EDGE / 2
        lines += [
            f"vtap0_{copy}  ts0_{copy}  0 sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 0)",
            f"vtap12_{copy} ts12_{copy} 0 sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 180)",
            f"rtap0_{copy}  ts0_{copy}  t0_{copy}  {TAP_OHMS}",
            f"rtap12_{copy} ts12_{copy} t12_{copy} {TAP_OHMS}",
            f"xtb0_{copy}  t0_{copy}  t12_{copy} c0_{copy}  vdd 0 tapbuf",
            f"xtb12_{copy} t12_{copy} t0_{copy}  c12_{copy} vdd 0 tapbuf",
            f"cd0_{copy}  c0_{copy}  0 {RESOLUTION_CLOCK_LOAD}",
            f"cd12_{copy} c12_{copy} 0 {RESOLUTION_CLOCK_LOAD}",
            f"vref{copy} rs{copy} 0 pwl(0 {{vdd}} {start:.15e} {{vdd}} {start + REF_EDGE:.15e} 0)",
            f"rref{copy} rs{copy} ri{copy} {SOURCE_OHMS}",
            f"xleaf{copy} ri{copy} fl{copy} vdd 0 treebuf",
            f"cwfl{copy} fl{copy} 0 {LEAF_LOAD}",
            f"xret{copy} fl{copy} fl{copy} c0_{copy} c12_{copy} r0_{copy} r12_{copy} r_{copy} vdd 0 retimer"]
    probes = ["v(xret0.sync)", "v(fl0)"] + [f"v(xret{copy}.s1)" for copy in range(len(offsets))]
    lines += [".control", "set num_threads=1",
              f"tran 1p {stop:.6e} 0 {RESOLVE_STEP:.3g}",
              "wrdata resolution.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines)


def resolution_run(context, offsets, edge, tag, stop=None):
    """Clock edges at the first stage, each copy's first stage output rise, the leaf delay and
    the run's CPU minutes."""
    work = context.workdir
    stop = stop or edge + RESOLVE_WINDOW
    _, minutes = spice.run_timed(resolution_deck(context, offsets, edge, stop), work, f"resolution{tag}")
    time, wave = spice.read_wrdata(work / "resolution.dat")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"resolution run {tag} stopped early")
    level = context.vdd / 2
    clock_edges = crossings(time, wave[:, 0], level, rising=True)
    arrival = crossings(time, wave[:, 1], level, rising=True)
    if len(arrival) > 1 or len(arrival) == 0 and offsets[0] < stop - edge:
        raise spice.SimulationError(f"resolution run {tag}: the fref leaf of copy 0 did not rise once")
    arrival = arrival if len(arrival) else [np.nan]
    rises = []
    for copy in range(len(offsets)):
        times = crossings(time, wave[:, 2 + copy], level, rising=True)
        rises.append(times[0] if len(times) else np.inf)
    return clock_edges, np.array(rises), arrival[0] - (edge + offsets[0]), minutes


def resolution(context):
    """Fitted tau and window of the first synchroniser stage, the MTBF in years, a note on the
    fit and the CPU minutes of the runs."""
    from scipy.optimize import curve_fit

    stop = EDGE_TARGET + 3.5 * SYNC_DIVIDE * T_DCO
    clock_edges, _, _, minutes = resolution_run(context, [stop], 0.0, "_clock", stop=stop)
    if len(clock_edges) < 3:
        raise spice.SimulationError("the synchroniser clock does not run")
    period = np.median(np.diff(clock_edges))
    if abs(period / (SYNC_DIVIDE * T_DCO) - 1) > 0.01:
        raise spice.SimulationError(f"synchroniser clock period {period * 1e12:.1f} ps")
    edge = clock_edges[clock_edges > EDGE_TARGET][1]

    # bracket the fref source offset past which the edge is not passed within half a period
    low, high = -0.75 * T_DCO, 0.25 * T_DCO
    plateau = None
    for step in range(BRACKETS):
        offsets = np.linspace(low, high, BRACKET_COPIES)
        clocks, rises, _, run_minutes = resolution_run(context, offsets, edge, f"_b{step}")
        minutes += run_minutes
        if np.min(np.abs(clocks - edge)) > 3e-12:
            raise spice.SimulationError(f"resolution run {step}: the clock edge moved between runs")
        passed = rises < edge + MASTER_SHARE * period
        if not passed[0] or passed[-1]:
            raise spice.SimulationError(f"resolution run {step} lost the boundary")
        last = np.flatnonzero(passed)[-1]
        if np.any(~passed[:last]):
            raise spice.SimulationError(f"resolution run {step}: the edge is not passed monotonically")
        if step == 0:
            plateau = rises[0] - edge
        low, high = offsets[last], offsets[last + 1]

    # log-spaced edges before the boundary, fitted with the metastable offset free
    offsets = np.concatenate([low - FIT_BEFORE, low + (high - low) * FIT_INSIDE])
    _, rises, leaf, run_minutes = resolution_run(context, offsets, edge, "_fit")
    minutes += run_minutes
    delays = rises - edge
    usable = delays < MASTER_SHARE * period
    if np.count_nonzero(usable) < 5 or np.any(~usable[:len(FIT_BEFORE)]):
        raise spice.SimulationError(f"only {np.count_nonzero(usable)} fit points resolve in the master latch")
    scale = 1e-12
    reference = offsets[usable].max()
    distance, delay = (reference - offsets[usable]) / scale, delays[usable] / scale

    def model(distance, a, tau, shift):
        return a - tau * np.log(distance + shift)

    params, _ = curve_fit(model, distance, delay, p0=(delay.max(), 25.0, 0.05),
                          bounds=([0, 1, 1e-6], [1e4, 300, 100]))
    a, tau, shift = params[0] * scale, params[1] * scale, params[2] * scale
    residual = np.max(np.abs(model(distance, *params) - delay)) * scale
    if not 1e-12 < tau < 200e-12 or residual > 0.1 * tau:
        raise spice.SimulationError(f"fit of the resolution delay failed (tau {tau * 1e12:.3g} ps, "
                                    f"residual {residual * 1e12:.3g} ps)")

    # a is the delay 1 ps before the metastable offset. The window holds the offsets, both sides,
    # whose delay exceeds the plateau. Setup is the lead at the leaf that makes the stage 10 %
    # slow. Every stage after the first resolves for a period less its clock-to-output and setup.
    window = 2.0 * scale * np.exp((a - plateau) / tau)
    metastable = reference + shift
    setup = scale * np.exp((a - 1.1 * plateau) / tau) - (metastable + leaf)
    resolve = (SYNC_STAGES - 1) * (period - plateau - max(setup, 0.0))
    # the first stage samples fref on one CK0 edge in four, but the rate is taken as every edge
    mtbf = np.exp(resolve / tau) / (window * F_DATA * F_DCO) / YEAR
    text = (f"tau {tau * 1e12:.2f} ps, window {window * 1e12:.3g} ps, fit residual {residual * 1e12:.2f} ps "
            f"over {len(distance)} points, clock-to-output {plateau * 1e12:.1f} ps, setup {setup * 1e12:.1f} ps, "
            f"resolution time {resolve * 1e12:.0f} ps over {SYNC_STAGES - 1} synchroniser periods of {period * 1e12:.1f} ps")
    return mtbf, text, minutes


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def sweep_half(context, kit, name, first, reads, slow_cycles):
    """Capture figures of one half of the sweep, its waves and its CPU minutes."""
    deck, probes, stop = sweep_deck(context, kit, name, first, reads, slow_cycles)
    _, minutes = spice.run_timed(deck, context.workdir, name)
    time, wave = spice.read_wrdata(context.workdir / f"{name}.dat")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    skip = slow_cycles + POWER_UP_CAPTURES
    return (capture_check(time, wave, probes, context.vdd, reads, skip),
            retimer_choice(time, wave, probes, context.vdd, skip), (time, wave, probes), minutes)


def run(context):
    work = context.workdir
    work.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(KIT_LOADS, work / "kit_loads.spice")

    # two ngspice at a time: both halves, and the resolution runs after the shorter first half
    with ThreadPoolExecutor(max_workers=2) as pool:
        halves = [pool.submit(sweep_half, context, kit, *half) for half in SWEEP_HALVES]
        synchroniser = pool.submit(resolution, context)
        checks, choices, waves, minutes = zip(*[half.result() for half in halves])
        mtbf, fit, resolution_minutes = synchroniser.result()

    margin = min(check[0] for check in checks)
    errors = sum(check[1] for check in checks)
    samples = sum(check[2] for check in checks)
    setup = min(check[3] for check in checks)
    hold = min(check[4] for check in checks)
    choice = min(choices)

    # the 100 MHz cycle is in the first half only
    time, wave, probes = waves[0]
    high = logic_clock_high(time, wave, probes, context.vdd)
    slow_end = START + SLOW_CYCLES * SLOW_PERIOD
    power = supply_power(time, wave, probes, context.vdd, START + 1e-9, slow_end)

    spice.note(f"{samples} captures, least setup {setup * 1e12:.1f} ps, least hold {hold * 1e12:.1f} ps")
    spice.note(f"least distance from fref to the used retimer's first clock edge {choice * 1e12:.1f} ps")
    spice.note(f"logic clock high time at 100 MHz {high * 1e9:.2f} ns")
    spice.note(f"power with fref at 100 MHz: counter {power['counter'] * 1e3:.3f} mW, "
               f"retimer {power['retimer'] * 1e3:.3f} mW")
    spice.note(fit)
    spice.note("CPU minutes: " + ", ".join(f"{half[0]} {cost:.2f}" for half, cost in zip(SWEEP_HALVES, minutes))
               + f", resolution runs {resolution_minutes:.2f}")

    spice.figure("capture_margin_ps", margin * 1e12)
    spice.figure("count_errors", errors)
    spice.figure("mtbf_years", mtbf)
