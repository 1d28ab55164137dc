#!/usr/bin/env python3
"""Print each bench run's wall time and the machine's core count (design
review R9) from a signoff build folder: build/signoff/NAME/spec/BENCH/RUN/.

A run's start is the time its command or deck file was written, its end the
newest file in its folder. Exits non-zero when the folder holds no run.
"""
import glob
import os
import sys

top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kokloop"
runs = sorted(glob.glob(os.path.join(top, "spec", "*", "*")))
runs = [r for r in runs if os.path.isdir(r)]
if not runs:
    print("bench times: no bench run under %s" % top)
    sys.exit(1)
cores = os.cpu_count()
total = {}
for r in runs:
    files = [os.path.join(r, f) for f in os.listdir(r)]
    starts = [os.path.getmtime(f) for f in files
              if os.path.basename(f) in ("command.log.cmd", "run.log.cmd", "run.sp", "header.spice")]
    if not starts:
        continue
    t0, t1 = min(starts), max(os.path.getmtime(f) for f in files)
    bench, run = r.split(os.sep)[-2:]
    total[bench] = total.get(bench, 0) + (t1 - t0)
    print("bench time: %-8s %-24s %7.0f s (one ngspice thread; %d cores shared)" % (bench, run, t1 - t0, cores))
for b, s in sorted(total.items()):
    print("bench time: %-8s all runs %7.0f s of simulation" % (b, s))
