* ring -- kokloop ring oscillator: four pseudo-differential current-starved
* stages, eight phases 45 degrees apart, two control ports, 64 bands.
*
* Ports: VI VP B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
*   VI       integral control, usable 0.45 ... 1.25 V (the pumps' compliance);
*            gate input only; frequency rises with VI
*   VP       proportional control; in the loop VP sits at VP0 = VI (the lf
*            buffer); gate input only; frequency rises with VP
*   B0..B5   band code, CMOS 0/VDD, static while the loop runs
*   S1P..S4N the eight ring nodes, rail to rail;
*            phases P0..P7 = S1P S2P S3P S4P S1N S2N S3N S4N
*   VDD VSS  1.8 V supply, ground
*
* Circuit.
*   Control to current: one bias branch sums, into a wide diode PMOS (VBP),
*     - the band's fixed current: a base NMOS of 8 units always on plus five
*       binary NMOS legs of 1, 2, 4, 8, 16 units gated by B0..B4 (long L: the
*       current is set by W/L and the band bits' CMOS high level);
*     - the control current: for each port a complementary pair of long LVT
*       devices, an NMOS pulling on VBP (its current grows with the port
*       voltage) and a PMOS feeding VBP beside the diode (it takes less of
*       the diode's share as the port rises). The NMOS gives the gain at the
*       top of VI's range, the PMOS at the bottom, so K stays moderate over
*       0.45 ... 1.25 V where an NMOS alone is off at the bottom (light
*       starving: the control moves a fraction of the band's current).
*       The pairs come in four groups: always on, and switched with B2, B3,
*       B4, so the control current grows with the band current; the higher
*       groups are weighted up because the ring compresses at high current
*       (more current buys less frequency there). The B2..B4 fixed legs carry
*       a few extra units that cancel their group's PMOS share at
*       VI = 0.45 V, so the code stays monotonic at the bottom of VI.
*       In every group the VP devices are 2/3 of the VI devices at the same
*       bias (VP0 = VI): Kp/K = 0.4 by widths (design review R5).
*   VBP is copied 4:1 into every stage's header PMOS, and through a quarter
*   scale branch (VBN) into every stage's footer NMOS: both edges of every
*   stage are starved by the same current, so both ports act on every stage.
*   Stage: two inverters (P and N halves) on the stage's starved rails, with
*   a cross-coupled inverter pair of 0.42 their strength that keeps P and N
*   complementary. Stages 2..4 take the previous stage crossed
*   (S(k-1)N -> SkP), stage 1 takes S4 straight: one differential inversion
*   round the loop, period = 8 stage delays.
*   Capacitor band: each ring node carries one kit MIM unit to VSS through a
*   kit NMOS switch, on when B5 = 0.
*
* Band code B[5:0], frequency monotonic in the code:
*   B5 = 0: MIM in (codes 0..31), B5 = 1: MIM out (codes 32..63);
*   B[4:0]: the band current, 8 + B[4:0] units (binary weights) plus the
*   control groups of B2..B4. The MIM unit puts band 31 (all current, MIM
*   in) just below band 32 (base current, MIM out) at both ends of VI.
*
* Budgets (design review R3, R4):
* power <= 4.5 mW at tt, 800 MHz; tt schematic with wire loads and the eight
* phase buffers covers about 250 MHz ... 1.6 GHz; adjacent bands overlap
* >= 50 % of the narrower span; a band spans >= 25 % over VI's range;
* K = 2 pi (250 ... 400) MHz/V at 800 MHz.
* Measured, schematic with estimated wire loads, vco bench (eight phase
* buffers, lane loads, divider-input stand-ins), VP = VI:
*   tt 25 C: 236 ... 1632 MHz, least overlap 69 %, K = 2 pi 346 MHz/V and
*     Kp/K = 0.395 at 800 MHz (band 33), ring 1.72 mW there.
*   f_low / f_high / least overlap, MHz, MHz, %:
*     tt -40 C 281 / 1734 / 52    tt 125 C 203 / 1497 / 76
*     ss -40 C 202 / 1370 / 26    ss 125 C 148 / 1243 / 73
*     ff -40 C 399 / 2207 / 66    ff 125 C 283 / 1744 / 77
*   Not met: 31 of the 64 bands span under 25 % at tt 25 C (least 14 %,
*   band 63; 10 % at -40 C): the ring compresses at high current. At 25 C
*   and 125 C band 32 starts 2 ... 6 % below band 31 at VI = 0.45 V, so the
*   code is not monotonic there (it is at 1.25 V, and at -40 C). ff -40 C
*   f_low is 399 MHz against the 400 MHz limit: no margin.
*   Starts alone from a 10 ns supply ramp (no initial condition) in bands 0,
*   32, 63 at VI = 0.45 V (ss -40 C, tt, ff 125 C).
* Control ports, gates only (tt, VI = VP = 0.85 V, ac at 1 MHz): VP 150 fF
* (B[4:0] = 0) ... 187 fF (B[4:0] = 31), VI 228 ... 280 fF.

* Junctions: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um.
* Wire loads are estimates until the cell is drawn (marked "est. wire").

.subckt ring VI VP B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS

* ---- control to current: the bias branch ----------------------------------
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; diode: wide so VBP stays near 1 V and the band legs saturate
* band's fixed current: W 0.42 L 8 is one unit (about 7 uA at tt)
XNB VBP VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; base, 8 units, always on
XNB0 VBP B0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 1 unit, on with B0
XNB1 VBP B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2 units, on with B1
XNB2 VBP B2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.1 L=8 ad=0.609 as=0.609 pd=4.78 ps=4.78  ; 4 units, on with B2, + 1 unit that cancels the B2 control group's PMOS share at VI = 0.45 V (monotonic code)
XNB3 VBP B3 VSS VSS sky130_fd_pr__nfet_01v8 W=4.62 L=8 ad=1.34 as=1.34 pd=9.82 ps=9.82  ; 8 units, on with B3, + 3 units that cancel the B3 control group's PMOS share at VI = 0.45 V (monotonic code)
XNB4 VBP B4 VSS VSS sky130_fd_pr__nfet_01v8 W=13.44 L=8 ad=3.898 as=3.898 pd=27.46 ps=27.46  ; 16 units, on with B4, + 16 units that cancel the B4 control group's PMOS share at VI = 0.45 V (monotonic code)
* control current: groups of complementary LVT pairs (long L: flicker,
* a gentle gm); VP devices 2/3 of the VI devices in each group
XNI0 VBP VI VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.15 L=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  ; VI, base group: always on; sized for a ~40 % span at the 8-unit base
XNP0 VBP VP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.77 L=4 ad=0.2233 as=0.2233 pd=2.12 ps=2.12  ; VP, base group: 2/3 of XNI0
XPI0 VBP VI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.15 L=4 ad=0.3335 as=0.3335 pd=2.88 ps=2.88  ; VI, base group: the PMOS twin, gain at the bottom of VI
XPP0 VBP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.77 L=4 ad=0.2233 as=0.2233 pd=2.12 ps=2.12  ; VP, base group: 2/3 of XPI0
XNS1 VBP B2 NS1 VSS sky130_fd_pr__nfet_01v8 W=1.45 L=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48  ; B2 group switch: its drop << the control devices'
XPS1 PS1 B2N VDD VDD sky130_fd_pr__pfet_01v8 W=2.9 L=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38  ; B2 group switch, p = 2 n
XNI1 NS1 VI VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.87 L=4 ad=0.2523 as=0.2523 pd=2.32 ps=2.32  ; VI, B2 group: on with B2; weighted up (compression)
XNP1 NS1 VP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.58 L=4 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; VP, B2 group: 2/3 of XNI1
XPI1 VBP VI PS1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.87 L=4 ad=0.2523 as=0.2523 pd=2.32 ps=2.32  ; VI, B2 group: the PMOS twin, gain at the bottom of VI
XPP1 VBP VP PS1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.58 L=4 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; VP, B2 group: 2/3 of XPI1
XNS2 VBP B3 NS2 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; B3 group switch: its drop << the control devices'
XPS2 PS2 B3N VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; B3 group switch, p = 2 n
XNI2 NS2 VI VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; VI, B3 group: on with B3; L 2 keeps VP small
XNP2 NS2 VP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; VP, B3 group: 2/3 of XNI2
XPI2 VBP VI PS2 VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; VI, B3 group: the PMOS twin, gain at the bottom of VI
XPP2 VBP VP PS2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; VP, B3 group: 2/3 of XPI2
XNS3 VBP B4 NS3 VSS sky130_fd_pr__nfet_01v8 W=10.8 L=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18  ; B4 group switch: its drop << the control devices'
XPS3 PS3 B4N VDD VDD sky130_fd_pr__pfet_01v8 W=21.6 L=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78  ; B4 group switch, p = 2 n
XNI3 NS3 VI VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6.5 L=2 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; VI, B4 group: on with B4; about twice its share, as the ring compresses at high current
XNP3 NS3 VP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.3 L=2 ad=1.247 as=1.247 pd=9.18 ps=9.18  ; VP, B4 group: 2/3 of XNI3
XPI3 VBP VI PS3 VDD sky130_fd_pr__pfet_01v8_lvt W=6.5 L=2 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; VI, B4 group: the PMOS twin, gain at the bottom of VI
XPP3 VBP VP PS3 VDD sky130_fd_pr__pfet_01v8_lvt W=4.3 L=2 ad=1.247 as=1.247 pd=9.18 ps=9.18  ; VP, B4 group: 2/3 of XPI3
* group bits inverted for the PMOS group switches
XNB2I B2N B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB2I B2N B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
* est. wire
CwB2N B2N VSS 1f
XNB3I B3N B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB3I B3N B3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
* est. wire
CwB3N B3N VSS 1f
XNB4I B4N B4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB4I B4N B4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
* est. wire
CwB4N B4N VSS 1f
* est. wire: VBP runs to the four stage headers
CwBP VBP VSS 5f
XPM VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 0.25 of XPD: the VBN copy costs little
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode for the stage footers
* est. wire: VBN runs to the four stage footers
CwBN VBN VSS 5f

* ---- four stages ------------------------------------------------------------
XS1 S4P S4N S1P S1N VBP VBN VDD VSS ring_stage  ; straight: the loop's inversion
XS2 S1N S1P S2P S2N VBP VBN VDD VSS ring_stage  ; crossed: 45 degrees later
XS3 S2N S2P S3P S3N VBP VBN VDD VSS ring_stage  ; crossed
XS4 S3N S3P S4P S4N VBP VBN VDD VSS ring_stage  ; crossed

* ---- capacitor band (B5) ---------------------------------------------------
* B5 inverted: the switches are on in the low half (B5 = 0)
XNB5 B5N B5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB5 B5N B5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
* est. wire: B5N to the eight switches
CwB5 B5N VSS 4f
XC1P S1P K1P sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; 72 fF: the low half's top just below the high half's bottom
XW1P K1P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch: R_on x C << a stage delay; off, 2 fF of drain
XC1N S1N K1N sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW1N K1N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC2P S2P K2P sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW2P K2P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC2N S2N K2N sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW2N K2N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC3P S3P K3P sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW3P K3P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC3N S3N K3N sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW3N K3N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC4P S4P K4P sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW4P K4P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
XC4N S4N K4N sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0  ; as XC1P
XW4N K4N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XW1P
* est. wire: each ring node, stage to stage and to two phase buffers
* est. wire
CwS1P S1P VSS 5f
* est. wire
CwS1N S1N VSS 5f
* est. wire
CwS2P S2P VSS 5f
* est. wire
CwS2N S2N VSS 5f
* est. wire
CwS3P S3P VSS 5f
* est. wire
CwS3N S3N VSS 5f
* est. wire
CwS4P S4P VSS 5f
* est. wire
CwS4N S4N VSS 5f
.ends ring

* ring_stage -- one pseudo-differential stage of the ring (used only by ring).
* Ports: INP INN OUTP OUTN VBP VBN VDD VSS. OUTP = not INP, OUTN = not INN,
* held complementary by a weak latch; starved by a header (VBP) and a footer
* (VBN) shared by both halves.
.subckt ring_stage INP INN OUTP OUTN VBP VBN VDD VSS
XPH VH VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=0.5 ad=37.12 as=37.12 pd=256.6 ps=256.6  ; header: 4x the bias diode
XNF VG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; footer: 16x the VBN diode = 4x the sum
* main inverters: L 0.15, the one place where speed does not allow 2 Lmin
* (1.6 GHz at the top band); their noise is not the starving current's
XPMP OUTP INP VH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; P half pull-up, p = 2 n
XNMP OUTP INP VG VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; P half pull-down: strong enough that the footer sets the edge
XPMN OUTN INN VH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; N half pull-up
XNMN OUTN INN VG VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; N half pull-down
* weak latch, 0.42 of the main inverter: keeps P and N complementary and
* the ring out of a common-mode latched state, too weak to stall an edge
XPLP OUTP OUTN VH VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; latch N -> P
XNLP OUTP OUTN VG VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; latch N -> P
XPLN OUTN OUTP VH VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  ; latch P -> N
XNLN OUTN OUTP VG VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; latch P -> N
* est. wire: the stage's starved rails
CwVH VH VSS 2f
* est. wire
CwVG VG VSS 2f
.ends ring_stage
