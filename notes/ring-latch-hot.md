# ring: the common-mode latched state holds at 125 C

**Symptom.** Started from S1P = S1N = 1, S2 = 0, S3 = 1, S4 = 0 with S1N
50 mV low, the re-biased ring left the state within 1.5 to 3.3 ns in every
band that ring_tb measures at tt −40 °C, but stayed in it for the whole
40 ns at 125 °C: band 63 at VI = 0.85 V and band 0 at 0.45 V, at tt and at
ss (schematic). The ring as it stood before the re-bias (band legs gated
at VDD) held the state in band 63 at tt −40 °C, tt 125 °C and ss 125 °C, and
left it after 39.8 ns in band 0 at tt 125 °C.

**Cause.** In the latched state both halves of every stage sit on the same
rail, and only the cross-coupled latch (0.42 of the main inverter) amplifies
their difference. Hot, against the starved main inverters, its gain round
the ring is under one, so the 50 mV does not grow.

**Fix.** A latch of 0.6 of the main inverter (PMOS 4.8,
NMOS 2.4) left the state at tt 125 °C in 1.16 ns in band 63 and in 5.3 ns in
band 0 at VI = 0.45 V, and at ss 125 °C in 1.15 ns in band 63 (same
currents from IREF_B). The price is the top of the range: band 63 at
VI = 0.85 V ran at 1085 MHz against 1229 MHz at tt 125 °C, and 941 MHz
against 1053 MHz at ss 125 °C, where f_high already misses 1.25 GHz
(notes: ring-band-drift-attempts). The stage's strength must be raised
with it.

**Run.** `signoff sim benches/blocks.toml ring_latch_tb --corner tt --at
temp=-40,125`, and with `--at band=0 --at vi=0.45`; the 0.6 latch on a copy of
spice/ring.sp.

Applied with CA and CB 10 % larger and the plates held at VDD/2:
ring_latch_tb in band 63 at VI = 0.85 V leaves the state in 0.90 ns at tt,
1.14 ns at ss 125 °C and 0.83 ns at ff −40 °C (schematic). f_high at ss
125 °C fell to 980 MHz on
the vco bench (notes: ring-band-drift-attempts, attempt 7); the stage's
strength is not yet raised with it.

**Run (fix).** `signoff sim benches/blocks.toml ring_latch_tb --corner
tt,ss,ff -j 2`.
