# PFD: reset width depended on which side came last

**Symptom.** First cut of `pfd` (pfd_tb, tt, schematic): the UP − DN mean width
did not follow the DIV offset within 10 ps: +1000 ps gave 1013.8 ps, −1000 ps gave
−1003.8 ps, ±50 ps gave +51.9 / −55.5 ps (lin_err_ps = 13.8). The lagging side's
pulse (the reset pulse alone) was 413…427 ps when DN lagged and 409…404 ps when UP
lagged, moving with the offset.

**Cause.** The reset was one NAND4 of G1, G2 (REF side) and G5, G6 (DIV side).
In the four-high n stack the REF side's gates sat at the top and the DIV side's at
the bottom, so the stack's internal nodes were charged differently depending on
which side arrived last and how long before, and the reset delay, hence each
pulse's width, changed with the sign and size of the offset. That is a
static-phase error and a gain error of the detector, not only a bench artefact.

**Fix.** The reset is now built symmetrically: one NAND2 per side (G1·G2, G5·G6,
twins) into a NOR2, then the inverter chain. Same run, after the fix: ±50 →
+52.1 / −52.5 ps, ±200 → +202.8 / −204.0 ps, ±1000 → +1002.9 / −1004.2 ps,
lin_err_ps = 4.2 (pfd_tb, tt, schematic).

**Also met on the way (bench, not circuit).** With a random DC start the
frozen-phase bench once kept a cycle slip for good (DN high ~19 ns a cycle at
+1000 ps): with equal frequencies a tri-state detector keeps the state it starts
in. The bench now starts the core idle with `.ic` on its latch nodes and measures
edges after 40 ns; a loop would slip out of such a state by itself.
