phbuf_tb -- phase buffer design bench: duty, delay, input capacitance, power at 800 MHz
* One phbuf driven by a ring-like differential pair of nodes at 800 MHz and
* loaded as in the ring: OUT into one lane_load, OUTD into the divider-input
* tap stand-in (a kit inverter n 0.42 / p 0.84, L 0.15, the TSPC first stage's
* size; P0's tap is the divider, the others an equal dummy).
*
* Input drive: INP and INN are complementary trapezoids 0...VDD with 200 ps
* linear ramps (slower than a kit inverter's, like the starved ring's edges),
* each through 1 kohm (about a starved ring stage's output resistance), so the
* buffer's input capacitance and Miller kick act on a real source impedance.
* Figures (schematic, estimated wire loads):
*   duty_err_pct    |OUT high time / T - 50 %|, at the buffer's OUT
*   duty_far_err_pct  the same at the lane's far end (sampler inputs)
*   tpd_ps          mean delay, INP-INN crossing to OUT at VDD/2
*   tpd_skew_ps     rising minus falling delay (INP rising -> OUT rising, and back)
*   tpd_rise_ps, tpd_fall_ps  the two delays (their spread over mismatch
*                   samples is the buffer's share of the phase spacing)
*   cin_ff          charge into INP over one rising half cycle / VDD (gate + Miller)
*   power_uw        buffer + its lane load, average over 4 cycles
*   power_tap_uw    the tap inverter, for the 6.5 mW line

.include spice/phbuf.sp
.include benches/cells/lane_load.sp

.param per=1.25n tr=200p

Vdd  vdd  0 {vdd}        ; buffer and its lane load
Vddt vddt 0 {vdd}        ; tap stand-in
Vss  vss  0 0

* ring-like drive: trapezoids through 1 kohm
Vsp sp 0 pulse(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
Vsn sn 0 pulse({vdd} 0 0 {tr} {tr} {per/2-tr} {per})
Rsp sp inp 1k
Rsn sn inn 1k

Xdut inp inn out outd vdd vss phbuf
Xlane out vdd vss lane_load
* tap: stand-in for the divider's TSPC input (n 0.42 / p 0.84, L 0.15)
XNt tap outd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPt tap outd vddt vddt sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* est. wire: tap output
Ct tap vss 2f

.option method=trap
.control
set num_threads=1
tran 2p 12.5n
let per = 1.25e-9
let vdd_v = v(vdd)[0]
let vh = vdd_v/2
let dif = v(inp)-v(inn)
* window: cycles 6...9 (from 6.25 ns), the first five let the circuit settle
let m_tcr = -1
let m_tcf = -1
let m_tor = -1
let m_tof = -1
let m_tor2 = -1
let m_tfr = -1
let m_tff = -1
let m_tfr2 = -1
let m_q = -1
let m_i = 1
let m_it = 1
meas tran m_tcr when dif=0 rise=6
meas tran m_tcf when dif=0 fall=6
meas tran m_tor when v(out)=vh rise=6
meas tran m_tof when v(out)=vh fall=6
meas tran m_tor2 when v(out)=vh rise=7
meas tran m_tfr when v(xlane.far)=vh rise=6
meas tran m_tff when v(xlane.far)=vh fall=6
meas tran m_tfr2 when v(xlane.far)=vh rise=7
let iin = (v(sp)-v(inp))/1000
meas tran m_q integ iin from=6.25n to=6.875n
meas tran m_i avg i(Vdd) from=6.25n to=11.25n
meas tran m_it avg i(Vddt) from=6.25n to=11.25n
let bad = (m_tcr lt 0) + (m_tcf lt 0) + (m_tor lt 0) + (m_tof lt 0) + (m_tor2 lt 0) + (m_tfr lt 0) + (m_tff lt 0) + (m_tfr2 lt 0) + (m_q lt 0) + (m_i gt 0) + (m_it gt 0)
if bad gt 0
  echo "ERROR: a measurement failed"
  quit 1
end
* OUT's rise must follow the crossing's rise within the same cycle
let tpr = m_tor - m_tcr
let tpf = m_tof - m_tcf
if tpr lt 0
  let tpr = tpr + per
end
if tpf lt 0
  let tpf = tpf + per
end
let th = m_tof - m_tor
if th lt 0
  let th = th + per
end
let tfh = m_tff - m_tfr
if tfh lt 0
  let tfh = tfh + per
end
let tper = m_tor2 - m_tor
let duty_pct = 100*th/tper
let duty_err_pct = abs(duty_pct - 50)
let duty_far_err_pct = abs(100*tfh/(m_tfr2 - m_tfr) - 50)
let tpd_ps = 1e12*(tpr + tpf)/2
let tpd_skew_ps = 1e12*(tpr - tpf)
let tpd_rise_ps = 1e12*tpr
let tpd_fall_ps = 1e12*tpf
let cin_ff = 1e15*m_q/vdd_v
let power_uw = -1e6*vdd_v*m_i
let power_tap_uw = -1e6*vdd_v*m_it
let period_ps = 1e12*tper
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty_pct"
echo "duty_err_pct = $&duty_err_pct"
echo "duty_far_err_pct = $&duty_far_err_pct"
echo "tpd_ps = $&tpd_ps"
echo "tpd_skew_ps = $&tpd_skew_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "cin_ff = $&cin_ff"
echo "power_uw = $&power_uw"
echo "power_tap_uw = $&power_tap_uw"
.endc
.end
