# ring benches: the band reference run took most of the bench's time

**Symptom.** The first ring_tb was still in its 3.4 µs bias run at −40 °C
(tt) after 80 s, where the bias block alone takes under a minute. Its 125 °C half then
stopped with "no oscillation from the latched state" at band 0,
VI = 0.45 V.

**Cause.** The bias run simulates the whole deck, and the ring, fed 9.5 µA
from IBR, oscillated through it at a few hundred ps a step for 3.4 µs. The
stop came from the guessed period carried over from band 63 (0.7 ns): three
doublings did not reach band 0's 3 ns at 125 °C with the latched start.

**Fix.** IBR is zero during the bias run, so the ring stands still, and is
set to the measured IREF_B afterwards with the bias parked (PD high). Each
band's guess starts again from 2.5 ns, with four tries. The vco and phases
benches take IREF_B the same way.

**Run.** `signoff sim benches/blocks.toml ring_tb --corner tt`.
