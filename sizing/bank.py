#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# bank.py   ring bank overlap from unit capacitances
# ---------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from gmid import CORNERS, STARTUP_ECHO, corner_header, simulate  # noqa: E402

WORKDIR = ROOT / "build" / "sizing"

# ---------------------------------------------------------------------------------------------
# Bank and ring
# ---------------------------------------------------------------------------------------------

F_TARGET = 2.4e9
SWING = 0.60                 # single-ended line amplitude, 1.2 V differential peak
COMMON = 0.65                # line common mode
CYCLES = 24

MIM_SIDE = 1.67              # coarse unit, um
SWITCH_W = 2.0               # coarse switch width a unit, um
FINE_W = 0.42                # fine unit, um
FINE_L = 0.315
COARSE_BITS = 5
FINE_PAIRS = 22
FINE_CODES = 255
SEGMENTS = 12

# Fixed capacitance of one segment on one line, fF, with the banks left out: the line's own
# 150 fF and the segment's gain, direction and tap-load devices with their wiring. It is the ring's
# highest frequency at tt (2.774 GHz at lseg 830 pH, 272 fF a segment) less the banks' off
# capacitance.
FIXED_FF = 228.0
LSEG = 863e-12


# ---------------------------------------------------------------------------------------------
# Unit capacitances
# ---------------------------------------------------------------------------------------------

def junctions(width, fingers):
    side = width / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    if fingers == 1:
        return f"ad={side * 0.29:.4g} as={side * 0.29:.4g} pd={2 * side + 0.58:.4g} ps={2 * side + 0.58:.4g}"
    return (f"ad={drains * side * 0.29:.4g} as={sources * side * 0.29:.4g} "
            f"pd={drains * (side + 0.58):.4g} ps={sources * (side + 0.58):.4g}")


def coarse_load(bit, state):
    """One line's share of coarse bit: its units and switch, gate at state."""
    units = 2 ** bit
    lines = [f"xc{k} {{line}} d{{line}} sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE} l={MIM_SIDE}"
             for k in range(units)]
    # bit 0 takes two fingers around one drain, the unit cell of the wider bits
    width = SWITCH_W * units
    fingers = max(units, 2)
    gate = "{vdd}" if state else "0"
    lines.append(f"xs d{{line}} g{{line}} 0 0 sky130_fd_pr__nfet_01v8 w={width:.4g} l=0.15 nf={fingers} "
                 + junctions(width, fingers))
    lines.append(f"vg g{{line}} 0 {gate}")
    return lines


def fine_load(state):
    """One fine unit pair; F at 1 puts the channel node at VSS."""
    node = "0" if state else "{vdd}"
    return [f"vch ch{{line}} 0 {node}",
            f"xu ch{{line}} {{line}} ch{{line}} 0 sky130_fd_pr__nfet_01v8 w={FINE_W} l={FINE_L} nf=1 "
            + junctions(FINE_W, 1)]


def characterise(corner, workdir):
    """Large-signal capacitance of each bank element, in fF, from the fundamental of its current."""
    cases = {}
    for bit in range(COARSE_BITS):
        for state in (0, 1):
            cases[f"c{bit}_{state}"] = coarse_load(bit, state)
    for state in (0, 1):
        cases[f"f_{state}"] = fine_load(state)

    lines = ["bank unit capacitances", corner_header(corner)]
    for index, (name, body) in enumerate(cases.items()):
        for line, phase in (("a", 0), ("b", 180)):
            node = f"n{index}{line}"
            lines.append(f"v{node} {node} 0 sin({COMMON} {SWING} {F_TARGET:.6g} 0 0 {phase})")
            for text in body:
                lines.append(text.replace("{line}", node).replace("xc", f"xc{node}_")
                             .replace("xs ", f"xs{node} ").replace("xu ", f"xu{node} ")
                             .replace("vg ", f"vg{node} ").replace("vch ", f"vch{node} "))
    stop = CYCLES / F_TARGET
    step = 1 / (200 * F_TARGET)
    vectors = [f"i(vn{index}a)" for index in range(len(cases))]
    lines += [f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", STARTUP_ECHO,
              "set num_threads=1", "run", f"wrdata {workdir}/bank_{corner}.dat " + " ".join(vectors),
              "quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", workdir, f"bank_{corner}")

    time, values = spice.read_wrdata(workdir / f"bank_{corner}.dat")
    keep = time >= stop / 2
    time = time[keep]
    omega = 2 * np.pi * F_TARGET
    result = {}
    for index, name in enumerate(cases):
        current = -values[keep, index]
        in_phase = 2 * np.mean(current * np.cos(omega * time))
        capacitance = in_phase / (omega * SWING) * 1e15
        if not (np.isfinite(capacitance) and capacitance > 0):
            raise spice.SimulationError(f"bank element {name} gave {capacitance} fF")
        result[name] = capacitance
    return result


# ---------------------------------------------------------------------------------------------
# Overlap
# ---------------------------------------------------------------------------------------------

def segment_capacitance(units, coarse, fine):
    """Mean capacitance of one segment on one line, fF, at coarse code and fine code."""
    total = FIXED_FF
    for bit in range(COARSE_BITS):
        total += units[f"c{bit}_{(coarse >> bit) & 1}"]
    pairs = fine / SEGMENTS
    total += FINE_PAIRS * units["f_0"] + pairs * (units["f_1"] - units["f_0"])
    return total


def frequency(capacitance_ff):
    """Ring frequency with one lumped section a segment: a segment delays T/24."""
    return 1.0 / (24 * np.sqrt(LSEG * capacitance_ff * 1e-15))


def overlap_table(units):
    rows = []
    codes = 2 ** COARSE_BITS
    cap = {(c, k): segment_capacitance(units, c, k) for c in range(codes) for k in (0, FINE_CODES)}
    for coarse in range(codes):
        fine_cap = cap[coarse, FINE_CODES] - cap[coarse, 0]
        steps = [abs(cap[n, 0] - cap[coarse, 0]) for n in (coarse - 1, coarse + 1) if 0 <= n < codes]
        fine_hz = frequency(cap[coarse, 0]) - frequency(cap[coarse, FINE_CODES])
        step_hz = max(abs(frequency(cap[n, 0]) - frequency(cap[coarse, 0]))
                      for n in (coarse - 1, coarse + 1) if 0 <= n < codes)
        rows.append((coarse, cap[coarse, 0], fine_cap / max(steps), fine_hz / step_hz,
                     frequency(cap[coarse, 0]), frequency(cap[coarse, FINE_CODES])))
    return rows


def main():
    parser = argparse.ArgumentParser(description="fine range over coarse step for each coarse code")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    args = parser.parse_args()

    units = characterise(args.corner, args.workdir.resolve())
    print(f"unit capacitances at {args.corner}, {2 * SWING:.2f} V differential peak, one line:")
    for bit in range(COARSE_BITS):
        on, off = units[f"c{bit}_1"], units[f"c{bit}_0"]
        print(f"  coarse bit {bit}: on {on:7.2f} fF  off {off:6.2f} fF  step {on - off:7.2f} fF")
    delta = units["f_1"] - units["f_0"]
    print(f"  fine unit: off {units['f_0']:.3f} fF  step {delta:.3f} fF")
    print(f"  fixed {FIXED_FF:.0f} fF a segment, lseg {LSEG * 1e12:.0f} pH")
    print()
    print("coarse  C(fine 0) fF  fine/step (C)  fine/step (f)  f fine 0 GHz  f fine 255 GHz")
    rows = overlap_table(units)
    for coarse, cap0, ratio_c, ratio_f, f0, f255 in rows:
        print(f"{coarse:6d}  {cap0:12.1f}  {ratio_c:13.2f}  {ratio_f:13.2f}  {f0 / 1e9:12.4f}  "
              f"{f255 / 1e9:14.4f}")
    worst = min(rows, key=lambda row: row[3])
    nearest = min(rows, key=lambda row: abs((row[4] + row[5]) / 2 - F_TARGET))
    lsb = (nearest[4] - nearest[5]) / FINE_CODES
    print()
    print(f"least fine range over coarse step: {worst[3]:.2f} at coarse {worst[0]}")
    print(f"span {rows[0][4] / 1e9:.3f} to {rows[-1][5] / 1e9:.3f} GHz, "
          f"fine LSB {lsb / 1e3:.0f} kHz at coarse {nearest[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
