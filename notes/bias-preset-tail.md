# bias: VPRE preset of C1 overshot and crept in

**Symptom.** First cut, tt (`signoff sim benches/blocks.toml bias_tb --corner tt`, schematic): with
the 60 pF load switched on through the bench's transmission gate at 1 µs, C1 overshot its
tap by ~50 mV and was still 5 mV away at 1.9 µs (PRE = 3 from VSS); at ss the slowest
PRE case took 0.89 µs to reach 5 mV.

**Cause.** The buffer's output stage idled at 20 µA, so the C1 pole (gm of MN / 60 pF,
~1.6 MHz) forced a 3 pF Miller capacitor and a unity gain of ~0.8 MHz; the linear tail
after slewing then decays with ~0.2 µs. The class-AB source (MP) stays on until the first
stage's output (NA) climbs back from its slewing extreme, which sets the overshoot.

**Fix.** MN idles at 60 µA (MR = MN/14.3, I0 = 4.8 µA, so MP's ceiling is ~480 µA), the
first stage runs at 9.6 µA with 25 kΩ degeneration, and Cm is 0.6 pF with a 10 kΩ zero
resistor: the AB stage's gm (MN plus the mirrored MP path, ~8x MN) keeps the C1 pole above
the loop's unity gain. Preset to 5 mV, worst of PRE = 0 (from VDD), 3 and 7 (from VSS), now
takes 0.57 µs at tt, 0.72 µs at ss and 0.45 µs at ff (same bench, each corner). A ~27 mV
overshoot at the end of sourcing remains at ss (NA's recovery from its low extreme, while
MP is still on): a clamp on NA's low swing is the next step if more margin is needed.
