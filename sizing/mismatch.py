#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# mismatch.py   threshold and inverter delay mismatch tables
# ---------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from delay import crossing  # noqa: E402
from gmid import CORNERS, STARTUP_ECHO, corner_header, header_line, simulate  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
WORKDIR = ROOT / "build" / "sizing" / "mismatch"
TREEBUF = ROOT / "analog" / "treebuf.spice"

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

DEVICES = ("nfet_01v8", "pfet_01v8")
WIDTHS = (0.42, 0.64, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
LENGTHS = (0.15, 0.30, 0.50)
INSTANCES = 256
WEAK = 10e-9                    # drain current a square, A
STRONG = 5e-6
VDS = 0.9
LOOP_GAIN = 1e3                 # gate loop; VDS stands within 2 mV of its value
GATE_RANGE = (-0.2, 2.2)        # gate loop's output, for the NMOS; the PMOS's is mirrored

STAGE_WIDTHS = (0.42, 0.84, 1.5, 3.0, 6.0, 12.0, 24.0)
STAGE_LOADS_FF = (10, 50, 100)
STAGE_INSTANCES = 128
LENGTH = 0.15
RATIO = 2.0
FINGER_MAX = 6.0                # widest finger of either device, as in treebuf
DIFFUSION = 0.29

EDGE = 40e-12
MAX_STEP = 2e-12

# Tree from a half buffer down: the half node's route, one quarter buffer and its five leaves,
# each leaf on its route and two sampler clocks.
HALF_WIRE = "51f"
QUARTER_WIRE = "8.5f"
LEAF_LOAD = "70f"
LEAVES = 5

# Each deck draws from its own fixed seed: the base seed plus the deck's place in this list.
VT_DECKS = [(corner, device, width, length) for corner in CORNERS for device in DEVICES
            for length in LENGTHS for width in WIDTHS]
STAGE_DECKS = [(corner, drive, width) for corner in CORNERS for drive in ("edge", "tree")
               for width in STAGE_WIDTHS]


# ---------------------------------------------------------------------------------------------
# Models with the kit's mismatch
# ---------------------------------------------------------------------------------------------

def models(corner, seed):
    """The corner's models with mismatch on and the seed ahead of them, where it takes effect;
    seed 0 leaves the mismatch off."""
    header = corner_header(corner)
    if not seed:
        return header
    if ".param MC_MM_SWITCH=0" not in header:
        raise spice.SimulationError("corner header has no mismatch switch")
    return f".option seed={seed}\n" + header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def control(lines):
    return [".control", STARTUP_ECHO, "set num_threads=1", "option numdgt=7"] + lines + \
        ["quit", ".endc", ".end"]


def spread(samples, floor):
    """Mean and sample standard deviation along the last axis; a spread at the floor means the
    mismatch was not drawn."""
    samples = np.asarray(samples, dtype=float)
    sigma = samples.std(axis=-1, ddof=1)
    if not np.all(np.isfinite(sigma)) or np.any(sigma <= floor):
        raise spice.SimulationError(f"spread at or below {floor:g}: mismatch not drawn")
    return samples.mean(axis=-1), sigma


# ---------------------------------------------------------------------------------------------
# Pelgrom fit
# ---------------------------------------------------------------------------------------------

def pelgrom_fit(width, length, sigma):
    """A_VT of sigma(dVT) = A_VT / sqrt(W L) for a pair, from single-device sigmas.

    Least squares on the relative error, so narrow and wide devices weigh alike. Returns A_VT in
    the units of sigma times um and the rms relative residual."""
    width, length, sigma = (np.asarray(value, dtype=float) for value in (width, length, sigma))
    if len(sigma) < 2 or np.any(sigma <= 0) or np.any(width * length <= 0):
        raise ValueError("Pelgrom fit needs two or more positive points")
    scale = 1 / np.sqrt(2 * width * length)
    ratio = scale / sigma
    coefficient = np.sum(ratio) / np.sum(ratio ** 2)
    residual = np.sqrt(np.mean((coefficient * ratio - 1) ** 2))
    return coefficient, residual


# ---------------------------------------------------------------------------------------------
# Threshold decks
# ---------------------------------------------------------------------------------------------

def vt_deck(corner, device, width, length, seed, workdir, count):
    """count devices at |VDS| = VDS on a current of LEVEL times WEAK a square, each gate set by
    its own high-gain loop.

    An unbounded loop found a second solution (ff, pfet 0.42/0.3, weak): the gate at 399 V and
    the current from gate leakage. The loop's output is held to GATE_RANGE to rule it out."""
    sign = 1 if device.startswith("n") else -1
    low, high = sorted(sign * value for value in GATE_RANGE)
    lines = [f"threshold mismatch {device} W {width:g} L {length:g} {corner}", models(corner, seed),
             "vlevel level 0 1", f"vref ref 0 {sign * VDS}"]
    current = WEAK * width / length
    for index in range(count):
        gate, drain = f"g{index}", f"d{index}"
        lines += [f"xm{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} nf=1",
                  f"gi{index} {'0 ' + drain if sign > 0 else drain + ' 0'} level 0 {current:.6e}",
                  f"bg{index} {gate} 0 v = min(max({LOOP_GAIN:g} * (v({drain}) - v(ref)), {low:g}), "
                  f"{high:g})"]
    nodes = " ".join(f"v(g{index}) v(d{index})" for index in range(count))
    name = f"vt_{corner}_{device}_w{width:g}_l{length:.2f}"
    body = []
    for level, value in (("weak", 1), ("strong", STRONG / WEAK)):
        body += [f"alter vlevel dc = {value:g}", "op", f"wrdata {workdir}/{name}_{level}.dat {nodes}"]
    return name, "\n".join(lines + control(body)) + "\n"


def read_levels(path, count):
    """Gate voltage magnitudes of an operating point, each checked for its drain at VDS and its
    gate inside the loop's range."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 4 * count):
        raise spice.SimulationError(f"{path} holds {data.shape}, not {count} gates and drains")
    gates, drains = np.abs(data[0, 1::4]), np.abs(data[0, 3::4])
    bad = np.nonzero((np.abs(drains - VDS) > 5e-3) | (gates > GATE_RANGE[1] - 0.05))[0]
    if len(bad):
        raise spice.SimulationError(f"{path}: {len(bad)} devices off their bias, the first at "
                                    f"|VGS| {gates[bad[0]]:.3f} V, |VDS| {drains[bad[0]]:.3f} V")
    return gates


def vt_row(corner, device, width, length, seed, workdir, count):
    name, deck = vt_deck(corner, device, width, length, seed, workdir, count)
    simulate(deck, workdir, name)
    row = {"device": device, "w_um": width, "l_um": length, "instances": count}
    for level in ("weak", "strong"):
        mean, sigma = spread(read_levels(workdir / f"{name}_{level}.dat", count), 1e-6)
        row[f"vgs_{level}_v"], row[f"sigma_{level}_mv"] = mean, sigma * 1e3
    return row


def fit_lengths(rows):
    """A_VT of each device and length over its widths, into every row of the group."""
    for device in DEVICES:
        for length in LENGTHS:
            group = [row for row in rows if row["device"] == device and row["l_um"] == length]
            for level in ("weak", "strong"):
                coefficient, _ = pelgrom_fit([row["w_um"] for row in group], [length] * len(group),
                                             [row[f"sigma_{level}_mv"] for row in group])
                for row in group:
                    row[f"avt_{level}_mv_um"] = coefficient


VT_COLUMNS = ("device", "w_um", "l_um", "instances", "vgs_weak_v", "sigma_weak_mv", "vgs_strong_v",
              "sigma_strong_mv", "avt_weak_mv_um", "avt_strong_mv_um")
VT_FORMATS = ("{}", "{:g}", "{:g}", "{}", "{:.4f}", "{:.3f}", "{:.4f}", "{:.3f}", "{:.2f}", "{:.2f}")


# ---------------------------------------------------------------------------------------------
# Inverter stage decks
# ---------------------------------------------------------------------------------------------

def fingers(width):
    return max(1, int(np.ceil(RATIO * width / FINGER_MAX - 1e-9)))


def transistor(name, drain, gate, source, device, width, count):
    """A device of count fingers, sources outside, with junctions of a 0.29 um diffusion."""
    side = width / count
    drains, sources = (count + 1) // 2, count // 2 + 1
    area, perimeter = side * DIFFUSION, 2 * (side + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{device} w={width:g} l={LENGTH} "
            f"nf={count} ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} "
            f"ps={sources * perimeter:.4g}")


def inverter(tag, node_in, node_out, supply, width):
    count = fingers(width)
    return [transistor(f"xn{tag}", node_out, node_in, "0", "nfet_01v8", width, count),
            transistor(f"xp{tag}", node_out, node_in, supply, "pfet_01v8", RATIO * width, count)]


def half_period(width):
    """Time from the input's rise to its fall: the slowest stage's output settles within it."""
    return 0.6e-9 + 2.4e-9 * STAGE_WIDTHS[0] / width


def edge_wave(vdd, half):
    return np.array([0, EDGE, 2 * EDGE, half + EDGE, half + 2 * EDGE, 2 * half]), \
        np.array([0, 0, vdd, vdd, 0, 0])


def edge_source(vdd, half):
    time, wave = edge_wave(vdd, half)
    points = " ".join(f"{t:.4e} {v:g}" for t, v in zip(time[:-1], wave[:-1]))
    return f"vstim stim 0 pwl({points})"


def tree_deck(corner, workdir, half):
    """The tree's own leaf input: a quarter buffer, driven through a half buffer, on five leaves."""
    vdd = CORNERS[corner][2]
    lines = [f"tree edge {corner}", models(corner, 0), f".include {TREEBUF}",
             f"vsupply vdd 0 {vdd}", edge_source(vdd, half),
             "xhalf stim half vdd 0 treebuf", f"chalf half 0 {HALF_WIRE}",
             "xquarter half quarter vdd 0 treebuf", "xquarterb half quarterb vdd 0 treebuf",
             f"cquarter quarter 0 {QUARTER_WIRE}", f"cquarterb quarterb 0 {QUARTER_WIRE}"]
    for leaf in range(LEAVES):
        for side in ("", "b"):
            lines += [f"xleaf{side}{leaf} quarter{side} leaf{side}{leaf} vdd 0 treebuf",
                      f"cleaf{side}{leaf} leaf{side}{leaf} 0 {LEAF_LOAD}"]
    body = [f"tran {MAX_STEP} {2 * half:.4e} 0 {MAX_STEP}",
            f"wrdata {workdir}/tree_{corner}.dat v(quarter)"]
    return "\n".join(lines + control(body)) + "\n"


def tree_source(corner, workdir, half):
    """The quarter node's waveform as a PWL source, points every 2 ps while it moves."""
    simulate(tree_deck(corner, workdir, half), workdir, f"tree_{corner}")
    time, values = spice.read_wrdata(workdir / f"tree_{corner}.dat")
    wave = values[:, 0]
    vdd = CORNERS[corner][2]
    if abs(wave[0]) > 0.01 * vdd or abs(wave[np.searchsorted(time, half)] - vdd) > 0.01 * vdd:
        raise spice.SimulationError(f"tree edge at {corner} does not settle within {half:.1e} s")
    grid = np.arange(0, time[-1], 2e-12)
    sampled = np.interp(grid, time, wave)
    moving = np.abs(np.gradient(sampled)) > 1e-6
    keep = moving | np.roll(moving, 1) | np.roll(moving, -1)
    keep[0] = keep[-1] = True
    points = " ".join(f"{t:.5e} {v:.6f}" for t, v in zip(grid[keep], sampled[keep]))
    return f"vstim stim 0 pwl({points})", slew(time, wave, vdd, half)


def slew(time, wave, vdd, half):
    """20 to 80 % rise and fall times of a wave that rises once and falls once."""
    rise = crossing(time, wave, 0.8 * vdd, True) - crossing(time, wave, 0.2 * vdd, True)
    fall = (crossing(time, wave, 0.2 * vdd, False, half / 2)
            - crossing(time, wave, 0.8 * vdd, False, half / 2))
    return rise, fall


def stage_deck(corner, drive, width, seed, workdir, count, source):
    """count inverters a load on one input source, each load group on its own supply."""
    vdd = CORNERS[corner][2]
    lines = [f"inverter stage mismatch wn {width:g} {corner}", models(corner, seed), source]
    vectors = ["v(stim)"]
    for group, load in enumerate(STAGE_LOADS_FF):
        lines += [f"vsupply{group} vdd{group} 0 {vdd}", f"vsense{group} stim in{group} 0"]
        for index in range(count):
            tag = f"{group}_{index}"
            lines += inverter(tag, f"in{group}", f"out{tag}", f"vdd{group}", width)
            lines.append(f"cload{tag} out{tag} 0 {load}f")
            vectors.append(f"v(out{tag})")
        vectors += [f"i(vsupply{group})", f"i(vsense{group})"]
    name = f"stage_{corner}_{drive}_{width:g}"
    body = [f"save {' '.join(vectors)}", f"tran {MAX_STEP} {2 * half_period(width):.4e} 0 {MAX_STEP}",
            f"wrdata {workdir}/{name}.dat {' '.join(vectors)}"]
    return name, "\n".join(lines + control(body)) + "\n"


def stage_rows(corner, drive, width, seed, workdir, count):
    """Rows of one width on the ideal edge or on the tree's own edge."""
    vdd = CORNERS[corner][2]
    half = half_period(width)
    if drive == "tree":
        source, input_slew = tree_source(corner, workdir, half)
    else:
        source, input_slew = edge_source(vdd, half), slew(*edge_wave(vdd, half), vdd, half)
    name, deck = stage_deck(corner, drive, width, seed, workdir, count, source)
    simulate(deck, workdir, name)
    time, values = spice.read_wrdata(workdir / f"{name}.dat")
    if values.shape[1] != 1 + len(STAGE_LOADS_FF) * (count + 2):
        raise spice.SimulationError(f"{name} data holds {values.shape[1]} columns")
    stimulus = values[:, 0]
    input_rise = crossing(time, stimulus, vdd / 2, True)
    input_fall = crossing(time, stimulus, vdd / 2, False, half / 2)
    rows = []
    for group, load in enumerate(STAGE_LOADS_FF):
        first = 1 + group * (count + 2)
        outputs = values[:, first:first + count]
        fall = [crossing(time, outputs[:, index], vdd / 2, False) - input_rise
                for index in range(count)]
        rise = [crossing(time, outputs[:, index], vdd / 2, True, half / 2) - input_fall
                for index in range(count)]
        fall_mean, fall_sigma = spread(np.array(fall) * 1e12, 1e-4)
        rise_mean, rise_sigma = spread(np.array(rise) * 1e12, 1e-4)
        supply = -np.trapezoid(values[:, first + count], time) / count
        drawn = np.trapezoid(np.abs(values[:, first + count + 1]), time) / count
        if supply <= 0 or drawn <= 0:
            raise spice.SimulationError(f"{name} load {load} fF draws no charge")
        rows.append({"wn_um": width, "wp_um": RATIO * width, "nf": fingers(width), "load_ff": load,
                     "drive": drive, "input_tr_ps": input_slew[0] * 1e12,
                     "input_tf_ps": input_slew[1] * 1e12, "instances": count,
                     "rise_ps": rise_mean, "rise_sigma_ps": rise_sigma,
                     "fall_ps": fall_mean, "fall_sigma_ps": fall_sigma,
                     "charge_fc": (supply + drawn / 2) * 1e15})
    return rows


STAGE_COLUMNS = ("wn_um", "wp_um", "nf", "load_ff", "drive", "input_tr_ps", "input_tf_ps", "instances",
                 "rise_ps", "rise_sigma_ps", "fall_ps", "fall_sigma_ps", "charge_fc")
STAGE_FORMATS = ("{:g}", "{:g}", "{}", "{:g}", "{}", "{:.1f}", "{:.1f}", "{}", "{:.2f}", "{:.3f}",
                 "{:.2f}", "{:.3f}", "{:.1f}")


# ---------------------------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------------------------

def write_table(path, rows, columns, formats, comments):
    text = "".join(f"# {line}\n" for line in comments)
    text += ",".join(columns) + "\n"
    for row in rows:
        text += ",".join(form.format(row[column]) for column, form in zip(columns, formats)) + "\n"
    path.write_text(text)


def conditions(corner):
    _, _, vdd, temp = CORNERS[corner]
    return f"corner {corner} {vdd} V {temp} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description="threshold and inverter delay mismatch tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--tables", nargs="+", default=["vt", "delay"], choices=["vt", "delay"])
    parser.add_argument("--seed", type=int, default=1, help="base seed, at least 1")
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    args = parser.parse_args(argv)
    if args.seed < 1:
        parser.error("--seed must be at least 1: the tables are drawn with the mismatch on")
    command = "python3 sizing/mismatch.py"
    if args.corners != list(CORNERS):
        command += " --corners " + " ".join(args.corners)
    if args.tables != ["vt", "delay"]:
        command += " --tables " + " ".join(args.tables)
    if args.seed != 1:
        command += f" --seed {args.seed}"
    args.out.mkdir(parents=True, exist_ok=True)
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    first = header_line(command, "mismatch.py")[2:-1]

    for corner in args.corners:
        if "vt" in args.tables:
            rows = []
            for device, width, length in [deck[1:] for deck in VT_DECKS if deck[0] == corner]:
                seed = args.seed + VT_DECKS.index((corner, device, width, length))
                rows.append(vt_row(corner, device, width, length, seed, workdir, INSTANCES))
            fit_lengths(rows)
            overall = []
            for device in DEVICES:
                group = [row for row in rows if row["device"] == device]
                coefficient, residual = pelgrom_fit([row["w_um"] for row in group],
                                                    [row["l_um"] for row in group],
                                                    [row["sigma_strong_mv"] for row in group])
                overall.append(f"{device} {coefficient:.2f} mV um (residual {residual * 100:.0f} %)")
            comments = [first,
                        f"sky130_fd_pr__nfet_01v8/pfet_01v8 nf 1 with the kit's mismatch, "
                        f"{conditions(corner)}, seeds {args.seed} + deck; VGS magnitudes at |VDS| "
                        f"{VDS} V and {WEAK * 1e9:g} nA or {STRONG * 1e6:g} uA a square (W/L); sigma "
                        f"of one device, A_VT of a pair's difference",
                        "A_VT over all sizes, strong: " + ", ".join(overall)]
            path = args.out / f"mismatch_vt_{corner}.csv"
            write_table(path, rows, VT_COLUMNS, VT_FORMATS, comments)
            print(f"wrote {path}")

        if "delay" in args.tables:
            rows = []
            for drive, width in [deck[1:] for deck in STAGE_DECKS if deck[0] == corner]:
                seed = args.seed + STAGE_DECKS.index((corner, drive, width))
                rows += stage_rows(corner, drive, width, seed, workdir, STAGE_INSTANCES)
            comments = [first,
                        f"inverter nfet_01v8/pfet_01v8 L {LENGTH} um, wp = {RATIO:g} wn, fingers of at "
                        f"most {FINGER_MAX:g} um, with the kit's mismatch, {conditions(corner)}, seeds "
                        f"{args.seed} + deck; drive edge is an ideal {EDGE * 1e12:.0f} ps ramp, tree is "
                        f"treebuf's quarter node on five leaves; rise and fall name the output edge"]
            path = args.out / f"mismatch_delay_{corner}.csv"
            write_table(path, rows, STAGE_COLUMNS, STAGE_FORMATS, comments)
            print(f"wrote {path}")

    print(f"cpu minutes {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
