# CI: the bias block's settling in every ring bench, and starts from the operating point

**Symptom.** The last clean-clone CI on a quiet host gave today's four benches
about 170 core-minutes (lock 17.4, pump 60.4, phases 51.5, vco 40.4) against
their 110. In the CI of 7b2c552 the phases bench lost seed 10 to an ngspice error
('-inf out of range for abs') in its bias run, and seed 7 had once solved its
operating point with a bias node at −625 V and IREF_B at 45.5 µA.

**Cause.** Two things.

1. Each of the phases bench's 13 runs simulated the bias block's 3.4 µs
   settling inside its own deck, with the ring, eight buffers, taps and lane
   loads in the matrix. Every other bias-only run (vco, pump, the loop
   machinery's `iband()`) ran a fixed 3.4 µs or 150 cycles, whatever the
   corner needed.
2. Every bias-only run started from an operating point with PD low. The
   switched-capacitor reference has no unique DC state there, so a mismatch
   draw can land on an unphysical one, and nothing checked for it.

**Fix.** Every bias-only run is now one deck of the bias block alone
(`bias_deck()` in benches/loopbench.py), started as a power-up does. Every
node starts at zero (`uic`), VDD ramps from zero over 0.2 µs with PD low, and
REF starts at the end of the ramp. IREF_B is averaged over windows of ten
reference cycles from 1.2 µs on, and the run stops (ngspice `stop` and
`resume`) once two windows in a row move less than 0.02 % from the one before,
or fails at 4.4 µs. A node more than 0.3 V beyond VSS or the ramped VDD at any
time of the run fails it, as does a value that is not finite. The vco, phases
and pump benches and `Loop.iband()` all take it.

The phases bench is a command bench (benches/phases.py). It feeds the ring's
IBAND from the IREF_B of its bias-only run at the same corner, temperature and
seed, and runs benches/phases.sp with the bias block parked (PD high, REF low).
The bias block stays in that deck because the kit's mismatch draws of the
ring and buffers depend on the devices ahead of them. The deck prints its
starting operating point, and the bench fails when a node of it lies beyond
the rails by more than 0.3 V.

The pump bench keeps its settling run in the pump deck under mismatch. Its
bias-only run's drift check now reads only the analog nodes, those more than
50 mV from either rail. The clock and switch nodes sit at a rail and their
sampled level moves some mV from cycle to cycle.

A power-up settles more slowly than a release of PD from its operating point.
The stop comes at 3.0 µs at tt, 3.8 µs at ss and 2.6 µs at ff, so the saving
lies at tt and ff, and in the pump's run, which had taken a 400 ps step at
`reltol=1e-4`.

Two cuts were tried and not kept.

- A 2 ns step at `reltol=1e-3` took the bias runs from about 31 to 27 s at
  tt, but at ss it pulled N0M, the node inside the clock generator's NOR
  stack, 0.58 V below VSS for 7 ns at 1.52 µs, which the rail check refuses
  (0.05 V at `reltol=1e-4`, 0.13 V with a 4 ns step). The step stays 0.5 ns.
- Under mismatch the pump's first VI point (0.45 V) was started from the
  whole state of the settling run in the pump deck, so that it needs no
  operating point. It saved 10 s on the point, but the settling run then had
  to save every node and took 8 s longer, and at seed 1 it moved the 0.45 V
  root from +254.05 to +255.84 ps.

**Run.** Bias-only decks by hand with the tt, ss and ff headers of signoff's
pump runs (schematic), against the decks they replace:

| corner | IREF_B before (µA) | IREF_B now (µA) | stop (µs) | time before / now (s) |
|---|---|---|---|---|
| tt | 9.5130 | 9.5144 (+0.014 %) | 3.0 | 35.5 / 30.7 |
| ss | 9.2296 | 9.2360 (+0.069 %) | 3.8 | 35.4 / 35.6 |
| ff | 9.0508 | 9.0520 (+0.014 %) | 2.6 | 34.2 / 26.6 |

The deck it replaces is the one of `Loop.iband()`: 3.4 µs from the operating
point at a 0.5 ns step, read over 3.0 … 3.4 µs. The in-deck bias run of the
phases bench gave 9.5130 µA at tt as well. At ss the old figure was not yet
settled: the power-up run still rises 0.006 % over its last window there.

The phases bench against its last clean-clone CI (7b2c552), from `signoff sim
signoff/kokloop.toml phases -j 3` (the 13 runs of CI, schematic, 2026-12-24,
on a host with other work on about four of its eight cores). The old deck
run beside it at tt gave 0.368 ps and IREF_B 9.5130 µA.

| run | spacing_error_ps | band | IREF_B (µA) |
|---|---|---|---|
| tt | 0.367 | 38 | 9.5144 |
| ss | 0.533 | 45 | 9.2360 |
| ff | 0.207 | 34 | 9.0520 |
| seeds 1 … 10 | 3.01 … 5.72 (CI: 3.00 … 5.73 over nine) | 35 … 42 | 9.07 … 10.12 |
| seed 7 | 3.37 (CI: 3.37 in band 40 once) | 41 | 9.7272 |
| seed 10 | 5.07 (CI: voided after printing 5.09) | 36 | 9.8729 |

The pump bench against the deck it replaces, both by `signoff sim
signoff/kokloop.toml pump` on this host (schematic, 2026-12-24): the old
bench's tt, ss and ff in one call, its seeds 1 … 3 in another, and the new
bench's 13 runs of CI (its ss again alone, after the drift check above). Roots
in ps at VI 0.45 / 0.85 / 1.25 V and the lock point.

| run | before | now |
|---|---|---|
| tt | −1.61 / −13.27 / −11.33 / −12.28, spur −60.90 dBc | −0.70 / −13.23 / −10.41 / −12.16, spur −60.53 dBc |
| ss | 30.89 / 6.73 / 8.25 / 5.25, spur −59.24 dBc | 30.84 / 6.80 / 8.33 / 5.25, spur −59.69 dBc |
| ff | −42.18 / −43.90 / −22.53 / −48.27, spur −70.35 dBc | −42.48 / −43.74 / −21.56 / −48.09, spur −69.36 dBc |
| seed 1 | 254.05 / 239.67 / 312.09 | 254.15 / 239.65 / 312.09 |
| seed 2 | 154.52 / 243.04 / 359.51 | 156.53 / 243.04 / 359.49 |
| seed 3 | 134.90 / 147.18 / 179.08 | 134.90 / 147.18 / 179.08 |

Every root stays within 1 ps but the first point of seed 2, which moved by
2.0 ps. That point follows the bias state that the settling run in the pump
deck starts from, and it alternates by up to 0.06 fC from cycle to cycle
(notes: pump-bench-cost). The ten seeds give 45.65 … 359.49 ps, five over 150
(the CI of 7b2c552: 46.3 … 359.5, five over).

Bench times from `tools/bench_times.py` on the same runs (core-minutes, this
host loaded to about 7 of 8 cores, three runs at once):

| bench | before | now |
|---|---|---|
| phases, 13 runs | 51.5 in the quiet clean-clone CI; 5.1 for its tt run here | 40.6 (2.7 … 4.0 a run) |
| pump, 13 runs | 60.4 in that CI; here tt 8.1, ss 6.9, ff 8.6, seeds 4.7 … 5.0 | 61.6 (tt 7.0, ss 6.3, ff 8.6, seeds 3.6 … 4.2) |
| vco, a run | 35 s in each of its two bias runs | 27 … 34 s |
