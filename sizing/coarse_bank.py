#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# coarse_bank.py   switched capacitance of every coarse code on the ring segment's netlist
# ---------------------------------------------------------------------------------------------

# One rtwo_seg a coarse code, each with its own ideal line sources at 2.4 GHz (A and B in
# antiphase, AU and BU one tap earlier) and the fine code held at 0. The capacitance a code adds
# to line A is the in-phase fundamental of the current that A's source gives beyond what it gives
# at code 0; the segment's own gain and direction devices draw the same current at every code and
# drop out of the difference. The table's units column is each code's capacitance over code 1's,
# so a binary bank gives the code itself.

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from bank import COMMON, F_TARGET, SWING  # noqa: E402  line drive of the bank's unit study
from gmid import CORNERS, STARTUP_ECHO, TABLES, corner_header, header_line, simulate  # noqa: E402

WORKDIR = ROOT / "build" / "sizing"
SEGMENT = ROOT / "analog" / "rtwo_seg.spice"

TAP_DEGREES = 15.0           # a segment delays the wave by T/24
CYCLES = 24
CODES = 32
BITS = 5


def deck(corner, workdir, segment=SEGMENT):
    lines = ["coarse bank by code", corner_header(corner), f".include {segment}",
             "vdd vdd 0 {vdd}", "vbp vbp 0 {vdd}"]
    for code in range(CODES):
        nodes = [f"a{code}", f"b{code}", f"au{code}", f"bu{code}"]
        phases = (0.0, 180.0, TAP_DEGREES, 180.0 + TAP_DEGREES)
        for node, phase in zip(nodes, phases):
            lines.append(f"v{node} {node} 0 sin({COMMON} {SWING} {F_TARGET:.6g} 0 0 {phase})")
        bits = ["vdd" if (code >> bit) & 1 else "0" for bit in range(BITS)]
        lines.append(f"xs{code} {' '.join(nodes)} vdd 0 vbp {' '.join(bits)} 0 0 0 0 0 rtwo_seg")
    stop = CYCLES / F_TARGET
    step = 1 / (200 * F_TARGET)
    vectors = " ".join(f"i(va{code})" for code in range(CODES))
    lines += [f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", STARTUP_ECHO,
              "set num_threads=1", "run", f"wrdata {workdir}/coarse_bank_{corner}.dat {vectors}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise(corner, workdir, segment=SEGMENT):
    """Capacitance on line A of every coarse code over code 0's, in fF, one segment."""
    simulate(deck(corner, workdir, segment), workdir, f"coarse_bank_{corner}")
    time, values = spice.read_wrdata(workdir / f"coarse_bank_{corner}.dat")
    keep = time >= time[-1] / 2
    omega = 2 * np.pi * F_TARGET
    # the source's current flows into its + node; the line takes the negative of it
    current = -values[keep]
    in_phase = 2 * np.mean(current * np.cos(omega * time[keep])[:, None], axis=0)
    capacitance = in_phase / (omega * SWING) * 1e15
    switched = capacitance - capacitance[0]
    if not np.all(np.isfinite(switched)) or switched[1] <= 0:
        raise spice.SimulationError(f"coarse bank at {corner} gave {switched.tolist()} fF")
    return switched


def write_table(corner, switched, path):
    units = switched / switched[1]
    with open(path, "w") as out:
        out.write(header_line(f"python3 sizing/coarse_bank.py --corner {corner}", "coarse_bank.py"))
        fet, rescap, vdd, temp = CORNERS[corner]
        out.write(f"# rtwo_seg of analog/rtwo_seg.spice, corner {corner} {vdd:.2f} V {temp} C, "
                  f"line A and B at {COMMON} V +- {SWING} V, {F_TARGET / 1e9:.1f} GHz, fine code 0; "
                  f"cap_ff is the capacitance on one line over code 0's, units that over code 1's\n")
        out.write("code,cap_ff,units\n")
        for code in range(CODES):
            out.write(f"{code},{switched[code]:.4f},{units[code]:.5f}\n")


def main():
    parser = argparse.ArgumentParser(description="switched capacitance of each coarse code")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    parser.add_argument("--segment", type=Path, default=SEGMENT,
                        help="segment netlist to measure (default analog/rtwo_seg.spice)")
    parser.add_argument("--table", type=Path, default=None,
                        help="where to write the table (default sizing/tables/coarse_bank_CORNER.csv)")
    args = parser.parse_args()

    switched = characterise(args.corner, args.workdir.resolve(), args.segment.resolve())
    table = args.table or TABLES / f"coarse_bank_{args.corner}.csv"
    write_table(args.corner, switched, table)
    bits = [switched[1 << bit] / switched[1] for bit in range(BITS)]
    print(f"coarse bank at {args.corner}: bit 0 {switched[1]:.3f} fF a line, bits over bit 0 "
          + " ".join(f"{value:.4f}" for value in bits))
    for low in (7, 15, 23):
        print(f"  step {low} to {low + 1}: {(switched[low + 1] - switched[low]) / switched[1]:.4f} "
              "of bit 0")
    print(f"  table {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
