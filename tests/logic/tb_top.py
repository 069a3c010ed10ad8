# ---------------------------------------------------------------------------------------------
# tb_top.py   tolringclock_logic closed around the sampled plant
# ---------------------------------------------------------------------------------------------

import copy
import math

import cocotb
from cocotb.triggers import Timer

from model import plant as plant_model
from model.plant import (CONTROL, OUTPUT, COARSE, FINE, NORM, WINDOW, STEP, STATUS, TAPS, F_REF,
                         F_TARGET, Plant, cold_lock, preset_writes)

COLD_LOCK_US = 4.0
RELOCK_US = 1.0
FINE_LOW, FINE_HIGH = 32, 223
LOOP_STATE, FAIL_STATE = 8, 9
PARAMS = {corner: plant_model.load_params(corner) for corner in ("tt", "ss", "ff")}


def phase_errors(plant, first, target=9):
    """Phase error in real steps from the lock point nearest the settled phase, edge by edge."""
    _, relative, _ = plant.phase_record(first)
    point = plant.lock_point(target)
    nearest = point + TAPS * round((relative[-16:].mean() - point) / TAPS)
    return relative - nearest


def integrator(dut):
    return int(dut.filter.integrator.value)


def lock_code(plant):
    """The fitted lock code's coarse code, with the fine code that puts this plant nearest
    2.4 GHz (the bank table moves a code off its place on the fitted law)."""
    coarse = plant.params["lock_code"]["coarse"]
    fine = min(range(256), key=lambda code: abs(plant.law_frequency(coarse, code) - F_TARGET))
    return dict(coarse=coarse, fine=fine)


async def locked(dut, corner="tt", limit=600, **options):
    """A cold-locked plant and logic, or an assertion."""
    plant = Plant(dut, PARAMS[corner], **options)
    lock = await cold_lock(plant, limit=limit)
    assert lock is not None, f"{corner}: no cold lock"
    await plant.run(30)
    assert int(dut.lock.value) == 1, "lock output low after cold lock"
    return plant, lock


async def read_register(plant, address):
    """Register value as reg_rdata shows it a few ref_in edges after the address is set."""
    plant.dut.reg_addr.value = address
    await plant.run(4)
    return int(plant.dut.reg_rdata.value)


# ---------------------------------------------------------------------------------------------
# Cold lock
# ---------------------------------------------------------------------------------------------

async def cold_lock_every_mode(dut, corner):
    for mode in range(4):
        plant = Plant(dut, PARAMS[corner], seed=10 + mode)
        lock = await cold_lock(plant, mode=mode)
        fine = int(dut.fine.value)
        dut._log.info("%s mode %d: cold lock %.2f us, coarse %d fine %d norm %d window %d",
                      corner, mode, lock or -1, int(dut.coarse.value), fine,
                      int(dut.sequencer.norm.value), int(dut.sequencer.window.value))
        assert lock is not None and lock <= COLD_LOCK_US, f"{corner} mode {mode}: lock {lock}"
        assert int(dut.out_mode.value) == mode
        assert int(dut.sequencer.mirror.value) == 0, f"{corner} mode {mode}: mirror set forward"
        assert FINE_LOW <= fine <= FINE_HIGH, f"{corner} mode {mode}: fine {fine}"
        await plant.run(20)
        assert int(dut.lock.value) == 1


@cocotb.test()
async def cold_lock_tt(dut):
    """Cold lock in every output mode at tt within 4 us, fine code 32 to 223."""
    await cold_lock_every_mode(dut, "tt")


@cocotb.test()
async def cold_lock_ss(dut):
    """Cold lock in every output mode at ss within 4 us, fine code 32 to 223."""
    await cold_lock_every_mode(dut, "ss")


@cocotb.test()
async def cold_lock_ff(dut):
    """Cold lock in every output mode at ff within 4 us, fine code 32 to 223."""
    await cold_lock_every_mode(dut, "ff")


@cocotb.test()
async def band_fail_out_of_reach(dut):
    """With the range shifted 25 % up or 15 % down, band search fails cleanly: band_fail, lock
    low, codes parked at the end of the range and fine 128, and it stays so."""
    for shift, parked in ((1.25, 31), (0.85, 0)):
        plant = Plant(dut, PARAMS["tt"], shift=shift)
        await plant.reset()
        plant_model.cold_start_writes(plant)
        await plant.run(400)
        status = await read_register(plant, STATUS)
        dut._log.info("shift %.2f: state %d coarse %d fine %d status 0x%02x", shift,
                      int(dut.state.value), int(dut.coarse.value), int(dut.fine.value), status)
        assert int(dut.sequencer.band_fail.value) == 1
        assert status & 0x03 == 0x02, f"status 0x{status:02x}"
        assert int(dut.state.value) == FAIL_STATE
        for _ in range(5):
            await plant.run(20)
            assert int(dut.lock.value) == 0
            assert (int(dut.coarse.value), int(dut.fine.value)) == (parked, 128)


@cocotb.test()
async def backward_rotation(dut):
    """A ring turning backward at every corner and from several start phases: the direction
    check sets the mirror and the loop locks within 4 us."""
    for corner in ("tt", "ss", "ff"):
        params = copy.deepcopy(PARAMS[corner])
        params["direction"] = -1
        for seed in (1, 2, 3):
            plant = Plant(dut, params, seed=seed)
            lock = await cold_lock(plant)
            dut._log.info("backward %s seed %d: cold lock %s us, mirror %d, window %d", corner,
                          seed, lock, int(dut.sequencer.mirror.value),
                          int(dut.sequencer.window.value))
            assert int(dut.sequencer.mirror.value) == 1, f"{corner} seed {seed}: no mirror"
            assert lock is not None and lock <= COLD_LOCK_US, f"{corner} seed {seed}: {lock}"


# ---------------------------------------------------------------------------------------------
# Bad reference edges
# ---------------------------------------------------------------------------------------------

async def bad_edges(dut, label, events, declared=False):
    plant, _ = await locked(dut, seed=3)
    before = integrator(dut)
    for event in events:
        await plant.cycle_once(**event)
    await plant.run(2)
    moved = (integrator(dut) - before) / 1024
    first = len(plant.edges_time)
    await plant.run(60)
    worst = max(abs(e) for e in phase_errors(plant, first - 8))
    dut._log.info("%s: integrator moved %.3f LSB, phase within %.2f steps, ref_lost %d", label,
                  moved, worst, int(dut.watch.sticky.value))
    assert abs(moved) <= 1.0, f"{label}: integrator moved {moved} LSB"
    assert worst <= 2.0, f"{label}: phase error reached {worst:.2f} steps"
    assert int(dut.watch.sticky.value) == int(declared), f"{label}: loss declared {not declared}"
    assert int(dut.lock.value) == 1


@cocotb.test()
async def missing_edge(dut):
    """One missing reference edge in track: integrator within 1 LSB, lock held."""
    await bad_edges(dut, "missing edge", [dict(missing=True)])


@cocotb.test()
async def extra_edge(dut):
    """One extra reference edge: integrator within 1 LSB, lock held."""
    await bad_edges(dut, "extra edge", [dict(extra=True)])


@cocotb.test()
async def three_missing_edges(dut):
    """Three missing reference edges: not declared lost, integrator within 1 LSB, lock held."""
    await bad_edges(dut, "three missing edges", [dict(missing=True)] * 3)


@cocotb.test()
async def five_missing_edges(dut):
    """Five missing reference edges: the loss is declared and sticky, the integrator moves at
    most 1 LSB, and lock returns with the phase within 2 steps."""
    await bad_edges(dut, "five missing edges", [dict(missing=True)] * 5, declared=True)


@cocotb.test()
async def two_garbled_words(dut):
    """Two garbled sampler words in a row while locked: both dropped, the codes return to the
    held pair once, the integrator moves at most 1 LSB and lock holds."""
    plant, _ = await locked(dut, seed=4)
    before = integrator(dut)
    restores = 0
    for _ in range(2):
        await plant.cycle_once(garbled=True)
        restores += int(dut.monitor.restore.value)
    for _ in range(3):
        await plant.cycle_once()
        restores += int(dut.monitor.restore.value)
    moved = (integrator(dut) - before) / 1024
    first = len(plant.edges_time)
    await plant.run(60)
    worst = max(abs(e) for e in phase_errors(plant, first - 8))
    dut._log.info("two garbled words: %d restore, integrator moved %.3f LSB, phase within %.2f steps",
                  restores, moved, worst)
    assert restores == 1
    assert abs(moved) <= 1.0
    assert worst <= 2.0
    assert int(dut.lock.value) == 1


@cocotb.test()
async def gap_each_fraction(dut):
    """A 2 us gap returning at each of the 24 fractions: lock falls and ref_lost is set during
    the gap, and the loop relocks within 1 us from the held codes."""
    plant, _ = await locked(dut, seed=5)
    worst = 0.0
    for fraction in range(TAPS):
        await plant.run(40)
        plant.write(STATUS, 0)
        await plant.run(10)
        assert int(dut.watch.sticky.value) == 0, f"fraction {fraction}: ref_lost not cleared"
        await plant.gap(200, return_steps=fraction + 0.5)
        assert int(dut.lock.value) == 0, f"fraction {fraction}: lock high in the gap"
        assert int(dut.watch.sticky.value) == 1
        first = len(plant.edges_time)
        await plant.run(130)
        relock = plant.lock_time(first)
        assert relock is not None and relock * 1e6 <= RELOCK_US, \
            f"fraction {fraction}: relock {relock}"
        worst = max(worst, relock * 1e6)
    dut._log.info("2 us gap: relock within %.2f us at every returning fraction", worst)


# ---------------------------------------------------------------------------------------------
# Band search over one coarse step
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def target_across_coarse_step(dut):
    """2.4 GHz placed at 16 positions across one coarse step: every position locks within 4 us
    with the fine code between 32 and 223."""
    params = PARAMS["tt"]
    law = params["inv_f2"]
    codes = []
    for position in range(16):
        where = 14 + position / 16
        shift = 2.4e9 * math.sqrt(law["a"] + law["b"] * where + law["g"] * 128)
        plant = Plant(dut, params, shift=shift, seed=20 + position)
        lock = await cold_lock(plant)
        fine = int(dut.fine.value)
        if lock is None:
            dut._log.info("position %d: states %s", position, plant.states[::5])
            dut._log.info("codes %s", plant.codes[::5])
        codes.append((int(dut.coarse.value), fine))
        assert lock is not None and lock <= COLD_LOCK_US, f"position {position}: lock {lock}"
        assert FINE_LOW <= fine <= FINE_HIGH, f"position {position}: fine {fine}"
    dut._log.info("codes at the 16 positions: %s", codes)


# ---------------------------------------------------------------------------------------------
# Drift and rails
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def drift_one_percent(dut):
    """The oscillator drifts 1 % over 200 us: the coarse code re-centres and lock holds with
    the phase within 2 steps throughout."""
    plant, _ = await locked(dut, seed=7)
    start_coarse = int(dut.coarse.value)
    plant.start_drift(0.01 / 200)
    first = len(plant.edges_time)
    steps = []
    for _ in range(40):
        await plant.run(500)
        steps.append(int(dut.coarse.value))
        assert int(dut.lock.value) == 1, f"lock lost at {len(plant.edges_time) - first} cycles"
    errors = phase_errors(plant, first)
    worst = float(max(abs(errors)))
    dut._log.info("drift: coarse %d to %s, phase within %.2f steps", start_coarse,
                  sorted(set(steps)), worst)
    assert steps[-1] > start_coarse, "no coarse re-centring"
    assert worst <= 2.0


@cocotb.test()
async def relock_fine_at_rail(dut):
    """Locked with the fine code brought within 16 LSB of its rail by a slow drift, then 2 us
    without reference: the relock from the held codes locks within 1 us, and the coarse code
    re-centres with the phase held within 2 steps."""
    plant, _ = await locked(dut, seed=8)
    coarse = int(dut.coarse.value)
    plant.start_drift(0.01 / 40)
    ran = await plant.run_until(lambda _: int(dut.monitor.oldest_fine.value) >= 242, 4000)
    plant.hold_drift()
    dut._log.info("drift of %d cycles brought the fine code to the rail", ran)
    held = int(dut.monitor.oldest_fine.value)
    dut._log.info("before the gap: coarse %d fine %d held %d lock %d", int(dut.coarse.value),
                  int(dut.fine.value), held, int(dut.lock.value))
    assert held >= 240, f"held fine code {held} not at the rail"
    await plant.gap(200, return_steps=12.0)
    first = len(plant.edges_time)
    await plant.run(150)
    relock = plant.lock_time(first)
    dut._log.info("after: coarse %d fine %d, relock %s us", int(dut.coarse.value),
                  int(dut.fine.value), None if relock is None else relock * 1e6)
    assert relock is not None and relock * 1e6 <= RELOCK_US, f"relock {relock}"
    assert int(dut.coarse.value) == coarse + 1, "no coarse re-centring"
    assert FINE_LOW <= int(dut.fine.value) <= FINE_HIGH
    worst = float(max(abs(phase_errors(plant, len(plant.edges_time) - 60))))
    assert worst <= 2.0, f"phase error {worst:.2f} steps after re-centring"


@cocotb.test()
async def band_search_after_failed_relocks(dut):
    """A frequency step of three coarse steps after lock: the relocks from the held codes fail,
    the sequencer goes back to band search, and the loop locks again at the new coarse code."""
    plant, _ = await locked(dut, seed=11)
    coarse = int(dut.coarse.value)
    plant.advance()
    plant.shift *= 1.021
    first = len(plant.edges_time)
    await plant.run(900)
    states = plant.states[first:]
    searched = states.index(5) if 5 in states else None
    dut._log.info("step of 2.1 %%: band search %s cycles after it, coarse %d to %d, lock %d",
                  searched, coarse, int(dut.coarse.value), int(dut.lock.value))
    assert searched is not None, "no return to band search"
    assert int(dut.lock.value) == 1
    assert int(dut.coarse.value) - coarse >= 2
    assert plant.lock_time(len(plant.edges_time) - 100) is not None


# ---------------------------------------------------------------------------------------------
# Re-centring across the major carry
# ---------------------------------------------------------------------------------------------

# Lock codes beside the carry between coarse 15 and 16, the pair that STEP is measured on, and
# the drift that walks the fine code toward its rail. The lock sits 3 LSB inside the 16-LSB rail
# band, so the re-centre comes 64 track cycles after lock whatever the drift rate.
CARRY_LOCK = {"up": dict(coarse=15, fine=243, pair=14, drift=1e-6, across=16),
              "down": dict(coarse=16, fine=12, pair=14, drift=-1e-6, across=15)}

# calibration constants of startup.sv
NORM_K = 5038
SEARCH_CYCLES, NORM_CYCLES = 8, 32


def calibration(plant, pair, coarse):
    """NORM and STEP as startup.sv measures them on this plant, less the one-step rounding of
    its phase sums: the fraction's turn between fine 64 and 192 at coarse over 32 cycles, the
    deviation between codes pair and pair + 1 at fine 128 over 8 cycles, then norm =
    NORM_K / turn and step = 512 * deviation / turn."""
    def advance(code, fine):
        return TAPS * plant.shift * plant.law_frequency(code, fine) / F_REF

    turn = NORM_CYCLES * (advance(coarse, 64) - advance(coarse, 192))
    deviation = SEARCH_CYCLES * (advance(pair, 128) - advance(pair + 1, 128))
    return round(NORM_K / turn), round(512 * deviation / turn)


async def start_beside_carry(dut, corner, sense, seed, pair=None, scale=1.0):
    """A plant with 2.4 GHz at the lock codes of sense, started by CONTROL 0x0D from those codes
    with the NORM and STEP that calibration measures (STEP on pair, if given, and times scale),
    run to lock."""
    lock = CARRY_LOCK[sense]
    pair = lock["pair"] if pair is None else pair
    plant = Plant(dut, PARAMS[corner], seed=seed)
    plant.shift = F_TARGET / plant.law_frequency(lock["coarse"], lock["fine"])
    norm, step = calibration(plant, pair, lock["coarse"])
    step = round(step * scale)
    _, carry = calibration(plant, 15, lock["coarse"])
    await plant.reset()
    plant.write(STEP, step)
    preset_writes(plant, coarse=lock["coarse"], fine=lock["fine"], norm=norm)

    # The loop closes with the reference at the lock point, so lock comes well before the
    # rail count of the track gear can re-centre.
    ran = await plant.run_until(lambda _: int(dut.state.value) == LOOP_STATE, 200)
    assert ran < 200, f"{corner} {sense}: the sequencer did not close the loop"
    plant.place(0.0)
    ran = await plant.run_until(lambda _: int(dut.lock.value) == 1, 60)
    assert ran < 60, f"{corner} {sense}: no lock from the preset codes"
    assert int(dut.coarse.value) == lock["coarse"], f"{corner} {sense}: re-centred before lock"
    dut._log.info("%s %s: locked at %d/%d, norm %d, STEP %d from %d/%d, carry step %d LSB",
                  corner, sense, int(dut.coarse.value), int(dut.fine.value), norm, step, pair,
                  pair + 1, carry)
    return plant, lock


async def watch(plant, cycles):
    """Lock, sequencer state, band search request and coarse code at the end of each cycle."""
    dut = plant.dut
    record = []
    for _ in range(cycles):
        await plant.cycle_once()
        record.append((int(dut.lock.value), int(dut.state.value), int(dut.monitor.research.value),
                       int(dut.coarse.value)))
    return record


def outage(record):
    """Cycles with lock low, band search requests, and the coarse codes shown meanwhile."""
    lost = [entry for entry in record if not entry[0]]
    searches = sum(entry[2] for entry in record)
    return len(lost), searches, sorted({entry[3] for entry in lost})


async def recentre_across_carry(dut, sense):
    results = {}
    for index, corner in enumerate(("tt", "ss", "ff")):
        plant, lock = await start_beside_carry(dut, corner, sense, seed=50 + index)
        plant.start_drift(lock["drift"])
        record = await watch(plant, 200)
        moved = next((k for k, entry in enumerate(record) if entry[3] != lock["coarse"]), None)
        assert moved is not None, f"{corner} {sense}: no re-centring within 200 cycles"
        record += await watch(plant, 200)

        # a lost lock is followed to its end, to report the outage
        if not all(entry[0] for entry in record):
            for _ in range(10):
                if all(entry[0] and entry[1] == LOOP_STATE for entry in record[-50:]):
                    break
                record += await watch(plant, 100)
        lost, searches, shown = outage(record)
        states = {entry[1] for entry in record}
        results[corner] = (lost, searches, states)
        dut._log.info("%s %s: re-centred %d to %d on cycle %d after lock, lock low %.2f us, "
                      "%d band search requests, states %s, coarse codes while unlocked %s",
                      corner, sense, lock["coarse"], record[moved][3], moved, lost * 1e-2,
                      searches, sorted(states), shown)
    for corner, (lost, searches, states) in results.items():
        assert lost == 0 and searches == 0 and states == {LOOP_STATE}, \
            f"{corner} {sense}: lock low {lost * 1e-2:.2f} us, {searches} band searches"


@cocotb.test()
async def recentre_up_across_carry(dut):
    """Locked at coarse 15 near the upper rail with STEP measured on codes 14 and 15, a drift of
    +1 ppm/us: the re-centre to coarse 16 crosses the major carry, and at tt, ss and ff lock
    holds throughout and the sequencer stays in its loop state."""
    await recentre_across_carry(dut, "up")


@cocotb.test()
async def recentre_down_across_carry(dut):
    """Locked at coarse 16 near the lower rail with STEP measured on codes 14 and 15, a drift of
    -1 ppm/us: the re-centre to coarse 15 crosses the major carry, and at tt, ss and ff lock
    holds throughout and the sequencer stays in its loop state."""
    await recentre_across_carry(dut, "down")


@cocotb.test()
async def recentre_with_short_step(dut):
    """STEP written 20 % short of the step from coarse 15 to 16, so a track re-centre lands 20 %
    of a step off: the held pair stays the one from before the re-centre, is re-centred as it is
    loaded after lock falls, and the loop locks again within 1 us at coarse 16 with no band
    search."""
    plant, lock = await start_beside_carry(dut, "tt", "up", seed=58, pair=15, scale=0.8)
    plant.start_drift(lock["drift"])
    record = []
    while len(record) < 200 and (not record or record[-1][3] == lock["coarse"]):
        record += await watch(plant, 1)
    moved = len(record) - 1
    assert record[-1][3] != lock["coarse"], "no re-centring within 200 cycles"
    held = []
    for _ in range(20):
        record += await watch(plant, 1)
        held.append((int(dut.monitor.oldest_coarse.value), int(dut.monitor.oldest_fine.value)))
    record += await watch(plant, 180)
    lost, searches, shown = outage(record)
    dut._log.info("short STEP: re-centred on cycle %d after lock, held pairs after it %s, lock "
                  "low %.2f us, %d band search requests, coarse codes while unlocked %s", moved,
                  sorted(set(held)), lost * 1e-2, searches, shown)
    assert all(pair[0] == lock["coarse"] and pair[1] >= 240 for pair in held), f"held {held}"
    assert 0 < lost <= RELOCK_US * 100, f"lock low {lost * 1e-2:.2f} us"
    assert searches == 0 and {entry[1] for entry in record} == {LOOP_STATE}, "band search"
    assert record[-1][0] == 1 and record[-1][3] == lock["across"]


@cocotb.test()
async def relock_across_carry(dut):
    """Locked within the rail band at coarse 15 or 16 beside the major carry, then 2 us without
    reference: the held pair is re-centred across the carry as it is reloaded, and at tt, ss and
    ff the loop relocks within 1 us with no band search."""
    results = []
    for index, corner in enumerate(("tt", "ss", "ff")):
        for sense in ("up", "down"):
            plant, lock = await start_beside_carry(dut, corner, sense, seed=60 + index)
            await plant.run(8)
            held = (int(dut.monitor.oldest_coarse.value), int(dut.monitor.oldest_fine.value))
            assert held[0] == lock["coarse"] and (held[1] >= 240 or held[1] < 16), \
                f"{corner} {sense}: held pair {held} not beside a rail before the gap"
            await plant.gap(200, return_steps=12.0)
            first = len(plant.edges_time)
            record = await watch(plant, 150)
            relock = plant.lock_time(first)
            _, searches, _ = outage(record)
            states = {entry[1] for entry in record}
            results.append((corner, sense, relock, searches, states, record[-1][3]))
            dut._log.info("%s %s: held %d/%d, relock %s us at coarse %d, %d band search "
                          "requests, states %s", corner, sense, *held,
                          None if relock is None else round(relock * 1e6, 2), record[-1][3],
                          searches, sorted(states))
    for corner, sense, relock, searches, states, coarse in results:
        assert relock is not None and relock * 1e6 <= RELOCK_US, f"{corner} {sense}: {relock}"
        assert searches == 0 and states == {LOOP_STATE}, f"{corner} {sense}: band search"
        assert coarse == CARRY_LOCK[sense]["across"], f"{corner} {sense}: coarse {coarse}"


# ---------------------------------------------------------------------------------------------
# Count windows
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def retimer_delay_sweep(dut):
    """The retimer delay swept over 0 to 23 steps: the window calibration follows the counters'
    boundary within 2.5 steps, the loop from preset codes locks within 1.2 us of reset release,
    and no count error (a 24-step jump) follows in the 80 cycles after lock."""
    params = PARAMS["tt"]
    found, locks = [], []
    for delay in range(TAPS):
        plant = Plant(dut, params, retimer_delay_steps=float(delay), seed=30 + delay)
        code = lock_code(plant)
        await plant.reset()
        preset_writes(plant, coarse=code["coarse"], fine=code["fine"], norm=41)
        first = len(plant.edges_time)
        await plant.run(200)
        window = int(dut.sequencer.window.value)
        boundary = plant.boundary0
        distance = (window - boundary + 12) % TAPS - 12
        found.append(window)
        lock = plant.lock_time(first)
        locks.append(None if lock is None else round(float(lock) * 1e6, 2))
        assert abs(distance) <= 2.5, f"delay {delay}: window {window}, boundary {boundary:.1f}"
        worst = float(max(abs(phase_errors(plant, len(plant.edges_time) - 80))))
        assert worst <= 2.0, f"delay {delay}: phase error {worst:.1f} steps after lock"
    dut._log.info("windows for delays 0 to 23: %s", found)
    dut._log.info("lock times (us from reset release): %s", locks)
    assert all(lock is not None and lock <= 1.2 for lock in locks), f"lock times {locks}"


@cocotb.test()
async def preset_half_period(dut):
    """From the tt lock codes with half a DCO period of phase error, the loop locks within 1 us
    of reset release, register writes and its own window calibration included."""
    params = PARAMS["tt"]
    plant = Plant(dut, params, seed=40)
    code = lock_code(plant)
    await plant.reset()
    plant.phase = math.floor(plant.phase) + (plant.lock_point() + 12) / TAPS
    preset_writes(plant, coarse=code["coarse"], fine=code["fine"], norm=41)
    first = len(plant.edges_time)
    await plant.run(120)
    lock = plant.lock_time(first)
    dut._log.info("preset codes, half a period: lock %s us", None if lock is None else lock * 1e6)
    assert lock is not None and lock * 1e6 <= 1.0
    landed = plant.codes.index((code["coarse"], code["fine"]), first)
    started = next(k for k in range(first, len(plant.states)) if plant.states[k] != 0)
    dut._log.info("preset start: codes at the bank on edge %d, sequencer left idle on %d",
                  landed - first, started - first)
    assert landed < started


@cocotb.test()
async def track_with_restored_windows(dut):
    """Windows read back from a calibrated run and restored, started straight in track: the
    window step is skipped and the loop locks within 1 us of reset release."""
    params = PARAMS["tt"]
    plant, _ = await locked(dut, seed=41)
    window = await read_register(plant, WINDOW)
    plant = Plant(dut, params, seed=42)
    code = lock_code(plant)
    await plant.reset()
    preset_writes(plant, coarse=code["coarse"], fine=code["fine"], norm=41, track=True,
                  window=window & 0x1F, mirror=bool(window & 0x80))
    first = len(plant.edges_time)
    await plant.run(130)
    assert 2 not in plant.states[first:], "window step ran"
    lock = plant.lock_time(first)
    assert lock is not None and lock * 1e6 <= 1.0, f"lock {lock}"

    # the bank takes the written codes in idle, while the later writes still travel
    landed = plant.codes.index((code["coarse"], code["fine"]), first)
    started = next(k for k in range(first, len(plant.states)) if plant.states[k] != 0)
    dut._log.info("restored start: codes at the bank on edge %d, sequencer left idle on %d",
                  landed - first, started - first)
    assert started - landed >= 3, f"codes on edge {landed - first}, start on {started - first}"


# ---------------------------------------------------------------------------------------------
# Registers and status
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def registers_while_locked(dut):
    """Mode switches, AMP trim and register reads while locked: pins follow, read-back matches
    the codes in use, and lock holds."""
    plant, _ = await locked(dut, seed=9)
    for value in (0x25, 0x26, 0x27, 0x24, 0x2C, 0x20, 0x24):
        plant.write(OUTPUT, value)
        await plant.run(3)
        assert int(dut.out_mode.value) == value & 3
        assert int(dut.out_enable.value) == (value >> 2) & 1
        assert int(dut.amp_trim.value) == (value >> 3) & 7
        assert int(dut.lock.value) == 1
    assert await read_register(plant, OUTPUT) == 0x24
    assert await read_register(plant, CONTROL) == 0x01
    assert await read_register(plant, COARSE) == int(dut.coarse.value)
    assert abs(await read_register(plant, FINE) - int(dut.fine.value)) <= 3
    assert await read_register(plant, NORM) == int(dut.sequencer.norm.value)
    window = await read_register(plant, WINDOW)
    assert window == (int(dut.sequencer.mirror.value) << 7) | int(dut.sequencer.window.value)
    assert await read_register(plant, STATUS) == 0x81
    # writes to the override registers while running change nothing until the next start
    plant.write(COARSE, 3)
    plant.write(FINE, 250)
    plant.write(NORM, 10)
    await plant.run(40)
    assert int(dut.lock.value) == 1


@cocotb.test()
async def oscillator_dead(dut):
    """No ckr edge at all: osc_dead reads in STATUS, lock stays low and the codes stay at mid."""
    plant = Plant(dut, PARAMS["tt"], dead=True)
    await plant.reset()
    plant_model.cold_start_writes(plant)
    await plant.run(90)
    status = await read_register(plant, STATUS)
    assert status & 0x04, f"status 0x{status:02x}"
    assert int(dut.lock.value) == 0
    assert (int(dut.coarse.value), int(dut.fine.value)) == (16, 128)
    await Timer(1, unit="ns")
