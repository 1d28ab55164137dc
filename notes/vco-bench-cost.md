# vco bench: up to 6.6 minutes a run with the band hold check, and a table read from the first periods

**Symptom.** The vco bench became a command bench (`benches/vco.py`) that
adds the band hold check, the supply push and the count of falling code steps
to the band table. Its first form took 4.9 and 4.3 min at tt −40 and 125 °C,
4.0 and 4.2 min at ss, and 5.9 and 6.6 min at ff, against 6 min a run. The
band hold check alone ran 24 … 72 more table points and 13 … 23 secant points
a run. Separately, the table is measured from the first period after the kick
that starts each run, and the phases and lock benches had found the ring up to
1 % fast there.

**Cause.** Three things, found from the run folders and from scratch runs.

1. Every table run lasted 3.5 guessed periods (3.85 of the ring's own), but
   the third rising crossing of S1P, the last one measured, came within 2.25
   periods of the kick in every run at all six points.
2. Cold runs need more Newton iterations a time point: the table takes about
   1.8 s a point at ff −40 °C against 0.9 s at ff 125 °C, and a point at
   VI = 0.36 V at ff −40 °C took 16 iterations a time point (5239 for 321).
   The kept bands of a hot run are run cold, so ff 125 °C spent 163 s on its
   68 band ends at −40 °C. No other solver option tried (`klu`, `itl4`,
   `abstol`, `vntol`, `chgtol`) made that point faster, and `bypass=1` saved
   a third of its time but moved its frequency by 0.35 %.
3. The kick (S1P low, S1N high) pushes the bias lines away from their running
   level, and they return with a time constant of about 3.5 ns, longest in the
   low-current bands with the MIM out. Reference runs of every band at tt
   25 °C for 16 ns after the kick (scratch copies of the bench's deck,
   schematic) give the table's period as fast as +5.0 % at VI = 0.45 V and
   +4.3 % at 1.25 V in bands 32 … 39, +1.2 … +1.6 % in bands 0 … 15 at
   0.45 V and within 0.1 % in bands 48 … 63 at 1.25 V. In band 34 the bench's
   kick and a current pulse still differ by 0.2 % after 70 ns, a slower mode
   whose size depends on the kick.

**Fix.** Table runs stop at 2.6 guessed periods, which still holds the third
crossing when the guess is short of the period by 13 %. Since nothing after
that crossing feeds back, the tables came out equal to the last digit at
ff −40 °C, ff 125 °C and ss −40 °C. At ss 125 °C band 0's first run, from a
5 ns guess against a 6.8 ns period, no longer reaches its third crossing and
is repeated at the usual step of 1/52 of 1.1 periods instead of being taken at
a finer one, so f_low moved from 147.67 to 147.55 MHz and bands 1 … 12 at
0.45 V by 0.01 … 0.09 %. The secant on VI stops once a point lies within
0.5 % of its target instead of 0.2 %, which moved tt −40 °C's worst margin from
−0.3281 to −0.3251 V and no other figure. The runs now take 3.0 … 4.7 min.

The table is still read from the first period after the kick. Measured once
two successive periods agree within 0.05 % (within 0.2 % of settled in the
reference runs), a point takes 8.2 periods on average at VI = 0.45 V and 6.2
at 1.25 V, against 2.9 now, which at the table's cost at ff −40 °C (185 s
in the final run) would leave no time for the band hold check within 6 min. The item
vco-settled-periods stays in signoff/pending. The slow bands show the
table's numerical spread as well. With the old tap stand-in in place of
`spice/divtap.sp`, bands 6 … 63 moved by at most 0.001 %, since the taps sit
behind the phase buffers, but bands 0 … 5 at 0.45 V moved by up to 0.4 %,
because their runs start from a 5 ns guess and the step of each run follows the
period of the one before. ff −40 °C's f_low of 399.46 MHz lies 0.13 % under its
400 MHz limit, inside that spread.

The bench was checked against the deck it replaces, with the old stand-in
tap: every band at tt −40 °C within 0.001 % except bands 0 … 5 (up to 0.17 %),
the same band 800 and VI for 800 MHz (1.0794 V), and from that run's printed
frequencies a ring gain of 104.96 against 104.97 MHz/V and Kp/K of 0.3908
against 0.3908. The frequencies that a run measures at the other temperature end
agree with that end's own run within 0.12 % (tt, ss and ff, both ways), so
the header's `.temp` line really sets the devices' temperature.

**Run.** `signoff sim signoff/kokloop.toml vco --corner tt --at temp=-40,125
-j 2`, then `--corner ff,ss --at temp=-40,125 -j 2` with the first form and
with the shorter runs, and the final `--corner tt,ss,ff --at temp=-40,125
-j 2`. Times are each run folder's wall time from `tools/bench_times.py`, two
runs at once on a shared 8-core host with a load average of 1 to 6 from other
work.

| run | first form (min) | final (min) |
|---|---|---|
| tt −40 °C | 4.9 | 3.3 |
| tt 125 °C | 4.3 | 3.0 |
| ss −40 °C | 4.0 | 3.2 |
| ss 125 °C | 4.2 | 3.3 |
| ff −40 °C | 5.9 | 4.5 |
| ff 125 °C | 6.6 | 4.7 |

The six final runs took 21.9 core-minutes. The deck that the bench replaces
took 3.0 min at tt −40 °C on the same host.
