# ---------------------------------------------------------------------------------------------
# bench_loop.py   closed loop in ngspice with the logic under d_cosim
# ---------------------------------------------------------------------------------------------

import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from loop_deck import (ANALOG, CODES, COMPARE_CYCLES, F_NOM, LEVELS, LOCK_OFFSET,  # noqa: E402
                       STEP_FREQUENCY, STEP_JITTER, SUPPLIES, LoopError,
                       compile_logic, ring_start, transistor_count)
from loop_figures import settled_figures  # noqa: E402
from loop_lock import in_lock  # noqa: E402
from loop_runs import (compare, probe, restored_start, settle, settle_shift,  # noqa: E402
                       settling_level, tune)


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

MODES = ("ci", "lock_200", "settle_transistor", "loop_transistor")


def run(context, mode="ci"):
    """The loop bench.

    ci: tuning, probe, settling run and model comparison, then ten cycles on transistors at
    50 steps a DCO cycle. lock_200: the ten cycles (and their probe) at 200 steps a DCO cycle.
    settle_transistor: the settling run with transistor samplers, tree, tap buffers and
    retimers. loop_transistor: the settling run on the whole transistor deck."""
    if mode not in MODES:
        raise LoopError(f"unknown mode {mode}")
    workdir = Path(context.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = spice.kit_cells(["sky130_fd_sc_hd__buf_2"], workdir / "kit_cells.spice")
    initial = ring_start(context.vdd)
    start_minutes = spice.cpu_minutes()
    wall_start = time.monotonic()

    texts = [Path(context.netlist).read_text(), Path(cells).read_text()]
    texts += [(ANALOG / level).read_text() for level in LEVELS]
    transistors = transistor_count(texts, "pll_analog")
    logic_buffers = 65 * transistor_count(texts, "sky130_fd_sc_hd__buf_2")
    spice.note(f"deck: {transistors} transistors in the analog level and {logic_buffers} in "
               "the kit buffers of the code pins")

    # (a) tuning run on the ring level, probe run on the whole transistor deck
    tuning = tune(context, workdir, cells, initial)
    spice.note(f"tuning (ring level): preset coarse {tuning.coarse} fine {tuning.fine}, "
               f"{tuning.kc / 1e6:.2f} MHz a coarse LSB, {tuning.kf / 1e3:.1f} kHz a fine LSB, "
               f"norm {tuning.norm}, {tuning.minutes:.2f} CPU minutes")
    compile_logic(workdir)
    steps = STEP_JITTER if mode == "lock_200" else STEP_FREQUENCY
    found = probe(context, workdir, cells, tuning.coarse, tuning.fine, initial, tuning.nodeset,
                  steps)
    delays = ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in found.behaviour.items())
    spice.note(f"probe at the preset ({1 / F_NOM / steps:.0f} steps a DCO cycle): "
               f"{found.frequency / 1e9:.5f} GHz "
               f"({(found.frequency / F_NOM - 1) * 1e6:+.0f} ppm), cnt12 retimer clock "
               f"{found.rotation} steps after tap 0, {delays}, tap 0 at "
               f"{found.tap['tap_mid']:.3f} V +- {found.tap['swing']:.3f} V, "
               f"{found.minutes:.2f} CPU minutes")

    # (b) settling run from the fine code that the probe puts at 2.4 GHz, with the logic's own
    # window step
    start_fine = int(np.clip(np.round(tuning.fine + (found.frequency - F_NOM) / tuning.kf), 0,
                             CODES - 1))
    behaviour = settling_level(tuning, found)
    placing = settle_shift(context, workdir, cells, tuning.coarse, start_fine, tuning.norm,
                           behaviour)
    if mode == "settle_transistor":
        hybrid_settle(context, workdir, cells, tuning, found, start_fine, placing,
                      start_minutes)
        return
    if mode == "loop_transistor":
        transistor_settle(context, workdir, cells, tuning, found, start_fine, placing, initial,
                          start_minutes)
        return
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm, behaviour,
                     placing)
    spice.note(f"settling run: behavioural oscillator and counters, tree, tap buffers, samplers "
               f"and retimers as delays fitted by the probe run, samplers deciding at the ideal "
               f"tap crossings; from codes {tuning.coarse}/{start_fine} and norm {tuning.norm} "
               f"written to the registers, window step by the logic (WINDOW read back "
               f"{settled.window}), first loop sample {settled.initial_steps:+.2f} steps from "
               f"the lock point, lock in {settled.lock_us:.3f} us, settled at "
               f"{settled.offset_steps:+.2f}, codes {settled.coarse}/{settled.fine}, "
               f"{settled.minutes:.2f} CPU minutes")
    if settled.window & 128:
        raise LoopError("the logic calibrated a mirrored decode on a forward ring")

    # (c) start with restored windows on the settling level, then the ten cycles on transistors
    # started in lock beside the model comparison, which they do not wait for. Each run has
    # files of its own name and its own single-threaded ngspice, so two at a time give exactly
    # the figures of a serial run.
    started = restored_start(context, workdir, cells, settled.coarse, settled.fine, tuning.norm,
                             settled.window, behaviour)
    spice.note(f"start with restored windows: loop's first sample on reference edge "
               f"{len(started.edges) - 1}, preset codes at the bank from "
               f"{started.landing * 1e9:.2f} ns (coarse code from "
               f"{started.coarse_landing * 1e9:.2f} ns), {started.minutes:.2f} CPU minutes")
    before_lock = spice.cpu_minutes() - start_minutes
    spice.note(f"CPU minutes before the ten cycles on transistors: {before_lock:.2f}, "
               f"{(time.monotonic() - wall_start) / 60:.1f} minutes of wall time")
    with ThreadPoolExecutor(max_workers=1) as beside:
        comparison = None
        if mode == "ci":
            comparison = beside.submit(compare, context, workdir, cells, settled.coarse,
                                       settled.fine, tuning.norm, behaviour, tuning.kf, started)
        figures, details, lock_minutes = in_lock(context, workdir, cells, found, settled.coarse,
                                                 settled.fine, tuning.kf, tuning.norm, started,
                                                 initial, steps)
        spice.note(f"run in lock ({1 / F_NOM / steps:.0f} steps a DCO cycle): codes "
                   f"{settled.coarse}/{settled.fine}, window {settled.window} restored, ring at "
                   f"{details['f_start'] / 1e9:.5f} GHz from its second to fifth sampling, sample "
                   f"after the step {details['offset']:+.2f} steps from the lock point, reduced "
                   f"by {details['reduction']:.2f} against {details['expected']:.2f} expected, "
                   f"deviation from the model {details['phase_dev_pct']:.1f} %, "
                   f"largest output period deviation after a sampling instant "
                   f"{figures['fl0_period_dev_ps']:.2f} ps, {details['kick_delay_ns']:.2f} ns "
                   f"after it, {lock_minutes:.2f} CPU minutes")
        beside_minutes = 0.0
        steps_compared = None
        if comparison is not None:
            steps_compared, beside_minutes = comparison.result()
            for name, result in steps_compared.items():
                spice.note(f"{name} run (settling level, {COMPARE_CYCLES} cycles from codes "
                           f"{settled.coarse}/{settled.fine} and the restored window): deviation "
                           f"from the model {result.deviation_pct:.1f} % of its peak of "
                           f"{result.peak_steps:.2f} steps")
            spice.note(f"model comparison runs, beside the run in lock: {beside_minutes:.2f} "
                       f"CPU minutes")

    spice.figure("lock_us", settled.lock_us)
    spice.figure("lock_coarse", settled.coarse)
    spice.figure("lock_fine", settled.fine)
    spice.figure("window", settled.window)
    spice.figure("fine_step_khz", tuning.kf / 1e3)
    spice.figure("coarse_step_mhz", tuning.kc / 1e6)
    spice.figure("preset_error_ppm", (found.frequency / F_NOM - 1) * 1e6)
    for name in ("count_errors", "correction_sign", "det_jitter_pp_ps", "ring_period_pp_ps",
                 "fl0_period_dev_ps", "power_mw"):
        spice.figure(name, figures[name])
    for _, name in SUPPLIES:
        spice.figure(name, figures[name])
    spice.figure("setup_cpu_minutes", before_lock)
    spice.figure("beside_cpu_minutes", beside_minutes)
    spice.figure("lock_cpu_minutes", lock_minutes)
    if steps_compared is not None:
        spice.figure("phase_step_dev_pct", max(steps_compared["phase_step"].deviation_pct,
                                               figures["lock_phase_dev_pct"]))
        spice.figure("freq_step_dev_pct", steps_compared["freq_step"].deviation_pct)
        spice.note("phase_step_dev_pct is the larger of the phase step run on the settling "
                   "level and the ten cycles on transistors, each against the model from the "
                   "same start; freq_step_dev_pct from the frequency step run on the settling "
                   "level; the model takes kf and norm from the tuning run on the ring level")
    spice.note(f"lock_us, lock_coarse, lock_fine and window from the settling run on the "
               f"behavioural level, in which the logic calibrated its own count windows; "
               f"count_errors, correction_sign, det_jitter_pp_ps, ring_period_pp_ps (tap 0 "
               f"against tap 12, the same cycles), fl0_period_dev_ps (clk_out periods ending "
               f"within 2 ns after each fl0 edge, against the median; printed, no row) "
               f"({1 / F_NOM / steps:.0f} steps "
               f"a DCO cycle), power_mw and the block currents from ten reference cycles of the "
               f"whole transistor deck started in lock with a {LOCK_OFFSET:g}-step phase step, "
               f"the logic starting where the restore of its codes, norm and that window through "
               f"the register port left it on the behavioural level (start_probe, replayed in "
               f"the deck's first picosecond) and the ring at those codes from the start; the "
               f"steps from the tuning run on the ring and TDC level")


def hybrid_settle(context, workdir, cells, tuning, found, start_fine, placing, start_minutes):
    """Settling run with transistor samplers, tree, tap buffers and retimers around the
    behavioural oscillator and counters, its reference placed by the behavioural level."""
    behaviour = settling_level(tuning, found, "hybrid")
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm,
                     behaviour, placing, level="hybrid", max_step=STEP_FREQUENCY,
                     name="settle_hybrid")
    spice.note(f"settling run: behavioural oscillator and counters, transistor samplers, tree, "
               f"tap buffers and retimers; from codes {tuning.coarse}/{start_fine}, window step "
               f"by the logic (WINDOW read back {settled.window}), first loop sample "
               f"{settled.initial_steps:+.2f} steps from the lock point, lock in "
               f"{settled.lock_us:.3f} us, settled at {settled.offset_steps:+.2f}, codes "
               f"{settled.coarse}/{settled.fine}, {settled.minutes:.2f} CPU minutes")
    settled_figures(settled, start_minutes)


def transistor_settle(context, workdir, cells, tuning, found, start_fine, placing, initial,
                      start_minutes):
    """Settling run on the whole transistor deck from preset codes and half a DCO period, its
    reference placed by the behavioural level."""
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm, {},
                     placing, level="transistor", max_step=STEP_FREQUENCY, initial=initial,
                     nodeset_file=tuning.nodeset, name="settle_transistor")
    spice.note(f"settling run on the whole transistor deck: from codes "
               f"{tuning.coarse}/{start_fine}, window step by the logic (WINDOW read back "
               f"{settled.window}), first loop sample {settled.initial_steps:+.2f} steps from "
               f"the lock point, lock in {settled.lock_us:.3f} us, settled at "
               f"{settled.offset_steps:+.2f}, codes {settled.coarse}/{settled.fine}, "
               f"{settled.minutes:.2f} CPU minutes")
    settled_figures(settled, start_minutes)


# ---------------------------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------------------------

def main(argv):
    """Entry of the make targets: one mode of the bench under signoff sim."""
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: bench_loop.py " + "|".join(MODES), file=sys.stderr)
        return 2
    try:
        with spice.MemoryWatch() as memory:
            run(spice.Context.from_env(), argv[1])
    except Exception:
        traceback.print_exc()
        return 1
    spice.figure("cpu_minutes", spice.cpu_minutes())
    spice.figure("peak_memory_gb", memory.gigabytes())
    spice.figure("largest_process_gb", spice.largest_process_gb())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
