#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# recheck.py   size-comment figures re-checked under the kit's settings
# ---------------------------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import spice  # noqa: E402
from gmid import CORNERS, STARTUP_ECHO, corner_header, simulate  # noqa: E402

ANALOG = ROOT / "analog"
WORKDIR = ROOT / "build" / "sizing" / "recheck"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def deck(title, corner, body, control):
    lines = [title, corner_header(corner)] + body
    lines += [".control", STARTUP_ECHO, "set num_threads=1"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, names):
    """Values of 'print' lines NAME = value, in the order asked."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError("values missing: " + " ".join(missing))
    return [found[name] for name in names]


def crossing(time, wave, level, rising, after):
    above = wave >= level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(index) == 0:
        raise spice.SimulationError(f"no crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    k = index[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


# ---------------------------------------------------------------------------------------------
# Bias operating point
# ---------------------------------------------------------------------------------------------

def bias(corner, workdir):
    """rtwo_bias at AMP code 100, with a header finger and the injector tail on VBP."""
    vdd = CORNERS[corner][2]
    injector = f"{PFET} w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9"
    body = [f".include {ANALOG / 'rtwo_bias.spice'}",
            f"vsup vdd 0 {vdd}", f"vload vload 0 {vdd}", f"ven en 0 {vdd}",
            "vamp0 amp0 0 0", "vamp1 amp1 0 0", f"vamp2 amp2 0 {vdd}",
            "xbias vdd 0 en amp0 amp1 amp2 vbp rtwo_bias",
            # loads on their own supply, drains at the replica's drain voltage or 0.3 V below VDD
            "ereplica dreplica 0 xbias.replica 0 1",
            "vheader dheader dreplica 0",
            f"xheader dheader vbp vload vload {PFET} w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 "
            "ps=10.58",
            "vtail dtail dreplica 0", f"xtail dtail vbp vload vload {injector}",
            f"vlow dlow 0 {vdd - 0.3:.3f}", f"xlow dlow vbp vload vload {injector}"]
    names = ["core", "replica", "header", "tail", "tail_low", "startup", "supply", "vbp", "lift",
             "drop9", "drop2"]
    probes = ["@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]",
              "@m.xbias.xmr.msky130_fd_pr__pfet_01v8[id]",
              "i(vheader)", "i(vtail)", "i(vlow)", "@m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]",
              "-i(vsup)", "v(vbp)", "v(xbias.replica)-v(vbp)", "v(vbp)-v(xbias.leg9)",
              "v(vbp)-v(xbias.leg2)"]
    control = ["op"] + [f"let {name} = {probe}" for name, probe in zip(names, probes)]
    control += [f"print {name}" for name in names]
    log = simulate(deck(f"bias operating point {corner}", corner, body, control), workdir,
                   f"bias_{corner}")
    values = dict(zip(names, map(abs, printed(log, names))))
    print(f"bias at {corner}, AMP 100:")
    print(f"  core current        {values['core'] * 1e6:8.2f} uA (XM1)")
    print(f"  replica current     {values['replica'] * 1e6:8.2f} uA (XMR, 10 um)")
    print(f"  VBP                 {values['vbp']:8.4f} V, replica drain {values['lift']:.3f} V above it "
          f"(XR2)")
    print(f"  header finger       {values['header'] * 1e6:8.2f} uA at the replica's drain voltage")
    print(f"  injector tail       {values['tail'] * 1e6:8.2f} uA at the replica's drain voltage, "
          f"{values['tail_low'] * 1e6:.2f} uA at 0.3 V")
    print(f"  start-up pull-up    {values['startup'] * 1e6:8.3f} uA (XMS1)")
    print(f"  leg switch drops    {values['drop9'] * 1e3:8.1f} mV (XMT9), "
          f"{values['drop2'] * 1e3:.1f} mV (XMT2)")
    print(f"  bias supply power   {values['supply'] * vdd * 1e3:8.3f} mW")


# ---------------------------------------------------------------------------------------------
# Segment devices at their stated bias
# ---------------------------------------------------------------------------------------------

SEGMENT = [
    # name, device, |Vgs|, |Vds|
    ("XMN1 at the crossing", f"{NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74", 0.7, 0.7),
    ("XMN1 at the crossing", f"{NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74", 0.7, 1.05),
    ("XMN1 at 1.05 V", f"{NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74", 1.05, 0.7),
    ("XMN1 at 1.05 V", f"{NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74", 1.05, 1.05),
    ("XMN1 finger", f"{NFET} w=3 l=0.15 nf=1", 0.9, 0.9),
    ("XMN1", f"{NFET} w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74", 0.9, 0.9),
    ("XMP1", f"{PFET} w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16", 1.0, 0.9),
    ("XMI1", f"{PFET} w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16", 1.14, 0.9),
    ("XMI1", f"{PFET} w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16", 1.15, 0.9),
]


def devices(corner, workdir):
    body = []
    for index, (_, device, vgs, vds) in enumerate(SEGMENT):
        sign = 1 if device.startswith(NFET) else -1
        body += [f"vd{index} d{index} 0 {sign * vds}", f"vg{index} g{index} 0 {sign * vgs}",
                 f"xm{index} d{index} g{index} 0 0 {device}"]
    names = [f"id{index}" for index in range(len(SEGMENT))]
    gms = [f"gm{index}" for index in range(len(SEGMENT))]
    control = ["op"]
    for index, (_, device, _, _) in enumerate(SEGMENT):
        model = device.split()[0]
        control += [f"let id{index} = abs(i(vd{index}))",
                    f"let gm{index} = @m.xm{index}.m{model}[gm]"]
    control += [f"print {name}" for name in names + gms]
    log = simulate(deck(f"segment devices {corner}", corner, body, control), workdir,
                   f"devices_{corner}")
    currents = printed(log, names)
    transconductances = printed(log, gms)
    print(f"segment devices at {corner}:")
    for (name, device, vgs, vds), current, gm in zip(SEGMENT, currents, transconductances):
        geometry = " ".join(word for word in device.split()[1:4])
        print(f"  {name:22s} {geometry:22s} |Vgs| {vgs:4.2f} |Vds| {vds:4.2f}  "
              f"{current * 1e6:8.1f} uA  gm/ID {abs(gm) / current:5.2f}")


# ---------------------------------------------------------------------------------------------
# Counter at the oscillator's top rate
# ---------------------------------------------------------------------------------------------

COUNT_STEP = 31                 # DCO periods between captures
CAPTURES = 10


def counter(corner, workdir, frequency):
    """One counter half on an ideal clock; every captured count step must be COUNT_STEP."""
    vdd = CORNERS[corner][2]
    period = 1 / frequency
    edge = 40e-12
    first = 2 * period
    stop = first + (CAPTURES + 0.5) * COUNT_STEP * period
    body = [f".include {ANALOG / 'counter.spice'}", f"vsup vdd 0 {vdd}",
            f"vck ck 0 pulse(0 {vdd} {period:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} "
            f"{period:.6e})",
            # capture edges half a period after a counting edge, as the retimer places them
            f"vckr ckr 0 pulse(0 {vdd} {first:.6e} {edge:.3e} {edge:.3e} "
            f"{COUNT_STEP * period / 2:.6e} {COUNT_STEP * period:.6e})",
            "xhalf ck ckr c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 counter_half"]
    vectors = " ".join(f"v(c{bit})" for bit in range(8))
    control = [f"tran 1p {stop:.6e} 0 2p", f"wrdata {workdir}/counter_{corner}.dat {vectors}"]
    simulate(deck(f"counter half {corner}", corner, body, control), workdir, f"counter_{corner}")
    time, values = spice.read_wrdata(workdir / f"counter_{corner}.dat")
    counts = []
    for capture in range(1, CAPTURES + 1):
        moment = first + capture * COUNT_STEP * period - 0.5e-9
        bits = [np.interp(moment, time, values[:, bit]) for bit in range(8)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
            raise spice.SimulationError(f"count output between levels at {moment * 1e9:.2f} ns")
        counts.append(sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2))
    steps = [(after - before) % 256 for before, after in zip(counts, counts[1:])]
    errors = sum(step != COUNT_STEP for step in steps)
    print(f"counter half at {frequency / 1e9:.2f} GHz, {corner}: counts {counts}")
    print(f"  steps {steps}, {errors} errors against {COUNT_STEP}")


# ---------------------------------------------------------------------------------------------
# TDC level: power and tree leaves
# ---------------------------------------------------------------------------------------------

TAP_FREQUENCY = 2.4e9
TAP_COMMON = 0.65
TAP_SWING = 0.6                 # single-ended amplitude, 1.2 V differential peak


def tdc(corner, workdir):
    """Samplers and fref tree on ideal taps, fref through refbuf, FL0 and FL12 into the retimer."""
    vdd = CORNERS[corner][2]
    half = 1 / (2 * TAP_FREQUENCY)
    body = [f".include {ANALOG / name}" for name in
            ("saff.spice", "treebuf.spice", "treebuf2.spice", "refbuf.spice", "tdc.spice",
              "retimer.spice")]
    body += [f"vtdc vtdc 0 {vdd}", f"vrefb vrefb 0 {vdd}", f"vcnt vcnt 0 {vdd}",
             f"vin refin 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
             "xref refin fref vrefb 0 refbuf",
             # wire loads of pll_analog
             "cwfref fref 0 15f", "cwfl0 fl0 0 5f", "cwfl12 fl12 0 5f", "cwckr ckr 0 15f",
             f"vck0 ck0 0 pulse(0 {vdd} 0 40p 40p {half - 40e-12:.4e} {2 * half:.6e})",
             f"vck12 ck12 0 pulse({vdd} 0 0 40p 40p {half - 40e-12:.4e} {2 * half:.6e})",
             "xret fl0 fl12 ck0 ck12 ckr0 ckr12 ckr vcnt 0 retimer"]
    for tap in range(24):
        body.append(f"vtap{tap} tap{tap} 0 sin({TAP_COMMON} {TAP_SWING} {TAP_FREQUENCY:.4g} 0 0 "
                    f"{-15 * tap})")
    taps = " ".join(f"tap{tap}" for tap in range(24))
    outputs = " ".join(f"q{tap}" for tap in range(24))
    body.append(f"xtdc {taps} fref {outputs} fl0 fl12 vtdc 0 tdc")
    leaves = [f"xtdc.ck{leaf}" for leaf in range(12)] + ["fl0", "fl12"]
    dummies = [f"xtdc.dummy{quarter}{index}" for quarter in (1, 2, 3) for index in (0, 1)]
    nodes = leaves + dummies + ["fref"]
    control = ["tran 0.5p 16n 0 1p",
               f"wrdata {workdir}/tdc_{corner}.dat i(vtdc) "
               + " ".join(f"v({node})" for node in nodes)]
    simulate(deck(f"TDC level {corner}", corner, body, control), workdir, f"tdc_{corner}")
    time, values = spice.read_wrdata(workdir / f"tdc_{corner}.dat")

    window = (time >= 4.5e-9) & (time <= 14.5e-9)
    power = -np.trapezoid(values[window, 0], time[window]) / (time[window][-1] - time[window][0])
    print(f"TDC level at {corner}: supply power {power * vdd * 1e3:.3f} mW over one reference cycle")
    wave = {node: values[:, index + 1] for index, node in enumerate(nodes)}
    for rising, after in ((True, 4.9e-9), (False, 9.9e-9)):
        reference = crossing(time, wave["fref"], vdd / 2, rising, after)
        at = {node: crossing(time, wave[node], vdd / 2, rising, after) for node in nodes[:-1]}
        clocks = [at[f"xtdc.ck{leaf}"] for leaf in range(12)]
        spread = [at[node] - at["fl0"] for node in dummies]
        print(f"  {'rising' if rising else 'falling'} fref: tree {np.mean(clocks) - reference:.4e} s, "
              f"CK spread {np.ptp(clocks) * 1e12:.3f} ps, "
              f"FL0 {(at['fl0'] - at['xtdc.ck0']) * 1e12:+.3f} ps and "
              f"FL12 {(at['fl12'] - at['xtdc.ck0']) * 1e12:+.3f} ps from CK0, "
              f"dummies {min(spread) * 1e12:+.3f} to {max(spread) * 1e12:+.3f} ps from FL0")


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="size-comment figures under the kit's settings")
    parser.add_argument("check", choices=["bias", "devices", "counter", "tdc"])
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--frequency", type=float, default=3.1e9, help="counter clock, Hz")
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    args = parser.parse_args(argv)
    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    if args.check == "bias":
        bias(args.corner, workdir)
    elif args.check == "devices":
        devices(args.corner, workdir)
    elif args.check == "counter":
        counter(args.corner, workdir, args.frequency)
    else:
        tdc(args.corner, workdir)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"  cpu minutes {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
