# ring: the plates' hold node collapsed in level 1

**Symptom.** VPL, which holds the 16 off plates through 150 kΩ each, came
from a 203 kΩ / 203 kΩ divider, about 100 kΩ of source. In level 1 the
eight CA plates are grounded by their switches, which loads VPL with
18.75 kΩ, so VPL fell to about 0.14 V and the floating CB plates swung to
about −0.6 V, forward-biasing their switches' junctions every cycle. The
plate check had run only in a level-2 band, where no plate is grounded.

**Cause.** A resistive divider cannot source the 48 µA (level 1) or 96 µA
(level 0) that the grounded plates' resistors draw.

**Fix.** VPL is a native source follower (W 40, L 1) from a divider tap at
0.64 VDD, with one IBAND unit as its idle load and 0.25 pF on each side.
Over 265 … 300 ns of a 300 ns run at tt (IREF_B 9.513 µA, VI = VP = 0.45 V):

| band (level) | VPL | plates, least … most | f at 20 ns | f settled | last 40 ns |
|---|---|---|---|---|---|
| 8 (0) | 0.773 V | −0.085 … +0.075 V, all grounded | 350.26 MHz | 350.25 MHz | 0 % |
| 24 (1) | 0.804 V | CA grounded −0.044 V; CB floating from +0.093 V to 1.61 V | 500.12 MHz | 500.14 MHz | 0 % |
| 40 (2) | 0.897 V | +0.107 … 1.77 V, all floating | 702.36 MHz | 702.35 MHz | 0.001 % |

No plate reaches the −0.3 V where its junction would start to conduct, and
both level-0 and level-1 bands are settled within 0.05 % long before 300 ns.
A grounded plate dips below VSS only by its switch's drop.

**Run.** `signoff sim benches/blocks.toml ring_band_tb --corner tt --at
band=8,24,40 --at vi=0.45 --at iband=9.513 -j 3` (schematic; band 40 with
the deck's first windows at 280 ns).
