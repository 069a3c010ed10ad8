# ---------------------------------------------------------------------------------------------
# spice.py   run context and ngspice runner for the benches
# ---------------------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ROOT / "benches" / "spiceinit"


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Run context
# ---------------------------------------------------------------------------------------------

@dataclass
class Context:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_env(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + " ".join(missing))
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")
        params = {}
        for name in ("line_q", "line_c"):
            value = os.environ.get("SIGNOFF_" + name.upper())
            if value is None:
                raise SimulationError(f"corner parameter {name} not set")
            params[name] = float(value)
        return cls(header=header, netlist=netlist, workdir=Path(os.environ["SIGNOFF_DIR"]),
                   corner=os.environ.get("SIGNOFF_CORNER", "tt"),
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                   params=params)

    def includes(self, *levels):
        """Header, leaf cells, then the level files named (relative to analog/)."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ANALOG / level}" for level in levels]
        return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# Kit standard cells
# ---------------------------------------------------------------------------------------------

def kit_cells(names, target):
    """Copy the named sky130_fd_sc_hd subcircuits into one file of the run folder."""
    text = KIT_CELLS.read_text().splitlines()
    wanted, out, keep = set(names), [], False
    for line in text:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in wanted:
            keep = True
            wanted.discard(words[1])
        if keep:
            out.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
            out.append("")
    if wanted:
        raise SimulationError("kit cells not found: " + " ".join(sorted(wanted)))
    Path(target).write_text("\n".join(out) + "\n")
    return Path(target)


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------

def environment():
    """Environment for an ngspice run: one thread, and the kit's start-up settings.

    signoff points SPICE_USERINIT_DIR at its own start-up file; everywhere else the project's
    copy of the same settings is used, because without ngbehavior=hsa a multi-finger device
    conducts a different current."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if not env.get("SPICE_USERINIT_DIR"):
        if not (SPICEINIT / ".spiceinit").is_file():
            raise SimulationError(f"start-up file {SPICEINIT / '.spiceinit'} missing")
        env["SPICE_USERINIT_DIR"] = str(SPICEINIT)
    return env


def run(deck_text, workdir, name):
    """Write NAME.sp in workdir, run ngspice in batch, return the log text.

    A deck that ends with an error, prints 'Error' or leaves a failed measure raises."""
    return run_timed(deck_text, workdir, name)[0]


def run_timed(deck_text, workdir, name):
    """run, returning the log text and the CPU minutes of this ngspice alone.

    The child is reaped with wait4, so its own CPU time is known even while other ngspice
    runs of the same bench go on beside it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    env = environment()
    process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=workdir,
                               env=env, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                               stderr=subprocess.PIPE, text=True)
    stderr = process.stderr.read()
    process.stderr.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60.0
    text = log.read_text(errors="replace") if log.exists() else ""
    lowered = text.lower()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "failed" in line.lower()
           and "meas" in line.lower()]
    if process.returncode != 0 or bad or "simulation(s) aborted" in lowered \
            or "timestep too small" in lowered:
        tail = "\n".join((bad or text.splitlines())[-15:])
        raise SimulationError(f"ngspice failed on {deck} (exit {process.returncode}):\n"
                              f"{tail}\n{stderr[-2000:]}")
    return text, minutes


def netlist_lines(texts):
    """Logical lines of netlist texts as lists of words, continuations joined and comments
    dropped."""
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


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time, then one value column for each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"data file {path} holds fewer than two points")
    time = data[:, 0]
    values = data[:, 1::2]
    return time, values


def measures(log_text, names):
    """Values of .meas results NAME = value from a log; a missing one raises."""
    found = {}
    for line in log_text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                found[parts[0].lower()] = float(parts[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("measures missing: " + " ".join(missing))
    return found


# ---------------------------------------------------------------------------------------------
# Figures and CPU time
# ---------------------------------------------------------------------------------------------

def figure(name, value):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    """CPU minutes of this process and every ngspice it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60.0


class MemoryWatch:
    """Peak resident memory of this process and every process below it, sampled each second.

    A bench's runs can go side by side (the loop bench's model comparison beside its run in lock),
    so the figure that sets how many benches fit in memory is the sum over the process tree, not
    the largest process."""

    def __init__(self, interval=1.0):
        self.interval = interval
        self.peak = 0
        self._stop = threading.Event()
        self._thread = threading.Thread(target=self._watch, daemon=True)

    def __enter__(self):
        self.peak = self.resident()
        self._thread.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._thread.join()
        self.peak = max(self.peak, self.resident())
        return False

    def _watch(self):
        while not self._stop.wait(self.interval):
            self.peak = max(self.peak, self.resident())

    @staticmethod
    def resident(root=None):
        """Resident bytes of root (this process) and its descendants, from /proc."""
        root = os.getpid() if root is None else root
        parents = {}
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            try:
                with open(f"/proc/{entry}/stat") as handle:
                    fields = handle.read().rsplit(")", 1)[1].split()
                parents[int(entry)] = (int(fields[1]), int(fields[21]))
            except (OSError, IndexError, ValueError):
                continue
        page = os.sysconf("SC_PAGE_SIZE")
        tree, total, grown = {root}, 0, True
        while grown:
            grown = False
            for pid, (parent, _) in parents.items():
                if parent in tree and pid not in tree:
                    tree.add(pid)
                    grown = True
        for pid in tree:
            if pid in parents:
                total += parents[pid][1] * page
        if root not in parents:
            raise SimulationError(f"process {root} not found in /proc")
        return total

    def gigabytes(self):
        return self.peak / 2 ** 30


def largest_process_gb():
    """Peak resident size of the largest single process: this one or a reaped ngspice."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) / 2 ** 20


def note(text):
    """A line for the log that signoff will not take as a figure."""
    print("# " + text.replace("=", ":"), file=sys.stderr, flush=True)
