# ---------------------------------------------------------------------------------------------
# test_cosim.py   pll_cosim under ngspice d_cosim against the references
# ---------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RTL = HERE.parent.parent / "rtl"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import spice  # noqa: E402

from reference import LoopFilter, PhaseDetector, Ring, decode, fine_groups  # noqa: E402

SOURCES = ["pll_cosim.sv", "pll_core.sv", "tdc_decode.sv", "phase_detect.sv", "loop_filter.sv",
           "fine_distribute.sv"]
CYCLES = 12
PERIOD = 10e-9
CKR_DELAY = 2e-9
EDGE = 50e-12
VDD = 1.8
TARGET, PRESET_FINE, PRESET_COARSE = 9, 128, 19
RELEASE_CYCLE = 2


def din_value(sample, ckr, rst_n):
    word, cnt0, cnt12 = sample
    return (ckr | rst_n << 1 | word << 2 | cnt0 << 26 | cnt12 << 34 | PRESET_COARSE << 42
            | PRESET_FINE << 47 | 1 << 55 | TARGET << 57)


def deck(samples):
    """Inputs through adc_bridges, outputs through dac_bridges, every bridge with its delay."""
    events = []
    for index, sample in enumerate(samples):
        rst_n = int(index >= RELEASE_CYCLE)
        start = index * PERIOD
        events += [(start, din_value(sample, 0, rst_n)),
                   (start + CKR_DELAY, din_value(sample, 1, rst_n)),
                   (start + CKR_DELAY + PERIOD / 2, din_value(sample, 0, rst_n))]
    lines = ["pll_cosim under d_cosim",
             ".model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
             ".model tovolt dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f "
             "t_rise=20p t_fall=20p",
             '.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10p']
    for bit in range(64):
        last = (events[0][1] >> bit) & 1
        points = [f"0 {VDD * last}"]
        for time, value in events[1:]:
            level = (value >> bit) & 1
            if level != last:
                points += [f"{time:.6e} {VDD * last}", f"{time + EDGE:.6e} {VDD * level}"]
                last = level
        lines += [f"vdin{bit} ain{bit} 0 pwl({' '.join(points)})",
                  f"abit{bit} [ain{bit}] [din{bit}] tobit"]
    inputs = " ".join(f"din{bit}" for bit in range(63, -1, -1))
    outputs = " ".join(f"dout{bit}" for bit in range(79, -1, -1))
    lines.append(f"alogic [{inputs}] [{outputs}] logic")
    for bit in range(80):
        lines += [f"avolt{bit} [dout{bit}] [out{bit}] tovolt", f"rload{bit} out{bit} 0 100k"]
    lines += [".control", "set num_threads=1", f"tran 5p {CYCLES * PERIOD:.6e}",
              "wrdata dout.txt " + " ".join(f"v(out{bit})" for bit in range(80)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_cosim_matches_reference(tmp_path):
    """Twelve ckr cycles through d_cosim: no unknown output, codes and flags as the references."""
    ring = Ring(2.4e9 + 3e6 + 125e3 * 128, 125e3, phase=3000 * 24 + 14.3, delay0=1.0,
                delay12=1.5, offset0=5, offset12=200)
    samples = []
    for _ in range(CYCLES):
        samples.append(ring.sample())
        ring.advance(PERIOD, PRESET_FINE)

    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "pll_cosim.vvp"), "-s", "pll_cosim"]
                   + [str(RTL / name) for name in SOURCES], check=True)
    (tmp_path / "cosim.sp").write_text(deck(samples))
    result = subprocess.run(["ngspice", "-b", "cosim.sp", "-o", "cosim.log"], cwd=tmp_path,
                            env=spice.environment(), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    log = (tmp_path / "cosim.log").read_text(errors="replace")
    assert result.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith("error")], log[-2000:]

    data = np.loadtxt(tmp_path / "dout.txt", ndmin=2)
    time, volts = data[:, 0], data[:, 1::2]
    assert volts.shape[1] == 80

    detector, loop_filter = PhaseDetector(), LoopFilter()
    loop_filter.load(PRESET_FINE, True)
    compared = 0
    for index in range(CYCLES):
        for offset in (1e-9, CKR_DELAY + 3e-9):
            row = volts[np.searchsorted(time, index * PERIOD + offset)]
            unknown = [bit for bit in range(80) if 0.3 < row[bit] < 1.5]
            assert not unknown, f"cycle {index}: unknown outputs {unknown}"
            value = sum(1 << bit for bit in range(80) if row[bit] > VDD / 2)
            coarse, groups = value & 0x1F, (value >> 5) & ((1 << 60) - 1)
            fine, valid = (value >> 65) & 0xFF, (value >> 73) & 1
            assert coarse == PRESET_COARSE
            assert groups == fine_groups(fine)
            assert value >> 75 == 0

        # outputs after edge k carry sample k-1; the detector starts two edges after release
        if index >= RELEASE_CYCLE + 2:
            word, cnt0, cnt12 = samples[index - 1]
            fraction = decode(word)
            error, expected_valid = detector.sample(fraction or 0, fraction is None, cnt0, cnt12,
                                                    TARGET, loop_filter.track)
            expected = loop_filter.sample(error, expected_valid, 64)
            assert (fine, valid) == (expected, int(expected_valid)), f"cycle {index}"
            compared += expected_valid
        else:
            assert (fine, valid) == (PRESET_FINE, 0), f"cycle {index}"
    assert compared >= 6
