#!/usr/bin/env python3
"""Plot of a lock-bench run: phase error per reference cycle, VI and VP.

Usage: python3 doc/plots/lock.py RUN_FOLDER [OUT.png] [TITLE]
RUN_FOLDER is the lock bench's run folder (it holds lock_trace.csv, written by
benches/lock.py). Writes doc/plots/lock.png by default.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

run = sys.argv[1]
out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(__file__), "lock.png")
title = sys.argv[3] if len(sys.argv) > 3 else "kokloop lock bench, tt, schematic (transistors)"
d = np.genfromtxt(os.path.join(run, "lock_trace.csv"), delimiter=",", skip_header=1, names=True)
t = d["t_s"] * 1e6
fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
ax[0].plot(t, d["phase_error_s"] * 1e12, ".-", ms=2, lw=0.8)
ax[0].axhspan(-100, 100, color="g", alpha=0.12, label="|error| <= 100 ps")
ax[0].set_ylabel("phase error (ps)\nDIV - REF")
ax[0].legend(loc="upper right", fontsize=7)
ax[0].grid(alpha=0.3)
ax[1].plot(t, d["vi_v"], lw=0.9, label="VI (integral port)")
ax[1].plot(t, d["vp_v"], lw=0.9, label="VP (proportional port)")
ax[1].set_ylabel("V")
ax[1].set_xlabel("time (us)")
ax[1].legend(loc="upper right", fontsize=7)
ax[1].grid(alpha=0.3)
fig.suptitle(title, fontsize=9)
fig.tight_layout()
fig.savefig(out)
print("wrote %s" % out)
