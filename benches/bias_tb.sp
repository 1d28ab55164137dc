bias_tb -- design bench of the bias generator (schematic)
* The bias cell with:
*  - REF: 50 MHz pulse, 150 ps edges, through 200 Ohm (the reference input's source
*    impedance); fref is a parameter (40 MHz once, to show IREF_I scales with it);
*  - PD high at the operating point (everything off), falling at 50 ns: start-up
*    with no .ic;
*  - IREF_I and IREF_P each into a pump-like diode, kit nfet L 1 (cp's IREF pin),
*    current read by a 0 V source in series; IREF_B into a copy of the ring's
*    IBAND diode;
*  - VPRE into C1 = 60 pF kit MIM through a kit transmission gate (n 4/0.15,
*    p 8/0.15, ~1 kOhm) turned on at 1 us. Before that C1 is held at the far rail by
*    a kit switch: VDD for PRE = 0 (the buffer must sink 1.35 V), VSS for PRE = 3, 7
*    (it must source 0.79 V and 1.25 V).
* Figures (each corner): iref_i_ua, iref_p_ua (mean over 10 REF cycles, 2.6..2.8 us),
* ripple_i_pct (peak-to-peak of IREF_I over its mean), settle_us (last time from PD
* falling that IREF_I or IREF_P is outside 1 % of its final mean, or VPRE outside 5 mV,
* worst over the PRE runs), preset_us (C1 within 5 mV of its final value, from the gate
* turning on), vpre0_v, vpre3_v, vpre7_v (C1 settled), vr_v, power_uw (the block's
* supply power less VDD times the three output currents), iref_i_40m_ua (fref = 40 MHz),
* settle_pu_us (power-up: VDD ramped 0 -> vdd in 0.2 us with PD low; IREF_I, IREF_P
* within 1 % and VPRE within 5 mV, from the start of the ramp; every node
* starts at zero), iref_i_pu_ua, rail_pu_v (the largest excursion of an inner
* node beyond VSS or the ramped VDD in that run; over 0.3 V fails the run),
* iref_b_ua and ripple_b_pct (IREF_B's mean and peak-to-peak over its mean,
* 2.8...3.0 us), settle_b_us (IREF_B within 1 % of its mean, from PD falling).

.include ../spice/bias.sp
.option method=trap
.param fref = 50e6
.param pre = 3
.param pu = 0  $ 1: power-up run (VDD ramps, PD low throughout, no preset)

Vsup VDD 0 pwl(0 {pu > 0.5 ? 0 : vdd} 50n {pu > 0.5 ? 0 : vdd} 250n {vdd})
Vben VBEN 0 {vdd}  $ bench-side supply for the C1 switches (not the block's power)

* reference clock: 200 Ohm source impedance, 150 ps edges
Vref REFS 0 pulse(0 {vdd} 20n 150p 150p {0.5/fref-150p} {1/fref})
Rref REFS REF 200

* power-down falls at 50 ns (150 ps edge)
Vpd PD 0 pwl(0 {pu > 0.5 ? 0 : vdd} 50n {pu > 0.5 ? 0 : vdd} 50.15n 0)

* tap select, static CMOS levels
* (in the power-up run they rise with VDD)
.param b0 = {pre-2*floor(pre/2)}
.param b1 = {floor(pre/2)-2*floor(pre/4)}
.param b2 = {floor(pre/4)}
Vp0 PRE0 0 pwl(0 {pu > 0.5 ? 0 : vdd*b0} 50n {pu > 0.5 ? 0 : vdd*b0} 250n {vdd*b0})
Vp1 PRE1 0 pwl(0 {pu > 0.5 ? 0 : vdd*b1} 50n {pu > 0.5 ? 0 : vdd*b1} 250n {vdd*b1})
Vp2 PRE2 0 pwl(0 {pu > 0.5 ? 0 : vdd*b2} 50n {pu > 0.5 ? 0 : vdd*b2} 250n {vdd*b2})

XDUT REF PD PRE0 PRE1 PRE2 II IP IB VPRE VDD 0 bias

* pump reference diodes (cp's IREF pin): kit nfet, long L
Vmi II NI 0
XDI NI NI 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmp IP NP 0
XDP NP NP 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ring band reference diode (ring's IBAND pin)
Vmb IB NB 0
XDB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preset gate (the lf's kind): on at 1 us (never in the power-up run)
Vgn GN 0 pwl(0 0 1u 0 1.00015u {pu > 0.5 ? 0 : vdd})
Vgp GP 0 pwl(0 {vdd} 1u {vdd} 1.00015u {pu > 0.5 ? vdd : 0})
XTGN VPRE GN C1 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGP VPRE GP C1 VBEN sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 C1 0 sky130_fd_pr__cap_mim_m3_1 W=173.05 L=173.05
* C1 held at the far rail until 0.99 us
Vhn HN 0 pwl(0 {pre > 0.5 ? vdd : 0} 0.99u {pre > 0.5 ? vdd : 0} 0.99015u 0)
Vhp HP 0 pwl(0 {pre > 0.5 ? vdd : 0} 0.99u {pre > 0.5 ? vdd : 0} 0.99015u {vdd})
XHN C1 HN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP C1 HP VBEN VBEN sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
let settle_w = 0
let preset_w = 0
foreach p 0 7 3
  alterparam pre = $p
  reset
  tran 0.2n 3u 0 0.2n
  let ii = i(vmi)
  let ip = i(vmp)
  unlet iim ipm vcm
  meas tran iim avg ii from=2.6u to=2.8u
  meas tran ipm avg ip from=2.6u to=2.8u
  meas tran vcm avg v(c1) from=2.6u to=2.8u
  let tpd = 50.15e-9
  let tg = 1e-6
  * last time out of band, from PD falling
  let bi = abs(ii - iim) gt 0.01*abs(iim)
  let bp = abs(ip - ipm) gt 0.01*abs(ipm)
  let bv = abs(v(vpre) - vcm) gt 0.005
  let bc = abs(v(c1) - vcm) gt 0.005
  let t1 = vecmax(time*bi)
  let t2 = vecmax(time*bp)
  let t3 = vecmax(time*bv)
  let t4 = vecmax(time*bc)
  let ts = (t1 gt t2)*t1 + (t1 le t2)*t2
  let ts = (ts gt t3)*ts + (ts le t3)*t3
  let ts = (ts gt t4)*ts + (ts le t4)*t4
  let ts_us = (ts - tpd)*1e6
  let tc_us = (t4 - tg)*1e6
  let settle_w = (settle_w gt ts_us)*settle_w + (settle_w le ts_us)*ts_us
  let preset_w = (preset_w gt tc_us)*preset_w + (preset_w le tc_us)*tc_us
  echo "vpre{$p}_v = $&vcm"
  if $p = 3
    unlet ipp vdm ivd vrm
    meas tran ipp pp ii from=2.6u to=2.8u
    meas tran vrm avg v(xdut.vr) from=2.6u to=2.8u
    meas tran vdm avg v(vdd) from=2.6u to=2.8u
    meas tran ivd avg i(vsup) from=2.6u to=2.8u
    let iref_i_ua = iim*1e6
    let iref_p_ua = ipm*1e6
    let ripple_i_pct = 100*ipp/iim
    let vr_v = vrm
    let ib = i(vmb)
    unlet ibm ibpp
    meas tran ibm avg ib from=2.8u to=3.0u
    meas tran ibpp pp ib from=2.8u to=3.0u
    let bb = abs(ib - ibm) gt 0.01*abs(ibm)
    let tb1 = vecmax(time*bb)
    let settle_b_us = (tb1 - tpd)*1e6
    let iref_b_ua = ibm*1e6
    let ripple_b_pct = 100*ibpp/ibm
    echo "iref_b_ua = $&iref_b_ua"
    echo "ripple_b_pct = $&ripple_b_pct"
    echo "settle_b_us = $&settle_b_us"
    let power_uw = (-ivd - iim - ipm - ibm)*vdm*1e6
    echo "iref_i_ua = $&iref_i_ua"
    echo "iref_p_ua = $&iref_p_ua"
    echo "ripple_i_pct = $&ripple_i_pct"
    echo "vr_v = $&vr_v"
    echo "power_uw = $&power_uw"
  end
end
echo "settle_us = $&settle_w"
echo "preset_us = $&preset_w"
* IREF_I at fref = 40 MHz
alterparam fref = 40e6
reset
tran 0.25n 3u 0 0.25n
let ii = i(vmi)
unlet iim
meas tran iim avg ii from=2.6u to=2.8u
let iref_i_40m_ua = iim*1e6
echo "iref_i_40m_ua = $&iref_i_40m_ua"
* power-up: VDD ramps 0 -> vdd from 50 to 250 ns with PD low; settling from 50 ns
* Start it with every node at zero (uic), not from an operating point, which
* can put a switched-capacitor node far outside the rails.
alterparam fref = 50e6
alterparam pre = 3
alterparam pu = 1
reset
tran 0.2n 3u 0 0.2n uic
let ii = i(vmi)
let ip = i(vmp)
unlet iim ipm vpm
meas tran iim avg ii from=2.6u to=2.8u
meas tran ipm avg ip from=2.6u to=2.8u
meas tran vpm avg v(vpre) from=2.6u to=2.8u
let bi = abs(ii - iim) gt 0.01*abs(iim)
let bp = abs(ip - ipm) gt 0.01*abs(ipm)
let bv = abs(v(vpre) - vpm) gt 0.005
let t1 = vecmax(time*bi)
let t2 = vecmax(time*bp)
let t3 = vecmax(time*bv)
let ts = (t1 gt t2)*t1 + (t1 le t2)*t2
let ts = (ts gt t3)*ts + (ts le t3)*t3
let settle_pu_us = (ts - 50e-9)*1e6
let iref_i_pu_ua = iim*1e6
echo "settle_pu_us = $&settle_pu_us"
echo "iref_i_pu_ua = $&iref_i_pu_ua"
* every inner node within 0.3 V of VSS and the ramped VDD
let rail_pu_v = 0
foreach n fb g1 g2 g2a g3 g5 g7 g7a g7b ltop m01 m23
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n m45 m67 ma mb n0m n1m n2m na nb nda ndb ndi
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n ndp ne nf1 nf3 nf4 npt nq nr0 ns nsb nz2 nzb
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n nzi nzp p0b p1b p2b pdb ph1 ph1b ph2 ph2b q1 q2
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n rb rr sa1 sa2 sb1 sb2 si1 si2 sp1 sp2 t0 t1
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n t2 t3 t4 t5 t6 t7 tb tb2 ti tp vr vt
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
foreach n x x2 y y2
  let lo = -vecmin(v(xdut.$n))
  let hi = vecmax(v(xdut.$n) - v(vdd))
  let rail_pu_v = (rail_pu_v gt lo)*rail_pu_v + (rail_pu_v le lo)*lo
  let rail_pu_v = (rail_pu_v gt hi)*rail_pu_v + (rail_pu_v le hi)*hi
end
echo "rail_pu_v = $&rail_pu_v"
if rail_pu_v gt 0.3
  echo "ERROR: a bias node lies $&rail_pu_v V beyond the rails in the power-up run"
  quit 1
end
.endc
.end
