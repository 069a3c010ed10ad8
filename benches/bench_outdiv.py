# ---------------------------------------------------------------------------------------------
# bench_outdiv.py   output divider and driver: modes, duty, glitches, power
# ---------------------------------------------------------------------------------------------

import numpy as np

import spice
from model import measure

F_DCO = 2.4e9
F_REF = 100e6

# MODE[1:0] code, name, expected output frequency
MODES = {
    0: ("divide by 1", F_DCO),
    1: ("divide by 2", F_DCO / 2),
    2: ("divide by 4", F_DCO / 4),
    3: ("reference bypass", F_REF),
}

# Period spread figure of each mode, the worst of its dwells
PERIOD_FIGURES = {0: "div1", 1: "div2", 2: "div4", 3: "bypass"}

# Every ordered mode pair exactly once (an Euler circuit of the four modes)
SEQUENCE = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)

START = 30e-9             # first dwell, covers the synchronisers' start from an unknown state
DWELL = 16e-9             # between divided modes
INTO_BYPASS = 60e-9       # two reference falling edges to enable, then three periods to measure
FROM_BYPASS = 35e-9       # two reference falling edges to disable
WINDOW = 8e-9             # measured tail of a divided-mode dwell
WINDOW_BYPASS = 32e-9
EN_LOW = 20e-9
EN_SETTLE = 5e-9
POWER_CYCLES = 19         # whole DCO periods inside the first divide-by-1 window

# The ring runs about 8 % below the lock frequency at the reset codes at ss until the preset codes
# land, so the taps start there and step to the lock frequency inside the first dwell.
F_FIRST = 2.2e9
FIRST_SPAN = 10e-9

TMAX = 8e-12              # 50 steps a DCO cycle
EDGE = 100e-12            # logic input and reference edges
TAP_SWING = 0.6           # tap amplitude about mid-supply, V
SOURCE_OHMS = 50
CLOCK_LOAD = "10f"        # counter and retimer clock inputs on each tap buffer (estimate)
TREE_LOAD = "10f"         # fref tree input on the reference buffer (estimate)
OUT_LOAD = "250f"

# Common-mode step case: divide by 1 from the start, two copies in one transient, one of them
# with the step, so that both see the same time points
CM_STEP = 5e-3            # both taps, V
CM_EDGE = 20e-12
CM_AT = 12.0e-9           # the step, mid-way between reference edges
CM_SPAN = 2e-9            # edges compared after the step
CM_STOP = 14.5e-9
CM_TMAX = 2e-12           # 200 steps a DCO cycle
CM_TAP_LOAD = "300f"      # each tap's own line capacitance seen by the source
CM_POWER_FROM = 6e-9      # buffer supply read over whole DCO periods before the step
CM_POWER_CYCLES = 12


# ---------------------------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------------------------

def schedule():
    """(start, end, mode, previous mode) of each dwell, then the time EN falls and the stop time."""
    dwells, time, previous = [], 0.0, None
    for mode in SEQUENCE:
        if previous is None:
            length = START
        elif mode == 3:
            length = INTO_BYPASS
        elif previous == 3:
            length = FROM_BYPASS
        else:
            length = DWELL
        dwells.append((time, time + length, mode, previous))
        time += length
        previous = mode
    return dwells, time, time + EN_LOW


def pwl(levels, vdd):
    """PWL text of a logic input from (time, level) steps, starting at the first level."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return "pwl(" + " ".join(f"{t:.6g} {v * vdd:.4g}" for t, v in points) + ")"


def stimulus(vdd):
    dwells, en_fall, _ = schedule()
    mode1 = [(start, (mode >> 1) & 1) for start, _, mode, _ in dwells]
    mode0 = [(start, mode & 1) for start, _, mode, _ in dwells]
    enable = [(0.0, 1), (en_fall, 0)]
    return pwl(mode1, vdd), pwl(mode0, vdd), pwl(enable, vdd)


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def deck(context, cells):
    _, _, stop = schedule()
    mode1, mode0, enable = stimulus(context.vdd)
    half = 0.5 / F_REF
    phase = f"2 * pi * ({F_DCO:g} * time - {F_DCO - F_FIRST:g} * min(time, {FIRST_SPAN:g}))"
    return f"""outdiv and outdrv bench
{context.includes()}
.include {cells}
* abstol and chgtol move the step sequence off a reference edge where the default run stalls
* (timestep too small at 71.3 ns, tt)
.options method=trap abstol=1e-10 chgtol=1e-15
* KLU with pivrel 0.1, as in the loop bench: the time points of Sparse 1.3 in about 20 % less CPU
.options klu pivrel=0.1

* supplies: the output path has its own
vcore  vdd   0 {{vdd}}
vout   vddo  0 {{vdd}}

* tap 0 and tap 12 stand-in, two phases behind the line impedance, with a frequency step
btap0  src0  0 v = {{vdd/2}} + {TAP_SWING} * sin({phase})
btap12 src12 0 v = {{vdd/2}} - {TAP_SWING} * sin({phase})
rtap0  src0  tap0  {SOURCE_OHMS}
rtap12 src12 tap12 {SOURCE_OHMS}
xtb0   tap0  tap12 ck  vdd 0 tapbuf
xtb12  tap12 tap0  ckb vdd 0 tapbuf
cck    ck    0 {CLOCK_LOAD}
cckb   ckb   0 {CLOCK_LOAD}

* reference
vref   srcr  0 pulse(0 {{vdd}} 1.3n {EDGE:g} {EDGE:g} {half - EDGE:g} {1 / F_REF:g})
rref   srcr  refin {SOURCE_OHMS}
xrb    refin fref vdd 0 refbuf
cfref  fref  0 {TREE_LOAD}

* mode and enable through kit buffers
vm1    srcm1 0 {mode1}
vm0    srcm0 0 {mode0}
ven    srcen 0 {enable}
rm1    srcm1 m1in {SOURCE_OHMS}
rm0    srcm0 m0in {SOURCE_OHMS}
ren    srcen enin {SOURCE_OHMS}
xbm1   m1in 0 0 vdd vdd mode1 sky130_fd_sc_hd__buf_2
xbm0   m0in 0 0 vdd vdd mode0 sky130_fd_sc_hd__buf_2
xben   enin 0 0 vdd vdd en    sky130_fd_sc_hd__buf_2

* device under test
xdiv   ck ckb fref mode1 mode0 en divout vddo 0 outdiv
xdrv   divout clkout vddo 0 outdrv
cload  clkout 0 {OUT_LOAD}

.control
set num_threads=1
save v(clkout) i(vout)
tran {TMAX:g} {stop:g} 0 {TMAX:g}
wrdata {context.workdir}/outdiv.dat v(clkout) i(vout)
quit
.endc
.end
"""


# ---------------------------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------------------------

def mean_power(time, current, vdd, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("power window holds too few points")
    return -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd


def cm_copy(suffix, step, vdd):
    """One copy of the divide-by-1 path on ideal tap sines, its tap buffers on their own supply."""
    rise = f"min(max((time - {CM_AT:g}) / {CM_EDGE:g}, 0), 1)"
    shift = f" + {step:g} * {rise}" if step else ""
    phase = f"2 * pi * {F_DCO:g} * time"
    return f"""* copy {suffix}: {'common-mode step of ' + format(step * 1e3, 'g') + ' mV' if step else 'reference run'}
btap0{suffix}  src0{suffix}  0 v = {{vdd/2}} + {TAP_SWING} * sin({phase}){shift}
btap12{suffix} src12{suffix} 0 v = {{vdd/2}} - {TAP_SWING} * sin({phase}){shift}
rtap0{suffix}  src0{suffix}  tap0{suffix}  {SOURCE_OHMS}
rtap12{suffix} src12{suffix} tap12{suffix} {SOURCE_OHMS}
ctap0{suffix}  tap0{suffix}  0 {CM_TAP_LOAD}
ctap12{suffix} tap12{suffix} 0 {CM_TAP_LOAD}
xtb0{suffix}   tap0{suffix}  tap12{suffix} ck{suffix}  vtb{suffix} 0 tapbuf
xtb12{suffix}  tap12{suffix} tap0{suffix}  ckb{suffix} vtb{suffix} 0 tapbuf
cck{suffix}    ck{suffix}    0 {CLOCK_LOAD}
cckb{suffix}   ckb{suffix}   0 {CLOCK_LOAD}
xdiv{suffix}   ck{suffix} ckb{suffix} fref 0 0 vddo divout{suffix} vddo 0 outdiv
xdrv{suffix}   divout{suffix} clkout{suffix} vddo 0 outdrv
cload{suffix}  clkout{suffix} 0 {OUT_LOAD}
vtb{suffix}    vtb{suffix} 0 {{vdd}}
"""


def cm_deck(context):
    half = 0.5 / F_REF
    return f"""outdiv common-mode step bench
{context.includes()}
.options method=trap abstol=1e-10 chgtol=1e-15
.options klu pivrel=0.1

vcore  vdd   0 {{vdd}}
vout   vddo  0 {{vdd}}

* reference, shared by both copies
vref   srcr  0 pulse(0 {{vdd}} 1.3n {EDGE:g} {EDGE:g} {half - EDGE:g} {1 / F_REF:g})
rref   srcr  refin {SOURCE_OHMS}
xrb    refin fref vdd 0 refbuf
cfref  fref  0 {TREE_LOAD}

{cm_copy("a", 0.0, context.vdd)}
{cm_copy("b", CM_STEP, context.vdd)}
.control
set num_threads=1
save v(tap0a) v(tap12a) v(cka) v(ckba) v(clkouta) v(ckb) v(ckbb) v(clkoutb) i(vtba)
tran {CM_TMAX:g} {CM_STOP:g} 0 {CM_TMAX:g}
wrdata {context.workdir}/outdiv_cm.dat v(tap0a) v(tap12a) v(cka) v(ckba) v(clkouta) v(ckb) v(ckbb) v(clkoutb) i(vtba)
quit
.endc
.end
"""


def edge_moves(time, reference, stepped, level, start, end):
    """Largest shift of the rising and falling crossings of a stepped record against its
    reference, over the crossings of the reference inside the window."""
    largest = 0.0
    for rising in (True, False):
        base = measure.crossings(time, reference, level, rising=rising)
        moved = measure.crossings(time, stepped, level, rising=rising)
        inside = base[(base >= start) & (base <= end)]
        if inside.size < 2:
            raise spice.SimulationError("fewer than two edges after the common-mode step")
        for edge in inside:
            nearest = moved[np.argmin(np.abs(moved - edge))]
            if abs(nearest - edge) > 0.25 / F_DCO:
                raise spice.SimulationError(f"edge at {edge * 1e9:.4f} ns has no partner")
            largest = max(largest, abs(nearest - edge))
    return largest


def cm_case(context):
    """Edge shift from a common-mode step on both taps, with the buffers' duty, delay and
    power on the same ideal taps."""
    spice.run(cm_deck(context), context.workdir, "outdiv_cm")
    time, values = spice.read_wrdata(context.workdir / "outdiv_cm.dat")
    if values.shape[1] != 9:
        raise spice.SimulationError("outdiv_cm data holds the wrong columns")
    time, values = measure.unique_times(time, values)
    if time[-1] < 0.999 * CM_STOP:
        raise spice.SimulationError("common-mode transient ended early")
    tap0, tap12, ck, ckb, out = (values[:, column] for column in range(5))
    level = context.vdd / 2
    start, end = CM_AT, CM_AT + CM_SPAN

    moves = {}
    for name, column in (("ck0", 2), ("ck12", 3), ("clk_out", 4)):
        moves[name] = edge_moves(time, values[:, column], values[:, column + 3], level, start, end)
    spice.note("common-mode step of " + f"{CM_STEP * 1e3:g} mV on both taps at {CM_AT * 1e9:g} ns: "
               "largest edge shift over the next "
               f"{CM_SPAN * 1e9:g} ns " + ", ".join(f"{name} {value * 1e12:.3f} ps"
                                                    for name, value in moves.items()))

    # duty and delay before the step, from the reference copy
    before = (CM_POWER_FROM, CM_AT)
    difference = tap0 - tap12
    crossing = measure.crossings(time, difference, 0.0, rising=True)
    crossing = crossing[(crossing >= before[0]) & (crossing <= before[1])]
    ck_rises = measure.crossings(time, ck, level, rising=True)
    delays = [ck_rises[ck_rises > edge][0] - edge for edge in crossing]
    duties = {}
    for name, record in (("ck0", ck), ("ck12", ckb), ("clk_out", out)):
        rises = measure.crossings(time, record, level, rising=True)
        falls = measure.crossings(time, record, level, rising=False)
        _, duty = measure.frequency_and_duty(rises, falls, *before)
        duties[name] = duty * 100
    span = CM_POWER_CYCLES / F_DCO
    power = -mean_level(time, values[:, 8], CM_AT - span, CM_AT) * context.vdd
    spice.note("reference copy before the step: duty " + ", ".join(
        f"{name} {value:.2f} %" for name, value in duties.items())
        + f"; tap crossing to ck0 rising {np.mean(delays) * 1e12:.1f} ps; both tap buffers "
        f"{power * 1e3:.3f} mW")

    spice.figure("cm_shift_ps", max(moves.values()) * 1e12)
    spice.figure("ck0_duty_pct", duties["ck0"])
    spice.figure("ck12_duty_pct", duties["ck12"])
    spice.figure("tap_to_ck_ps", float(np.mean(delays)) * 1e12)
    spice.figure("tapbuf_power_mw", power * 1e3)


def mean_level(time, value, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise spice.SimulationError("window holds too few points")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    cells = spice.kit_cells(["sky130_fd_sc_hd__buf_2"], context.workdir / "kit_cells.spice")
    spice.run(deck(context, cells), context.workdir, "outdiv")
    time, values = spice.read_wrdata(context.workdir / "outdiv.dat")
    if values.shape[1] != 2:
        raise spice.SimulationError("outdiv data holds the wrong columns")

    time, values = measure.unique_times(time, values)
    out, current = values[:, 0], values[:, 1]
    level = context.vdd / 2
    if out.min() < level < out.max():
        rises = measure.crossings(time, out, level, rising=True)
        falls = measure.crossings(time, out, level, rising=False)
    else:
        rises = falls = np.array([])
    dwells, en_fall, stop = schedule()
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError("transient ended early")

    # frequency, duty and period spread in every dwell
    right = {mode: True for mode in MODES}
    duty_error = 0.0
    spread = {mode: 0.0 for mode in MODES}
    measured = {mode: True for mode in MODES}
    power = None
    for start, end, mode, _ in dwells:
        window = WINDOW_BYPASS if mode == 3 else WINDOW
        try:
            frequency, duty = measure.frequency_and_duty(rises, falls, end - window, end)
            dwell_spread = measure.period_spread_between(rises, end - window, end)
            spread[mode] = max(spread[mode], dwell_spread)
        except measure.MeasureError:
            frequency, duty, dwell_spread = None, None, None
            measured[mode] = False
        name, expected = MODES[mode]
        if mode == 0 and power is None:
            power = mean_power(time, current, context.vdd, end - POWER_CYCLES / F_DCO, end)
        if frequency is None:
            spice.note(f"{name} dwell at {start * 1e9:.0f} ns: no whole output period")
            right[mode] = False
            continue
        spice.note(f"{name} dwell at {start * 1e9:.0f} ns: {frequency / 1e6:.2f} MHz, "
                   f"duty {duty * 100:.2f} %, periods "
                   f"{dwell_spread * 1e12:.2f} ps "
                   f"peak to peak")
        if abs(frequency / expected - 1) > 0.01:
            right[mode] = False
        duty_error = max(duty_error, abs(duty - 0.5) * 100)

    # runts while switching
    widths = measure.pulses(rises, falls) if rises.size + falls.size >= 2 else np.empty((0, 2))
    runts, margin = 0, np.inf
    for start, end, mode, previous in dwells[1:]:
        fastest = 1 / max(MODES[mode][1], MODES[previous][1])
        if len(measure.pulses_between(widths, start, end)):
            margin = min(margin, measure.shortest_pulse(widths, start, end) / fastest
                         - measure.RUNT_FRACTION)
        short = measure.runts(widths, start, end, fastest)
        for first, second in short:
            spice.note(f"runt of {(second - first) * 1e12:.0f} ps at {first * 1e9:.3f} ns, "
                       f"{MODES[previous][0]} to {MODES[mode][0]}")
        runts += len(short)

    spice.note(f"shortest pulse while switching: {(margin + measure.RUNT_FRACTION) * 100:.1f} % of "
               f"the faster period, runt limit {measure.RUNT_FRACTION * 100:.0f} %")

    # EN low holds the output low
    late = np.concatenate([rises, falls])
    late = late[late > en_fall + EN_SETTLE]
    if len(late) or out[-1] > level:
        spice.note(f"EN low: {len(late)} output edges after {EN_SETTLE * 1e9:.0f} ns, "
                   f"final level {out[-1]:.2f} V")
    else:
        spice.note("EN low: output held low")

    spice.figure("modes_ok", sum(right.values()))
    spice.figure("duty_err_pct", duty_error)
    spice.figure("runt_pulses", runts)
    spice.figure("en_low_edges", len(late) + (1 if out[-1] > level else 0))
    spice.figure("outdiv_power_mw", power * 1e3)
    # A mode without whole periods in every dwell prints no spread, so its row fails.
    for mode, label in PERIOD_FIGURES.items():
        if measured[mode]:
            spice.figure(f"period_pp_{label}_ps", spread[mode] * 1e12)
        else:
            spice.note(f"{MODES[mode][0]}: a dwell without whole periods, no period spread")

    cm_case(context)
