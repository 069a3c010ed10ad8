# ---------------------------------------------------------------------------------------------
# test_plant.py   plant parameters, bank weights and TDC position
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
