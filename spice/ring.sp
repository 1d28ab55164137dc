* ring -- kokloop ring oscillator: four pseudo-differential current-starved
* stages, eight phases 45 degrees apart, two control ports, 64 bands whose
* currents are mirrored from the bias block's band reference.
*
* Ports: VI VP IBAND B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
*   VI       integral control, usable 0.45 ... 1.25 V (the pumps' compliance);
*            gate input only; frequency rises with VI
*   VP       proportional control; in the loop VP sits at VP0 = VI (the lf
*            buffer); gate input only; frequency rises with VP
*   IBAND    band reference in: the bias block's IREF_B (fref*Csb*Vgs, about
*            9.5 uA at tt, falling about 26 % from -40 to 125 C), sunk by a
*            diode of three units (NMOS W 0.84 L 2)
*   B0..B5   band code, CMOS 0/VDD, static while the loop runs
*   S1P..S4N the eight ring nodes, rail to rail;
*            phases P0..P7 = S1P S2P S3P S4P S1N S2N S3N S4N
*   VDD VSS  1.8 V supply, ground
*
* Circuit.
*   No current here is set by a gate at VDD or at a logic level: every leg
*   is a unit NMOS (W 0.84 L 2) mirrored from one of three references, and
*   the band bits only switch legs and capacitors.
*   - IBAND: falls with temperature. It cancels the starved stage's own
*     drift, which at a constant current rises hot at low current and falls
*     hot near compression (notes: ring-band-drift-attempts).
*   - VINC: a Vgs step over a poly resistor (rising with temperature) plus
*     one IBAND unit: flat over temperature. It feeds the code steps, whose
*     higher currents compress more.
*   - VTAIL: the Vgs step alone, +14 % from -40 to 125 C. It feeds the
*     tuning pair's tail and part of the base in the faster levels.
*   Tuning: a degenerated native pair steers a tail of two VTAIL units
*   between VI with VP (2/3 of VI's width: Kp/K = 0.4 by widths, design
*   review R5) and VC, a ratio of VDD near mid-range. The VI side's share is
*   copied into VTUNE, and every band leg has a twin from VTUNE, so each
*   band spans a like ratio over VI's range.
*   VBP: the legs sum into a wide PMOS diode, copied 3.75:1 into every stage's
*   header and through a quarter scale branch (VBN) into every footer, so
*   both edges of every stage are starved by the same current.
*   Stage: two inverters (P and N halves) on the stage's starved rails, with
*   a cross-coupled inverter pair of 0.6 their strength that keeps P and N
*   complementary and takes the ring out of the common-mode latched state
*   (design review F9). Stages 2..4 take the previous stage crossed, stage 1
*   takes S4 straight: one differential inversion round the loop.
*
* Band code B[5:0], frequency rising with the code:
*   B5 B4 choose one of four levels: level 0 has CA and CB on every ring
*   node, level 1 CA, levels 2 and 3 neither; level 3 adds 25 VINC units.
*   B[3:0] add 1, 2, 4, 8 VINC units within a level (a 1.6:1 current range).
*   CA and CB are kit MIM units to VSS through kit NMOS switches; off, each
*   plate is held at VPL, a native follower near 0.8 V, by a 150 kOhm poly
*   resistor, so that it never swings below VSS (notes: ring-mim-plate-float,
*   ring-vpl-hold).
*
* Budgets (design review R3, R4, F1): power <= 4.5 mW at tt, 800 MHz; drift
* at fixed VI <= 5 % from -40 to 125 C in every band at every corner; the
* range 400 ... 800 MHz with margin (f_low <= 380 MHz at ff -40 C, f_high
* >= 1.25 GHz at ss 125 C on the schematic); adjacent bands overlap >= 10 %.
* Measured, schematic with estimated wire loads, vco bench (eight phase
* buffers, lane loads, divider taps, IBAND from the bias block's IREF_B at
* the same corner and temperature), VP = VI:
*   f_low / f_high / least overlap, MHz, MHz, %:
*     tt -40 C 281 / 1261 / 62    tt 125 C 273 / 1172 / 58
*     ss -40 C 253 / 1030 / 60    ss 125 C 257 / 1009 / 54
*     ff -40 C 319 / 1535 / 61    ff 125 C 298 / 1325 / 59
*   At 800 MHz: K 364 ... 447 MHz/V at tt (401 at 25 C, band 39), 232 ...
*   297 at ss, 462 ... 569 at ff; Kp/K 0.41 ... 0.43; ring 3.66 ... 4.68 mW
*   (4.08 mW at tt 25 C); supply push -56 ... +454 MHz/V.
*   Drift at fixed VI over the bands the search keeps: -2.4 ... +2.1 % at
*   tt, +1.1 ... +6.0 % at ss, -7.0 ... -3.1 % at ff.
*   Not met: the drift at ss and ff; f_high at ss 125 C (1009 MHz against
*   the 1.25 GHz margin); band 32 starts 0.6 % below band 31 at VI = 0.45 V
*   at ff 125 C (the code is not monotonic there).
*   Leaves the common-mode latched state (50 mV imbalance, band 63,
*   VI = 0.85 V) within 0.79 ... 1.04 ns at tt, ss 125 C and ff -40 C
*   (ring_latch_tb).
*   At fixed VI the frequency wanders slowly: 800.1 ... 805.5 MHz over the
*   microsecond after a 40 mV step (band 38, tt; scratch run of the lock
*   bench's warm deck), where stages half as wide wandered 803.8 ... 806.6 MHz.

* Junctions: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um.
* Wire loads are estimates until the cell is drawn (marked "est. wire").

.subckt ring VI VP IBAND B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS

* ---- band reference in: IBAND from bias, 9.5 uA at tt, -26 % from -40 to 125 C
XNBD IBAND IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; diode, 3 units: every leg below is this unit W 0.84 L 2 (3.2 uA)
* Filter IBAND: the legs' drains swing at the ring frequency and reach it
* through Cgd.
XCBD IBAND VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22  ; 1 pF
* est. wire: IBAND runs to the legs
CwBD IBAND VSS 5f

* ---- step reference VINC: flat over temperature ---------------------------
* A band's drift falls as its current rises (the ring compresses), so the
* current that B[3:0] adds comes from VINC, XNPD's Vgs step over RP (which
* rises with temperature) plus one IBAND unit (which falls): 11.4, 11.6 and
* 11.4 uA at -40, 25 and 125 C (tt).
XNPD NPP IBAND SP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 1/8 the diode's density: Vgs step about 0.1 V
XRP SP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.7  ; 20 kOhm: 8.5 uA at tt
XNCB NPP IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; one IBAND unit: sets the blend
XPPD NPP NPP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode
XPPC VINC NPP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy 1:1
XNVD VINC VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 4 units: a VINC unit is 2.9 uA at tt
XCVI VINC VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  ; 0.5 pF, as XCBD
* est. wire
CwNP NPP VSS 3f
* est. wire
CwVI VINC VSS 5f

* ---- rising reference VTAIL: +14 % from -40 to 125 C -----------------------
* The Vgs step alone. It feeds the pair's tail, so that the top of VI, where
* the ring runs at more current, drifts as little as the bottom, and the base
* and level legs of the faster levels, which run nearer compression.
XNQD NPQ IBAND SQ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=24 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as XNPD
XRQ SQ VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.5  ; 33 kOhm: 5.6 uA at tt
XPQD NPQ NPQ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode
XPQC VTAIL NPQ VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy 1:1
XNQT VTAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2 units: a VTAIL unit is 2.8 uA at tt
XCQT VTAIL VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16  ; 0.5 pF, as XCBD
* est. wire
CwNQ NPQ VSS 3f
* est. wire
CwQT VTAIL VSS 5f

* ---- tuning: a degenerated native pair steers a VTAIL tail ----------------
* VI and VP on one side, VC on the other. The VI side's share of the tail
* (under 3 % at VI = 0.45 V, all of it at 1.25 V) is copied into VTUNE, and
* every band leg carries a twin from VTUNE, so each band spans a like ratio.
XTL1 SV VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; one unit each side
XTL2 SC VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRT SV SC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9.2  ; 68 kOhm: full steer within VI's range with the pair's own Vgs steps
XAI NPT VI SV VSS sky130_fd_pr__nfet_05v0_nvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; native: the source stays above the tail's knee at VI = 0.45 V
XAP NPT VP SV VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2/3 of XAI: Kp/K = 0.4
XAC VDD VC SC VSS sky130_fd_pr__nfet_05v0_nvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; XAI + XAP
XPT NPT NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; wide lvt diode: NPT stays high, XAI saturated at VI = 1.25 V
XPTC VTUNE NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; two fingers: copy 2:1 into the VTUNE diode
XNTD VTUNE VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 3 code units: a twin carries 2/3 unit at full steer
* VC near the middle of VI's range, a ratio of VDD as the preset taps are
XRC1 VDD VC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.6  ; 203 kOhm
XRC2 VC VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=26.5  ; 195 kOhm: VC = 0.49 VDD, the pair's own offset brings the middle to 0.85 V
XCVC VC VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11  ; 0.25 pF: holds VC against the pair's steps
* est. wire
CwPT NPT VSS 3f
* est. wire
CwTU VTUNE VSS 5f

* ---- band legs into VBP: 24 base units, (B[3:0] + 25 B5 B4) VINC units ------
* The unit counts below are code units. Every code unit is two transistor
* units (m = 2 for each), and the VBP and VBN diodes and the VTUNE copy are
* two fingers, so the legs carry twice the current of a single-unit ring for
* stages twice as wide, whose area sets the phase spacing under mismatch,
* while VBP's and VTUNE's time constants stay those of the single-unit ring.
* Every leg's tuning twin from VTUNE has its own units; the base's twin stands
* for the base and level legs together.
XLFBASE VBP IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 11 units, always on
XLFBP VBP VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2 VTAIL units, always on: lifts the bottom of VI hot
* level legs: 4 units from IBAND in levels 0 and 2, from VTAIL in 1 and 3;
* 7 from IBAND in levels 0 and 1, from VTAIL in 2 and 3. The faster levels
* run nearer compression and need a base that rises more with temperature.
* The level is B5 B4: 0 and 1 carry CA, 0 carries CB as well.
XLF4C NL4C IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 4 units
XSW4C VBP B4N NL4C VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on with B4 = 0
XLF4P NL4P VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 4 units
XSW4P VBP B4 NL4P VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on with B4 = 1
XLF5C NL5C IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 7 units
XSW5C VBP B5N NL5C VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; on with B5 = 0
XLF5P NL5P VTAIL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 7 units
XSW5P VBP B5 NL5P VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; on with B5 = 1
XLTBASE VBP VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=48 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; tuning twin, 24 units
XLF0 NL0 VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 1 unit
XLT0 NL0 VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; its tuning twin
XSW0 VBP B0 NL0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; switch: drop << the legs' headroom
XLF1 NL1 VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2 units
XLT1 NL1 VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; its tuning twin
XSW1 VBP B1 NL1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch: drop << the legs' headroom
XLF2 NL2 VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 4 units
XLT2 NL2 VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; its tuning twin
XSW2 VBP B2 NL2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch: drop << the legs' headroom
XLF3 NL3 VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 8 units
XLT3 NL3 VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; its tuning twin
XSW3 VBP B3 NL3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch: drop << the legs' headroom
* top level (B5 = B4 = 1): 25 more units, two switches in series
XLFX NLX VINC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 25 units
XLTX NLX VTUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=50 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; its tuning twin
XSWXA NLXA B4 NLX VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; switches: wide, up to 260 uA
XSWXB VBP B5 NLXA VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* est. wire: VBP runs to the legs and the four stage headers
CwBP VBP VSS 8f

* ---- bias diode and the footer copy ----------------------------------------
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; diode: wide so VBP stays near 1 V and the legs saturate
XPM VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 0.25 of XPD: the VBN copy costs little
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode for the stage footers
* est. wire: VBN runs to the four stage footers
CwBN VBN VSS 5f

* ---- four stages ------------------------------------------------------------
XS1 S4P S4N S1P S1N VBP VBN VDD VSS ring_stage  ; straight: the loop's inversion
XS2 S1N S1P S2P S2N VBP VBN VDD VSS ring_stage  ; crossed: 45 degrees later
XS3 S2N S2P S3P S3N VBP VBN VDD VSS ring_stage  ; crossed
XS4 S3N S3P S4P S4N VBP VBN VDD VSS ring_stage  ; crossed

* ---- capacitor levels: CA on while B5 = 0, CB while B5 = B4 = 0 -----------
XNB5 B5N B5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB5 B5N B5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
XNB4 B4N B4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static control, minimum
XPB4 B4N B4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static control, minimum
* est. wire: B5N and B4N to the capacitor switches
CwB5 B5N VSS 5f
* est. wire
CwB4 B4N VSS 5f
* Off, a capacitor's plate would float: it swings about 1.6 V with its ring
* node, reaches below VSS, and its switch's junction charges it over
* microseconds, moving the ring's frequency by 0.3 % after a band change.
* A 150 kOhm poly resistor holds each plate's average at VPL, where the swing
* reverse-biases every junction. It is linear, so it rectifies nothing, and it
* is nearly an open against the 42 fF at the ring's frequency (4.7 kOhm at
* 800 MHz). With 500 kOhm the plates' start-up offsets, P against N, took some
* 300 ns to die and held the ring 0.3 % slow meanwhile (notes:
* ring-mim-plate-float). On, it draws 6 uA through the switch.
* Drive VPL from a follower: the plates that a level grounds draw up to
* 96 uA, and a divider alone fell to 0.14 V in level 1, taking the floating
* CB plates below VSS again (notes: ring-vpl-hold).
XRL1 VDD VPG VSS sky130_fd_pr__res_xhigh_po w=0.35 l=15.6  ; 115 kOhm
XRL2 VPG VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.6  ; 203 kOhm: VPG = 0.64 VDD
XCPG VPG VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11  ; 0.25 pF: filters VPG
XNPL VDD VPG VPL VSS sky130_fd_pr__nfet_05v0_nvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; native follower: VPL near 0.8 V with up to 96 uA out
XNPB VPL IBAND VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; one IBAND unit: keeps the follower on in levels 2 and 3
XCPL VPL VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11  ; 0.25 pF
* est. wire: VPL runs to the 16 plates
CwPL VPL VSS 5f
XRA1P KA1P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB1P KB1P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA1N KA1N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB1N KB1N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA2P KA2P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB2P KB2P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA2N KA2N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB2N KB2N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA3P KA3P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB3P KB3P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA3N KA3N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB3N KB3N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA4P KA4P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB4P KB4P VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XRA4N KA4N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CA's plate
XRB4N KB4N VPL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20.4  ; 150 kOhm: CB's plate
XCA1P S1P KA1P sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49  ; CA 42 fF, twice the stage's node load as the stage is twice as wide: level 1 starts below level 2 at every corner
XWA1P KA1P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch: R_on x C << a stage delay
XCB1P S1P KB1P sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56  ; CB 88 fF, likewise: level 0 starts below level 1 at every corner
XWB1P KB1P B5N KC1P VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; two switches in series: each wider
XWC1P KC1P B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA1N S1N KA1N sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA1N KA1N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1N S1N KB1N sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB1N KB1N B5N KC1N VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC1N KC1N B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA2P S2P KA2P sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA2P KA2P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2P S2P KB2P sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB2P KB2P B5N KC2P VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC2P KC2P B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA2N S2N KA2N sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA2N KA2N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2N S2N KB2N sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB2N KB2N B5N KC2N VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC2N KC2N B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA3P S3P KA3P sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA3P KA3P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3P S3P KB3P sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB3P KB3P B5N KC3P VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC3P KC3P B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA3N S3N KA3N sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA3N KA3N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB3N S3N KB3N sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB3N KB3N B5N KC3N VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC3N KC3N B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA4P S4P KA4P sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA4P KA4P B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB4P S4P KB4P sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB4P KB4P B5N KC4P VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC4P KC4P B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCA4N S4N KA4N sky130_fd_pr__cap_mim_m3_1 W=4.49 L=4.49
XWA4N KA4N B5N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB4N S4N KB4N sky130_fd_pr__cap_mim_m3_1 W=6.56 L=6.56
XWB4N KB4N B5N KC4N VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWC4N KC4N B4N VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* est. wire: each ring node, stage to stage and to two phase buffers
CwS1P S1P VSS 5f
CwS1N S1N VSS 5f
CwS2P S2P VSS 5f
CwS2N S2N VSS 5f
CwS3P S3P VSS 5f
CwS3N S3N VSS 5f
CwS4P S4P VSS 5f
CwS4N S4N VSS 5f
.ends ring

* ring_stage -- one pseudo-differential stage of the ring (used only by ring).
* Ports: INP INN OUTP OUTN VBP VBN VDD VSS. OUTP = not INP, OUTN = not INN,
* held complementary by a weak latch; starved by a header (VBP) and a footer
* (VBN) shared by both halves.
.subckt ring_stage INP INN OUTP OUTN VBP VBN VDD VSS
XPH VH VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; header: 3.75x the bias diode's two W 32 fingers: twice the first cut's stage current, for stage devices twice as wide
XNF VG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; footer: 15x the VBN diode (two fingers) = 3.75x the sum
* main inverters: L 0.15, the one place where speed does not allow 2 Lmin
* (1.6 GHz at the top band); their noise is not the starving current's.
* Widths for matching: a threshold offset moves an edge by offset / slew,
* and the phase spacing takes these offsets (sigma ~ 1/sqrt(W L)); n 8 / p 16
* with the latch and header scaled alike halve the ring's variance of a gap
* against n 4 / p 8, for 4.11 mW against 2.19 mW in the locked loop at tt
* (notes: phbuf-spacing-tail)
XPMP OUTP INP VH VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; P half pull-up, p = 2 n
XNMP OUTP INP VG VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; P half pull-down: strong enough that the footer sets the edge
XPMN OUTN INN VH VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; N half pull-up
XNMN OUTN INN VG VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; N half pull-down
* latch, 0.6 of the main inverter: keeps P and N complementary, and its gain
* round the ring stays over one hot, so the ring leaves the common-mode
* latched state (0.42 held it at 125 C); still too weak to stall an edge
XPLP OUTP OUTN VH VDD sky130_fd_pr__pfet_01v8 W=9.6 L=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; latch N -> P
XNLP OUTP OUTN VG VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  ; latch N -> P
XPLN OUTN OUTP VH VDD sky130_fd_pr__pfet_01v8 W=9.6 L=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78  ; latch P -> N
XNLN OUTN OUTP VG VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  ; latch P -> N
* est. wire: the stage's starved rails
CwVH VH VSS 2f
* est. wire
CwVG VG VSS 2f
.ends ring_stage
