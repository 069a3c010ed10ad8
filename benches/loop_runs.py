# ---------------------------------------------------------------------------------------------
# loop_runs.py   tuning, probe, settling and comparison runs
# ---------------------------------------------------------------------------------------------

import json
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import spice
from loop_deck import (ANALOG, CODES, COMPARE_CYCLES, DIVIDE, DWELL_COARSE, DWELL_FINE, F_NOM,
                       F_REF, FIT_WINDOW, FREQUENCY_START, FREQUENCY_STEP, LEVELS,
                       LOCK_TARGET, MEASURE, PHASE_STEP, PROBE_TAIL, PROBED, REF_EDGE,
                       RESET_CODES, SETTLE_CYCLES, SETTLE_OFFSET, START, START_CYCLES, START_TAIL,
                       STEP_BEHAVIOURAL, STEP_FREQUENCY, STEPS, TUNE_START, WINDOW_CYCLES,
                       LoopError, Run, deck_nodeset, nodeset, simulate, start_writes)
from loop_figures import (check_whole_cycles, deviation_pct, held_codes,
                          model_response, settle_figures, wrap_steps)
from loop_waves import (check_ties, dwell_frequency, logic_samples, loop_start, nearest_target,
                        phase_steps, read_vcd, read_waves, sample_index)
from model import loop as model_loop
from model import measure


# ---------------------------------------------------------------------------------------------
# Reference placement
# ---------------------------------------------------------------------------------------------

def place_reference(waves, probe_edge, target, offset_steps):
    """First rising reference edge that puts the first sampling at target + offset_steps.

    The probe run has one reference edge at probe_edge after a quiet start. The tap-0 phase is
    extrapolated from the crossings before it and the source-to-sampler delay is taken from its
    one sampling instant, so the edge placed lands within the probe's last period."""
    before = waves.oscillator[waves.oscillator < probe_edge]
    if before.size < 8 or waves.sampling.size < 1:
        raise LoopError("probe run shows no oscillation or no sampling edge")
    recent = before[-8:]
    period, start = np.polyfit(np.arange(recent.size), recent, 1)
    delay = waves.sampling[0] - (probe_edge + REF_EDGE / 2)
    wanted = ((target + offset_steps) % STEPS) / STEPS
    cycles = np.ceil((probe_edge + REF_EDGE / 2 + delay - start) / period - wanted)
    sample = start + period * (cycles + wanted)
    return sample - delay - REF_EDGE / 2, period, delay


# ---------------------------------------------------------------------------------------------
# Tuning run
# ---------------------------------------------------------------------------------------------

@dataclass
class Tuning:
    coarse: int                      # preset coarse code
    fine: int                        # preset fine code
    kc: float                        # Hz per coarse LSB near the preset
    kf: float                        # Hz per fine unit pair near the preset
    norm: int                        # gain normalisation for the logic
    residual_ppm: float              # largest distance of a tuning point from the fitted law
    minutes: float
    nodeset: Path                    # the tuning run's operating point, for the later runs


def tuning_run(context, workdir, cells, name, codes, initial, first=TUNE_START):
    """Frequencies at a list of (coarse, fine) codes from one transient of the ring level, the
    first dwell ending at first.

    A coarse step leaves the bank's switched plates settling for a few nanoseconds, so it gets
    a longer dwell than a fine step."""
    schedule, ends, time = [], [], first
    for k, (coarse, fine) in enumerate(codes):
        if k:
            time += DWELL_COARSE if coarse != codes[k - 1][0] else DWELL_FINE
        schedule.append((0.0 if k == 0 else ends[-1], coarse, fine))
        ends.append(time)
    run = Run(name=name, level="ring", coarse=codes[0][0], fine=codes[0][1],
              schedule=schedule, stop=ends[-1] + 0.5e-9)
    minutes = simulate(context, run, workdir, cells, initial)
    waves = read_waves(workdir, name, context.vdd)
    return np.array([dwell_frequency(waves, end - MEASURE, end) for end in ends]), minutes


def fit_tuning(codes, frequencies):
    """Preset codes and local gains from tuning points.

    Both banks add capacitance to the line, so 1/f**2 is near linear in the two codes; a fit
    with a square and a cross term over three coarse codes at fine 0 and 255 places 2.4 GHz."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != (frequencies.size, 2) or frequencies.size < 6:
        raise LoopError("need at least six tuning points, one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise LoopError("tuning frequencies hold NaN or a non-positive value")
    coarse_codes, fine_codes = codes[:, 0], codes[:, 1]
    terms = np.column_stack([np.ones(len(codes)), coarse_codes, coarse_codes ** 2, fine_codes,
                             coarse_codes * fine_codes])
    fit, *_ = np.linalg.lstsq(terms, 1 / np.square(frequencies), rcond=None)
    residual = np.max(np.abs(1 / np.sqrt(terms @ fit) / frequencies - 1))
    a, b, b2, d, e = fit

    def preset_fine(coarse):
        return (1 / F_NOM ** 2 - a - b * coarse - b2 * coarse ** 2) / (d + e * coarse)

    candidates = [c for c in range(32) if 0 <= preset_fine(c) <= CODES - 1]
    if not candidates:
        raise LoopError("no coarse code reaches 2.4 GHz within the fine range")
    coarse = min(candidates, key=lambda c: abs(preset_fine(c) - 127.5))
    fine = int(np.round(preset_fine(coarse)))
    scale = F_NOM ** 3 / 2
    kc = scale * (b + 2 * b2 * coarse + e * fine)
    kf = scale * (d + e * coarse)
    if not (kf > 0 and kc > 0):
        raise LoopError(f"tuning gains not positive: {kc:.4g} Hz a coarse LSB, {kf:.4g} a fine")
    return coarse, fine, kc, kf, residual * 1e6


def tune(context, workdir, cells, initial):
    """Preset codes, local gains and the logic's gain normalisation from one tuning run."""
    # One bank moves at a time and every coarse step switches one more bit on: a bit switched
    # off leaves its plate floating, which settles over more than 4 ns.
    codes = [(2, 0), (2, 255), (14, 255), (14, 0), (30, 0), (30, 255)]
    frequencies, minutes = tuning_run(context, workdir, cells, "tune", codes, initial)
    spice.note("tuning run: " + ", ".join(f"({c}, {f}) {value / 1e9:.4f} GHz"
                                          for (c, f), value in zip(codes, frequencies)))
    coarse, fine, kc, kf, residual = fit_tuning(codes, frequencies)
    spice.note(f"tuning fit: largest residual {residual:.0f} ppm")
    if residual > 2000:
        raise LoopError(f"tuning points leave the 1/f**2 law by {residual:.0f} ppm")
    held = [f"xpll.{node}" for node in initial]
    path = Path(workdir) / "tune_nodeset.spice"
    texts = [Path(context.netlist).read_text()] + [(ANALOG / level).read_text() for level in LEVELS]
    lines = deck_nodeset(nodeset((Path(workdir) / "tune.log").read_text(), held), texts)
    path.write_text("\n".join(lines) + "\n")
    return Tuning(coarse=coarse, fine=fine, kc=kc, kf=kf, norm=model_loop.pick_norm(kf),
                  residual_ppm=residual, minutes=minutes, nodeset=path)


# ---------------------------------------------------------------------------------------------
# Probe run and the settling level's fit
# ---------------------------------------------------------------------------------------------

@dataclass
class Probe:
    frequency: float                 # ring at the preset codes over a reference cycle, Hz
    rotation: int                    # whole steps from the tap-0 crossing to the cnt0 retimer clock
    behaviour: dict                  # delays of the settling level, s
    waves: object                    # Waves of the probe run, for placing a reference edge
    run: object                      # the probe's Run
    minutes: float
    tap: dict = field(default_factory=dict)   # tap 0's mid level and swing before fref, V


def edges_after(edges, clock, window=None):
    """For each edge, the time since the latest clock edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    clock = np.asarray(clock, dtype=float)
    index = np.searchsorted(clock, edges, side="right") - 1
    keep = index >= 0
    if window is not None:
        keep &= (edges >= window[0]) & (edges <= window[1])
    if not np.any(keep):
        raise LoopError("no edge follows a clock edge in the window")
    return edges[keep] - clock[index[keep]]


def stand_in_delays(time, values, waves, start, vdd):
    """Delays of the settling level and the ring's mean frequency from one probe run.

    values holds the PROBED nodes, and waves the tap crossings and sampling edges. The tap buffers are timed over the settled end of the quiet start, the tree and the
    retimers on the first reference edge. The frequency is the ring's over the first reference
    cycle, between two sampling edges, because the samplers load the taps differently while
    fref is high and the loop settles on the mean."""
    columns = {node: values[:, k] for k, node in enumerate(PROBED)}

    def rising(node):
        return measure.crossings(time, columns[node], vdd / 2)

    rises = waves.oscillator
    window = (start - FIT_WINDOW, start)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 3:
        raise LoopError("probe run: too few oscillator periods before the reference edge")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    ck0, ck12 = rising("xpll.ck0"), rising("xpll.ck12")
    t_ck0 = np.mean(edges_after(ck0, rises, window))
    t_ck12 = np.mean(edges_after(ck12, waves.tap12, window))
    rotation = int(np.round(STEPS * np.mean(edges_after(ck12, rises, window)) / period)) % STEPS

    reference = rising("ref_in")
    reference = reference[reference >= start - 0.5e-9][:1]
    fl0 = waves.sampling[waves.sampling >= start][:2]
    if reference.size != 1 or fl0.size != 2:
        raise LoopError("probe run: no reference edge or fewer than two tree leaf edges")
    t_ref = float(fl0[0] - reference[0])
    after = (fl0[0], np.inf)
    ckr0 = rising("xpll.ckr0")
    ckr12 = rising("xpll.ckr12")
    t_ret = np.mean(np.concatenate([edges_after(ckr0, ck12, after)[:1],
                                    edges_after(ckr12, ck0, after)[:1]]))
    sync = rising("xpll.xret.sync")
    t_sync = np.mean(edges_after(sync, ck0, window))
    t_ckr = np.mean(edges_after(rising("ckr"), sync, after)[:1])

    delays = {"t_ref": t_ref, "t_ck0": t_ck0, "t_ck12": t_ck12, "t_ret": t_ret,
              "t_sync": t_sync, "t_ckr": t_ckr}
    for name, value in delays.items():
        if not (np.isfinite(value) and 20e-12 < value < 2e-9):
            raise LoopError(f"probe run: {name} = {value:.4g} s is out of range")
    cycles = np.interp(fl0, rises, np.arange(rises.size, dtype=float))
    return delays, rotation, (cycles[1] - cycles[0]) / (fl0[1] - fl0[0])


def tap_level(time, tap, start):
    """Mid level and single-ended swing of a tap over the settled end of the quiet start."""
    inside = (time >= start - FIT_WINDOW) & (time <= start)
    if np.count_nonzero(inside) < 20:
        raise LoopError("probe run: too few tap points before the reference edge")
    high, low = np.max(tap[inside]), np.min(tap[inside])
    if not high - low > 0.1:
        raise LoopError(f"probe run: tap 0 swings {high - low:.3f} V before the reference edge")
    return {"tap_mid": (high + low) / 2, "swing": (high - low) / 2}


def probe(context, workdir, cells, coarse, fine, initial, nodeset_file, max_step=STEP_FREQUENCY):
    """The whole transistor deck at the preset codes over one reference cycle.

    It gives the ring's mean frequency at the preset, the delays that the settling level copies,
    the retimer clock's place in the period and the phase record that places the reference of
    the run started in lock. The codes come from sources in place of the logic, so the ring
    runs at the preset from the start."""
    run = Run(name="probe", level="transistor", coarse=coarse, fine=fine, ref_first=START,
              ref_cycles=1, tail=PROBE_TAIL, probes=True, nodeset=nodeset_file,
              max_step=max_step, schedule=[(0.0, coarse, fine)])
    minutes = simulate(context, run, workdir, cells, initial)
    waves = read_waves(workdir, run.name, context.vdd)
    time, values = spice.read_wrdata(Path(workdir) / f"{run.name}_probe.dat")
    time, values = measure.unique_times(time, values)
    if values.shape[1] != len(PROBED):
        raise LoopError(f"probe_probe.dat holds {values.shape[1]} columns, not {len(PROBED)}")
    delays, rotation, frequency = stand_in_delays(time, values, waves, START, context.vdd)
    tap_time, tap = spice.read_wrdata(Path(workdir) / f"{run.name}_tap.dat")
    return Probe(frequency=frequency, rotation=rotation, behaviour=delays, waves=waves, run=run,
                 minutes=minutes, tap=tap_level(tap_time, tap[:, 0], START))


# ---------------------------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------------------------

@dataclass
class Settle:
    lock_us: float
    coarse: int
    fine: int
    initial_steps: float             # phase at the first sampling against the lock point
    offset_steps: float              # settled phase against the lock point
    minutes: float
    window: int = 0                  # WINDOW as read back: boundary + 128 x mirror


def settling_level(tuning, probe, level="behavioural"):
    """Parameters of the behavioural or hybrid level: the ring's law through the probe's
    frequency at the preset codes with the tuning run's gains, and the probe's delays (the
    behavioural level) or tap levels (the hybrid level, whose tree, samplers, tap buffers and
    retimers are transistors)."""
    f_top = probe.frequency + tuning.kc * tuning.coarse + tuning.kf * tuning.fine
    law = {"f_top": f_top, "kc": tuning.kc, "kf": tuning.kf}
    if level == "hybrid":
        return {**law, **probe.tap}
    return {**law, **probe.behaviour}


def shift_to(phase, wanted):
    """Time shift, in DCO periods, that moves a sampling from phase to the nearest phase equal
    to wanted modulo a period (both in TDC steps)."""
    return float(wrap_steps(wanted - phase, STEPS)) / STEPS


def settle_shift(context, workdir, cells, coarse, fine, norm, behaviour):
    """Shift of the settling run's reference, and the loop's first sample.

    The phase at the loop's first sample follows from the window step, so a run of the settling
    level through the writes and the window step finds it, and the reference is moved by the
    fraction of a DCO period that puts that sample half a period from the lock point."""
    run = Run(name="settle_probe", level="behavioural", coarse=coarse, fine=fine,
              ref_first=START, ref_cycles=WINDOW_CYCLES, tail=1e-9,
              writes=start_writes(coarse, fine, norm), max_step=STEP_BEHAVIOURAL,
              behaviour=behaviour)
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    start = sample_index(waves.sampling, logic, loop_start(logic))
    shift = shift_to(phase_steps(waves)[start], LOCK_TARGET + SETTLE_OFFSET) / F_NOM
    return (shift if shift >= 0 else shift + 1 / F_NOM), start, minutes


def settle(context, workdir, cells, coarse, fine, norm, behaviour, placing,
           level="behavioural", max_step=STEP_BEHAVIOURAL, initial=None, nodeset_file=None,
           name="settle"):
    """Closed loop from preset codes, norm and half a DCO period of phase error, with the
    logic's own window step before the loop closes; placing is settle_shift's answer."""
    shift, start, minutes = placing
    run = Run(name=name, level=level, coarse=coarse, fine=fine, ref_first=START + shift,
              ref_cycles=start + SETTLE_CYCLES, tail=2e-9,
              writes=start_writes(coarse, fine, norm), max_step=max_step, behaviour=behaviour,
              nodeset=nodeset_file)
    minutes += simulate(context, run, workdir, cells, initial)
    result = settle_figures(workdir, name, context.vdd, SETTLE_CYCLES,
                            {"level": level, "corner": context.corner, "vdd": context.vdd,
                             "lock_point": LOCK_TARGET})
    return Settle(minutes=minutes, **result)


# ---------------------------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------------------------

@dataclass
class Step:
    deviation_pct: float
    peak_steps: float                # the model's largest phase error
    minutes: float


def step_run(context, workdir, cells, placing, run, kf, norm, f_start, step):
    """One step response on the settling level against the model from the same start."""
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    check_ties(logic)
    start = sample_index(waves.sampling, logic, loop_start(logic)) + 1
    sampling = waves.sampling[start:]
    if sampling.size < COMPARE_CYCLES + 1:
        raise LoopError(f"{run.name}: {sampling.size} sampling edges, not {COMPARE_CYCLES + 1}")
    check_whole_cycles(waves, start - 1, COMPARE_CYCLES + 1)
    phase = phase_steps(waves)[start:start + COMPARE_CYCLES + 1]
    target = nearest_target(phase[:1], LOCK_TARGET)
    error = phase - target
    codes, idle, sync = held_codes(logic, sampling, COMPARE_CYCLES, run.fine)
    modelled = model_response(kf, norm, f_start, run.fine, float(error[0]), COMPARE_CYCLES,
                              idle, sync, step)
    record = {"error": error.tolist(), "model": modelled.tolist(), "codes": codes.tolist(),
              "idle": idle, "sync": sync, "step": step, "placed_from": placing,
              "first_loop_sample": start}
    (Path(workdir) / f"{run.name}.json").write_text(json.dumps(record))
    return Step(deviation_pct=deviation_pct(error, modelled),
                peak_steps=float(np.max(np.abs(modelled))), minutes=minutes)


@dataclass
class Start:
    """The logic's start in lock with restored windows, from a run of the settling level."""
    edges: list                      # reference edges up to the loop's first sample
    landing: float                   # when the bank took the preset codes, s
    coarse_landing: float            # when it took the preset coarse code, with the reset fine
    window: int                      # WINDOW restored
    predict: object                  # ring phase in cycles at a time, for a landing moved by a shift
    minutes: float
    name: str = "start_probe"        # the run, whose logic record the run in lock replays


def law(behaviour, coarse, fine):
    """The settling level's oscillator frequency at a pair of codes, Hz."""
    return behaviour["f_top"] - behaviour["kc"] * coarse - behaviour["kf"] * fine


def place_start(started, delay, f_reset, f_preset, offset):
    """Reference edges up to the loop's first sample, moved so that this sample falls half a
    step past the lock point, and the next edge, placed offset steps past it.

    The step is applied on the second sample: the first one finds the loop in lock. The logic
    puts written codes on the bank while the start-up writes go on, so the ring normally runs
    at the preset codes well before the loop's first sample. Where the codes land only on the
    logic clock edge of that sample, moving the sample moves the landing with it, which the
    prediction takes into account."""
    edges = list(started.edges)
    moves = started.landing > edges[-1]
    first = edges[-1] + delay
    shift = shift_to(STEPS * started.predict(first, 0.0), LOCK_TARGET + 0.5)
    shift /= f_reset if moves else f_preset
    landing = shift if moves else 0.0

    # The logic's reference moves by DIVIDE whole DCO cycles a reference period, so the second
    # edge is placed on the ring's unwrapped phase from the moved first sample. Placing it
    # modulo a DCO period put a whole cycle more between the two samples whenever the first
    # shift was near half a period (a 24-step phase step to the logic).
    wanted = STEPS * (started.predict(first + shift, landing) + DIVIDE) + offset - 0.5
    second = edges[-1] + shift + 1 / F_REF
    phase = STEPS * started.predict(second + delay, landing)
    step = (wanted - phase) / (STEPS * f_preset)
    return edges[:-1] + [edges[-1] + shift], second + step


def restored_start(context, workdir, cells, coarse, fine, norm, window, behaviour):
    """Writes that restore codes, norm and the calibrated window and start the loop in the
    track gear, on the settling level: how many reference edges pass before the loop's first
    sample, when the preset codes reach the bank, and the ring's phase after that."""
    run = Run(name="start_probe", level="behavioural", coarse=coarse, fine=fine,
              ref_first=START, ref_cycles=START_CYCLES, tail=START_TAIL,
              writes=start_writes(coarse, fine, norm, window, track=True),
              max_step=STEP_BEHAVIOURAL, behaviour=behaviour)
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    start = sample_index(waves.sampling, logic, loop_start(logic))
    preset = np.nonzero((logic["coarse"] == coarse) & (logic["fine"] == fine))[0]
    if preset.size == 0:
        raise LoopError("start_probe: the bank never took the preset codes")
    landing = float(logic["ckr"][preset[0]])
    coarse_landing = float(logic["ckr"][np.nonzero(logic["coarse"] == coarse)[0][0]])
    crossings = waves.oscillator
    count = np.arange(crossings.size, dtype=float)
    after = crossings > landing + 1e-9
    if np.count_nonzero(after) < 8:
        raise LoopError("start_probe: too few ring periods after the preset codes landed")
    slope, origin = np.polyfit(crossings[after], count[after], 1)
    extra = law(behaviour, *RESET_CODES) - law(behaviour, coarse, fine)

    def predict(time, shift):
        if time < landing + shift:
            return float(np.interp(time, crossings, count))
        return slope * time + origin + extra * shift

    return Start(edges=run.edges[:start + 1], landing=landing, coarse_landing=coarse_landing,
                 window=window, predict=predict, minutes=minutes, name=run.name)


def compare(context, workdir, cells, coarse, fine, norm, behaviour, kf, started):
    """Reference phase step and frequency step of the loop on the settling level, each over
    COMPARE_CYCLES from lock codes and restored windows in the track gear, against the model
    fitted by the same tuning run.

    The loop's first sample is placed at the lock point and the step comes on the second
    (place_start); from there on the reference runs at 100 MHz (phase step) or steps to
    100 MHz x (1 + FREQUENCY_STEP)."""
    f_start = law(behaviour, coarse, fine)
    delay = REF_EDGE / 2 + behaviour["t_ref"]
    base = Run(name="compare", level="behavioural", coarse=coarse, fine=fine, tail=1e-9,
               writes=start_writes(coarse, fine, norm, started.window, track=True),
               max_step=STEP_BEHAVIOURAL, behaviour=behaviour)
    results, minutes = {}, 0.0
    for name, offset, step in (("phase_step", PHASE_STEP, 0.0),
                               ("freq_step", FREQUENCY_START, FREQUENCY_STEP)):
        edges, first = place_start(started, delay, law(behaviour, *RESET_CODES), f_start,
                                   offset)
        run = replace(base, name=name, pre_edges=tuple(edges), ref_first=first,
                      ref_cycles=COMPARE_CYCLES, ref_period=1 / (F_REF * (1 + step)))
        results[name] = step_run(context, workdir, cells, "start_probe", run, kf, norm,
                                 f_start, step)
        minutes += results[name].minutes
    return results, minutes
