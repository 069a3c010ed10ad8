# ---------------------------------------------------------------------------------------------
# test_memory_watch.py   peak resident memory of a bench's process tree
# ---------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

HOLD = ("import sys, time; block = bytearray(int(sys.argv[1]) * 2 ** 20); "
        "block[::4096] = b'1' * len(block[::4096]); time.sleep(1.2)")


def children_peak(sizes_mb):
    """Peak of the children alone: the watch's reading less this process's own size, which the
    test runner moves between calls."""
    with spice.MemoryWatch(interval=0.2) as memory:
        own = spice.MemoryWatch.resident()
        children = [subprocess.Popen([sys.executable, "-c", HOLD, str(size)]) for size in sizes_mb]
        for child in children:
            child.wait()
    return (memory.peak - own) / 2 ** 20


def test_children_side_by_side_add_up():
    interpreters = children_peak([0, 0])
    both = children_peak([200, 300])
    assert 0.9 * 500 <= both - interpreters <= 1.15 * 500


def test_one_child_is_not_counted_twice():
    interpreter = children_peak([0])
    one = children_peak([300])
    assert 0.9 * 300 <= one - interpreter <= 1.15 * 300


def test_unknown_process_fails():
    with pytest.raises(spice.SimulationError, match="not found"):
        spice.MemoryWatch.resident(root=2 ** 30)
