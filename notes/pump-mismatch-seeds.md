# Pump bench: 4 of 10 mismatch seeds give no static phase error

**Symptom.** In the CI run of 2026-12-21 (commit 9c187b2, schematic), the pump
bench's mismatch row `static_phase_error_mismatch` got no value on seeds 3, 5,
8 and 9: the bench stopped with "the measured cycles at offset … disagree by"
2.11, 2.04, 2.24 and 3.69 ps (at VI = 0.45 V for three seeds, 0.85 V for one).
The six seeds that ran gave 11.4 … 82.9 ps against the 150 ps limit, and the
nominal runs 14.2 / 28.8 / 24.9 ps at tt / ss / ff.

**Cause.** Not found yet. The bench measures three cycles at each offset and
refuses a point whose cycles differ by more than 2 ps of equivalent charge; under
mismatch the integral pump's net charge still drifts from cycle to cycle at the
low end of VI, where the sink's cascode has least headroom and the replica
amplifier's offset is largest (notes: cp-pmos-headroom, pump-mismatch-draws).
Whether the drift is the bench's settling (the bias re-settles per sample) or
the pump's own slow node is not yet separated.

**Fix.** None yet: the row stands in the pending list with these figures. Next:
run one failing seed with more cycles per offset and the dump node and bias
lines saved, to tell settling from a real slow drift.

**Run.** `signoff run signoff/kokloop.toml` (CI run), bench pump, samples 1…10
at tt; `build/signoff/kokloop/spec/pump/tt_sample_N/command.log`.

**Later.** The drift was the bias settling again in the pump deck. With one
longer settling run every seed gives a figure, and seeds 5 and 9 miss the 150
ps limit (notes: pump-bench-cost).
