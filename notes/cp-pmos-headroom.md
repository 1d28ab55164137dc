# cp: the source side ran out of headroom at OUT = 1.25 V

**Symptom.** cp_tb, first cut: at OUT = 1.25 V the source current fell 7…8 %
at TRIM = 127 (tt 141 against 152 µA), and at ss after the first fixes it was
still 4…5 % low; at TRIM = 16 the source then moved 6 % over OUT.

**Cause.** Three things, found one after another from node voltages:
1. The kit's `pfet_01v8` at L ≥ 0.5 µm needs |VGS| ≈ 1.0…1.2 V at these
   currents (a quick characterisation deck), so only `pfet_01v8_lvt` (L ≥ 0.35)
   fits the source stack at 1.71 V.
2. The steering PMOS (W 4, L 0.35) dropped 0.22 V at 150 µA, leaving the
   cascode in triode.
3. The cascode-gate bias diode (one narrow long PMOS) tracked the cascode
   poorly: at one size the mirror sat at VSD 0.47 V (no room for the
   cascode), at another at 0.13 V (mirror in triode: the source's output
   resistance collapsed and the current moved 6 % over OUT).

**Fix.** All analog PMOS are `pfet_01v8_lvt`; steering PMOS W 16 / L 0.35
(about 0.06 V at 130 µA); PMOS mirror unit W 4 / L 2, cascode unit W 4 / L 1;
VCP from a PMOS diode of the cascode's length at 1/8 of its width
(W 0.5 / L 1) at 2 units, which leaves the mirror about 0.2 V (W 1.6 left it
0.13 V, in triode).
A longer cascode (W 8 / L 2) was tried and was worse (mirror pushed toward
triode); reverted.

**Run.** `signoff sim benches/blocks.toml cp_tb --corner ss` (schematic): TRIM 127 at
OUT = 1.25 V 126.5 against 129.4 µA sink (2.3 %); worst mismatch 2.93 %, at
TRIM 16, OUT = 0.45 V, where the source is still 2.4 % above its mid-range
value: the margin to the 3 % limit is thin and the source's output
resistance at low OUT is the place to gain it.
