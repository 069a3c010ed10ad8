#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_lock.py   lock transient figure from a loop run folder
# ---------------------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loop_deck  # noqa: E402
import loop_waves  # noqa: E402
from model import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def lock_record(folder, name="settle"):
    """Frequency and phase a reference cycle, lock point and lock time, from the waveforms."""
    folder = Path(folder)
    facts = json.loads((folder / f"{name}.json").read_text())
    vdd = facts["vdd"]
    waves = loop_waves.read_waves(folder, name, vdd)
    # the record starts at the loop's first sample, after the logic's window step
    first = int(np.searchsorted(waves.sampling, facts["sampling"][0] - 1e-12))
    sampling = waves.sampling[first:]
    frequency = measure.cycle_frequency(sampling, waves.oscillator)
    phase = loop_waves.phase_steps(waves)[first:]
    target = loop_waves.nearest_target(phase[-16:], facts["lock_point"])
    lock = measure.lock_time(sampling, frequency, phase, f_target=loop_deck.F_NOM,
                             phase_target=target)
    start = sampling[0]
    return {"time": (sampling - start) * 1e6, "frequency": frequency,
            "phase": phase - target, "lock": (lock - start) * 1e6, "level": facts["level"],
            "corner": facts["corner"]}


def plot(record, target):
    time = record["time"]
    middle = (time[:-1] + time[1:]) / 2
    ppm = (record["frequency"] / loop_deck.F_NOM - 1) * 1e6
    window = (record["lock"], record["lock"] + 16 / loop_deck.F_REF * 1e6)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=100)
    top.plot(middle, ppm, ".-", color="tab:blue", markersize=3, linewidth=0.8)
    top.axhspan(-100, 100, color="tab:green", alpha=0.15, linewidth=0)
    top.set_yscale("symlog", linthresh=200)
    top.set_ylabel("frequency error (ppm)")
    bottom.plot(time, record["phase"], ".-", color="tab:red", markersize=3, linewidth=0.8)
    bottom.axhspan(-2, 2, color="tab:green", alpha=0.15, linewidth=0)
    bottom.set_ylabel("phase error (TDC steps)")
    bottom.set_xlabel("time from the loop's first sample (us)")
    for axis in (top, bottom):
        axis.axvspan(*window, color="tab:gray", alpha=0.25, linewidth=0)
        axis.axvline(record["lock"], color="black", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.set_title(f"Lock from half a DCO period, {record['corner']}, {record['level']}: "
                  f"{record['lock']:.2f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="lock transient figure from a loop run folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "lock_transient.png")
    args = parser.parse_args(argv)
    plot(lock_record(args.folder), args.out)
    size = args.out.stat().st_size
    if size > 100_000:
        print(f"{args.out} is {size} bytes, over 100 kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
