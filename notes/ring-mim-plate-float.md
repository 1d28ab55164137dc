# ring: the switched capacitors' plates moved the ring for hundreds of ns

**Symptom.** The lock bench's ten-cycle transistor run (tt, band 38) drifted
from +197 ps to −413 ps in ten reference cycles while VI fell: the ring ran
about 0.35 % faster than the oscillator fitted to it. A 300 ns run of the
ring alone with its loads at the same band and VI = VP = 0.834 V read
800.6 MHz over its first 20 ns and 802.4 MHz at 250 ns, with every bias and
reference node steady to 0.2 mV. Only the plates of the switched
capacitors moved: +61 … +66 mV, from about 0.38 V.

**Cause.** In band 38 (level 2) both capacitors are off, and each plate
hangs between its MIM (21 or 44 fF to the ring node) and the off switch's
drain. It follows the ring node's swing at about 0.87 of it, reaches about
0.4 V below VSS, and the switch's drain junction conducts at the bottom of
each cycle: the plate charges over microseconds, and the ring's load changes
with it. The fitted oscillator is read 10 to 18 periods after a kick from the
operating point, the transistor loop hundreds of ns later.

**Fix.** Each plate is held at VPL = VDD/2 by a poly resistor to a divider
with 0.25 pF. The plate's swing then stays within about 0.1 … 1.7 V and no
junction conducts; being linear, the resistor rectifies nothing.
- 500 kΩ: 780.7 MHz at 20 … 40 ns, 783.2 MHz at 280 ns. The kick leaves the
  P plates about 0.19 V above VPL and the N plates 0.14 V below it, and with
  the latch at 0.6 of the main inverter this P/N offset decays over some
  300 ns (it held the ring 0.3 % slow). On the ring before the larger
  capacitors and the stronger latch, 500 kΩ gave 894.2 … 893.7 MHz from
  20 ns on.
- 150 kΩ (kept): 798.9 MHz at 20 … 40 ns, 800.0 … 800.2 MHz from 160 ns to
  300 ns. The resistor draws 6 µA through a switch that is on.

The lock bench now reads the oscillator's f0 at VI0 over 200 … 300 ns of a
300 ns run of the ring alone, and starts the transistor runs from the state
that run ends in, as the loop meets the ring long after start-up.

A first try held the plates with long NMOS devices (W 0.42, L 8) gated by
B5 and B4: their resistance swings with the plate and they rectify; the ring
(before the larger capacitors and the latch) fell to 719 MHz and drifted 3 %
in 300 ns. Dropped.

**Run.** 300 ns copies of the lock bench's ring deck for band 38 at
VI = VP = 0.834 V (tt, IBAND 9.513 µA), `.tran 25p 300n`, frequency read in
20 ns windows, node averages over 20 … 60 and 240 … 300 ns; schematic.
