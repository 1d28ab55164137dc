# CI: the band reference took today's benches over their allowance

**Symptom.** The clean-clone CI run of bccca6f (2026-12-23, 8 cores) took
44 min and 157.2 core-minutes of bench runs: lock 15.6, pump 54.3, vco 38.2,
phases 47.7, logic with its fault 1.4, against 110 for vco, pump, phases and
lock. The run before the ring took its band reference (cb95645) used 107.8
(phases 12.5, vco 23.8).

**Cause.** Every ring bench now needs IREF_B. The phases bench reads it from
a 3.4 µs run of the bias block inside its own deck, so each of its eleven
runs (tt and ten seeds) simulates the settling with the ring, eight buffers,
taps and lane loads in the matrix: 3.6 min a run. The vco bench adds two
bias runs of about 30 s each, and its ring carries three references, the
plate resistors and their nodes, so a table of 128 points takes about 3 min
where it took about 2.

**Fix (not yet made).** Take IREF_B in the phases bench from a run of the
bias block alone, as the vco bench does, with the seed's mismatch on; the
vco bench can share one bias run per temperature between its table and hold
runs (it does already) and take the ring's tuning gains from fewer points.
Stands in pending under `ci-time`.

**Run.** The clean-clone CI log's bench-time table
(`make check`), build/clean-ci.log of that run.
