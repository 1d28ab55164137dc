* div -- kokloop feedback divider (N = 8...16) with the calibration counter.
*
* Ports: CK N0 N1 N2 N3 N4 RSTB CALEN CALCLR DIV C0 ... C13 VDD VSS
*   CK       ring clock from phase buffer P0's tap (CMOS, rail to rail); the
*            only load on it is one inverter, n 0.84 / p 1.68 um, L 0.15 um
*            (XCK1 below); the other seven taps drive an equal dummy of it
*   N[4:0]   divide ratio, binary, 8...16 (CMOS levels); a new N takes effect
*            at the next period boundary (it is loaded at the terminal count)
*   RSTB     low: prescaler held at A = B = 0 (synchronously, CK running),
*            counter cleared (asynchronously), DIV forced low (statically)
*   CALEN    calibration gate from the reference domain (asynchronous here)
*   CALCLR   high clears C[13:0] (asynchronous)
*   DIV      CK/N, high for one CK period; its rising edge follows a CK
*            rising edge by one input buffer, one TSPC flop and two gates
*   C[13:0]  calibration count of CK/2 cycles while the retimed CALEN is high;
*            static flops, so they hold when the gate closes
*   VDD,VSS  1.8 V supply (1.71...1.89 V) and ground
*
* Budgets: counts right to 2.4 GHz at ff -40 C 1.89 V and at least 1.2 GHz at
* ss 125 C 1.71 V; power <= 1.0 mW at tt, 800 MHz, CALEN low; CK's input load
* about one kit inverter (design review R6);
* ripple counter on a TSPC /2 of CK (design review R1).
*
* Circuit (N = 2*M + S, M = N[4:1] = 4...8, S = N0):
* - Input buffer: CK -> XCK1 (the one small inverter CK sees) -> XCK2 -> CKI,
*   the internal clock of the four TSPC flops.
* - Prescaler 2/3 (TSPC, two flops, logic in the first stage of each):
*     A' = NOR(A, B)          (flop PA, output A)
*     B' = A AND MC = NOR(AB, MCB)  (flop PB, output B)
*   MC = 0: A toggles, /2. MC = 1 when A is high: B is set, A waits one more
*   cycle, /3. Each flop's output is high for one cycle at most, never high
*   across two edges, so the TSPC output's well-known dip on a held high level
*   never appears on A, B or the DIV flop.
* - Counter: a synchronous 4-bit down counter b[3:0] plus a swallow bit s,
*   static flops clocked on A's falling edge (CKC = NOT A, one gate), i.e. once
*   a prescaler cycle. In state 1 (TC) the next clock loads b = M and s = N0
*   together, so every period is 2*M + S of one N: a change of N takes effect
*   at a period boundary. TC and MC come straight from flops (TCB' = NOT(state
*   == 2), MCB' = NOT(s AND state == 3)), so the prescaler and the DIV flop see
*   them one clock-to-output after CKC with no decoding in between: MC is high
*   in state 2 and makes the state-1 cycle the /3 one. These paths have two CK
*   periods (they start when A falls and are sampled when A next falls).
* - DIV flop: TSPC on CKI sampling A AND TC = NOR(AB, TCB): high for the one
*   CK cycle that ends the period (the load edge); DIV = NOT NAND(QD, RSTB).
*   The rising edge of DIV is one TSPC flop after CK, whatever N.
* - Calibration: a TSPC toggle flop on CKI gives D2 = CK/2; CALEN is retimed by
*   two static flops, the first on D2 rising, the second on D2 falling, so the
*   gate enable EN changes only while D2 is low and G = D2 AND EN carries whole
*   pulses; 14 static toggle flops ripple from G (up count, cleared by CALCLR).
*   With CALEN low, G stays low and the counter draws no dynamic power.
*
* Why this scheme and not a chain of 2/3 cells: with N = 8...16 a chain needs
* four cells plus range extension logic (16 is outside 8...15), every cell's
* modulus input changes near its own clock edge, and the output edge leaves a
* different cell depending on N. Here only the first stage runs at CK, in
* TSPC; everything after runs at CK/2 in static CMOS with two CK periods per
* path, a single register loads N at the period boundary, and DIV's edge is
* retimed by one TSPC flop on CK, so its delay does not depend on N.
*
* After RSTB rises, the first CK rising edge that sees it (setup about one
* gate) is edge 1; DIV rises on edge 2, then every N edges (see the divider's
* datasheet entry and the design bench).
*
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um (single finger).
* Wire loads are estimates until the cell is drawn (marked "est. wire").

* ============================================================================
* leaf gates (static CMOS, kit devices; L = 0.15 unless noted)
* ============================================================================

.subckt div_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_inv

.subckt div_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nand2

.subckt div_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nand3

.subckt div_nand4 A B C D Y VDD VSS wn=1.26 wp=0.84
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC n2 C n3 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nand4

.subckt div_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B p1 VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nor2

.subckt div_nor3 A B C Y VDD VSS wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB p2 B p1 VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C p2 VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_nor3

* Y = NOT(A*B + C*D)
.subckt div_aoi22 A B C D Y VDD VSS wn=0.84 wp=1.68
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C n2 VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XND n2 D VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB p1 B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C p1 VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPD Y D p1 VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div_aoi22

* ============================================================================
* static flop: transmission-gate master-slave, rising edge of CK (CKB its
* complement), asynchronous clear (R high, RB low: Q = 0). Master forward gate
* NAND(M1, RB) and slave forward gate NOR(S1, R) both force the Q = 0 state,
* so the clear holds whatever the clock does. Keepers are clocked inverters,
* off while their latch is transparent (no fight, no ratio).
* ============================================================================
.subckt div_dffr D CK CKB R RB Q QB VDD VSS
* input gate, open while CK is low; minimum devices (it drives one gate)
XT1N D CKB M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P D CK M1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master forward NAND: n 0.84 (two in series) so M2 falls as fast as an inverter
XMF M1 RB M2 VDD VSS div_nand2 wn=0.84 wp=0.84
* master keeper: clocked inverter M2 -> M1, on while CK is high; minimum size
XK1P k1p M2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1Q M1 CKB k1p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1M M1 CK k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N k1n M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave gate, open while CK is high; minimum devices
XT2N M2 CK S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P M2 CKB S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave forward NOR drives Q (next logic and a wire): p 1.68 in series ~ an inverter's p 0.84
XSF S1 R Q VDD VSS div_nor2 wn=0.42 wp=1.68
* slave keeper: clocked inverter Q -> S1, on while CK is low; minimum size
XK2P k2p Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2Q S1 CK k2p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2M S1 CKB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N k2n Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complement output: minimum inverter
XQB Q QB VDD VSS div_inv wn=0.42 wp=0.84
.ends div_dffr

* the same flop with asynchronous set (R high, RB low: Q = 1): master forward
* gate NOR(M1, R), slave forward gate NAND(S1, RB)
.subckt div_dffs D CK CKB R RB Q QB VDD VSS
* input gate, open while CK is low; minimum devices
XT1N D CKB M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P D CK M1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master forward NOR: p 1.68 in series ~ an inverter's p 0.84
XMF M1 R M2 VDD VSS div_nor2 wn=0.42 wp=1.68
* master keeper, on while CK is high; minimum size
XK1P k1p M2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1Q M1 CKB k1p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1M M1 CK k1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N k1n M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave gate, open while CK is high; minimum devices
XT2N M2 CK S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P M2 CKB S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave forward NAND drives Q: n 1.26 (two in series), p 1.26
XSF S1 RB Q VDD VSS div_nand2 wn=1.26 wp=1.26
* slave keeper, on while CK is low; minimum size
XK2P k2p Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2Q S1 CK k2p VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2M S1 CKB k2n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N k2n Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complement output: minimum inverter
XQB Q QB VDD VSS div_inv wn=0.42 wp=0.84
.ends div_dffs

* ============================================================================
* TSPC flops (rising edge of CK). Stage 1 is a static gate with a clocked
* p device toward its output X (X may only fall while CK is high); stage 2
* precharges Y while CK is low and evaluates NOT X while CK is high; stage 3
* drives Q = NOT Y while CK is high and holds it while CK is low.
* Q(next) = the stage-1 function of the inputs before the edge.
* Sizes: stage 2's pull-down (n 1.0 + 1.0) against Y's small load (p 1.26 and
* n 0.84 of stage 3) makes Y fall in about one gate delay; stage 3's p 1.26
* charges Q and the next stage's gates.
* ============================================================================

* Q' = NOR(A, B); RN high pulls X low (Q' = 0): a ratioed clear against the
* three-high p stack, used only while the divider is held in reset
.subckt div_tspc_nor2 A B RN CK Q VDD VSS wp3=1.26 wn3=0.84
XP1A pa A VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1B pb B pa VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1C X CK pb VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* stack of three p: 1.26 each so X charges within half a period at 2.4 GHz
XN1A X A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B X B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear: n 0.84 beats the three-p stack (p 1.26 / 3) by about 4:1
XN1R X RN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2X Y X n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2C n2 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 W={wp3} L=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
XN3C Q CK n3 VSS sky130_fd_pr__nfet_01v8 W={wn3} L=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
XN3Y n3 Y VSS VSS sky130_fd_pr__nfet_01v8 W={wn3} L=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
.ends div_tspc_nor2

* Q' = NOT A (the /2 toggle when A = Q)
.subckt div_tspc_inv A CK Q VDD VSS
XP1A pa A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1C X CK pa VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A X A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2X Y X n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2C n2 CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3C Q CK n3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3Y n3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends div_tspc_inv

* ============================================================================
* the divider
* ============================================================================
.subckt div CK N0 N1 N2 N3 N4 RSTB CALEN CALCLR DIV
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 VDD VSS

* ---- clock input: the only load CK sees is XCK1 ------------------------------
* n 0.84 / p 1.68, inside the n 0.42...1 / p 0.84...2 allowed on CK; the phase tap's dummy copies it
XCK1 CK CKB VDD VSS div_inv wn=0.84 wp=1.68
* n 2 / p 4: drives the four TSPC flops' clock devices (about 16 um of gate)
XCK2 CKB CKI VDD VSS div_inv wn=2 wp=4
* est. wire
CwCKB CKB VSS 1f
* est. wire: clock spine to four flops
CwCKI CKI VSS 4f

* ---- reset -------------------------------------------------------------------
* minimum: static control, switching only at start-up
XR1 RSTB R VDD VSS div_inv wn=0.42 wp=0.84
XR2 R RB VDD VSS div_inv wn=0.42 wp=0.84
* est. wire: reset net to five flops
CwR R VSS 2f

* ---- prescaler 2/3 ---------------------------------------------------------------
* PA: A' = NOR(A, B), cleared by R; stage 3 p 2 / n 1.26: A drives its own
* stage 1, XAB and XCC1 (about 9 um of gate)
XPA A B R CKI A VDD VSS div_tspc_nor2 wp3=2 wn3=1.26
* PB: B' = NOR(AB, MCB) = A AND MC
XPB AB MCB VSS CKI B VDD VSS div_tspc_nor2
* n 1 / p 2: AB drives PB's and the DIV flop's stage 1 (about 5 um of gate)
XAB A AB VDD VSS div_inv wn=1 wp=2
* est. wire
CwA A VSS 1f
* est. wire
CwB B VSS 0.5f
* est. wire
CwAB AB VSS 1.5f

* ---- counter clock: CKC rises when A falls, one gate after A -----------------------
* n 1.26 / p 2.52: CKC drives seven flops and XCC2 (about 15 um of gate)
XCC1 A CKC VDD VSS div_inv wn=1.26 wp=2.52
* n 1.26 / p 2.52: CKCB drives seven flops (about 12 um of gate)
XCC2 CKC CKCB VDD VSS div_inv wn=1.26 wp=2.52
* est. wire: counter clock spines
CwCKC CKC VSS 3f
* est. wire
CwCKCB CKCB VSS 3f

* ---- N inputs (static): complements for the load multiplexers -------------------
* minimum: static inputs
XNI0 N0 NB0 VDD VSS div_inv wn=0.42 wp=0.84
XNI1 N1 NB1 VDD VSS div_inv wn=0.42 wp=0.84
XNI2 N2 NB2 VDD VSS div_inv wn=0.42 wp=0.84
XNI3 N3 NB3 VDD VSS div_inv wn=0.42 wp=0.84
XNI4 N4 NB4 VDD VSS div_inv wn=0.42 wp=0.84

* ---- counter next state: D = TC ? load : count (AOI22 of complements) -----------
* TC (state 1) is registered: TCB' = NOT(state == 2), so the DIV flop and the
* load multiplexers see it one flop delay after CKC, with no decoding after it
XTD Q1 QB0 QB2 DTB VDD VSS div_nand3
XFT DTB CKC CKCB R RB TCB TCX VDD VSS div_dffr
* TCB itself loads only the DIV flop; the multiplexers get buffered copies
* n 0.84 / p 1.68 each: five AOI22 inputs (about 12 um of gate) a net
XTB1 TCB TC VDD VSS div_inv wn=0.84 wp=1.68
XTB2 TC TCM VDD VSS div_inv wn=0.84 wp=1.68
* b0' = TC ? N1 : NOT b0
XD0 TC NB1 TCM Q0 D0 VDD VSS div_aoi22
* b1' = TC ? N2 : b1 XNOR b0 ; G1 = b1 XOR b0
XG1 Q1 Q0 QB1 QB0 G1 VDD VSS div_aoi22 wn=0.84 wp=1.68
XD1 TC NB2 TCM G1 D1 VDD VSS div_aoi22
* b2' = TC ? N3 : b2 XNOR (b0 OR b1) ; G2 = b2 XOR (b0 OR b1)
XO2 Q0 Q1 OB2 VDD VSS div_nor2 wn=0.42 wp=1.68
XO2I OB2 O2 VDD VSS div_inv wn=0.42 wp=0.84
XG2 Q2 O2 QB2 OB2 G2 VDD VSS div_aoi22 wn=0.84 wp=1.68
XD2 TC NB3 TCM G2 D2 VDD VSS div_aoi22
* b3' = TC ? N4 : b3 XNOR (b0 OR b1 OR b2) ; G3 = b3 XOR (b0 OR b1 OR b2)
XO3 Q0 Q1 Q2 OB3 VDD VSS div_nor3 wn=0.42 wp=1.68
XO3I OB3 O3 VDD VSS div_inv wn=0.42 wp=0.84
XG3 Q3 O3 QB3 OB3 G3 VDD VSS div_aoi22 wn=0.84 wp=1.68
XD3 TC NB4 TCM G3 D3 VDD VSS div_aoi22
* s' = TC ? N0 : s
XDS TC NB0 TCM QBS DS VDD VSS div_aoi22
* the counter flops, cleared by reset (state 0, TC = 1: the first CKC loads N)
XF0 D0 CKC CKCB R RB Q0 QB0 VDD VSS div_dffr
XF1 D1 CKC CKCB R RB Q1 QB1 VDD VSS div_dffr
XF2 D2 CKC CKCB R RB Q2 QB2 VDD VSS div_dffr
XF3 D3 CKC CKCB R RB Q3 QB3 VDD VSS div_dffr
XFS DS CKC CKCB R RB QS QBS VDD VSS div_dffr
* MC registered: MCB' = NOT(s AND state == 3), so MC is high in state 2 and the
* state-1 cycle is the /3 one; set by reset (MC = 0)
XMD QS Q0 Q1 QB2 DMB VDD VSS div_nand4
XFM DMB CKC CKCB R RB MCB MCX VDD VSS div_dffs
* est. wire: counter nets, about 1 fF each where they fan out
CwTC TC VSS 1f
* est. wire
CwTCB TCB VSS 1f
* est. wire
CwMCB MCB VSS 0.5f

* ---- DIV flop: QD' = A AND TC, on CK -------------------------------------------
XFD AB TCB VSS CKI QD VDD VSS div_tspc_nor2
* NAND with RSTB holds DIV low in reset; n 1 / p 1 drives the output inverter
XDO1 QD RSTB DIVB VDD VSS div_nand2 wn=1 wp=1
* output inverter n 1 / p 2: drives the PFD's input inverter (n 0.84 / p 1.68) and a wire
XDO2 DIVB DIV VDD VSS div_inv wn=1 wp=2
* est. wire
CwQD QD VSS 0.5f
* est. wire
CwDIVB DIVB VSS 0.5f

* ---- calibration: CK/2, retimed gate, 14-bit ripple counter ---------------------
* TSPC toggle: T2' = NOT T2
XT2 T2 CKI T2 VDD VSS div_tspc_inv
* D2 = CK/2: n 0.84 / p 1.68 drives two flops' clocks and the gate
XD2I T2 D2B VDD VSS div_inv wn=0.42 wp=0.84
XD2J D2B D2C VDD VSS div_inv wn=0.84 wp=1.68
XD2K D2C D2CB VDD VSS div_inv wn=0.84 wp=1.68
* est. wire
CwT2 T2 VSS 0.5f
* est. wire
CwD2C D2C VSS 1f
* retime CALEN: first flop on D2 rising, second on D2 falling (EN moves while D2 is low)
XS1 CALEN D2C D2CB VSS VDD E1 E1B VDD VSS div_dffr
XS2 E1 D2CB D2C VSS VDD EN ENB VDD VSS div_dffr
* gate: G = D2 AND EN, whole pulses only; minimum-ish, it drives one flop's clock
XG D2C EN GB VDD VSS div_nand2 wn=0.84 wp=0.84
XGI GB G VDD VSS div_inv wn=0.42 wp=0.84
* clear
XCL CALCLR CLB VDD VSS div_inv wn=0.42 wp=0.84
* est. wire: clear net to 14 flops
CwCL CLB VSS 3f
* ripple: bit i toggles on the rising edge of NOT C(i-1)
XC0 CB0 G GB CALCLR CLB C0 CB0 VDD VSS div_dffr
XC1 CB1 CB0 C0 CALCLR CLB C1 CB1 VDD VSS div_dffr
XC2 CB2 CB1 C1 CALCLR CLB C2 CB2 VDD VSS div_dffr
XC3 CB3 CB2 C2 CALCLR CLB C3 CB3 VDD VSS div_dffr
XC4 CB4 CB3 C3 CALCLR CLB C4 CB4 VDD VSS div_dffr
XC5 CB5 CB4 C4 CALCLR CLB C5 CB5 VDD VSS div_dffr
XC6 CB6 CB5 C5 CALCLR CLB C6 CB6 VDD VSS div_dffr
XC7 CB7 CB6 C6 CALCLR CLB C7 CB7 VDD VSS div_dffr
XC8 CB8 CB7 C7 CALCLR CLB C8 CB8 VDD VSS div_dffr
XC9 CB9 CB8 C8 CALCLR CLB C9 CB9 VDD VSS div_dffr
XC10 CB10 CB9 C9 CALCLR CLB C10 CB10 VDD VSS div_dffr
XC11 CB11 CB10 C10 CALCLR CLB C11 CB11 VDD VSS div_dffr
XC12 CB12 CB11 C11 CALCLR CLB C12 CB12 VDD VSS div_dffr
XC13 CB13 CB12 C12 CALCLR CLB C13 CB13 VDD VSS div_dffr

.ends div
