# ---------------------------------------------------------------------------------------------
# test_logic.py   cocotb cases under Icarus, one pytest case each
# ---------------------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
RTL = HERE.parent.parent / "rtl"

# The runner hands this process's sys.path to the simulator as its PYTHONPATH.
for path in (str(HERE), str(HERE.parent.parent)):
    if path not in sys.path:
        sys.path.insert(0, path)

SOURCES = {
    "tdc_decode":      ["tdc_decode.sv"],
    "fine_distribute": ["fine_distribute.sv"],
    "phase_detect":    ["phase_detect.sv"],
    "loop_filter":     ["loop_filter.sv", "fine_distribute.sv"],
    "tolringclock_logic": ["tolringclock_logic.sv", "registers.sv", "startup.sv", "lock_monitor.sv",
                           "reference_watch.sv", "tdc_decode.sv", "phase_detect.sv",
                           "loop_filter.sv", "fine_distribute.sv"],
}

CASES = {
    "tb_tdc_decode": ("tdc_decode", [
        "every_position_forward", "every_position_backward_mirrored", "both_orders_differ",
        "single_bubbles", "metastable_boundaries", "garbled_words_flag", "two_bit_errors",
        "random_words"]),
    "tb_fine_distribute": ("fine_distribute", [
        "every_code", "one_pair_per_step"]),
    "tb_phase_detect": ("phase_detect", [
        "follows_dco_phase", "error_saturates", "count_tolerance", "dropped_samples",
        "unlearnt_counter_switch", "random_samples"]),
    "tb_loop_filter": ("loop_filter", [
        "step_response_track", "step_response_acquisition", "bumpless_shift", "rails",
        "invalid_holds", "two_cycle_latency"]),
    "tb_reset": ("tolringclock_logic", ["reset_no_unknowns"]),
    "tb_top": ("tolringclock_logic", [
        "cold_lock_tt", "cold_lock_ss", "cold_lock_ff", "band_fail_out_of_reach",
        "backward_rotation", "missing_edge", "extra_edge", "three_missing_edges",
        "five_missing_edges", "two_garbled_words",
        "gap_each_fraction", "target_across_coarse_step", "drift_one_percent",
        "relock_fine_at_rail", "band_search_after_failed_relocks", "retimer_delay_sweep", "preset_half_period",
        "track_with_restored_windows", "registers_while_locked", "oscillator_dead",
        "recentre_up_across_carry", "recentre_down_across_carry", "recentre_with_short_step",
        "relock_across_carry"]),
}

# Cases that fail now, strictly: one that starts to pass fails until its entry goes.
KNOWN_FAILURES = {}


def case_param(module, toplevel, case):
    name = f"{module}.{case}"
    marks = [pytest.mark.xfail(strict=True, reason=KNOWN_FAILURES[name])] \
        if name in KNOWN_FAILURES else []
    return pytest.param(module, toplevel, case, id=name, marks=marks)


PARAMS = [case_param(module, toplevel, case)
          for module, (toplevel, cases) in CASES.items() for case in cases]


@pytest.fixture(scope="session")
def build_root(tmp_path_factory):
    return Path(os.environ.get("LOGIC_BUILD_DIR") or tmp_path_factory.mktemp("logic"))


@pytest.mark.parametrize("module,toplevel,case", PARAMS)
def test_case(module, toplevel, case, build_root):
    runner = get_runner("icarus")
    build_dir = build_root / toplevel
    runner.build(sources=[RTL / name for name in SOURCES[toplevel]], hdl_toplevel=toplevel,
                 build_dir=build_dir, timescale=("1ns", "1ps"),
                 always=False)
    results = runner.test(hdl_toplevel=toplevel, test_module=module, testcase=case,
                          build_dir=build_dir, test_dir=build_dir / module / case, seed=1)
    tests, failures = get_results(Path(results))
    assert tests == 1, f"{module}.{case}: {tests} cases ran, expected exactly one"
    assert failures == 0
