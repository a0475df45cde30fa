#!/usr/bin/env python3
"""Phase noise at the phases by source, from the noise bench's phase_noise.csv.

usage: noise_plot.py PHASE_NOISE_CSV OUT_PNG LABEL
"""
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import phasenoise as pn  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = [
    ("oscillator", "oscillator"),
    ("pump_filter", "pump and filter"),
    ("ring", "divider ring"),
    ("reference", "reference (assumed -150 dBc/Hz)"),
    ("dividers", "dividers (assumed -150 dBc/Hz)"),
]


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, out, label = sys.argv[1:]
    try:
        offsets, levels = pn.read_levels(source)
        total = pn.jitter(offsets, levels["total"], 600e6)
    except (pn.NoiseError, KeyError) as problem:
        raise SystemExit(f"noise_plot: {problem}")
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for name, text in SOURCES:
        if name not in levels:
            raise SystemExit(f"noise_plot: {source} has no column {name}")
        share = pn.jitter(offsets, levels[name], 600e6) ** 2 / total ** 2 * 100
        axis.semilogx(offsets, levels[name], label=f"{text}, {share:.0f}%")
    axis.semilogx(offsets, levels["total"], color="black", linewidth=2,
                  label=f"total, {total * 1e12:.2f} ps rms")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise at 600 MHz (dBc/Hz)")
    axis.set_title(f"Phase noise by source, {label}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
