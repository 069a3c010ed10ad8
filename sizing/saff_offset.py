#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# saff_offset.py   sampler offset, decision time and input load
# ---------------------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from gmid import CORNERS, STARTUP_ECHO, corner_header, simulate  # noqa: E402

WORKDIR = ROOT / "build" / "sizing" / "saff_offset"

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

COMMON = 0.69                   # tap crossing's common mode
SAMPLERS = 96
SPAN = 0.6                      # first bracket of the differential threshold, +-V
LEVELS = 5                      # levels a sampler is given in each search run
ROUNDS = 4                      # search runs; the bracket shrinks by LEVELS + 1 each
HOLD = 2                        # cycles a level is held; the last one is read

PERIOD = 1.25e-9                # three tap periods at 2.4 GHz
SETUP = 0.3e-9                  # input levels change this long before the clock rises
CK_EDGE = 40e-12
CK_HIGH = 0.5e-9                # reference pulse of 0.3 ns high plus its edges through the tree
IN_EDGE = 50e-12
READ_BEFORE = 20e-12            # Q is read this long before the next input change
MAX_STEP = 5e-12

OVERDRIVE = 5e-3                # small input about each sampler's own threshold
LARGE = 0.7                     # one tap high, the other low

TAP_FREQUENCY = 2.4e9
TAP_AMPLITUDE = 0.35            # single-ended, for the input load

Q_LOAD = "2f"


# ---------------------------------------------------------------------------------------------
# Models and cells
# ---------------------------------------------------------------------------------------------

class Setting:
    """Models, seed and cells: signoff's header and netlist, or the kit's files by hand."""

    def __init__(self, corner, seed, cell):
        self.under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
        if self.under_signoff:
            context = spice.Context.from_env()
            self.corner = context.corner
            self.vdd = context.vdd
            self.seed = os.environ.get("SIGNOFF_SEED", "none")
            self.mismatch = "MC_MM_SWITCH=1" in context.header.read_text().replace(" ", "")
            self.lines = [f".include {context.header}", f".include {context.netlist}"]
            self.workdir = context.workdir
        else:
            self.corner = corner
            self.vdd = CORNERS[corner][2]
            self.seed = seed
            self.mismatch = seed > 0
            # The seed option is given ahead of the models, where it takes effect.
            header = corner_header(corner)
            if self.mismatch:
                header = f".option seed={seed}\n" + header.replace(".param MC_MM_SWITCH=0",
                                                                  ".param MC_MM_SWITCH=1")
            self.lines = [header, f".include {cell.resolve()}"]
            self.workdir = None

    def deck(self, title, body, control):
        lines = [title] + self.lines + body
        lines += [".control", STARTUP_ECHO, "set num_threads=1"] + control
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Sampler array on stepped DC inputs
# ---------------------------------------------------------------------------------------------

def clock_pwl(cycles, vdd):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = cycle * PERIOD + SETUP
        points += [f"{rise:.6e} 0", f"{rise + CK_EDGE:.6e} {vdd}",
                   f"{rise + CK_EDGE + CK_HIGH:.6e} {vdd}", f"{rise + 2 * CK_EDGE + CK_HIGH:.6e} 0"]
    return " ".join(points)


def input_pwl(levels, sign):
    """Input held at COMMON + sign * level / 2 through each cycle, moved at its start."""
    values = [COMMON + sign * level / 2 for level in levels]
    points = [f"0 {values[0]:.6f}"]
    for cycle in range(1, len(values)):
        start = cycle * PERIOD
        points += [f"{start:.6e} {values[cycle - 1]:.6f}", f"{start + IN_EDGE:.6e} {values[cycle]:.6f}"]
    return " ".join(points)


def array_run(setting, workdir, name, levels, inner=()):
    """Waveforms of every sampler for levels[sampler, cycle], after a lead-in cycle.

    A sampler starts from a metastable set-reset latch, so a lead-in cycle at the first level
    settles it first."""
    levels = np.hstack([levels[:, :1], levels])
    count, cycles = levels.shape
    vdd = setting.vdd
    body = [f"vsup vdd 0 {vdd}", f"vck ck 0 pwl({clock_pwl(cycles, vdd)})"]
    for sampler in range(count):
        body += [f"vp{sampler} inp{sampler} 0 pwl({input_pwl(levels[sampler], 1)})",
                 f"vn{sampler} inn{sampler} 0 pwl({input_pwl(levels[sampler], -1)})",
                 f"xs{sampler} inp{sampler} inn{sampler} ck q{sampler} qb{sampler} vdd 0 saff",
                 f"cq{sampler} q{sampler} 0 {Q_LOAD}", f"cqb{sampler} qb{sampler} 0 {Q_LOAD}"]
    vectors = "v(ck) " + " ".join(f"v(q{sampler})" for sampler in range(count))
    vectors += "".join(f" v(xs0.{node})" for node in inner)
    vectors += " i(vck)"
    stop = cycles * PERIOD
    control = [f"save {vectors}", f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
               f"wrdata {workdir}/{name}.dat {vectors}"]
    simulate(setting.deck(f"sampler array {name}", body, control), workdir, name)
    time, values = spice.read_wrdata(workdir / f"{name}.dat")
    outputs = values[:, 1:count + 1]
    if inner:
        return time, values[:, 0], outputs, values[:, count + 1:-1], values[:, -1]
    return time, values[:, 0], outputs


def decisions(time, outputs, cycles, vdd):
    reads = np.array([(cycle + 2) * PERIOD - READ_BEFORE for cycle in range(cycles)])
    read = np.array([np.interp(reads, time, outputs[:, sampler])
                     for sampler in range(outputs.shape[1])])
    if np.any((read > 0.2 * vdd) & (read < 0.8 * vdd)):
        sampler, cycle = np.argwhere((read > 0.2 * vdd) & (read < 0.8 * vdd))[0]
        raise spice.SimulationError(f"sampler {sampler} has Q at {read[sampler, cycle]:.3f} V at the "
                                    f"end of cycle {cycle}")
    return (read > vdd / 2).astype(int)


# ---------------------------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------------------------

def search(setting, workdir, count):
    """Differential threshold of each sampler, narrowed LEVELS + 1 times a run."""
    low = np.full(count, -SPAN)
    high = np.full(count, SPAN)
    for round_index in range(ROUNDS):
        width = high - low
        fractions = np.arange(1, LEVELS + 1) / (LEVELS + 1)
        levels = low[:, None] + width[:, None] * fractions[None, :]
        if round_index == 0:
            levels = np.hstack([low[:, None], levels, high[:, None]])
        # The tail node floats while the clock is low and keeps the last input's level, so a
        # decision just after a step of 100 mV or more read a few mV off; each level is held.
        held = np.repeat(levels, HOLD, axis=1)
        time, _, outputs = array_run(setting, workdir, f"search{round_index}", held)
        words = decisions(time, outputs, held.shape[1], setting.vdd)[:, HOLD - 1::HOLD]
        for sampler in range(count):
            word = words[sampler]
            if np.any(np.diff(word) < 0):
                raise spice.SimulationError(f"sampler {sampler} decides out of order in search run "
                                            f"{round_index}: {''.join(map(str, word))}")
            if round_index == 0 and (word[0] != 0 or word[-1] != 1):
                raise spice.SimulationError(f"sampler {sampler} has its threshold beyond "
                                            f"+-{SPAN * 1e3:.0f} mV: {''.join(map(str, word))}")
            ones = np.nonzero(word)[0]
            first = ones[0] if len(ones) else len(word)
            edges = np.concatenate([[low[sampler]], levels[sampler], [high[sampler]]]) \
                if round_index else np.concatenate([levels[sampler], [high[sampler]]])
            if round_index == 0:
                low[sampler], high[sampler] = edges[first - 1], edges[first]
            else:
                low[sampler], high[sampler] = edges[first], edges[first + 1]
    return (low + high) / 2, high - low


# ---------------------------------------------------------------------------------------------
# Decision time
# ---------------------------------------------------------------------------------------------

def crossing_after(time, wave, level, start, stop):
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return None
    k = index[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def decision_times(setting, workdir, offsets):
    """Clock to Q at +-OVERDRIVE about each threshold, then at +-LARGE, and the time that the
    first sampler's latch and input-pair drains take to return to 90 % of VDD."""
    pattern = [(-1, OVERDRIVE), (1, OVERDRIVE), (-1, OVERDRIVE), (-1, LARGE), (1, LARGE), (-1, LARGE)]
    measured = {"small": [1, 2, 3], "large": [5, 6]}
    # the first and fifth cycles set Q to the state that the next cycle must leave
    pattern.insert(0, (1, OVERDRIVE))
    levels = np.array([[offset + sign * size if size == OVERDRIVE else sign * size
                        for sign, size in pattern] for offset in offsets])
    inner = ("op", "on", "dp", "dn")
    time, clock, outputs, nodes, clock_current = array_run(setting, workdir, "decision", levels,
                                                           inner)
    vdd = setting.vdd
    words = decisions(time, outputs, len(pattern), vdd)
    expected = np.array([1 if sign > 0 else 0 for sign, _ in pattern])
    wrong = [sampler for sampler in range(len(offsets)) if np.any(words[sampler] != expected)]
    if wrong:
        raise spice.SimulationError(f"samplers {wrong} do not decide as their thresholds predict: "
                                    + " ".join("".join(map(str, words[s])) for s in wrong[:4]))
    times = {}
    for kind, cycles in measured.items():
        values = []
        for cycle in cycles:
            rise = (cycle + 1) * PERIOD + SETUP
            clock_at = crossing_after(time, clock, vdd / 2, rise - 1e-12, rise + CK_EDGE + 1e-12)
            for sampler in range(len(offsets)):
                at = crossing_after(time, outputs[:, sampler], vdd / 2, rise, (cycle + 2) * PERIOD)
                if at is None:
                    raise spice.SimulationError(f"sampler {sampler} does not switch Q in cycle {cycle}")
                values.append(at - clock_at)
        times[kind] = np.array(values)

    recovery = []
    for cycle in measured["small"] + measured["large"]:
        fall = (cycle + 1) * PERIOD + SETUP + CK_EDGE + CK_HIGH
        clock_at = crossing_after(time, clock, vdd / 2, fall - 1e-12, fall + CK_EDGE + 1e-12)
        for index, node in enumerate(inner):
            if np.interp(clock_at, time, nodes[:, index]) >= 0.9 * vdd:
                continue
            at = crossing_after(time, nodes[:, index], 0.9 * vdd, clock_at, (cycle + 2) * PERIOD)
            if at is None:
                raise spice.SimulationError(f"{node} of sampler 0 not precharged in cycle {cycle}")
            recovery.append(at - clock_at)
    times["precharge"] = np.array(recovery)

    # clock load: charge drawn from the clock source over a rising edge, over its swing
    charges = []
    for cycle in measured["small"] + measured["large"]:
        rise = (cycle + 1) * PERIOD + SETUP
        window = (time >= rise) & (time <= rise + CK_HIGH / 2)
        charges.append(-np.trapezoid(clock_current[window], time[window]))
    times["clock_load"] = np.array(charges) / vdd / len(offsets)
    return times


# ---------------------------------------------------------------------------------------------
# Input load
# ---------------------------------------------------------------------------------------------

def input_load(setting, workdir):
    """Capacitance of INP at the tap frequency: one sampler on antiphase taps with its clock
    running, and small-signal with the clock low (the clock source's value at time 0)."""
    vdd = setting.vdd
    cycles = 5
    omega = 2 * np.pi * TAP_FREQUENCY
    body = [f"vsup vdd 0 {vdd}", f"vck ck 0 pwl({clock_pwl(cycles, vdd)})",
            f"vp inp 0 dc {COMMON} ac 1 sin({COMMON} {TAP_AMPLITUDE} {TAP_FREQUENCY:.4g})",
            f"vn inn 0 dc {COMMON} sin({COMMON} {TAP_AMPLITUDE} {TAP_FREQUENCY:.4g} 0 0 180)",
            "xs inp inn ck q qb vdd 0 saff", f"cq q 0 {Q_LOAD}", f"cqb qb 0 {Q_LOAD}"]
    stop = cycles * PERIOD
    control = ["save v(inp) i(vp)", f"tran 0.5p {stop:.6e} 0 1p",
               f"wrdata {workdir}/load_tran.dat v(inp) i(vp)", "destroy all",
               "save i(vp)",
               f"ac lin 1 {TAP_FREQUENCY:.4g} {TAP_FREQUENCY:.4g}",
               "let load_ac = imag(-i(vp)) / (2 * pi * frequency)", "print load_ac"]
    log = simulate(setting.deck("sampler input load", body, control), workdir, "load")
    time, values = spice.read_wrdata(workdir / "load_tran.dat")
    # whole tap periods over the last four clock cycles
    start = PERIOD
    span = round((stop - start) * TAP_FREQUENCY) / TAP_FREQUENCY
    grid = np.linspace(start, start + span, 4000, endpoint=False)
    voltage = np.interp(grid, time, values[:, 0]) - COMMON
    current = -np.interp(grid, time, values[:, 1])
    phasor = np.exp(-1j * omega * grid)
    admittance = np.mean(current * phasor) / np.mean(voltage * phasor)
    match = re.search(r"load_ac\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise spice.SimulationError("small-signal input load not printed")
    return admittance.imag / omega, float(match.group(1))


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="sampler offset, decision time and input load")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS),
                        help="by hand only; under signoff its corner")
    parser.add_argument("--seed", type=int, default=1,
                        help="by hand only: mismatch seed, 0 for none; under signoff its sample")
    parser.add_argument("--cell", type=Path, default=ROOT / "analog" / "saff.spice",
                        help="by hand only: the sampler's netlist")
    parser.add_argument("--samplers", type=int, default=SAMPLERS)
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    args = parser.parse_args(argv)
    setting = Setting(args.corner, args.seed, args.cell)
    workdir = (setting.workdir or args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    offsets, brackets = search(setting, workdir, args.samplers)
    times = decision_times(setting, workdir, offsets)
    load_running, load_low = input_load(setting, workdir)

    with open(workdir / "offsets.csv", "w") as record:
        record.write("sampler,offset_mv,bracket_mv\n")
        for sampler, (offset, bracket) in enumerate(zip(offsets, brackets)):
            record.write(f"{sampler},{offset * 1e3:.3f},{bracket * 1e3:.3f}\n")

    print(f"sampler offsets at {setting.corner}, seed {setting.seed}, mismatch "
          f"{'on' if setting.mismatch else 'off'}, common mode {COMMON} V, {args.samplers} samplers:")
    for first in range(0, args.samplers, 12):
        print("  " + " ".join(f"{offset * 1e3:+7.1f}" for offset in offsets[first:first + 12]))
    print(f"  threshold brackets {brackets.max() * 1e3:.2f} mV wide")
    spice.figure("offset_max_mv", np.abs(offsets).max() * 1e3)
    spice.figure("offset_rms_mv", np.sqrt(np.mean(offsets ** 2)) * 1e3)
    spice.figure("offset_mean_mv", np.mean(offsets) * 1e3)
    spice.figure("decision_small_max_ps", times["small"].max() * 1e12)
    spice.figure("decision_small_median_ps", np.median(times["small"]) * 1e12)
    spice.figure("decision_large_max_ps", times["large"].max() * 1e12)
    spice.figure("precharge_max_ps", times["precharge"].max() * 1e12)
    spice.figure("clock_load_ff", times["clock_load"].mean() * 1e15)
    spice.figure("input_load_ff", load_running * 1e15)
    spice.figure("input_load_ck_low_ff", load_low * 1e15)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  cpu minutes {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
