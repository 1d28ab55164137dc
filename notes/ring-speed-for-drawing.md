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
