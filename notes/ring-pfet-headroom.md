# ring: the first cut was not starved, and ran at 82...127 MHz

**Symptom.** The first complete ring (mirror from a standard-threshold diode
PMOS, headers 1:1, L 0.3 inverters) ran at 82 MHz (VI = 0.45 V) to 127 MHz
(1.25 V) in band 0 and hardly moved with the band current: with the headers
made 3x, codes 0, 31 and 62 gave 158, 180 and 522 MHz at VI = 0.45 V (dev
copies of the vco bench, two codes a run, tt, schematic, eight phase buffers
and lane loads). An operating-point probe of the bias branch (dev deck, tt)
showed VBP at 0.35...0.53 V.

**Cause.** The kit's standard PMOS has a threshold near 1 V at these sizes, so
its diode sat almost at ground: the band legs on VBP worked in deep triode
(their current set by VBP, not by their W/L), the stage headers had no
headroom, and with 3x headers the stage rails sat at 1.72 V and 0.04 V:
nothing was starved; the stages ran as plain inverters limited by their own
small devices.

**Fix.** The diode, its quarter-scale copy and the stage headers are LVT PMOS
(VBP 0.7...1.1 V), the diode is wide (now 32 um) so VBP stays near 1 V at the
top codes, and the main inverters are L 0.15, n 4 / p 8, so that the starving
current, not their own drive, sets the edge over most of the range. The
frequency then followed the band current (vco bench and its two-code copies,
tt; figures of the final ring in the ring's report).
