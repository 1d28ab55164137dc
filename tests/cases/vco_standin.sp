* vco bench stand-ins: a ring whose frequency follows a known formula
*   f = F0 * RATIO^code * (DROP above code 31) * (1 + 0.3 VI + 0.2 VP)
*       * (1 - TEMPCO (T - 25)) * VDD/1.8
* and loads that draw nothing from it
.param f0=300e6 ratio=1.03 drop=0.9 tempco=1.2e-3

.subckt ring VI VP B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
Bcode code VSS V = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/1.8
Bf fr VSS V = f0*pow(ratio, v(code))*(v(code) > 31.5 ? drop : 1)*(1 + 0.3*v(vi) + 0.2*v(vp))*(1 - tempco*(temper - 25))*v(vdd)/1.8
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
