# ---------------------------------------------------------------------------------------------
# test_loop_replay.py   replay words from recorded logic inputs
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loop_replay import ReplayError, replay_words, write_replay  # noqa: E402


def signal(*changes):
    times, values = zip(*changes)
    return np.array(times, dtype=float), np.array(values)


NAMES = ["ckr", "ckdiv", "ref", "rst", "d4", "d5"]


def recorded():
    return {"ckr": signal((0, 0), (5e-9, 1), (8e-9, 0)),
            "ckdiv": signal((0, 0)),
            "ref": signal((0, 0), (2e-9, 1), (7e-9, 0)),
            "rst": signal((0, 0), (1e-9, 1)),
            "d4": signal((0, 0), (3e-9, 1)),
            "d5": signal((0, -1), (4e-9, 0))}


def test_words_in_time_order_with_every_level():
    words = replay_words(recorded(), NAMES, 7.5e-9)
    tails = [word[-6:] for word in words]
    # bit 5 first, each word after one change: 0, rst, ref, d4, d5, ckr, ref falling
    assert tails == ["x00000", "x01000", "x01100", "x11100", "011100", "011101", "011001"]
    assert all(word[:-6] == "0" * 58 for word in words)


def test_cut_keeps_only_earlier_changes():
    assert len(replay_words(recorded(), NAMES, 4.5e-9)) == 5
    assert len(replay_words(recorded(), NAMES, 9e-9)) == 8


def test_clock_rising_with_data_fails():
    signals = recorded()
    signals["d4"] = signal((0, 0), (5e-9, 1))
    with pytest.raises(ReplayError, match="change together"):
        replay_words(signals, NAMES, 9e-9)


def test_clock_falling_with_data_passes():
    signals = recorded()
    signals["d4"] = signal((0, 0), (8e-9, 1))
    assert replay_words(signals, NAMES, 9e-9)[-1][-6:] == "011000"


def test_missing_or_empty_record_fails(tmp_path):
    signals = recorded()
    del signals["d5"]
    with pytest.raises(ReplayError, match="no recorded input d5"):
        replay_words(signals, NAMES, 9e-9)
    with pytest.raises(ReplayError, match="no input change"):
        replay_words(recorded(), NAMES, -1.0)
    with pytest.raises(ReplayError, match="input bits"):
        replay_words(recorded(), [], 9e-9)


def test_file_holds_one_word_a_line(tmp_path):
    count = write_replay(tmp_path / "replay.txt", recorded(), NAMES, 9e-9)
    lines = (tmp_path / "replay.txt").read_text().splitlines()
    assert count == len(lines) == 8 and all(len(line) == 64 for line in lines)
