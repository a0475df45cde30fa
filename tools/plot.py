#!/usr/bin/env python3
"""Plots for doc/: the lock transient from a loop run and the tuning curves from a vco run."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def lock_transient(phase_csv, out, label):
    edges, errors, vctrl = [], [], []
    with open(phase_csv) as handle:
        for row in csv.DictReader(handle):
            edges.append(float(row["ref_edge_ns"]) / 1e3)
            errors.append(float(row["phase_error_ps"]) / 1e3)
            vctrl.append(float(row["vctrl_v"]))
    if len(edges) < 12:
        raise SystemExit(f"plot: {phase_csv} holds {len(edges)} reference edges")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(edges, errors, "o-", markersize=3)
    top.axhline(0.1, color="grey", linestyle=":")
    top.axhline(-0.1, color="grey", linestyle=":")
    top.set_ylabel("phase error (ns)")
    top.set_title(f"Lock transient at N = 32, {label}")
    bottom.plot(edges, vctrl, "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_curves(band_tables, out, label):
    figure, axis = plt.subplots(figsize=(6.4, 4.8))
    for corner, table in band_tables:
        lows, highs = [], []
        with open(table) as handle:
            next(handle)
            for line in handle:
                if line.startswith("ngspice seconds"):
                    continue
                fields = line.split()
                if len(fields) < 5:
                    raise SystemExit(f"plot: short line in {table}: {line!r}")
                lows.append(float(fields[1]))
                highs.append(float(fields[4]))
        codes = range(len(lows))
        axis.fill_between(codes, lows, highs, alpha=0.35, step=None, label=corner)
    axis.axhspan(0.9, 1.2, color="grey", alpha=0.15)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over vctrl 0.6 to 1.8 V (GHz)")
    axis.set_title(f"Oscillator bands, {label}")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    kind = sys.argv[1]
    if kind == "lock":
        lock_transient(sys.argv[4], sys.argv[2], sys.argv[3])
    elif kind == "bands":
        pairs = [argument.split("=", 1) for argument in sys.argv[4:]]
        tuning_curves(pairs, sys.argv[2], sys.argv[3])
    else:
        raise SystemExit(f"plot: unknown plot {kind}")
