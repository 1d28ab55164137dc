# phbuf: the buffers' timing spread is over its share of the spacing

**Symptom.** The phases bench passed its ten seeds (3.01 … 5.72 ps against
8 ps), but other mismatch draws of the same circuit at tt, 800 MHz, have been
reported with a worst gap above 8 ps. Over 30 draws the bench read a worst
gap of 2.10 … 5.68 ps, mean + 3σ 6.40 ps, while a parked bias block sat
ahead of the ring in its deck. The kit draws mismatch in the deck's order,
so that block only chose other dies: with nothing ahead of the ring the same
seeds read 1.24 … 9.73 ps, mean + 3σ 9.74 ps, and seed 1 fails the locked
row (9.73 ps, P1 → P2 166.1 ps against 156.3 ps). With IBAND fixed at 9.51 µA and band 38 for every draw, the same 30 seeds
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

The two parts are not independent (2.08 and 1.37 ps add to more than
2.29 ps), so "lanes less ring" is not the buffers' own part. Mismatch on the
buffers alone gives 1.82 ps and on the ring alone 1.59 ps (second scratch
bench, below; the first bench's 1.28 ps for the ring is lower, with other
taps, step and window). The architecture gives the buffers 4 ps at 3σ and
the ring 4 ps: the buffers take 5.5 ps, the ring 4.8 ps. Stage 1 alone gives each buffer's delay a σ of 1.07 ps. Its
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
strength (n 1.2 / p 2.4, L 0.6) gave 0.80 % duty and 796 µW with the lane at
tt, and spread more: σ 2.57 ps a gap, worst gap mean + 3σ 8.91 ps over the
30 draws.

**Which inverter.** Mismatch on one stage-1 inverter at a time, the ring
and the rest of the buffers matched (10 draws): the INP inverter alone gives
σ 1.56 ps a gap at the lanes, the INN inverter alone 0.34 ps, against 0.28 ps
for the systematic part (no mismatch at all). The
weak couplers leave OUT following its INP inverter, so the INN inverter's
area does nothing for OUT's timing. Mismatch on every buffer device alone gives
1.82 ps at the lanes, on the ring alone 1.59 ps (1.52 ps at the ring's own
crossings).

**Second attempt (not on main).** Move stage 1's area to the INP inverter,
keeping the load on each ring node: INP inverter n 4.5 / p 9 and INN
inverter n 1.5 / p 3 (A1), or n 5.5 / p 11 and n 0.5 / p 1 (A3), with
wider later stages. Every variant needs the same VI within 7 mV in every
draw, so the ring's speed is unchanged. Seeds 1 … 15 of the second scratch
bench (below):

| change | σ of a gap at the lanes | worst gap mean + 3σ | duty tt / ss / ff | buffer + lane, tt |
|---|---|---|---|---|
| none | 2.28 ps | 6.83 ps | 0.15 / 0.12 / 0.45 % | 0.63 mW |
| A1 | 2.07 ps | 6.72 ps | 0.22 / 0.20 / 0.08 % | 0.63 mW |
| A1, stage 2 (C) n 3 / p 6, stage 3 n 4.5 / p 9 | 2.11 ps | 7.09 ps | | |
| A3, the same stages 2 and 3 | 2.13 ps | 7.37 ps | 0.06 / 0.02 / 0.78 % | 0.68 mW |

By groups (10 draws, the other devices matched) the buffer's own part falls
as intended: every buffer device together from 1.82 ps to 1.52 ps (A1), the
INP inverter from 1.56 ps to 1.17 ps (A1) and 1.14 ps (A3),
the later stages from about 1.0 ps to 0.64 ps with stage 2 (C) n 3 / p 6,
stage 3 n 5 / p 10 and stage 4 n 8 / p 16 (0.72 mW, duty 1.22 % at ff), or
0.52 ps at twice the width (0.79 mW at tt, 0.86 mW at ff). But a
wider stage 2 slows A and gives the INP inverter's part back (1.29 ps), and
the ring's part grows as the buffer leans on one node: mismatch on the ring
alone gives 1.59, 1.72 and 1.98 ps at the lanes with stage 1 as it is, A1 and
A3. The worst gap barely moves, so the attempt is not kept.

**The ring's part.** Mismatch on one group of ring devices at a time, the
buffers and the rest of the ring matched (10 draws, 0.28 ps systematic): the
stage input pairs (n 4 / p 8, L 0.15) give 1.29 ps a gap at the lanes, the
cross-coupled latches 0.73 ps, the stage headers and footers (current
mismatch between stages) 0.70 ps, the capacitor bank and its switches
0.28 ps (the systematic part alone), 1.59 ps together.

**Why L 0.15 costs so much.** The kit's mismatch model scales an nfet_01v8's
threshold spread by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999)
(L, W in µm) on top of 3.36 mV·µm / √(W L), so at L 0.15, W 3 its σ is
8.4 mV, 1.67 times the area law, against 6.2 mV for the p 6 beside it (no
such factor for pfet_01v8). An nfet at L 0.3 carries 1.34 instead. The
inverters that set the timing (stage 1 of the buffers, the ring's input
pairs) are all at L 0.15.

**Third attempt (on main): the ring and the buffers scaled up together.**
Every ring stage device twice as wide (inverters n 8 / p 16, latch n 4.8 /
p 9.6, header W 240, footer W 60, all L as before), CA and CB twice the
capacitance (42 and 88 fF) with twice the switch width, so that each ring
node's load and drive grow alike; the band legs, their tuning twins and
switches, the VBP and VBN diodes and the VTUNE copy doubled as parallel
units, so the stages draw 1.875 times the first cut's current and VBP and
VTUNE keep their time constants. In the buffers, stage 1 n 6 / p 12 and its
couplers twice as wide, stage 2 n 3 / p 6, stages 3 and 4 as before.

| variant (30 seeds of the phases bench, tt) | worst gap mean + 3σ | seeds 1 … 10, worst | band at tt | buffer + lane, tt |
|---|---|---|---|---|
| first cut | 9.74 ps | 9.73 ps | 38 | 0.63 mW |
| stages and headers twice as wide, buffers all twice (stage 4 1.5 times) | 6.58 ps | 6.41 ps | 35 | 0.92 mW |
| headers 1.875 times, buffers as kept | 6.92 ps | 6.79 ps | 38 | 0.73 mW |
| as kept (legs doubled as well) | 6.93 ps | 6.78 ps | 38 | 0.73 mW |

Every draw scales by about the same factor (0.74 of its first-cut figure on
average), as area alone predicts. The stage headers alone at 1.875 times
(legs as before) load VBP twice as heavily on the same diode, and VBP took
about twice as long to settle after a VI step; doubling the legs and the
VBP diode as well keeps VBP's time constant (the diode's gm doubles with
its load). The vco rows hold at all six points (least overlap 54 %, f_low
319 MHz at ff −40 °C, f_high 1009 MHz at ss 125 °C), the code step that
falls is one (31 → 32 at ff 125 °C, −0.6 %) against three, and the drift at
ss falls from +8.1 to +6.0 %. The ring draws 4.08 mW at tt 25 °C against
its 4.5 mW (4.68 mW at ff 125 °C), the buffers 0.73 mW each with their lane.

**The ring's slow wander.** At fixed VI the ring's frequency wanders by
±0.35 % over a microsecond (800.1 … 805.5 MHz, band 38, tt), against ±0.2 %
for the first cut, with the references (IBAND, VINC) and the ring nodes'
average levels moving with it. The lock bench's ten-cycle run started from
the fitted loop's settled VI, where the carried warm ring ran 0.13 % fast,
and the transistor loop, 0.3 % fast, crossed zero error by the fourth
cycle: "no correction towards REF" (197 → −366 ps, VI −0.06 mV). The bench
now starts both ten-cycle runs at the VI and VP where the carried ring runs
at 800 MHz, as the specification's "started in lock" asks.

**Runs.** `signoff sim signoff/kokloop.toml phases --corner tt --samples 30
-j 7` (schematic) for the bench's figures; the third attempt's vco figures
from `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 6`, its lock from `signoff sim signoff/kokloop.toml lock
--corner tt`, and the wander from scratch runs of the lock bench's warm
ring deck extended to 1.1 µs (2026-12-25). Duty and power of the variants
from `signoff sim benches/blocks.toml phbuf_tb --corner tt,ss,ff` on scratch
copies of spice/phbuf.sp. The split and the first attempt come
from a scratch command bench (not kept) that runs the ring, eight buffers,
lane loads and divtap taps as the phases bench does, with IBAND a source of
9.51 µA, VI = VP plain sources set within 0.25 % of 800 MHz, a 5 ps step,
and nine cycles after 14 ns; a group's mismatch was removed by giving its
devices the kit's `mult` of 1e8, which scales only their mismatch.
The inverter split and the second attempt come from a second scratch bench
(not kept): the phases deck with band 38 and IBAND a source of 9.51 µA, its
own VI search and measured run (10 ps step, four cycles after 12 ns), the
phases bench's tap stand-ins, each phase timed at the ring's crossing and at
the lane's far end; `mult` of 1e8 again removed a group's mismatch (the lane
loads and taps kept theirs).
The ring's split used the same bench with every buffer device matched.
