#!/usr/bin/env python3
"""Tuning plot of the ring: every band's frequency at both ends of VI.

Usage: python3 doc/plots/tuning.py RUN_FOLDER [OUT.png]

RUN_FOLDER is a run folder of the vco bench (for the datasheet: the tt run,
e.g. build/signoff/<config>.sim.vco/spec/vco/tt/); the bench writes
tuning.csv there: one row a band code, the frequency in MHz at VI = 0.45 V
(fl) and at VI = 1.25 V (fh), VP = VI. Writes doc/plots/tuning.png unless
OUT.png is given. Nothing is plotted from a copy: a missing or short table
is an error.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """Return (fl, fh) lists in MHz from the bench's tuning.csv."""
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    head = rows[0]
    if "fl" not in head or "fh" not in head:
        raise SystemExit(f"{path}: no fl/fh columns in header {head}")
    il, ih = head.index("fl"), head.index("fh")
    fl = [float(r[il]) for r in rows[1:]]
    fh = [float(r[ih]) for r in rows[1:]]
    if len(fl) != 64 or min(fl) <= 0 or min(fh) <= 0:
        raise SystemExit(f"{path}: expected 64 measured bands, got {len(fl)}")
    return fl, fh


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = sys.argv[1]
    here = os.path.dirname(os.path.abspath(__file__))
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(here, "tuning.png")
    fl, fh = read_table(os.path.join(run, "tuning.csv"))
    codes = list(range(64))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.vlines(codes, fl, fh, color="0.6", lw=2.5, label="band span, VI 0.45...1.25 V")
    ax.plot(codes, fl, "v", ms=3, color="tab:blue", label="VI = VP = 0.45 V")
    ax.plot(codes, fh, "^", ms=3, color="tab:red", label="VI = VP = 1.25 V")
    ax.axhspan(400, 800, color="tab:green", alpha=0.08, label="400...800 MHz (lock range)")
    ax.set_yscale("log")
    ax.set_yticks([250, 400, 600, 800, 1000, 1600])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.get_yaxis().set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("band code B[5:0]")
    ax.set_ylabel("frequency (MHz)")
    ax.set_xlim(-1, 64)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("ring tuning, tt 1.8 V 25 C, schematic with wire loads", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
