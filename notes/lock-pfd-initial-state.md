# Lock bench: the phase detector started with DN active and paired the wrong edges

**Symptom.** First whole-transistor lock run at tt (schematic), 300 ns: the
phase error at the detector's inputs grew from +1.2 ns to +10 ns within
150 ns, wrapped to −9.7 ns and only then started to fall; VP sat near 0.1 V.
A diagnostic run saving UP, DN and the proportional pump's nodes showed DN
high for 19 ns of every 20, from t = 0 on.

**Cause.** The tri-state detector's two latches are bistable, and the
transient's operating point left the DIV side active (D low). From then on the
detector paired every divider edge with the next reference edge: a divider
edge 1 ns late read as one 19 ns early, and the pumps sank current for most of
the cycle. The block has no reset port (the plan's port list has none), so
nothing in the loop clears that state before the pumps act.

**Fix.** The lock bench starts the detector idle and armed, as after its reset
pulse (`.ic` on U, D, G1…G7 of `xpfd`), the state the detector's own design
bench already starts from. A reset input for the detector, held by the
sequencer until the loop closes, is the design fix: it stands in the logic's
description (pending key `rtl`).

**Run.** `signoff sim signoff/kokloop.toml lock --corner tt`, at the time on a
copy of the lock bench cut to 300 ns, then `diag.sp` in its run folder with UP,
DN and `xcpp` nodes saved.
