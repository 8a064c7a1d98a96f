#!/usr/bin/env python3
"""Plots of bench runs"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def tuning(out, folders):
    missing = [str(folder) for folder in folders if not (Path(folder) / "tuning.csv").is_file()]
    if missing:
        sys.exit(f"no tuning plot: no tuning.csv in {', '.join(missing)} (the ring run gave no curves)")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for index, folder in enumerate(folders):
        data = np.genfromtxt(Path(folder) / "tuning.csv", delimiter=",", names=True)
        for row in data:
            ax.plot([0.40, 0.70, 1.00], [row["f_low_mhz"], row["f_mid_mhz"], row["f_high_mhz"]],
                    lw=0.7, color=f"C{index}", marker=".", ms=2)
        ax.plot([], [], color=f"C{index}", label=Path(folder).name)
    ax.axhspan(800, 1000, color="0.9", zorder=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("VCO tuning, 16 bands; shaded: 0.8 to 1.0 GHz")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def lock(out, folder):
    folder = Path(folder)
    missing = [name for name in ("phase.csv", "vctrl.csv") if not (folder / name).is_file()]
    if missing:
        sys.exit(f"no lock plot: the loop run in {folder} wrote no {' or '.join(missing)} (it gave no waveform)")
    phase = np.genfromtxt(folder / "phase.csv", delimiter=",", names=True)
    vctrl = np.genfromtxt(folder / "vctrl.csv", delimiter=",", names=True)
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)

    # name the trace for what ran: the settling run's ring and divider are behavioural
    a.plot(phase["ref_edge_s"] * 1e6, phase["div_minus_ref_s"] * 1e9, ".-", ms=2,
           label="settling run (behavioural ring and divider)")
    if "model_s" in phase.dtype.names:
        a.plot(phase["ref_edge_s"] * 1e6, phase["model_s"] * 1e9, "-", lw=0.8, label="model")
        a.legend(fontsize=7)
    a.set_ylabel("DIV - REF (ns)")
    a.set_title(f"loop lock, settling run, {folder.name}")
    b.plot(vctrl["time_s"] * 1e6, vctrl["vctrl_v"])
    b.set_ylabel("VCTRL (V)")
    b.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    kind, out, *folders = sys.argv[1:]
    if not folders:
        sys.exit("give the run folders to plot")
    {"tuning": lambda: tuning(out, folders), "lock": lambda: lock(out, folders[0])}[kind]()
