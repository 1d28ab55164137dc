# bias: the band reference lost regulation at 125 C

**Symptom.** The first IREF_B loop (fref·Csb·Vgs(MD), amplifier AB with a
PMOS input pair) gave 10.28, 9.84 and 10.15 µA at −40, 25 and 125 °C at tt,
schematic. At 125 °C X2 sat at 0.708 V against Y2 = 0.629 V: the loop was
open and IREF_B rose again hot instead of falling with Vgs(MD).

**Cause.** M5, M6 and M7 were lvt PMOS. Hot, M5 needs less Vsg, so its gate
G5 has to rise to about 1.2 V, where AB's output (the drain of XAB2, whose
source sits at about 1.2 V) cannot follow.

**Fix.** M5, M6 and M7 are regular-Vt PMOS (W 4, L 2): G5 sits near 0.9 V at
every temperature and X2 follows Y2 within 15 mV (the amplifier's own
offset). The loop then gave 9.99, 9.51 and 8.78 µA with 0.012 % ripple at
50 MHz.

**Run.** `signoff sim benches/blocks.toml bias_tb --corner tt --at
temp=-40,25,125` with M5 to M7 as `pfet_01v8_lvt` W 8 L 2, then as they are.
