# pump bench: the offset search stalled on the runs' numerical noise

**Symptom.** `signoff sim signoff/kokloop.toml pump --corner tt` (schematic), two
attempts. First: the secant slope from the last two offsets (1…5 ps apart)
came out at 24…41 µA at points where the pump carries about 33 µA, and at
the lock point (VI 0.8963 V) negative: "the net charge does not rise with
REF's lead (slope −6.63e-06 A)". Second, with the slope of the first run's
−40 / +40 ps pair: at the lock point −10.44 ps gave −0.0448 fC a cycle and
−9.12 ps gave −0.0608 fC; the next step landed on −9.12 ps again and the
search ran out of runs ("did not converge in 4 runs").

**Cause.** Each run has its own time steps (the DIV offset moves the
breakpoints), and a cycle's net charge is the difference of two pulses of
about 17 fC each. An error of about 0.1 % on them, 0.02…0.06 fC, is 0.5…2 ps
of pump current, run to run; within one run the cycles agree to 0.003 fC.
Two offsets 1 ps apart therefore cannot give a slope, and a 1 ps tolerance
asked for more than one run resolves.

**Fix.** The slope is the first run's (offsets 80 ps apart); a later pair is
used only when its offsets lie at least 3 ps apart and its slope is within
0.5…2 times the first; the search stops when |Q|/I at the offset just
measured is under 2.5 ps. The figure's resolution is thus about ±2 ps,
against a 150 ps limit.

**Run.** The two failing runs above, their command logs in the run folder
(pump_lock_run1…4 lines); the bench after the fix: the report of the pump
bench at tt.

**Later.** The search has been replaced by one run a point, with DIV 100 ps
behind and then ahead of REF and the root of the line through the two charges
(notes: pump-bench-cost).
