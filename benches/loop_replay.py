# ---------------------------------------------------------------------------------------------
# loop_replay.py   recorded logic inputs for a run started in lock
# ---------------------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

WIDTH = 64                     # din bits of pll_cosim
CLOCKS = (0, 1, 2)             # ckr, ckdiv and ref_in
DATA = 4                       # din bits from here on are sampled by the clocks


class ReplayError(RuntimeError):
    pass


def level_at(signal, instant):
    """Value of a logic signal at instant, a change at instant included."""
    times, values = signal
    index = np.searchsorted(times, instant, side="right") - 1
    if index < 0:
        raise ReplayError(f"logic signal read at {instant:.4e} s, before its first value")
    return int(values[index])


def replay_words(signals, names, cut):
    """Input words of the logic at each change before cut, as pll_cosim's +replay file reads them.

    signals maps a name to (times, values) as read from an eprvcd file, and names gives the
    signal of din bit k at index k. A rising clock on the same instant as a data bit's change
    leaves unknown whether the logic took the old or the new data, so it raises; clocks and
    reset that move together are taken together, as every flop reads the values before them."""
    if not names or len(names) > WIDTH:
        raise ReplayError(f"{len(names)} input bits, not 1 to {WIDTH}")
    missing = [name for name in names if name not in signals]
    if missing:
        raise ReplayError("no recorded input " + " ".join(missing))

    changes = {}
    for bit, name in enumerate(names):
        for instant in signals[name][0]:
            if instant < cut:
                changes.setdefault(float(instant), set()).add(bit)
    if not changes:
        raise ReplayError(f"no input change before {cut:.4e} s")

    words = []
    for instant in sorted(changes):
        moved = changes[instant]
        rising = [bit for bit in CLOCKS if bit in moved and bit < len(names)
                  and level_at(signals[names[bit]], instant) == 1]
        if instant > 0 and rising and any(bit >= DATA for bit in moved):
            raise ReplayError(f"bits {sorted(moved)} change together at {instant:.4e} s")
        text = ["0"] * WIDTH
        for bit, name in enumerate(names):
            level = level_at(signals[name], instant)
            text[WIDTH - 1 - bit] = "x" if level < 0 else str(level)
        words.append("".join(text))
    return words


def write_replay(path, signals, names, cut):
    """Write the replay file of a recorded run up to cut; returns the number of words."""
    words = replay_words(signals, names, cut)
    Path(path).write_text("\n".join(words) + "\n")
    return len(words)
