* divtap -- an equal dummy of the divider's clock input, one on each of the
* seven phase-buffer taps that do not clock the divider (design review R6), so
* that every tap, buffer and ring node is loaded alike.
*
* Ports: CK VDD VSS
*   CK       the phase buffer's OUTD tap
*   VDD,VSS  1.8 V supply (the divider's), ground
*
* It copies the divider's input stage exactly: the inverter that CK sees (n 0.84
* / p 1.68 um, the divider's XCK1) and, as that inverter's load, the second
* inverter (n 2 / p 4 um, the divider's XCK2) with its estimated wire, so the
* first inverter's Miller load on CK is the divider's too. The second stage's
* output is left with its own estimated wire only (the divider's drives the
* flops; that load sits behind a gain stage and does not reach CK).
*
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um (single finger).

.subckt divtap CK VDD VSS
* first stage: the divider's XCK1, the one gate CK sees
XN1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* est. wire: CKB, as in the divider
CwCKB CKB VSS 1f
* second stage: the divider's XCK2, the first stage's load
XN2 CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* est. wire: CKI
CwCKI CKI VSS 4f
.ends divtap
