# Lock bench: the whole transistor loop does not fit one CI run

**Symptom.** Judged over 64 reference cycles once settled, the whole
transistor loop at tt needs about 1.5 µs from its 1 ns start and ran 1.9 µs
in 44.5 minutes of one thread (`make lock`, a machine loaded to about 7 of its
8 cores), against 40 minutes for any one CI run and 110 core-minutes for the
four transistor benches together. The first loop's 1.5 µs took 32 minutes in
its CI run.

**Cause.** Every block is evaluated at every time point, and the ring sets a
25 ps step (50 a period) throughout. Idle blocks cost as much as switching
ones: the bias, both pumps, the detector and the divider hold about two thirds
of the devices.

**Fix.** CI runs the specification's two-run form at tt. A settling run keeps
the bias, detector, pumps and filter on transistors around an oscillator and
divider fitted to the corner's own ring runs (f0, Ki, Kp and curvature at the
lock point, the ring's port capacitances from an ac run), from a 1 ns start
until the error has held within 100 ps for 64 cycles. Ten reference cycles of
the whole transistor loop then start from its state with REF 200 ps ahead.
The bench fails unless every divider period holds 16 ring periods and the
loop corrects towards REF. `make lock` keeps the whole run.

**Runs.** At tt, schematic, both on the loaded machine:

| run | start | held from | figure | mean | VI slope | power | time |
|---|---|---|---|---|---|---|---|
| whole loop (`make lock`) | 1000.2 ps | cycle 12 | 80.1 ps | −29.8 ps | −1.03 mV/µs | 8.383 mW | 48 min |
| two-run form (`signoff sim signoff/kokloop.toml lock --corner tt`) | 1000.4 ps | cycle 43 | 97.4 ps | −41.6 ps | −0.86 mV/µs | 8.391 mW | 14.6 min |

The figure is the greatest |error| over the 64 held cycles. In the two-run
form the power comes from the ten-cycle run, whose errors went 197, 122,
97 ... −6, −18 ps with every divider period at 16 ring periods. The settling
run undershoots to −130 ps at cycle 28 where the whole loop settles without
undershoot, so the two-run figure is the more pessimistic of the two. That
difference belongs to the model's agreement with the transistors.
