# ring: the tuning pair left 7 to 11 % of its tail on at VI = 0.45 V

**Symptom.** With the degenerated native pair at 95 kΩ and VC = 0.472·VDD,
the VI side took 7 % of the tail at −40 °C and 11 % at 125 °C at
VI = 0.45 V (tt), and 99 to 104 % at 1.25 V. The bottom of every band then
drifted about 3 % more than its middle, and more so once the tail came from
a current that rises with temperature.

**Cause.** The steering range is R·I/2 plus the difference of the two sides'
Vgs, which grows as one side starves; 95 kΩ at 3.2 µA a side did not reach
full steer 0.4 V below the middle, and VC sat 30 mV low for the pair's own
offset.

**Fix.** XRT is 68 kΩ and VC is 0.49·VDD. At tt the VI side now takes 0.06,
0.6 and 3 % of the tail at VI = 0.45 V (−40, 25, 125 °C), 50 to 54 % at
0.85 V and all of it at 1.25 V.

**Run.** Operating points of `benches/ring_tb.sp` at VI = 0.45, 0.85 and
1.25 V, band 32, tt at −40, 25 and 125 °C (`@m.xring.xntd...[id]` against
the two tail halves), with XRT at l = 12.9 and 9.2.
