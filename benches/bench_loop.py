# ---------------------------------------------------------------------------------------------
# bench_loop.py   closed loop in ngspice with the logic under d_cosim
# ---------------------------------------------------------------------------------------------

import json
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import measure  # noqa: E402

ROOT = spice.ROOT
ANALOG = spice.ANALOG
LEVELS = ("rtwo_ring.spice", "tdc.spice", "pll_analog.spice")
RTL = ROOT / "rtl"
BEHAVIOURAL = ROOT / "benches" / "behavioural.spice"

F_REF = 100e6
DIVIDE = 24
F_NOM = F_REF * DIVIDE
STEPS = 24
CODES = 256
REF_EDGE = 200e-12
REF_IMPEDANCE = 50.0
LOAD = 250e-15
SUPPLY_RESISTANCE = 0.05

# Analog level supply pins and the figure for each
SUPPLIES = (("VDD_RING", "ring_ma"), ("VDD_BIAS", "bias_ma"), ("VDD_TAP", "tap_ma"),
            ("VDD_REF", "refbuf_ma"), ("VDD_TDC", "tdc_ma"), ("VDD_CNT", "counter_ma"),
            ("VDD_OUT", "outdiv_ma"))

# Supplies brought up after the operating point, and when
SEQUENCED = ("VDD_CNT", "VDD_OUT")
RAMP_START, RAMP_END = 0.2e-9, 0.7e-9

# Bias trim at its nominal code, divide by 1, output enabled (1 ties to VDD)
TIES = {"EN": 1, "AMP0": 0, "AMP1": 0, "AMP2": 1, "MODE1": 0, "MODE0": 0, "OUT_EN": 1}

# Bridges between the logic and the analog level
LOGIC_IN_DELAY = 50e-12
LOGIC_OUT_EDGE = 80e-12

# Run plan
SETTLE_OFFSET = 12.0           # half a DCO period, TDC steps
SETTLE_CYCLES = 100            # from the loop's first sample
WINDOW_CYCLES = 45             # writes, start-up handshake and the logic's window step
START_CYCLES = 11              # six writes and the handshake of a restore, to its first loop sample
# The logic clock edge that takes the loop's first sample comes 4.4 to 5.4 ns after its
# reference edge, so the start probe runs on for most of a reference period.
START_TAIL = 9e-9
LOCK_OFFSET = 6.0              # phase step of the run started in lock, TDC steps
LOCK_CYCLES = 10
COMPARE_CYCLES = 64            # model comparison runs on the settling level
PHASE_STEP = 6.0               # reference phase step, TDC steps
FREQUENCY_STEP = 800e-6        # reference frequency step, relative
FREQUENCY_START = 0.5          # phase of the frequency step run's first sample, TDC steps
# The logic's bridges apply the preset codes some 10 ps into a run, after an operating point
# at code 0, and the ring's frequency then takes about 5 ns to come within 200 ppm of its
# steady value, so the first reference edge waits for it.
START = 10e-9                  # quiet start before the first reference edge
TUNE_START = 5e-9              # first dwell of the tuning run
PROBE_TAIL = 1e-9              # probe run after its second reference edge
FIT_WINDOW = 2.5e-9            # settled end of the quiet start, where the probe is measured
STEP_FREQUENCY = 1 / F_NOM / 50
STEP_JITTER = 1 / F_NOM / 200
# The behavioural level's bridges see a crossing only at the next time point, so time points
# every GRID_STEP are forced where the reference pin crosses and where the samplers decide; the
# rest of the run takes 50 steps a cycle.
STEP_BEHAVIOURAL = STEP_FREQUENCY
GRID_STEP = 2e-12
GRID_WINDOWS = ((60e-12, 140e-12), (-40e-12, 40e-12))   # after the edge, around the sampling
DWELL_FINE, DWELL_COARSE = 3e-9, 6e-9   # tuning dwells after a fine and a coarse step
MEASURE = 2e-9                 # end of each dwell over which the frequency is taken


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Logic vectors
# ---------------------------------------------------------------------------------------------

def fine_groups(code):
    """Segment group bits F[59:0] for a fine code, LSB first."""
    if not 0 <= code < CODES:
        raise LoopError(f"fine code {code} outside 0..255")
    bits = []
    for segment in range(12):
        count = code // 12 + (1 if segment < code % 12 else 0)
        value = (16 | (count - 7)) if count > 15 else count
        bits += [(value >> b) & 1 for b in range(5)]
    return bits


# Registers of the logic (address, and the CONTROL bits a run sets)
REG_CONTROL, REG_COARSE, REG_FINE, REG_NORM, REG_WINDOW, REG_SETTLE = 0, 2, 3, 4, 5, 7
RUN, TRACK_BIT, CODE_OVERRIDE, NORM_OVERRIDE, WINDOW_RESTORE = 1, 2, 4, 8, 16
LOCK_TARGET = 9                # TARGET at reset: the loop locks where the fraction steps to 9
RESET_CODES = (16, 128)        # bank codes while the sequencer has not started
STATE_LOOP = 8


def din_sources():
    """Net for each bit of din[63:0], index 0 first."""
    nets = ["ckr", "0", "ref_in", "rst_n"]
    nets += [f"reg_addr{b}" for b in range(4)] + [f"reg_wdata{b}" for b in range(8)]
    nets += ["reg_we"]
    nets += [f"q{j}" for j in range(24)]
    nets += [f"cnt0_{b}" for b in range(8)]
    nets += [f"cnt12_{b}" for b in range(8)]
    return nets + ["0"] * 7


# Logic outputs that the bench records, with the analog level's tie each must equal
WATCHED = ([f"rdata{b}" for b in range(8)] + ["lock"] + [f"fine{b}" for b in range(8)]
           + [f"state{b}" for b in range(4)] + ["mode0", "mode1", "outen", "amp0", "amp1", "amp2",
                                                "biasen"])
TIED = {"mode0": "MODE0", "mode1": "MODE1", "outen": "OUT_EN", "amp0": "AMP0", "amp1": "AMP1",
        "amp2": "AMP2", "biasen": "EN"}


def dout_nets():
    """Digital net for each bit of dout[95:0], index 0 first."""
    nets = [f"d_rdata{b}" for b in range(8)] + ["d_lock"]
    nets += [f"d_c{b}" for b in range(5)]
    nets += [f"d_f{b}" for b in range(60)]
    nets += ["d_mode0", "d_mode1", "d_outen", "d_amp0", "d_amp1", "d_amp2", "d_biasen"]
    nets += [f"d_fine{b}" for b in range(8)]
    nets += [f"d_state{b}" for b in range(4)]
    return nets + [f"d_spare{b}" for b in range(3)]


def start_writes(coarse, fine, norm, window=None, track=False):
    """Register writes that start the loop from preset codes and norm, in order, one a
    reference edge; with a window the calibrated boundary is restored and the loop starts at
    once, without the window step."""
    control = RUN | CODE_OVERRIDE | NORM_OVERRIDE | (TRACK_BIT if track else 0)
    writes = [(REG_COARSE, coarse), (REG_FINE, fine), (REG_NORM, norm), (REG_SETTLE, 0)]
    if window is not None:
        writes.append((REG_WINDOW, window))
        control |= WINDOW_RESTORE
    for address, value in writes:
        if not 0 <= value < 256:
            raise LoopError(f"register {address} value {value} outside 0..255")
    return writes + [(REG_CONTROL, control)]


def compile_logic(workdir):
    """Compile the RTL with Icarus into workdir/pll_cosim.vvp, the wrapper first so that
    every module takes its time unit."""
    order = ["pll_cosim.sv"] + sorted(path.name for path in RTL.glob("*.sv")
                                      if path.name != "pll_cosim.sv")
    sources = [RTL / name for name in order]
    if not sources[0].is_file():
        raise LoopError("rtl/pll_cosim.sv not found")
    command = ["iverilog", "-g2012", "-s", "pll_cosim", "-o", "pll_cosim.vvp"] \
        + [str(source) for source in sources]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError("iverilog failed:\n" + result.stderr[-2000:])
    return Path(workdir) / "pll_cosim.vvp"


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

# Nodes of the analog level that the probe run records for fitting the settling level
PROBED = ("ref_in", "xpll.ck0", "xpll.ck12", "xpll.ckr0", "xpll.ckr12", "xpll.xret.sync", "ckr")


@dataclass
class Run:
    """One transient of the loop deck."""
    name: str
    level: str                       # transistor, ring, hybrid or behavioural
    coarse: int
    fine: int
    ref_first: float = None          # first rising reference edge, None holds it low
    ref_cycles: int = 0              # reference cycles after the first edge
    ref_period: float = 1 / F_REF
    tail: float = 2e-9               # run on after the last reference edge
    stop: float = None               # end of a run without reference
    pre_edges: tuple = ()            # reference edges before ref_first (writes and start-up)
    writes: tuple = ()               # (address, value) written on the first edges
    read_address: int = REG_WINDOW   # register on reg_addr after the writes
    max_step: float = STEP_FREQUENCY
    behaviour: dict = field(default_factory=dict)
    schedule: list = None            # (time, coarse, fine) steps that replace the logic
    supply_waves: bool = False
    probes: bool = False             # record the PROBED nodes
    nodeset: Path = None             # .nodeset file from an earlier run of the transistor deck

    @property
    def edges(self):
        """Every rising reference edge of the run."""
        if self.ref_first is None:
            return list(self.pre_edges)
        return list(self.pre_edges) + [self.ref_first + k * self.ref_period
                                       for k in range(self.ref_cycles + 1)]

    @property
    def end(self):
        if self.ref_first is None and not self.pre_edges:
            return self.stop
        return self.edges[-1] + self.tail


def reference_pwl(edges, vdd):
    """Reference with rising edges at the times given, high for half of each interval (half of
    10 ns after the last), 200 ps edges, low before the first."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) < 1e-9):
        raise LoopError("reference edges must be at least 1 ns apart")
    high = np.append(np.diff(edges), 1 / F_REF) / 2
    points = [(0.0, 0.0)]
    for start, width in zip(edges, high):
        points += [(start, 0.0), (start + REF_EDGE, vdd),
                   (start + width, vdd), (start + width + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def level_pins():
    pins = ["ref_in", "clk_out", "ckr"]
    pins += [f"q{j}" for j in range(24)]
    pins += [f"cnt0_{b}" for b in range(8)] + [f"cnt12_{b}" for b in range(8)]
    pins += [f"c{b}" for b in range(5)] + [f"f{b}" for b in range(60)]
    pins += ["vdd_main" if TIES[name] else "0"
             for name in ("EN", "AMP0", "AMP1", "AMP2", "MODE1", "MODE0", "OUT_EN")]
    pins += [pin.lower() for pin, _ in SUPPLIES] + ["0"]
    return pins


def wrap(words, indent="+ ", width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = (line + " " + word) if line else word
    lines.append(line)
    return "\n".join(lines)


def code_bits(coarse, fine):
    """Levels of the analog level's code pins c0..c4, f0..f59."""
    bits = {f"c{b}": (coarse >> b) & 1 for b in range(5)}
    bits.update({f"f{b}": bit for b, bit in enumerate(fine_groups(fine))})
    return bits


def grid_source(run):
    """PWL source whose corners force time points near every reference crossing and sampling
    instant of a behavioural run."""
    if not run.edges or run.level != "behavioural":
        return []
    sampling = REF_EDGE / 2 + run.behaviour["t_ref"]
    times = []
    for edge in run.edges:
        for (start, stop), origin in zip(GRID_WINDOWS, (edge, edge + sampling)):
            times.extend(origin + np.arange(start, stop, GRID_STEP))
    points = ["pwl(0", "0"] + [f"{t:.6e} {k % 2}" for k, t in enumerate(sorted(times))]
    points[-1] += ")"
    return ["", "* time-point grid", wrap(["vgrid", "grid", "0"] + points), "rgrid grid 0 1k"]


WRITE_SETUP, WRITE_HOLD = 3e-9, 2e-9    # register pins around the reference edge


def write_sources(run, vdd):
    """PWL sources on reg_addr, reg_wdata and reg_we: one write on each of the first reference
    edges, then reg_we low and reg_addr at the register read back."""
    edges = run.edges
    if len(run.writes) > len(edges):
        raise LoopError(f"{len(run.writes)} register writes need as many reference edges")
    states = [(0.0, 0, 0, 0)]
    for edge, (address, value) in zip(edges, run.writes):
        states.append((edge - WRITE_SETUP, address, value, 1))
    if run.writes:
        states.append((edges[len(run.writes) - 1] + WRITE_HOLD, run.read_address, 0, 0))
    lines = []
    for name, field, bits in (("reg_addr", 1, 4), ("reg_wdata", 2, 8), ("reg_we", 3, 1)):
        for b in range(bits):
            pin = name if bits == 1 else f"{name}{b}"
            points = [(0.0, 0.0)]
            for start, *fields in states[1:]:
                level = ((fields[field - 1] >> b) & 1) * vdd
                points += [(start, points[-1][1]), (start + LOGIC_OUT_EDGE, level)]
            text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
            lines.append(f"v_{pin} {pin} 0 pwl({text})")
    return lines


def schedule_sources(schedule, vdd):
    """PWL sources that step the code pins' buffer inputs through the schedule."""
    lines = []
    states = [(start, code_bits(coarse, fine)) for start, coarse, fine in schedule]
    for pin in states[0][1]:
        points = [(0.0, states[0][1][pin] * vdd)]
        for start, bits in states[1:]:
            points += [(start, points[-1][1]), (start + LOGIC_OUT_EDGE, bits[pin] * vdd)]
        text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
        lines.append(f"vcode_{pin} l_{pin} 0 pwl({text})")
    return lines


def logic_section(run, vdd):
    """The logic under d_cosim with its bridges, or the code schedule of a tuning run."""
    driven = [f"c{b}" for b in range(5)] + [f"f{b}" for b in range(60)]
    out = []
    if run.schedule is not None:
        out += ["* code schedule in place of the logic"]
        out += schedule_sources(run.schedule, vdd)
    else:
        din = din_sources()
        dout = dout_nets()
        out += ["* logic under d_cosim",
                '.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10p',
                f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
                f"rise_delay={LOGIC_IN_DELAY:.3e} fall_delay={LOGIC_IN_DELAY:.3e}",
                f".model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
                f"input_load=1e-15 t_rise={LOGIC_OUT_EDGE:.3e} t_fall={LOGIC_OUT_EDGE:.3e}",
                f"vrst rst_n 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})"]
        out += write_sources(run, vdd)
        inputs = [f"i_{k}" for k in range(63, -1, -1)]
        out.append(wrap(["alogic_in", "["] + din[::-1] + ["]", "["] + inputs + ["]", "logic_in"]))
        out.append(wrap(["alogic", "["] + inputs + ["]", "["] + dout[::-1] + ["]", "logic"]))
        out.append(wrap(["alogic_out", "["] + [f"d_{pin}" for pin in driven]
                        + [f"d_{name}" for name in WATCHED] + ["]", "["]
                        + [f"l_{pin}" for pin in driven] + WATCHED + ["]", "logic_out"]))
        out += [f"cw_{name} {name} 0 1f" for name in WATCHED]

    # The behavioural and hybrid levels read their code pins without loading them, and the
    # ring level's tuning points need no logic edges, so the kit buffers, which would cost most
    # of their run time, serve the whole transistor level only.
    out += ["", "* kit buffers to the code pins"]
    for pin in driven:
        if run.level == "transistor":
            out.append(f"xbuf_{pin} l_{pin} 0 0 vdd_logic vdd_logic {pin} sky130_fd_sc_hd__buf_2")
        elif run.level == "ring":
            out.append(f"rbuf_{pin} l_{pin} {pin} {REF_IMPEDANCE}")
        else:
            out.append(f"rbuf_{pin} l_{pin} {pin} 1")
    return out


# Supplies of the ring level
RING_SUPPLIES = ("VDD_RING", "VDD_BIAS", "VDD_TAP", "VDD_REF", "VDD_TDC")


def ring_level():
    """Ring, bias, tap buffers and loads, reference buffer and TDC of pll_analog, with their
    wire loads, under the analog level's node names, for tuning runs with fref held low.

    The samplers are the taps' largest load: a ring level without them ran 5300 ppm faster
    than the whole deck at the same codes."""
    taps = [f"TAP{j}" for j in range(STEPS)]
    codes = [f"C{b}" for b in range(5)] + [f"F{b}" for b in range(60)]
    ports = ["REF_IN"] + codes + ["EN", "AMP0", "AMP1", "AMP2"] + list(RING_SUPPLIES) + ["VSS"]
    out = [wrap([".subckt", "loop_ring_level"] + ports),
           wrap(["xring"] + taps + ["VDD_RING", "VSS", "VBP"] + codes + ["rtwo_ring"]),
           "xbias VDD_BIAS VSS EN AMP0 AMP1 AMP2 VBP rtwo_bias",
           "xbuf0 TAP0 CK0 VDD_TAP VSS tapbuf",
           "xbuf12 TAP12 CK12 VDD_TAP VSS tapbuf"]
    out += [f"xload{j} TAP{j} VDD_TAP VSS tapload" for j in range(STEPS) if j % 12]
    out += ["xref REF_IN FREF VDD_REF VSS refbuf",
            wrap(["xtdc"] + taps + ["FREF"] + [f"Q{j}" for j in range(STEPS)]
                 + ["FL0", "FL12", "VDD_TDC", "VSS", "tdc"])]
    out += [f"cwq{j} Q{j} VSS 10f" for j in range(STEPS)]
    out += ["cwck0 CK0 VSS 10f", "cwck12 CK12 VSS 10f", "cwvbp VBP VSS 30f",
            "cwfref FREF VSS 15f", "cwfl0 FL0 VSS 5f", "cwfl12 FL12 VSS 5f",
            ".ends loop_ring_level"]
    return ports, out


def ring_pins():
    pins = ["ref_in"] + [f"c{b}" for b in range(5)] + [f"f{b}" for b in range(60)]
    pins += ["vdd_main" if TIES[name] else "0" for name in ("EN", "AMP0", "AMP1", "AMP2")]
    return pins + [pin.lower() for pin in RING_SUPPLIES] + ["0"]


def loop_deck(context, run, cells_file, initial=None):
    vdd = context.vdd
    out = [f"tolringclock loop {run.name}"]
    if run.level == "transistor":
        out.append(context.includes(*LEVELS))
    elif run.level == "ring":
        out.append(context.includes(*LEVELS[:2]))
        out += ring_level()[1]
    elif run.level == "hybrid":
        out.append(context.includes(LEVELS[1]))
        out.append(f".include {BEHAVIOURAL}")
    else:
        out.append(f".include {context.header}")
        out.append(f".include {BEHAVIOURAL}")
    out.append(f".include {cells_file}")

    # supply, one zero-volt source a block; no node is called vdd, which is also the corner's
    # supply parameter
    out += ["", "* supply",
            f"vsupply vdd_source 0 {vdd}",
            f"rsupply vdd_source vdd_main {SUPPLY_RESISTANCE}"]
    # The operating point of the whole level finds no solution while the TSPC counter and the
    # divider sit on the DC-shorted ring, so those two supplies are held off for it and come up
    # in the first nanosecond; the ring and its bias start from their operating point.
    for pin, _ in SUPPLIES:
        if run.level == "ring" and pin not in RING_SUPPLIES:
            continue
        if pin in SEQUENCED and run.level == "transistor":
            out.append(f"vi_{pin.lower()} vdd_main {pin.lower()} "
                       f"pwl(0 {vdd} {RAMP_START:.3e} {vdd} {RAMP_END:.3e} 0)")
        else:
            out.append(f"vi_{pin.lower()} vdd_main {pin.lower()} 0")
    out.append(f"vlogic vdd_logic 0 {vdd}")

    # reference behind 50 ohm
    out += ["", "* reference"]
    if not run.edges:
        out.append("vref ref_source 0 0")
    else:
        out.append(f"vref ref_source 0 pwl({reference_pwl(run.edges, vdd)})")
    out.append(f"rref ref_source ref_in {REF_IMPEDANCE}")
    out += grid_source(run)

    # analog level and its load
    out += ["", "* analog level"]
    if run.level == "transistor":
        out.append(wrap(["xpll"] + level_pins() + ["pll_analog"]))
    elif run.level == "ring":
        out.append(wrap(["xpll"] + ring_pins() + ["loop_ring_level"]))
    else:
        params = [f"{key}={value:.9g}" for key, value in run.behaviour.items()]
        cell = "pll_hybrid" if run.level == "hybrid" else "pll_behavioural"
        out.append(wrap(["xpll"] + level_pins() + [cell] + params))
    if run.level != "ring":
        out.append(f"cload clk_out 0 {LOAD:.3e}")
    if initial:
        out.append(wrap([".ic"] + [f"v(xpll.{node})={value:.4f}"
                                   for node, value in initial.items()]))

    out += [""] + logic_section(run, vdd)

    # transient and waveforms
    waves = ["v(xpll.tap0)-v(xpll.tap12)", "v(xpll.fl0)", "v(ckr)", "v(clk_out)"]
    if run.level == "ring":
        waves = waves[:1]
    # KLU refactors on the pivot order of its last full factorisation. With the default pivrel
    # of 1e-3 that order went bad when the logic's bridges switched, and the time step collapsed
    # at random points (10 ps, 3.1 ns, 3.7 ns); pivrel 0.1 picks pivots that hold. XSPICE also
    # lowers trtol to 1 for the whole deck, which halves the time step and moves the ring's
    # frequency by about 1100 ppm against a run without the logic; xtrtol keeps the default 7.
    # Without an earlier solution the first Newton attempt never converges, so it is skipped.
    control = ["set num_threads=1", "set numdgt=12"]
    if run.level in ("transistor", "ring", "hybrid"):
        if run.nodeset is not None:
            out += [".options klu pivrel=0.1", f".include {run.nodeset}"]
        else:
            out.append(".options klu pivrel=0.1 noopiter")
        control.append("set xtrtol=7")
    # Only the vectors written out are kept: the whole deck over 240 ns otherwise holds about
    # 4 GB of node vectors, and the kernel stopped such a run for want of memory.
    saved = ["xpll.tap0", "xpll.tap12"]
    if run.level != "ring":
        saved += ["xpll.fl0", "ckr", "clk_out"]
    if run.probes:
        saved += list(PROBED)
    if run.supply_waves:
        saved += ["vdd_source", "vsupply#branch"] + [f"vi_{pin.lower()}#branch"
                                                      for pin, _ in SUPPLIES]
    control.append(wrap(["save"] + [name if "#" in name else f"v({name})" for name in saved],
                        indent="+ "))
    out += ["", ".control"] + control + [
            f"tran {run.max_step / 4:.4e} {run.end:.6e} 0 {run.max_step:.4e}",
            f"wrdata {run.name}_wave.dat {' '.join(waves)}"]
    if run.schedule is None:
        logic_nets = [f"i_{k}" for k in range(57)] + [f"d_c{b}" for b in range(5)]
        logic_nets += [f"d_{name}" for name in WATCHED]
        out.append(f"eprvcd {' '.join(logic_nets)} > {run.name}_logic.vcd")
    if run.probes:
        out.append(f"wrdata {run.name}_probe.dat " + " ".join(f"v({node})" for node in PROBED))
        out.append(f"wrdata {run.name}_tap.dat v(xpll.tap0)")
    if run.supply_waves:
        out.append(f"wrdata {run.name}_supply.dat v(vdd_source) i(vsupply) "
                   + " ".join(f"i(vi_{pin.lower()})" for pin, _ in SUPPLIES))
    out += ["rusage all", ".endc", ".end", ""]
    return "\n".join(out)


def nodeset(log_text, held=()):
    """.nodeset lines from the initial transient solution printed in an ngspice log.

    Branch currents and the nodes that .ic holds are left out. A later run of the same deck
    with other code pins starts its operating point from these voltages and converges by plain
    Newton iterations instead of gmin stepping."""
    lines = log_text.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise LoopError("no initial transient solution in the log")
    held = {name.lower() for name in held}
    out, reading = [], False
    for line in lines[start + 1:]:
        words = line.split()
        if not reading:
            reading = words[:1] == ["----"]
            continue
        if len(words) != 2:
            break
        name, value = words
        if "#" in name or name.lower() in held:
            continue
        try:
            out.append(f".nodeset v({name})={float(value):.6g}")
        except ValueError:
            raise LoopError(f"unreadable line in the initial transient solution: {line!r}")
    if not out:
        raise LoopError("the initial transient solution lists no node")
    return out


def simulate(context, run, workdir, cells_file, initial=None):
    """Run one transient; returns the CPU minutes of its own ngspice."""
    _, minutes = spice.run_timed(loop_deck(context, run, cells_file, initial), workdir, run.name)
    spice.note(f"run {run.name}: {run.level}, {run.end * 1e9:.1f} ns at "
               f"{run.max_step * 1e12:.2f} ps, {minutes:.2f} CPU minutes")
    return minutes


# ---------------------------------------------------------------------------------------------
# Logic waveforms
# ---------------------------------------------------------------------------------------------

def read_vcd(path):
    """Signals of an ngspice eprvcd file: name -> (times in s, values 0, 1 or -1 unknown)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise LoopError(f"no logic waveform {path}")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    codes, events, scale, now, header = {}, {}, None, 0.0, True
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if header:
            if words[0] == "$timescale":
                text = "".join(word for word in words[1:] if word != "$end")
                digits = "".join(ch for ch in text if ch.isdigit())
                scale = int(digits or 1) * units[text[len(digits):]]
            elif words[0] == "$var":
                codes[words[3]] = words[4]
                events[words[4]] = ([], [])
            elif words[0] == "$enddefinitions":
                header = False
            continue
        if words[0].startswith("#"):
            now = int(words[0][1:]) * scale
        elif words[0][0] in "01xXzZ" and words[0][1:] in codes:
            times, values = events[codes[words[0][1:]]]
            times.append(now)
            values.append({"0": 0, "1": 1}.get(words[0][0], -1))
    if scale is None or not events:
        raise LoopError(f"logic waveform {path} has no timescale or no signal")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in events.items()}


def value_before(signal, instants):
    """Value of a logic signal just before each instant."""
    times, values = signal
    index = np.searchsorted(times, instants, side="left") - 1
    if np.any(index < 0):
        raise LoopError("logic signal read before its first value")
    return values[index]


def word(signals, names, instants):
    """Unsigned word from bits named LSB first, -1 where a bit is unknown."""
    bits = np.array([value_before(signals[name], instants) for name in names])
    total = np.zeros(len(instants), dtype=int)
    for position, row in enumerate(bits):
        total += row.clip(0) << position
    total[np.any(bits < 0, axis=0)] = -1
    return total


def logic_samples(signals):
    """What the logic takes at each rising ckr edge, and what it shows after it: codes, state
    (read just before the edge), lock and the read-back register."""
    times, values = signals["i_0"]
    rising = times[1:][(values[1:] == 1) & (values[:-1] == 0)]
    if rising.size == 0:
        raise LoopError("the logic clock never rose")
    after = np.append(rising[1:], rising[-1] + 1 / F_REF) - 1e-12
    return {
        "ckr": rising,
        "q": np.array([value_before(signals[f"i_{17 + j}"], rising) for j in range(24)]).T,
        "cnt0": word(signals, [f"i_{41 + b}" for b in range(8)], rising),
        "cnt12": word(signals, [f"i_{49 + b}" for b in range(8)], rising),
        "coarse": word(signals, [f"d_c{b}" for b in range(5)], after),
        "fine": word(signals, [f"d_fine{b}" for b in range(8)], after),
        "state": word(signals, [f"d_state{b}" for b in range(4)], rising),
        "lock": value_before(signals["d_lock"], after),
        "rdata": word(signals, [f"d_rdata{b}" for b in range(8)], after),
        "ties": {name: value_before(signals[f"d_{name}"], after) for name in TIED},
    }


def check_ties(logic):
    """The analog level's static pins are tied at the reset values of the logic's outputs; a
    run in which the logic drives another value fails."""
    for name, pin in TIED.items():
        wrong = logic["ties"][name] != TIES[pin]
        if np.any(wrong):
            raise LoopError(f"the logic drives {name} to {logic['ties'][name][wrong][0]}, the "
                            f"bench ties {pin} to {TIES[pin]}")


def loop_start(logic):
    """Index of the first logic sample taken in the loop state."""
    inside = np.nonzero(logic["state"] == STATE_LOOP)[0]
    if inside.size == 0:
        raise LoopError("the sequencer never reached the loop state")
    return int(inside[0])


# ---------------------------------------------------------------------------------------------
# Analog waveforms
# ---------------------------------------------------------------------------------------------

@dataclass
class Waves:
    time: np.ndarray
    oscillator: np.ndarray           # rising tap-0 crossings, TAP0 - TAP12 through zero
    sampling: np.ndarray             # rising FL0 crossings, the samplers' instant
    ckr: np.ndarray
    output: np.ndarray               # rising clk_out crossings
    tap12: np.ndarray = field(default_factory=lambda: np.array([]))   # TAP12 - TAP0 rising


def edges_or_none(time, values, level):
    try:
        return measure.crossings(time, values, level)
    except measure.MeasureError:
        return np.array([])


def read_waves(workdir, name, vdd):
    time, values = spice.read_wrdata(Path(workdir) / f"{name}_wave.dat")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    if values.shape[1] == 1:
        empty = np.array([])
        return Waves(time=time, oscillator=edges_or_none(time, values[:, 0], 0.0),
                     sampling=empty, ckr=empty, output=empty,
                     tap12=edges_or_none(time, -values[:, 0], 0.0))
    if values.shape[1] != 4:
        raise LoopError(f"{name}_wave.dat holds {values.shape[1]} columns, not 4")
    return Waves(time=time,
                 oscillator=edges_or_none(time, values[:, 0], 0.0),
                 sampling=edges_or_none(time, values[:, 1], vdd / 2),
                 ckr=edges_or_none(time, values[:, 2], vdd / 2),
                 output=edges_or_none(time, values[:, 3], vdd / 2),
                 tap12=edges_or_none(time, -values[:, 0], 0.0))


def dwell_frequency(waves, start, stop):
    """Mean oscillator frequency over the whole periods between start and stop.

    Every rising tap-0 crossing in the window counts, so a window that holds only two or
    three crossings still gives a frequency."""
    edges = waves.oscillator[(waves.oscillator >= start) & (waves.oscillator <= stop)]
    if edges.size < 2:
        raise LoopError(f"no whole oscillator period from {start:.3e} to {stop:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_steps(waves, period=1 / F_NOM):
    """DCO phase at each sampling instant in TDC steps, unwrapped."""
    return measure.phase_error_steps(waves.sampling, waves.oscillator, period)


def nearest_target(phase, target):
    """The lock point target + 24 n nearest the settled phase."""
    return target + STEPS * np.round((np.mean(phase) - target) / STEPS)


# ---------------------------------------------------------------------------------------------
# Reference placement
# ---------------------------------------------------------------------------------------------

def place_reference(waves, probe_edge, target, offset_steps):
    """First rising reference edge that puts the first sampling at target + offset_steps.

    The probe run has one reference edge at probe_edge after a quiet start. The tap-0 phase is
    extrapolated from the crossings before it and the source-to-sampler delay is taken from its
    one sampling instant, so the edge placed lands within the probe's last period."""
    before = waves.oscillator[waves.oscillator < probe_edge]
    if before.size < 8 or waves.sampling.size < 1:
        raise LoopError("probe run shows no oscillation or no sampling edge")
    recent = before[-8:]
    period, start = np.polyfit(np.arange(recent.size), recent, 1)
    delay = waves.sampling[0] - (probe_edge + REF_EDGE / 2)
    wanted = ((target + offset_steps) % STEPS) / STEPS
    cycles = np.ceil((probe_edge + REF_EDGE / 2 + delay - start) / period - wanted)
    sample = start + period * (cycles + wanted)
    return sample - delay - REF_EDGE / 2, period, delay


# ---------------------------------------------------------------------------------------------
# Tuning run
# ---------------------------------------------------------------------------------------------

@dataclass
class Tuning:
    coarse: int                      # preset coarse code
    fine: int                        # preset fine code
    kc: float                        # Hz per coarse LSB near the preset
    kf: float                        # Hz per fine unit pair near the preset
    norm: int                        # gain normalisation for the logic
    residual_ppm: float              # largest distance of a tuning point from the fitted law
    minutes: float
    nodeset: Path                    # the tuning run's operating point, for the later runs


def tuning_run(context, workdir, cells, name, codes, initial, first=TUNE_START):
    """Frequencies at a list of (coarse, fine) codes from one transient of the ring level, the
    first dwell ending at first.

    A coarse step leaves the bank's switched plates settling for a few nanoseconds, so it gets
    a longer dwell than a fine step."""
    schedule, ends, time = [], [], first
    for k, (coarse, fine) in enumerate(codes):
        if k:
            time += DWELL_COARSE if coarse != codes[k - 1][0] else DWELL_FINE
        schedule.append((0.0 if k == 0 else ends[-1], coarse, fine))
        ends.append(time)
    run = Run(name=name, level="ring", coarse=codes[0][0], fine=codes[0][1],
              schedule=schedule, stop=ends[-1] + 0.5e-9)
    minutes = simulate(context, run, workdir, cells, initial)
    waves = read_waves(workdir, name, context.vdd)
    return np.array([dwell_frequency(waves, end - MEASURE, end) for end in ends]), minutes


def fit_tuning(codes, frequencies):
    """Preset codes and local gains from tuning points.

    Both banks add capacitance to the line, so 1/f**2 is near linear in the two codes; a fit
    with a square and a cross term over three coarse codes at fine 0 and 255 places 2.4 GHz."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != (frequencies.size, 2) or frequencies.size < 6:
        raise LoopError("need at least six tuning points, one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise LoopError("tuning frequencies hold NaN or a non-positive value")
    coarse_codes, fine_codes = codes[:, 0], codes[:, 1]
    terms = np.column_stack([np.ones(len(codes)), coarse_codes, coarse_codes ** 2, fine_codes,
                             coarse_codes * fine_codes])
    fit, *_ = np.linalg.lstsq(terms, 1 / np.square(frequencies), rcond=None)
    residual = np.max(np.abs(1 / np.sqrt(terms @ fit) / frequencies - 1))
    a, b, b2, d, e = fit

    def preset_fine(coarse):
        return (1 / F_NOM ** 2 - a - b * coarse - b2 * coarse ** 2) / (d + e * coarse)

    candidates = [c for c in range(32) if 0 <= preset_fine(c) <= CODES - 1]
    if not candidates:
        raise LoopError("no coarse code reaches 2.4 GHz within the fine range")
    coarse = min(candidates, key=lambda c: abs(preset_fine(c) - 127.5))
    fine = int(np.round(preset_fine(coarse)))
    scale = F_NOM ** 3 / 2
    kc = scale * (b + 2 * b2 * coarse + e * fine)
    kf = scale * (d + e * coarse)
    if not (kf > 0 and kc > 0):
        raise LoopError(f"tuning gains not positive: {kc:.4g} Hz a coarse LSB, {kf:.4g} a fine")
    return coarse, fine, kc, kf, residual * 1e6


def tune(context, workdir, cells, initial):
    """Preset codes, local gains and the logic's gain normalisation from one tuning run."""
    # One bank moves at a time and every coarse step switches one more bit on: a bit switched
    # off leaves its plate floating, which settles over more than 4 ns.
    codes = [(2, 0), (2, 255), (14, 255), (14, 0), (30, 0), (30, 255)]
    frequencies, minutes = tuning_run(context, workdir, cells, "tune", codes, initial)
    spice.note("tuning run: " + ", ".join(f"({c}, {f}) {value / 1e9:.4f} GHz"
                                          for (c, f), value in zip(codes, frequencies)))
    coarse, fine, kc, kf, residual = fit_tuning(codes, frequencies)
    spice.note(f"tuning fit: largest residual {residual:.0f} ppm")
    if residual > 2000:
        raise LoopError(f"tuning points leave the 1/f**2 law by {residual:.0f} ppm")
    held = [f"xpll.{node}" for node in initial]
    path = Path(workdir) / "tune_nodeset.spice"
    texts = [Path(context.netlist).read_text()] + [(ANALOG / level).read_text() for level in LEVELS]
    lines = deck_nodeset(nodeset((Path(workdir) / "tune.log").read_text(), held), texts)
    path.write_text("\n".join(lines) + "\n")
    return Tuning(coarse=coarse, fine=fine, kc=kc, kf=kf, norm=model_loop.pick_norm(kf),
                  residual_ppm=residual, minutes=minutes, nodeset=path)


# ---------------------------------------------------------------------------------------------
# Probe run and the settling level's fit
# ---------------------------------------------------------------------------------------------

@dataclass
class Probe:
    frequency: float                 # ring at the preset codes over a reference cycle, Hz
    rotation: int                    # whole steps from the tap-0 crossing to the cnt0 retimer clock
    behaviour: dict                  # delays of the settling level, s
    waves: object                    # Waves of the probe run, for placing a reference edge
    run: object                      # the probe's Run
    minutes: float
    tap: dict = field(default_factory=dict)   # tap 0's mid level and swing before fref, V


def edges_after(edges, clock, window=None):
    """For each edge, the time since the latest clock edge at or before it."""
    edges = np.asarray(edges, dtype=float)
    clock = np.asarray(clock, dtype=float)
    index = np.searchsorted(clock, edges, side="right") - 1
    keep = index >= 0
    if window is not None:
        keep &= (edges >= window[0]) & (edges <= window[1])
    if not np.any(keep):
        raise LoopError("no edge follows a clock edge in the window")
    return edges[keep] - clock[index[keep]]


def stand_in_delays(time, values, waves, start, vdd):
    """Delays of the settling level and the ring's mean frequency from one probe run.

    values holds the PROBED nodes, and waves the tap crossings and sampling edges. The tap buffers are timed over the settled end of the quiet start, the tree and the
    retimers on the first reference edge. The frequency is the ring's over the first reference
    cycle, between two sampling edges, because the samplers load the taps differently while
    fref is high and the loop settles on the mean."""
    columns = {node: values[:, k] for k, node in enumerate(PROBED)}

    def rising(node):
        return measure.crossings(time, columns[node], vdd / 2)

    rises = waves.oscillator
    window = (start - FIT_WINDOW, start)
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if inside.size < 3:
        raise LoopError("probe run: too few oscillator periods before the reference edge")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    ck0, ck12 = rising("xpll.ck0"), rising("xpll.ck12")
    t_ck0 = np.mean(edges_after(ck0, rises, window))
    t_ck12 = np.mean(edges_after(ck12, waves.tap12, window))
    rotation = int(np.round(STEPS * np.mean(edges_after(ck12, rises, window)) / period)) % STEPS

    reference = rising("ref_in")
    reference = reference[reference >= start - 0.5e-9][:1]
    fl0 = waves.sampling[waves.sampling >= start][:2]
    if reference.size != 1 or fl0.size != 2:
        raise LoopError("probe run: no reference edge or fewer than two tree leaf edges")
    t_ref = float(fl0[0] - reference[0])
    after = (fl0[0], np.inf)
    ckr0 = rising("xpll.ckr0")
    ckr12 = rising("xpll.ckr12")
    t_ret = np.mean(np.concatenate([edges_after(ckr0, ck12, after)[:1],
                                    edges_after(ckr12, ck0, after)[:1]]))
    sync = rising("xpll.xret.sync")
    t_sync = np.mean(edges_after(sync, ck0, window))
    t_ckr = np.mean(edges_after(rising("ckr"), sync, after)[:1])

    delays = {"t_ref": t_ref, "t_ck0": t_ck0, "t_ck12": t_ck12, "t_ret": t_ret,
              "t_sync": t_sync, "t_ckr": t_ckr}
    for name, value in delays.items():
        if not (np.isfinite(value) and 20e-12 < value < 2e-9):
            raise LoopError(f"probe run: {name} = {value:.4g} s is out of range")
    cycles = np.interp(fl0, rises, np.arange(rises.size, dtype=float))
    return delays, rotation, (cycles[1] - cycles[0]) / (fl0[1] - fl0[0])


def tap_level(time, tap, start):
    """Mid level and single-ended swing of a tap over the settled end of the quiet start."""
    inside = (time >= start - FIT_WINDOW) & (time <= start)
    if np.count_nonzero(inside) < 20:
        raise LoopError("probe run: too few tap points before the reference edge")
    high, low = np.max(tap[inside]), np.min(tap[inside])
    if not high - low > 0.1:
        raise LoopError(f"probe run: tap 0 swings {high - low:.3f} V before the reference edge")
    return {"tap_mid": (high + low) / 2, "swing": (high - low) / 2}


def probe(context, workdir, cells, coarse, fine, initial, nodeset_file, max_step=STEP_FREQUENCY):
    """The whole transistor deck at the preset codes over one reference cycle.

    It gives the ring's mean frequency at the preset, the delays that the settling level copies,
    the retimer clock's place in the period and the phase record that places the reference of
    the run started in lock. The codes come from sources in place of the logic, so the ring
    runs at the preset from the start."""
    run = Run(name="probe", level="transistor", coarse=coarse, fine=fine, ref_first=START,
              ref_cycles=1, tail=PROBE_TAIL, probes=True, nodeset=nodeset_file,
              max_step=max_step, schedule=[(0.0, coarse, fine)])
    minutes = simulate(context, run, workdir, cells, initial)
    waves = read_waves(workdir, run.name, context.vdd)
    time, values = spice.read_wrdata(Path(workdir) / f"{run.name}_probe.dat")
    time, values = measure.unique_times(time, values)
    if values.shape[1] != len(PROBED):
        raise LoopError(f"probe_probe.dat holds {values.shape[1]} columns, not {len(PROBED)}")
    delays, rotation, frequency = stand_in_delays(time, values, waves, START, context.vdd)
    tap_time, tap = spice.read_wrdata(Path(workdir) / f"{run.name}_tap.dat")
    return Probe(frequency=frequency, rotation=rotation, behaviour=delays, waves=waves, run=run,
                 minutes=minutes, tap=tap_level(tap_time, tap[:, 0], START))


# ---------------------------------------------------------------------------------------------
# Settling run
# ---------------------------------------------------------------------------------------------

@dataclass
class Settle:
    lock_us: float
    coarse: int
    fine: int
    initial_steps: float             # phase at the first sampling against the lock point
    offset_steps: float              # settled phase against the lock point
    minutes: float
    window: int = 0                  # WINDOW as read back: boundary + 128 x mirror


def settling_level(tuning, probe, level="behavioural"):
    """Parameters of the behavioural or hybrid level: the ring's law through the probe's
    frequency at the preset codes with the tuning run's gains, and the probe's delays (the
    behavioural level) or tap levels (the hybrid level, whose tree, samplers, tap buffers and
    retimers are transistors)."""
    f_top = probe.frequency + tuning.kc * tuning.coarse + tuning.kf * tuning.fine
    law = {"f_top": f_top, "kc": tuning.kc, "kf": tuning.kf}
    if level == "hybrid":
        return {**law, **probe.tap}
    return {**law, **probe.behaviour}


def sample_index(sampling, logic, index):
    """Sampling edge that logic sample index belongs to."""
    owner = np.searchsorted(sampling, logic["ckr"][index]) - 1
    if owner < 0:
        raise LoopError("a logic sample precedes every sampling edge")
    return int(owner)


def shift_to(phase, wanted):
    """Time shift, in DCO periods, that moves a sampling from phase to the nearest phase equal
    to wanted modulo a period (both in TDC steps)."""
    return float(wrap_steps(wanted - phase, STEPS)) / STEPS


def settle_shift(context, workdir, cells, coarse, fine, norm, behaviour):
    """Shift of the settling run's reference, and the loop's first sample.

    The phase at the loop's first sample follows from the window step, so a run of the settling
    level through the writes and the window step finds it, and the reference is moved by the
    fraction of a DCO period that puts that sample half a period from the lock point."""
    run = Run(name="settle_probe", level="behavioural", coarse=coarse, fine=fine,
              ref_first=START, ref_cycles=WINDOW_CYCLES, tail=1e-9,
              writes=start_writes(coarse, fine, norm), max_step=STEP_BEHAVIOURAL,
              behaviour=behaviour)
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    start = sample_index(waves.sampling, logic, loop_start(logic))
    shift = shift_to(phase_steps(waves)[start], LOCK_TARGET + SETTLE_OFFSET) / F_NOM
    return (shift if shift >= 0 else shift + 1 / F_NOM), start, minutes


def settle(context, workdir, cells, coarse, fine, norm, behaviour, placing,
           level="behavioural", max_step=STEP_BEHAVIOURAL, initial=None, nodeset_file=None,
           name="settle"):
    """Closed loop from preset codes, norm and half a DCO period of phase error, with the
    logic's own window step before the loop closes; placing is settle_shift's answer."""
    shift, start, minutes = placing
    run = Run(name=name, level=level, coarse=coarse, fine=fine, ref_first=START + shift,
              ref_cycles=start + SETTLE_CYCLES, tail=2e-9,
              writes=start_writes(coarse, fine, norm), max_step=max_step, behaviour=behaviour,
              nodeset=nodeset_file)
    minutes += simulate(context, run, workdir, cells, initial)
    result = settle_figures(workdir, name, context.vdd, SETTLE_CYCLES,
                            {"level": level, "corner": context.corner, "vdd": context.vdd,
                             "lock_point": LOCK_TARGET})
    return Settle(minutes=minutes, **result)


def settle_figures(workdir, name, vdd, cycles=SETTLE_CYCLES, facts=None):
    """Lock time from the loop's first sample, lock codes, the window the logic calibrated
    (read back through the register port) and the phase record of a settling run."""
    waves = read_waves(workdir, name, vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{name}_logic.vcd"))
    check_ties(logic)
    start = sample_index(waves.sampling, logic, loop_start(logic))
    sampling = waves.sampling[start:]
    if sampling.size < cycles + 1:
        raise LoopError(f"{name}: {sampling.size} sampling edges in the loop, not {cycles + 1}")
    frequency = measure.cycle_frequency(sampling, waves.oscillator)
    phase = phase_steps(waves)[start:]
    target = nearest_target(phase[-16:], (facts or {}).get("lock_point", LOCK_TARGET))
    lock = measure.lock_time(sampling, frequency, phase, f_target=F_NOM, phase_target=target)
    held = logic["ckr"] > lock
    if not np.any(held):
        raise LoopError(f"{name}: no logic sample inside the lock window")
    window = int(logic["rdata"][-1])
    if window < 0:
        raise LoopError(f"{name}: the window read back holds unknown bits")
    record = dict(facts or {})
    record.update({"sampling": sampling.tolist(), "frequency": frequency.tolist(),
                   "phase": phase.tolist(), "target": float(target), "lock": lock,
                   "ckr": logic["ckr"].tolist(), "fine": logic["fine"].tolist(),
                   "coarse": logic["coarse"].tolist(), "window": window})
    (Path(workdir) / f"{name}.json").write_text(json.dumps(record))
    return {"lock_us": (lock - sampling[0]) * 1e6,
            "coarse": int(logic["coarse"][held][-1]),
            "fine": int(np.round(np.median(logic["fine"][held]))),
            "initial_steps": float(phase[0] - target),
            "offset_steps": float(np.mean(phase[-16:]) - target),
            "window": window}


# ---------------------------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------------------------

def held_codes(logic, sampling, cycles, start_code):
    """Fine code held after each of cycles + 1 samplings, the samples that the filter let pass
    before its first update (it idles until its reference is set) and the logic clock's place
    in the cycle, where the code lands."""
    owner = np.searchsorted(sampling, logic["ckr"]) - 1
    codes = np.full(cycles + 1, float(start_code))
    for k in range(cycles + 1):
        held = logic["fine"][(owner == k) & (logic["fine"] >= 0)]
        codes[k] = held[-1] if held.size else (codes[k - 1] if k else start_code)
    # The first code change shows the result of a sample LATENCY cycles older, so the model's
    # filter starts that many samples before it.
    changed = np.nonzero(codes != start_code)[0]
    idle = max(int(changed[0]) - model_loop.LATENCY, 0) if changed.size else cycles
    inside = (owner >= 0) & (owner < cycles)
    if not np.any(inside):
        raise LoopError("no logic clock edge inside the run")
    delay = logic["ckr"][inside] - sampling[owner[inside]]
    sync = float(np.clip(np.mean(delay) * F_REF, 0.0, 0.99))
    return codes, idle, sync


def model_response(kf, norm, f_start, code, error0, cycles, idle, sync, step=0.0):
    """Phase error of the model in the track gear from error0 at code, whose frequency is
    f_start, with the reference stepped up by step (relative) from the first edge."""
    curve = model_loop.linear_curve(kf, f_centre=f_start, code_centre=code) / (1 + step)
    record = model_loop.simulate(curve, cycles, norm=norm, shift=0, phase_error=error0,
                                 target=0, code=int(code), idle=idle, sync=sync)
    return record.phase_error


def deviation_pct(measured, modelled):
    """Largest difference of two phase-error records as a percentage of the model's peak."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise LoopError("phase records of unequal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise LoopError("phase record holds NaN")
    peak = np.max(np.abs(modelled))
    if not peak > 0:
        raise LoopError("the model's response has no phase error")
    return float(100 * np.max(np.abs(measured - modelled)) / peak)


def check_whole_cycles(waves, first, cycles):
    """The unwrapped phase record drops whole DCO cycles, while the logic's reference moves by
    DIVIDE cycles a reference period, so a period that holds a cycle more or less is a 24-step
    phase step to the logic that the record does not show. A run whose ring phase, counted in
    crossings, leaves the record by half a cycle or more from sample first on fails."""
    sampling = waves.sampling[first:first + cycles + 1]
    crossings = waves.oscillator
    last = np.searchsorted(crossings, sampling) - 1
    if np.any(last < 0) or np.any(last + 1 >= crossings.size):
        raise LoopError("sampling instants outside the ring's crossings")
    counted = STEPS * (last + (sampling - crossings[last])
                       / (crossings[last + 1] - crossings[last]))
    counted -= STEPS * DIVIDE * np.arange(sampling.size)
    recorded = phase_steps(waves)[first:first + cycles + 1]
    apart = (counted - counted[0]) - (recorded - recorded[0])
    slipped = np.nonzero(np.abs(apart) >= STEPS / 2)[0]
    if slipped.size:
        index = int(slipped[0])
        raise LoopError(f"the ring ran {apart[index] / STEPS:+.0f} DCO cycles against the "
                        f"logic's reference over the {index} reference periods from sampling "
                        f"edge {first}")


@dataclass
class Step:
    deviation_pct: float
    peak_steps: float                # the model's largest phase error
    minutes: float


def step_run(context, workdir, cells, placing, run, kf, norm, f_start, step):
    """One step response on the settling level against the model from the same start."""
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    check_ties(logic)
    start = sample_index(waves.sampling, logic, loop_start(logic)) + 1
    sampling = waves.sampling[start:]
    if sampling.size < COMPARE_CYCLES + 1:
        raise LoopError(f"{run.name}: {sampling.size} sampling edges, not {COMPARE_CYCLES + 1}")
    check_whole_cycles(waves, start - 1, COMPARE_CYCLES + 1)
    phase = phase_steps(waves)[start:start + COMPARE_CYCLES + 1]
    target = nearest_target(phase[:1], LOCK_TARGET)
    error = phase - target
    codes, idle, sync = held_codes(logic, sampling, COMPARE_CYCLES, run.fine)
    modelled = model_response(kf, norm, f_start, run.fine, float(error[0]), COMPARE_CYCLES,
                              idle, sync, step)
    record = {"error": error.tolist(), "model": modelled.tolist(), "codes": codes.tolist(),
              "idle": idle, "sync": sync, "step": step, "placed_from": placing,
              "first_loop_sample": start}
    (Path(workdir) / f"{run.name}.json").write_text(json.dumps(record))
    return Step(deviation_pct=deviation_pct(error, modelled),
                peak_steps=float(np.max(np.abs(modelled))), minutes=minutes)


@dataclass
class Start:
    """The logic's start in lock with restored windows, from a run of the settling level."""
    edges: list                      # reference edges up to the loop's first sample
    landing: float                   # when the bank took the preset codes, s
    coarse_landing: float            # when it took the preset coarse code, with the reset fine
    window: int                      # WINDOW restored
    predict: object                  # ring phase in cycles at a time, for a landing moved by a shift
    minutes: float


def law(behaviour, coarse, fine):
    """The settling level's oscillator frequency at a pair of codes, Hz."""
    return behaviour["f_top"] - behaviour["kc"] * coarse - behaviour["kf"] * fine


def place_start(started, delay, f_reset, f_preset, offset):
    """Reference edges up to the loop's first sample, moved so that this sample falls half a
    step past the lock point, and the next edge, placed offset steps past it.

    The step is applied on the second sample: the first one finds the loop in lock. The logic
    puts written codes on the bank while the start-up writes go on, so the ring normally runs
    at the preset codes well before the loop's first sample. Where the codes land only on the
    logic clock edge of that sample, moving the sample moves the landing with it, which the
    prediction takes into account."""
    edges = list(started.edges)
    moves = started.landing > edges[-1]
    first = edges[-1] + delay
    shift = shift_to(STEPS * started.predict(first, 0.0), LOCK_TARGET + 0.5)
    shift /= f_reset if moves else f_preset
    landing = shift if moves else 0.0

    # The logic's reference moves by DIVIDE whole DCO cycles a reference period, so the second
    # edge is placed on the ring's unwrapped phase from the moved first sample. Placing it
    # modulo a DCO period put a whole cycle more between the two samples whenever the first
    # shift was near half a period (a 24-step phase step to the logic).
    wanted = STEPS * (started.predict(first + shift, landing) + DIVIDE) + offset - 0.5
    second = edges[-1] + shift + 1 / F_REF
    phase = STEPS * started.predict(second + delay, landing)
    step = (wanted - phase) / (STEPS * f_preset)
    return edges[:-1] + [edges[-1] + shift], second + step


def restored_start(context, workdir, cells, coarse, fine, norm, window, behaviour):
    """Writes that restore codes, norm and the calibrated window and start the loop in the
    track gear, on the settling level: how many reference edges pass before the loop's first
    sample, when the preset codes reach the bank, and the ring's phase after that."""
    run = Run(name="start_probe", level="behavioural", coarse=coarse, fine=fine,
              ref_first=START, ref_cycles=START_CYCLES, tail=START_TAIL,
              writes=start_writes(coarse, fine, norm, window, track=True),
              max_step=STEP_BEHAVIOURAL, behaviour=behaviour)
    minutes = simulate(context, run, workdir, cells)
    waves = read_waves(workdir, run.name, context.vdd)
    logic = logic_samples(read_vcd(Path(workdir) / f"{run.name}_logic.vcd"))
    start = sample_index(waves.sampling, logic, loop_start(logic))
    preset = np.nonzero((logic["coarse"] == coarse) & (logic["fine"] == fine))[0]
    if preset.size == 0:
        raise LoopError("start_probe: the bank never took the preset codes")
    landing = float(logic["ckr"][preset[0]])
    coarse_landing = float(logic["ckr"][np.nonzero(logic["coarse"] == coarse)[0][0]])
    crossings = waves.oscillator
    count = np.arange(crossings.size, dtype=float)
    after = crossings > landing + 1e-9
    if np.count_nonzero(after) < 8:
        raise LoopError("start_probe: too few ring periods after the preset codes landed")
    slope, origin = np.polyfit(crossings[after], count[after], 1)
    extra = law(behaviour, *RESET_CODES) - law(behaviour, coarse, fine)

    def predict(time, shift):
        if time < landing + shift:
            return float(np.interp(time, crossings, count))
        return slope * time + origin + extra * shift

    return Start(edges=run.edges[:start + 1], landing=landing, coarse_landing=coarse_landing,
                 window=window, predict=predict,
                 minutes=minutes)


def compare(context, workdir, cells, coarse, fine, norm, behaviour, kf, started):
    """Reference phase step and frequency step of the loop on the settling level, each over
    COMPARE_CYCLES from lock codes and restored windows in the track gear, against the model
    fitted by the same tuning run.

    The loop's first sample is placed at the lock point and the step comes on the second
    (place_start); from there on the reference runs at 100 MHz (phase step) or steps to
    100 MHz x (1 + FREQUENCY_STEP)."""
    f_start = law(behaviour, coarse, fine)
    delay = REF_EDGE / 2 + behaviour["t_ref"]
    base = Run(name="compare", level="behavioural", coarse=coarse, fine=fine, tail=1e-9,
               writes=start_writes(coarse, fine, norm, started.window, track=True),
               max_step=STEP_BEHAVIOURAL, behaviour=behaviour)
    results, minutes = {}, 0.0
    for name, offset, step in (("phase_step", PHASE_STEP, 0.0),
                               ("freq_step", FREQUENCY_START, FREQUENCY_STEP)):
        edges, first = place_start(started, delay, law(behaviour, *RESET_CODES), f_start,
                                   offset)
        run = replace(base, name=name, pre_edges=tuple(edges), ref_first=first,
                      ref_cycles=COMPARE_CYCLES, ref_period=1 / (F_REF * (1 + step)))
        results[name] = step_run(context, workdir, cells, "start_probe", run, kf, norm,
                                 f_start, step)
        minutes += results[name].minutes
    return results, minutes


# ---------------------------------------------------------------------------------------------
# Run started in lock
# ---------------------------------------------------------------------------------------------

# The logic trusts cnt0 for fractions SEL_LOW..SEL_HIGH (pll_core's parameters)
SEL_LOW, SEL_HIGH = 6, 18


def logic_phase(fraction, cnt0, cnt12, offset=None):
    """24*count + fraction as the logic forms it, cnt12 standing in outside the cnt0 window.

    Both counters count the same ring, so their offset is one number for the whole record; it is
    taken from the record's first sample that teaches it, wherever that sample lies, so that a
    record that starts outside the cnt0 window can still be checked. An offset given is used
    where no sample teaches one."""
    for frac, zero, twelve in zip(fraction, cnt0, cnt12):
        if SEL_LOW <= frac <= SEL_HIGH and (frac <= 8 or frac >= 16):
            offset = (zero - twelve - (1 if frac < 12 else 0)) % 256
            break
    phases = []
    for frac, zero, twelve in zip(fraction, cnt0, cnt12):
        if SEL_LOW <= frac <= SEL_HIGH:
            count = zero
        elif offset is None:
            raise LoopError("cnt12 needed and no sample of the record teaches the counters' "
                            "offset")
        else:
            count = (twelve + offset + (1 if frac < SEL_LOW else 0)) % 256
        phases.append((STEPS * count + frac) % (STEPS * 256))
    return np.array(phases, dtype=float)


def record_phase(fraction, cnt0, cnt12):
    """logic_phase of a run's record. A record read wholly from cnt12 is read with offset 0: the
    count check compares it with the waveform's phase after taking out the median difference,
    which removes any offset that is one number for the whole record."""
    if all(not SEL_LOW <= frac <= SEL_HIGH for frac in fraction):
        return logic_phase(fraction, cnt0, cnt12, offset=0)
    return logic_phase(fraction, cnt0, cnt12)


def wrap_steps(value, modulus=STEPS * 256):
    return (np.asarray(value) + modulus / 2) % modulus - modulus / 2


def correction_sign(error, codes, start_code, expected):
    """+1 when the loop corrects an initial phase offset, -1 when it works against it, else 0.

    error is the phase against the lock point at each sampling of the run, codes the fine code
    the logic holds after each, and expected the reduction that the model predicts between the
    means of the first three and the last three samples. The correction counts when it reaches
    half of that and the first code change has the sign of the error: a set fine bit lowers the
    frequency, so a phase ahead of the lock point must raise the code."""
    error = np.asarray(error, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if error.size < 7 or not np.all(np.isfinite(error)):
        raise LoopError("need at least seven finite phase errors")
    if not (np.isfinite(expected) and expected > 0):
        raise LoopError(f"expected correction must be positive, not {expected}")
    if error[0] == 0:
        raise LoopError("no initial offset to correct")
    direction = np.sign(error[0])
    reduction = direction * (np.mean(error[:3]) - np.mean(error[-3:]))
    moved = codes[codes != start_code]
    first_move = np.sign(moved[0] - start_code) if moved.size else 0.0
    if reduction <= -expected / 2 or first_move == -direction:
        return -1, reduction
    if reduction >= expected / 2 and first_move == direction:
        return 1, reduction
    return 0, reduction


def expected_correction(kf, norm, offset, code, idle, sync):
    """Reduction of an initial phase offset that the model predicts over the same samples."""
    record = model_loop.simulate(model_loop.linear_curve(kf, code_centre=code), LOCK_CYCLES,
                                 norm=norm, shift=0, phase_error=offset, target=0, code=code,
                                 idle=idle, sync=sync)
    error = record.phase_error
    return float(np.sign(offset) * (np.mean(error[:3]) - np.mean(error[-3:])))


def in_lock_figures(workdir, name, vdd, boundary, kf, norm, start_code, f_start=F_NOM):
    """Count check, correction sign, period jitter, power and block currents, from the loop's
    first sample on."""
    workdir = Path(workdir)
    waves = read_waves(workdir, name, vdd)
    logic = logic_samples(read_vcd(workdir / f"{name}_logic.vcd"))
    check_ties(logic)
    first = sample_index(waves.sampling, logic, loop_start(logic)) + 1
    sampling = waves.sampling[first:]
    if sampling.size < LOCK_CYCLES + 2:
        raise LoopError(f"{name}: {sampling.size} sampling edges in the loop, too few")
    window = slice(0, LOCK_CYCLES + 1)

    # count and fraction against the waveform phase, one sample a reference edge
    phase = phase_steps(waves)[first:]
    owner = np.searchsorted(sampling, logic["ckr"]) - 1
    errors, fractions, logic_rows = 0, [], []
    for k in range(LOCK_CYCLES):
        rows = np.nonzero(owner == k)[0]
        if rows.size != 1 or np.any(logic["q"][rows[0]] < 0) or logic["cnt0"][rows[0]] < 0 \
                or logic["cnt12"][rows[0]] < 0:
            errors += 1
            fractions.append(-1)
            logic_rows.append(-1)
            continue
        try:
            fractions.append(measure.tdc_decode_reference(logic["q"][rows[0]]))
        except measure.MeasureError:
            fractions.append(-1)
            errors += 1
        logic_rows.append(rows[0])
    good = [i for i, frac in enumerate(fractions) if frac >= 0]
    if len(good) < LOCK_CYCLES // 2:
        raise LoopError(f"{name}: only {len(good)} readable samples of {LOCK_CYCLES}")
    rows = [logic_rows[i] for i in good]
    turned = [(fractions[i] - boundary) % STEPS for i in good]
    read = record_phase(turned, logic["cnt0"][rows], logic["cnt12"][rows])
    cycles = np.interp(sampling[good], waves.oscillator,
                       np.arange(waves.oscillator.size, dtype=float))
    measured = STEPS * cycles
    difference = wrap_steps(read - measured)
    spread = wrap_steps(difference - np.median(difference))
    errors += int(np.sum(np.abs(spread) > 1.5))

    # correction of the initial offset, against what the model expects from the same start:
    # the filter idles until the logic's first code change, which lands sync into a cycle
    target = nearest_target(phase[:1], LOCK_TARGET)
    error = phase[window] - target
    codes, idle, sync = held_codes(logic, sampling, LOCK_CYCLES, start_code)
    expected = expected_correction(kf, norm, float(error[0]), start_code, idle, sync)
    sign, reduction = correction_sign(error, codes, start_code, expected)

    # the same phase record from the model, with the ring's estimated frequency at the codes
    modelled = model_response(kf, norm, f_start, start_code, float(error[0]), LOCK_CYCLES, idle,
                              sync)
    phase_dev = deviation_pct(error, modelled)

    # Output period jitter at divide by 1, and power, over the ten cycles after the first: the
    # output multiplexer clears an enable left high at power-up only on a reference edge.
    start, stop = sampling[1], sampling[LOCK_CYCLES + 1]
    edges = waves.output[(waves.output >= start) & (waves.output <= stop)]
    if edges.size < DIVIDE * LOCK_CYCLES - 2:
        raise LoopError(f"{name}: {edges.size} output edges in ten reference cycles")
    jitter = np.ptp(np.diff(edges))

    # the ring's own period spread over the same cycles, tap 0 against tap 12, so that each
    # det. jitter figure shows the share that the output path adds
    try:
        ring_spread = measure.period_spread_between(waves.oscillator, start, stop,
                                                    least=DIVIDE * LOCK_CYCLES - 3)
    except measure.MeasureError as error:
        raise LoopError(f"{name}: ring periods in ten reference cycles: {error}") from error

    # supply power and block currents over the same cycles
    time, values = spice.read_wrdata(workdir / f"{name}_supply.dat")
    inside = (time >= start) & (time <= stop)
    span = time[inside][-1] - time[inside][0]

    def mean(column):
        return np.trapezoid(column[inside], time[inside]) / span

    figures = {"count_errors": errors, "correction_sign": sign, "lock_phase_dev_pct": phase_dev,
               "det_jitter_pp_ps": jitter * 1e12, "ring_period_pp_ps": ring_spread * 1e12,
               "power_mw": mean(-values[:, 0] * values[:, 1]) * 1e3}
    for column, (_, figure) in enumerate(SUPPLIES, start=2):
        figures[figure] = mean(values[:, column]) * 1e3
    record = {"phase": phase.tolist(), "target": float(target), "fractions": fractions,
              "difference": difference.tolist(), "codes": codes.tolist(),
              "reduction": float(reduction), "expected": expected, "idle": idle, "sync": sync,
              "model": modelled.tolist(), "first_loop_sample": first}
    (workdir / f"{name}.json").write_text(json.dumps(record))
    details = {"offset": float(error[0]), "reduction": float(reduction), "expected": expected,
               "phase_dev_pct": phase_dev}
    return figures, details


CODE_FIRST = 10e-9              # first dwell of the run at the codes of the run in lock
BANK_DELAY = 1.05e-9           # ckr edge to the ring's switch of frequency, whole deck at ff


def code_frequencies(context, workdir, cells, initial, codes):
    """Ring level frequencies at the reset codes and at the other codes given, one dwell each.

    The run in lock spends its first 65 ns or so at the reset codes, up to ten coarse codes
    from the preset. There neither the tuning run's local gains nor its 1/f**2 fit is close
    enough (at ff the one put 16/128 900 ppm low and the other 1000 ppm high), so the codes are
    measured on the ring level. The reset codes come first, as in the run in lock, with a longer dwell for the
    start of the wave."""
    codes = list(dict.fromkeys([RESET_CODES] + [tuple(pair) for pair in codes]))
    frequencies, minutes = tuning_run(context, workdir, cells, "codes", codes, initial,
                                      first=CODE_FIRST)
    return dict(zip(codes, map(float, frequencies))), minutes


def ring_phase(probe, measured, coarse, fine, landings, time):
    """Ring phase in DCO cycles at time in a run that starts at the reset codes, takes coarse
    with the reset fine code and then fine at the two landings, and has 100 MHz reference edges
    from START, predicted from the probe.

    The probe ran at its preset codes from the start, with the reference low until START. Its
    quiet crossings give the line that is extended, and the reference edges slow the ring to
    the probe's mean frequency over a cycle. Other codes scale the quiet frequency as they
    scale the ring level's (measured, from code_frequencies)."""
    before = probe.waves.oscillator[probe.waves.oscillator < START]
    if before.size < 8:
        raise LoopError("probe run shows no oscillation before its reference edge")
    period, origin = np.polyfit(np.arange(8), before[-8:], 1)
    reference = measured[(probe.run.coarse, probe.run.fine)]

    def offset(codes):
        return (measured[tuple(codes)] / reference - 1) / period

    cycles = (time - origin) / period + (probe.frequency - 1 / period) * (time - START)
    coarse_landing, landing = landings
    cycles += offset(RESET_CODES) * min(time, coarse_landing)
    cycles += offset((coarse, RESET_CODES[1])) * min(max(time - coarse_landing, 0.0),
                                                     landing - coarse_landing)
    cycles += offset((coarse, fine)) * max(time - landing, 0.0)
    return cycles


def in_lock(context, workdir, cells, probe, behaviour, measured, coarse, fine, kf, norm,
            started, initial, max_step=STEP_FREQUENCY):
    """Ten reference cycles of the whole transistor deck from lock codes, norm and the window
    that the logic calibrated in the settling run, restored through the register port, with a
    phase step of LOCK_OFFSET at the loop's first sample, and one more cycle for the output.

    The reference keeps the start run's edges up to the loop's first sample, which is placed
    from the ring phase that the probe predicts. The ring takes a new code about BANK_DELAY
    after the logic clock edge that sets it: the kit buffer, the bank's switches and part of a
    round trip of the wave."""
    delay = probe.waves.sampling[0] - START
    landings = (started.coarse_landing + BANK_DELAY, started.landing + BANK_DELAY)
    on_transistors = replace(started, predict=lambda time, shift: ring_phase(
        probe, measured, coarse, fine, (landings[0] + shift, landings[1] + shift), time))
    edges, first = place_start(on_transistors, delay, law(behaviour, *RESET_CODES),
                               law(behaviour, coarse, fine), LOCK_OFFSET)
    run = Run(name="lock", level="transistor", coarse=coarse, fine=fine,
              pre_edges=tuple(edges), ref_first=first,
              ref_cycles=LOCK_CYCLES + 1, tail=1e-9, supply_waves=True,
              writes=start_writes(coarse, fine, norm, started.window, track=True),
              nodeset=probe.run.nodeset, max_step=max_step)
    minutes = simulate(context, run, workdir, cells, initial)
    f_start = probe.frequency * measured[(coarse, fine)] \
        / measured[(probe.run.coarse, probe.run.fine)]
    figures, details = in_lock_figures(workdir, "lock", context.vdd, started.window & 31, kf,
                                       norm, fine, f_start)
    return figures, details, minutes


# ---------------------------------------------------------------------------------------------
# Ring start
# ---------------------------------------------------------------------------------------------

def ring_start(vdd, swing=0.3):
    """Initial tap voltages of a forward wave around the lines' common mode, and the tap buffer
    outputs that go with them; the line sections carry the kick that starts the ring."""
    common = 0.45 * vdd
    initial = {f"tap{j}": common + swing * np.cos(2 * np.pi * j / STEPS) for j in range(STEPS)}
    initial.update({"ck0": vdd, "ck12": 0.0})
    return initial


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

MODES = ("ci", "lock_200", "settle_transistor", "loop_transistor")


def run(context, mode="ci"):
    """The loop bench.

    ci: tuning, probe, settling run and model comparison, then ten cycles on transistors at
    50 steps a DCO cycle. lock_200: the ten cycles (and their probe) at 200 steps a DCO cycle.
    settle_transistor: the settling run with transistor samplers, tree, tap buffers and
    retimers. loop_transistor: the settling run on the whole transistor deck."""
    if mode not in MODES:
        raise LoopError(f"unknown mode {mode}")
    workdir = Path(context.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cells = spice.kit_cells(["sky130_fd_sc_hd__buf_2"], workdir / "kit_cells.spice")
    initial = ring_start(context.vdd)
    start_minutes = spice.cpu_minutes()
    wall_start = time.monotonic()

    texts = [Path(context.netlist).read_text(), Path(cells).read_text()]
    texts += [(ANALOG / level).read_text() for level in LEVELS]
    transistors = transistor_count(texts, "pll_analog")
    logic_buffers = 65 * transistor_count(texts, "sky130_fd_sc_hd__buf_2")
    spice.note(f"deck: {transistors} transistors in the analog level and {logic_buffers} in "
               "the kit buffers of the code pins")

    # (a) tuning run on the ring level, probe run on the whole transistor deck
    tuning = tune(context, workdir, cells, initial)
    spice.note(f"tuning (ring level): preset coarse {tuning.coarse} fine {tuning.fine}, "
               f"{tuning.kc / 1e6:.2f} MHz a coarse LSB, {tuning.kf / 1e3:.1f} kHz a fine LSB, "
               f"norm {tuning.norm}, {tuning.minutes:.2f} CPU minutes")
    compile_logic(workdir)
    steps = STEP_JITTER if mode == "lock_200" else STEP_FREQUENCY
    found = probe(context, workdir, cells, tuning.coarse, tuning.fine, initial, tuning.nodeset,
                  steps)
    delays = ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in found.behaviour.items())
    spice.note(f"probe at the preset ({1 / F_NOM / steps:.0f} steps a DCO cycle): "
               f"{found.frequency / 1e9:.5f} GHz "
               f"({(found.frequency / F_NOM - 1) * 1e6:+.0f} ppm), cnt12 retimer clock "
               f"{found.rotation} steps after tap 0, {delays}, tap 0 at "
               f"{found.tap['tap_mid']:.3f} V +- {found.tap['swing']:.3f} V, "
               f"{found.minutes:.2f} CPU minutes")

    # (b) settling run from the fine code that the probe puts at 2.4 GHz, with the logic's own
    # window step
    start_fine = int(np.clip(np.round(tuning.fine + (found.frequency - F_NOM) / tuning.kf), 0,
                             CODES - 1))
    behaviour = settling_level(tuning, found)
    placing = settle_shift(context, workdir, cells, tuning.coarse, start_fine, tuning.norm,
                           behaviour)
    if mode == "settle_transistor":
        hybrid_settle(context, workdir, cells, tuning, found, start_fine, placing,
                      start_minutes)
        return
    if mode == "loop_transistor":
        transistor_settle(context, workdir, cells, tuning, found, start_fine, placing, initial,
                          start_minutes)
        return
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm, behaviour,
                     placing)
    spice.note(f"settling run: behavioural oscillator and counters, tree, tap buffers, samplers "
               f"and retimers as delays fitted by the probe run, samplers deciding at the ideal "
               f"tap crossings; from codes {tuning.coarse}/{start_fine} and norm {tuning.norm} "
               f"written to the registers, window step by the logic (WINDOW read back "
               f"{settled.window}), first loop sample {settled.initial_steps:+.2f} steps from "
               f"the lock point, lock in {settled.lock_us:.3f} us, settled at "
               f"{settled.offset_steps:+.2f}, codes {settled.coarse}/{settled.fine}, "
               f"{settled.minutes:.2f} CPU minutes")
    if settled.window & 128:
        raise LoopError("the logic calibrated a mirrored decode on a forward ring")

    # (c) start with restored windows on the settling level beside the ring level at the codes
    # of the run in lock, then the ten cycles on transistors started in lock beside the model
    # comparison, which they do not wait for. Each run has files of its own name and its own
    # single-threaded ngspice, so two at a time give exactly the figures of a serial run.
    serial_minutes = spice.cpu_minutes() - start_minutes
    with ThreadPoolExecutor(max_workers=2) as beside:
        codes_run = beside.submit(code_frequencies, context, workdir, cells, initial,
                                  [(settled.coarse, RESET_CODES[1]), (tuning.coarse, tuning.fine),
                                   (settled.coarse, settled.fine)])
        started = restored_start(context, workdir, cells, settled.coarse, settled.fine,
                                 tuning.norm, settled.window, behaviour)
        spice.note(f"start with restored windows: loop's first sample on reference edge "
                   f"{len(started.edges) - 1}, preset codes at the bank from "
                   f"{started.landing * 1e9:.2f} ns (coarse code from "
                   f"{started.coarse_landing * 1e9:.2f} ns), {started.minutes:.2f} CPU minutes")
        comparison = None
        if mode == "ci":
            comparison = beside.submit(compare, context, workdir, cells, settled.coarse,
                                       settled.fine, tuning.norm, behaviour, tuning.kf, started)
        measured, codes_minutes = codes_run.result()
        spice.note("ring level at the codes of the run in lock: "
                   + ", ".join(f"{c}/{f} {value / 1e9:.5f} GHz"
                               for (c, f), value in measured.items())
                   + f", {codes_minutes:.2f} CPU minutes")
        before_lock = serial_minutes + max(started.minutes, codes_minutes)
        spice.note(f"CPU minutes before the ten cycles on transistors: {before_lock:.2f} on the "
                   f"path to them (the start and code runs side by side count once, the longer "
                   f"one), {(time.monotonic() - wall_start) / 60:.1f} minutes of wall time")
        figures, details, lock_minutes = in_lock(context, workdir, cells, found, behaviour,
                                                 measured, settled.coarse, settled.fine,
                                                 tuning.kf, tuning.norm, started, initial,
                                                 steps)
        spice.note(f"run in lock ({1 / F_NOM / steps:.0f} steps a DCO cycle): codes "
                   f"{settled.coarse}/{settled.fine}, window {settled.window} restored, sample "
                   f"after the step {details['offset']:+.2f} steps from the lock point, reduced "
                   f"by {details['reduction']:.2f} against {details['expected']:.2f} expected, "
                   f"deviation from the model {details['phase_dev_pct']:.1f} %, "
                   f"{lock_minutes:.2f} CPU minutes")
        beside_minutes = min(started.minutes, codes_minutes)
        steps_compared = None
        if comparison is not None:
            steps_compared, compare_minutes = comparison.result()
            beside_minutes += compare_minutes
            for name, result in steps_compared.items():
                spice.note(f"{name} run (settling level, {COMPARE_CYCLES} cycles from codes "
                           f"{settled.coarse}/{settled.fine} and the restored window): deviation "
                           f"from the model {result.deviation_pct:.1f} % of its peak of "
                           f"{result.peak_steps:.2f} steps")
            spice.note(f"model comparison runs, beside the run in lock: {compare_minutes:.2f} "
                       f"CPU minutes")

    spice.figure("lock_us", settled.lock_us)
    spice.figure("lock_coarse", settled.coarse)
    spice.figure("lock_fine", settled.fine)
    spice.figure("window", settled.window)
    spice.figure("fine_step_khz", tuning.kf / 1e3)
    spice.figure("coarse_step_mhz", tuning.kc / 1e6)
    spice.figure("preset_error_ppm", (found.frequency / F_NOM - 1) * 1e6)
    for name in ("count_errors", "correction_sign", "det_jitter_pp_ps", "ring_period_pp_ps",
                 "power_mw"):
        spice.figure(name, figures[name])
    for _, name in SUPPLIES:
        spice.figure(name, figures[name])
    spice.figure("setup_cpu_minutes", before_lock)
    spice.figure("beside_cpu_minutes", beside_minutes)
    spice.figure("lock_cpu_minutes", lock_minutes)
    if steps_compared is not None:
        spice.figure("phase_step_dev_pct", max(steps_compared["phase_step"].deviation_pct,
                                               figures["lock_phase_dev_pct"]))
        spice.figure("freq_step_dev_pct", steps_compared["freq_step"].deviation_pct)
        spice.note("phase_step_dev_pct is the larger of the phase step run on the settling "
                   "level and the ten cycles on transistors, each against the model from the "
                   "same start; freq_step_dev_pct from the frequency step run on the settling "
                   "level; the model takes kf and norm from the tuning run on the ring level")
    spice.note(f"lock_us, lock_coarse, lock_fine and window from the settling run on the "
               f"behavioural level, in which the logic calibrated its own count windows; "
               f"count_errors, correction_sign, det_jitter_pp_ps, ring_period_pp_ps (tap 0 "
               f"against tap 12, the same cycles) ({1 / F_NOM / steps:.0f} steps "
               f"a DCO cycle), power_mw and the block currents from ten reference cycles of the "
               f"whole transistor deck started in lock with a {LOCK_OFFSET:g}-step phase step, "
               f"its codes, norm and that window written through the register port as a chip "
               f"restores its saved calibration; the steps from the tuning run on the ring and "
               f"TDC level")


def hybrid_settle(context, workdir, cells, tuning, found, start_fine, placing, start_minutes):
    """Settling run with transistor samplers, tree, tap buffers and retimers around the
    behavioural oscillator and counters, its reference placed by the behavioural level."""
    behaviour = settling_level(tuning, found, "hybrid")
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm,
                     behaviour, placing, level="hybrid", max_step=STEP_FREQUENCY,
                     name="settle_hybrid")
    spice.note(f"settling run: behavioural oscillator and counters, transistor samplers, tree, "
               f"tap buffers and retimers; from codes {tuning.coarse}/{start_fine}, window step "
               f"by the logic (WINDOW read back {settled.window}), first loop sample "
               f"{settled.initial_steps:+.2f} steps from the lock point, lock in "
               f"{settled.lock_us:.3f} us, settled at {settled.offset_steps:+.2f}, codes "
               f"{settled.coarse}/{settled.fine}, {settled.minutes:.2f} CPU minutes")
    settled_figures(settled, start_minutes)


def settled_figures(settled, start_minutes):
    """Figures of a settling run of the make targets."""
    spice.figure("lock_us", settled.lock_us)
    spice.figure("lock_coarse", settled.coarse)
    spice.figure("lock_fine", settled.fine)
    spice.figure("window", settled.window)
    spice.figure("settle_cpu_minutes", settled.minutes)
    spice.figure("bench_cpu_minutes", spice.cpu_minutes() - start_minutes)


def transistor_settle(context, workdir, cells, tuning, found, start_fine, placing, initial,
                      start_minutes):
    """Settling run on the whole transistor deck from preset codes and half a DCO period, its
    reference placed by the behavioural level."""
    settled = settle(context, workdir, cells, tuning.coarse, start_fine, tuning.norm, {},
                     placing, level="transistor", max_step=STEP_FREQUENCY, initial=initial,
                     nodeset_file=tuning.nodeset, name="settle_transistor")
    spice.note(f"settling run on the whole transistor deck: from codes "
               f"{tuning.coarse}/{start_fine}, window step by the logic (WINDOW read back "
               f"{settled.window}), first loop sample {settled.initial_steps:+.2f} steps from "
               f"the lock point, lock in {settled.lock_us:.3f} us, settled at "
               f"{settled.offset_steps:+.2f}, codes {settled.coarse}/{settled.fine}, "
               f"{settled.minutes:.2f} CPU minutes")
    settled_figures(settled, start_minutes)


# ---------------------------------------------------------------------------------------------
# Deck size
# ---------------------------------------------------------------------------------------------

def subcircuits(texts):
    """Instance lines of each subcircuit in the netlist texts: name -> [(instance, cell)]."""
    cells, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                cells[current].append(names[-1].lower())
    return cells


def netlist_lines(texts):
    """Logical lines of netlist texts, continuations joined and comments dropped."""
    out = []
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split("$")[0].split()
            if words and not words[0].startswith("*"):
                out.append(words)
    return out


def internal_nodes(texts, cell, prefix):
    """Hierarchical names of the nodes inside one subcircuit instance, kit devices excepted."""
    definitions, current = {}, None
    for words in netlist_lines(texts):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            definitions[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            definitions[current][1].append(words)

    def walk(name, path):
        if name not in definitions:
            raise LoopError(f"subcircuit {name} not found")
        ports, elements = definitions[name]
        found = []
        for words in elements:
            kind = words[0][0].lower()
            if kind == "x":
                names = [word.lower() for word in words[1:] if "=" not in word]
                nodes, child = names[:-1], names[-1]
                if not child.startswith("sky130_fd_pr__"):
                    found += walk(child, f"{path}{words[0].lower()}.")
            else:
                nodes = [word.lower() for word in words[1:5 if kind == "m" else 3]]
            found += [f"{path}{node}" for node in nodes
                      if node not in ports and node not in ("0", "gnd")]
        return found

    return sorted(set(walk(cell.lower(), prefix)))


# Blocks whose supply the whole deck holds off during its operating point, and the level's
# nodes that only they drive
HELD_OFF = (("xcnt", "counter"), ("xret", "retimer"), ("xdiv", "outdiv"), ("xdrv", "outdrv"))
HELD_OFF_NODES = ["xpll.ckr0", "xpll.ckr12", "xpll.divo", "ckr", "clk_out", "vdd_cnt", "vdd_out"] \
    + [f"cnt{counter}_{b}" for counter in (0, 12) for b in range(8)]


def deck_nodeset(tuning_lines, texts):
    """.nodeset lines for the whole deck from the tuning run's solution on the ring level.

    The sampler outputs are internal to the ring level and pins of the whole level. Every node of
    the counter, retimer and output path sits at 0 V while their supply is held off."""
    out = []
    for line in tuning_lines:
        node = line.split("v(", 1)[1].split(")", 1)[0]
        if node.startswith("xpll.q") and node[6:].isdigit():
            line = line.replace(f"v({node})", f"v({node[5:]})")
        out.append(line)
    zero = list(HELD_OFF_NODES)
    for instance, cell in HELD_OFF:
        zero += internal_nodes(texts, cell, f"xpll.{instance}.")
    return out + [f".nodeset v({node})=0" for node in zero]


def transistor_count(texts, top):
    """Kit transistors under one subcircuit, every level flattened."""
    cells = subcircuits(texts)

    def count(cell, trail=()):
        if cell in trail:
            raise LoopError(f"subcircuit {cell} instantiates itself")
        if cell not in cells:
            raise LoopError(f"subcircuit {cell} not found")
        total = 0
        for child in cells[cell]:
            if child.startswith("sky130_fd_pr__") and "fet" in child:
                total += 1
            elif not child.startswith("sky130_fd_pr__"):
                total += count(child, trail + (cell,))
        return total

    return count(top.lower())


# ---------------------------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------------------------

def main(argv):
    """Entry of the make targets: one mode of the bench under signoff sim."""
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: bench_loop.py " + "|".join(MODES), file=sys.stderr)
        return 2
    try:
        run(spice.Context.from_env(), argv[1])
    except Exception:
        traceback.print_exc()
        return 1
    spice.figure("cpu_minutes", spice.cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
