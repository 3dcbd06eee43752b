"""Plots for the documents, from a loop bench run folder.

Usage: python3 doc/make_plots.py RUN_FOLDER, where RUN_FOLDER is a loop bench's run folder such as
build/signoff/telsil.sim.loop/spec/loop/tt. It writes doc/img/lock_transient.png and doc/img/pull_curve.png.
"""

import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from telsil import measure, wrdata

PULL_PROBES = ["v(ring)", "v(inj)", "v(xdco.a)", "v(xdco.b)"]
LOOP_PROBES = ["v(ref)", "v(div)", "v(xcore.tap0)", "v(xcore.sel)", "v(xcore.inj)",
               "v(xcore.xdco.a)", "v(xcore.xdco.b)", "i(vdd)"]


SETTLING_PROBES = ["v(ref)", "v(div)", "v(tap0)", "v(sel)", "v(inj)", "v(offset)"]


def offsets(path, probes, vdd):
    t, v = wrdata.load(path, probes, singlescale=True)
    reference = measure.crossings(t, v["v(ref)"], vdd / 2, "rise")
    divider = measure.crossings(t, v["v(div)"], vdd / 2, "rise")
    return measure.edge_offsets(reference, divider)


def lock_transient(folder, vdd, out):
    settling = offsets(folder / "settling.dat", SETTLING_PROBES, vdd)
    transistor = offsets(folder / "transistor.dat", LOOP_PROBES, vdd)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(np.arange(settling.size), settling * 1e12, "o-", label="settling run")
    axis.plot(np.arange(transistor.size), transistor * 1e12, "s-", label="transistor run")
    axis.axhspan(-50, 50, color="0.9")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("divider after reference (ps)")
    axis.set_title("Loop bench, chaotic mode, tt (schematic)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def pull_curve(folder, vdd, out):
    points = []
    for path in sorted(folder.glob("pull[0-9].dat")):
        t, v = wrdata.load(path, PULL_PROBES, singlescale=True)
        crossings = measure.crossings(t, v["v(xdco.a)"] - v["v(xdco.b)"], 0.0, "fall")
        rises = measure.crossings(t, v["v(inj)"], vdd / 2, "rise")
        falls = measure.crossings(t, v["v(inj)"], vdd / 2, "fall")
        falls = falls[falls > rises[0]]
        count = min(rises.size, falls.size)
        points.append(measure.pull_points(crossings, (rises[:count] + falls[:count]) / 2))
    if not points:
        raise SystemExit(f"no pull runs in {folder}")
    offsets_all = np.concatenate([offset for offset, _ in points])
    shifts = np.concatenate([shift for _, shift in points])
    order = np.argsort(offsets_all)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(offsets_all[order] * 1e12, shifts[order] * 1e12, "o-")
    axis.axhline(0, color="0.6")
    axis.set_xlabel("pulse centre after a/b crossing (ps)")
    axis.set_ylabel("ring advanced by (ps)")
    axis.set_title("Injection pull with pulse_gen, tt (schematic)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    vdd = float(os.environ.get("VDD", "1.8"))
    images = Path(__file__).resolve().parent / "img"
    images.mkdir(exist_ok=True)
    lock_transient(folder, vdd, images / "lock_transient.png")
    pull_curve(folder, vdd, images / "pull_curve.png")
