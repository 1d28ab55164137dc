# logic: flop clock power over the logic's 0.5 mW

**Symptom.** The first complete `kokloop_ctrl` synthesised to 413 flops
(`yosys -p 'read_slang rtl/*.sv; synth -top kokloop_ctrl; stat'`). Every
sky130hd flop takes about 0.041 pJ on its clock pin each REF cycle (the tt
1.80 V library's CLK internal power, rise plus fall), about 2 µW at 50 MHz, so
the flops' clocks alone came to about 0.85 mW against the logic's 0.5 mW. This
is an estimate from the library, not a routed figure.

**Cause.** Wide registers that held copies of one value: a second count and a
compare register in the count reader, a 19-bit restoring divider with its own
dividend copy, the sequencer's copy of TRIM, two neighbour counts in the band
search, and a count synchroniser clocked every cycle.

**Fix (partial).** TRIM and the lock tap come from a successive approximation
against a product (7 and 3 cycles), the count is sampled only after the gate
closes and taken when both synchroniser stages agree, and the copies are gone:
309 flops, about 0.63 mW of flop clock. Of these, 253 have a clock enable, and
Yosys's `clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK` after `synth`
moves them behind 52 kit clock gates, leaving 56 flops clocked every cycle.
Whether the routed logic meets 0.5 mW rests on that step in the flow, which is
not run yet.
