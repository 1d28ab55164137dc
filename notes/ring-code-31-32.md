# ring: the code falls from band 31 to band 32 at four of six points

**Symptom.** The vco bench's new count of falling code steps, code_steps_down,
is 1 at tt 125 °C, ss 125 °C, ff −40 °C and ff 125 °C, and 0 at tt −40 °C and
ss −40 °C. The one step is 31 -> 32 at VI = 0.45 V every time: 555.3 -> 520.6
MHz at tt 125 °C (−6.3 %), 431.1 -> 423.0 MHz at ss 125 °C (−1.9 %), 988.2 ->
946.8 MHz at ff −40 °C (−4.2 %) and 708.6 -> 645.1 MHz at ff 125 °C (−9.0 %).
At ff 125 °C the same step also falls at VI = 1.25 V, 930.9 -> 908.5 MHz. The
earlier ring runs had it fall at ss and tt when hot only (notes:
ring-mim-boundary); ff had not been counted.

**Cause.** Band 31 is the top of the low half (all band current, MIM in) and
band 32 the bottom of the high half (base current, MIM out). The MIM unit was
cut so that the two overlap cold at ss, and the ratio of their frequencies
moves with corner and temperature by more than the step between them. The
overlap row still holds, since the bench now counts only the span that two
adjacent bands share (least 25.8 % at ss −40 °C, between bands 31 and 32).

**Fix.** None in this change. The structural fix named in the MIM note, a
second MIM bit so that each capacitor boundary joins bands of similar current,
belongs to the ring. The row code_monotonic stands in signoff/pending. The
band search takes the nearer of b and b + 1 after a binary search, and at this
one boundary it can end one band away from the best, which the band hold check
does not see, because it takes every band that the keep rule allows.

**Run.** `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 2` (schematic: ring, eight phase buffers, divider taps, lane
loads). Each falling step is printed with its frequencies at both ends of VI.
