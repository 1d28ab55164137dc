* lf -- loop filter: C1 on VI, Rp || Cp from VP to VP0, the VP0 buffer of VI,
*       and the preset gate from VPRE to VI
*
* Ports: VI VP PRESET VPRE VDD VSS
*   VI      integral control: the integral pump's OUT and the ring's VI port
*   VP      proportional control: the proportional pump's OUT and the ring's VP port
*   PRESET  CMOS, static; high joins VI to VPRE (the bias block's ladder tap)
*   VPRE    low-impedance preset level, 0.45...1.25 V
* Contract (block interfaces, "lf"):
*   C1 about 60 pF on VI; Rp about 18 kohm, same poly as the bias block's Rb,
*   from VP to VP0; VP's total capacitance about 0.7 pF; VP0 a unity-gain
*   buffer of VI over VI = 0.45...1.25 V at every corner, taking the
*   proportional pump's 20...200 uA, 300 ps pulses with < 5 mV on VP0;
*   leakage on VI <= 1 nA at 125 C. Budget: the VP0 buffer about 0.25 mW at tt.
*
* Structure
* - C1: four kit MIM units of about 15 pF in parallel (59.9 pF nominal).
* - Rp: kit res_xhigh_po, w 0.35 (the bias block's Rb is the same poly and
*   width, so tau2 is a ratio), l 2.47: 18 kohm nominal with its heads.
* - Cp: kit MIM from VP to VP0, 0.49 pF: with the ring's VP gates (about
*   0.1...0.2 pF), the two pumps' OUT drains (about 0.04 pF) and the route,
*   VP's total is about 0.7 pF. Top plate on VP.
* - VP0 buffer (lf_buf): a complementary-input single-stage OTA in unity gain
*   (PMOS pair for the low end of VI, NMOS pair for the high end), output
*   mirrors 1:4 with L = 2 (the Vds difference between a mirror's diode and
*   its output is what sets the systematic offset). It drives an 8 pF kit MIM
*   on VP0 (C0): a 300 ps, 100 uA pulse through Cp is 30 fC, < 4 mV on 8 pF,
*   so the reservoir takes the pulse and the OTA restores the mean (its
*   compensation is this load: single stage, GBW = Gm/C0 estimated at
*   about 15...20 MHz; no AC run yet, the pulse response settles without ringing).
*   Its bias: a kit poly resistor into an NMOS diode (about 4 uA at tt),
*   tails 4x that.
* - Preset: a T-switch. Two kit transmission gates in series (VI - pm - VPRE);
*   while PRESET is low a small third gate holds the middle node pm at VP0,
*   which is VI within the buffer's offset, so the gate on VI sees almost no
*   voltage across it and leaks almost nothing. PRESETB made inside.
* Schematic only: no layout yet; estimated wire loads marked "* est. wire".

.subckt lf VI VP PRESET VPRE VDD VSS

* ---- C1: 4 x 15 pF kit MIM ----------------------------------------------------
XC1a VI VSS sky130_fd_pr__cap_mim_m3_1 W=86.5 L=86.5   ; 4 x 86.5 x 86.5 um x 2 fF/um2 = 59.9 pF
XC1b VI VSS sky130_fd_pr__cap_mim_m3_1 W=86.5 L=86.5
XC1c VI VSS sky130_fd_pr__cap_mim_m3_1 W=86.5 L=86.5
XC1d VI VSS sky130_fd_pr__cap_mim_m3_1 W=86.5 L=86.5

* ---- Rp || Cp, VP to VP0 --------------------------------------------------------
XRp  VP  VP0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.47   ; 18 kohm: 2 kohm/sq body + two heads
XCp  VP  VP0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7      ; 0.49 pF: VP total about 0.7 pF with the ring and pumps

* ---- VP0: buffer of VI and its reservoir ------------------------------------------
Xbuf VI VP0 VDD VSS lf_buf
XC0  VP0 VSS sky130_fd_pr__cap_mim_m3_1 W=63.5 L=63.5      ; 8 pF: a 30 fC pulse (100 uA, 300 ps) moves VP0 < 4 mV

* ---- preset T-switch -------------------------------------------------------------
XIn  PRB PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; PRESETB
XIp  PRB PRESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1n VI   PRESET pm VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6      ; TG on VI: about 0.35 kohm; the pair < 1 kohm, << the ladder tap
XG1p VI   PRB    pm VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XG2n pm   PRESET VPRE VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6    ; TG on VPRE, same size
XG2p pm   PRB    VPRE VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XG3n pm   PRB    VP0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; PRESET low: pm held at VP0 (= VI)
XG3p pm   PRESET VP0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- estimated wire loads ----------------------------------------------------------
* est. wire: VI inside the cell (C1 array edge to the ports)
Cw1 VI  VSS 20f
* est. wire
Cw2 VP  VSS 10f
* est. wire
Cw3 VP0 VSS 10f
* est. wire
Cw4 pm  VSS 3f

* lf_buf -- the VP0 buffer: complementary-input single-stage OTA, unity gain.
* Ports: INP (VI), OUTP (VP0, also the inverting input), VDD, VSS.
* Currents at tt: bias 4 uA, tails 16 uA each, pair branches 8 uA, output
* 4 x (8 + 8) = 64 uA quiescent; about 0.12 mA, 0.22 mW at 1.8 V.
.subckt lf_buf INP OUTP VDD VSS
XRB  VDD  nb  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=38   ; (1.8 - 0.68) V / 280 kohm = 4 uA
XB1  nb   nb  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; bias diode, 4 uA
XB2  pb   nb  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; copy into the PMOS diode
XB3  pb   pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; PMOS bias diode
XNT  tn   nb  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; NMOS tail, 16 uA
XPT  tp   pb  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS tail, 16 uA
XN1  d1   INP  tn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; NMOS pair (low VT: works from VI about 0.6 V up)
XN2  d2   OUTP tn VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3  d3   INP  tp VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; PMOS pair (works up to VI about 1.1 V)
XP4  d4   OUTP tp VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Mirrors at L = 2 (L = 1 left 9 mV of offset at VI = 0.45 V, the output's VDS
* far from its diode's). NMOS pair's loads: PMOS diodes; d1 straight out (source), d2 through an NMOS turn (sink)
XL1  d1   d1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XL2  d2   d2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XO1  OUTP d1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:4
XM2  e2   d2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XE2  e2   e2  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2  OUTP e2  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 1:4
* PMOS pair's loads: NMOS diodes; d3 straight out (sink), d4 through a PMOS turn (source)
XL3  d3   d3  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4  d4   d4  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO3  OUTP d3  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 1:4
XM4  e4   d4  VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE4  e4   e4  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XO4  OUTP e4  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:4
* est. wire
Cw1 d1 VSS 2f
* est. wire
Cw2 d2 VSS 2f
* est. wire
Cw3 d3 VSS 2f
* est. wire
Cw4 d4 VSS 2f
* est. wire
Cw5 e2 VSS 2f
* est. wire
Cw6 e4 VSS 2f
.ends lf_buf

.ends lf
