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

BRINGUP_TABLE
