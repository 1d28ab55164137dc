* kokloop bring-up stand-ins: behavioural blocks with the cells' ports.
* BENCH-ONLY. None of these enters spice/ or a signoff row; they close the loop
* before the transistor cells exist and are swapped out one at a time
* (doc/bringup.md). Loop targets: fn = 0.5 MHz, zeta = 1.4, ripple pole
* ~12 MHz.
*
* Digital parts use XSPICE with every delay set (the default 1 ns would be a
* loop delay of its own).

.model bh_adc adc_bridge (in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge (out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model bh_dff d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model bh_and d_and (rise_delay=300p fall_delay=10p)
.model bh_inv d_inverter (rise_delay=5p fall_delay=5p)
.model bh_tff d_tff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)

* ---- pfd: two D flip-flops with D = 1, reset by AND(UP, DN) after 300 ps.
.subckt pfd_bh REF DIV UP UPB DN DNB PERR VDD VSS
Aref [REF DIV] [dref ddiv] bh_adc
Ahi  hi pullup_hi
.model pullup_hi d_pullup
Alo  lo pulldn_lo
.model pulldn_lo d_pulldown
Aup  hi dref lo drst dup dupb bh_dff
Adn  hi ddiv lo drst ddn ddnb bh_dff
Arst [dup ddn] drst bh_and
Aout [dup dupb ddn ddnb lo] [UP UPB DN DNB PERR] bh_dac
.ends pfd_bh

* ---- cp: I = IREF*TRIM/16, steered by UP/DN. IREF arrives as a current into
* a 50 kOhm sense resistor (0.5 V at 10 uA).
.subckt cp_bh UP UPB DN DNB IREF T0 T1 T2 T3 T4 T5 T6 EN OUT VDD VSS
Rsense IREF VSS 50k
Btrim trim VSS V = (v(T0)+2*v(T1)+4*v(T2)+8*v(T3)+16*v(T4)+32*v(T5)+64*v(T6))/v(VDD,VSS)
Bq VSS OUT I = v(IREF,VSS)/50k * v(trim)/16 * (v(EN,VSS)/v(VDD,VSS)) * (v(UP,VSS)-v(DN,VSS))/v(VDD,VSS)
.ends cp_bh

* ---- lf: C1 on VI, Rp || Cp from VP to VP0, VP0 = VI, preset gate to VPRE.
.subckt lf_bh VI VP PRESET VPRE VDD VSS
C1 VI VSS 60p
Rp VP VP0 18.6k
Cp VP VP0 0.7p
Ebuf VP0 VSS VI VSS 1
Gpre VI VPRE cur = (v(VI)-v(VPRE)) / 1k * (v(PRESET,VSS) > 0.9 ? 1 : 0)
.ends lf_bh

* ---- bias: 10 uA and 20 uA sourced into the pumps, 9.5 uA into the ring's
* ---- band diode, VPRE ladder of 8 taps.
.subckt bias_bh REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD VSS
Ii VDD IREF_I 10u
Ip VDD IREF_P 20u
Ib VDD IREF_B 9.5u
Bpre VPRE VSS V = 0.45 + 0.8/7 * (v(PRE0)+2*v(PRE1)+4*v(PRE2))/v(VDD,VSS)
Rref REF VSS 1meg
.ends bias_bh

* ---- ring: a phase integrator. f = f0 + Ki (VI - V0) + Kp (VP - V0), in cycles:
* theta' = f. K = 300 MHz/V, Kp/K = 0.4. Eight phases 45 degrees apart.
.subckt ring_bh VI VP IBAND B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
.param f0=800e6 v0=0.85 ki=180e6 kp=120e6
* IBAND: the band diode's load only
Rib IBAND VSS 80k
* the integrator is off at the operating point (time = 0), so theta starts at 0
Gth VSS th cur = (f0 + ki*(v(VI,VSS)-v0) + kp*(v(VP,VSS)-v0)) * 1e-12 * (time > 0 ? 1 : 0)
Cth th VSS 1p
Rth th VSS 1e12
Bs1p S1P VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 0/8))))
Bs2p S2P VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 1/8))))
Bs3p S3P VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 2/8))))
Bs4p S4P VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 3/8))))
Bs1n S1N VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 4/8))))
Bs2n S2N VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 5/8))))
Bs3n S3N VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 6/8))))
Bs4n S4N VSS V = 0.9*(1 + tanh(4*sin(6.2831853*(v(th) - 7/8))))
.ends ring_bh

* ---- phbuf: differential to CMOS.
.subckt phbuf_bh INP INN OUT OUTD VDD VSS
Bo  OUT  VSS V = 0.9*(1 + tanh(20*v(INP,INN)))
Bod OUTD VSS V = 0.9*(1 + tanh(20*v(INP,INN)))
.ends phbuf_bh

* ---- div: divide by 16 (the bring-up ratio) in four toggle stages.
.subckt div_bh CK N0 N1 N2 N3 N4 RSTB CALEN CALCLR DIV C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 VDD VSS
Ack [CK RSTB] [dck drstb] bh_adc
Ahi hi hi_m
.model hi_m d_pullup
Alo lo lo_m
.model lo_m d_pulldown
Arn drstb drst bh_inv
At1 hi dck  lo drst q1 q1b bh_tff
At2 hi q1b  lo drst q2 q2b bh_tff
At3 hi q2b  lo drst q3 q3b bh_tff
At4 hi q3b  lo drst q4 q4b bh_tff
Ao  [q4] [DIV] bh_dac
.ends div_bh

* ---- divtap: the divider's input as a dummy load on the seven unused taps.
.subckt divtap_bh CK VDD VSS
Cin CK VSS 3f
.ends divtap_bh
