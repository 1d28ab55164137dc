# ring: the bottom of VI was dead at ff −40 C

**Symptom.** Band 31 at ff −40 °C, VI = VP from 0.45 to 1.25 V in 0.1 V
steps, gained 9 MHz/V over its first step and 508 MHz/V at its steepest:
the loop would lock on a nearly open gain at the bottom of VI, and TRIM spans
only 8:1.

**Cause.** The tuning pair steered its whole tail within about ±0.3 V of
VC, inside VI's ±0.4 V, so each band's curve was flat at both ends by
design. With its degeneration (68 kΩ against a 2.8 µA half tail) the steer
ran out at the ends, and at ff −40 °C, where the native pair's Vgs is
largest, the bottom step fell to zero.

**Fix (on the ring under design, first attempt; not on main).** RT doubled to 136 kΩ, so that the steer stays linear over the whole
of VI's range. The same band's gains became 255, 311, 309, 296, 281, 264,
247, 224 MHz/V (ratio of the end steps to the peak 0.82 and 0.72). A tail of
twice the current (two units a side, VTUNE diode of six) gave 0.85 and
0.74, at twice the pair's current; RT alone was kept. A band's VI span fell
from 1.40:1 to 1.34:1 there, and the VTUNE twins were made 1.5 times as
strong to win it back (notes: ring-speed-for-drawing). Before the stage was
widened, band 38 at tt 125 °C gave a least end ratio of 0.69 and band 46 at
ss 125 °C 0.58.

**Run.** Scratch copies of spice/ring.sp, one band with the top-level loads
and IBAND at IREF_B of the corner, the settled frequency over the second
half of 40 ns, VI = VP stepped; schematic. The vco bench prints the least
ratio over its bands at every corner (`gain_end_ratio_min`).
