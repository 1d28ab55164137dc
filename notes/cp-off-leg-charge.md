# cp: off trim legs shared charge with the summing node

**Symptom.** cp_tb at ss (first cut): the sink current at TRIM = 16 fell to
15.68 µA at OUT = 0.45 V against 16.3 µA at 0.85 V (mismatch 6.8 %), and
every pulse had a slow tail (15.4 → 15.75 µA over 3 ns). TRIM = 127 did not
show it.

**Cause.** Each trim leg was switched only at its source (TRIM switch in series
at the source side). An off leg kept its mirror and cascode biased, with the
nodes between them floating; the cascode still conducted whenever SN dropped
below its gate minus VT, so the off legs' inner nodes (up to 111 units of
diffusion and gate) followed SN through the cascode at each steering edge and
gave their charge back slowly through leakage. The fewer legs on, the larger
the share of that charge (worst at TRIM = 16), and the hotter, the slower.

**Fix.** The same T(k) AND EN signal now also switches each leg's cascode
gate: to VCN / VCP through a kit transmission gate when on, to VSS / VDD when
off, so an off leg is cut from SN / SP. The TRIM switch stays at the source
side.

**Run.** `signoff sim benches/blocks.toml cp_tb --corner ss` (schematic): TRIM 16 sink
at 0.45 V 16.25 µA, against 16.27 µA at 0.85 V, after the fix.
