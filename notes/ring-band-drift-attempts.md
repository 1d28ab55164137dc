# ring: band drift over temperature with a switched-capacitor band reference

**Symptom.** With every band current mirrored from the bias block's IREF_B
(fref·Csb·Vgs, a falling current that tracks the ring's MIM and thresholds
between corners), the frequency at a fixed VI still moves by more than 5 %
from −40 to 125 °C at ss and ff. Attempts 1 to 6 were run on the 24
points of ring_tb (bands 0, 15, 16, 31, 32, 47, 48, 63 at VI = 0.45, 0.85 and
1.25 V, each from the common-mode latched state), with IREF_B taken from a
bias run at each corner and temperature, schematic. Attempts 1 to 5 ran on a
scratch copy of that deck. Attempt 7 is the vco bench's own reading: the
drift of every band that the search keeps for some target, at both ends of
VI, with f_low the lowest band's bottom and f_high the highest band's top
over both temperature ends, and the least overlap of any adjacent pair.

| attempt | change | tt drift (%) | ss drift (%) | ff drift (%) | f_low / f_high (MHz), tt, ss, ff | least level overlap (%), tt, ss, ff |
|---|---|---|---|---|---|---|
| 1 | IREF_B −12 % (MD 2 µA a square), all legs and the pair's tail from IBAND | −9.1 … +6.7 | −5.1 … +9.9 | −15.6 … +0.8 | 356/1297, 339/1117, 372/1443 | 54, −49, 60 |
| 2 | code steps and tail from VINC, a Vgs step over poly (+8 %) | −5.9 … +10.3 | −2.4 … +13.1 | −12.3 … +4.1 | 360/1307, 336/1109, 379/1497 | 52, −48, 58 |
| 3 | tail from VTAIL (+20 %), pair 68 kΩ, VC 0.49·VDD | −4.9 … +10.3 | −1.3 … +12.0 | −11.6 … +5.5 | 346/1312, 322/1110, 371/1508 | 57, −13, 60 |
| 4 | IREF_B −26 % (MD 16× wider), level legs from VTAIL in the faster levels | −5.2 … +3.0 | −0.9 … +6.2 | −12.1 … −1.5 | 334/1297, 299/1093, 381/1502 | 60, 19, 60 |
| 5 | 5 base units from VTAIL, VINC a blend with one IBAND unit | −5.4 … +6.0 | −1.4 … +9.8 | −12.4 … +1.0 | 323/1298, 295/1094, 378/1502 | 60, 22, 61 |
| 6 | 2 base units from VTAIL | −5.7 … +3.3 | −1.7 … +6.1 | −12.6 … −1.6 | 329/1297, 297/1094, 380/1499 | 60, 20, 61 |
| 7 | CA and CB 10 % larger, latch 0.6 of the main inverter, plates held at VDD/2 by 150 kΩ (vco bench) | −1.0 … +3.8 | +0.7 … +7.9 | −7.0 … −2.4 | 287/1237, 257/980, 317/1541 | 60, 22, 61 |

f_low is band 0 at VI = 0.45 V (the higher of the two temperature ends) and
f_high band 63 at 1.25 V (the lower); the overlap is that of the level boundaries (bands 15,
31, 47 against the next), at either end. The negative overlaps of attempts 1
to 3 at ss are level 3's bottom above level 2's top at 125 °C.

**Cause.** Three things set a band's drift at a constant current, and only
the first is cancelled by one coefficient of the reference.
(1) The ring's own drift: at a low current a starved stage speeds up hot
(thresholds fall), at a high current it slows hot (mobility, compression).
(2) The current dependence: within a band, and across a level's 1.6:1 code
range, the drift falls by 5 to 7 % for every doubling of the current, so a
reference that cancels the bottom of VI overshoots the top. The rising
references (VINC, VTAIL) took most of this out from attempt 3 on.
(3) The corner: at the same code and frequency the ring drifts about 10 %
more at ss than at ff (+6.2 % against −4.6 % at band 32, VI = 0.45 V, attempt
6). Switched-capacitor and poly references both have a relative coefficient
that moves the other way between corners (IREF_B falls 24 % at ss and 28 % at
ff), and the Vgs-step references derived from IBAND vary only ±4 % between
corners, so blending them moves the corner spread by under 1 %.
The top bands (level 3 at ff, above 1.1 GHz) run deep in compression, where
no current moves the frequency much: −12.6 % at band 63, VI = 1.25 V, ff.

**Fix (partial).** Attempt 6 is kept. On ring_tb itself (IREF_B from the
bias run: 10.54 / 7.84 µA at tt, 12.10 / 9.23 µA at ss, 9.05 / 6.53 µA at
ff, −40 / 125 °C) it drifts −5.6 … +3.7 % at tt (band 63 at VI = 1.25 V is
the only point over 5 %), −1.7 … +6.4 % at ss and −12.6 … −1.3 % at ff.
Over the bands that hold 400 … 800 MHz (0 … 32) that is −2.4 … +3.7 % at tt,
+2.2 … +6.4 % at ss and −7.8 … −1.3 % at ff. The corner spread is fixed per
die, so the next step is a trim of the reference's coefficient (the share of
VTAIL in the base, two bits) set at test, and a faster stage so that the top
level stays out of compression. The top of the range also fell: band 63
reaches 1095 MHz at ss 125 °C against the 1250 MHz margin, because level
3's current range was set for drift, not for the ss corner's compression.

**Run.** `signoff sim benches/blocks.toml ring_tb --corner tt` (and ss, ff)
for attempt 6; about 25 minutes a corner, 45 at ff.

**Attempt 7.** CA and CB 10 % larger (notes: ring-level-caps) and the
latch at 0.6 (notes: ring-latch-hot), on the vco bench at every corner and
both temperature ends, then with the plates of the switched capacitors held
at VDD/2 (notes: ring-mim-plate-float). The drift over the kept bands is
−1.0 … +3.8 % at tt, +0.7 … +7.9 % at ss (worst band 32, VI = 0.45 V) and −7.0 … −2.4 % at
ff (worst band 31, VI = 1.25 V). The search's 14/256 margin then holds at
five of the six points: band_hold misses 0 targets there, and 2 (400 and
600 MHz) chosen at ss 125 °C and run at −40 °C. The corner spread of the
drift (about 15 % between ss and ff) is what is left; a trim of the
reference's coefficient per die is the next step, not yet made. f_high at
ss 125 °C is 980 MHz, short of the 1.25 GHz margin: the stronger latch
loads the stage.

**Run (attempt 7).** `signoff sim signoff/kokloop.toml vco --corner
tt,ss,ff --at temp=-40,125 -j 6`, schematic.
