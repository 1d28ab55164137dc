# pump bench: 155 core-minutes a CI run, and four seeds without a figure

**Symptom.** The pump bench runs 13 times in CI (tt, ss and ff, and ten
mismatch seeds at tt), and each run took 7 to 15 minutes of one core. The
13 runs of the last committed bench took 155 core-minutes on this host,
against a share of about 30. Seeds 3, 5, 8 and 9 still stopped on the 2 ps
agreement check and gave no static phase error.

**Cause.** Four things, found from the run folders and from runs by hand.

1. Every VI point was a secant search of up to four transients of 9 to 13
   cycles. Each pump run spends about 12 s in its operating point before the
   first time step (about 800 iterations of dynamic gmin stepping at about
   15 ms each). No option tried shortened it (`itl1`, `gminfactor`,
   `vntol`, `abstol`, `.nodeset` from a finished run), so every run saved is
   worth more than the cycles it holds.
2. Each seed repeated the nominal corner's whole work: the ring search, Kp,
   the lock point and the spur, none of which a mismatch row reads.
3. Under mismatch the bias-only deck gives the bias other resistor values
   than the pump deck. An expanded listing (`listing e`) of both decks with
   seed 3 showed every transistor `delvto` and MIM capacitance of the bias
   equal in the two decks, and all 28 resistor bodies different. The kit
   resistor keeps its body mismatch inside a B-source expression, which
   ngspice draws after every parameter of the netlist, so that value depends
   on how many devices the whole deck holds. The bias's node X (on Cx) then
   settles 16 to 25 mV away from its bias-only value (seeds 3 and 9), with an
   overshoot, in about 25 cycles, and within one run the pumps' charge follows
   it for more than 40 cycles. The old re-settling stopped when no bias node
   moved 2 mV in four cycles. At seed 3 that left the charge drifting by about
   1.5 ps a cycle, and the old check refused a spread of 2 ps over three
   cycles.
4. A bias node inside a logic stack (N1M) jumps by up to 2 mV from cycle to
   cycle in the pump deck, so a check on every bias node there measures that
   node and not the settling.

**Fix.** One transient a VI point. After one lead cycle, DIV runs 100 ps
behind REF for three cycles and then 100 ps ahead for three. The first cycle
at each offset is skipped, because the charge is still 0.05 to 0.23 fC away
then. The static phase error is the root of the line through the two mean
charges per cycle. The bench refuses a figure and prints none when the two
measured cycles at an offset differ by more than 15 ps of charge, the slope
is not positive and finite, the root lies beyond 1 ns, or VI leaves its
hold. At a nominal corner one more run at the lock point's root gives the
spur over its last cycle, and the charge left at that root must also stay
under 15 ps. The two measured cycles at an offset are a pair, so an
alternation from cycle to cycle cancels in their mean.

The line's root misses the zero-charge offset because the pump's slope is
not the same on the two sides of zero offset. A sweep in one run at tt, VI
0.45 V, trim 51 gave 37.6 µA above zero and 31 to 35 µA below, with the root
of the ±100 ps line at +5.0 ps and zero charge at +11.9 ps. The spur run
measures that miss at the lock point, as residual_ps_lock (−3.3 ps at tt,
−8.1 ps at ss, −6.2 ps at ff). Against the old search, which converged
within 2.5 ps, the new roots lie up to 9.9 ps away. The lock voltage and
trim also moved with the ring runs of benches/loopbench.py (tt trim 49 to
50).

The deck keeps `reltol=1e-4`. Adding `trtol=1` moved the roots at tt by
0.3 ps and nearly doubled the time of a cycle. `trtol=1` with the default
`reltol` moved them by up to 3.3 ps, and the default options let the charge wander by
0.8 fC over five cycles. The bias-only run is 80 cycles instead of 110,
because at 80 cycles no bias node moves more than 0.02 mV in four cycles at
tt, ss and ff.

Under mismatch the bench runs the three VI points alone at trim 51 and band
34, the band that holds 800 MHz at tt, so there is no ring search, Kp, lock
point or spur. The bias settles again in the pump deck for 28 cycles at a
2 ns step limit, with the pfd's REF input tied low so that the pumps idle.
Its bias node voltages start the three points, each from its own operating
point, and the run is refused when the pumps' reference lines IREF_I and
IREF_P move more than 0.2 mV over its last four cycles. The ten seeds gave
0.009 to 0.098 mV.

The table gives the root against a reference on seeds 3 and 9. In the
reference the bias settled for 48 lead cycles of the 0.45 V run, and the
0.85 and 1.25 V runs started from its state at the end. Each cell is the
deviation at 0.45 / 0.85 / 1.25 V, in ps. Without a second settling the roots
move by 3 to 10 ps, and more lead cycles make it worse, so the settling stays
but runs once and longer. A settling of 12 or 16 cycles ends in the X node's
overshoot and can be worse than none.

| bias state at the points | seed 3 | seed 9 |
|---|---|---|
| bias-only run, 1 lead cycle | +3.8 / +6.5 / +2.8 | +9.7 / +9.3 / +5.1 |
| bias-only run, 4 lead cycles | +15.2 / +18.4 / +20.3 | +41.5 / +52.8 / +64.9 |
| old re-settling, 16-cycle runs to 2 mV | −3.6 / −4.4 / −5.4 | +1.2 / −0.2 / −0.2 |
| pump deck 12 cycles, pfd running | −3.4 / −4.5 / −5.2 | −7.7 / −12.8 / −16.6 |
| pump deck 20 cycles, pfd running | −1.7 / −2.1 / −2.8 | −1.5 / −2.7 / −4.0 |
| pump deck 28 cycles, pfd idle (the bench) | −1.3 / −0.2 / −0.3 | 0.0 / −0.3 / −0.2 |

At 0.45 V under mismatch the pump's own charge alternates by up to 0.06 fC
from cycle to cycle and takes tens of cycles to die away, which limits the
first point to about ±3 ps whatever the bias does.

The bench reads its raw files and takes its integrals, the spur's
fundamental and spur_dbc from benches/measure.py.

**Run.** `signoff sim signoff/kokloop.toml pump --corner tt --samples 10 -j 3`
(tt and the ten seeds) and `signoff sim signoff/kokloop.toml pump --corner ss
--samples 0 -j 1` and the same at ff, with the last committed bench and with
the new one. The comparisons above were made by hand, with `python3
benches/pump.py` and the SIGNOFF_* variables of those run folders, with the
bench's constants changed. Times are each run folder's wall time from
`tools/bench_times.py`, on a shared 8-core host with a load average of 1 to
9 from other work and with three runs at once (the old ss and ff two at
once), so a time on an idle core is lower.

| run | static_phase_error_ps | spur_dbc | time (min) |
|---|---|---|---|
| tt | 14.18 / 12.06 | −62.65 / −63.32 | 13.1 / 3.9 |
| ss | 28.83 / 21.23 | −63.88 / −64.97 | 9.5 / 3.5 |
| ff | 24.85 / 32.21 | −69.41 / −67.50 | 13.1 / 4.2 |
| seed 1 | 11.39 / 7.48 | | 14.6 / 2.6 |
| seed 2 | 73.17 / 71.76 | | 15.3 / 2.7 |
| seed 3 | refused / 132.71 | | 7.1 / 2.6 |
| seed 4 | 82.93 / 81.54 | | 13.5 / 2.6 |
| seed 5 | refused / 295.23 | | 9.6 / 2.6 |
| seed 6 | 51.73 / 56.63 | | 13.0 / 2.9 |
| seed 7 | 35.75 / 29.01 | | 13.4 / 3.0 |
| seed 8 | refused / 104.34 | | 8.4 / 3.2 |
| seed 9 | refused / 178.55 | | 10.7 / 3.1 |
| seed 10 | 28.50 / 39.57 | | 13.7 / 2.8 |

Each cell gives the old bench's value, then the new one's. The 13 runs took
155.2 core-minutes before and 39.7 after. A refused seed stopped early, so its
old time is short. The nominal runs meet their 5 minute target. A seed takes
2.6 to 3.2 minutes here (2.4 minutes by hand on a lightly loaded host), of
which the second bias settling takes 40 to 75 s, so the seeds miss their 2
minute target and the whole set misses 30 core-minutes by about 10. Every seed
now gives a figure, and seeds 5 (295.2 ps at VI 1.25 V) and 9 (178.6 ps) miss
the 150 ps limit. The row static_phase_error_mismatch is therefore measured
and missed rather than pending.
