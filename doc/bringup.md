# kokloop — bring-up of the first loop

The loop was first closed with behavioural stand-ins that have the plan's ports
and its two-path filter, then each block was swapped for its transistor cell, one
step at a time, each step a run of the same lock bench that must still lock. The
stand-ins are `benches/behavioural/standins.sp` (bench-only: they never enter
`spice/` or a signoff row); the steps are the benches of
`benches/behavioural/bringup.toml`, each run as

    signoff sim benches/behavioural/bringup.toml sN --corner tt

which runs `benches/lock.py` with the stand-ins named on its command line. Every
step runs the lock bench's procedure at typical (1.8 V, 25 °C): its own ring runs
find the band and the lock voltage VI0 (a stand-in ring has one band: 800 MHz at
0.85 V, 300 MHz/V, Kp/K = 0.4), the trim is set from the measured gain, the loop
starts at VI0 with the reference 1 ns ahead of the divider at the pumps' enable
(40 ns) and runs to 1.5 µs. The figure is the lock bench's `phase_error_ps`: the
greatest |DIV − REF| over the last 16 reference cycles, at the phase detector's
inputs.

## Loop numbers of the behavioural loop

From the stand-ins' values with the plan's full open loop G(s) (a calculation,
`python3 benches/behavioural/loopnumbers.py`, not a simulation):

| number | stand-ins | plan's target |
|---|---|---|
| fn | 0.502 MHz | 0.5 MHz |
| ζ | 1.41 | 1.4 |
| ripple pole 1/(2π Rp Cp) | 12.2 MHz | ≈ 12 MHz |
| closed-loop −3 dB bandwidth (full G(s), Td = Tref/2) | 2.04 MHz | ≈ 2.0 MHz |
| peaking (full G(s)) | 0.80 dB | ≈ 0.8 dB |

## Steps

Each row is one run at tt, schematic: `signoff sim benches/behavioural/bringup.toml sN --corner tt`
(step s7 is the lock bench itself). "Transistors" lists the blocks that are kit
transistors from `spice/` in that run; the rest are stand-ins.

| step | swapped in | transistors | initial error | phase_error_ps (last 16 cycles) | status |
|---|---|---|---|---|---|
| s0 | — | none | 996 ps | 32.9 ps | locks |
| s1 | pfd | pfd | 998 ps | 25.9 ps | locks |
| s2 | cp (both instances) | pfd, cp | 970 ps / 1001 ps | 2380 ps (first run) / 39.1 ps | the first run did not lock in 1.5 µs: the pumps were enabled 40 ns into the run under the running loop and their source side started 300 ns after their sink (notes: cp-enable-startup); with the pumps enabled before the loop it locks |
| s3 | lf | pfd, cp, lf | 970 ps / 997 ps | 2585 ps (first run) / 50.0 ps | the same cause; locks after the fix |
| s4 | bias | pfd, cp, lf, bias | 1263 ps | 58.0 ps | locks |
| s5 | div and its tap dummies | pfd, cp, lf, bias, div, divtap | 1121 ps | 73.9 ps | locks |
| s6 | phbuf | all but the ring | 997 ps | 55.5 ps | locks |
| s7 | ring: every block on transistors | all | 1691 ps | 42.1 ps | locks (`signoff sim signoff/kokloop.toml lock --corner tt`, and the CI run) |

The lock bench places the reference 1 ns ahead of the divider's first edge as a
run with the pumps off finds it; with the pumps on from the start, that edge came
0.69 ns later in step s7, so the whole-transistor loop started 1.69 ns off.

Steps s0 and s1 ran before the lock bench enabled the pumps ahead of the loop
(their stand-in pumps have no start-up of their own); s2 onwards, after. The
first whole-transistor run also found the phase detector starting with DN
active (notes: lock-pfd-initial-state); every run here starts it idle.

