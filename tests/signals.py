# ---------------------------------------------------------------------------------------------
# signals.py   synthetic waveforms for the measurement tests
# ---------------------------------------------------------------------------------------------

import numpy as np


def clock(edges, ramp=20e-12, step=1e-12):
    """A 0 to 1 V clock with the given rising edges, falling half way between them."""
    edges = np.asarray(edges)
    falls = edges[:-1] + np.diff(edges) / 2
    t = np.arange(edges[0] - 100e-12, edges[-1] + 100e-12, step)
    corners = np.sort(np.concatenate((edges - ramp / 2, edges + ramp / 2,
                                      falls - ramp / 2, falls + ramp / 2)))
    levels = np.zeros(corners.size)
    levels[1::4], levels[2::4] = 1.0, 1.0
    return t, np.interp(t, corners, levels)
