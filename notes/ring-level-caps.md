# ring: the capacitor levels first missed their neighbours

**Symptom.** The first four-level ring (CA 26 fF, CB 24 fF) gave at tt 25 °C,
VI = 0.45 V: band 15 at 524 MHz above band 16 at 473 MHz (the code was not
monotonic), and band 31 topped out at 730 MHz at VI = 1.25 V below band 32's
750 MHz at 0.45 V (no overlap). The bands also spanned only 8 to 21 %.

**Cause.** CB was too small for level 0 to stay below level 1, and CA too
large for level 1 to reach level 2. The short spans came from the pair
leaving part of its tail on at VI = 0.45 V (notes: ring-tune-steering) and a
tuning twin of half a unit.

**Fix.** CA 19 fF (MIM 3.0 × 3.0), CB 40 fF (4.4 × 4.4), tuning twins of
2/3 of a unit at full steer. At tt the vco bench finds the code monotonic at
both ends of VI, the least overlap 62.6 % at −40 °C and 61.1 % at 125 °C, and
band spans of about 36 % (band 0), 31 % (band 32) and 14 % (band 63).

**Still open.** The level boundaries move with the corner, as the levels
run at different compression.
- ss 125 °C: the vco bench reads band 31's top at 681.1 MHz and band 32's
  bottom at 681.0 MHz, an overlap of 0.13 % against the 10 % row. ring_tb's
  settled periods give 675 and 652 MHz there (about 20 %): the vco bench's
  early periods read level 2 up to 4 % fast.
- ff: band 16 starts 0.32 % below band 15 at VI = 0.45 V (542.1 against
  543.9 MHz at −40 °C, 528.3 against 530.1 MHz at 125 °C), so the code is
  not monotonic there, and band 0 starts at 387 MHz at −40 °C, over the
  380 MHz margin.
CA and CB both about 10 % larger would move level 1 down about 3 % and
level 0 down about 4 %.

**Second fix.** CA 21 fF (MIM 3.15 × 3.15) and CB 44 fF (4.61 × 4.61),
with the latch at 0.6 and the plates held at VDD/2. On the vco bench the
least overlap is 22.2 % at ss 125 °C (bands 31 and 32) and 48 … 61 % at
the other five points, and f_low at ff −40 °C is 338 MHz. At ff band 16
still starts 1.1 … 1.5 % below band 15 at VI = 0.45 V (476.9 against
469.6 MHz at −40 °C, 457.1 against 452.2 MHz at 125 °C): code_monotonic stays missed there, pending.

**Run.** `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 6` for the second fix; before it `signoff sim
signoff/kokloop.toml vco --corner tt` (and ss, ff;
tuning.csv of each run), and `signoff sim benches/blocks.toml ring_tb
--corner ss`.
