# ---------------------------------------------------------------------------------------------
# test_outdiv_bench.py   deck of the output divider bench
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bench_outdiv  # noqa: E402


class Context:
    workdir = Path("/run")
    vdd = 1.8

    def includes(self, *levels):
        return ""


def test_deck_selects_klu_and_keeps_only_written_vectors():
    lines = bench_outdiv.deck(Context(), "kit_cells.spice").splitlines()
    control = lines.index(".control")
    assert any(line.startswith(".options klu") for line in lines[:control])
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written


def test_schedule_switches_every_ordered_mode_pair_once():
    dwells, en_fall, stop = bench_outdiv.schedule()
    pairs = [(previous, mode) for _, _, mode, previous in dwells[1:]]
    assert len(pairs) == len(set(pairs)) == 12
    assert dwells[-1][1] == en_fall and stop > en_fall
