* cp -- charge pump with current steering, binary trim and a replica amplifier
*
* Ports: UP UPB DN DNB IREF T0 T1 T2 T3 T4 T5 T6 EN OUT VDD VSS
*   UP/UPB, DN/DNB  complementary CMOS from the phase detector (edge-aligned)
*   IREF            reference current sourced INTO this pin by the bias block
*                   (about 10 uA for the integral pump, 20 uA for the
*                   proportional); the pin sits at the mirror's VGS (0.5...0.9 V)
*   T6..T0          TRIM, binary, 16...127, static; EN high = pump on
*   OUT             VI (integral instance) or VP (proportional instance)
* Contract (block interfaces, "cp"): I = IREF*TRIM/16 sourced into OUT while UP
* is high and sunk from OUT while DN is high; up/down mismatch <= 3 % over
* OUT = 0.45...1.25 V at every corner; EN low turns both currents off and
* leaves OUT floating. Budget: both instances and their replicas about 0.5 mW
* at tt at TRIM about 45.
*
* Structure
* - Reference: IREF into a low-voltage cascode stack (XNCR over XNR, diode from
*   the cascode's drain to the mirror gate VG), 16 units. Every NMOS leg repeats
*   that stack unit for unit: switch, mirror, cascode; so the mirror sees the
*   same VDS in the reference and in the legs.
* - Sink: seven binary legs of 1...64 units (unit = IREF/16) on VG / VCN into
*   the common node SN. The TRIM switch of each leg is in series with it at the
*   source side (XNSk, gate T(k) AND EN), so a leg that is off carries no
*   current; the same signal takes an off leg's cascode gate to VSS, so an
*   off leg is cut from SN and its floating inner nodes share no charge.
* - Source: a cascoded NMOS leg of 4 units (IREF/4, on only with EN) feeds the
*   PMOS reference stack (4 units), whose VGP / VCP drive seven binary PMOS
*   legs of 1...64 units with their switches at the source side (XPSk, gate
*   NAND(T(k),EN)) into the common node SP; an off leg's cascode gate goes to VDD.
* - Cascode gates: VCP is a PMOS diode (XPB) fed by a plain 2-unit NMOS leg;
*   VCN is an NMOS diode (XNB) fed by a plain PMOS copy of XPB. Neither needs
*   the other to start: with VCN low, IREF lifts VG, which pulls VCP down,
*   which lifts VCN.
* - Steering: SP goes to OUT (UP high) or to DUMP (UP low); SN likewise with
*   DN. The replica amplifier (cp_rep, a complementary-input unity-gain OTA)
*   holds DUMP at V(OUT), so SP and SN sit at the same voltage whichever way
*   they are steered: the sources never turn off and no charge is shared at a
*   switching edge. DUMP carries a kit MIM that takes the sub-ns current
*   pulses; the OTA restores its mean.
* - EN low: every leg switch off (both currents off), the 4-unit feed of the
*   PMOS reference off (VGP rises to VDD), OUT sees only off cascodes and
*   switches (high impedance).
*
* All PMOS in the analog path are pfet_01v8_lvt: the standard pfet_01v8 at
* L >= 0.5 has |VGS| near 1.1 V at these currents, leaving no headroom at
* 1.71 V. Units (moderate to weak inversion, VDSAT about 0.1...0.15 V, so the
* sink keeps its cascode down to OUT = 0.45 V and the source up to 1.25 V at
* 1.71 V): NMOS mirror W/L = 1/1, cascode 1/0.5; PMOS mirror 4/2, cascode 4/1
* (a 2/1 mirror under a 2/0.5 cascode let the source move 3.5 % over OUT at ss;
* notes: cp-pmos-headroom). The TRIM legs repeat the units with m = 2^k.
* Schematic only: no layout yet; estimated wire loads marked "* est. wire".

.subckt cp UP UPB DN DNB IREF T0 T1 T2 T3 T4 T5 T6 EN OUT VDD VSS

* ---- NMOS reference: 16 units, IREF in ---------------------------------------
XNSR nsr  VDD  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; always-on twin of the leg switches
XNR  nr   IREF nsr VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; mirror reference, 16 units; its gate line VG is the IREF pin
XNCR IREF VCN  nr  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; its cascode (low-voltage cascode mirror)
* VG, the mirror gate line, is the IREF pin itself (named IREF below)

* ---- cascode gate biases ------------------------------------------------------
XNPB VCP  IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; plain 2-unit copy feeding the VCP diode
XPB  VCP  VCP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; VCP = VDD - (VSG of cascode + about 0.2 V for the mirror): cascode geometry at 1/8 of its width, 2 units
XPNB VCN  VCP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; plain copy of XPB, 2 units, feeding the VCN diode
XNB  VCN  VCN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; VCN = VGS of cascode + about 0.17 V for the mirror: W/L 1/12 of a cascode unit at 2 units

* ---- PMOS reference, fed by a cascoded 4-unit NMOS leg (on with EN) -------------
XNSF nsf  EN   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; EN switch, twin of the leg switches
XNMF nmf  IREF nsf VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; 4 sink units = IREF/4 into the PMOS reference (saves 12 units against a 1:1 copy)
XNCF VGP  VCN  nmf VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; its cascode
XPSR psr  VSS  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; always-on twin of the PMOS leg switches
XPR  pr   VGP  psr VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; PMOS mirror reference, 4 units
XPCR VGP  VCP  pr  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; its cascode; diode from its drain to VGP
XPOFF VGP EN   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; EN low: VGP to VDD, source mirrors hard off

* ---- binary legs: T(k) AND EN switches each leg at its source side, and the
* ---- same signal grounds an off leg's cascode gate, so that an off leg's
* ---- floating inner nodes are not charged and discharged from SN at each
* ---- steering edge (notes: cp-off-leg-charge) ------------------------------------
* bit 0: 1 unit (IREF*1/16)
XT0n  TB0 T0 x0  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T0,EN): minimum size, static
XT0e  x0  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT0p  TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT0q  TB0 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT0in TE0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT0ip TE0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS0 ns0 TE0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM0 nm0 IREF ns0 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC0 SN   cn0 nm0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa0 cn0 TE0 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb0 cn0 TB0 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc0 cn0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS0 ps0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM0 pm0 VGP ps0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC0 SP   cp0 pm0 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa0 cp0 TE0 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb0 cp0 TB0 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc0 cp0 TE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 1: 2 units (IREF*2/16)
XT1n  TB1 T1 x1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T1,EN): minimum size, static
XT1e  x1  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1p  TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1q  TB1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1in TE1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT1ip TE1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS1 ns1 TE1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM1 nm1 IREF ns1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC1 SN   cn1 nm1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa1 cn1 TE1 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb1 cn1 TB1 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc1 cn1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS1 ps1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM1 pm1 VGP ps1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC1 SP   cp1 pm1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa1 cp1 TE1 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb1 cp1 TB1 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc1 cp1 TE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 2: 4 units (IREF*4/16)
XT2n  TB2 T2 x2  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T2,EN): minimum size, static
XT2e  x2  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2p  TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2q  TB2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2in TE2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT2ip TE2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS2 ns2 TE2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM2 nm2 IREF ns2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC2 SN   cn2 nm2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa2 cn2 TE2 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb2 cn2 TB2 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc2 cn2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS2 ps2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM2 pm2 VGP ps2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC2 SP   cp2 pm2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa2 cp2 TE2 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb2 cp2 TB2 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc2 cp2 TE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 3: 8 units (IREF*8/16)
XT3n  TB3 T3 x3  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T3,EN): minimum size, static
XT3e  x3  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3p  TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3q  TB3 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3in TE3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT3ip TE3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS3 ns3 TE3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM3 nm3 IREF ns3 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC3 SN   cn3 nm3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa3 cn3 TE3 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb3 cn3 TB3 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc3 cn3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS3 ps3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM3 pm3 VGP ps3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC3 SP   cp3 pm3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa3 cp3 TE3 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb3 cp3 TB3 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc3 cp3 TE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 4: 16 units (IREF*16/16)
XT4n  TB4 T4 x4  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T4,EN): minimum size, static
XT4e  x4  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4p  TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4q  TB4 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4in TE4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT4ip TE4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS4 ns4 TE4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM4 nm4 IREF ns4 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC4 SN   cn4 nm4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa4 cn4 TE4 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb4 cn4 TB4 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc4 cn4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS4 ps4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM4 pm4 VGP ps4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC4 SP   cp4 pm4 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa4 cp4 TE4 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb4 cp4 TB4 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc4 cp4 TE4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 5: 32 units (IREF*32/16)
XT5n  TB5 T5 x5  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T5,EN): minimum size, static
XT5e  x5  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5p  TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5q  TB5 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5in TE5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT5ip TE5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS5 ns5 TE5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM5 nm5 IREF ns5 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC5 SN   cn5 nm5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa5 cn5 TE5 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb5 cn5 TB5 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc5 cn5 TB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS5 ps5 TB5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM5 pm5 VGP ps5 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC5 SP   cp5 pm5 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa5 cp5 TE5 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb5 cp5 TB5 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc5 cp5 TE5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* bit 6: 64 units (IREF*64/16)
XT6n  TB6 T6 x6  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; NAND(T6,EN): minimum size, static
XT6e  x6  EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6p  TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6q  TB6 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6in TE6 TB6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; inverter: TE high = leg on
XT6ip TE6 TB6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS6 ns6 TE6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink leg switch, source side: < 5 mV at the unit current
XNM6 nm6 IREF ns6 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink mirror unit, as the reference
XNC6 SN   cn6 nm6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sink cascode unit
XNGa6 cn6 TE6 VCN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCN when on (pass gate, static)
XNGb6 cn6 TB6 VCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGc6 cn6 TB6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VSS, the leg's inner nodes cut from SN
XPS6 ps6 TB6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; source leg switch, source side
XPM6 pm6 VGP ps6 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source mirror unit
XPC6 SP   cp6 pm6 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; source cascode unit
XPGa6 cp6 TE6 VCP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; cascode gate: VCP when on
XPGb6 cp6 TB6 VCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGc6 cp6 TE6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off: cascode gate to VDD

* ---- current steering --------------------------------------------------------
XUO  OUT  UPB  SP  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6   ; SP -> OUT while UP high; 130 uA at OUT 1.25 V, ss, with about 0.06 V drop (W=4 dropped 0.22 V)
XUD  DUMP UP   SP  VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6    ; SP -> DUMP while UP low (twin of XUO)
XDO  OUT  DN   SN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; SN -> OUT while DN high
XDD  DUMP DNB  SN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; SN -> DUMP while DN low (twin of XDO)

* ---- replica amplifier: holds DUMP at V(OUT) -----------------------------------
Xrep OUT DUMP IREF VGP VDD VSS cp_rep
XCD  DUMP VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32   ; ~2 pF: a 300 ps one-sided pulse of 160 uA moves DUMP < 25 mV

* ---- bias-line reservoirs: the legs' gate-drain capacitance would kick the
* ---- high-impedance bias lines at each steering edge -------------------------
XCG  IREF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22   ; ~1 pF on VG: holds it while a long one-sided pulse drives the legs out of saturation
XCN  VCN  VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22   ; ~1 pF on VCN (a 2-unit diode: high impedance)
XCP  VDD  VCP sky130_fd_pr__cap_mim_m3_1 W=12 L=12   ; ~0.3 pF on VCP, to VDD (it follows VDD)
XCGP VDD  VGP sky130_fd_pr__cap_mim_m3_1 W=12 L=12   ; ~0.3 pF on VGP, to VDD

* ---- estimated wire loads -----------------------------------------------------
* est. wire: the seven leg drains to the steering pair
Cw1 SP   VSS 10f
* est. wire
Cw2 SN   VSS 10f
* est. wire
Cw3 DUMP VSS 5f
* est. wire: inside the cell; the route to the loop filter is the top's
Cw4 OUT  VSS 5f
* est. wire: gate line along the legs
Cw5 IREF   VSS 10f
* est. wire
Cw6 VGP  VSS 10f
* est. wire
Cw7 VCN  VSS 5f
* est. wire
Cw8 VCP  VSS 5f
* cp_rep -- replica amplifier of cp: a complementary-input unity-gain OTA
* (both pairs fold into simple mirrors summed at OUTP), so that its input range
* covers OUT = 0.45...1.25 V at 1.71 V: the PMOS pair works at the low end, the
* NMOS pair at the high end, both in the middle. Single stage, compensated by
* the load (DUMP's MIM). Tails are copies of the pump's own references, 4 units
* each (5 uA in the proportional instance, 2.5 uA in the integral).
* Ports: INP (= the pump's OUT), OUTP (= DUMP, also the inverting input),
*        VBN (NMOS tail gate = VG), VBP (PMOS tail gate = VGP), VDD, VSS.
.subckt cp_rep INP OUTP VBN VBP VDD VSS
XNT  tn  VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; NMOS tail, 4 units
XN1  d1  INP tn  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; NMOS pair: low VT for the middle of the range
XN2  d2  OUTP tn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT  tp  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; PMOS tail, 4 units
XP3  d3  INP tp  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; PMOS pair
XP4  d4  OUTP tp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirrors at L = 1 (at L = 0.5 the output's VDS, far from its diode's at the
* range ends, left DUMP 30 mV off OUT). NMOS pair's loads: PMOS diodes; d1 mirrored straight out (source), d2 via an NMOS turn (sink)
XL1  d1  d1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2  d2  d2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1  OUTP d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 1:4: the output carries 4x the pair's current, so the OTA takes the pump's up/down difference into DUMP
XM2  e2  d2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE2  e2  e2  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2  OUTP e2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; 1:4: the output carries 4x the pair's current, so the OTA takes the pump's up/down difference into DUMP
* PMOS pair's loads: NMOS diodes; d3 mirrored straight out (sink), d4 via a PMOS turn (source)
XL3  d3  d3  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4  d4  d4  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3  OUTP d3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; 1:4: the output carries 4x the pair's current, so the OTA takes the pump's up/down difference into DUMP
XM4  e4  d4  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE4  e4  e4  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO4  OUTP e4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; 1:4: the output carries 4x the pair's current, so the OTA takes the pump's up/down difference into DUMP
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
.ends cp_rep

.ends cp

