# PFD: UP − DN width runs about 10 ps ahead of the offset at ss (open)

**Symptom.** pfd_tb, ss (1.71 V, 125 °C), schematic, after the symmetric reset
(design note "PFD reset asymmetry"): the mean UP − DN width is +56.4 / +210.4 /
+1010.8 ps for offsets of 50 / 200 / 1000 ps, the same with the sign reversed for
DIV leading. lin_err_ps = 10.8 against 10. At tt and ff the same bench gives
2…4 ps. At half swing the excess is 1.6…1.8 ps smaller than in the mean width, so
most of it is in the edge timing, not the pulse shape.

**Cause (not yet shown).** The excess is symmetric (no static offset: the REF and
DIV results mirror to 0.1 ps), grows from 6 ps at 50 ps offset to 10 ps at 200 ps
and then stays, and was larger (23 ps at ff) when the reset pulse was cut to
226 ps. It points at the lagging side: its pulse starts one reset-width before
the reset ends, while its own output stage and the PERR taps on its U/D node are
still settling from that edge, so its pulse comes out shorter than the leading
side's by a fixed amount once the two edges are far enough apart. Not yet
isolated by a run.

**Fix (to try).** Give the lagging pulse more settled timing: lighten the U/D
nodes (move the PERR sampler clocks to the splitter's inverter output, buffer the
delay-line input). Re-run pfd_tb at ss and with mismatch samples; gain_ok stands
unmet until then. Mismatch makes it worse: tt sample 1 gave lin_err_ps = 21.8
(sample 2: 6.6, sample 3: 6.3), i.e. a static offset of the order of 10…20 ps from
device mismatch, which belongs to the 40 ps path-skew share and must be budgeted.
