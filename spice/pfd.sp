* pfd -- kokloop phase-frequency detector with its phase-error flag.
*
* Ports: REF DIV UP UPB DN DNB PERR VDD VSS
*   REF     50 MHz reference clock (CMOS); rising edge active
*   DIV     divided ring clock (CMOS); rising edge active
*   UP      high while REF leads (and for the reset pulse in lock)
*   UPB     complement of UP, edge-aligned to it (drives the pumps' steering pairs)
*   DN      high while DIV leads (and for the reset pulse in lock)
*   DNB     complement of DN, edge-aligned to it
*   PERR    registered phase-error flag: high for the reference cycle after one
*           whose |UP - DN| width difference exceeded the window; updated once a
*           cycle, at the end of the reset pulse
*   VDD,VSS 1.8 V supply and ground
*
* Budgets (block interfaces, "pfd"):
*   reset pulse (UP/DN overlap in lock) 200...600 ps over corners, ~300 ps at tt;
*   UP/UPB and DN/DNB edges aligned within 20 ps; REF and DIV input stages alike
*   (path skew is part of the 40 ps static-phase-error share);
*   PERR window above 150 ps plus jitter at every corner with mismatch
*   (aim >= 200 ps at ff -40 C 1.89 V, <= ~800 ps at ss 125 C 1.71 V);
*   power ~0.15 mW at 50 MHz (share of the 1.2 mW "PFD, pumps, VP0 buffer, bias").
*
* Circuit:
* - Input stages: one inverter on REF and its twin on DIV (same size, same fan-out)
*   so both inputs load their drivers alike and reach the core with equal delay.
*   The inversion makes the falling-edge nine-NAND core respond to rising edges.
* - Core: the classic nine-NAND tri-state detector. Per side: G1 = NAND(R, U),
*   latch G2 = NAND(G1, G3), G3 = NAND(G2, RSTD), output U = NAND3(G1, G2, RSTD)
*   (U low = UP active). The reset fires when both sides are active. The latch keeps a side from re-arming until its input goes high again,
*   which gives the frequency-detecting (tri-state) behaviour.
* - Reset delay: RSTH (high when both sides are active: two equal NAND2 and a
*   NOR2) reaches the core through three inverters (RSTD). The overlap of UP and
*   DN equals this path's delay; it removes the dead zone of the pumps' steering
*   switches. Kit gates only.
* - Outputs: per side, U splits into an inverter (UP phase) and an always-on
*   transmission gate (U phase) of about the same delay; a weak cross-coupled
*   pair ties the two so they cross together; then two equal inverters with a
*   second weak pair drive UP and UPB. Both outputs of a side thus come from one
*   balanced stage, not from an extra inverter on one side.
* - PERR: U (and D) feed a delay line of five inverters (UPD, DND, active high).
*   A flip-flop clocked by DN's rising edge samples UPD: it reads 1 only if UP
*   had been high for longer than the line's delay (the window) when DN rose;
*   its twin, clocked by UP, samples DND. At the end of the reset pulse a third
*   flip-flop registers the OR of the two; PERR is its buffered output. The taps
*   sit on U and D, before the output stages, and load both sides alike, so they
*   skew neither UP against DN nor UP against UPB.
*
* Devices: sky130_fd_pr__nfet_01v8 / __pfet_01v8, bulk to VSS / VDD.
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um (single finger; inner
* nodes of series stacks are counted the same, slightly pessimistic).
* Wire loads are estimates until the cell is drawn (marked "est. wire").
* Gate subcircuits below carry the pfd_ prefix so they cannot clash with other
* blocks' helpers in the top level.

* ---------------------------------------------------------------------------
* gate library of this block (sizes passed per instance)
* ---------------------------------------------------------------------------
.subckt pfd_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; n pull-down
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; p pull-up, p = 2 n for a mid-rail threshold
.ends pfd_inv

.subckt pfd_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; stack of 2: 2x width to match an inverter's pull-down
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; stack of 2
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; parallel pull-up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; parallel pull-up
.ends pfd_nand2

.subckt pfd_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; stack of 3: 3x width
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; stack of 3
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; stack of 3
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; parallel pull-up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; parallel pull-up
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; parallel pull-up
.ends pfd_nand3

.subckt pfd_nor2 A B Y VDD VSS wn=0.42 wp=1.68
* symmetric: the p stack is split in two halves with the inputs in opposite
* order, so the delay is the same whichever input falls last
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; parallel pull-down
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; parallel pull-down
XP1 Y A p1 VDD sky130_fd_pr__pfet_01v8 W={wp/2} L=0.15 ad={0.145*wp} as={0.145*wp} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}  ; half stack A over B
XP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 W={wp/2} L=0.15 ad={0.145*wp} as={0.145*wp} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}  ; half stack A over B
XP3 Y B p2 VDD sky130_fd_pr__pfet_01v8 W={wp/2} L=0.15 ad={0.145*wp} as={0.145*wp} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}  ; half stack B over A
XP4 p2 A VDD VDD sky130_fd_pr__pfet_01v8 W={wp/2} L=0.15 ad={0.145*wp} as={0.145*wp} pd={2*(wp/2+0.29)} ps={2*(wp/2+0.29)}  ; half stack B over A
.ends pfd_nor2

* always-on transmission gate: the U-phase branch of an output splitter, its
* delay set by the widths to match the inverter of the other branch
.subckt pfd_tgon A Y VDD VSS wn=0.84 wp=0.84
XN A VDD Y VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  ; gate at VDD: always on
XP A VSS Y VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  ; gate at VSS: always on
.ends pfd_tgon

* transmission gate with complementary controls: on while G = 1 (GB = 0)
.subckt pfd_tg A Y G GB VDD VSS
XN A G Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum: moves a flip-flop's internal node only
XP A GB Y VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
.ends pfd_tg

* static master-slave flip-flop, captures D at the FALLING edge of CN.
* Q = D captured, QB its complement. Minimum devices: it only makes the flag.
.subckt pfd_dff D CN Q QB VDD VSS
Xck  CN CK  VDD VSS pfd_inv wn=0.42 wp=0.84       ; local clock, rises when CN falls
Xckb CK CKB VDD VSS pfd_inv wn=0.42 wp=0.84       ; its complement
Xt1  D  M1 CKB CK VDD VSS pfd_tg                  ; master input, open while CK = 0
Xm2  M1 M2 VDD VSS pfd_inv wn=0.42 wp=0.84        ; master forward inverter
Xm3  M2 M3 VDD VSS pfd_inv wn=0.42 wp=0.42 l=0.3  ; master keeper, weak (L 0.3)
Xt2  M3 M1 CK CKB VDD VSS pfd_tg                  ; keeper closes while CK = 1
Xt3  M2 S1 CK CKB VDD VSS pfd_tg                  ; slave input, open while CK = 1
Xs2  S1 Q  VDD VSS pfd_inv wn=0.42 wp=0.84        ; slave forward inverter, Q = D
Xs3  Q  QB VDD VSS pfd_inv wn=0.42 wp=0.84        ; QB, also the slave keeper
Xt4  QB S1 CKB CK VDD VSS pfd_tg                  ; keeper closes while CK = 0
.ends pfd_dff

* ---------------------------------------------------------------------------
* the block
* ---------------------------------------------------------------------------
.subckt pfd REF DIV UP UPB DN DNB PERR VDD VSS

* ---- input stages: twins, so REF and DIV load their drivers alike ----------
XIR REF RN VDD VSS pfd_inv wn=0.84 wp=1.68   ; n 0.84 / p 1.68: ~3 fF input, sharpens a 150 ps edge for G1
XIV DIV VN VDD VSS pfd_inv wn=0.84 wp=1.68   ; twin of XIR
* est. wire: input stage to core
CwRN RN VSS 0.5f
* est. wire: input stage to core
CwVN VN VSS 0.5f

* ---- nine-NAND core, REF side (U low = UP active) ---------------------------
XG1 RN U  G1 VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; edge detector, 2x n for the stack
XG2 G1 G3 G2 VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; latch: no re-arm until REF falls
XG3 G2 RSTD G3 VDD VSS pfd_nand2 wn=0.84 wp=0.84      ; latch, cleared by reset
XGU G1 G2 RSTD U VDD VSS pfd_nand3 wn=1.26 wp=1.26    ; UP state; wider p: drives splitter, delay line, flip-flop
* ---- nine-NAND core, DIV side (D low = DN active): twin of the REF side -----
XG5 VN D  G5 VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; twin of XG1
XG6 G5 G7 G6 VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; twin of XG2
XG7 G6 RSTD G7 VDD VSS pfd_nand2 wn=0.84 wp=0.84      ; twin of XG3
XGD G5 G6 RSTD D VDD VSS pfd_nand3 wn=1.26 wp=1.26    ; twin of XGU
* ---- reset: both sides active -> RSTH high, then the delay chain -----------
* Two equal NAND2 (one a side) and a NOR2, not one NAND4: a NAND4 stack puts one
* side's gates at the top and the other's at the bottom, and its delay then
* depends on which side came last (design note "PFD reset asymmetry").
XGRU G1 G2 RA VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; REF side active
XGRD G5 G6 RB VDD VSS pfd_nand2 wn=0.84 wp=0.84        ; DIV side active, twin of XGRU
XGRN RA RB RSTH VDD VSS pfd_nor2 wn=0.42 wp=1.68       ; RSTH high = reset; p 4x n for the 2-stack
XR1 RSTH R1 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3      ; reset delay: L 0.3 slows each stage ~3x at ~no area
XR2 R1  R2 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3      ; reset delay (L 0.15 here gave 226 ps at ff and a worse gain error); R2 clocks the PERR register
XR3 R2 RSTD VDD VSS pfd_inv wn=0.84 wp=1.68            ; drives the four core gates (~10 fF)
* est. wire: reset logic
CwRH RSTH VSS 0.5f
* est. wire: core nets
CwU U VSS 1f
* est. wire: core nets
CwD D VSS 1f
* est. wire: reset line across the core
CwR RSTD VSS 2f

* ---- output stages: one balanced splitter per side --------------------------
* REF side: U -> UA (UP phase, inverter) and UB (U phase, pass gate)
XUA U UA VDD VSS pfd_inv wn=0.84 wp=1.68           ; UP-phase branch
XUB U UB VDD VSS pfd_tgon wn=0.84 wp=1.68          ; U-phase branch, delay matched to XUA
XUK1 UA UB VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3   ; weak coupler: UA and UB cross together
XUK2 UB UA VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3   ; weak coupler
XUO1 UB UP  VDD VSS pfd_inv wn=1.26 wp=2.52        ; UP driver: 2 x 8 fF switch gates + wire
XUO2 UA UPB VDD VSS pfd_inv wn=1.26 wp=2.52        ; UPB driver, twin of XUO1
XUK3 UP UPB VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3  ; weak coupler at the outputs
XUK4 UPB UP VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3  ; weak coupler at the outputs
* DIV side: twin of the REF side
XDA D DA VDD VSS pfd_inv wn=0.84 wp=1.68           ; twin of XUA
XDB D DB VDD VSS pfd_tgon wn=0.84 wp=1.68          ; twin of XUB
XDK1 DA DB VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3   ; twin of XUK1
XDK2 DB DA VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3   ; twin of XUK2
XDO1 DB DN  VDD VSS pfd_inv wn=1.26 wp=2.52        ; twin of XUO1
XDO2 DA DNB VDD VSS pfd_inv wn=1.26 wp=2.52        ; twin of XUO2
XDK3 DN DNB VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3  ; twin of XUK3
XDK4 DNB DN VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.3  ; twin of XUK4
* est. wire: splitter nets
CwUA UA VSS 0.5f
* est. wire: splitter nets
CwUB UB VSS 0.5f
* est. wire: splitter nets
CwDA DA VSS 0.5f
* est. wire: splitter nets
CwDB DB VSS 0.5f
* est. wire: outputs to the cell edge
CwUP UP VSS 1f
* est. wire: outputs to the cell edge
CwUPB UPB VSS 1f
* est. wire: outputs to the cell edge
CwDN DN VSS 1f
* est. wire: outputs to the cell edge
CwDNB DNB VSS 1f

* ---- PERR: window delay lines (five inverters, U -> UPD active high) --------
XWU1 U   WU1 VDD VSS pfd_inv wn=0.42 wp=0.84          ; small first stage: light load on U
XWU2 WU1 WU2 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; window delay, L 0.45: ~460 ps line at tt
XWU3 WU2 WU3 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; window delay, L 0.45: ~460 ps line at tt
XWU4 WU3 WU4 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; window delay, L 0.45: ~460 ps line at tt
XWU5 WU4 UPD VDD VSS pfd_inv wn=0.42 wp=0.84          ; square edge into the flip-flop
XWD1 D   WD1 VDD VSS pfd_inv wn=0.42 wp=0.84          ; twin of XWU1
XWD2 WD1 WD2 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; twin of XWU2
XWD3 WD2 WD3 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; twin of XWU3
XWD4 WD3 WD4 VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.45   ; twin of XWU4
XWD5 WD4 DND VDD VSS pfd_inv wn=0.42 wp=0.84          ; twin of XWU5
* ---- PERR: samplers and the register ------------------------------------------
XFA UPD D EA EAB VDD VSS pfd_dff     ; DN rising (D falls) samples UPD: REF led by more than the window
XFB DND U EB EBB VDD VSS pfd_dff     ; twin: UP rising samples DND: DIV led by more than the window
XOR EAB EBB EOR VDD VSS pfd_nand2 wn=0.84 wp=0.84   ; EOR = EA or EB
XFP EOR R2 PQ PQB VDD VSS pfd_dff    ; registered at the end of the reset pulse (R2 falls)
XPO PQB PERR VDD VSS pfd_inv wn=0.84 wp=1.68        ; PERR driver: a logic input plus wire
* est. wire: PERR to the cell edge
CwPE PERR VSS 1f

.ends pfd
