# vco bench: the table read the ring up to 3.7 % fast from its kick

**Symptom.** The oscillator bench measured every point over the period from
the second to the third rising crossing of S1P after the kick that starts
each ngspice `tran` (S1P low, S1N high). Against 300 ns runs of the same
circuit, read over 200 … 300 ns, that period was 0.8 … 3.7 % fast at tt
25 °C and 0.4 … 3.4 % fast at ss 125 °C in bands 8, 24, 40 and 56 (table
below). On the ring before its VPL follower, band 16 at ss 125 °C and
VI = 0.45 V read 385.7 MHz against 371.4 MHz settled.

**Cause.** From the kick, the plates of the switched capacitors (xring.KA1P …
KB4N, held at xring.VPL through 150 kΩ), VPL itself and the ring nodes take
tens of nanoseconds to settle: the period 2 ns after the kick is +2.0 % fast
in band 38 at tt, +0.045 % at 10 ns and within 0.008 % from 20 ns on. VBP,
VBN and VTUNE are steady within 1 mV from 2 ns on.

A start from a settled state leaves a smaller error of its own. The
operating point that `.ic` starts from holds VBP and VBN at their average,
while the running ring has them 1 … 3 mV off it at the start's phase (their
ripple at eight times the ring frequency), and the stage rails at their
static values. The bias diode with the headers' gates restores VBP with a
time constant of about 2.5 ns at tt and 4 ns at ss, which is several periods
of the faster levels. The nodes of the buffers, lane loads and taps also
start static, which costs the first period about 0.25 %.

Scratch runs on the ring before its VPL follower, tt 25 °C, the first period
after the start, on codes 0, 8 and 15 of each level at both ends of VI (24
points), show which nodes can be carried from a level's band to the other
bands:

| nodes forced at the start | first period against 300 ns runs |
|---|---|
| ring nodes, plates and VPL, from the level's eighth code at VI = 0.85 V | −0.35 … +0.32 % |
| the same and VBP, VBN, VTUNE from that band | −18 … +37 % |
| the same and the stage rails at their values at the crossing (12 points) | −0.43 … +3.1 % |
| the same and the buffers', lane loads' and taps' nodes | −0.54 … +0.10 % |
| each point's own settled ring nodes, plates and VPL (8 points) | −0.05 … +0.34 % |
| each point's own state, every node (3 points) | +0.013 … +0.017 % |

Only the first row helps. The bias nodes and the rails depend on the band and
on VI, so the operating point of each point sets them better than another
band does. Setting VBP, VBN and the rails of each point to the level band's
value moved by the difference of the two operating points brought levels 2
and 3 within 0.06 % from the second period on, but left levels 0 and 1
0.10 … 0.17 % fast for as long as 9 ns. It needs the stage's inner node names
and a second run for each level, and was not kept. Reading 4 ns after the
start brought the error to 0.08 % at tt, at twice the cost of a point.

**Fix.** At each temperature that the bench runs at, one settling run runs
each level's eighth code (8, 24, 40, 56) at VI = VP = 0.85 V for 20 ns from
the usual kick, at 26 steps a period, and prints its period and the ring
nodes, the 16 plates, VPL, VBP, VBN and VTUNE at its last rising crossing of
S1P. A settling run of 28 ns at 52 steps a period gave the same starts within
0.04 %. Every point of the table, the end gains, the 800 MHz point and the
band hold (its other temperature included) starts from `.ic` of its level's
ring nodes, plates and VPL, so each of these runs is split by level. A table
point is the first period after the start, which lies on a rising crossing of
S1P, to the next rising crossing. The 800 MHz point's gains take the first two
periods. The second period, read instead, changed the worst error
at ss 125 °C from +0.52 to +0.40 % and costs twice as many steps a point. The
supply push starts from the level's state scaled with the pushed supply: from
the nominal state the push at tt −40 °C (band 40) read 73 MHz/V against
155 MHz/V from 300 ns runs at both supplies, and 159 MHz/V scaled.

| band, VI | tt 25 °C: kick | settled | 300 ns run | ss 125 °C: kick | settled | 300 ns run |
|---|---|---|---|---|---|---|
| 8, 0.45 V | +1.41 % | −0.25 % | 349.48 MHz | +1.49 % | +0.09 % | 309.63 MHz |
| 8, 1.25 V | +1.20 % | +0.07 % | 479.92 MHz | +0.90 % | +0.42 % | 393.47 MHz |
| 24, 0.45 V | +3.05 % | −0.13 % | 498.81 MHz | +2.80 % | +0.29 % | 453.34 MHz |
| 24, 1.25 V | +2.31 % | +0.00 % | 679.08 MHz | +1.62 % | +0.40 % | 570.39 MHz |
| 40, 0.45 V | +3.71 % | −0.03 % | 701.50 MHz | +3.38 % | +0.42 % | 654.82 MHz |
| 40, 1.25 V | +2.37 % | +0.04 % | 941.26 MHz | +1.61 % | +0.36 % | 812.41 MHz |
| 56, 0.45 V | +2.23 % | +0.25 % | 958.78 MHz | +1.38 % | +0.52 % | 837.66 MHz |
| 56, 1.25 V | +0.77 % | +0.27 % | 1170.95 MHz | +0.37 % | +0.26 % | 955.79 MHz |

The settled start agrees within 0.27 % at tt 25 °C and 0.52 % at ss 125 °C,
not within the 0.1 % sought, so vco-settled-periods stays in signoff/pending
with these figures and those of the next section. The 300 ns runs take the bench's own tolerance and a step
of 1/52 of 1.1 times the period, as the table does. Halving that step raises
the settled frequency by 0.07 … 0.2 % (tt 25 °C, scratch runs), which no
start changes.

The settled table moves the figures of the six points. At ss 125 °C the least
overlap rises from 35.6 to 49.7 % and band_hold_misses falls from 2 to 1,
and code_steps_down at ff 125 °C rises from 1 to 2.

**Run.** `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 2` and `signoff sim signoff/kokloop.toml vco --corner tt --at
temp=25` (schematic, the ring with its VPL follower), the committed bench run
on the same netlist and headers beside it, and scratch 300 ns runs of the
bench's circuit from the kick. Times are each run's wall time from
`tools/bench_times.py` and the bench's last line, with the two benches side by
side on a shared 8-core host loaded to about 3 cores by other work.

| run | kick (min) | settled start (min) |
|---|---|---|
| tt −40 °C | 6.6 | 7.1 |
| tt 125 °C | 5.7 | 6.0 |
| ss −40 °C | 5.2 | 4.5 |
| ss 125 °C | 5.4 | 4.2 |
| ff −40 °C | 9.3 | 11.1 |
| ff 125 °C | 9.6 | 9.7 |

The six runs took 42.6 core-minutes against 41.9 for the bench as committed,
that is −22 … +19 % a run, or at most about 0.9 min on the 3.0 … 4.7 min that
a run took on a quieter host. The settled table holds 184 points against 128
(the end gains), but a point lasts 1.2 guessed periods against 2.6. The
settling runs take 11 … 73 s a temperature, most at ff −40 °C. Cold points
spend about a quarter of their time on the operating point's direct attempt,
which always fails there: once nearly every operating point of a run has
needed gmin stepping, the later runs at that temperature skip it
(`option noopiter`), with every figure unchanged to the last digit.

## The residue: the stage rails and the bias offsets at the restart

**Symptom.** At ff −40 °C the settled table reads slow at every check point,
by 0.12 … 0.41 % (table below), where tt 25 °C and ss 125 °C read mostly
fast. Read period by period after the start, the error decays with the bias
diode's time constant. In band 56 at VI = 0.45 V (ss 125 °C) the first five
periods read +0.51, +0.35, +0.24, +0.14 and +0.09 %.

| band, VI | ff −40 °C: settled | 300 ns run |
|---|---|---|
| 8, 0.45 V | −0.30 % | 409.37 MHz |
| 8, 1.25 V | −0.22 % | 589.20 MHz |
| 24, 0.45 V | −0.28 % | 571.58 MHz |
| 24, 1.25 V | −0.31 % | 813.04 MHz |
| 40, 0.45 V | −0.25 % | 783.08 MHz |
| 40, 1.25 V | −0.41 % | 1100.31 MHz |
| 56, 0.45 V | −0.22 % | 1112.03 MHz |
| 56, 1.25 V | −0.12 % | 1457.12 MHz |

**Cause.** Two parts of the state are wrong at the restart. First, each
stage's starved rails (VH and VG) start at their operating-point values,
which lie 10 … 45 mV off their running values at the crossing (band 56,
VI = 0.45 V, ss 125 °C: VH of the four stages −29, −17, +18 and +45 mV). They
reach their running values within a quarter period and pull VBP down by about
2 mV through the headers' gate-drain capacitance, even when VBP itself starts
at its running value. VBP then recovers with the diode's time constant.
Second, VBP and VBN at the operating point lie off their running values at
the crossing, and the offsets move with the level's current: VBP +0.47 mV in
band 0 at VI = 0.45 V, +0.96 mV in band 8 at 0.45 V, +1.66 mV in band 8 at
1.25 V and +1.81 mV in band 15 at 1.25 V, VBN about −3 mV (ss 125 °C). The
ring nodes, the plates and the loads matter far less. Band 0 at VI = 0.45 V
(ss 125 °C) reads its first period +0.011 % off from its own settled state.
With one group of nodes taken from another start it read −0.007 … +0.012 %
for the ring nodes, for the plates and VPL and for the buffers', lane loads'
and taps' nodes, but +0.14 % for the rails and −0.34 % for VBP with VBN.

**Attempts.** Each start below was tried on scratch runs of the bench's own
circuit and decks (schematic, ss 125 °C unless noted), the first period after
the start against the 300 ns runs, at the table's tolerance and step.

| start | points | first period against 300 ns runs |
|---|---|---|
| committed: ring nodes, plates and VPL of the level's eighth code at VI = 0.85 V | 11 | −0.07 … +0.51 % |
| the same, VBP and VBN moved at the operating point by currents set from the eighth code's offsets | 6 | −0.81 … +0.24 % |
| the eighth code settled at each end of VI, ring nodes, plates and VPL | 4 | −0.04 … +0.41 % |
| the same and the rails, buffers' and loads' nodes by `.ic`, VBP and VBN by currents | 4 | −0.03 … +0.32 % |
| two ends a level (lowest code at VI = 0.45 V, highest at 1.25 V), ring nodes, plates, VPL, rails and buffers' nodes held through switches during the operating point at values linear in the point's own VBP − VDD between the ends, VBP and VBN moved by currents linear in it | 21 | −0.14 … +0.11 % |
| the same in the bench, tt 25 °C | 10 | −0.23 … −0.01 % |
| the same in the bench, ff −40 °C | 8 | −0.47 … −0.12 % |
| the same with the ends at codes 5 and 11 | 21 / 8 | −0.07 … +0.18 % (ss 125 °C), −0.25 … 0.00 % (tt 25 °C) |

The ss 125 °C points of the last rows are every level's lowest, eighth and
highest code at both ends of VI, less three. The two-end start reads the
level's ends within 0.11 % at ss 125 °C and tt 25 °C, so the residue inside
a level is the bow of the rails and the bias offsets between the ends. At
ff −40 °C and tt 25 °C the error still decays over four to six periods, so
the bias offsets that it sets are off there. Settling at 52 steps a period
instead of 26 moved the figures by up to 0.05 % (tt 25 °C), and 20 steps a
period by up to 0.07 % (ss 125 °C). The two-end start also runs eight
settling runs a temperature instead of four, 273 s at ff −40 °C against
68 s, three of them twice on a guess too long. It was not kept. A third
settled point a level might take the bow out, at three times today's
settling cost. That was not tried, and neither was a tighter tolerance for
the operating point, which converges to reltol 3e-3, loose against offsets of
a millivolt.

**Log fix.** A note of ngspice's gmin stepping landed inside an echoed state
line of the two-end settling deck, because ngspice writes its notes to the
error stream at once while its output waits in a buffer. The committed decks
echo their point lines the same way. The bench now keeps the error stream in
its own file and appends it to the run's log after the output, where the
checks for errors and for gmin stepping still read it.

**Run.** `signoff sim signoff/kokloop.toml vco --corner ff --at temp=-40`
(schematic, the committed bench, 11.3 min) for the ff −40 °C table, 300 ns
runs of the bench's circuit from the kick at ff −40 °C, and scratch ngspice
runs of the bench's circuit with the starts above. The 300 ns runs of the
check points at ss 125 °C and tt 25 °C are those of the first section, and
those of the other codes (ss 125 °C, and codes 0 and 15 at tt 25 °C) were
added the same way. The bench with the log fix, `signoff sim
signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j 3`
(schematic), printed every figure of the six points as before, to the last
digit. Its six runs took 5.1 … 11.9 min, 51.4
core-minutes in all (`tools/bench_times.py`), on a host that other runs kept
busy beside it.
