# ---------------------------------------------------------------------------------------------
# bench_tree.py   fref tree skew under the kit's mismatch
# ---------------------------------------------------------------------------------------------

import re

import numpy as np

import spice
from bench_tdc import BLOCKS, EDGE, SOURCE_OHMS, WIRES
from model import measure

# ---------------------------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------------------------

# Every copy of the tree draws its own mismatch from one fixed seed, so one run gives the spread
# over many trees. A header that already has the mismatch on (a sample of signoff) keeps its own.
TREES = 48
SEED = 1

# The sampler's clock pin by its charge over a rising edge at tt (doc/runs.md section 13). The
# samplers themselves would add 24 x 34 devices a tree.
CLOCK_PIN = "6.4f"

START = 0.1e-9                 # reference rises from here
FALL = 1.2e-9                  # and falls from here
STOP = 2.6e-9
SETTLED = 0.02                 # of the supply, at FALL and at STOP
MAX_STEP = 2e-12               # 0.5 ps moved a spread by under 0.001 ps, a delay by 0.014 ps
F_REF = 100e6

TDC = spice.ANALOG / "tdc.spice"
STAGE = re.compile(r"treebuf\w*$")


# ---------------------------------------------------------------------------------------------
# Tree netlist
# ---------------------------------------------------------------------------------------------

def tree_netlist(text):
    """The tdc subcircuit without its samplers, each sampler clock pin left as a capacitor.

    Returns the subcircuit text (ports FREF FL0 FL12 VDD VSS) and each tree stage's input by its
    output node."""
    logical, body, inside = [], [], False
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    drivers, pins = {}, 0
    for line in logical:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "tdc":
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            inside = False
            break
        if words[0].startswith("*"):
            continue
        if words[0].upper().startswith("X") and words[-1] == "saff":
            body.append(f"CPIN{pins} {words[3]} VSS {CLOCK_PIN}")
            pins += 1
            continue
        if words[0].upper().startswith("X") and STAGE.match(words[-1]):
            drivers[words[2]] = words[1]
        body.append(line)
    if inside or not body:
        raise spice.SimulationError(f"no complete tdc subcircuit in {TDC}")
    if pins != 24:
        raise spice.SimulationError(f"{pins} sampler clock pins in {TDC}, not 24")
    used = {word for line in body for word in line.split("$")[0].split()[1:]}
    stray = sorted(node for node in used if re.fullmatch(r"(TAP|Q|QB)\d+", node))
    if stray:
        raise spice.SimulationError("tree lines reach sampler nets: " + " ".join(stray))
    text = "\n".join([".subckt tdc_tree FREF FL0 FL12 VDD VSS"] + body + [".ends tdc_tree"])
    return text + "\n", drivers


def path(node, drivers):
    """Nodes from a leaf back to FREF."""
    nodes = [node]
    while nodes[-1] != "FREF":
        if nodes[-1] not in drivers or len(nodes) > 8:
            raise spice.SimulationError(f"no tree path from {node} to FREF")
        nodes.append(drivers[nodes[-1]])
    return nodes


def leaf_paths(drivers):
    """Leaf to FREF paths of the sampler leaves CK0 to CK11 and the retimer leaves."""
    leaves = [f"CK{leaf}" for leaf in range(12)] + ["FL0", "FL12"]
    paths = {leaf: path(leaf, drivers) for leaf in leaves}
    depths = {len(nodes) for nodes in paths.values()}
    if depths != {5}:
        raise spice.SimulationError(f"tree depths {sorted(depths)}, not root, half, quarter, leaf")
    return paths


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def mismatch_header(header_text):
    """Header with the kit's mismatch on and the bench's seed; a sample's header is kept."""
    if re.search(r"MC_MM_SWITCH\s*=\s*1", header_text):
        return header_text, False
    if not re.search(r"^\.param MC_MM_SWITCH\s*=\s*0\s*$", header_text, re.MULTILINE):
        raise spice.SimulationError("corner header has no mismatch switch")
    text = re.sub(r"^\.param MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header_text,
                  flags=re.MULTILINE)
    text = re.sub(r"^\.option seed\s*=.*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    return f".option seed={SEED}\n" + text, True


def vector(node, tree):
    """A tree node's vector; the ports are the nets outside."""
    if node in ("FREF", "FL0", "FL12"):
        return f"v({node.lower()}{'_' if node != 'FREF' else ''}{tree})"
    return f"v(xtree{tree}.{node.lower()})"


def probes(paths):
    nodes = sorted({node for nodes in paths.values() for node in nodes if node != "FREF"})
    vectors = ["v(refsrc)"]
    for tree in range(TREES):
        vectors += [vector(node, tree) for node in ["FREF"] + nodes]
    return nodes, vectors


def deck(context, header, tree_file, vectors):
    source = (f"pwl(0 0 {START:.6e} 0 {START + EDGE:.6e} {{vdd}} {FALL:.6e} {{vdd}} "
              f"{FALL + EDGE:.6e} 0)")
    lines = ["fref tree skew", f".include {header}", f".include {context.netlist}",
             f".include {tree_file}", "vtree  vtree  0 {vdd}", "vrefb  vrefb  0 {vdd}",
             f"vref   refsrc 0 {source}"]
    for tree in range(TREES):
        fref, fl0, fl12 = f"fref{tree}", f"fl0_{tree}", f"fl12_{tree}"
        lines += [f"rref{tree}  refsrc refin{tree} {SOURCE_OHMS}",
                  f"xrefb{tree} refin{tree} {fref} vrefb 0 refbuf",
                  f"xtree{tree} {fref} {fl0} {fl12} vtree 0 tdc_tree"]

        # loads of the analog level on FREF, FL0 and FL12, as the TDC bench gives them
        for node, name in (("fref", fref), ("fl0", fl0), ("fl12", fl12)):
            lines += [f"cb{name} {name} 0 {BLOCKS[node]}", f"cw{name} {name} 0 {WIRES[node]}"]
    lines += [".save " + " ".join(vectors + ["i(vtree)", "i(vrefb)"]),
              ".control", "set num_threads=1",
              f"tran {MAX_STEP:.3g} {STOP:.6e} 0 {MAX_STEP:.3g}",
              f"wrdata {context.workdir}/tree.dat " + " ".join(vectors + ["i(vtree)", "i(vrefb)"]),
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Arrivals and figures
# ---------------------------------------------------------------------------------------------

def arrival(time, volts, vdd, name):
    """The node's crossing of half the supply after the rising reference edge. It must cross once
    after that edge and once after the falling edge."""
    for instant in (FALL, STOP):
        level = volts[min(np.searchsorted(time, instant), time.size - 1)]
        if min(abs(level), abs(level - vdd)) > SETTLED * vdd:
            raise spice.SimulationError(f"{name} at {level:.3f} V at {instant * 1e9:.2f} ns, "
                                        "not settled")
    above = volts >= vdd / 2
    change = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for low, high in ((START, FALL), (FALL, STOP)):
        inside = change[(time[change] >= low) & (time[change + 1] <= high)]
        if inside.size != 1:
            raise spice.SimulationError(f"{name} crosses half the supply {inside.size} times between "
                                        f"{low * 1e9:.2f} and {high * 1e9:.2f} ns, not once")
        index = inside[0]
        share = (vdd / 2 - volts[index]) / (volts[index + 1] - volts[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return float(found[0])


def level_shares(arrivals, paths):
    """Each sampler leaf's arrival against its tree's mean, and its parts by level.

    arrivals maps a node to its arrival in every tree. A leaf's deviation is split exactly into
    its half's arrival against the halves' mean, its quarter's delay from the half against the
    quarters' mean, and its own delay from the quarter against the leaves' mean. Every quarter
    carries three sampler leaves, so the means over leaves equal those over quarters and halves."""
    leaves = [f"CK{leaf}" for leaf in range(12)]
    leaf = np.array([arrivals[name] for name in leaves])
    quarter = np.array([arrivals[paths[name][1]] for name in leaves])
    half = np.array([arrivals[paths[name][2]] for name in leaves])
    counts = {}
    for name in leaves:
        counts[paths[name][1]] = counts.get(paths[name][1], 0) + 1
    if len(set(counts.values())) != 1:
        raise spice.SimulationError(f"sampler leaves a quarter: {counts}")

    def centred(values):
        return values - values.mean(axis=0)

    deviation = centred(leaf)
    parts = {"half": centred(half), "quarter": centred(quarter - half), "leaf": centred(leaf - quarter)}
    residual = np.max(np.abs(deviation - sum(parts.values())))
    if residual > 1e-15:
        raise spice.SimulationError(f"level parts miss the deviation by {residual:.3g} s")
    return deviation, parts


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def supply_charge(time, current):
    """Charge a reference cycle drawn above the quiet current, and the quiet current."""
    quiet = float(current[np.searchsorted(time, START) - 1])
    charge = float(np.trapezoid(current - quiet, time))
    return charge, quiet


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

def run(context):
    work = context.workdir
    work.mkdir(parents=True, exist_ok=True)
    tree_text, drivers = tree_netlist(TDC.read_text())
    paths = leaf_paths(drivers)
    tree_file = work / "tdc_tree.spice"
    tree_file.write_text(tree_text)
    header_text, own = mismatch_header(context.header.read_text())
    header = work / "mismatch_header.spice"
    header.write_text(header_text)
    spice.note(f"{TREES} trees, mismatch " + (f"on with the bench's seed {SEED}" if own
                                              else "of the header's own sample"))

    _, vectors = probes(paths)
    minutes = spice.run_timed(deck(context, header, tree_file, vectors), work, "tree")[1]
    figures(work / "tree.dat", paths, context.vdd, minutes)


def figures(data, paths, vdd, minutes):
    """Figures of one run's record."""
    nodes, vectors = probes(paths)
    vectors += ["i(vtree)", "i(vrefb)"]
    time, values = spice.read_wrdata(data)
    if values.shape[1] != len(vectors):
        raise spice.SimulationError(f"{data} holds {values.shape[1]} columns, not {len(vectors)}")
    if time[-1] < 0.999 * STOP:
        raise spice.SimulationError(f"transient ended at {time[-1]:.4g} s")
    time, values = measure.unique_times(time, values)
    column = dict(zip(vectors, values.T))

    source = arrival(time, column["v(refsrc)"], vdd, "reference source")
    arrivals = {node: np.array([arrival(time, column[vector(node, tree)], vdd, f"tree {tree} {node}")
                                for tree in range(TREES)])
                for node in ["FREF"] + nodes}
    fref = arrivals["FREF"]

    deviation, parts = level_shares(arrivals, paths)
    spread = rms(deviation)
    if spread < 1e-15:
        raise spice.SimulationError("the leaves do not spread: mismatch not drawn")
    leaves = np.array([arrivals[f"CK{leaf}"] for leaf in range(12)])
    mean = leaves.mean(axis=0)
    retimer = {name: arrivals[name] - mean for name in ("FL0", "FL12")}
    charge, quiet = supply_charge(time, -column["i(vtree)"])
    buffer_charge, buffer_quiet = supply_charge(time, -column["i(vrefb)"])
    if charge <= 0 or buffer_charge <= 0:
        raise spice.SimulationError("the tree draws no charge over the reference cycle")

    for level in ("half", "quarter", "leaf"):
        by_node = " ".join(f"{value * 1e12:.2f}" for value in parts[level][:, 0])
        spice.note(f"tree 0 {level} parts ps by sampler leaf: {by_node}")
    spice.note(f"reference source to FREF {np.mean(fref - source) * 1e12:.2f} ps, to the sampler "
               f"leaves {np.mean(mean - source) * 1e12:.2f} ps")
    spice.note(f"FL0 and FL12 against the sampler leaves' mean {np.mean(retimer['FL0']) * 1e12:+.2f} "
               f"and {np.mean(retimer['FL12']) * 1e12:+.2f} ps")
    spice.note(f"refbuf {buffer_charge / TREES * 1e15:.1f} fC a cycle, quiet "
               f"{buffer_quiet / TREES * 1e9:.2f} nA; transient {minutes:.2f} CPU minutes")

    spice.figure("spread_ps", spread * 1e12)
    spice.figure("deviation_max_ps", np.max(np.abs(deviation)) * 1e12)
    for level in ("leaf", "quarter", "half"):
        spice.figure(f"spread_{level}_ps", rms(parts[level]) * 1e12)
    spice.figure("delay_ps", np.mean(mean - fref) * 1e12)
    spice.figure("fl0_delay_ps", np.mean(arrivals["FL0"] - fref) * 1e12)
    spice.figure("fl12_delay_ps", np.mean(arrivals["FL12"] - fref) * 1e12)
    spice.figure("fl_spread_ps", rms(np.concatenate([value - value.mean()
                                                     for value in retimer.values()])) * 1e12)
    spice.figure("charge_fc", charge / TREES * 1e15)
    spice.figure("current_ua", (charge * F_REF + quiet) / TREES * 1e6)
