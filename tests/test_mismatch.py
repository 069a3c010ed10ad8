# ---------------------------------------------------------------------------------------------
# test_mismatch.py   Pelgrom fit and mismatch decks
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

WIDTHS = np.array([0.42, 0.64, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0])


# ---------------------------------------------------------------------------------------------
# Pelgrom fit
# ---------------------------------------------------------------------------------------------

def test_fit_returns_the_coefficient_of_exact_sigmas():
    lengths = np.repeat([0.15, 0.3, 0.5], len(WIDTHS))
    widths = np.tile(WIDTHS, 3)
    sigma = 7.5 / np.sqrt(2 * widths * lengths)
    coefficient, residual = mismatch.pelgrom_fit(widths, lengths, sigma)
    assert coefficient == pytest.approx(7.5, rel=1e-12)
    assert residual == pytest.approx(0, abs=1e-12)


def test_fit_of_sampled_instances_is_within_its_spread():
    """256 normal draws a size, single-device sigma A / sqrt(2 W L), fitted as the script does."""
    generator = np.random.default_rng(5)
    coefficient = 6.0
    length = 0.15
    samples = np.array([generator.normal(0.0, coefficient / np.sqrt(2 * width * length), 256)
                        for width in WIDTHS])
    _, sigma = mismatch.spread(samples, 1e-9)
    fitted, residual = mismatch.pelgrom_fit(WIDTHS, [length] * len(WIDTHS), sigma)
    # a sigma of 256 draws is good to 4.4 %, so eight of them fit to about 1.6 %
    assert fitted == pytest.approx(coefficient, rel=0.05)
    assert 0.01 < residual < 0.1


def test_fit_weighs_narrow_and_wide_alike():
    """One point 20 % high moves the coefficient by the same share wherever it lies."""
    length = 0.15
    exact = 5.0 / np.sqrt(2 * WIDTHS * length)
    shifts = []
    for index in (0, len(WIDTHS) - 1):
        sigma = exact.copy()
        sigma[index] *= 1.2
        shifts.append(mismatch.pelgrom_fit(WIDTHS, [length] * len(WIDTHS), sigma)[0])
    assert shifts[0] == pytest.approx(shifts[1], rel=1e-12)
    assert shifts[0] > 5.0


def test_fit_refuses_too_few_or_empty_points():
    with pytest.raises(ValueError):
        mismatch.pelgrom_fit([1.0], [0.15], [10.0])
    with pytest.raises(ValueError):
        mismatch.pelgrom_fit([1.0, 2.0], [0.15, 0.15], [10.0, 0.0])


def test_spread_without_mismatch_fails():
    with pytest.raises(spice.SimulationError, match="mismatch not drawn"):
        mismatch.spread(np.full((2, 64), 0.5), 1e-6)


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def test_decks_draw_mismatch_from_their_seed_under_the_settings(tmp_path):
    _, threshold = mismatch.vt_deck("tt", "pfet_01v8", 2.0, 0.15, 7, tmp_path, 4)
    _, stage = mismatch.stage_deck("tt", "edge", 6.0, 8, tmp_path, 4,
                                   mismatch.edge_source(1.8, mismatch.half_period(6.0)))
    for deck, seed in ((threshold, 7), (stage, 8)):
        lines = deck.splitlines()
        assert lines[1] == f".option seed={seed}"
        assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
        assert gmid.STARTUP_ECHO in deck.split(".control", 1)[1]
    tree = mismatch.tree_deck("tt", tmp_path, 1e-9)
    assert ".param MC_MM_SWITCH=0" in tree.splitlines() and ".option seed" not in tree


def test_operating_point_off_its_bias_fails(tmp_path):
    """A gate at the loop's limit or a drain away from VDS stops the table."""
    good = " ".join(f"1 {gate} 1 0.9" for gate in (0.52, 0.55, 0.49))
    path = tmp_path / "levels.dat"
    path.write_text(good + "\n")
    assert mismatch.read_levels(path, 3) == pytest.approx([0.52, 0.55, 0.49])
    for bad in ("1 2.2 1 0.9", "1 0.5 1 0.5"):
        path.write_text(good + " " + bad + "\n")
        with pytest.raises(spice.SimulationError, match="off their bias"):
            mismatch.read_levels(path, 4)


def test_every_deck_has_its_own_seed():
    assert len(set(mismatch.VT_DECKS)) == len(mismatch.VT_DECKS)
    assert len(set(mismatch.STAGE_DECKS)) == len(mismatch.STAGE_DECKS)


def test_stage_fingers_follow_treebuf():
    """wn 6 is treebuf's leaf: two fingers with its own junctions."""
    lines = mismatch.inverter("x", "a", "y", "vdd", 6.0)
    assert "w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16" in lines[0]
    assert "w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16" in lines[1]
    assert [mismatch.fingers(width) for width in (0.42, 3.0, 3.5, 12.0, 24.0)] == [1, 1, 2, 4, 8]


def test_run_without_settings_writes_no_table(tmp_path, monkeypatch):
    def runner(deck_text, workdir, name):
        return f"Circuit: {name}\nstart-up settings: ngbehavior= ng_nomodcheck=0\n"

    monkeypatch.setattr(spice, "run", runner)
    out = tmp_path / "tables"
    for table in ("vt", "delay"):
        with pytest.raises(spice.SimulationError, match="start-up settings"):
            mismatch.main(["--corners", "tt", "--tables", table, "--out", str(out),
                           "--workdir", str(tmp_path / "work")])
    assert not list(out.glob("*.csv"))
