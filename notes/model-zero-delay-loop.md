# Model: the filter and a pump traded a last bit for ever

**Symptom.** With a parameter file measured from the transistor blocks at ss
(by a first model bench, not in the project yet), the logic around the model
at N = 10 stalled: vvp used a full core for
over six minutes with simulated time held at 21.7306 us, just after a
reference edge whose UP pulse followed the loop's closing.

**Cause.** Each filter update gave VP as the trajectory's value at the update
time, computed as VI + w_inf + (w0 - w_inf) exp(0). That can differ from the
state it was made from in the last bit. The proportional pump's current
follows VP through its compliance table, so a new VP gave a new current, a
new update, and the previous VP again, all within one time step.

**Fix.** At the trajectory's own time the filter returns its stored state
exactly, so an update that changes nothing gives the pumps the same VP and
the exchange ends.

**Run.** With the fix, that run finished in 4 s of Icarus. The parameter
file was not kept, so the stall cannot be shown again until the model bench
writes measured files (signoff/pending, `model`); the fix is the early return
at `t == tr_t` in `vi_at` and `vp_at` of `model/lf_model.sv`.
