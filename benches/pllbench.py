#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# pllbench.py   command benches of tolringclock
# ---------------------------------------------------------------------------------------------

import importlib
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402

BENCHES = ("ring", "ring_drift", "retime", "tdc", "tree", "model", "loop", "outdiv", "logic", "saff")
NO_CORNER = ("logic",)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: pllbench.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[1]
    try:
        with spice.MemoryWatch() as memory:
            context = None if name in NO_CORNER else spice.Context.from_env()
            module = importlib.import_module(f"bench_{name}")
            module.run(context)
    except Exception:
        traceback.print_exc()
        return 1
    spice.figure("cpu_minutes", spice.cpu_minutes())
    spice.figure("peak_memory_gb", memory.gigabytes())
    spice.figure("largest_process_gb", spice.largest_process_gb())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
