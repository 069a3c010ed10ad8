# ---------------------------------------------------------------------------------------------
# rotary.py   analytical phase noise of the rotary ring
# ---------------------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy import special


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


# ---------------------------------------------------------------------------------------------
# Line geometry
# ---------------------------------------------------------------------------------------------

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9


@dataclass(frozen=True)
class Metal:
    """A routing layer: sheet resistance (ohm/sq), thickness (m), area (F/m2) and edge (F/m)
    capacitance to substrate."""
    name: str
    sheet_resistance: float
    thickness: float
    area_capacitance: float
    edge_capacitance: float

    @property
    def resistivity(self):
        return self.sheet_resistance * self.thickness


# the kit's nominal technology LEF (sky130_fd_sc_hd__nom.tlef)
MET4 = Metal("met4", 0.047, 0.8e-6, 8.41537e-6, 36.676e-12)
MET5 = Metal("met5", 0.0285, 1.2e-6, 6.32063e-6, 38.851e-12)


@dataclass(frozen=True)
class LineSection:
    """One segment of one line of the pair, as the lumped pi section sees it."""
    length: float
    inductance: float
    capacitance: float
    resistance: float
    z0: float
    q: float


def _positive(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")


# thesis, section 3.5.2.2, equation 3.14
def pair_inductance(spacing, width, thickness):
    """Loop inductance per length of the strip pair, L = mu0/pi*ln(pi*s/(w+t)+1), H/m.

    Each line of the pair carries half of it in the odd mode."""
    _positive(spacing=spacing, width=width, thickness=thickness)
    return MU0 / np.pi * np.log(np.pi * spacing / (width + thickness) + 1)


# coplanar strips in one dielectric, by conformal mapping
def strip_coupling(spacing, width, permittivity=OXIDE_PERMITTIVITY):
    """Capacitance per length between two coplanar strips, C = eps0*er*K(k')/K(k),
    k = s/(s+2w), F/m."""
    _positive(spacing=spacing, width=width, permittivity=permittivity)
    k = spacing / (spacing + 2 * width)
    return EPS0 * permittivity * special.ellipk(1 - k ** 2) / special.ellipk(k ** 2)


def line_capacitance(metal, spacing, width, permittivity=OXIDE_PERMITTIVITY):
    """Odd-mode capacitance per length of one line, C = Ca*w + 2*Ce + 2*Cm, F/m.

    The odd mode puts a virtual ground midway, so the coupling counts twice."""
    _positive(width=width)
    return (metal.area_capacitance * width + 2 * metal.edge_capacitance
            + 2 * strip_coupling(spacing, width, permittivity))


def skin_depth(resistivity, frequency):
    """delta = sqrt(rho/(pi*f*mu0)), m."""
    _positive(resistivity=resistivity, frequency=frequency)
    return float(np.sqrt(resistivity / (np.pi * frequency * MU0)))


# The current is taken to flow within one skin depth of one face, as in the usual model of
# an on-chip spiral, so the factor is pessimistic for a strip that carries current on both faces.
def line_resistance(metal, width, frequency):
    """Series resistance per length of one line, R = rho/(w*delta*(1-exp(-t/delta))), ohm/m."""
    _positive(width=width)
    delta = skin_depth(metal.resistivity, frequency)
    return metal.resistivity / (width * delta * (1 - np.exp(-metal.thickness / delta)))


# thesis, equation 2.7, lossless
def characteristic_impedance(inductance, capacitance):
    """Z0 = sqrt(L/C), ohm, for totals or per-length values alike."""
    _positive(inductance=inductance, capacitance=capacitance)
    return float(np.sqrt(inductance / capacitance))


# thesis, equation 3.20, with the wave's delay through one section fixed by the frequency:
# the wave passes 2*N sections a period, so sqrt(L*Ctotal) = 1/(2*N*f) and Z0 = 2*N*f*L.
def loaded_impedance(inductance, frequency, stages):
    """Loaded Z0 of a ring of N stages at frequency f, Z0 = 2*N*f*L, ohm."""
    _positive(inductance=inductance, frequency=frequency, stages=stages)
    return 2 * stages * frequency * inductance


# thesis, appendix B, equation B.27
def line_q(inductance, resistance, frequency):
    """Q = omega*L/R."""
    _positive(inductance=inductance, resistance=resistance, frequency=frequency)
    return 2 * np.pi * frequency * inductance / resistance


# thesis, equation 3.22
def loaded_q(q_line, stages):
    """Q = Ql*(1-(pi/(2n))**2) for a line lumped at n stages."""
    _positive(q_line=q_line, stages=stages)
    return q_line * (1 - (np.pi / (2 * stages)) ** 2)


def line_section(metal, width, spacing, length, frequency, permittivity=OXIDE_PERMITTIVITY):
    """L, C, R, Z0 and Q of one segment of one line of the pair at frequency."""
    _positive(length=length)
    inductance = pair_inductance(spacing, width, metal.thickness) / 2
    capacitance = line_capacitance(metal, spacing, width, permittivity)
    resistance = line_resistance(metal, width, frequency)
    return LineSection(length=length, inductance=inductance * length,
                       capacitance=capacitance * length, resistance=resistance * length,
                       z0=characteristic_impedance(inductance, capacitance),
                       q=line_q(inductance, resistance, frequency))
