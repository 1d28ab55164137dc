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

**Fix.** RT doubled to 136 kΩ, so that the steer stays linear over the whole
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

## Second attempt (not on main)

The attempt's ring and the scratch scripts named below are kept outside the
repository; the tables are their record.

**Change.** The VTUNE diode is one unit instead of two, so that every twin
carries twice its current for the same steer and a band spans a wider ratio
over VI. RT and VC are as in the first attempt. A window that tracks the
pair's threshold (VC from a replica of the pair) was not tried.

**Gain at 800 MHz.** The band nearest 800 MHz at VI = 0.85 V, VI = VP
stepped by ±0.05 V, settled scratch runs, schematic:

| point | band | f at 0.85 V | K | TRIM = 51·300/K |
|---|---|---|---|---|
| ss 125 °C | 18 | 790.5 MHz | 248.5 MHz/V | 61.6 |
| ff −40 °C | 7 | 803.4 MHz | 500.2 MHz/V | 30.6 |
| tt 25 °C | 16 | 804.7 MHz | 485.4 MHz/V | 31.5 |
| tt −40 °C | 16 | 776.2 MHz | 533.1 MHz/V | 28.7 |
| tt 125 °C | 16 | 812.5 MHz | 436.3 MHz/V | 35.1 |
| ss −40 °C | 20 | 809.2 MHz | 303.3 MHz/V | 50.4 |
| ff 125 °C | 8 | 794.0 MHz | 296.0 MHz/V | 51.7 |

With the twins alone, band 31 at ss 125 °C, then the 800 MHz band, gained
113 MHz/V (the first attempt's vco bench gave 96 MHz/V), because the top of
level 1 runs compressed there. Most of the gain came from
the smaller CA, which moved the 800 MHz band at ss 125 °C down to band 18.

**End ratios.** The gain over VI's first and last 0.1 V step against the
band's steepest 0.1 V step (first / last), VI = VP from 0.45 to 1.25 V.
The 800 MHz band alone gives 1.00 / 0.50 at tt 25 °C, 1.00 / 0.55 at tt
−40 °C, 1.00 / 0.45 at tt 125 °C, 1.00 / 0.33 at ss −40 °C and 1.00 / 0.31
at ff 125 °C.

| band | ss 125 °C | ff −40 °C |
|---|---|---|
| 0 | 1.00 / 0.43 | 0.85 / 0.62 |
| 7 (800 MHz at ff) | not run | 0.87 / 0.37 |
| 15 | 1.00 / 0.35 | 0.96 / 0.27 |
| 16 | 1.00 / 0.41 | 0.87 / 0.57 |
| 18 (800 MHz at ss) | 1.00 / 0.37 | not run |
| 31 | 1.00 / 0.31 | 0.96 / 0.246 |
| 32 | 1.00 / 0.39 | 0.86 / 0.56 |
| 47 | 1.00 / 0.33 | not run |
| 48 | 1.00 / 0.30 | not run |
| 63 | 1.00 / 0.31 | 1.00 / 0.199 |

At ss 125 °C the pair's window sits low, so every band is steepest at the
bottom of VI and flattens towards the top. At ff −40 °C the bottom of VI is
no longer dead (first-step ratios 0.85 … 1.00), but the fast bands run
compressed at the top of VI. Band 63 there gains 908 MHz/V over the first
step and 181 MHz/V over the last (ratio 0.199), and band 31 285 against
1160 MHz/V (ratio 0.246), so the stronger twins cost the end ratio in the
fast bands at ff −40 °C. Twins weighted less in the top codes of each level,
or a window that tracks the pair, is the next step.
