# ---------------------------------------------------------------------------------------------
# test_spice_settings.py   kit start-up settings in the project's ngspice runs
# ---------------------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
          "models_fet")


def deck():
    lines = ["w4 nf4 nfet at 0.9 V", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in MODELS]
    lines += [f".include {COMBINED}/corners/tt.spice", ".temp 27",
              "vd d 0 0.9", "vg g 0 0.9",
              "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4",
              ".control", "op", "print -i(vd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("inherited", [None, ""])
def test_runner_gives_sign_off_current(tmp_path, monkeypatch, inherited):
    """w=4 nf=4 at Vgs = Vds = 0.9 V conducts 132 uA under the kit's settings, 64 uA without."""
    if inherited is None:
        monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    else:
        monkeypatch.setenv("SPICE_USERINIT_DIR", inherited)
    log = spice.run(deck(), tmp_path, "settings")
    current = None
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=" and "vd" in words[0].lower():
            current = float(words[2])
    assert current is not None, log[-1500:]
    assert 120e-6 < current < 145e-6


def test_missing_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(spice, "SPICEINIT", tmp_path / "nowhere")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(), tmp_path, "settings")
