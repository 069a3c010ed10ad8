#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# delay.py   inverter delay tables of the kit transistors
# ---------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from gmid import CORNERS, STARTUP_ECHO, corner_header, header_line, simulate  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
WORKDIR = ROOT / "build" / "sizing"

LENGTH = 0.15
RATIO = 2.0
WIDTHS = (0.42, 0.64, 1.0, 1.5, 2.0, 3.0, 4.0)
LOADS_FF = (2, 5, 10, 20, 50)
DIFFUSION = 0.29          # source and drain length of a contacted single finger, um

EDGE = 50e-12
HALF = 2.0e-9
STEP = 2e-12

# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------


def transistor(name, drain, gate, source, device, width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{device} w={width:g} l={LENGTH} "
            f"nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def inverter(tag, node_in, node_out, width):
    return [transistor(f"xn{tag}", node_out, node_in, "0", "nfet_01v8", width),
            transistor(f"xp{tag}", node_out, node_in, "vdd", "pfet_01v8", RATIO * width)]


def points():
    return [(width, load) for width in WIDTHS for load in LOADS_FF]


def delay_deck(corner, workdir):
    """Each point: an equal inverter drives the inverter under test, which drives the load."""
    stop = 2 * HALF + EDGE
    lines = [f"inverter delay {corner}", corner_header(corner),
             "vsupply vdd 0 {vdd}",
             f"vstim stim 0 pwl(0 0 {EDGE} 0 {2 * EDGE} {{vdd}} {HALF + EDGE} {{vdd}} "
             f"{HALF + 2 * EDGE} 0)"]
    nodes = []
    for index, (width, load) in enumerate(points()):
        lines += inverter(f"d{index}", "stim", f"a{index}", width)
        lines.append(f"vsense{index} a{index} in{index} 0")
        lines += inverter(f"u{index}", f"in{index}", f"out{index}", width)
        lines.append(f"cload{index} out{index} 0 {load}f")
        nodes += [f"v(in{index})", f"v(out{index})", f"i(vsense{index})"]
    lines += [".control", STARTUP_ECHO, "set num_threads=1", "option numdgt=7",
              f"tran {STEP} {stop} 0 {STEP}",
              f"wrdata {workdir}/delay_{corner}.dat " + " ".join(nodes),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------------------------

def crossing(time, wave, level, rising, after=0.0):
    """Time of the first crossing of level in the given direction after a time."""
    above = wave >= level
    change = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(change) == 0:
        raise spice.SimulationError("waveform never crosses {:.3f} V".format(level))
    k = change[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def charge(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    return abs(np.trapezoid(current[window], time[window]))


def measure(time, values, vdd):
    rows = []
    half = vdd / 2
    for index, (width, load) in enumerate(points()):
        node_in, node_out, current = values[:, 3 * index], values[:, 3 * index + 1], values[:, 3 * index + 2]
        in_fall = crossing(time, node_in, half, False)
        out_rise = crossing(time, node_out, half, True)
        in_rise = crossing(time, node_in, half, True, HALF)
        out_fall = crossing(time, node_out, half, False, HALF)
        rise = out_rise - in_fall
        fall = out_fall - in_rise
        tr = crossing(time, node_out, 0.8 * vdd, True) - crossing(time, node_out, 0.2 * vdd, True)
        tf = crossing(time, node_out, 0.2 * vdd, False, HALF) - crossing(time, node_out, 0.8 * vdd,
                                                                          False, HALF)
        cin = 0.5 * (charge(time, current, 0, HALF) + charge(time, current, HALF, 2 * HALF)) / vdd
        if min(rise, fall, tr, tf, cin) <= 0:
            raise spice.SimulationError(f"point W {width} load {load} fF has no valid delay")
        rows.append((width, RATIO * width, load, rise * 1e12, fall * 1e12, 0.5 * (rise + fall) * 1e12,
                     tr * 1e12, tf * 1e12, cin * 1e15))
    return rows


def write_table(path, rows, command, corner):
    _, _, vdd, temp = CORNERS[corner]
    text = header_line(command, "delay.py")
    text += (f"# inverter nfet_01v8/pfet_01v8 L {LENGTH} um, wp = {RATIO:g} wn, driven by an equal "
             f"inverter, corner {corner} {vdd} V {temp} C; rise and fall name the output edge\n")
    text += "wn_um,wp_um,load_ff,rise_ps,fall_ps,mean_ps,tr_ps,tf_ps,cin_ff\n"
    for row in rows:
        text += "{:g},{:g},{:g},{:.1f},{:.1f},{:.1f},{:.1f},{:.1f},{:.3g}\n".format(*row)
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="inverter delay tables at L 0.15 um")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    args = parser.parse_args(argv)
    command = "python3 sizing/delay.py" + ("" if args.corners == list(CORNERS)
                                           else " --corners " + " ".join(args.corners))
    args.out.mkdir(parents=True, exist_ok=True)
    workdir = args.workdir.resolve()

    for corner in args.corners:
        simulate(delay_deck(corner, workdir), workdir, f"delay_{corner}")
        time, values = spice.read_wrdata(workdir / f"delay_{corner}.dat")
        if values.shape[1] != 3 * len(points()):
            raise spice.SimulationError(f"delay data for {corner} has {values.shape[1]} columns")
        rows = measure(time, values, CORNERS[corner][2])
        path = args.out / f"delay_inv_l{LENGTH:.2f}_{corner}.csv"
        write_table(path, rows, command, corner)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
