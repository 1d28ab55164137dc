# ring: band legs carried 17 % more than their width ratio

**Symptom.** The first re-biased ring mirrored its base leg (W 20.16, L 2)
from the IBAND diode (W 2.84, L 2). At tt, IBAND = 9.5 µA, the base carried
78.9 µA where the ratio gives 67.4 µA, and band 32 ran at 750 MHz at
VI = 0.45 V instead of the 660 MHz planned from the ring's current table.

**Cause.** The kit's nfet threshold depends on the drawn width (the
`delvto` term scales with 1/W), so a narrow diode and a wide leg are not a
ratio at all. The error also moves with the corner.

**Fix.** Every mirror in the ring is built from one unit, W 0.84 L 2, with
`m=` for the count: the diodes (IBAND 3 units, VINC 4, VTAIL 2, VTUNE 3), the
legs and the pair's tail. The same unit is copied into the benches' IREF_B
load, so the bias block sees the ring's diode.

**Run.** `signoff sim benches/blocks.toml ring_tb --corner tt` with the
base leg as one device W 20.16 (operating point of `xring.xlfbase`).
