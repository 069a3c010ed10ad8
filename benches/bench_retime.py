# ---------------------------------------------------------------------------------------------
# bench_retime.py   count capture, retiming and synchroniser resolution
# ---------------------------------------------------------------------------------------------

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
CLOCK_LOAD = "10f"           # output divider clock input, estimate

# The sweep runs fref at six DCO periods plus 2 ps, so 262 captures walk its phase over 1.26 DCO
# periods in 2 ps steps. Two 100 MHz cycles come first for the logic clock's high time.
SLOW_CYCLES = 2
SLOW_PERIOD = 10e-9
SWEEP_CAPTURES = 262
SWEEP_PERIOD = 6 * T_DCO + 2e-12
START = 2e-9
MAX_STEP = 10e-12
SKIP_CAPTURES = 3            # captures while the counters leave their power-up state

SYNC_STAGES = 4              # flops on CK0 between fref and CKR
COPIES = 12                  # synchroniser copies a resolution run
BRACKETS = 5                 # bracketing runs before the fit run
FIT_OFFSETS = np.array([1e-11, 5e-12, 2e-12, 1e-12, 5e-13, 2e-13, 1e-13, 5e-14, 2e-14, 1e-14])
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
    points = [(0.0, "0")]
    for up, down in zip(edges_up, edges_down):
        points += [(up, "0"), (up + REF_EDGE, "{vdd}"), (down, "{vdd}"), (down + REF_EDGE, "0")]
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def tap_sources():
    return "\n".join([
        f"vtap0   tap0s  0  sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 0)",
        f"vtap12  tap12s 0  sin({{vdd/2}} {TAP_AMPLITUDE} {F_DCO:.6g} 0 0 180)",
        f"rtap0   tap0s  tap0   {TAP_OHMS}",
        f"rtap12  tap12s tap12  {TAP_OHMS}"])


# ---------------------------------------------------------------------------------------------
# Capture sweep
# ---------------------------------------------------------------------------------------------

def sweep_times():
    ups = [START + k * SLOW_PERIOD for k in range(SLOW_CYCLES)]
    sweep_start = START + SLOW_CYCLES * SLOW_PERIOD
    ups += [sweep_start + k * SWEEP_PERIOD for k in range(SWEEP_CAPTURES)]
    downs = [up + SLOW_PERIOD / 2 for up in ups[:SLOW_CYCLES]]
    downs += [up + SWEEP_PERIOD / 2 for up in ups[SLOW_CYCLES:]]
    stop = ups[-1] + SWEEP_PERIOD
    return ups, downs, stop


BITS = ["j0", "j1", "q2", "q3", "q4", "q5", "q6", "q7"]


def sweep_deck(context, kit):
    ups, downs, stop = sweep_times()
    counts = " ".join(f"cnt0_{bit}" for bit in range(8))
    counts12 = " ".join(f"cnt12_{bit}" for bit in range(8))
    loads = "\n".join(f"xload{side}_{bit} cnt{side}_{bit} 0 0 vdd vdd nc{side}_{bit} sky130_fd_sc_hd__inv_1"
                      for side in (0, 12) for bit in range(8))
    probes = ["v(ck0)", "v(ck12)", "v(ckr0)", "v(ckr12)", "v(ckr)", "v(fl0)", "v(fl12)",
              "v(xcnt.xtap0.clkr)", "v(xcnt.xtap12.clkr)"]
    probes += [f"v(xcnt.xtap{side}.{bit})" for side in (0, 12) for bit in BITS]
    probes += [f"v(cnt{side}_{bit})" for side in (0, 12) for bit in range(8)]
    probes += ["i(vcounter)", "i(vretimer)"]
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
        "xtapbuf0  tap0  ck0   vdd 0 tapbuf",
        "xtapbuf12 tap12 ck12  vdd 0 tapbuf",
        f"cdiv0  ck0  0 {CLOCK_LOAD}",
        f"cdiv12 ck12 0 {CLOCK_LOAD}",
        "",
        "* reference, input buffer and the two tree branches to the retimer leaves",
        f"vref refs 0 pwl({fref_pwl(ups, downs)})",
        f"rref refs refin {SOURCE_OHMS}",
        "xrefbuf refin fr vdd 0 refbuf",
        "xroot  fr   t1  vdd 0 treebuf",
        "xbr0   t1   t2a vdd 0 treebuf",
        "xbr12  t1   t2b vdd 0 treebuf",
        "xleaf0  t2a fl0  vdd 0 treebuf",
        "xleaf12 t2b fl12 vdd 0 treebuf",
        "xsib0   t2a sib0  vdd 0 treebuf",
        "xsib12  t2b sib12 vdd 0 treebuf",
        "",
        "* retimer and counter, with the logic as their load",
        "xret fl0 fl12 ck0 ck12 ckr0 ckr12 ckr vddr 0 retimer",
        f"xcnt ck0 ck12 ckr0 ckr12 {counts} {counts12} vddc 0 counter",
        loads,
        "xclkroot ckr 0 0 vdd vdd ckrbuf sky130_fd_sc_hd__clkbuf_4",
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}",
        "wrdata sweep.dat " + " ".join(probes),
        ".endc",
        ".end"]), probes, ups, stop


def capture_check(time, wave, names, vdd, ups):
    level = vdd / 2
    column = {name: wave[:, k] for k, name in enumerate(names)}
    margin_setup, margin_hold, errors, samples = [], [], 0, 0
    slow_end = START + SLOW_CYCLES * SLOW_PERIOD
    for side, clock in ((0, "v(ck0)"), (12, "v(ck12)")):
        edges = crossings(time, column[clock], level, rising=True)
        retimed = crossings(time, column[f"v(ckr{side})"], level, rising=True)
        captures = crossings(time, column[f"v(xcnt.xtap{side}.clkr)"], level, rising=True)
        moves = np.sort(np.concatenate([crossings(time, column[f"v(xcnt.xtap{side}.{bit})"], level)
                                        for bit in BITS]))
        offsets = []
        for number, capture in enumerate(captures):
            if number < SKIP_CAPTURES:
                continue
            before, after = moves[moves < capture], moves[moves > capture]
            if len(before) == 0 or len(after) == 0:
                continue
            margin_setup.append(capture - before[-1])
            margin_hold.append(after[0] - capture)

            # count read 1 ns after the capture, against the CK edges before the retimer edge
            launch = retimed[retimed <= capture]
            if len(launch) == 0:
                raise spice.SimulationError(f"capture {number} of CNT{side} has no retimer edge before it")
            index = np.searchsorted(time, capture + 1e-9)
            volts = np.array([column[f"v(cnt{side}_{bit})"][index] for bit in range(8)])
            samples += 1
            if np.any((volts > 0.2 * vdd) & (volts < 0.8 * vdd)):
                errors += 1
                offsets.append(None)
                continue
            value = int(sum(1 << bit for bit in range(8) if volts[bit] > level))
            counted = int(np.count_nonzero(edges < launch[-1]))
            offsets.append((value - counted) % 256)
        known = [offset for offset in offsets if offset is not None]
        if len(known) < SWEEP_CAPTURES // 2:
            raise spice.SimulationError(f"CNT{side}: only {len(known)} captures read")
        usual = np.bincount(known).argmax()
        errors += sum(1 for offset in known if offset != usual)
    if samples < 2 * (SWEEP_CAPTURES + SLOW_CYCLES - SKIP_CAPTURES - 1):
        raise spice.SimulationError(f"only {samples} captures found")
    return min(min(margin_setup), min(margin_hold)), errors, samples, min(margin_setup), min(margin_hold)


def retimer_choice(time, wave, names, vdd, ups):
    """Least distance from fref at the leaves to the farther of the two first-stage clock edges."""
    column = {name: wave[:, k] for k, name in enumerate(names)}
    level = vdd / 2
    edges0 = crossings(time, column["v(ck0)"], level, rising=True)
    edges12 = crossings(time, column["v(ck12)"], level, rising=True)
    arrivals = crossings(time, column["v(fl0)"], level, rising=True)
    worst = np.inf
    for arrival in arrivals[SKIP_CAPTURES:]:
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
# Copies of the retimer share one transient, so every copy sees the same time steps and the
# offsets between their fref edges are exact. Bracketing runs close in on the offset where the
# first synchroniser stage no longer captures the edge, and the last run places the edges at
# known distances before it.

EDGE_TARGET = 2.0e-9         # the CK0 edge aimed at, near this time
RESOLVE_WINDOW = 1.0e-9


def resolution_deck(context, offsets, edge):
    lines = ["retime synchroniser resolution", context.includes(), ".option method=trap",
             "vsupply vdd 0 {vdd}", tap_sources()]
    for copy, offset in enumerate(offsets):
        start = edge + offset - REF_EDGE / 2
        lines += [
            f"xtb0_{copy}  tap0  c0_{copy}  vdd 0 tapbuf",
            f"xtb12_{copy} tap12 c12_{copy} vdd 0 tapbuf",
            f"cd0_{copy}  c0_{copy}  0 {CLOCK_LOAD}",
            f"cd12_{copy} c12_{copy} 0 {CLOCK_LOAD}",
            f"vref{copy} rs{copy} 0 pwl(0 0 {start:.15e} 0 {start + REF_EDGE:.15e} {{vdd}})",
            f"rref{copy} rs{copy} ri{copy} {SOURCE_OHMS}",
            f"xleaf{copy} ri{copy} fl{copy} vdd 0 treebuf",
            f"xret{copy} fl{copy} fl{copy} c0_{copy} c12_{copy} r0_{copy} r12_{copy} r_{copy} vdd 0 retimer"]
    stop = edge + RESOLVE_WINDOW
    probes = ["v(xret0.sclk)", "v(fl0)"] + [f"v(xret{copy}.s1)" for copy in range(len(offsets))]
    lines += [".control", "set num_threads=1",
              f"tran 1p {stop:.6e} 0 2p",
              "wrdata resolution.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines)


def resolution_run(context, offsets, edge, tag):
    work = context.workdir
    text = resolution_deck(context, offsets, edge)
    spice.run(text, work, f"resolution{tag}")
    time, wave = spice.read_wrdata(work / "resolution.dat")
    level = context.vdd / 2
    clock_edges = crossings(time, wave[:, 0], level, rising=True)
    arrival = crossings(time, wave[:, 1], level, rising=True)
    if len(arrival) != 1:
        raise spice.SimulationError("the fref leaf of copy 0 crossed mid-level more than once")
    delays = []
    for copy in range(len(offsets)):
        rises = crossings(time, wave[:, 2 + copy], level, rising=True)
        delays.append(rises[0] if len(rises) else np.nan)
    return clock_edges, arrival[0], np.array(delays)


def resolution(context):
    """Fitted tau and window of the first synchroniser stage, and the MTBF in years."""
    # first CK0 edge at the synchroniser after EDGE_TARGET, from a run with fref late
    clock_edges, _, _ = resolution_run(context, [0.6e-9], EDGE_TARGET, "_clock")
    edge = clock_edges[clock_edges > EDGE_TARGET - 0.3e-9][0]
    period = np.median(np.diff(clock_edges[clock_edges > 1e-9]))

    # bracket the fref time at which the edge is no longer captured (leaf arrival, not source)
    low, high = -period / 2, period / 2
    nominal = None
    for step in range(BRACKETS):
        offsets = np.linspace(low, high, COPIES)
        _, _, delays = resolution_run(context, offsets, edge, f"_b{step}")
        captured = np.isfinite(delays) & (delays < edge + period / 2)
        if not captured[0] or captured[-1]:
            raise spice.SimulationError(f"resolution bracket {step} lost the capture boundary")
        last = np.flatnonzero(captured)[-1]
        if np.any(~captured[:last]):
            raise spice.SimulationError(f"resolution bracket {step}: capture is not monotonic in the offset")
        if step == 0:
            nominal = np.min(delays[captured]) - edge
        low, high = offsets[last], offsets[last + 1]
    boundary = 0.5 * (low + high)
    if high - low > 0.5 * FIT_OFFSETS.min():
        raise spice.SimulationError("the capture boundary is not known finely enough for the fit")

    # fit delay = a - tau ln(offset) on the captured side
    offsets = boundary - FIT_OFFSETS
    _, _, delays = resolution_run(context, np.concatenate([offsets, [-period / 3, -period / 4]]), edge, "_fit")
    plateau = np.min(delays[-2:]) - edge
    delays = delays[:len(FIT_OFFSETS)] - edge
    if not np.all(np.isfinite(delays)):
        raise spice.SimulationError("a fit copy did not resolve within the window")
    slope, intercept = np.polyfit(np.log(FIT_OFFSETS), delays, 1)
    tau = -slope
    if not 1e-12 < tau < 200e-12:
        raise spice.SimulationError(f"fitted tau {tau * 1e12:.3g} ps is not physical")
    residual = np.max(np.abs(np.polyval([slope, intercept], np.log(FIT_OFFSETS)) - delays))
    window = 2.0 * np.exp((intercept - plateau) / tau)

    # setup time: offset before the boundary where the delay is 10 % above its plateau
    setup = np.exp((intercept - 1.1 * plateau) / tau) + (edge - (edge + boundary))
    resolve = (SYNC_STAGES - 1) * (T_DCO - plateau - max(setup, 0.0))
    mtbf = np.exp(resolve / tau) / (window * F_DATA * F_DCO) / YEAR
    spice.note(f"tau {tau * 1e12:.2f} ps, window {window * 1e12:.3g} ps, fit residual "
               f"{residual * 1e12:.2f} ps, clock-to-output {plateau * 1e12:.1f} ps, setup {setup * 1e12:.1f} ps, "
               f"resolution time {resolve * 1e12:.0f} ps over {SYNC_STAGES - 1} periods of {period * 1e12:.1f} ps")
    return mtbf


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    work = context.workdir
    work.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(KIT_LOADS, work / "kit_loads.spice")

    deck, probes, ups, stop = sweep_deck(context, kit)
    spice.run(deck, work, "sweep")
    time, wave = spice.read_wrdata(work / "sweep.dat")
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"the sweep stopped at {time[-1]:.4g} s of {stop:.4g} s")
    margin, errors, samples, setup, hold = capture_check(time, wave, probes, context.vdd, ups)
    choice = retimer_choice(time, wave, probes, context.vdd, ups)
    high = logic_clock_high(time, wave, probes, context.vdd)
    slow_end = START + SLOW_CYCLES * SLOW_PERIOD
    power = supply_power(time, wave, probes, context.vdd, START + 1e-9, slow_end)
    spice.note(f"{samples} captures, least setup {setup * 1e12:.1f} ps, least hold {hold * 1e12:.1f} ps")
    spice.note(f"least distance from fref to the used retimer's first clock edge {choice * 1e12:.1f} ps")
    spice.note(f"logic clock high time at 100 MHz {high * 1e9:.2f} ns")
    spice.note(f"power with fref at 100 MHz: counter {power['counter'] * 1e3:.3f} mW, "
               f"retimer {power['retimer'] * 1e3:.3f} mW")

    mtbf = resolution(context)
    spice.figure("capture_margin_ps", margin * 1e12)
    spice.figure("count_errors", errors)
    spice.figure("mtbf_years", mtbf)
