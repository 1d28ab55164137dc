# kokloop — block interfaces

The electrical contract between the analog blocks, fixed before the first-cut
circuits were drawn. Ports and their order are those of the architecture plan
("Blocks" table); this page adds levels, currents and ranges. Every block is one
`.subckt` in `spice/`, SKY130 kit devices only.

## Common

| item | value |
|---|---|
| supply | VDD 1.8 V (1.71 … 1.89 V), VSS 0 V; one supply for every block |
| temperature | −40 … 125 °C |
| corners | tt 1.8 V 25 °C; ss 1.71 V 125 °C high R and C; ff 1.89 V −40 °C low R and C |
| devices | `sky130_fd_pr__nfet_01v8`, `__pfet_01v8` (and `_lvt` where a low threshold is needed), `__cap_mim_m3_1` (W, L in µm), `__res_xhigh_po` / `__res_high_po` (poly), `__res_generic_m3` (wire) |
| junctions | every MOS carries `ad as pd ps`: a single-finger device of width W gets ad = as = 0.29·W, pd = ps = 2·(W + 0.29) µm; a device of nf fingers shares inner diffusions |
| wire loads | until a block is drawn, each net that leaves a device carries an estimated wire capacitance, a plain `C` marked `* est. wire` beside it |
| logic levels | every digital control input (B, T, N, EN, PRESET, PRE, PD, RSTB, CALEN, CALCLR) is CMOS, 0 or VDD, static while the loop runs |

## Loop quantities

| quantity | node | range |
|---|---|---|
| integral control | VI | usable 0.45 … 1.25 V at every corner: the pumps' compliance, the ring's tuning range within a band, the VP0 buffer's input range |
| proportional control | VP | VP0 ± the proportional ripple; VP0 follows VI |
| ring gain | K = Ki + Kp | rad/s/V at the band's lock point; Kp/K ≈ 0.4, a ratio of device widths |
| reference current, integral | IREF_I | ≈ 10 µA at tt (fref·Csc·VR), sourced by `bias` into the pump's IREF pin |
| reference current, proportional | IREF_P | ≈ 20 µA at tt (VR/Rb), sourced by `bias` into the pump's IREF pin |
| band reference current | IREF_B | ≈ 9.5 µA at tt (fref·Csb·Vgs), falling about 26 % from −40 to 125 °C, sourced by `bias` into the ring's IBAND pin |
| pump current | cp OUT | I = IREF·TRIM/16, TRIM = T[6:0] = 16 … 127 |
| C1 | VI to VSS | ≈ 60 pF kit MIM |
| Rp ∥ Cp | VP to VP0 | ≈ 18 kΩ poly ∥ ≈ 0.7 pF (VP's own capacitance included) |

## Blocks

**pfd** — REF DIV UP UPB DN DNB PERR VDD VSS. NAND tri-state phase-frequency
detector with reset delay. UP high while REF leads, DN high while DIV leads; both
high for the reset pulse (200 … 600 ps over corners). UPB/DNB are the
complements, edge-aligned to UP/DN within 20 ps (they drive the pumps'
current-steering pairs). REF and DIV see alike input stages. PERR is a
registered flag, updated once a reference cycle: high for the cycle after one
whose |UP − DN| pulse difference exceeded the window. The window must stay above
the static-phase-error limit (150 ps) plus jitter at every corner, mismatch
included.

**cp** — UP UPB DN DNB IREF T0 … T6 EN OUT VDD VSS. One cell, used twice
(integral into VI, proportional into VP). IREF is a current sourced into the
cell (a diode-connected NMOS to VSS inside). Binary-weighted mirrors give
I = IREF·TRIM/16. Current steering: UP high steers the source current into OUT,
UP low steers it into a dump node that a replica amplifier holds at V(OUT); the
same for DN and the sink. EN low turns both currents off (OUT floats). Up/down
mismatch ≤ 3 % over OUT = 0.45 … 1.25 V.

**lf** — VI VP PRESET VPRE VDD VSS. C1 on VI; Rp ∥ Cp from VP to VP0; VP0 a
transistor unity-gain buffer of VI able to take the proportional pump's current
pulses; a transmission gate joins VI to VPRE while PRESET is high; leakage on VI
≤ 1 nA at 125 °C.

**ring** — VI VP IBAND B0 … B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS.
Four differential stages starved by one current. IBAND takes IREF_B into a
diode (3 units of W 0.84 L 2 at 0.5 … 0.8 V), and every band current is a
mirror of it, switched by the B bits: B5 B4 choose one of four levels (two
switched MIM capacitors and a current step), B[3:0] the current within the
level. VI and VP steer a reference tail in a native pair against VC ≈ 0.49·VDD,
so each band spans a like ratio; no current is set by a gate at VDD or a
logic level. Frequency rises with VI and VP, and with the code (at ff band
16 still starts just below band 15 at VI = 0.45 V: row code_monotonic, pending). Phases
P0 … P7 = S1P S2P S3P S4P S1N S2N S3N S4N.

**phbuf** — INP INN OUT OUTD VDD VSS. Differential to CMOS; OUT drives one lane
load, OUTD a small tap (P0's drives the divider, the other seven an equal dummy
of the divider's input).

**div** — CK N0 … N4 RSTB CALEN CALCLR DIV C0 … C13 VDD VSS. CK from P0's OUTD.
TSPC 2/3 first stage, static counter after, N = N[4:0] = 8 … 16, glitch-free at
a change of N. RSTB low holds the divider in reset. DIV is a CMOS clock at
fCK/N. Calibration: a 14-bit ripple counter C[13:0] on a ÷2 of CK, counting while
CALEN (retimed inside) is high, cleared by CALCLR, static when stopped.

**bias** — REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD VSS. PD high
powers it down. VR ≈ 0.9 V. IREF_I = fref·Csc·VR from a switched-capacitor resistor of
kit MIM clocked by REF; IREF_P = VR/Rb, Rb the same poly as Rp. Both are
sourced out of the pin into the pump's IREF diode (at 0.5 … 0.9 V). VPRE =
0.45 V + PRE·(0.8/7) V (eight taps spanning VI's usable range) as a ratio of the
ladder, able to charge C1 through the preset gate within 1 µs. Settles within
2 µs of start-up; fref ripple on IREF_I ≤ 1 %. IREF_B = fref·Csb·Vgs(MD), a
second switched capacitor on the same clock phases, with MD at a low density
so that IREF_B falls with temperature; its fref ripple stays under 0.05 %.

**lane_load** (bench cell) — IN VDD VSS (the plan lists IN VSS; the samplers' inverters need their supply, so VDD is added). A lane's clock spine: a π of 400 µm met3
(47 Ω, 35 fF each end) and four sampler clock inputs, each a kit inverter
n 1 µm / p 2 µm, L 0.15 µm.
