# Models: a unit suffix read as a number, and levels that start at time 0

**Symptom.** The model tests found three faults: a parameter written `18k`
was read as 18 ohm without complaint; the divider model never released when
its N and RSTB were fixed from time 0 (it had never taken N); the bias model
never gave current when PD was low from time 0, so a loop started in lock
drifted 0.9 ps a cycle without a correction.

**Cause.** `$sscanf` with `%g` takes the leading digits of `18k` and reports
one match. The divider and the bias acted on changes of their inputs, and a
level set at time 0 is no change.

**Fix.** Every value must consist of digits, sign, point and exponent only.
The divider takes N at release if it has never taken one; the bias schedules
its settling at time 0 when PD starts low.

**Run.** Write `lf_rp 18k` into a parameter file that the logic bench wrote
(`params_nominal.txt` in its run folder, after `signoff sim
signoff/kokloop.toml logic --corner tt`) and rerun a case with the command
line at the top of its log: the run stops with "parameter lf_rp has a value
that is not a number". The test harness that found the other two faults is
not in the project; the logic bench starts every case from reset.
