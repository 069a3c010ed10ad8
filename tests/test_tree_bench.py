# ---------------------------------------------------------------------------------------------
# test_tree_bench.py   known-answer tests of the tree bench's helpers
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_tree  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
HEADER = "\n".join(["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
                    ".include models.spice", ".option seed=1 ", ".temp 27"]) + "\n"


# ---------------------------------------------------------------------------------------------
# Tree netlist
# ---------------------------------------------------------------------------------------------

def test_tree_keeps_every_stage_and_load_of_the_tdc_without_its_samplers():
    text, drivers = bench_tree.tree_netlist(bench_tree.TDC.read_text())
    lines = [line.split() for line in text.splitlines()]
    assert lines[0] == [".subckt", "tdc_tree", "FREF", "FL0", "FL12", "VDD", "VSS"]
    assert not any(words[-1] == "saff" for words in lines if words)
    pins = [words for words in lines if words and words[0].startswith("CPIN")]
    assert sorted(words[1] for words in pins) == sorted([f"CK{leaf}" for leaf in range(12)] * 2)
    assert all(words[3] == bench_tree.CLOCK_PIN for words in pins)
    assert len(drivers) == 27
    source = [line.split() for line in bench_tree.TDC.read_text().splitlines()]
    for prefix in ("CW", "XPAD", "XRET"):
        count = sum(1 for words in source if words and words[0].startswith(prefix))
        assert count > 0
        assert sum(1 for words in lines if words and words[0].startswith(prefix)) == count


def test_every_leaf_reaches_fref_through_root_half_and_quarter():
    _, drivers = bench_tree.tree_netlist(bench_tree.TDC.read_text())
    paths = bench_tree.leaf_paths(drivers)
    assert paths["CK4"] == ["CK4", "QUARTER1", "HALF0", "ROOT", "FREF"]
    assert paths["FL12"] == ["FL12", "QUARTER0", "HALF0", "ROOT", "FREF"]
    assert {paths[f"CK{leaf}"][1] for leaf in range(12)} == {f"QUARTER{q}" for q in range(4)}


def test_a_sampler_net_left_in_the_tree_fails():
    text = bench_tree.TDC.read_text().replace("XPAD0   VSS  FL0", "XPAD0   VSS  Q3")
    with pytest.raises(spice.SimulationError, match="sampler nets"):
        bench_tree.tree_netlist(text)


# ---------------------------------------------------------------------------------------------
# Mismatch header
# ---------------------------------------------------------------------------------------------

def test_header_gets_the_mismatch_and_the_bench_seed_ahead_of_the_models():
    text, own = bench_tree.mismatch_header(HEADER)
    assert own
    lines = text.splitlines()
    assert lines[0] == f".option seed={bench_tree.SEED}"
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert sum(line.lower().startswith(".option seed") for line in lines) == 1


def test_a_sample_header_keeps_its_own_seed():
    sample = HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=7")
    text, own = bench_tree.mismatch_header(sample)
    assert not own and text == sample


def test_a_header_without_the_switch_fails():
    with pytest.raises(spice.SimulationError, match="mismatch switch"):
        bench_tree.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))


# ---------------------------------------------------------------------------------------------
# Arrivals
# ---------------------------------------------------------------------------------------------

TIME = np.arange(0.0, bench_tree.STOP + 0.5e-12, 1e-12)


def pulse(rise, fall, width=60e-12):
    """A node that rises through half the supply at rise and falls through it at fall."""
    return VDD * (np.clip((TIME - rise) / width + 0.5, 0, 1) - np.clip((TIME - fall) / width + 0.5, 0, 1))


def test_arrival_is_the_crossing_after_the_rising_edge():
    arrival = bench_tree.arrival(TIME, pulse(0.4123e-9, 1.5e-9), VDD, "node")
    assert abs(arrival - 0.4123e-9) < 1e-15


def test_an_inverted_node_gives_its_falling_crossing():
    arrival = bench_tree.arrival(TIME, VDD - pulse(0.3e-9, 1.6e-9), VDD, "node")
    assert abs(arrival - 0.3e-9) < 1e-15


def test_a_glitch_after_the_edge_fails():
    wave = pulse(0.4e-9, 1.5e-9)
    wave[(TIME > 0.6e-9) & (TIME < 0.7e-9)] = 0
    with pytest.raises(spice.SimulationError, match="3 times"):
        bench_tree.arrival(TIME, wave, VDD, "node")


def test_a_node_not_settled_by_the_falling_edge_fails():
    wave = pulse(0.4e-9, 1.5e-9, width=2e-9)
    with pytest.raises(spice.SimulationError, match="not settled"):
        bench_tree.arrival(TIME, wave, VDD, "node")


# ---------------------------------------------------------------------------------------------
# Shares by level
# ---------------------------------------------------------------------------------------------

def test_level_parts_rebuild_each_deviation_and_find_a_late_quarter():
    _, drivers = bench_tree.tree_netlist(bench_tree.TDC.read_text())
    paths = bench_tree.leaf_paths(drivers)
    generator = np.random.default_rng(3)
    trees = 5
    arrivals = {"ROOT": np.full(trees, 100e-12)}
    arrivals.update({f"HALF{h}": 200e-12 + generator.normal(0, 1e-12, trees) for h in range(2)})
    arrivals.update({f"QUARTER{q}": arrivals[f"HALF{q // 2}"] + 80e-12 for q in range(4)})
    arrivals["QUARTER2"] = arrivals["QUARTER2"] + 2e-12
    arrivals.update({f"CK{leaf}": arrivals[f"QUARTER{leaf // 3}"] + 70e-12 for leaf in range(12)})
    deviation, parts = bench_tree.level_shares(arrivals, paths)
    assert deviation.shape == (12, trees)
    assert np.allclose(deviation, sum(parts.values()), atol=1e-18)
    assert np.allclose(parts["leaf"], 0, atol=1e-18)
    assert np.allclose(parts["quarter"][6:9], 1.5e-12) and np.allclose(parts["quarter"][:6], -0.5e-12)
    half = arrivals["HALF0"] - (arrivals["HALF0"] + arrivals["HALF1"]) / 2
    assert np.allclose(parts["half"][0], half, atol=1e-18)


def test_supply_charge_leaves_out_the_quiet_current():
    time = np.linspace(0, 2e-9, 2001)
    current = np.full(time.size, 1e-9)
    current[(time > 0.5e-9) & (time < 0.6e-9)] += 1e-3
    charge, quiet = bench_tree.supply_charge(time, current)
    assert quiet == pytest.approx(1e-9)
    assert charge == pytest.approx(1e-13, rel=0.02)
