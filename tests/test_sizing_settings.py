# ---------------------------------------------------------------------------------------------
# test_sizing_settings.py   sizing runs under the kit's start-up settings
# ---------------------------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import bank  # noqa: E402
import delay  # noqa: E402
import gmid  # noqa: E402
import spice  # noqa: E402


def rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def multi_finger_deck():
    """w=4 nf=4 at Vgs = Vds = 0.9 V with the sizing scripts' own tt header and echo."""
    lines = ["w4 nf4 nfet through the sizing path", gmid.corner_header("tt"),
             "vd d 0 0.9", "vg g 0 0.9",
             "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4",
             ".control", gmid.STARTUP_ECHO, "op", "print -i(vd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def plain_environment(monkeypatch):
    """An environment that signoff has not touched."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


# ---------------------------------------------------------------------------------------------
# Start-up settings
# ---------------------------------------------------------------------------------------------

def test_every_sizing_deck_echoes_its_settings(tmp_path):
    decks = [gmid.sweep_deck("tt", tmp_path), delay.delay_deck("tt", tmp_path)]
    for deck in decks:
        control = deck.split(".control", 1)[1]
        assert gmid.STARTUP_ECHO in control


def test_sizing_path_gives_sign_off_current(tmp_path, plain_environment):
    """132 uA under the kit's settings, 64 uA without (w=4 nf=4, L 0.15, tt)."""
    log = gmid.simulate(multi_finger_deck(), tmp_path, "settings")
    current = spice.measures(log.replace("-i(vd)", "current"), ["current"])["current"]
    assert 120e-6 < current < 145e-6


@pytest.mark.parametrize("echo", ["start-up settings: ngbehavior= ng_nomodcheck=0",
                                  "start-up settings: ngbehavior=kicad ng_nomodcheck=1",
                                  "start-up settings: ngbehavior=hsa ng_nomodcheck=0",
                                  ""])
def test_sizing_run_without_settings_fails(tmp_path, monkeypatch, echo):
    """A log that does not show the kit's settings stops the sizing run before it writes a table.

    The runner is replaced by one that returns such a log, so no ngspice runs without them."""
    def runner(deck_text, workdir, name):
        return f"Circuit: {name}\n{echo}\n"

    monkeypatch.setattr(spice, "run", runner)
    out = tmp_path / "tables"
    with pytest.raises(spice.SimulationError, match="start-up settings"):
        gmid.main(["--corners", "tt", "--out", str(out), "--workdir", str(tmp_path / "work")])
    with pytest.raises(spice.SimulationError, match="start-up settings"):
        delay.main(["--corners", "tt", "--out", str(out), "--workdir", str(tmp_path / "work")])
    assert not list(out.glob("*.csv"))


def test_deck_without_echo_is_refused(tmp_path, plain_environment):
    deck = multi_finger_deck().replace(gmid.STARTUP_ECHO + "\n", "")
    with pytest.raises(spice.SimulationError):
        gmid.simulate(deck, tmp_path, "no_echo")


# ---------------------------------------------------------------------------------------------
# Committed tables
# ---------------------------------------------------------------------------------------------

def test_committed_ss_tables_come_from_the_settings(tmp_path, plain_environment):
    """Regenerated ss gm/ID tables equal the committed ones.

    At ss the kit's settings move the subthreshold current of a 1 um finger by up to 14 % and
    the current near 0.8 V by about 3 %, so a table made without them fails here."""
    out = tmp_path / "tables"
    gmid.main(["--corners", "ss", "--out", str(out), "--workdir", str(tmp_path / "work")])
    written = sorted(out.glob("gmid_*_ss.csv"))
    assert len(written) == len(gmid.DEVICES) * len(gmid.LENGTHS)
    for path in written:
        committed = ROOT / "sizing" / "tables" / path.name
        assert "start-up settings" in committed.read_text().splitlines()[0]
        new, old = rows(path), rows(committed)
        assert len(new) == len(old), path.name
        for fresh, kept in zip(new, old):
            assert float(fresh["vgs"]) == pytest.approx(float(kept["vgs"]))
            assert float(fresh["id_per_w"]) == pytest.approx(float(kept["id_per_w"]), rel=2e-3)


def test_bank_deck_echoes_its_settings(tmp_path, monkeypatch):
    captured = {}

    def record(deck_text, workdir, name):
        captured["deck"] = deck_text
        raise spice.SimulationError("stopped by the test")

    monkeypatch.setattr(bank, "simulate", record)
    with pytest.raises(spice.SimulationError):
        bank.characterise("tt", tmp_path)
    assert gmid.STARTUP_ECHO in captured["deck"].split(".control", 1)[1]
