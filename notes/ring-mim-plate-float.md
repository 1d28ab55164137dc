# ring: a switched capacitor's floating plate moved the ring after a band change

**Symptom.** The lock bench's ten-cycle transistor run (tt, band 38) drifted
from +197 ps to −413 ps in ten reference cycles while VI fell: the ring ran
about 0.35 % faster than the oscillator fitted to it a moment before. A
300 ns run of the ring alone at the same band and VI = VP = 0.834 V read
800.6 MHz over its first 20 ns and 802.4 MHz at 250 ns, with every bias and
reference node steady to 0.2 mV. Of all the nodes, only the plates of the
switched capacitors moved: +61 … +66 mV over that time, from about 0.38 V.

**Cause.** In band 38 (level 2) both capacitors are switched off, and each
plate hangs between its MIM (21 or 44 fF to the ring node) and the off
switch's drain. It follows the ring node's 1.8 V swing at about 0.87 of it,
so it reaches about 0.4 V below VSS and the switch's drain junction conducts
at the bottom of every cycle. The plate charges up over microseconds, and
the junction's capacitance, and with it the ring's load, falls as it does.
The fitted oscillator is measured 10 to 18 periods after a start from the
operating point, the transistor loop hundreds of ns later.

**Fix.** Each plate is held at VPL = VDD/2 by a 500 kΩ poly resistor
(`XRA*`, `XRB*` in `spice/ring.sp`, VPL from a 203 kΩ + 203 kΩ divider with
0.25 pF). The plate's swing then stays within 0.1 … 1.7 V, no junction
conducts, and the resistor, being linear, rectifies nothing: the operating
point is the oscillating state. The same 300 ns run reads 894.2 … 893.7 MHz
from 20 ns to the end (within the run's numerical spread of about
0.05 %); the first 20 ns read 899.2 MHz as the bias lines settle after the kick.
The ring is 11.6 % faster in that band, because the reverse-biased
junctions load it less.

A first try held the plates with long NMOS devices (W 0.42, L 8) gated by
B5 and B4: at VPL = 0.9 V their resistance swings with the plate, they
rectify, and the ring fell to 719 MHz and drifted 3 % in 300 ns. Dropped.

**Run.** A 300 ns copy of the lock bench's ring deck for band 38 at
VI = VP = 0.834 V (tt, IBAND 9.513 µA), `.tran 25p 300n`, frequency read in
20 ns windows; schematic.
