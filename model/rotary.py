# ---------------------------------------------------------------------------------------------
# rotary.py   analytical phase noise of the rotary ring
# ---------------------------------------------------------------------------------------------

import numpy as np


# 18 GHz-36 GHz Rotary Traveling Wave Voltage Controlled Oscillator in a CMOS Technology
# (doctoral thesis), section 4.3.1, equation 4.20. It holds in the 1/f**2 region only, and
# noise_density is iT**2/df, the differential noise current of all N gain stages together.
def analytical_phase_noise(z0, stages, p_diss, q_loaded, noise_density, f0, offset):
    """L = 10*log10(4*Z0*(iT**2/df)/(N*Pdiss*QL**2)*(f0/offset)**2), dBc/Hz."""
    values = dict(z0=z0, stages=stages, p_diss=p_diss, q_loaded=q_loaded,
                  noise_density=noise_density, f0=f0, offset=offset)
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    ratio = 4 * z0 * noise_density / (stages * p_diss * q_loaded ** 2)
    return float(10 * np.log10(ratio * (f0 / offset) ** 2))
