# pump bench: under mismatch the bias started from another sample's state

**Symptom.** `signoff sim signoff/kokloop.toml pump --corner tt` (schematic), which
also ran the ten mismatch samples: every sample failed at its first VI point
(0.45 V) with "measured cycles at one offset disagree by 15…20 ps". In
sample 1 the integral pump's net charge at dt = −40 ps went −1.18, −0.87,
−0.61 fC over three cycles (nominal: −1.6222, −1.6228, −1.6232 fC), and the
bias and pump supply currents drifted by 1…3 % over the run.

**Cause.** Each pump transient starts its bias block from the node voltages
of a separate bias-only settling run (.ic), to skip its 1.5 µs settling. The
bench assumed that with the same seed the bias devices take the same
mismatch draws in both decks when the bias is instantiated first in each.
They do not: an operating point of both decks with sample 1's header gave
the bias's VR node 0.9101 V in the bias-only deck and 0.9031 V in the pump
deck, and 0.9099 / 0.9277 V (Y node) with the bias instantiated last. The
draws depend on the whole netlist, so the pump deck's bias started from
another sample's settled state and settled again through the run.

**Fix.** When the header turns mismatch on, the bias-only run's state is
only a start: the pump deck itself (same netlist as the measuring runs, so
the same draws) runs lock-like for 16 cycles at the first VI point, its bias
node voltages at a cycle start become the .ic, and it repeats (at most three
runs) until no bias node moves more than 2 mV over four cycles. Without
mismatch the bias-only state is the pump deck's state and this step is
skipped.

**Run.** Operating points by hand on sample 1's decks (tt, schematic) under
/tmp. After the fix, the bench by hand (`python3 benches/pump.py` with the
SIGNOFF_* variables set, the tt header with MC_MM_SWITCH=1 and seed 1,
schematic): the first settling run in the pump deck left a bias node moving
2.85 mV over four cycles, the second 0.24 mV; then static_phase_error_ps
11.39, spur_dbc −47.62, the measured cycles at each offset within 0.01 fC of
each other. Not yet run through `signoff sim --samples`.

**Later.** The re-settling runs gave way to one 28-cycle run of the pump deck
with the pfd idle. The two decks differ only in the kit resistors' body
mismatch, which ngspice draws after every other parameter of the netlist
(notes: pump-bench-cost).
