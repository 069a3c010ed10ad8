# ---------------------------------------------------------------------------------------------
# loop_figures.py   figures of the settling, comparison and in-lock runs
# ---------------------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

import spice
from loop_deck import (DIVIDE, F_NOM, F_REF, LOCK_CYCLES, LOCK_TARGET, SETTLE_CYCLES, STEPS,
                       SUPPLIES, LoopError)
from loop_waves import (check_ties, logic_samples, loop_start, nearest_target, phase_steps,
                        read_vcd, read_waves, sample_index)
from model import loop as model_loop
from model import measure


# ---------------------------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------------------------

def settle_figures(workdir, name, vdd, cycles=SETTLE_CYCLES, facts=None):
    """Lock time from the loop's first sample, lock codes, the window the logic calibrated
    (read back through the register port) and the phase record of a settling run."""
    waves = read_waves(workdir, name, vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{name}_logic.vcd"))
    check_ties(logic)
    start = sample_index(waves.sampling, logic, loop_start(logic))
    sampling = waves.sampling[start:]
    if sampling.size < cycles + 1:
        raise LoopError(f"{name}: {sampling.size} sampling edges in the loop, not {cycles + 1}")
    frequency = measure.cycle_frequency(sampling, waves.oscillator)
    phase = phase_steps(waves)[start:]
    target = nearest_target(phase[-16:], (facts or {}).get("lock_point", LOCK_TARGET))
    lock = measure.lock_time(sampling, frequency, phase, f_target=F_NOM, phase_target=target)
    held = logic["ckr"] > lock
    if not np.any(held):
        raise LoopError(f"{name}: no logic sample inside the lock window")
    window = int(logic["rdata"][-1])
    if window < 0:
        raise LoopError(f"{name}: the window read back holds unknown bits")
    record = dict(facts or {})
    record.update({"sampling": sampling.tolist(), "frequency": frequency.tolist(),
                   "phase": phase.tolist(), "target": float(target), "lock": lock,
                   "ckr": logic["ckr"].tolist(), "fine": logic["fine"].tolist(),
                   "coarse": logic["coarse"].tolist(), "window": window})
    (Path(workdir) / f"{name}.json").write_text(json.dumps(record))
    return {"lock_us": (lock - sampling[0]) * 1e6,
            "coarse": int(logic["coarse"][held][-1]),
            "fine": int(np.round(np.median(logic["fine"][held]))),
            "initial_steps": float(phase[0] - target),
            "offset_steps": float(np.mean(phase[-16:]) - target),
            "window": window}


def settled_figures(settled, start_minutes):
    """Figures of a settling run of the make targets."""
    spice.figure("lock_us", settled.lock_us)
    spice.figure("lock_coarse", settled.coarse)
    spice.figure("lock_fine", settled.fine)
    spice.figure("window", settled.window)
    spice.figure("settle_cpu_minutes", settled.minutes)
    spice.figure("bench_cpu_minutes", spice.cpu_minutes() - start_minutes)


# ---------------------------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------------------------

def held_codes(logic, sampling, cycles, start_code):
    """Fine code held after each of cycles + 1 samplings, the samples that the filter let pass
    before its first update (it idles until its reference is set) and the logic clock's place
    in the cycle, where the code lands."""
    owner = np.searchsorted(sampling, logic["ckr"]) - 1
    codes = np.full(cycles + 1, float(start_code))
    for k in range(cycles + 1):
        held = logic["fine"][(owner == k) & (logic["fine"] >= 0)]
        codes[k] = held[-1] if held.size else (codes[k - 1] if k else start_code)
    # The first code change shows the result of a sample LATENCY cycles older, so the model's
    # filter starts that many samples before it.
    changed = np.nonzero(codes != start_code)[0]
    idle = max(int(changed[0]) - model_loop.LATENCY, 0) if changed.size else cycles
    inside = (owner >= 0) & (owner < cycles)
    if not np.any(inside):
        raise LoopError("no logic clock edge inside the run")
    delay = logic["ckr"][inside] - sampling[owner[inside]]
    sync = float(np.clip(np.mean(delay) * F_REF, 0.0, 0.99))
    return codes, idle, sync


def model_response(kf, norm, f_start, code, error0, cycles, idle, sync, step=0.0):
    """Phase error of the model in the track gear from error0 at code, whose frequency is
    f_start, with the reference stepped up by step (relative) from the first edge."""
    curve = model_loop.linear_curve(kf, f_centre=f_start, code_centre=code) / (1 + step)
    record = model_loop.simulate(curve, cycles, norm=norm, shift=0, phase_error=error0,
                                 target=0, code=int(code), idle=idle, sync=sync)
    return record.phase_error


def deviation_pct(measured, modelled):
    """Largest difference of two phase-error records as a percentage of the model's peak."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise LoopError("phase records of unequal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise LoopError("phase record holds NaN")
    peak = np.max(np.abs(modelled))
    if not peak > 0:
        raise LoopError("the model's response has no phase error")
    return float(100 * np.max(np.abs(measured - modelled)) / peak)


def check_whole_cycles(waves, first, cycles):
    """The unwrapped phase record drops whole DCO cycles, while the logic's reference moves by
    DIVIDE cycles a reference period, so a period that holds a cycle more or less is a 24-step
    phase step to the logic that the record does not show. A run whose ring phase, counted in
    crossings, leaves the record by half a cycle or more from sample first on fails."""
    sampling = waves.sampling[first:first + cycles + 1]
    crossings = waves.oscillator
    last = np.searchsorted(crossings, sampling) - 1
    if np.any(last < 0) or np.any(last + 1 >= crossings.size):
        raise LoopError("sampling instants outside the ring's crossings")
    counted = STEPS * (last + (sampling - crossings[last])
                       / (crossings[last + 1] - crossings[last]))
    counted -= STEPS * DIVIDE * np.arange(sampling.size)
    recorded = phase_steps(waves)[first:first + cycles + 1]
    apart = (counted - counted[0]) - (recorded - recorded[0])
    slipped = np.nonzero(np.abs(apart) >= STEPS / 2)[0]
    if slipped.size:
        index = int(slipped[0])
        raise LoopError(f"the ring ran {apart[index] / STEPS:+.0f} DCO cycles against the "
                        f"logic's reference over the {index} reference periods from sampling "
                        f"edge {first}")


# ---------------------------------------------------------------------------------------------
# Run started in lock
# ---------------------------------------------------------------------------------------------

# The logic trusts cnt0 for fractions SEL_LOW..SEL_HIGH (pll_core's parameters)
SEL_LOW, SEL_HIGH = 6, 18


def logic_phase(fraction, cnt0, cnt12, offset=None):
    """24*count + fraction as the logic forms it, cnt12 standing in outside the cnt0 window.

    Both counters count the same ring, so their offset is one number for the whole record; it is
    taken from the record's first sample that teaches it, wherever that sample lies, so that a
    record that starts outside the cnt0 window can still be checked. An offset given is used
    where no sample teaches one."""
    for frac, zero, twelve in zip(fraction, cnt0, cnt12):
        if SEL_LOW <= frac <= SEL_HIGH and (frac <= 8 or frac >= 16):
            offset = (zero - twelve - (1 if frac < 12 else 0)) % 256
            break
    phases = []
    for frac, zero, twelve in zip(fraction, cnt0, cnt12):
        if SEL_LOW <= frac <= SEL_HIGH:
            count = zero
        elif offset is None:
            raise LoopError("cnt12 needed and no sample of the record teaches the counters' "
                            "offset")
        else:
            count = (twelve + offset + (1 if frac < SEL_LOW else 0)) % 256
        phases.append((STEPS * count + frac) % (STEPS * 256))
    return np.array(phases, dtype=float)


def record_phase(fraction, cnt0, cnt12):
    """logic_phase of a run's record. A record read wholly from cnt12 is read with offset 0: the
    count check compares it with the waveform's phase after taking out the median difference,
    which removes any offset that is one number for the whole record."""
    if all(not SEL_LOW <= frac <= SEL_HIGH for frac in fraction):
        return logic_phase(fraction, cnt0, cnt12, offset=0)
    return logic_phase(fraction, cnt0, cnt12)


def wrap_steps(value, modulus=STEPS * 256):
    return (np.asarray(value) + modulus / 2) % modulus - modulus / 2


def correction_sign(error, codes, start_code, expected):
    """+1 when the loop corrects an initial phase offset, -1 when it works against it, else 0.

    error is the phase against the lock point at each sampling of the run, codes the fine code
    the logic holds after each, and expected the reduction that the model predicts between the
    means of the first three and the last three samples. The correction counts when it reaches
    half of that and the first code change has the sign of the error: a set fine bit lowers the
    frequency, so a phase ahead of the lock point must raise the code."""
    error = np.asarray(error, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if error.size < 7 or not np.all(np.isfinite(error)):
        raise LoopError("need at least seven finite phase errors")
    if not (np.isfinite(expected) and expected > 0):
        raise LoopError(f"expected correction must be positive, not {expected}")
    if error[0] == 0:
        raise LoopError("no initial offset to correct")
    direction = np.sign(error[0])
    reduction = direction * (np.mean(error[:3]) - np.mean(error[-3:]))
    moved = codes[codes != start_code]
    first_move = np.sign(moved[0] - start_code) if moved.size else 0.0
    if reduction <= -expected / 2 or first_move == -direction:
        return -1, reduction
    if reduction >= expected / 2 and first_move == direction:
        return 1, reduction
    return 0, reduction


def expected_correction(kf, norm, offset, code, idle, sync):
    """Reduction of an initial phase offset that the model predicts over the same samples."""
    record = model_loop.simulate(model_loop.linear_curve(kf, code_centre=code), LOCK_CYCLES,
                                 norm=norm, shift=0, phase_error=offset, target=0, code=code,
                                 idle=idle, sync=sync)
    error = record.phase_error
    return float(np.sign(offset) * (np.mean(error[:3]) - np.mean(error[-3:])))


# Output periods read after each sampling instant
AFTER_SAMPLING = 2e-9


def after_sampling_deviation(edges, samplings, span=AFTER_SAMPLING):
    """Largest deviation from the median period of the output periods that end within span
    after a sampling instant, and where the largest ends, in seconds after its instant."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise LoopError("fewer than three output edges")
    periods, ends = np.diff(edges), edges[1:]
    deviation = periods - np.median(periods)
    largest, delay = None, None
    for instant in samplings:
        inside = np.nonzero((ends > instant) & (ends <= instant + span))[0]
        if inside.size == 0:
            raise LoopError(f"no output period ends within {span * 1e9:g} ns of the sampling "
                            f"instant at {instant * 1e9:.3f} ns")
        worst = inside[np.argmax(np.abs(deviation[inside]))]
        if largest is None or abs(deviation[worst]) > largest:
            largest, delay = abs(deviation[worst]), ends[worst] - instant
    if largest is None:
        raise LoopError("no sampling instant inside the output record")
    return float(largest), float(delay)


def in_lock_figures(workdir, name, vdd, boundary, kf, norm, start_code, f_start=F_NOM):
    """Count check, correction sign, period jitter, power and block currents, from the loop's
    first sample on."""
    workdir = Path(workdir)
    waves = read_waves(workdir, name, vdd)
    logic = logic_samples(read_vcd(workdir / f"{name}_logic.vcd"))
    check_ties(logic)
    first = sample_index(waves.sampling, logic, loop_start(logic)) + 1
    sampling = waves.sampling[first:]
    if sampling.size < LOCK_CYCLES + 2:
        raise LoopError(f"{name}: {sampling.size} sampling edges in the loop, too few")
    window = slice(0, LOCK_CYCLES + 1)

    # count and fraction against the waveform phase, one sample a reference edge
    phase = phase_steps(waves)[first:]
    owner = np.searchsorted(sampling, logic["ckr"]) - 1
    errors, fractions, logic_rows = 0, [], []
    for k in range(LOCK_CYCLES):
        rows = np.nonzero(owner == k)[0]
        if rows.size != 1 or np.any(logic["q"][rows[0]] < 0) or logic["cnt0"][rows[0]] < 0 \
                or logic["cnt12"][rows[0]] < 0:
            errors += 1
            fractions.append(-1)
            logic_rows.append(-1)
            continue
        try:
            fractions.append(measure.tdc_decode_reference(logic["q"][rows[0]]))
        except measure.MeasureError:
            fractions.append(-1)
            errors += 1
        logic_rows.append(rows[0])
    good = [i for i, frac in enumerate(fractions) if frac >= 0]
    if len(good) < LOCK_CYCLES // 2:
        raise LoopError(f"{name}: only {len(good)} readable samples of {LOCK_CYCLES}")
    rows = [logic_rows[i] for i in good]
    turned = [(fractions[i] - boundary) % STEPS for i in good]
    read = record_phase(turned, logic["cnt0"][rows], logic["cnt12"][rows])
    cycles = np.interp(sampling[good], waves.oscillator,
                       np.arange(waves.oscillator.size, dtype=float))
    measured = STEPS * cycles
    difference = wrap_steps(read - measured)
    spread = wrap_steps(difference - np.median(difference))
    errors += int(np.sum(np.abs(spread) > 1.5))

    # correction of the initial offset, against what the model expects from the same start:
    # the filter idles until the logic's first code change, which lands sync into a cycle
    target = nearest_target(phase[:1], LOCK_TARGET)
    error = phase[window] - target
    codes, idle, sync = held_codes(logic, sampling, LOCK_CYCLES, start_code)
    expected = expected_correction(kf, norm, float(error[0]), start_code, idle, sync)
    sign, reduction = correction_sign(error, codes, start_code, expected)

    # the same phase record from the model, with the ring's estimated frequency at the codes
    modelled = model_response(kf, norm, f_start, start_code, float(error[0]), LOCK_CYCLES, idle,
                              sync)
    phase_dev = deviation_pct(error, modelled)

    # Output period jitter at divide by 1, and power, over the ten cycles after the first: the
    # output multiplexer clears an enable left high at power-up only on a reference edge.
    start, stop = sampling[1], sampling[LOCK_CYCLES + 1]
    edges = waves.output[(waves.output >= start) & (waves.output <= stop)]
    if edges.size < DIVIDE * LOCK_CYCLES - 2:
        raise LoopError(f"{name}: {edges.size} output edges in ten reference cycles")
    jitter = np.ptp(np.diff(edges))

    # the ring's own period spread over the same cycles, tap 0 against tap 12, so that each
    # det. jitter figure shows the share that the output path adds
    try:
        ring_spread = measure.period_spread_between(waves.oscillator, start, stop,
                                                    least=DIVIDE * LOCK_CYCLES - 3)
    except measure.MeasureError as error:
        raise LoopError(f"{name}: ring periods in ten reference cycles: {error}") from error

    # largest output period deviation just after each sampling instant, where the samplers'
    # kick moves the taps' common mode
    after_kick, kick_delay = after_sampling_deviation(edges, sampling[1:LOCK_CYCLES + 1])

    # supply power and block currents over the same cycles
    time, values = spice.read_wrdata(workdir / f"{name}_supply.dat")
    inside = (time >= start) & (time <= stop)
    span = time[inside][-1] - time[inside][0]

    def mean(column):
        return np.trapezoid(column[inside], time[inside]) / span

    figures = {"count_errors": errors, "correction_sign": sign, "lock_phase_dev_pct": phase_dev,
               "det_jitter_pp_ps": jitter * 1e12, "ring_period_pp_ps": ring_spread * 1e12,
               "fl0_period_dev_ps": after_kick * 1e12,
               "power_mw": mean(-values[:, 0] * values[:, 1]) * 1e3}
    for column, (_, figure) in enumerate(SUPPLIES, start=2):
        figures[figure] = mean(values[:, column]) * 1e3
    record = {"phase": phase.tolist(), "target": float(target), "fractions": fractions,
              "difference": difference.tolist(), "codes": codes.tolist(),
              "reduction": float(reduction), "expected": expected, "idle": idle, "sync": sync,
              "model": modelled.tolist(), "first_loop_sample": first}
    (workdir / f"{name}.json").write_text(json.dumps(record))
    details = {"offset": float(error[0]), "reduction": float(reduction), "expected": expected,
               "phase_dev_pct": phase_dev, "kick_delay_ns": kick_delay * 1e9}
    return figures, details
