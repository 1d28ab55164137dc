# Lock bench: the ten-cycle run drifted 40 ps a cycle from the settled state

**Symptom.** The ten-cycle transistor run, started from the settling run's
state with REF 200 ps ahead, went 197, 57, −23, −95 ... −363 ps at tt: DIV
ran early by 30 to 80 ps more each cycle, although the settling run's fitted
oscillator had settled at 800 MHz at that VI and VP.

**Cause.** The ring runs that fit the oscillator used a 20 ps step and the
default solver, the whole-loop runs a 25 ps step with KLU and device bypass.
Band 34 at VI 0.8976 V, VP 0.8986 V ran at 799.97 MHz in the first form,
798.99 MHz at 25 ps alone, 802.31 MHz at 25 ps with KLU and bypass, and
800.95 MHz at 5 ps. The fit was 0.3 % slow for the deck it stood for.

**Fix.** The ring runs take the loop runs' largest step (25 ps) and solver
options, so that their numerical frequency error is alike. The ten-cycle run
then went 197, 122, 97 ... 7, −6, −18 ps: a correction towards REF with
VI rising 0.37 mV.

**Run.** Ring runs of `benches/loopbench.py` by hand at tt in a scratch
folder with the four settings, then `signoff sim signoff/kokloop.toml lock
--corner tt`.
