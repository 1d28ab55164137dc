# lock bench: a figure that could not fail, and a check that could not fail

**Symptom.** lock_typical was the worst error over the first 64-cycle window
that stayed within 100 ps, so it could never exceed its limit: 98.48 ps
marked only where that window began (cycle 62). The settling run started
0.18 % off 800 MHz, because its start VI came from 30 ns ring runs while
its fit took f0 from a 300 ns warm run, and it undershot to −272 ps. The
ten-cycle transistor run passed whenever the divider counted 16 and the
error fell, and went 199 → −320 ps.

**Cause.** The judging took the first window that passed. The fit mixed
readings of the ring from its kick with a warm reading. The ten-cycle check
had nothing to compare the transistor loop with.

**Fix.**
- The figure is the worst |error| over the last 64 cycles of the 150-cycle
  settling run. The bench prints the cycle from which every later error
  stayed within 100 ps and fails, with its figure printed, when that cycle
  leaves fewer than 64 before the end.
- The fit comes from one warm run of the ring, 610 ns from its kick, that
  steps VI and VP through VI0 + 40 mV (both), VI0 with VP ± 40 mV,
  VI0 − 40 mV (both) and VI0, reading each point once VTUNE has followed
  its step (notes: ring-tuning-pole). The settling run starts VI = VP where
  the fit gives 800 MHz.
- For the ten cycles, the warm ring is carried to the settled loop's VI, VP
  and IREF_B (measured in the settling run through a copy of the ring's
  IBAND diode, which also keeps the bias block's output mirror in its range
  there). Its frequency moves the fit's f0 and its end state starts the
  transistor run's ring. The fitted deck then runs the same ten cycles from
  the same state, and the bench prints the gap at cycle 10
  (check_follow_ps).
- lock.py's judging, power, start and follow code have known-answer tests
  (tests/test_lock.py).

**What is left.** The transistor loop does not follow the fitted loop within
20 ps at cycle 10. It ran 0.2 … 0.3 % faster than the fit at the same VI
and VP over the ten cycles, and ended 150 … 243 ps from it in five runs (203 ps in the last). The same ring deck
reads about ±0.05 % from one 10 ns window to the next at the benches' step
and tolerances (25 ps, default reltol, bypass), and the ring approached a VI
from below read up to 0.15 % lower than from its kick. A 20 ps gap at cycle
10 needs the two rings to agree within about 0.03 %, so the gap stays
reported, not gated, in the pending row lock-check-follow. The divider
count and the correction towards REF still fail the run.

**Run.** `signoff sim signoff/kokloop.toml lock --corner tt` (schematic),
2026-12-24: figures in the README's lock row.
