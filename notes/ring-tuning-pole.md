# ring: VI and VP reach the frequency through a pole near 9 MHz

**Symptom.** The lock bench's gain runs started the ring from the end state
of its 300 ns warm run (band 38, tt 25 °C, VI = VP = 0.8388 V, every node
forced) and stepped VI and VP by ±40 mV. The frequency moved towards its new
value over the whole 40 ns run: VI = VP = 0.8788 V went 801.3, 803.8, 807.7,
810.0, 812.2, 813.6 MHz at 0, 7.5, 15, 22.5, 30, 37.5 ns, against
815.9 MHz settled. The gain read over the last 20 ns was 259 MHz/V, against
386 MHz/V once the tuning nodes start from their own operating point.

**Cause.** The tuning pair's share of its tail is copied into the VTUNE
diode (XNTD, three units at a few µA), whose node carries the gates of every
band leg's twin. The diode's small gm against that gate load gives a time
constant of about 17 ns (the fit to the run above over 7.5 … 37.5 ns), so
the ring's gain from both VI and VP has a pole near 9 MHz at tt 25 °C. The
NPT diode adds a shorter one, visible as the flat first 4 ns.

**Effect.** At a closed-loop bandwidth of 1.5 … 3 MHz the pole costs about
9 … 18° of phase at the loop's crossover, most of it in the proportional
path, whose zero sets the damping. The model must carry the pole, and the
agreement bench's phase step will show it. A ring whose tuning path is
stiffer (a larger VTUNE diode current, or less twin gate area on VTUNE)
moves it up. Not mended yet; pending as ring-tuning-pole.

**Bench fix.** The lock bench's runs that start from the warm ring take only
the nodes that VI does not move (ring nodes, plates, VPL, the references) and
leave VTUNE and the stage bias to their own operating point.

**Run.** `signoff sim signoff/kokloop.toml lock --corner tt` (schematic),
the runs lock_ring_gain_* of its first form, which forced every node.
