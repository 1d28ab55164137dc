# ring: a band kept at one temperature end misses its target at the other

**Symptom.** The vco bench's band hold check missed targets at all six points.
Of the nine targets 400 … 800 MHz, 7 were missed at tt −40 °C, 6 at tt 125 °C,
5 at ss −40 °C, 6 at ss 125 °C and all 9 at ff −40 °C and ff 125 °C. The worst
margins ran from −0.32 V (ss 125 °C) to −0.40 V or lower (tt 125 °C, ff at
both ends). At tt −40 °C, for example, the search can keep bands 12 … 15 for 650
MHz, and the best of them, band 15, needs VI = 1.575 V at 125 °C. Going the
other way, the best bands kept at tt 125 °C need VI of 0.22 … 0.40 V at −40 °C
for five of the targets. At ss −40 °C no band is kept at all for 500 and 600
MHz, because band 16 and band 32 each miss the keep rule by 0.03 … 0.05 V of
VI.

**Cause.** At a fixed band and VI the ring's frequency falls by 24 … 31 % at
VI = 0.45 V and by 9 … 24 % at 1.25 V from −40 to 125 °C at tt (per-band drift
lines of the tt −40 °C run), and by 24 … 33 % at ff. The search keeps a band
only 14/256 (5.5 %) inside its span at each end of VI, so a band kept at one
end sits outside the target at the other. The drift also differs at the two
ends of VI (at ss, +21 … +42 % at 0.45 V and +3 … +23 % at 1.25 V from 125 to
−40 °C), so a band's span changes shape as well as position. The bands span 10
… 63 % of their frequency over VI's range (at least 10 … 23 % at each point),
too narrow to absorb a drift of 25 % with any margin.

**Fix.** None yet: the bench now measures the miss, and the answer lies in
the ring or the search. The ring's band current could track temperature so
that the frequency at fixed VI drifts by less than the margin, the bands could
be made much wider with a larger MARGIN, or the logic could search again when
VI reaches the end of its range. The row
band_hold stands in signoff/pending.

**Run.** `signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at
temp=-40,125 -j 2` (schematic: ring, eight phase buffers, divider taps, lane
loads). Each run's log lists the bands kept for every target, each kept band's
frequency at the other temperature end and its drift in %, and the secant on
the best band.
