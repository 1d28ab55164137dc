# cp: one-sided pulses kicked the mirror's bias lines

**Symptom.** cp_tb at tt (first cut): during a DN pulse after a UP pulse the
sink current started 10 % high and decayed over nanoseconds (177 → 157 µA at
TRIM = 127, OUT = 0.45 V); VG (the IREF pin) moved 15 mV and VCN 100 mV
during the pulses.

**Cause.** While only UP is high, the sink legs still draw from DUMP, and the
replica amplifier (a few µA of output) cannot supply the full pump current:
DUMP falls and the sink legs leave saturation. Their gate capacitance then
changes and, with their gate-drain capacitance, pulls the high-impedance bias
lines VG (one diode, about 5 kΩ) and VCN (a 2-unit diode), which recover
slowly and set the current of the next pulse.

**Fix.** Kit MIM reservoirs on the bias lines (VG and VCN about 1 pF, VCP and
VGP 0.3 pF to VDD), a 2 pF MIM on DUMP, and the replica amplifier's output
mirrors made 1:4 so it carries the pumps' up/down difference. In lock UP and
DN overlap and the dump current is small; the residue is seen only after long
one-sided pulses (acquisition).

**Run.** `signoff sim benches/blocks.toml cp_tb --corner tt` (schematic): with the
fix, sink at TRIM 127, OUT 0.45 V, 155.9 µA against 151.9 µA at 0.85 V
(161.7 µA before, with 6 ns pulses and no reservoirs); the remaining few per cent at the low end at TRIM 127 are this
same effect at 4 ns one-sided pulses.
