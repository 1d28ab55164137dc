* phbuf -- kokloop phase buffer: differential ring phase to a CMOS lane clock.
*
* Ports: INP INN OUT OUTD VDD VSS
*   INP, INN  two ring nodes 180 degrees apart (near-rail swing, 400...800 MHz in
*             use, up to 1.6 GHz at the fast corners)
*   OUT       CMOS clock in phase with INP, drives one lane (lane_load)
*   OUTD      small CMOS copy in phase with INP, drives a tap: the divider's
*             TSPC input for P0, an equal dummy for P1...P7 (design review R6)
*   VDD, VSS  1.8 V supply and ground
*
* Budgets:
*   duty error at OUT <= 2 % of T at 800 MHz at every corner; rise and fall
*   delays matched; input capacitance aim 5 fF per input (22.6 fF taken, see
*   stage 1); buffer + tap + lane load <= 0.8 mW at tt, 800 MHz; skew and duty share of the phase spacing
*   <= 4 ps (3 sigma) with mismatch, systematic <= 1 ps.
*
* Circuit: two identical input inverters (one on INP, one on INN) whose
* outputs A, B are tied by a weak cross-coupled inverter pair, then a second
* identical coupled pair of inverters (C, D). The coupling makes A and B (and
* C and D) switch together at the crossing of INP and INN instead of at each
* inverter's own switching threshold, so a threshold that moves with the corner
* (p/n ratio, supply) or with the ring's common level moves both edges of a
* cycle the same way and the duty error cancels to first order. No tail
* current: with near-rail inputs a CMOS front end costs only switching power.
* From C (in phase with INP) a two-inverter chain (fan-out 1, then about 2)
* drives the lane. From D (in phase with INN) an inverter of the same size as
* the main chain's first one drives OUTD, so C and D carry equal loads and the
* tap's load never reaches OUT: every buffer sees the same OUT load whether its
* tap is the divider or a dummy.
*
* Measured, schematic with estimated wire loads, bench phbuf_tb (200 ps input
* ramps through 1 kohm, 800 MHz, OUT into lane_load, OUTD into the tap):
*   duty error at OUT 0.06 % tt, 0.06 % ss, 0.08 % ff, 0.45 % ss -40 C,
*   0.00 % ff 125 C; delay 172 ps tt (133...220 ps over the corners); rise-fall
*   delay difference 0.7 ps tt, at most 5.6 ps (ss -40 C); 22.6 fF per input;
*   buffer + lane load 0.73 mW tt (0.64...0.95 mW), tap 8 uW; under mismatch
*   (tt, 30 samples) sigma of the rising delay 0.92 ps, of the duty 0.09 %.
*   Bench phases (real ring, eight buffers, taps, lanes; tt): greatest
*   spacing error 0.86 ps at 800.2 MHz without mismatch; over 30 draws the
*   worst gap of a draw reads mean + 3 sigma 6.93 ps, at most 6.78 ps.

* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) um (single finger).
* Wire loads are estimates until the cell is drawn (marked "est. wire").

.subckt phbuf INP INN OUT OUTD VDD VSS

* ---- stage 1: input inverters, INP -> A, INN -> B --------------------------
* n 6 / p 12. These four devices set the buffer's timing spread: a threshold
* offset moves the switching instant by offset / input slew, and the kit's
* mismatch grows fast below W 1 at L 0.15. Measured on the design bench (tt,
* 200 ps input ramps, 20...30 mismatch samples), sigma of the INP->OUT rising
* delay against stage-1 width: n 0.5: 4.5...5.2 ps, n 1: 1.7 ps, n 1.5: 1.4 ps,
* n 2: 1.0...1.5 ps, n 3: 0.8...0.9 ps. Driven by the ring itself the
* buffers' share is larger: at n 3 sigma 1.8 ps a gap, 3 sigma 5.5 ps against
* the 4 ps budget, OUT following the INP inverter, the largest part (notes:
* phbuf-spacing-tail). n 6 halves that part's variance. The price is 22.6 fF
* per input, over the 5 fF aim, carried by the ring's wider stages.
XN1P A INP VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; sets the timing: W 3 for matching (see above)
XP1P A INP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      ; p = 2 n, threshold near VDD/2
XN1N B INN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; twin of XN1P
XP1N B INN VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      ; twin of XP1P
* weak cross-coupled pair A <-> B: twice minimum W at L 0.3, under 0.1 of the input
* inverter: aligns A and B (without it the duty error is 0.8 % and the spread
* 1.5x) but never fights stage 1 hard (a stronger pair doubles the spread)
XN1A B A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; weak coupler A->B
XP1A B A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; weak coupler A->B
XN1B A B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; weak coupler B->A
XP1B A B VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; weak coupler B->A
* est. wire: stage-1 outputs
CwA A VSS 0.5f
* est. wire: stage-1 outputs
CwB B VSS 0.5f

* ---- stage 2: A -> C (INP phase), B -> D (INN phase) -----------------------
* n 3 / p 6: fan-out 0.5 from stage 1, so A and B switch fast (less time
* for mismatch to act) while the couplers stay weak beside stage 1
XN2P C A VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; light load on A: stage 1 stays fast
XP2P C A VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; p = 2 n
XN2N D B VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; twin of XN2P
XP2N D B VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      ; twin of XP2P
* weak cross-coupled pair C <-> D (about 0.1 of stage 2): removes what stage 1 left
XN2C D C VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; weak coupler C->D
XP2C D C VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; weak coupler C->D
XN2D C D VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; weak coupler D->C
XP2D C D VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; weak coupler D->C
* est. wire: stage-2 outputs
CwC C VSS 0.5f
* est. wire: stage-2 outputs
CwD D VSS 0.5f

* ---- stage 3: C -> E (main chain), D -> OUTD (tap driver, same size) -------
* n 3 / p 6: fan-out 1 from stage 2; the tap driver is its twin so C and D stay balanced
XN3P E C VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; fan-out 1 from stage 2
XP3P E C VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    ; p = 2 n
XN3D OUTD D VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; twin of XN3P: equal load on C and D
XP3D OUTD D VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    ; twin of XP3P: drives the tap (about 5 fF)
* est. wire: E, main chain
CwE E VSS 1f
* est. wire: OUTD, to the tap at the cell edge
CwOD OUTD VSS 2f

* ---- stage 4: E -> OUT, the lane driver --------------------------------------
* n 5 / p 10: lane load about 100 fF (spine 70 fF + four samplers), fan-out about 5
XN4 OUT E VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    ; lane driver: about 100 fF load
XP4 OUT E VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; p = 2 n
* est. wire: OUT, to the cell edge
CwO OUT VSS 2f

.ends phbuf
