# ---------------------------------------------------------------------------------------------
# bench_ring_drift.py   ring frequency over 40 ns after a forward start
# ---------------------------------------------------------------------------------------------

import numpy as np

import spice
from bench_ring import (BUFFER, HEAVY_BITS, HEAVY_BUFFER, MAX_STEP, buffered, control_block,
                        fine_bits, kick, ring_instance, static_controls, supplies, tap_loads)
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

COARSE = 8                     # bits 0 to 2 and 4 off, so most plates rest on their keepers
FINE = 128
F_NOMINAL = 2.4e9
STOP = 40e-9
KICK_CYCLES = 2
PERIODS = 8                    # periods a frequency window
SETTLED = 10e-9                # first reference edge of the loop bench's runs in lock


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def deck(context, cells):
    lines = ["ring drift", context.includes("rtwo_ring.spice"), f".include {cells}", supplies()]
    for bit in range(5):
        lines.append(buffered(f"c{bit}", f"c{bit}", "0 {vdd}" if (COARSE >> bit) & 1 else "0 0",
                              HEAVY_BUFFER if bit in HEAVY_BITS else BUFFER))
    for level in (0, 1):
        lines.append(buffered(f"f{level}", f"f{level}", "0 {vdd}" if level else "0 0"))
    lines += [static_controls(), ring_instance([f"f{bit}" for bit in fine_bits(FINE)]),
              tap_loads()]

    # forward start: every tap pulled low in turn for two cycles
    period = 1.0 / F_NOMINAL
    for tap in range(24):
        phase = (tap / 24 + 0.25) % 1.0
        pulses = [0.1e-9 + (phase + cycle) * period for cycle in range(KICK_CYCLES)]
        lines.append(kick(f"kd{tap}", tap, pulses, period / 2))

    lines.append(control_block(context.workdir, "ring_drift", STOP, MAX_STEP,
                               ["v(tap0)", "v(tap12)"]))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------------------------

def window_frequencies(time, volts):
    """Start time and frequency of each run of PERIODS whole periods of the differential tap."""
    rising = measure.crossings(time, volts, 0.0, rising=True)
    count = (rising.size - 1) // PERIODS
    if count < 2:
        raise measure.MeasureError("fewer than two frequency windows")
    starts = rising[:count * PERIODS:PERIODS]
    ends = rising[PERIODS:(count + 1) * PERIODS:PERIODS]
    return starts, PERIODS / (ends - starts)


def drift_ppm(starts, frequencies, settled=SETTLED):
    """Largest departure from the last window's frequency among the windows from settled on."""
    late = starts >= settled
    if np.count_nonzero(late) < 2:
        raise measure.MeasureError("fewer than two windows after the settling time")
    return float(1e6 * np.max(np.abs(frequencies[late] / frequencies[-1] - 1)))


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    cells = spice.kit_cells([BUFFER, HEAVY_BUFFER], context.workdir / "ring_cells.spice")
    spice.run(deck(context, cells), context.workdir, "ring_drift")
    time, values = spice.read_wrdata(context.workdir / "ring_drift.dat")
    starts, frequencies = window_frequencies(time, values[:, 0] - values[:, 1])
    for start, frequency in zip(starts, frequencies):
        spice.note(f"{start * 1e9:6.2f} ns: {frequency / 1e9:.6f} GHz")
    spice.figure("drift_ppm", drift_ppm(starts, frequencies))
    spice.figure("f_end_ghz", frequencies[-1] / 1e9)
