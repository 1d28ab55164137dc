# div: first cut counted only to 1.8 GHz at tt

**Symptom.** The first complete divider (decoded terminal count) passed every
check at tt 800 MHz but its highest correct CK was 1.8 GHz at tt (design bench
`div_tb`, `signoff sim benches/blocks.toml div_tb --corner tt`, schematic); at 1.9 GHz
DIV gave one edge and then none. Scaled by the usual ss (125 C, 1.71 V) slow-down
that is about 1.1 GHz, short of the 1.2 GHz the divider must reach at ss.

**Cause.** The counter ran correctly at 1.9 GHz; the DIV flop missed the terminal
count. TC was decoded (NOR3 of three counter bits, then an inverter) from flops
clocked three inverters after A fell, and the DIV flop's first stage, a
three-high p stack, can only charge while CK is low. The path from the CK edge
that drops A to TC settled took about 0.8 ns of the two CK periods (1.05 ns),
leaving less than the low half of CK for the DIV flop's stage 1. The prescaler's
modulus control MC was decoded the same way and had the same margin.

**Fix.** TC and MC are registered: the flops take TCB' = NOT(state == 2) and
MCB' = NOT(s AND state == 3), so each arrives one clock-to-output after the
counter clock with no gate after it; the counter clock is one inverter after A
(it was three), and A's TSPC output stage was enlarged (p 2 / n 1.26) to carry
that inverter. The multiplexers get buffered copies of TC so that TCB loads only
the DIV flop. A debug run at tt 2.1 GHz then divided right, and the design bench
(`signoff sim benches/blocks.toml div_tb --corner tt,ss,ff`, schematic) gave fmax_ghz =
3.3 at tt, 2.4 at ss (125 C, 1.71 V) and 4.0 at ff (-40 C, 1.89 V; the top of the
bench's search grid), with N = 11 -> 9 exact at 1.2 GHz at ss and 2.4 GHz at ff.
