# lf: VP0 buffer offset at the low end of VI

**Symptom.** lf_tb at tt, first cut: VP0 − VI = 9.4 mV at VI = 0.45 V
(0.9 mV at 0.85 V, 4.5 mV at 1.25 V). The pump's replica amplifier, of the
same topology with L = 0.5 mirrors, held DUMP 28…37 mV off OUT at 0.45 V.

**Cause.** At the ends of the range one input pair is off, and the output's
VDS is far from its mirror diode's (at VI = 0.45 V the PMOS outputs see
1.35 V against about 0.6 V on their diodes); the channel-length modulation of
short mirrors becomes an output current error that only an input offset can
balance.

**Fix.** Mirror devices of the VP0 buffer at L = 2 (W doubled), of the pump's
replica at L = 1.

**Run.** `signoff sim benches/blocks.toml lf_tb --corner tt` (schematic):
vp0_offset_mv 9.4 → 4.96 (worst, at VI = 0.45 V). `cp_tb --corner tt`:
dump_offset_mv 37 → 17.
