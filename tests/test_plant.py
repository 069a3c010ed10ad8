# ---------------------------------------------------------------------------------------------
# test_plant.py   plant parameters, bank weights, coarse places and TDC position
# ---------------------------------------------------------------------------------------------

import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from model import plant  # noqa: E402
from reference import fine_groups  # noqa: E402


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_parameters_put_2_4_ghz_at_the_lock_code(corner):
    params = plant.load_params(corner)
    law, code = params["inv_f2"], params["lock_code"]
    f = 1 / math.sqrt(law["a"] + law["b"] * code["coarse"] + law["g"] * code["fine"])
    assert f == pytest.approx(2.4e9, rel=2e-4)
    assert sum(params["tdc_step_ps"]) == pytest.approx(1e12 / 2.4e9, rel=1e-4)


def test_missing_and_garbled_parameters_fail():
    good = plant.load_params("tt")
    for change in (lambda p: p.pop("inv_f2"), lambda p: p["inv_f2"].update(a=float("nan")),
                   lambda p: p.update(tdc_step_ps=p["tdc_step_ps"][:23]),
                   lambda p: p.update(direction=0), lambda p: p.update(coarse_resid_ppm=[0.0])):
        params = copy.deepcopy(good)
        change(params)
        with pytest.raises(plant.PlantError):
            plant.check_params(params)
    with pytest.raises(plant.PlantError):
        plant.load_params("nokit")
    params = copy.deepcopy(good)
    params.pop("corner")
    with pytest.raises(plant.PlantError):
        plant.check_params(params)


# ---------------------------------------------------------------------------------------------
# Coarse places from the bank table
# ---------------------------------------------------------------------------------------------

def write_bank(folder, corner, units, header="code,cap_ff,units"):
    lines = ["# test table", header] + [f"{code},{5.0 * value:.4f},{value:.5f}"
                                        for code, value in enumerate(units)]
    (folder / f"coarse_bank_{corner}.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_all_ones_codes_keep_their_place(corner):
    position = plant.coarse_positions(plant.load_bank(corner))
    for code in plant.FITTED_CODES:
        assert position[code] == pytest.approx(code, abs=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("carry", [7, 15, 23])
def test_carry_takes_the_table_step(corner, carry):
    units = plant.load_bank(corner)
    position = plant.coarse_positions(units)
    # within one span of the fit x is linear in units, so step ratios carry over unchanged
    measured = (position[carry + 1] - position[carry]) / (position[carry + 2] - position[carry + 1])
    table = (units[carry + 1] - units[carry]) / (units[carry + 2] - units[carry + 1])
    assert measured == pytest.approx(table, rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_step_within_1_percent_at_the_carries(corner):
    units = plant.load_bank(corner)
    position = plant.coarse_positions(units)
    for low in (7, 15, 23):
        assert units[low + 1] - units[low] == pytest.approx(1.0, abs=0.01)
        assert position[low + 1] - position[low] == pytest.approx(1.0, abs=0.02)


def test_binary_table_places_every_code_on_itself(tmp_path):
    write_bank(tmp_path, "tt", [float(code) for code in range(32)])
    position = plant.coarse_positions(plant.load_bank("tt", tmp_path))
    assert list(position) == pytest.approx(list(range(32)), abs=1e-12)


def test_plant_keeps_the_law_at_all_ones_codes():
    params = plant.load_params("tt")
    law = params["inv_f2"]
    ring = plant.Plant(_Stub(), params, phase=0.0)
    for code in plant.FITTED_CODES:
        ring.coarse, ring.pairs = code, 128
        inverse = law["a"] + law["b"] * code + law["g"] * 128
        expected = (1 + 1e-6 * params["coarse_resid_ppm"][code]) / math.sqrt(inverse)
        assert ring.dco_frequency() == pytest.approx(expected, rel=1e-12)


def test_missing_and_malformed_bank_tables_fail(tmp_path):
    binary = [float(code) for code in range(32)]
    with pytest.raises(plant.PlantError):
        plant.load_bank("tt", tmp_path)
    for units, header in ((binary[:31], "code,cap_ff,units"), (binary, "code,cap_ff,weight"),
                          (binary[:5] + [3.5] + binary[6:], "code,cap_ff,units"),
                          (binary[:5] + [float("nan")] + binary[6:], "code,cap_ff,units")):
        write_bank(tmp_path, "tt", units, header)
        with pytest.raises(plant.PlantError):
            plant.load_bank("tt", tmp_path)
    (tmp_path / "coarse_bank_tt.csv").write_text("code,cap_ff,units\n0,0,zero\n")
    with pytest.raises(plant.PlantError):
        plant.load_bank("tt", tmp_path)
    params = plant.load_params("tt")
    with pytest.raises(plant.PlantError):
        plant.Plant(_Stub(), params, tables=tmp_path / "none")


@pytest.mark.parametrize("code", [0, 1, 11, 12, 128, 191, 255])
def test_group_bits_count_the_fine_code(code):
    assert plant.pairs_switched(fine_groups(code)) == code


class _Stub:
    pass


def test_tdc_position_follows_unequal_steps_in_both_orders():
    params = plant.load_params("tt")
    ring = plant.Plant(_Stub(), params, phase=0.0)
    steps = params["tdc_step_ps"]
    period = sum(steps)
    edge = sum(steps[:5]) / period
    assert ring.tdc_position(edge + 1e-9) == pytest.approx(5.0, abs=1e-6)
    assert ring.tdc_position(edge - 1e-9) == pytest.approx(5.0, abs=1e-6)
    assert math.floor(ring.tdc_position(edge - 1e-9)) == 4
    later = sum(steps[:17]) / period
    assert ring.tdc_position(later) > ring.tdc_position(edge)


def test_counters_step_at_their_boundaries():
    params = plant.load_params("tt")
    ring = plant.Plant(_Stub(), params, phase=0.0, metastable=0.0, offsets=(0, 0))
    boundary = ring.boundary0
    assert ring.count(24 * 10 + boundary + 0.1, boundary, 0) == 10
    assert ring.count(24 * 10 + boundary - 0.1, boundary, 0) == 9
    assert ring.count(24 * 10 + boundary + 12.1, boundary + 12, 0) == 10


def test_run_rtl_takes_a_relative_out_dir(tmp_path, monkeypatch):
    # the simulator runs in a folder of its own under out_dir, so a relative out_dir must be
    # resolved before its paths are handed on
    monkeypatch.chdir(tmp_path)
    values = plant.run_rtl(plant.load_params("tt"), "cold_lock", Path("relative_run"))
    assert values["cold_lock_us"] > 0
    assert (tmp_path / "relative_run" / "cold_lock.json").is_file()
