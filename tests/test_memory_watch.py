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


def peak_with_children(sizes_mb):
    with spice.MemoryWatch(interval=0.2) as memory:
        children = [subprocess.Popen([sys.executable, "-c", HOLD, str(size)]) for size in sizes_mb]
        for child in children:
            child.wait()
    return memory.gigabytes() * 1024


def test_children_side_by_side_add_up():
    alone = peak_with_children([0])
    both = peak_with_children([200, 300])
    assert 500 <= both - alone <= 560


def test_one_child_is_not_counted_twice():
    alone = peak_with_children([0])
    one = peak_with_children([300])
    assert 300 <= one - alone <= 330


def test_unknown_process_fails():
    with pytest.raises(spice.SimulationError, match="not found"):
        spice.MemoryWatch.resident(root=2 ** 30)
