# ring: bands 31 and 32 lost their overlap cold (ss, -40 C)

**Symptom.** After the retune for the heavier phase buffer input (below), the
vco bench gave overlap_min_pct = -67 % at ss -40 C (band 31: 469...530 MHz,
band 32 from 571 MHz) while tt 125 C had band 32 only 3 % above band 31 at
VI = 0.45 V (runs: `signoff sim signoff/kokloop.toml vco --corner ss` and `--corner tt`,
schematic). The same boundary moved by about 18 % between the two points.

**Cause.** Band 31 is the low half's top (all band current, MIM in) and band 32
the high half's bottom (base current, MIM out). Band 31 works in the ring's
compressed region, band 32 does not, and the compression grows as it gets
colder (more current, higher thresholds), so their ratio drifts with
temperature by more than band 31's own span cold (12 %).

**Fix (compromise).** The MIM unit was cut from 87 to 72 fF so that band 31
overlaps band 32 cold, at the price of band 32 starting a few % below band 31
at VI = 0.45 V when hot. After it (vco bench, every corner): least overlap
26 % at ss -40 C (band 31 to 32), but band 32 starts below band 31 at
VI = 0.45 V by 1.9 % (ss 125 C), 4.6 % (tt 25 C) and 6.1 % (tt 125 C): the
code is not monotonic at that one boundary at the bottom of VI. The
structural fix, not made yet: a second MIM bit so that each capacitor
boundary joins bands of similar current.

# the phase buffer's input grew from about 3 to 11.3 fF

While the ring was being sized the phase buffer's input inverters grew to
n 3 / p 6 for matching (phase buffer header), so every ring node gained about
17 fF. The ring tuned on the old buffer ran 0.6...0.75x as fast on the new one
and its MIM boundary broke (band 32 25 % above band 31). Fix: stage mirror 4:1,
band unit current up (L 11 -> 8), control groups scaled with it, MIM resized.
