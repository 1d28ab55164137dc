# div: the counter did not count down (period 18 instead of 16)

**Symptom.** First schematic run of the divider at tt, 800 MHz, N = 16: DIV came
every 22.5 ns (18 CK periods) instead of 20 ns. The counter state after the load
of M = 8 (1000) went to 1011, 0110, 1001, ... instead of 0111, 0110, 0101, ...
(a debug deck with the design bench's circuit, tt, schematic; the design bench
itself runs as `signoff sim benches/blocks.toml div_tb --corner tt`).

**Cause.** The next-state terms of bits 2 and 3 are b2 XNOR (b0 OR b1) and
b3 XNOR (b0 OR b1 OR b2); the load multiplexer (an AOI22 of complements) needs the
XOR of each, made as AOI22(x, y, NOT x, NOT y). For bits 2 and 3 the OR term and
its complement were wired to the AOI22 crosswise, giving the XNOR, so those two
bits took the complement of their next state. Bit 1's XOR was wired right, which
is why the count went wrong only from the first borrow into bit 2.

**Fix.** XG2 and XG3 take (b, OR, NOT b, NOT OR). The same run then gave 20 ns
(16 CK periods) with the first DIV edge on CK edge 2 after RSTB; the design bench
checks every period of N = 8, 9, 11 and 16 at every corner.
