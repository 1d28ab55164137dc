# Lock bench: the settling run's errors jumped from cycle to cycle

**Symptom.** The first settling run at tt (fitted oscillator and divider;
bias, detector, pumps and filter on transistors; largest step 400 ps) came
within 100 ps by cycle 10 and then jumped by 30 to 50 ps from one reference
cycle to the next (−104, −154, −149, −98, −113 ps ...) for some 35 cycles
before it held. The settled window started at cycle 47.

**Cause.** Between edges nothing switches, so the step grows to 400 ps, and
at ngspice's default `trtol` the step control let a long step cross the
detector's reset and the pumps' pulses. Each cycle's charge then depended on
where the steps fell.

**Fix.** The settling run takes `trtol=1`. The error then falls smoothly from
1000 ps, crosses zero at cycle 13, undershoots to −130 ps at cycle 28 and
holds within 100 ps from cycle 43, settling near −40 ps, the pumps' static
phase error. The behavioural oscillator integrates only its phase's deviation
from an 800 MHz ramp and loads its divided clock with 1 pF, for the same
reason.

**Run.** `signoff sim signoff/kokloop.toml lock --corner tt` before and after
the fix (`lock_trace.csv` in each run folder).
