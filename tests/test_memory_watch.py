# ---------------------------------------------------------------------------------------------
# test_memory_watch.py   peak resident memory of a bench's process tree
# ---------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

# Each child touches every page of its block, prints its own resident size in kB, and waits.
HOLD = ("import sys, time; block = bytearray(int(sys.argv[1]) * 2 ** 20); "
        "block[::4096] = b'1' * len(block[::4096]); "
        "print([line.split()[1] for line in open('/proc/self/status') "
        "if line.startswith('VmRSS:')][0], flush=True); time.sleep(1.2)")


def watched(sizes_mb):
    """Peak of the children as the watch reads it, less this process's own size, which the test
    runner moves between calls, and the children's own sizes as each reports it, in MB."""
    with spice.MemoryWatch(interval=0.2) as memory:
        own = spice.MemoryWatch.resident()
        children = [subprocess.Popen([sys.executable, "-c", HOLD, str(size)],
                                     stdout=subprocess.PIPE, text=True) for size in sizes_mb]
        reported = [int(child.communicate()[0]) / 1024 for child in children]
    return (memory.peak - own) / 2 ** 20, reported


def test_children_side_by_side_add_up():
    reading, reported = watched([200, 300])
    assert reported[0] >= 200 and reported[1] >= 300
    assert sum(reported) * 0.98 <= reading <= sum(reported) * 1.02


def test_one_child_is_not_counted_twice():
    reading, reported = watched([300])
    assert reported[0] >= 300
    assert reported[0] * 0.98 <= reading <= reported[0] * 1.02


def test_unknown_process_fails():
    with pytest.raises(spice.SimulationError, match="not found"):
        spice.MemoryWatch.resident(root=2 ** 30)
