# ---------------------------------------------------------------------------------------------
# loop_waves.py   logic and analog waveforms of a loop run
# ---------------------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import spice
from loop_deck import F_NOM, F_REF, STATE_LOOP, STEPS, TIED, TIES, LoopError
from model import measure


# ---------------------------------------------------------------------------------------------
# Logic waveforms
# ---------------------------------------------------------------------------------------------

def read_vcd(path):
    """Signals of an ngspice eprvcd file: name -> (times in s, values 0, 1 or -1 unknown)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LoopError(f"no logic waveform {path}")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    codes, events, scale, now, header = {}, {}, None, 0.0, True
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if header:
            if words[0] == "$timescale":
                text = "".join(word for word in words[1:] if word != "$end")
                digits = "".join(ch for ch in text if ch.isdigit())
                scale = int(digits or 1) * units[text[len(digits):]]
            elif words[0] == "$var":
                codes[words[3]] = words[4]
                events[words[4]] = ([], [])
            elif words[0] == "$enddefinitions":
                header = False
            continue
        if words[0].startswith("#"):
            now = int(words[0][1:]) * scale
        elif words[0][0] in "01xXzZ" and words[0][1:] in codes:
            times, values = events[codes[words[0][1:]]]
            times.append(now)
            values.append({"0": 0, "1": 1}.get(words[0][0], -1))
    if scale is None or not events:
        raise LoopError(f"logic waveform {path} has no timescale or no signal")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in events.items()}


def value_before(signal, instants):
    """Value of a logic signal just before each instant."""
    times, values = signal
    index = np.searchsorted(times, instants, side="left") - 1
    if np.any(index < 0):
        raise LoopError("logic signal read before its first value")
    return values[index]


def word(signals, names, instants):
    """Unsigned word from bits named LSB first, -1 where a bit is unknown."""
    bits = np.array([value_before(signals[name], instants) for name in names])
    total = np.zeros(len(instants), dtype=int)
    for position, row in enumerate(bits):
        total += row.clip(0) << position
    total[np.any(bits < 0, axis=0)] = -1
    return total


def logic_samples(signals):
    """What the logic takes at each rising ckr edge, and what it shows after it: codes, state
    (read just before the edge), lock and the read-back register."""
    times, values = signals["i_0"]
    rising = times[1:][(values[1:] == 1) & (values[:-1] == 0)]
    if rising.size == 0:
        raise LoopError("the logic clock never rose")
    after = np.append(rising[1:], rising[-1] + 1 / F_REF) - 1e-12
    return {
        "ckr": rising,
        "q": np.array([value_before(signals[f"i_{17 + j}"], rising) for j in range(24)]).T,
        "cnt0": word(signals, [f"i_{41 + b}" for b in range(8)], rising),
        "cnt12": word(signals, [f"i_{49 + b}" for b in range(8)], rising),
        "coarse": word(signals, [f"d_c{b}" for b in range(5)], after),
        "fine": word(signals, [f"d_fine{b}" for b in range(8)], after),
        "state": word(signals, [f"d_state{b}" for b in range(4)], rising),
        "lock": value_before(signals["d_lock"], after),
        "rdata": word(signals, [f"d_rdata{b}" for b in range(8)], after),
        "ties": {name: value_before(signals[f"d_{name}"], after) for name in TIED},
    }


def check_ties(logic):
    """The analog level's static pins are tied at the reset values of the logic's outputs; a
    run in which the logic drives another value fails."""
    for name, pin in TIED.items():
        wrong = logic["ties"][name] != TIES[pin]
        if np.any(wrong):
            raise LoopError(f"the logic drives {name} to {logic['ties'][name][wrong][0]}, the "
                            f"bench ties {pin} to {TIES[pin]}")


def loop_start(logic):
    """Index of the first logic sample taken in the loop state."""
    inside = np.nonzero(logic["state"] == STATE_LOOP)[0]
    if inside.size == 0:
        raise LoopError("the sequencer never reached the loop state")
    return int(inside[0])


def sample_index(sampling, logic, index):
    """Sampling edge that logic sample index belongs to."""
    owner = np.searchsorted(sampling, logic["ckr"][index]) - 1
    if owner < 0:
        raise LoopError("a logic sample precedes every sampling edge")
    return int(owner)


# ---------------------------------------------------------------------------------------------
# Analog waveforms
# ---------------------------------------------------------------------------------------------

@dataclass
class Waves:
    time: np.ndarray
    oscillator: np.ndarray           # rising tap-0 crossings, TAP0 - TAP12 through zero
    sampling: np.ndarray             # rising FL0 crossings, the samplers' instant
    ckr: np.ndarray
    output: np.ndarray               # rising clk_out crossings
    tap12: np.ndarray = field(default_factory=lambda: np.array([]))   # TAP12 - TAP0 rising


def edges_or_none(time, values, level):
    try:
        return measure.crossings(time, values, level)
    except measure.MeasureError:
        return np.array([])


def read_waves(workdir, name, vdd):
    time, values = spice.read_wrdata(Path(workdir) / f"{name}_wave.dat")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    if values.shape[1] == 1:
        empty = np.array([])
        return Waves(time=time, oscillator=edges_or_none(time, values[:, 0], 0.0),
                     sampling=empty, ckr=empty, output=empty,
                     tap12=edges_or_none(time, -values[:, 0], 0.0))
    if values.shape[1] != 4:
        raise LoopError(f"{name}_wave.dat holds {values.shape[1]} columns, not 4")
    return Waves(time=time,
                 oscillator=edges_or_none(time, values[:, 0], 0.0),
                 sampling=edges_or_none(time, values[:, 1], vdd / 2),
                 ckr=edges_or_none(time, values[:, 2], vdd / 2),
                 output=edges_or_none(time, values[:, 3], vdd / 2),
                 tap12=edges_or_none(time, -values[:, 0], 0.0))


def dwell_frequency(waves, start, stop):
    """Mean oscillator frequency over the whole periods between start and stop.

    Every rising tap-0 crossing in the window counts, so a window that holds only two or
    three crossings still gives a frequency."""
    edges = waves.oscillator[(waves.oscillator >= start) & (waves.oscillator <= stop)]
    if edges.size < 2:
        raise LoopError(f"no whole oscillator period from {start:.3e} to {stop:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_steps(waves, period=1 / F_NOM):
    """DCO phase at each sampling instant in TDC steps, unwrapped."""
    return measure.phase_error_steps(waves.sampling, waves.oscillator, period)


def nearest_target(phase, target):
    """The lock point target + 24 n nearest the settled phase."""
    return target + STEPS * np.round((np.mean(phase) - target) / STEPS)
