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
  transistor run's ring. Both ten-cycle runs start with VI and VP moved
  together by the carried ring's offset from 800 MHz over the fit's gain,
  so that they start in lock. The fitted deck runs the same ten cycles from
  the same start, and the bench prints the gap at cycle 10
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

**Start in lock (2026-12-25).** With the ring's stages twice as wide (notes:
phbuf-spacing-tail) the carried warm ring ran 0.13 % above 800 MHz at the
settled VI, and the transistor loop, started there with REF 200 ps ahead,
crossed zero error by the fourth cycle and moved VI down: errors 197 → −366 ps,
VI −0.06 mV, "no correction towards REF". The loop was not in lock at the
start, which the two-run form asks for. Both ten-cycle runs now start 2.6 mV
lower in VI and VP, where the carried ring runs at 800 MHz: the fitted deck
went 203 → 18 ps, the transistor loop 197 → −311 ps with VI +0.05 mV, and the
gap at cycle 10 is −328 ps. The ring's own frequency wanders by about
±0.35 % over a microsecond at fixed VI, which is the size of that gap.

**Run.** `signoff sim signoff/kokloop.toml lock --corner tt` (schematic),
2026-12-25: figures in the README's lock row.
