# ring: bands at high current had a span of 10...14 %

**Symptom.** With the control current a fixed share of the band current, band
0 spanned 41 % over VI = 0.45...1.25 V but band 31 only 14 % and band 63 only
11 % (two-code copies of the vco bench, tt 25 C, schematic). The bias branch's
own current moved by the same 1.7...1.8x in every band (operating-point
probe, tt), so the control was not at fault.

**Cause.** The ring compresses: near the top of its range an extra microamp of
stage current buys little frequency (roughly f ~ I^0.3 at 1.3 mA a stage
against f ~ I^0.7 at 0.2 mA). A fixed current share therefore gives a small
frequency share in the bands with a large band current, and the effect is
strongest cold, where the band current is largest.

**Fix (partial).** The control groups are weighted towards the high bits (the
B4 group carries about twice its share of the band current, and a B2 group
was added) and the stage mirror is 4:1 with wide headers and footers. At tt
25 C the low bands of each half span 30...45 %, but 31 of the 64 bands span
under 25 % (least 14 %, band 63) and at -40 C the top bands span 10 % (vco
bench, `signoff sim signoff/kokloop.toml vco --corner tt --at temp=25` and the
corner runs, schematic). Not met: a span of 25 % in every band. The next step is to
cap the stage current of the top codes (a smaller B4 leg with the top reached
by a second MIM bit) so that no band works deep in compression.
