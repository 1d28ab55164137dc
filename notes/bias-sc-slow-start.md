# bias: switched-capacitor reference settled in 2.9 µs

**Symptom.** First cut, tt (`signoff sim benches/blocks.toml bias_tb --corner tt`, schematic):
IREF_I reached 1 % of its final value 2.9 µs after PD fell (limit 2 µs), after a 45 %
overshoot.

**Cause.** Three slow things in series. (1) The loop amplifier AI (4.8 µA tail) had to
move the gate of M1 from VDD (its power-down level) to ~1.0 V through a 3 pF Miller
capacitor whose other end sits on X: slew 1.6 V/µs. (2) Cx = 10 pF, chosen to make the
fref ripple on X small, forced that large Miller capacitor (the output pole gm1/Cx had to
stay above the loop's unity gain). (3) The ripple filter to M2 (200 kΩ, 1 pF, then two
sections of 200 kΩ, 0.5 pF) had to be charged from G1 by the same amplifier, and two
equal RC sections have a slowest pole at 2.6·RC.

**Fix.** Cx 3 pF (ripple on X ~50 mV, taken out by the filter instead), Cc 1 pF with a
10 kΩ zero resistor, AI tail 9.6 µA with 35 kΩ degeneration (slew ~10 V/µs, unity gain
~3.8 MHz against gm1/Cx ~10 MHz), filter two sections of 200 kΩ with 0.25 pF and 0.15 pF
(M2's gate adds ~0.14 pF). IREF_I now settles in ~0.9 µs at tt with 0.10 % ripple (the
figures of the datasheet run in the report).
