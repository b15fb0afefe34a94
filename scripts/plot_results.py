#!/usr/bin/env python3
# idac8 result plots

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from idac8 import analysis, measure, stimulus


def top_steps(folder, out):
    """Differential output through the full-scale steps, from the top bench."""
    table = analysis._columns(Path(folder, "top.txt"), analysis.top_columns())
    time, outp, outn, vg = table[:, 0], table[:, 2], table[:, 3], table[:, 4]
    start = stimulus.edge_time(2 * stimulus.HOLD_PERIODS) - 5e-9
    stop = start + 120e-9
    keep = (time >= start) & (time <= stop)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot((time[keep] - start) * 1e9, (outp[keep] - outn[keep]) * 1e3, color="tab:blue")
    upper.set_ylabel("ioutp - ioutn (mV)")
    upper.grid(alpha=0.3)
    lower.plot((time[keep] - start) * 1e9, vg[keep] * 1e3, color="tab:red")
    lower.set_ylabel("vg (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle("Full-scale steps at 50 MS/s, tt, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def static_inl(folder, out):
    """INL and DNL of both outputs, from the static bench."""
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for levels, label in zip(analysis.static_levels(folder), ("ioutp", "ioutn")):
        inl, _ = measure.endpoint_inl(levels)
        axis.plot(np.arange(256), inl, label=label)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title("Static INL, tt, schematic, no mismatch")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/idac8/spec")
    top_steps(runs / "top" / "tt", "doc/top_steps.png")
    static_inl(runs / "static" / "tt", "doc/static_inl.png")
