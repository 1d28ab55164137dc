# phases bench: three minutes a run, and VI set off 800 MHz

**Symptom.** The phases bench took about 3 minutes of one core a run (tt 175
s, ss 150 s, ff 180 s, schematic), so its 13 runs in CI cost about 40
core-minutes. Its measured runs also missed the frequency they were searched
for. f_mhz was 793.9 MHz at tt, 788.6 MHz at ss and 786.9 to 793.7 MHz over
the ten seeds, although the search had stopped within 0.5 % of 800 MHz.

**Cause.** Every transient starts from the kick of the `.ic` (S1P low, S1N
high) with all other nodes at their DC point. The start pushes the bias lines
VBP and VBN 10 to 16 mV away from their running level, which equals their DC
level, and they return with a time constant of about 3 ns. Until then the ring
runs fast, by 4 % in its second cycle, 1.2 % over 3 to 7 ns and 0.03 % at 12
ns. The search runs took their periods 3 to 7 ns into the run, so the
bisection stopped at VIs where the settled ring runs 0.5 to 1.6 % slow. Most
of the time went to search runs of 20 ns (band) and 14 ns (VI) at a 5 ps step
that used only a few ns each, to as many as 13 runs for VI, and to a 20 ns
measured run at 1 ps.

**Fix.** Every search run is 15 ns at a 15 ps step and takes one period of S1P
after 10 ns. Against the measured run at the same point, that period reads
0.06 % fast at tt, 0.08 % fast at ss and 0.07 % slow at ff. A 25 ps step reads
0.16 % (tt) to 0.28 % (ss) slow, too large a share of the 0.5 % window, so the
step stays at 15 ps, which is also 50 steps a cycle at 1.3 GHz, the fastest
band the search runs. VI comes from a secant through the top of VI's range and
the band search's run at 0.85 V, and the search stops within 0.2 % of 800 MHz,
at most two runs after the top in the runs below. The measured run keeps its
12 ns settle and four cycles, now 18.5 ns at a 3 ps step, and stops with an
error when its own frequency lies more than 0.5 % from 800 MHz.

At a fixed band and VI, the 3 ps run gives every spacing within 0.008 ps of
the 1 ps run (tt, ss and seed 9 at the old and the new VI, ff at the old). A
16 ns settle instead of 12 ns moves the spacings by 0.04 to 0.07 ps, as the
period still creeps by 0.03 %, and spacing_error_ps by less than 0.01 ps.
Since VI now lands on 800 MHz, the figures move with the operating point. T/8
falls from 157.0 ... 158.8 ps to 156.1 ... 156.6 ps, and spacing_error_ps
moves by at most 0.12 ps.

**Run.** `signoff sim signoff/kokloop.toml phases --corner tt --samples 0 -j 1`
and the same at ss and ff, then `--samples 10 -j 3`, with the old deck and
with the new one. The old and new decks were also run side by side with
ngspice on the same host, for times under the same load: tt 211 s against
63 s, ss 179 s against 66 s, ff 226 s against 66 s. The whole mismatch set
(nominal tt and ten seeds) took 2110 core-seconds before and 652 after.

| run | band | VI (V) | f_mhz | spacing_error_ps | time (s) |
|---|---|---|---|---|---|
| tt | 34 / 34 | 0.875 / 0.8893 | 793.86 / 798.35 | 0.254 / 0.258 | 175 / 54 |
| ss | 40 / 40 | 0.75 / 0.7755 | 788.57 / 800.77 | 0.357 / 0.348 | 150 / 52 |
| ff | 8 / 8 | 0.825 / 0.8355 | 796.02 / 799.87 | 0.002 / 0.004 | 180 / 66 |
| seed 1 | 34 / 34 | 0.875 / 0.8931 | 792.57 / 798.25 | 4.690 / 4.635 | 247 / 60 |
| seed 2 | 34 / 34 | 0.825 / 0.85 | 791.80 / 799.33 | 4.599 / 4.570 | 256 / 49 |
| seed 3 | 34 / 34 | 0.85 / 0.8790 | 789.63 / 798.62 | 4.769 / 4.696 | 227 / 63 |
| seed 4 | 34 / 34 | 0.825 / 0.8450 | 793.66 / 799.69 | 3.492 / 3.436 | 267 / 61 |
| seed 5 | 34 / 34 | 0.875 / 0.8970 | 791.23 / 798.17 | 4.103 / 4.067 | 263 / 56 |
| seed 6 | 35 / 35 | 0.85 / 0.8804 | 789.45 / 798.51 | 3.610 / 3.559 | 182 / 63 |
| seed 7 | 35 / 35 | 0.8 / 0.8284 | 792.81 / 800.87 | 3.998 / 3.928 | 196 / 58 |
| seed 8 | 34 / 34 | 0.875 / 0.8998 | 790.28 / 798.11 | 4.824 / 4.791 | 206 / 67 |
| seed 9 | 34 / 34 | 0.825 / 0.8645 | 786.94 / 799.02 | 8.239 / 8.119 | 196 / 61 |
| seed 10 | 34 / 34 | 0.85 / 0.8744 | 791.15 / 798.69 | 5.824 / 5.739 | 166 / 63 |

Each cell gives the old deck's value, then the new one's. Times are each run
folder's wall time on a shared 8-core host, with a load average of 4 to 10
from other work. The single corners ran three at once before and at most two
at once after, the seeds three at once, so a time on an idle core is lower.
Seed 9 still misses the 8 ps limit.
