# ---------------------------------------------------------------------------------------------
# loop_deck.py   deck of the closed loop and its levels
# ---------------------------------------------------------------------------------------------

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import spice
from spice import netlist_lines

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
    replay: Path = None              # recorded logic inputs the logic replays before it runs
    external: bool = False           # reference set by a session, deck without control block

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
    edges, then reg_we low and reg_addr at the register read back; without writes reg_addr
    holds that register from the start."""
    edges = run.edges
    if len(run.writes) > len(edges):
        raise LoopError(f"{len(run.writes)} register writes need as many reference edges")
    states = [(0.0, 0 if run.writes else run.read_address, 0, 0)]
    for edge, (address, value) in zip(edges, run.writes):
        states.append((edge - WRITE_SETUP, address, value, 1))
    if run.writes:
        states.append((edges[len(run.writes) - 1] + WRITE_HOLD, run.read_address, 0, 0))
    lines = []
    for name, field, bits in (("reg_addr", 1, 4), ("reg_wdata", 2, 8), ("reg_we", 3, 1)):
        for b in range(bits):
            pin = name if bits == 1 else f"{name}{b}"
            points = [(0.0, ((states[0][field] >> b) & 1) * vdd)]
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


def logic_section(run, vdd, folder=None):
    """The logic under d_cosim with its bridges, or the code schedule of a tuning run.

    A run with a replay holds rst_n high: the logic starts from the replayed state. Paths are
    given from folder where the run is not in ngspice's own working folder."""
    driven = [f"c{b}" for b in range(5)] + [f"f{b}" for b in range(60)]
    out = []
    if run.schedule is not None:
        out += ["* code schedule in place of the logic"]
        out += schedule_sources(run.schedule, vdd)
    else:
        din = din_sources()
        dout = dout_nets()
        prefix = f"{folder}/" if folder else ""
        arguments = f'"{prefix}pll_cosim.vvp"'
        reset = f"vrst rst_n 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})"
        if run.replay is not None:
            arguments += f',"+replay+{run.replay}"'
            reset = f"vrst rst_n 0 {vdd}"
        out += ["* logic under d_cosim",
                f'.model logic d_cosim simulation="ivlng" sim_args=[{arguments}] delay=10p',
                f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
                f"rise_delay={LOGIC_IN_DELAY:.3e} fall_delay={LOGIC_IN_DELAY:.3e}",
                f".model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
                f"input_load=1e-15 t_rise={LOGIC_OUT_EDGE:.3e} t_fall={LOGIC_OUT_EDGE:.3e}",
                reset]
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
           "xbuf0 TAP0 TAP12 CK0 VDD_TAP VSS tapbuf",
           "xbuf12 TAP12 TAP0 CK12 VDD_TAP VSS tapbuf"]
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
    if run.external:
        out.append("vref ref_source 0 dc 0 external")
    elif not run.edges:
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

    out += [""] + logic_section(run, vdd, context.workdir if run.external else None)

    # transient and waveforms
    # KLU refactors on the pivot order of its last full factorisation. With the default pivrel
    # of 1e-3 that order went bad when the logic's bridges switched, and the time step collapsed
    # at random points (10 ps, 3.1 ns, 3.7 ns); pivrel 0.1 picks pivots that hold. XSPICE also
    # lowers trtol to 1 for the whole deck, which halves the time step and moves the ring's
    # frequency by about 1100 ppm against a run without the logic; xtrtol keeps the default 7.
    # Without an earlier solution the first Newton attempt never converges, so it is skipped.
    control = session_settings(run)
    if run.level in ("transistor", "ring", "hybrid"):
        if run.nodeset is not None:
            out += [".options klu pivrel=0.1", f".include {run.nodeset}"]
        else:
            out.append(".options klu pivrel=0.1 noopiter")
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
    saved = [name if "#" in name else f"v({name})" for name in saved]
    transient = f"tran {run.max_step / 4:.4e} {run.end:.6e} 0 {run.max_step:.4e}"
    if run.external:
        return "\n".join(out + ["", wrap([".save"] + saved, indent="+ "), "." + transient,
                                 ".end", ""])
    out += ["", ".control"] + control + [wrap(["save"] + saved, indent="+ "), transient]
    out += output_commands(run) + ["rusage all", ".endc", ".end", ""]
    return "\n".join(out)


def session_settings(run):
    """ngspice settings of a run, given in its control block or as session commands."""
    settings = ["set num_threads=1", "set numdgt=12"]
    if run.level in ("transistor", "ring", "hybrid"):
        settings.append("set xtrtol=7")
    return settings


def output_commands(run, folder=None):
    """Commands that write a run's waveforms, logic record and supply, into folder if given."""
    prefix = f"{folder}/" if folder else ""
    waves = ["v(xpll.tap0)-v(xpll.tap12)", "v(xpll.fl0)", "v(ckr)", "v(clk_out)"]
    if run.level == "ring":
        waves = waves[:1]
    out = [f"wrdata {prefix}{run.name}_wave.dat {' '.join(waves)}"]
    if run.schedule is None:
        logic_nets = [f"i_{k}" for k in range(57)] + [f"d_c{b}" for b in range(5)]
        logic_nets += [f"d_{name}" for name in WATCHED]
        out.append(f"eprvcd {' '.join(logic_nets)} > {prefix}{run.name}_logic.vcd")
    if run.probes:
        out.append(f"wrdata {prefix}{run.name}_probe.dat "
                   + " ".join(f"v({node})" for node in PROBED))
        out.append(f"wrdata {prefix}{run.name}_tap.dat v(xpll.tap0)")
    if run.supply_waves:
        out.append(f"wrdata {prefix}{run.name}_supply.dat v(vdd_source) i(vsupply) "
                   + " ".join(f"i(vi_{pin.lower()})" for pin, _ in SUPPLIES))
    return out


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
# Deck size
# ---------------------------------------------------------------------------------------------

def subcircuits(texts):
    """Instance lines of each subcircuit in the netlist texts: name -> [(instance, cell)]."""
    cells, current = {}, None
    for words in netlist_lines(texts):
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
