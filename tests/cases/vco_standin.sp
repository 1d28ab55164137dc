* vco bench stand-ins: a ring whose frequency follows a known formula
*   f = F0 * RATIO^code * (DROP above code 31) * (1 + 0.3 VI + 0.2 VP)
*       * (1 - TEMPCO (T - 25)) * VDD/1.8 * IBAND/9.5 uA
* the plates and bias nodes of the settled start as resistors to VSS,
* a band reference of 9.5 uA * (1 - IBTC (T - 25)), loads that draw nothing
* from the ring, and a resistor standing for the kit's NMOS
.param f0=300e6 ratio=1.03 drop=0.9 tempco=1.2e-3 ibtc=0.5e-3

.subckt ring VI VP IBAND B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
Bcode code VSS V = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/1.8
Bf fr VSS V = f0*pow(ratio, v(code))*(v(code) > 31.5 ? drop : 1)*(1 + 0.3*v(vi) + 0.2*v(vp))*(1 - tempco*(temper - 25))*v(vdd)/1.8*v(iband)/0.95
Bs sp VSS V = v(vdd)/2*(1 + sin(2*pi*v(fr)*time))
Bn sn VSS V = v(vdd) - v(sp)
R1 sp S1P 1
R2 sn S1N 1
R3 S2P VSS 1meg
R4 S2N VSS 1meg
R5 S3P VSS 1meg
R6 S3N VSS 1meg
R7 S4P VSS 1meg
R8 S4N VSS 1meg
* IBAND: 100 kOhm, 0.95 V at 9.5 uA
Rib IBAND VSS 100k
* the nodes that the bench's settled start reads, held at VSS so that they
* draw nothing from VDD
RPL VPL VSS 100k
RA1P KA1P VPL 150k
RA1N KA1N VPL 150k
RA2P KA2P VPL 150k
RA2N KA2N VPL 150k
RA3P KA3P VPL 150k
RA3N KA3N VPL 150k
RA4P KA4P VPL 150k
RA4N KA4N VPL 150k
RB1P KB1P VPL 150k
RB1N KB1N VPL 150k
RB2P KB2P VPL 150k
RB2N KB2N VPL 150k
RB3P KB3P VPL 150k
RB3N KB3N VPL 150k
RB4P KB4P VPL 150k
RB4N KB4N VPL 150k
RBP VBP VSS 1meg
RBN VBN VSS 1meg
RTU VTUNE VSS 1meg
* 1 mA from a 1.8 V supply
Rload VDD VSS 1.8k
.ends ring

.subckt phbuf INP INN OUT OUTD VDD VSS
R1 OUT VSS 1meg
R2 OUTD VSS 1meg
.ends phbuf

.subckt divtap CK VDD VSS
R1 CK VSS 1meg
.ends divtap

.subckt bias REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD VSS
Bib VDD IREF_B I = 9.5u*(1 - ibtc*(temper - 25))
Rii IREF_I VSS 1meg
Rip IREF_P VSS 1meg
Rpre VPRE VSS 1meg
Rref REF VSS 1meg
.ends bias

.subckt sky130_fd_pr__nfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
R1 D S 10k
.ends sky130_fd_pr__nfet_01v8
