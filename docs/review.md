# kokloop — review table

One line for each finding of the plan's design review (the document "kokloop —
design review of the plan", findings R1…R9), and one for each case of the second
review of the plan (C1…C4): the test or run that answers it, its status, and the
run that shows it. Figures come from the schematic (no block is drawn yet) unless
a line says model. "Not built yet" means the part that carries the test does not
exist; such parts stand in the pending list (signoff/pending) under their own key.

## Design review of the plan

| finding | test or run | status | run that shows it |
|---|---|---|---|
| R1 — Kvco count too coarse | divider: gated ripple counter on the TSPC ÷2 of CK, 14 bits, CALEN retimed inside (`spice/div.sp`); the logic-bench case sweeping the model's gain 6:1 at N = 8, 12, 16 | counter built; the logic, its bench case and the model's `gain_spread` not built yet | `div_tb` `cal_ok` (design bench, schematic) |
| R2 — bandwidth ignores the ripple pole and the PFD's sampling | loop.py over gain × Rp·Cp × delay in the model bench; agreement with the full H | not built yet (model). The behavioural bring-up loop carries Rp ∥ Cp and the sampled PFD | bring-up s0 |
| R3 — ring range at the corners | vco bench at every corner and both temperature ends on the first ring, before the band table was frozen | RESULT | RUN |
| R4 — a band that misses the target | bands overlap ≥ 50 % at tt (vco bench); logic-bench cases (shifted table, target above the top band) | overlap: RESULT; logic cases not built yet | RUN |
| R5 — damping on two biases | VP0 a transistor buffer of VI (`spice/lf.sp`); Kp/K a width ratio in the ring; vco bench's `kp_ratio` | RESULT; the model's ζ from Kp and Ki at the VI ends not built yet | RUN |
| R6 — divider tap loads stage 1 unevenly | no ninth buffer; every buffer has an OUTD tap, P0's into the divider, the others into `divtap`, an equal dummy; the phases bench on the full top without mismatch, all eight spacings | RESULT | RUN |
| R7 — lock declared from a count | PERR from the PFD (`spice/pfd.sp`); logic-bench cases (exact frequency with 1 ns error; randomised synchroniser) | PERR built (RESULT); the logic not built yet | RUN |
| R8 — PFD, pumps and bias power line | the lock bench prints each block's supply power beside `power_mw` | RESULT | RUN |
| R9 — CI time | every CI run logs each bench run's wall time and the core count (`make check`); the README states the last full run's total | RESULT | RUN |

## Second review of the plan

| case | test or run | status | run that shows it |
|---|---|---|---|
| C1 — a band chosen at one temperature need not hold lock at the other end | RESULT | RESULT | RUN |
| C2 — writing N after start-up keeps the old band and trim | the rule "an accepted change of N clears lock and the re-search count and restarts at band search" in the logic's description; a logic-bench case | not built yet (the logic); pending key `rtl` | — |
| C3 — PERR window below the allowed static phase error | PERR window measured at every corner with mismatch in the PFD's design bench; held above 150 ps | RESULT | RUN |
| C4 — the half-cycle delay in G(s) overstates bandwidth | loop.py to use H = G/(1+G*), G* the sampled sum, and the loop-gain target raised for margin at the low end | not built yet (loop.py); the rule stands in the model's pending key | — |
