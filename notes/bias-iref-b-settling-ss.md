# bias: IREF_B settles in 2.3 µs at ss

**Symptom.** bias_tb at ss (125 °C) gave settle_b_us = 2.30 against the
block's 2 µs budget, and ripple_b_pct = 0.135 % against 0.05 %. At tt and ff
IREF_B settles in 1.79 and 1.20 µs with 0.010 and 0.018 % ripple
(schematic).

**Cause.** The ripple figure is the end of the settling: bias_tb reads
IREF_B over 2.8 … 3.0 µs, and at ss the loop is still moving there. A run of
the bias alone to 6 µs at ss 125 °C gives 0.002 % over 5.6 … 5.8 µs and the
1 % band reached at 2.41 µs. The loop itself is slower at ss (high R and
C in the filter sections and the compensation, a slower AB), and it starts
from PD with G5 and G7 at VDD.

**Fix (not yet made).** A faster AB loop (twice its tail, with Cc halved) or a
smaller Cx2 would bring the settling within 2 µs; the ripple is met once
settled.

**Run.** `signoff sim benches/blocks.toml bias_tb --corner tt,ss,ff -j 1`; the
6 µs run is the bias with its three load diodes alone (REF and PD as in
bias_tb), `tran 0.2n 6u`, read over 5.6 … 5.8 µs.
