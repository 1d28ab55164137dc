* bias -- kokloop bias generator: switched-capacitor and poly reference currents,
* preset ladder, power-down. SKY130 kit devices only. Schematic, first cut
* (no layout yet: nets carry estimated wire loads marked "est. wire").
*
* Ports:
*   REF     reference clock in, 50 MHz CMOS (one small NOR input)
*   PD      power-down, CMOS: high = every current off, clocks parked, VPRE held at VSS
*   PRE0..2 preset tap select, CMOS, static while used
*   IREF_I  integral pump reference, sourced out of the pin: fref*Csc*VR (~10 uA at tt)
*   IREF_P  proportional pump reference, sourced out of the pin: VR/Rb (~20 uA at tt)
*   IREF_B  ring band reference, sourced out of the pin: fref*Csb*Vgs(MD) (~9.5 uA at tt)
*   VPRE    preset tap 0.45 V + PRE*(0.8/7) V, buffered, drives C1 through the lf preset gate
*   VDD VSS 1.8 V supply
*
* How it works (block interfaces, "bias"):
*  - VR = VDD/2 is a tap of one poly ladder from VDD to VSS. It is a ratio of the
*    supply, not a band-gap, which a first cut may be. It is not buffered: it
*    feeds only two amplifier gates (and 0.25 pF). Every voltage the loop uses (VR,
*    the preset taps) is a ratio of this one ladder, so VPRE moves with VDD too.
*  - IREF_I: amplifier AI forces VR on node X; a kit-MIM switched capacitor Csc,
*    clocked by two non-overlapping phases made from REF inside, draws
*    fref*Csc*V(X) from X; M1 supplies it and M2 copies it out. Cx smooths X; two
*    RC sections between the gates of M1 and M2 remove the fref ripple.
*  - IREF_P: amplifier AP forces VR across Rb (res_xhigh_po w 0.35, the poly of Rp);
*    M3 supplies VR/Rb and M4 copies it out.
*  - VPRE: the ladder's taps T0..T7 are 0.6*(0.45 V + k*0.8/7 V); an NMOS tree selects
*    one, and a two-stage buffer with gain 1/0.6 (feedback divider 3/5 of matched
*    poly units) drives VPRE. The gain keeps the PMOS input pair's common mode at
*    0.27..0.75 V, where it works at every corner; the output stage is class AB
*    (NMOS driver, PMOS source fed by a subtracting mirror), so it sinks without
*    limit and sources up to ~100x its idle current into C1.
*  - Start-up: the core current is a poly resistor into a diode (no zero-current state);
*    both reference loops start from a discharged node with the amplifier driving the
*    pass device on, so no state can hold them off. PD low is all it needs.
* Budget: ~0.3 mW at tt besides the two output currents; settles <= 2 us;
* fref ripple on IREF_I <= 1 %; VPRE charges C1 = 60 pF through ~1 kOhm to 5 mV in
* <= 1 us. Design bench bias_tb, schematic, tt / ss 125 C / ff -40 C: IREF_I 10.04 /
* 10.60 / 9.33 uA, IREF_P 20.10 / 16.59 / 24.85 uA, ripple 0.10 / 0.05 / 0.21 %,
* settle 1.52 / 1.67 / 1.40 us (preset of C1 included), preset 0.57 / 0.72 / 0.45 us,
* power 314 / 258 / 375 uW; IREF_B 9.51 / 9.22 / 9.05 uA, settled within 1 % in
* 1.79 / 2.30 / 1.20 us (over budget at ss), ripple 0.010 / 0.002 / 0.018 %
* (ss from a 6 us run: at 3 us the bench still reads the settling). Mismatch
* not yet run.
* Sizes: reasons beside each device. Units: um.
*
* Junctions: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (block interfaces, "Common").

.subckt bias REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD VSS

*---------------------------------------------------------------- power-down inverter
XPDI_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control, minimum
XPDI_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for equal drive
CW_PDB PDB VSS 2f  $ est. wire

*---------------------------------------------------------------- core bias current
* IB ~ (VDD - Vgs)/RB0 ~ 2.4 uA at tt; mirrors below take multiples of it (L = 2 all).
XPB0  NR0 PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ PD switch, Ron << 450k
XRB0  NR0 NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=61  $ 450 kOhm: ~2.4 uA, no zero state
XMB0  NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ core diode, long L for mirror accuracy
XMB0P NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: clamp NB, all tails off
CW_NB NB VSS 5f  $ est. wire

*---------------------------------------------------------------- ladder: VR and taps
* One string VDD..VSS, unit step u = 20 kOhm (l 2.741). Fractions of VDD:
*   T0 = 0.15, Tk = 0.15 + k*0.0381, T7 = 0.4167, VR = 0.5  (26.25 u = 525 kOhm, 3.4 uA)
* (0.6 of the preset levels; the buffer's gain 1/0.6 restores them.)
XPL   LTOP PD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ PD switch, Ron ~0.3k << 525k
XRLT  LTOP VR  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35.56  $ 13.125 u: VR = VDD/2
XRL8  VR   T7  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.961  $ 2.1875 u
XRL7  T7   T6  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u: one step, 0.8/7*0.6 V
XRL6  T6   T5  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL5  T5   T4  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL4  T4   T3  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL3  T3   T2  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL2  T2   T1  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL1  T1   T0  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2.741  $ u
XRL0  T0   VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.707  $ 3.9375 u: T0 = 0.6*0.45 V
XCVR  VR VSS sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03  $ 0.25 pF: holds VR against kick-back; tau 33 ns
CW_VR VR VSS 10f  $ est. wire (runs to both amplifiers)

*---------------------------------------------------------------- tap select (NMOS tree)
* Taps are 0.27..0.75 V: an NMOS with its gate at VDD passes them (Vgs >= 0.96 V).
XP0I_N P0B PRE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select
XP0I_P P0B PRE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1I_N P1B PRE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1I_P P1B PRE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2I_N P2B PRE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2I_P P2B PRE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS00 M01 P0B  T0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ level PRE0; gate-only load
XS01 M01 PRE0 T1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS02 M23 P0B  T2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS03 M23 PRE0 T3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS04 M45 P0B  T4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS05 M45 PRE0 T5 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS06 M67 P0B  T6 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS07 M67 PRE0 T7 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS10 MA  P1B  M01 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ level PRE1
XS11 MA  PRE1 M23 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS12 MB  P1B  M45 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS13 MB  PRE1 M67 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS20 VT  P2B  MA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ level PRE2
XS21 VT  PRE2 MB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW_VT VT VSS 5f  $ est. wire

*---------------------------------------------------------------- two-phase clock from REF
* NOR0 parks the clocks in PD (RB low -> phase 1 on, phase 2 off: static).
* Cross-coupled NORs with two inverters each: non-overlap ~ two gate delays.
XN0A RB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR0: REF's only load, small
XN0B RB PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0A N0M REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0B RB  PD  N0M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRN RR RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ RR = REF, re-timed
XIRP RR RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1A Q1 RB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR1: Q1 = REF & !PH2
XN1B Q1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A N1M RB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B Q1  PH2 N1M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2A Q2 RR  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2: Q2 = !REF & !PH1
XN2B Q2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2A N2M RR  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2B Q2  PH1 N2M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1AN PH1B Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ phase 1 delay pair
XI1AP PH1B Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1BN PH1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1BP PH1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2AN PH2B Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ phase 2 delay pair
XI2AP PH2B Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2BN PH2 PH2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2BP PH2 PH2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW_RB  RB   VSS 2f  $ est. wire
CW_RR  RR   VSS 2f  $ est. wire
CW_Q1  Q1   VSS 2f  $ est. wire
CW_Q2  Q2   VSS 2f  $ est. wire
CW_P1B PH1B VSS 3f  $ est. wire
CW_P1  PH1  VSS 3f  $ est. wire
CW_P2B PH2B VSS 2f  $ est. wire
CW_P2  PH2  VSS 3f  $ est. wire

*---------------------------------------------------------------- IREF_I: switched-C reference
* Csc = 2 fF/um2 * 10.5^2 = 0.22 pF: 50 MHz * 0.22 pF * 0.9 V = 9.9 uA.
XCSC  NS VSS sky130_fd_pr__cap_mim_m3_1 W=10.35 L=10.35  $ Csc, bottom plate on VSS
XSW1N X  PH1  NS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase 1 gate: Ron*Csc ~1 ns << 9 ns
XSW1P X  PH1B NS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PMOS half: X sits at 0.9 V
XSW2N NS PH2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase 2: empty Csc to VSS
CW_NS NS VSS 3f  $ est. wire
XCX   X VSS sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58  $ Cx 3 pF: gm1/Cx ~10 MHz; X dips ~60 mV a cycle
XXCL  X PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: X held at VSS (defined start)
CW_X  X VSS 5f  $ est. wire
* amplifier AI: X on the mirror's diode side (+), VR on the output side (-)
XAI1  NDI X  SI1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: room for tail at 0.9 V input
XAI2  G1  VR SI2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAI1 SI1 TI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.77  $ 35k degeneration: gm ~24 uS, SR set by tail
XRAI2 SI2 TI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.77
XAIT  TI  NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 4x core: ~9.6 uA, SR ~10 V/us
XAIL1 NDI NDI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load, M1's density: G1 sits near M1's gate
XAIL2 G1  NDI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZI  G1  NZI VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.39  $ 10k: moves the Miller zero off the RHP
XCCI  NZI X sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ Cc 1 pF: UGB ~3.8 MHz < gm1/Cx ~10 MHz
XM1   X   G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ supplies fref*Csc*VR; L 2 for match
* two RC sections, ~3 MHz each: fref ripple on G1 (~45 mV pp) / ~250 at G2; the
* slowest pole of the pair ~0.13 us. Small C, large R: AI slews little charge into them.
XRFA  G1  G2A VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.1  $ 200k
XCFA  G2A VDD sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03  $ 0.25 pF to VDD (the mirror's source)
XRFB  G2A G2  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.1  $ 200k
XCFB  G2  VDD sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51  $ 0.15 pF, + M2's own ~0.14 pF
XM2   IREF_I G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy 1:1 of M1
XG1P  G1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: M1 off
XG2P  G2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: M2 off
CW_G1 G1 VSS 5f  $ est. wire
CW_G2 G2 VSS 5f  $ est. wire
CW_II IREF_I VSS 10f  $ est. wire (to the pump)

*---------------------------------------------------------------- IREF_P: VR over Rb
* Rb = 45 kOhm (xhigh_po w 0.35 l 6.131, the poly of Rp): VR/Rb = 20 uA.
XRB   Y VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.131  $ Rb
XAP1  NDP Y  SP1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as AI
XAP2  G3  VR SP2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAP1 SP1 TP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.81  $ 50k degeneration
XRAP2 SP2 TP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.81
XAPT  TP  NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail ~4.8 uA
XAPL1 NDP NDP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPL2 G3  NDP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZP  G3  NZP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.39  $ 10k zero
XCCP  NZP Y sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ Cc 1 pF: UGB ~2.4 MHz; Y pole ~10 MHz+
XM3   Y   G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20 uA, same density as M1
XM4   IREF_P G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy 1:1 of M3
XG3P  G3 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: M3, M4 off
XYCL  Y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: Y held at VSS (defined start)
CW_Y  Y  VSS 5f  $ est. wire
CW_G3 G3 VSS 5f  $ est. wire
CW_IP IREF_P VSS 10f  $ est. wire (to the pump)

*---------------------------------------------------------------- IREF_B: ring band reference
* fref*Csb*Vgs(MD): the switched capacitor tracks the ring's MIM and Vgs its
* thresholds, so the ring's bands move little between corners. MD's density
* sets the temperature coefficient that cancels the ring's own drift.
XCSB  NSB VSS sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4  $ Csb 0.37 pF: 50 MHz * 0.37 pF * 0.51 V = 9.5 uA
XSB1N X2  PH1  NSB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase 1 gate, as XSW1N
XSB1P X2  PH1B NSB VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ PMOS half
XSB2N NSB PH2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase 2: empty Csb
CW_NSB NSB VSS 3f  $ est. wire
XCX2  X2 VSS sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58  $ Cx2 3 pF, as Cx
XX2CL X2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: X2 held at VSS
CW_X2 X2 VSS 5f  $ est. wire
* MD: Vgs at 0.12 uA a square falls about 26 % from -40 to 125 C
XM6   Y2 G5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of M5 into MD
XMD   Y2 Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sets V(X2) and the coefficient
XSTY  Y2 NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.13 uA trickle: Y2 above X2 at start
CW_Y2 Y2 VSS 3f  $ est. wire
* amplifier AB: PMOS pair (X2, Y2 at 0.42 ... 0.59 V), X2 on the diode side
XABT  TB2 NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 4.8 uA
XRAB1 TB2 SA1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.81  $ 50k degeneration
XRAB2 TB2 SA2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.81
XAB1  NDA X2 SA1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ X2 up: G5 up, M5 down
XAB2  G5  Y2 SA2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XABL1 NDA NDA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XABL2 G5  NDA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRZB2 G5  NZ2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.39  $ 10k zero
XCCB2 NZ2 X2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2  $ Cc 1 pF, as AI
XM5   X2  G5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ supplies fref*Csb*V(X2); regular Vt keeps G5 within AB's output range
* three RC sections, ~3 MHz each: 0.05 % ripple needs one more than IREF_I
XRGA  G5  G7A VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.1  $ 200k
XCGA  G7A VDD sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03  $ 0.25 pF to VDD
XRGB  G7A G7B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.1  $ 200k
XCGB  G7B VDD sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03  $ 0.25 pF
XRGC  G7B G7  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=27.1  $ 200k
XCGC  G7  VDD sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51  $ 0.15 pF, + M7's own
XM7   IREF_B G7 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy 1:1 of M5
XG5P  G5 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: M5, M6 off
XG7P  G7 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: M7 off
CW_G5 G5 VSS 5f  $ est. wire
CW_G7 G7 VSS 5f  $ est. wire
CW_IB IREF_B VSS 20f  $ est. wire (to the ring)

*---------------------------------------------------------------- VPRE buffer, gain 1/0.6
* stage 1: PMOS lvt pair at 0.27..0.75 V, degenerated; NMOS lvt mirror load.
XBT0  NPT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 9.6 uA into the PMOS tail diode
XBT1  NPT NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail diode
XBT2  TB  NPT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail 9.6 uA: slew; Vsd >= 0.2 V at 0.75 V in
XBTP  NPT PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: tail off
XRB1  TB SB1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.42  $ 25k degeneration: gm ~30 uS, drop 0.12 V
XRB2  TB SB2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.42
XB1   NDB FB SB1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feedback on the diode side
XB2   NA  VT SB2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tap on the output side
XBL1  NDB NDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load at 4.8 uA, type of MN
XBL2  NA  NDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBAP  NA  PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: MN off
* stage 2, class AB: MN sinks (gate NA); MP sources 100*(I0 - IMR), IMR = IMN/14.3,
* so idle IMN = 100*I0/(1 + 100/14.3) ~ 60 uA and MP's ceiling is 100*I0 ~ 480 uA.
XMN   VPRE NA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 12.5x load: ~60 uA idle, gm/C1 ~4 MHz
XMR   NQ   NA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.75 L=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08  $ MN/14.3
XMA   NQ NQ VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirrors MR's current (~4 uA idle) ...
XMBB  NE NQ VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ... into NE
XMI0  NE NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ I0 ~4.8 uA out of NE
XMDE  NE NE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ carries I0 - IMR (~0.6 uA idle)
XMP   VPRE NE VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 100x MDE: up to ~480 uA into C1
XNQP  NQ PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: park NQ
XNEP  NE PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: MP off
XVPP  VPRE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PD: VPRE held at VSS
XRZB  NA NZB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1.39  $ 10k zero
XCMB  NZB VPRE sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17  $ Cm 0.6 pF: loop UGB 0.6*gm1/(2pi Cm) ~4 MHz; AB gm ~8x MN's keeps C1's pole near it
* feedback divider 3/5 of five equal 40k units (l 5.453): FB = 0.6*VPRE
XRF1  VPRE NF1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.453
XRF2  NF1  FB  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.453
XRF3  FB   NF3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.453
XRF4  NF3  NF4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.453
XRF5  NF4  VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.453
CW_NA NA VSS 3f  $ est. wire
CW_NE NE VSS 3f  $ est. wire
CW_FB FB VSS 3f  $ est. wire
CW_VP VPRE VSS 20f  $ est. wire (to lf's preset gate)

.ends bias
