# phbuf: the buffers' timing spread is over its share of the spacing

**Symptom.** The phases bench passed its ten seeds (3.01 … 5.72 ps against
8 ps), but other mismatch draws of the same circuit at tt, 800 MHz, have been
reported with a worst gap above 8 ps. Over 30 draws the bench reads a worst
gap of 2.10 … 5.68 ps, mean + 3σ 6.40 ps (row phase_spacing_3sigma, met).
With IBAND fixed at 9.51 µA and band 38 for every draw, the same 30 seeds
read mean + 3σ 7.97 ps, at most 6.54 ps, and one gap's error has σ 2.29 ps.

**Cause.** The buffers carry most of the spread. The scratch bench below
times each phase twice in the same run, at the ring's own crossing (SkP
against SkN) and at the lane's far end, so that a gap's error splits into
the ring's part and the buffer's part. Over the 30 draws:

| part | σ of one gap's error |
|---|---|
| at the lanes (all) | 2.29 ps |
| ring crossings | 1.37 ps |
| buffer and lane (lanes less ring) | 2.08 ps |

Mismatch on one group of devices at a time (10 draws each, the others
matched; 0.18 ps is the systematic part):

| devices with mismatch | σ of one gap's error at the lanes |
|---|---|
| ring | 1.28 ps |
| buffer stage 1 (n 3 / p 6) | 1.51 ps |
| buffer stage 2 | 0.62 ps |
| buffer stage 3 | 0.57 ps |
| buffer stage 4 | 0.46 ps |
| both coupler pairs | 0.19 ps |
| lane loads | 0.14 ps |

The architecture gives the buffers 4 ps at 3σ and the ring 4 ps. The
buffers take 6.2 ps, the ring 4.1 ps. Stage 1 alone gives each buffer's delay a σ of 1.07 ps. Its
inverters' thresholds (σ 5.2 mV by the kit's mismatch model) over the ring's edges (6.5 mV/ps rising,
8.9 mV/ps falling) would give 0.49 ps if the buffer switched at the average
of its two inverters, and 0.8 ps if it followed the INP inverter alone. The
weak couplers leave each buffer following its INP inverter, and the drive
mismatch during that inverter's slow output edge adds the rest.

**First attempt (not on main).** Scratch copies of spice/phbuf.sp, the
band nearest 800 MHz at VI = 0.85 V held fixed, 30 draws unless noted:

| change | ring at band 47, VI 0.85 V (mean of the draws) | σ of a gap at the lanes | buffer part | worst gap mean + 3σ |
|---|---|---|---|---|
| none | 924 MHz (no mismatch) | 2.29 ps | 2.08 ps | 7.97 ps |
| stage 1 at L 0.3, couplers L 0.6 | 786 MHz | 2.07 ps | 1.88 ps | 6.79 ps |
| the same, stages 2 and 3 twice as wide | 791 MHz | 1.97 ps | 1.81 ps | 6.91 ps |
| stage 1 n 4.5 / p 9, stages 2 and 3 twice as wide (17 draws) | 781 MHz | 1.76 ps | 1.51 ps | 5.83 ps |

Every change that enlarges stage 1 loads the ring and runs it 14 … 15 %
slower. Scaled alike, f_high at ss 125 °C would fall from 980 MHz to about
840 MHz (an estimate, not run). Stage headers and footers 1.16 times as wide
won back only half at tt (855 MHz without mismatch), since the top bands
compress.

A self-biased complementary differential pair as stage 1 (pairs n 3 / p 6,
tails from the pair's own drain) read 7.3 fF per input and ran the ring 10 %
faster, but its buffer part was worse, 3.05 ps (6 draws). Sized to 11.1 fF
(pairs n 4.5 / p 9, tails n 9 / p 48) its duty error was 0.06, 0.84 and
0.22 % at tt, ss and ff, and 25.9 % at ss −40 °C, where the four-high stack
runs out of headroom. Couplers three times the area and 1.4 times the
strength (L 0.6) gave 0.80 % duty and 796 µW with the lane at tt; their
mismatch was not run.

**Next.** Make the buffer switch at the crossing rather than on one node,
without more load on the ring: the two stage-1 inverters averaged (for
example, a stage 2 driven by both), or one stage 1 of twice the area shared
by the two buffers on each pair of ring nodes (buffer k and k + 4 use the
same two inverters).

**Runs.** `signoff sim signoff/kokloop.toml phases --corner tt --samples 30
-j 7` (schematic) for the bench's figures. The split and the attempt come
from a scratch command bench (not kept) that runs the ring, eight buffers,
lane loads and divtap taps as the phases bench does, with IBAND a source of
9.51 µA, VI = VP plain sources set within 0.25 % of 800 MHz, a 5 ps step,
and nine cycles after 14 ns; a group's mismatch was removed by giving its
devices the kit's `mult` of 1e8, which scales only their mismatch.
