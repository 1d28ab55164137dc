# ring: too slow at ss 125 C to survive drawing

**Symptom.** The top band reached 980 MHz at ss 125 °C on the schematic
(band 63, VI = VP = 1.25 V, vco bench). A drawn ring runs at 0.45 to 0.8 of
its schematic, so the drawn ring's own row (at least 800 MHz at ss) would
fail at every factor up to 0.8. The schematic needs 1.25 GHz there.

**Cause.** The stage current is the header's copy of the band legs, 4:1,
and in the upper bands the headers and footers set the edge: doubling only
the inverters and the latch gave 957 MHz (their own gate load grew), doubling
only the header and footer gave 1166 MHz, doubling all of them 1293 MHz
(scratch runs below, band 63, ss 125 °C, IREF_B 9.23 µA). But a stronger
stage lifts every band, and the bottom at ff −40 °C went from 334 to 548 MHz
against the 380 MHz margin. The range per level was too narrow to take the
whole table down again with larger capacitors: the code steps spanned about
1.5:1 and the bands' VI span shrank when the tuning pair was linearised
(notes: ring-tuning-window).

**Fix (first attempt, not on main).** Stage inverters, latch (still 0.6 of the inverter), header and
footer all twice as wide, the header and footer copying the legs 8:1. The
code steps come from a VINC unit three times as large (8.6 µA at tt: the
copy is 1.5:1 into a diode of two units), so B[3:0] spans about 1.6:1 at ss
and 1.8:1 at ff. Twins of the VINC legs scaled alike, the VTUNE diode of two
units (a twin carries 2.8 µA at full steer, 1.5 times before). CA 49 fF and
CB 120 fF with switches scaled to hold their R·C, level 3 adds 17 VINC units
so that band 48 lies above band 47. Band edges (scratch runs, settled
frequency over the second half of 40 ns, MHz at VI 0.45 and 1.25 V):

| band | ss 125 °C | ff −40 °C |
|---|---|---|
| 0 | 285 … 362 | 335 … 523 |
| 15 | 456 … 508 | 669 … 898 |
| 16 | 493 … 615 | 567 … 862 |
| 31 | 761 … 838 | 1083 … 1422 |
| 32 | 814 … 992 | 909 … 1330 |
| 47 | 1196 … 1297 | 1633 … 2084 |
| 48 | 1218 … 1312 | 1696 … 2127 |
| 63 | 1318 … 1382 | 2028 … 2308 |

The code span per level is larger at ff than at ss (1.8 against 1.6), and
no single capacitor step both keeps adjacent bands overlapping at ss and
rises at ff: the steps 15 → 16 and 31 → 32 fall at ff (code_monotonic,
pending), while the overlap holds at ss (29 % and 31 %). The divider counts
to 4.0 GHz at ff (div_tb, the top of its grid), above 1.2 times the 2.3 GHz
top band there.

The latched-state run leaves the state in 0.62, 0.79 and 0.48 ns at tt, ss
125 °C and ff −40 °C (band 63, VI 0.85 V).

**Run.** All on the attempt's ring, which is not on main. Scratch copies of spice/ring.sp in a configuration of their own,
one band with the top-level loads (eight phase buffers, lane loads, divider
taps), IBAND from a source at the bias block's IREF_B of the corner (9.23 µA
ss, 9.05 µA ff), schematic; today's form of that deck is
`signoff sim benches/blocks.toml ring_band_tb --corner ss --at band=63
--at vi=1.25 --at iband=9.23`. Latch: `signoff sim benches/blocks.toml
ring_latch_tb --corner tt,ss,ff`. Divider: `signoff sim benches/blocks.toml
div_tb --corner ff`. The whole table at every corner and temperature is the
vco bench's (README).

The attempt's devices, against spice/ring.sp on main (W, L in µm; m is the
kit device's multiplier):

| device | main | attempt |
|---|---|---|
| XPMP, XPMN / XNMP, XNMN | 8 / 4 | 16 / 8 |
| XPLP, XPLN / XNLP, XNLN | 4.8 / 2.4 | 9.6 / 4.8 |
| XPH (header) | 128 | 128, m = 2 |
| XNF (footer) | 32 | 64 |
| XPPC (VINC copy) | 8 | 12 |
| XNVD (VINC diode) | m = 4 | m = 2 |
| XLT0 … XLT3 (VINC twins) | m = 1, 2, 4, 8 | m = 3, 6, 12, 24 |
| XLFX / XLTX (level 3) | m = 25 / 25 | m = 17 / 51 |
| XNTD (VTUNE diode) | m = 3 | m = 2 |
| XRT | l = 9.2 (68 kΩ) | l = 18.4 (136 kΩ) |
| CA / CB (side) | 3.15 / 4.61 | 4.85 / 7.6 |
| CA switch / CB switches | 2 / 3 | 3.3 / 5 |

The VPL follower is the one on main.

**Status: first attempt, not on main.** The vco bench ran this ring at all
six points (`signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 4`, schematic, the bench as it reads the first period after
each kick):

| point | f_low | f_high | least overlap | steps down | K at 800 MHz | ring power |
|---|---|---|---|---|---|---|
| tt −40 °C | 301 MHz | 1822 MHz | 81.1 % | 2 | 311 MHz/V | 4.63 mW |
| tt 125 °C | 327 MHz | 1635 MHz | 77.6 % | 0 | 217 MHz/V | 4.94 mW |
| ss −40 °C | 266 MHz | 1440 MHz | 59.4 % | 0 | 123 MHz/V | 4.55 mW |
| ss 125 °C | 294 MHz | 1377 MHz | −26.3 % (31, 32) | 0 | 96 MHz/V | 4.84 mW |

(ff had not finished when this was recorded.) Three things keep it off
main. The bench reads band 32 at ss 125 °C at 859 MHz against 814 MHz
settled, because the larger floating plates (CB 120 fF on 150 kΩ) settle
over some 20 ns, so the overlap row would fail until the bench reads the ring
settled. The ring gain at 800 MHz fell to 96 … 123 MHz/V at ss, where the
trim rule TRIM = 51·300/K would ask for 125 … 159 against its ceiling of
127. The ring draws 4.6 … 4.9 mW at 800 MHz against its 4.5 mW line.
Next: VTUNE twins twice as strong (a wider VI span raises K and the
overlaps), the stage at about 1.8 times rather than 2, and the vco bench's
settled start.

## Second attempt (not on main)

The attempt's ring and the scratch scripts named below are kept outside the
repository; the tables are their record.

**What changed.** The stage stays at twice its width on main. A stage of
1.8 times cut the ring's power at a given frequency by only 3.5 % (5.74
against 5.95 µW/MHz in level 1 at tt 25 °C) and lowered band 63 at ss 125 °C
from 1420 to 1373 MHz, and it made level 0 slower at ss, so that band 16
started above the top of band 15 there. The power is taken from CA instead.
At tt 25 °C the band nearest 800 MHz lies in level 1, where CA sets about a
third of the ring's power (each femtofarad of CA costs about 0.042 µW/MHz
against 3.9 µW/MHz for the stage and its loads, from level 1 and level 2 runs).
CA is therefore 27 fF instead of 49 fF, CB 126 fF instead of 120 fF so that
level 0 stays where it was, and level 1 runs 6 IBAND units below level 0 so
that band 16 still starts under the top of band 15 at ss 125 °C. The VTUNE
diode is one unit instead of two (notes: ring-tuning-window).

| device | first attempt | second attempt |
|---|---|---|
| XNTD (VTUNE diode) | m = 2 | one unit |
| XLF4C (levels 0 and 2, IBAND) | m = 4 | m = 6 |
| XLF4P, XSW4P (levels 1 and 3, VTAIL) | m = 4 | removed |
| XLF5C (levels 0 and 1, IBAND) | m = 7 | m = 5 |
| XLFX / XLTX (level 3) | m = 17 / 51 | m = 18 / 54 |
| CA side / its switch | 4.85 (49 fF) / 3.3 | 3.6 (27 fF) / 2 |
| CB side | 7.6 (120 fF) | 7.8 (126 fF) |

**Band edges.** Settled scratch runs, schematic, MHz at VI = VP = 0.45 and
1.25 V. The ss 125 °C table holds all 64 bands. The ff −40 °C and tt 25 °C
rows come from runs of bands 0, 7, 8, 15, 16, 31, 32, 47, 48 and 63.

| band | ss 125 °C | ff −40 °C | tt 25 °C |
|---|---|---|---|
| 0 | 336 … 455 | 363 … 707 | 351 … 562 |
| 15 | 516 … 589 | 724 … 1059 | 623 … 767 |
| 16 | 572 … 803 | 564 … 1177 | 571 … 960 |
| 31 | 911 … 1025 | 1206 … 1762 | 1071 … 1310 |
| 32 | 913 … 1144 | 979 … 1659 | 945 … 1363 |
| 47 | 1253 … 1370 | 1691 … 2278 | 1477 … 1726 |
| 48 | 1267 … 1383 | 1722 … 2309 | 1499 … 1746 |
| 63 | 1355 … 1434 | 2057 … 2429 | 1662 … 1824 |

The least overlap and the code steps that fall, at every point (IREF_B as
the vco bench's bias runs give it: 9.2296 µA at ss 125 °C, 12.1015 µA at ss
−40 °C, 9.0511 µA at ff −40 °C, 6.5264 µA at ff 125 °C, 9.513 µA at tt
25 °C, 10.5415 µA at tt −40 °C, 7.835 µA at tt 125 °C):

| point | pairs run | least overlap | steps down (VI = 0.45 V / 1.25 V) |
|---|---|---|---|
| ss 125 °C | all 63 | 23.0 % (15/16) | none |
| ss −40 °C | 7/8, 15/16, 31/32, 47/48 | 85.6 % (15/16) | 31 → 32 (−4.3 % / +9.0 %) |
| tt 25 °C | as ss −40 °C | 92.2 % (47/48) | 15 → 16 (−8.4 % / +25.2 %), 31 → 32 (−11.8 % / +4.0 %) |
| tt −40 °C | as ss −40 °C | 94.3 % (7/8) | 15 → 16 (−12.0 % / +22.5 %), 31 → 32 (−13.3 % / +1.3 %) |
| tt 125 °C | as ss −40 °C | 90.5 % (47/48) | 15 → 16 (−5.2 % / +26.0 %), 31 → 32 (−10.0 % / +5.5 %) |
| ff −40 °C | as ss −40 °C | 81.4 % (31/32) | 15 → 16 (−22.1 % / +11.1 %), 31 → 32 (−18.9 % / −5.9 %) |
| ff 125 °C | as ss −40 °C | 92.2 % (47/48) | 15 → 16 (−18.2 % / +15.7 %), 31 → 32 (−17.5 % / +1.1 %) |

f_high at ss 125 °C is 1434 MHz (band 63, at least 1250 MHz), and f_low at
ff −40 °C 363 MHz (band 0, at most 380 MHz).

**Why the code still falls.** Within level 0 band 15 runs 1.53 times band 0
at ss 125 °C but 1.99 times at ff −40 °C (VI = 0.45 V), although a VINC
unit is 2.79 IBAND units at both points (operating point, 8.57 against
3.08 µA and 8.42 against 3.02 µA). The difference is the ring's own
compression, which is deepest at ss 125 °C, so every current ratio buys
less frequency there. Band 16 over band 0 is 1.70 at ss 125 °C and 1.55 at
ff −40 °C (level 1 runs fewer units than level 0, and that costs more at
ff). Band 16 over band 15 at the bottom of VI is therefore 1.11 at ss and
0.78 at ff, a factor of 1.42, while band 15 spans only 1.14 over VI at ss
125 °C. No capacitor step keeps band 16 above band 15 at ff and under its
top at ss. Wider VI spans do not close the gap, because at ss 125 °C the
extra current buys little frequency in these bands. The next attempt must
keep the tops of levels 0 and 1 out of compression at ss 125 °C (smaller
capacitors with smaller level currents, or a fifth capacitor level), or the
band search must accept a step down at the level boundaries.

**Power, gain and latch.** At tt 25 °C the ring draws 4.14 mW at 800 MHz
(band 16, VI between 0.80 and 0.85 V), against 4.9 mW in the first attempt's
band 18. The gain at 800 MHz and the end ratios are in notes:
ring-tuning-window. The ring leaves the common-mode
latched state in 0.55, 0.73 and 0.41 ns at tt 25 °C, ss 125 °C and ff
−40 °C (band 63, VI 0.85 V, ring_latch_tb with the bias block).

**Run.** Scratch runs in build/scratch/s2, schematic. A variant of the
ring is a copy of spice/ring.sp with the other cells beside it, and a point
list runs in four ngspice runs through signoff:

    python3 build/scratch/s2/gen.py JOB VARIANT "63:1.25,18:0.8,..." --settle 20 --periods 8
    build/scratch/s2/run.sh JOB ss 9.2296 125 4

run.sh calls `signoff sim build/scratch/s2/JOB_ss125.toml pts --corner ss
--at ib=9.2296 --at grp=0,1,2,3 --at temp=125 -j 4`. Each point starts with
every ring node at VDD/2 but S1P and S1N (0.3 V either side), so that the
plates start at their hold, and is measured over 8 periods after 20 ns
with the step at 1/60 of the period. On the first attempt's ring at ss
125 °C, band 32 read 0.04 % under its frequency at 280 ns when started so,
and 0.26 % over it when started from the vco bench's kick, both 20 ns in. ana.py gives the band edges, overlaps and steps,
ends.py the gain, power and end ratios (jobs tab7, st1_* and st2_*). The
ss 125 °C table (tab7) ran with the removed XSW4P still in place, which
moved band 18 by 0.05 %. The
latched-state runs are `signoff sim build/scratch/s2/latch8.toml
ring_latch_tb --corner tt,ss,ff -j 3`. The vco bench has not run this ring.
