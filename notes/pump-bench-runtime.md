# pump bench: the first form took hours a corner

**Symptom.** The first form of the pump bench put every VI point into one
transient: the bias settling 2 µs with the whole set (bias, pfd, both pumps,
lf, ring as load), then VI moved from point to point through 1 kΩ, each point
held for some cycles at two DIV offsets. A trial of 22 reference cycles
(440 ns) at tt took 501 s of ngspice (32 442 time points); a whole corner
would have been several hours against the ~15 minutes asked.

**Cause.** Two things, from ngspice's `rusage` on 60 ns cuts of that deck:
1. The time step was held at 20 ps (the deck's largest step) through the
   quiet 18 ns of every cycle; the edges already get fine steps of their own.
   Matrix load (device evaluation, about 750 kit transistors) was 70 % of the
   time, at about 7 ms an iteration on a shared host, so every point counts.
2. About 100 of the run's cycles were spent letting the bias block settle
   (its switched-capacitor reference takes about 1.5 µs), with both pumps and
   the pfd switching all the while, and another 20 cycles at every VI move.
   A `chgtol` of 1e-16, tried for the charge integral, added 15 % rejected
   steps and bought nothing measurable.

**Fix.** The largest step is 400 ps (50 a reference cycle, the project's
rule; edges are breakpoints); `chgtol` is left at its default. The bias
settles once, alone (its outputs into diodes of the pump's reference unit,
2.2 µs, about 50 s), and its node voltages at the phase of REF where a pump
transient starts become that transient's `.ic`; the bias is the first
instance in both decks, so under mismatch it takes the same draws in both.
Each VI point is its own short transient, started with VI, VP and VP0 at the
point (`.ic`, held through 1 kΩ), so no cycles are spent moving VI. The pumps
start from their DC state and the first cycle at a new offset already lies
within 0.05 fC (about 1 ps of pump current) of the following ones; one cycle
is skipped after each change and three are measured.

**Run.** Trial decks by hand at tt (schematic) under /tmp while designing: 60 ns cut 94 s with
a 20 ps step and `chgtol` 1e-16, 25 s with a 400 ps step and the default `chgtol`; bias settling run 52 s (largest node
drift over its last four cycles 0.19 mV); one VI point (0.85 V, 13 cycles,
offsets −40 and +40 ps) 94 s, net charge −1.596 / +1.871 fC a cycle, zero
charge at −3.2 ps. The whole bench after the fix: `signoff sim signoff/kokloop.toml
pump --corner tt --samples 0 -j 1`, 26 ngspice runs, 599 s (ring operating
point and Kp about 7 min of it), static_phase_error_ps 14.18, spur_dbc −62.65.

**Later.** Each point now measures two cycles after the skipped one, and the
bias-only run is 80 cycles (notes: pump-bench-cost).
