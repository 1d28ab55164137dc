* kokloop — top level: the analog blocks joined (instances only).
*
* Phases P0..P7 = S1P S2P S3P S4P S1N S2N S3N S4N, each through a phase buffer
* to a lane (OUT) with a small tap (OUTD). P0's tap clocks the divider; the
* other seven taps drive an equal dummy of the divider's input, so every ring
* node and buffer is loaded alike (design review R6).
*
* Supplies are split by budget line so that each block's power can be read
* (design review R8) and the ring's supply kept apart from the digital ones:
*   VDD_RING  ring                      VDD_BUF   eight phase buffers
*   VDD_DIV   divider and its taps      VDD_PFD   phase detector
*   VDD_CP    both pumps                VDD_LF    loop filter (VP0 buffer)
*   VDD_BIAS  bias generator
* All are 1.8 V nets; the integrator joins them at the grid.
*
* Controls (CMOS, from the logic kokloop_ctrl): B[5:0] band, TI[6:0] integral
* pump trim, TP[6:0] proportional pump trim, EN pumps on, N[4:0] divide ratio,
* RSTB divider reset, CALEN/CALCLR calibration count, PRESET/PRE[2:0] preset of
* VI to a ladder tap, PD bias power-down.
* Outputs: P0..P7 lane clocks, DIV (divided clock, to the logic), PERR (phase
* error flag), C[13:0] calibration count.

.subckt kokloop REF PD PRE0 PRE1 PRE2 PRESET EN
+ B0 B1 B2 B3 B4 B5
+ TI0 TI1 TI2 TI3 TI4 TI5 TI6
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ N0 N1 N2 N3 N4 RSTB CALEN CALCLR
+ DIV PERR C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13
+ P0 P1 P2 P3 P4 P5 P6 P7
+ VDD_RING VDD_BUF VDD_DIV VDD_PFD VDD_CP VDD_LF VDD_BIAS VSS

xbias REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD_BIAS VSS bias

xpfd REF DIV UP UPB DN DNB PERR VDD_PFD VSS pfd

* integral pump into VI (C1), proportional pump into VP (Rp || Cp to VP0)
xcpi UP UPB DN DNB IREF_I TI0 TI1 TI2 TI3 TI4 TI5 TI6 EN VI VDD_CP VSS cp
xcpp UP UPB DN DNB IREF_P TP0 TP1 TP2 TP3 TP4 TP5 TP6 EN VP VDD_CP VSS cp

xlf VI VP PRESET VPRE VDD_LF VSS lf

* the ring's bands from the bias block's band reference
xring VI VP IREF_B B0 B1 B2 B3 B4 B5 S1P S1N S2P S2N S3P S3N S4P S4N VDD_RING VSS ring

* phase buffers: P(k) = INP, its complement 180 degrees away = INN
xb0 S1P S1N P0 T0 VDD_BUF VSS phbuf
xb1 S2P S2N P1 T1 VDD_BUF VSS phbuf
xb2 S3P S3N P2 T2 VDD_BUF VSS phbuf
xb3 S4P S4N P3 T3 VDD_BUF VSS phbuf
xb4 S1N S1P P4 T4 VDD_BUF VSS phbuf
xb5 S2N S2P P5 T5 VDD_BUF VSS phbuf
xb6 S3N S3P P6 T6 VDD_BUF VSS phbuf
xb7 S4N S4P P7 T7 VDD_BUF VSS phbuf

xdiv T0 N0 N1 N2 N3 N4 RSTB CALEN CALCLR DIV
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 VDD_DIV VSS div

* equal dummies of the divider's input on the other seven taps (R6)
xd1 T1 VDD_DIV VSS divtap
xd2 T2 VDD_DIV VSS divtap
xd3 T3 VDD_DIV VSS divtap
xd4 T4 VDD_DIV VSS divtap
xd5 T5 VDD_DIV VSS divtap
xd6 T6 VDD_DIV VSS divtap
xd7 T7 VDD_DIV VSS divtap

.ends kokloop
