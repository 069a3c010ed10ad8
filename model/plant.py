# ---------------------------------------------------------------------------------------------
# plant.py   sampled oscillator, TDC and counters around the RTL
# ---------------------------------------------------------------------------------------------

import csv
import json
import math
import os
import random
import sys
from collections import deque
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BANK_TABLES = ROOT / "sizing" / "tables"

TAPS = 24
F_REF = 100e6
F_TARGET = 2.4e9
REFERENCE_PS = 10000
CKR_DELAY_PS = 1600
CKR_HIGH_PS = 3000
REF_HIGH_PS = 5000
WRITE_SETUP_PS = 2000
GROUP_WEIGHTS = (1, 2, 4, 8, 7)
FITTED_CODES = (0, 1, 3, 7, 15, 31)

SOURCES = ["tolringclock_logic.sv", "registers.sv", "startup.sv", "lock_monitor.sv",
           "reference_watch.sv", "tdc_decode.sv", "phase_detect.sv", "loop_filter.sv",
           "fine_distribute.sv"]

REQUIRED = ("corner", "inv_f2", "coarse_resid_ppm", "direction", "tdc_step_ps",
            "tapbuf_delay_steps", "retimer_delay_steps", "bias_settle_ns")

# Register map
CONTROL, OUTPUT, COARSE, FINE, NORM, WINDOW, STEP, SETTLE, TARGET, STATUS = \
    0, 1, 2, 3, 4, 5, 6, 7, 8, 12
RUN, TRACK, CODE_OVERRIDE, NORM_OVERRIDE, WINDOW_RESTORE = 1, 2, 4, 8, 16
LOOP = 8
STATE_NAMES = {0: "idle", 1: "settle", 2: "window", 3: "score", 5: "search",
               6: "normalise", 7: "divide", 8: "loop", 9: "fail"}


class PlantError(ValueError):
    pass


# The plant that drives ckdiv now; an earlier plant's clock stops when a new one resets.
_DRIVING = {}


# ---------------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------------

def load_params(corner):
    """Fitted parameters of one corner from tests/cases/model_<corner>.json."""
    path = CASES / f"model_{corner}.json"
    if not path.is_file():
        raise PlantError(f"{path} not found")
    return check_params(json.loads(path.read_text()))


def check_params(params):
    """The parameters, with every key the plant reads present and finite."""
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise PlantError(f"parameters lack {', '.join(missing)}")
    law = params["inv_f2"]
    values = [law.get("a"), law.get("b"), law.get("g"), params["tapbuf_delay_steps"],
              params["retimer_delay_steps"], params["bias_settle_ns"]]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise PlantError("parameters hold a missing or non-finite number")
    steps = params["tdc_step_ps"]
    if len(steps) != TAPS or min(steps) <= 0:
        raise PlantError("tdc_step_ps must hold 24 positive steps")
    if len(params["coarse_resid_ppm"]) != 32:
        raise PlantError("coarse_resid_ppm must hold 32 values")
    if params["direction"] not in (1, -1):
        raise PlantError("direction must be +1 or -1")
    if not isinstance(params["corner"], str):
        raise PlantError("corner must be a name")
    return params


def load_bank(corner, tables=BANK_TABLES):
    """Switched units of the 32 coarse codes from sizing/tables/coarse_bank_<corner>.csv."""
    path = Path(tables) / f"coarse_bank_{corner}.csv"
    if not path.is_file():
        raise PlantError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    try:
        units = {int(row["code"]): float(row["units"]) for row in csv.DictReader(lines)}
    except (KeyError, TypeError, ValueError) as error:
        raise PlantError(f"{path}: unreadable row ({error})") from None
    if sorted(units) != list(range(32)) or len(lines) != 33:
        raise PlantError(f"{path} must hold codes 0 to 31 once each")
    values = [units[code] for code in range(32)]
    if not all(math.isfinite(v) for v in values) or any(b <= a for a, b in zip(values, values[1:])):
        raise PlantError(f"{path}: units must be finite and rise with the code")
    return values


def coarse_positions(units):
    """Place of each coarse code on the law, x(c).

    The law was fitted through the all-ones codes, so those keep their place, and every other
    code lies between them as its switched units do."""
    fitted = [units[code] for code in FITTED_CODES]
    return np.interp(units, fitted, FITTED_CODES)


# ---------------------------------------------------------------------------------------------
# Oscillator, TDC and counters
# ---------------------------------------------------------------------------------------------

def tap_word(phase, backward=False, metastable=0.0, rng=None):
    """Sampler word at tap-0 phase `phase` (uniform TDC steps).

    Tap j sits at phase - j forward and phase + j backward, and sampler j reads 1 while its tap is
    in the positive half-cycle. A sampler within `metastable` steps of its tap's crossing resolves
    at random, independently of its partner, which gives the boundary bubbles of a real TDC."""
    word = 0
    for j in range(TAPS):
        own = (phase + j if backward else phase - j) % TAPS
        bit = 1 if own < TAPS / 2 else 0
        if metastable > 0:
            distance = min(own % (TAPS / 2), TAPS / 2 - own % (TAPS / 2))
            if distance < metastable:
                bit = rng.randint(0, 1)
        word |= bit << j
    return word


def pairs_switched(groups):
    """Fine unit pairs switched in over the twelve segments, from the 60 group bits."""
    return sum(GROUP_WEIGHTS[b] for s in range(12) for b in range(5) if (groups >> (5 * s + b)) & 1)


class Plant:
    """The oscillator and the sampling path as the logic sees them, advanced in simulated time.

    Phase is held in DCO cycles of tap 0. The TDC position inside a cycle follows the measured
    steps, so the decoded fraction changes at the real transitions. cnt0 steps where the reference
    meets tap 0 at tap-0 phase 12 + tap-buffer delay + retimer delay (steps), and cnt12 twelve
    steps later, each from its own power-up value."""

    def __init__(self, dut, params, *, seed=1, backward=None, shift=1.0, drift_per_us=0.0,
                 retimer_delay_steps=None, offsets=(5, 200), metastable=0.3, phase=None,
                 dead=False, tables=BANK_TABLES):
        self.dut = dut
        self.params = check_params(params)
        law = params["inv_f2"]
        self.a, self.b, self.g = law["a"], law["b"], law["g"]
        self.position = coarse_positions(load_bank(params["corner"], tables))
        self.resid = np.interp(self.position, np.arange(32), params["coarse_resid_ppm"])
        self.backward = (params["direction"] == -1) if backward is None else backward
        self.shift = shift
        self.drift_per_us = drift_per_us
        self.drift_from_ps = 0
        self.dead = dead
        retimer = params["retimer_delay_steps"] if retimer_delay_steps is None \
            else retimer_delay_steps
        self.boundary0 = (12 + params["tapbuf_delay_steps"] + retimer) % TAPS
        steps = np.asarray(params["tdc_step_ps"], dtype=float)
        self.edges = np.concatenate(([0.0], np.cumsum(steps)[:-1])) / steps.sum()
        self.widths = steps / steps.sum()
        self.offsets = offsets
        self.metastable = metastable
        self.rng = random.Random(seed)
        self.phase = (self.rng.uniform(0, 5000) if phase is None else phase)
        self.time_ps = 0
        self.coarse, self.pairs = 16, 128
        self.frequency = self.dco_frequency()
        self.writes = deque()
        self.cycle = 0
        self.edges_time, self.edges_phase, self.codes = [], [], []
        self.states = []

    # -----------------------------------------------------------------------------------------
    # Oscillator
    # -----------------------------------------------------------------------------------------

    def law_frequency(self, coarse, pairs):
        """1/f^2 = a + b*x(coarse) + g*pairs, with the residual at x(coarse)."""
        inverse = self.a + self.b * self.position[coarse] + self.g * pairs
        return 1.0 / math.sqrt(inverse) * (1 + 1e-6 * self.resid[coarse])

    def dco_frequency(self):
        drift = self.drift_per_us * max(0, self.time_ps - self.drift_from_ps) * 1e-6
        return self.law_frequency(self.coarse, self.pairs) * self.shift * (1 + drift)

    def advance(self):
        from cocotb.utils import get_sim_time
        now = int(get_sim_time("ps"))
        self.phase += self.frequency * (now - self.time_ps) * 1e-12
        self.time_ps = now
        self.frequency = self.dco_frequency()

    def read_codes(self):
        """Take the bank codes that the logic drives now."""
        self.advance()
        self.coarse = int(self.dut.coarse.value)
        self.pairs = pairs_switched(int(self.dut.fine_groups.value))
        self.frequency = self.dco_frequency()

    # -----------------------------------------------------------------------------------------
    # Sampling
    # -----------------------------------------------------------------------------------------

    def tdc_position(self, phase):
        """Tap-0 phase in uniform TDC steps, with the measured steps inside the cycle."""
        whole = math.floor(phase)
        inside = phase - whole
        index = int(np.searchsorted(self.edges, inside, "right")) - 1
        return whole * TAPS + index + (inside - self.edges[index]) / self.widths[index]

    def count(self, steps, boundary, offset):
        jitter = self.rng.uniform(-self.metastable, self.metastable) if self.metastable else 0.0
        return (math.floor((steps - boundary + jitter) / TAPS) + offset) % 256

    def start_drift(self, per_us):
        """Frequency drifting from now on by per_us (fraction) every microsecond."""
        self.advance()
        self.drift_from_ps = self.time_ps
        self.drift_per_us = per_us

    def hold_drift(self):
        """The drift stops where it has brought the frequency."""
        self.advance()
        self.shift *= 1 + self.drift_per_us * max(0, self.time_ps - self.drift_from_ps) * 1e-6
        self.drift_per_us = 0.0
        self.frequency = self.dco_frequency()

    def present(self):
        self.advance()
        steps = self.phase * TAPS
        word = tap_word(self.tdc_position(self.phase), self.backward, self.metastable, self.rng)
        self.dut.q.value = word
        self.dut.cnt0.value = self.count(steps, self.boundary0, self.offsets[0])
        self.dut.cnt12.value = self.count(steps, self.boundary0 + 12, self.offsets[1])

    def lock_point(self, target=9):
        """Tap-0 phase in real steps where the decoded fraction steps to target."""
        return TAPS * self.edges[target]

    # -----------------------------------------------------------------------------------------
    # Clocks and cycles
    # -----------------------------------------------------------------------------------------

    async def ckdiv(self):
        from cocotb.triggers import Timer
        level = 0
        while _DRIVING.get("ckdiv") is self:
            half = max(1, int(round(16e12 / self.frequency)))
            await Timer(half, unit="ps")
            if _DRIVING.get("ckdiv") is not self:
                break
            level = 0 if self.dead else level ^ 1
            self.dut.ckdiv.value = level

    async def reset(self, cycles=3):
        """Reset held for some reference periods, released just before a reference edge."""
        import cocotb
        from cocotb.triggers import Timer
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_in.value = 0
        dut.ckr.value = 0
        dut.ckdiv.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.present()
        if _DRIVING.get("ckdiv") is not self:
            _DRIVING["ckdiv"] = self
            cocotb.start_soon(self.ckdiv())
        await Timer(REFERENCE_PS * cycles - WRITE_SETUP_PS, unit="ps")
        self.read_codes()
        dut.rst_n.value = 1
        self.release_ps = self.time_ps
        await Timer(WRITE_SETUP_PS, unit="ps")
        self.start_ps = int(self.time_ps) + WRITE_SETUP_PS

    def write(self, address, data):
        self.writes.append((address, data))

    async def cycle_once(self, missing=False, extra=False, garbled=False):
        """One reference period from its rising edge; a write in the queue goes with the edge.
        garbled replaces the sampler word by one with two boundaries."""
        from cocotb.triggers import Timer
        dut = self.dut
        self.advance()
        self.edges_time.append(self.time_ps)
        self.edges_phase.append(self.phase)
        self.codes.append((self.coarse, self.pairs))
        self.states.append(int(dut.state.value))
        elapsed = 0
        if not missing:
            dut.ref_in.value = 1
            self.present()
            if garbled:
                dut.q.value = 0x0F0F0F
            await Timer(CKR_DELAY_PS, unit="ps")
            dut.ckr.value = 0 if self.dead else 1
            await Timer(1, unit="ps")
            self.read_codes()
            await Timer(CKR_HIGH_PS - 1, unit="ps")
            dut.ckr.value = 0
            await Timer(REF_HIGH_PS - CKR_DELAY_PS - CKR_HIGH_PS, unit="ps")
            dut.ref_in.value = 0
            elapsed = REF_HIGH_PS
        if extra:
            # a second edge 200 ps after the first pulse ends, its ckr pulse short
            await Timer(200, unit="ps")
            dut.ref_in.value = 1
            self.present()
            await Timer(CKR_DELAY_PS, unit="ps")
            dut.ckr.value = 1
            await Timer(1, unit="ps")
            self.read_codes()
            await Timer(599, unit="ps")
            dut.ckr.value = 0
            await Timer(100, unit="ps")
            dut.ref_in.value = 0
            elapsed += 200 + CKR_DELAY_PS + 600 + 100
        await Timer(REFERENCE_PS - WRITE_SETUP_PS - elapsed, unit="ps")
        if self.writes:
            address, data = self.writes.popleft()
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
        else:
            dut.reg_we.value = 0
        await Timer(WRITE_SETUP_PS, unit="ps")
        self.cycle += 1

    async def run(self, cycles, **events):
        for _ in range(cycles):
            await self.cycle_once(**events)

    async def gap(self, periods, return_steps=None, target=9):
        """No reference at all for a number of periods, the oscillator running on.

        A reference that comes back meets the oscillator at any phase. With return_steps the
        first returning edge meets tap 0 that many real steps after the lock point."""
        from cocotb.triggers import Timer
        await Timer(periods * REFERENCE_PS, unit="ps")
        if return_steps is not None:
            self.place(return_steps, target)
        else:
            self.advance()

    def place(self, steps, target=9):
        """The oscillator's phase moved on so that the next reference edge meets tap 0 that many
        real steps after the lock point (at the oscillator's present frequency)."""
        self.advance()
        now = (TAPS * self.phase) % TAPS
        wanted = (self.lock_point(target) + steps) % TAPS
        self.phase += ((wanted - now) % TAPS) / TAPS

    async def run_until(self, predicate, limit):
        """Cycles until predicate(self) holds, at most limit; returns the cycles run."""
        for index in range(limit):
            if predicate(self):
                return index
            await self.cycle_once()
        return limit

    # -----------------------------------------------------------------------------------------
    # Records
    # -----------------------------------------------------------------------------------------

    def phase_record(self, first=0):
        """Reference edge times (s), DCO phase at each in steps against the reference, and the
        mean frequency over each cycle (Hz), from edge index first on."""
        times = np.asarray(self.edges_time[first:], dtype=float) * 1e-12
        phase = np.asarray(self.edges_phase[first:], dtype=float)
        if times.size < 2:
            raise PlantError("fewer than two reference edges recorded")
        frequency = np.diff(phase) / np.diff(times)
        relative = TAPS * phase - TAPS * TAPS * F_REF * times
        return times, relative, frequency

    def lock_time(self, first=0, target=9):
        """Start of lock by the model's measurement, s from the edge index first, or None."""
        if len(self.edges_time) - first < 17:
            return None
        times, relative, frequency = self.phase_record(first)
        point = self.lock_point(target)
        settled = np.mean(relative[-16:])
        nearest = point + TAPS * round((settled - point) / TAPS)
        try:
            start = measure.lock_time(times, frequency, relative, f_target=F_TARGET,
                                      phase_target=nearest)
        except measure.MeasureError:
            return None
        return start - times[0]

    def state_times(self):
        """Entry time (us from reset release) of each start-up state, first entry."""
        entered = {}
        for time, state in zip(self.edges_time, self.states):
            name = STATE_NAMES.get(state, str(state))
            if name not in entered:
                entered[name] = (time - self.release_ps) * 1e-6
        return entered


# ---------------------------------------------------------------------------------------------
# Start sequences
# ---------------------------------------------------------------------------------------------

def cold_start_writes(plant, mode=0):
    """Output mode, then run: a cold start with every calibration."""
    plant.write(OUTPUT, 0x24 | (mode & 3))
    plant.write(CONTROL, RUN)


def preset_writes(plant, coarse, fine, norm, track=False, window=None, mirror=False):
    """Codes and normalisation through the override registers, and windows if restored."""
    plant.write(COARSE, coarse)
    plant.write(FINE, fine)
    plant.write(NORM, norm)
    plant.write(SETTLE, 0)
    control = RUN | CODE_OVERRIDE | NORM_OVERRIDE | (TRACK if track else 0)
    if window is not None or mirror:
        plant.write(WINDOW, (window or 0) | (0x80 if mirror else 0))
    if window is not None:
        control |= WINDOW_RESTORE
    plant.write(CONTROL, control)


async def cold_lock(plant, mode=0, limit=600):
    """Reset, the start writes and cycles until the model's lock measurement finds lock.

    The measurement starts where the sequencer closes the loop: while it calibrates, the codes
    step by design and a chance 16 cycles near the lock point are no lock. Returns the lock time
    from reset release in us, or None."""
    await plant.reset()
    cold_start_writes(plant, mode)
    first = len(plant.edges_time)
    for _ in range(limit // 50):
        await plant.run(50)
        closed = [index for index in range(first, len(plant.states)) if plant.states[index] == LOOP]
        if not closed:
            continue
        lock = plant.lock_time(closed[0])
        if lock is not None and len(plant.edges_time) - closed[0] > lock * F_REF + 40:
            return (plant.edges_time[closed[0]] - plant.release_ps) * 1e-6 + lock * 1e6
    return None


# ---------------------------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------------------------

def build(out_dir):
    """Compile the top under Icarus into out_dir; returns the runner."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel="tolringclock_logic",
                 build_dir=Path(out_dir), timescale=("1ps", "1ps"), always=False)
    return runner


def run_rtl(params, case, out_dir):
    """Run one case of the RTL closed around the plant under cocotb and Icarus.

    case "cold_lock" returns cold_lock_us, norm, coarse, fine and lock_time_us_by_step; case
    "relock" also returns relock_us after 2 us without reference."""
    from cocotb_tools.runner import get_results
    if case not in ("cold_lock", "relock"):
        raise PlantError(f"unknown case {case!r}")
    # absolute, because the simulator runs in its own folder under out_dir and reads the
    # parameter and result paths from there
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    check_params(params)
    load_bank(params["corner"])
    (out_dir / "params.json").write_text(json.dumps(params))
    result = out_dir / f"{case}.json"
    if result.exists():
        result.unlink()
    runner = build(out_dir)
    here = str(Path(__file__).resolve().parent.parent)
    if here not in sys.path:
        sys.path.insert(0, here)
    environment = {"PLANT_PARAMS": str(out_dir / "params.json"), "PLANT_RESULT": str(result)}
    saved = {key: os.environ.get(key) for key in environment}
    os.environ.update(environment)
    try:
        xml = runner.test(hdl_toplevel="tolringclock_logic", test_module="model.plant_cases",
                          testcase=case, build_dir=out_dir, test_dir=out_dir / case, seed=1)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    tests, failures = get_results(Path(xml))
    if tests != 1 or failures or not result.is_file():
        raise PlantError(f"case {case} did not complete ({tests} run, {failures} failed)")
    return json.loads(result.read_text())
