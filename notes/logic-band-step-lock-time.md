# logic: lock after 40.7 µs when the first band is refused

**Symptom.** With the ring's gain at half the nominal (the logic bench's
`gain_low` cases, model with hand-written parameters) lock came 40.7 µs after
reset at N = 16, over the specification's 40 µs. The search's band failed the
margin check at VI's top end, and the neighbour band needed a whole second
calibration.

**Cause.** A calibration took both 256-cycle counts before it judged the band,
so a refused band cost 13.5 µs. The search ran at tap 4 (0.91 V), above the
middle of VI's range, and a ring that compresses at high VI then tends to
leave too little room above the lock point.

**Fix.** The calibration counts first at the end where the band is more likely
to miss (below the target at mid-range, or the end that failed before a
step), and refuses the band after that one count when it misses. The search
and the safe preset use tap 3 (0.79 V). The `gain_low` cases then locked at 28.1 to
29.5 µs. With the pumps' settle time (register SETTLE) now 2 µs in place of
160 ns, they lock at 29.0 to 29.7 µs and every lock case of the bench by
30.7 µs.

**Run.** `signoff sim signoff/kokloop.toml logic --corner tt`; the symptom
with the calibration counting tap 0 then tap 7 and the search at tap 4.
