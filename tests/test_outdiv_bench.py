# ---------------------------------------------------------------------------------------------
# test_outdiv_bench.py   deck of the output divider bench
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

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


def test_common_mode_deck_steps_one_copy_and_crosses_the_taps():
    lines = bench_outdiv.cm_deck(Context()).splitlines()
    sources = [line for line in lines if line.startswith("btap")]
    assert len(sources) == 4
    assert all(("min(max(" in line) == line.split()[0].endswith("b") for line in sources)
    buffers = [line.split() for line in lines if line.startswith("xtb")]
    assert [words[1:3] for words in buffers] == [["tap0a", "tap12a"], ["tap12a", "tap0a"],
                                                 ["tap0b", "tap12b"], ["tap12b", "tap0b"]]
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written


def test_edge_moves_known_answer():
    time = np.linspace(0, 4e-9, 40001)
    phase = 2 * np.pi * bench_outdiv.F_DCO * time
    reference = np.sin(phase)
    moved = np.sin(phase + np.where(time > 1e-9, 2 * np.pi * bench_outdiv.F_DCO * 0.3e-12, 0.0))
    largest = bench_outdiv.edge_moves(time, reference, moved, 0.0, 1e-9, 3e-9)
    assert abs(largest - 0.3e-12) < 0.01e-12
