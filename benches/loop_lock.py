# ---------------------------------------------------------------------------------------------
# loop_lock.py   ten reference cycles on transistors started in lock
# ---------------------------------------------------------------------------------------------

import bisect
import time
from pathlib import Path

import numpy as np

from loop_deck import (DIVIDE, F_NOM, F_REF, LOCK_CYCLES, LOCK_OFFSET, LOCK_TARGET, REF_EDGE,
                       START, STEP_FREQUENCY, STEPS, WATCHED, LoopError, Run,
                       loop_deck, output_commands, session_settings)
from loop_figures import in_lock_figures, wrap_steps
from loop_replay import level_at, write_replay
from loop_waves import logic_samples, read_vcd, read_waves
from model import measure
from session import Session
import spice

HIGH = 1 / F_REF / 2           # reference pulse width
CUT_LEAD = 0.5e-9              # replay ends this long before the loop's first reference edge
AIM_LEAD = 0.3e-9              # halt before the first edge's earliest place, to aim it
SECOND_LEAD = 1.5e-9           # halt before the second edge's nominal place, to aim it
MARGIN = 50e-12                # an edge is set at least this far ahead of the simulated time
FIT = 8                        # crossings in the line that is extended to aim an edge
TAIL = 1e-9                    # run on after the last reference edge
# The ring's frequency at the lock codes is taken from the second to the fifth sampling: the
# first reference cycle after the quiet start runs about 30 ppm fast at tt (the samplers' first
# kick), and the first code change lands only after the fifth.
FREQUENCY_SAMPLES = (1, 4)


# ---------------------------------------------------------------------------------------------
# The logic's start
# ---------------------------------------------------------------------------------------------

def replay_cut(recorded, edges):
    """End of the replay in a recorded start: CUT_LEAD before the reference edge of the loop's
    first sample, where the logic clock edge of the edge before has been taken and the
    reference is low."""
    if len(edges) < 2:
        raise LoopError("the recorded start has fewer than two reference edges")
    cut = edges[-1] - CUT_LEAD
    times, values = recorded["i_0"]
    rising = times[1:][(values[1:] == 1) & (values[:-1] != 1)]
    taken = rising[rising < cut]
    if taken.size == 0 or taken[-1] <= edges[-2]:
        raise LoopError(f"no logic clock edge of reference edge {len(edges) - 2} before "
                        f"{cut * 1e9:.3f} ns in the recorded start")
    if level_at(recorded["i_2"], cut) != 0:
        raise LoopError(f"the recorded reference is not low at {cut * 1e9:.3f} ns")
    return cut


OUTPUTS = [f"d_c{b}" for b in range(5)] + [f"d_{name}" for name in WATCHED]


def check_replayed(recorded, cut, replayed, instant):
    """The logic's outputs at instant of the run in lock equal those of the recorded start at
    its cut: codes, fine code, state, lock, the register read back and the static pins."""
    differ = [name for name in OUTPUTS
              if level_at(recorded[name], cut) != level_at(replayed[name], instant)]
    if differ:
        raise LoopError("after the replay the logic shows other outputs than the recorded "
                        "start: " + " ".join(differ))


# ---------------------------------------------------------------------------------------------
# Aiming
# ---------------------------------------------------------------------------------------------

def crossing_line(crossings):
    """Time of cycle index n, crossing k being cycle k, as a line through the last FIT
    crossings: returns (period, time of cycle 0)."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < FIT:
        raise LoopError(f"{crossings.size} ring crossings, too few to aim an edge")
    index = np.arange(crossings.size - FIT, crossings.size)
    period, origin = np.polyfit(index, crossings[-FIT:], 1)
    if not 0.5 / F_NOM < period < 2 / F_NOM:
        raise LoopError(f"ring period {period * 1e12:.1f} ps while aiming an edge")
    return period, origin


def aim_first(crossings, earliest, wanted):
    """First sampling instant at or after earliest where the ring's phase is wanted steps past
    a tap-0 crossing."""
    period, origin = crossing_line(crossings)
    fraction = (wanted % STEPS) / STEPS
    cycle = np.ceil((earliest - origin) / period - fraction)
    return origin + (cycle + fraction) * period


def aim_second(crossings, first, offset):
    """Sampling instant one reference period of DIVIDE cycles after first, offset steps past
    the lock point, on the ring's unwrapped phase.

    The phase at first is taken from the crossings around it, and its own distance from the
    lock point is removed, so the second sample lands at the lock point plus offset however
    the first was placed."""
    crossings = np.asarray(crossings, dtype=float)
    if not crossings[0] < first < crossings[-1]:
        raise LoopError("the first sampling instant lies outside the ring's crossings")
    phase = STEPS * float(np.interp(first, crossings, np.arange(crossings.size, dtype=float)))
    wanted = phase - float(wrap_steps(phase - LOCK_TARGET, STEPS)) + STEPS * DIVIDE + offset
    period, origin = crossing_line(crossings)
    return origin + period * wanted / STEPS


# ---------------------------------------------------------------------------------------------
# Run in the shared library
# ---------------------------------------------------------------------------------------------

class LockRun:
    """The whole transistor deck in ngspice's shared library, halted to aim reference edges."""

    def __init__(self, context, workdir, cells, run, initial):
        self.vdd = context.vdd
        self.edges = []
        self.started = False
        self.session = Session(workdir, run.name, self.source)
        self.session.load(loop_deck(context, run, cells, initial))
        for setting in session_settings(run):
            self.session.command(setting)

    def advance(self, until):
        self.session.run_until(until, self.started)
        self.started = True

    def now(self):
        return self.session.now()

    def crossings(self):
        time_points = self.session.vector("time")
        difference = self.session.vector("xpll.tap0") - self.session.vector("xpll.tap12")
        return measure.crossings(time_points, difference, 0.0)

    def samplings(self):
        try:
            return measure.crossings(self.session.vector("time"),
                                     self.session.vector("xpll.fl0"), self.vdd / 2)
        except measure.MeasureError:
            return np.empty(0)

    def set_edges(self, edges):
        for edge in edges:
            if edge < self.now() + MARGIN or (self.edges and
                                               edge < self.edges[-1] + HIGH + 2 * REF_EDGE):
                raise LoopError(f"reference edge at {edge * 1e9:.4f} ns set too late or too "
                                f"close to the one before")
            self.edges.append(edge)
            for corner in (edge, edge + REF_EDGE, edge + HIGH, edge + HIGH + REF_EDGE):
                self.session.breakpoint(corner)

    def source(self, now):
        """Reference: REF_EDGE ramps, HIGH pulses from each edge set, low before the first."""
        index = bisect.bisect_right(self.edges, now) - 1
        if index < 0:
            return 0.0
        into = now - self.edges[index]
        if into < REF_EDGE:
            return self.vdd * into / REF_EDGE
        if into < HIGH:
            return self.vdd
        if into < HIGH + REF_EDGE:
            return self.vdd * (1 - (into - HIGH) / REF_EDGE)
        return 0.0

    def finish(self, run, folder):
        for command in output_commands(run, folder) + ["rusage all"]:
            self.session.command(command)
        self.session.command("remcirc")
        self.session.command("destroy all")


def in_lock(context, workdir, cells, probe, coarse, fine, kf, norm, started, initial,
            max_step=STEP_FREQUENCY):
    """Ten reference cycles of the whole transistor deck started in lock, with a phase step of
    LOCK_OFFSET at the loop's second sample, and one more cycle for the output.

    The logic starts where the restore of the settling level left it, lock codes, norm and the
    window that it calibrated in the settling run written through the register port: it
    replays that run's recorded inputs up to the cut in the deck's first picosecond, and from
    then on nothing of it is touched. The ring runs at the lock codes from the start. The
    first reference edge puts the loop's first sample half a step past the lock point and the
    second LOCK_OFFSET steps past it, each aimed from the ring's own crossings as the
    transient runs."""
    workdir = Path(workdir)
    recorded = read_vcd(workdir / f"{started.name}_logic.vcd")
    cut = replay_cut(recorded, started.edges)
    replay = workdir / "lock_replay.txt"
    words = write_replay(replay, recorded, [f"i_{k}" for k in range(57)], cut)
    delay = float(probe.waves.sampling[0] - START)
    run = Run(name="lock", level="transistor", coarse=coarse, fine=fine,
              stop=START + (LOCK_CYCLES + 4) / F_REF, supply_waves=True,
              nodeset=probe.run.nodeset, max_step=max_step, replay=replay, external=True)
    cpu = time.thread_time()

    lock = LockRun(context, workdir, cells, run, initial)
    lock.advance(START - AIM_LEAD)
    first = aim_first(lock.crossings(), START + delay, LOCK_TARGET + 0.5)
    lock.set_edges([first - delay])
    lock.advance(lock.edges[0] + 1 / F_REF - SECOND_LEAD)
    sampled = lock.samplings()
    sampled = sampled[sampled > lock.edges[0]]
    if sampled.size == 0:
        raise LoopError("lock: no sampling edge after the first reference edge")
    own_delay = float(sampled[0] - lock.edges[0])
    second = aim_second(lock.crossings(), float(sampled[0]), LOCK_OFFSET) - own_delay
    if abs(second - lock.edges[0] - 1 / F_REF) > 1 / F_NOM:
        raise LoopError(f"lock: second edge aimed {(second - lock.edges[0]) * 1e9:.4f} ns after "
                        f"the first")
    lock.set_edges([second + k / F_REF for k in range(LOCK_CYCLES + 2)])
    lock.advance(lock.edges[-1] + TAIL)
    lock.finish(run, workdir)
    minutes = (time.thread_time() - cpu) / 60
    spice.note(f"run lock: transistor, {lock.edges[-1] * 1e9 + TAIL * 1e9:.1f} ns at "
               f"{max_step * 1e12:.2f} ps in the shared library, {words} replayed input words "
               f"up to {cut * 1e9:.2f} ns of {started.name}, first edge at "
               f"{lock.edges[0] * 1e9:.4f} ns, {minutes:.2f} CPU minutes")

    replayed = read_vcd(workdir / "lock_logic.vcd")
    check_replayed(recorded, cut, replayed, lock.edges[0])
    waves = read_waves(workdir, "lock", context.vdd)
    samplings = waves.sampling[waves.sampling > lock.edges[0]]
    span = [samplings[index] for index in FREQUENCY_SAMPLES]
    logic = logic_samples(replayed)
    if np.any(logic["fine"][logic["ckr"] < span[1]] != fine):
        raise LoopError("lock: the fine code moved before the ring's frequency was taken")
    f_start = float(measure.cycle_frequency(span, waves.oscillator)[0])
    figures, details = in_lock_figures(workdir, "lock", context.vdd, started.window & 31, kf,
                                       norm, fine, f_start)
    details["f_start"] = f_start
    return figures, details, minutes
