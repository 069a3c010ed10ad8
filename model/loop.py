# ---------------------------------------------------------------------------------------------
# loop.py   sampled z-domain model of the tolringclock loop
# ---------------------------------------------------------------------------------------------

from dataclasses import dataclass

import control
import numpy as np
from scipy import optimize, signal

from model import measure

F_REF      = 100e6             # reference, Hz
DIVIDE     = 24                # DCO cycles a reference cycle
F_OUT      = F_REF * DIVIDE    # 2.4 GHz
STEPS      = 24                # TDC steps a DCO period
CODES      = 256               # fine codes
FRACTION   = 10                # integrator fraction bits
NORM_UNITY = 64                # norm for a gain of 1
NORM_MAX   = 127               # largest norm the register holds
SYNC       = 4 / 24            # code lands this far into the cycle (CKR's synchroniser)
LATENCY    = 4                 # whole reference cycles from sample to code (four ckr edges)
SHIFT      = 24                # acquisition samples before the track gear
JITTER_LOW, JITTER_HIGH = 10e3, 50e6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Gear:
    kp_num: int
    ki_num: int


TRACK       = Gear(kp_num=24, ki_num=12)
ACQUIRE     = Gear(kp_num=48, ki_num=96)
RECOMMENDED = Gear(kp_num=24, ki_num=12)


@dataclass(frozen=True)
class DcoNoise:
    """Free-running DCO phase noise L(f) = white/f**2 + flicker/f**3 (1/Hz)."""
    white: float
    flicker: float = 0.0

    @classmethod
    def from_dbc(cls, l_dbc, offset=1e6, corner=0.0):
        """Coefficients from L at one offset in dBc/Hz and the 1/f**3 corner frequency."""
        white = 10 ** (l_dbc / 10) * offset ** 2 / (1 + corner / offset)
        return cls(white=white, flicker=white * corner)


def _positive(name, value):
    """A finite positive number, or a ModelError."""
    if value is None or not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# ---------------------------------------------------------------------------------------------
# Loop equations
# ---------------------------------------------------------------------------------------------

def tdc_step(f_out=F_OUT):
    """TDC step T/24 in seconds."""
    return 1.0 / (STEPS * _positive("f_out", f_out))


def dco_phase_gain(kdco, f_ref=F_REF):
    """Kd: DCO phase advance in TDC steps a reference cycle per fine LSB."""
    return _positive("kdco", kdco) / f_ref * STEPS


def proportional_gain(kp_num, norm):
    """Kp*g: fine LSB per half TDC step."""
    return kp_num / 16 * norm / NORM_UNITY


def integral_gain(ki_num, norm):
    """Ki*g: fine LSB per half TDC step and sample."""
    return ki_num / 1024 * norm / NORM_UNITY


def loop_filter(kp_num, ki_num, norm, f_ref=F_REF):
    """C(z) = Kp*g + Ki*g/(z - 1): the code uses the integrator before its update."""
    z = control.TransferFunction([1, 0], [1], 1 / f_ref)
    return proportional_gain(kp_num, norm) + integral_gain(ki_num, norm) / (z - 1)


def dco(kdco, latency=LATENCY, sync=SYNC, f_ref=F_REF):
    """D(z) = Kd*((1 - sync)*z + sync)/(z**(latency + 1)*(z - 1)): code to phase in TDC steps."""
    if not 0 <= sync < 1:
        raise ModelError(f"sync must lie in [0, 1), not {sync}")
    z = control.TransferFunction([1, 0], [1], 1 / f_ref)
    return dco_phase_gain(kdco, f_ref) * ((1 - sync) * z + sync) / (z ** (latency + 1) * (z - 1))


def open_loop(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY, **timing):
    """G(z) = 2*C(z)*D(z): the detector reads half steps."""
    return 2 * loop_filter(kp_num, ki_num, norm) * dco(kdco, **timing)


def closed_loop(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY, **timing):
    """H(z) = G/(1 + G): reference (and TDC) phase to DCO phase, low-pass."""
    loop = control.feedback(open_loop(kdco, kp_num, ki_num, norm, **timing), 1)
    if np.any(np.abs(loop.poles()) >= 1):
        raise ModelError(f"closed loop unstable at kdco {kdco:g}, kp {kp_num}, ki {ki_num}, "
                         f"norm {norm}")
    return loop


def error_transfer(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY, **timing):
    """E(z) = 1/(1 + G): DCO phase noise to output phase, high-pass."""
    closed_loop(kdco, kp_num, ki_num, norm, **timing)
    return control.feedback(1, open_loop(kdco, kp_num, ki_num, norm, **timing))


def response(system, f):
    """System's frequency response at f (Hz)."""
    f = np.asarray(f, dtype=float)
    return np.asarray(system(np.exp(2j * np.pi * f * system.dt)), dtype=complex)


# ---------------------------------------------------------------------------------------------
# Bandwidth, peaking and gain normalisation
# ---------------------------------------------------------------------------------------------

def _grid(f_ref=F_REF, points=2000):
    """Log frequency grid from 1 kHz to Nyquist."""
    return np.geomspace(1e3, f_ref / 2, points)


def bandwidth(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY, **timing):
    """-3 dB frequency of the closed-loop phase transfer, Hz."""
    loop = closed_loop(kdco, kp_num, ki_num, norm, **timing)
    f = _grid()
    gain = np.abs(response(loop, f)) ** 2 - 0.5
    below = np.nonzero(gain < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("closed-loop response never crosses -3 dB below Nyquist")
    edge = below[0]
    return optimize.brentq(lambda x: abs(response(loop, x)) ** 2 - 0.5, f[edge - 1], f[edge])


def peaking_db(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY, **timing):
    """Largest gain of the closed-loop phase transfer, dB."""
    loop = closed_loop(kdco, kp_num, ki_num, norm, **timing)
    f = _grid()
    top = int(np.argmax(np.abs(response(loop, f))))
    low, high = f[max(top - 1, 0)], f[min(top + 1, f.size - 1)]
    best = optimize.minimize_scalar(lambda x: -abs(response(loop, x)), bounds=(low, high),
                                    method="bounded")
    return max(0.0, 20 * np.log10(-best.fun))


def pick_norm(kdco, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, target=1.5e6, floor=1.3e6,
              **timing):
    """Largest norm whose track bandwidth stays at or below target; raises below floor."""
    _positive("kdco", kdco)
    chosen = None
    low, high = 1, NORM_MAX
    while low <= high:
        middle = (low + high) // 2
        try:
            wide = bandwidth(kdco, kp_num, ki_num, middle, **timing) > target
        except ModelError:
            wide = True
        if wide:
            high = middle - 1
        else:
            chosen, low = middle, middle + 1
    if chosen is None:
        raise ModelError(f"no norm gives a bandwidth at or below {target:g} Hz at kdco {kdco:g}")
    reached = bandwidth(kdco, kp_num, ki_num, chosen, **timing)
    if reached < floor:
        raise ModelError(f"norm {chosen} reaches only {reached:g} Hz at kdco {kdco:g}")
    return chosen


def recommended_gains(kdco, track=RECOMMENDED, **timing):
    """Track kp_num, ki_num and the norm that sets 1.3 to 1.5 MHz at this Kdco."""
    return track.kp_num, track.ki_num, pick_norm(kdco, track.kp_num, track.ki_num, **timing)


# ---------------------------------------------------------------------------------------------
# Jitter by analysis
# ---------------------------------------------------------------------------------------------

def tdc_quantisation_psd(f, f_out=F_OUT, f_ref=F_REF):
    """White TDC quantisation, (T/24)**2/12 over fref/2, in s**2/Hz."""
    return np.full_like(np.asarray(f, dtype=float), tdc_step(f_out) ** 2 / 12 / (f_ref / 2))


def dco_psd(f, noise, f_out=F_OUT):
    """Free-running DCO jitter 2*L(f)/(2*pi*f_out)**2, in s**2/Hz."""
    f = np.asarray(f, dtype=float)
    phase = 2 * (noise.white / f ** 2 + noise.flicker / f ** 3)
    return phase / (2 * np.pi * f_out) ** 2


def fine_quantisation_psd(f, kdco, f_out=F_OUT, f_ref=F_REF):
    """Fine-code rounding, Kdco**2/12 held a reference cycle, as jitter in s**2/Hz."""
    f = np.asarray(f, dtype=float)
    frequency = _positive("kdco", kdco) ** 2 / 12 * 2 / f_ref * np.sinc(f / f_ref) ** 2
    return frequency / f ** 2 / (2 * np.pi * f_out) ** 2


def integrated_jitter(f, psd, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS jitter, s: square root of the PSD integrated from low to high."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2:
        raise ModelError("frequency and PSD must be arrays of equal length")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise ModelError("PSD holds NaN or a negative value")
    if f[0] > low * 1.0001 or f[-1] < high * 0.9999:
        raise ModelError(f"PSD covers {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g} Hz")
    keep = (f >= low * 0.9999) & (f <= high * 1.0001)
    return float(np.sqrt(np.trapezoid(psd[keep], f[keep])))


def jitter_terms(kdco, noise, kp_num=TRACK.kp_num, ki_num=TRACK.ki_num, norm=NORM_UNITY,
                 points=4000, **timing):
    """TDC (low-pass), DCO and fine-bank (high-pass) jitter in s, and their sum in quadrature."""
    f = np.geomspace(JITTER_LOW, JITTER_HIGH, points)
    low_pass = np.abs(response(closed_loop(kdco, kp_num, ki_num, norm, **timing), f)) ** 2
    high_pass = np.abs(response(error_transfer(kdco, kp_num, ki_num, norm, **timing), f)) ** 2
    terms = {
        "tdc":  integrated_jitter(f, tdc_quantisation_psd(f) * low_pass),
        "dco":  integrated_jitter(f, dco_psd(f, noise) * high_pass),
        "fine": integrated_jitter(f, fine_quantisation_psd(f, kdco) * high_pass),
    }
    terms["total"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return terms


# ---------------------------------------------------------------------------------------------
# Time-domain loop
# ---------------------------------------------------------------------------------------------

@dataclass
class Record:
    time: np.ndarray         # reference edges, s
    phase: np.ndarray        # DCO phase at each edge, TDC steps against the ideal reference
    tdc: np.ndarray          # integer TDC reading at each edge
    error: np.ndarray        # detector output, half steps
    code: np.ndarray         # fine code computed from each sample
    frequency: np.ndarray    # DCO frequency over each reference cycle, Hz
    target: int              # TDC code whose lower boundary is the lock point
    lock_point: float        # that boundary, TDC steps

    @property
    def phase_error(self):
        """Phase error at each reference edge, TDC steps from the lock point."""
        return self.phase - self.lock_point


def linear_curve(kdco, f_centre=F_OUT, code_centre=127.5):
    """Tuning curve f(code) = f_centre - Kdco*(code - code_centre): a set bit lowers f."""
    return f_centre - _positive("kdco", kdco) * (np.arange(CODES) - code_centre)


def curve_kdco(curve, f_out=F_OUT, span=8):
    """Kdco of a tuning curve by a straight fit over span codes each side of f_out."""
    curve = _curve(curve)
    centre = int(np.argmin(np.abs(curve - f_out)))
    low, high = max(centre - span, 0), min(centre + span, CODES - 1)
    slope = np.polyfit(np.arange(low, high + 1), curve[low:high + 1], 1)[0]
    return abs(float(slope))


def _curve(curve):
    """A tuning curve, checked for length and NaN."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES,):
        raise ModelError(f"tuning curve must hold {CODES} frequencies")
    if not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise ModelError("tuning curve holds NaN or a non-positive frequency")
    return curve


def _tdc_edges(tdc_steps):
    """Fractions of a DCO period where each TDC code starts."""
    if tdc_steps is None:
        return np.arange(STEPS) / STEPS
    steps = np.asarray(tdc_steps, dtype=float)
    if steps.shape != (STEPS,) or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ModelError(f"TDC steps must be {STEPS} positive widths")
    return np.concatenate(([0.0], np.cumsum(steps)[:-1] / steps.sum()))


def frequency_noise(cycles, noise, seed, f_ref=F_REF):
    """DCO phase added in each reference cycle by white and flicker FM noise, in DCO cycles."""
    rng = np.random.default_rng(seed)
    white = rng.normal(0.0, np.sqrt(noise.white / f_ref), cycles)
    if noise.flicker <= 0:
        return white
    length = 1 << int(np.ceil(np.log2(max(cycles, 2))))
    f = np.fft.rfftfreq(length, 1 / f_ref)
    density = np.zeros_like(f)
    density[1:] = 2 * noise.flicker / f[1:]
    spectrum = np.sqrt(density * length * f_ref / 2) \
        * (rng.normal(size=f.size) + 1j * rng.normal(size=f.size)) / np.sqrt(2)
    flicker = np.fft.irfft(spectrum, length)[:cycles]
    return white + flicker / f_ref


def simulate(curve, cycles, *, norm=NORM_UNITY, track=TRACK, acquire=ACQUIRE, shift=SHIFT,
             phase_error=12.0, target=0, code=None, noise=None, seed=1, latency=LATENCY,
             sync=SYNC, tdc_steps=None, f_ref=F_REF, divide=DIVIDE, idle=0):
    """Run the quantised loop for a number of reference cycles from a phase error in TDC steps.

    The first idle samples leave the filter untouched, as the logic's samples before its
    reference is set."""
    curve = _curve(curve)
    if int(cycles) != cycles or cycles < 1:
        raise ModelError("cycles must be a positive whole number")
    if not 0 <= sync < 1 or latency < 0:
        raise ModelError("sync must lie in [0, 1) and latency be at least 0")
    if not 1 <= norm <= NORM_MAX:
        raise ModelError(f"norm must lie in 1..{NORM_MAX}")
    if int(idle) != idle or idle < 0:
        raise ModelError("idle must be a whole number of samples, at least 0")
    edges = _tdc_edges(tdc_steps)
    f_target = f_ref * divide
    if code is None:
        code = int(np.argmin(np.abs(curve - f_target)))
    if not 0 <= code < CODES:
        raise ModelError("starting code outside the fine range")
    drift = np.zeros(cycles) if noise is None else frequency_noise(cycles, noise, seed, f_ref)

    # state: phase in DCO cycles, integrator in 2**-FRACTION LSB
    whole, code_in_period = divmod(int(target), STEPS)
    lock_point = (whole + edges[code_in_period]) * STEPS
    one = 1 << FRACTION
    phase = np.empty(cycles + 1)
    phase[0] = (lock_point + phase_error) / STEPS
    integrator = int(code) << FRACTION
    codes = np.empty(cycles + 1, dtype=int)
    tdc = np.empty(cycles + 1, dtype=int)
    error = np.empty(cycles + 1, dtype=int)
    frequency = np.empty(cycles)
    applied = [int(code)] * (latency + 2)

    for k in range(cycles + 1):
        whole = np.floor(phase[k])
        tdc[k] = int(whole) * STEPS + int(np.searchsorted(edges, phase[k] - whole, "right")) - 1
        error[k] = 2 * (tdc[k] - target) + 1

        # PI filter, gears and bumpless shift
        # The code rounds half up and the integrator step is floored (shift right by 6, the
        # norm's fraction), so a run matches the RTL bit for bit only with the same rounding.
        if k < idle:
            codes[k] = integrator >> FRACTION
        else:
            gear = acquire if shift and k < shift else track
            total = integrator + gear.kp_num * norm * error[k]
            codes[k] = min(max((total + one // 2) >> FRACTION, 0), CODES - 1)
            integrator += (gear.ki_num * norm * error[k]) >> 6
            if shift and k == shift - 1:
                integrator += (acquire.kp_num - track.kp_num) * norm * error[k]
            integrator = min(max(integrator, 0), CODES * one - 1)
        if k == cycles:
            break

        # DCO over the cycle: the old code until the update lands
        applied.append(int(codes[k]))
        previous, current = applied[-latency - 2], applied[-latency - 1]
        frequency[k] = sync * curve[previous] + (1 - sync) * curve[current] \
            + drift[k] * f_ref
        phase[k + 1] = phase[k] + frequency[k] / f_ref - divide

    return Record(time=np.arange(cycles + 1) / f_ref, phase=phase * STEPS, tdc=tdc, error=error,
                  code=codes, frequency=frequency, target=int(target), lock_point=lock_point)


def lock_time(record, f_target=F_OUT):
    """Lock time of a simulated run, by the measurement used on transistors."""
    return measure.lock_time(record.time, record.frequency, record.phase, f_target=f_target,
                             phase_target=record.lock_point)


# ---------------------------------------------------------------------------------------------
# Jitter from the time-domain phase record
# ---------------------------------------------------------------------------------------------

def phase_record_jitter(phase_steps, settle=0, f_out=F_OUT, f_ref=F_REF, segment=1 << 14):
    """RMS jitter of a phase record (TDC steps a reference edge) from 10 kHz to 50 MHz, s."""
    phase = np.asarray(phase_steps, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise ModelError("phase record must be a 1-D array without NaN")
    phase = phase[settle:]
    if f_ref / segment > JITTER_LOW or phase.size < segment:
        raise ModelError(f"phase record needs {segment} settled samples for 10 kHz resolution, "
                         f"has {phase.size}")
    seconds = phase * tdc_step(f_out)
    f, psd = signal.welch(seconds, fs=f_ref, nperseg=segment, detrend="linear")
    return integrated_jitter(f, psd, JITTER_LOW, min(JITTER_HIGH, f[-1]))
