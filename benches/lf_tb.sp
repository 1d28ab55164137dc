lf_tb -- loop filter design bench: VP0 buffer offset and pulse response, preset, leakage, power
* Two lf instances.
* Xlf (the filter in use): VP driven by a cp (the proportional pump's cell)
*   whose IREF is a kit PMOS mirror on a kit xhigh_po resistor (about 20 uA at
*   tt), TRIM = 80, so its pulse is about 100 uA; UP is one 300 ps pulse
*   (150 ps edges, 150 ps flat, through 200 ohm) at 20 ns, DN held low. VI
*   starts at 0.6 V (.ic), VPRE from a divider of two kit xhigh_po resistors
*   of about 10 kohm each (source impedance about 5 kohm) at 0.9 V; PRESET
*   rises at 50 ns (150 ps edge, through 200 ohm).
* Xlk (the same cell, for DC figures): VI forced by a source through a 0 V
*   ammeter, PRESET low, VPRE at the other end of the range.
* Figures (schematic, estimated wire loads):
*   vp0_offset_mv     worst |V(VP0) - V(VI)|, VI = 0.45, 0.85, 1.25 V (Xlk, DC)
*   vp0_step_mv       worst |VP0 - its value before| within 25 ns of the pulse (Xlf)
*   q_pulse_fc        the pulse's charge into VP (TRIM 80 on the bench's IREF: about 100 uA x 300 ps at tt)
*   vp0_step_30fc_mv  vp0_step_mv scaled to the specified 30 fC (100 uA x 300 ps)
*   vp_step_mv        VP's peak excursion from the same pulse (for the loop's ripple)
*   preset_settle_ns  PRESET's edge to VI within 5 mV of VPRE's unloaded value (Xlf)
*   leak_vi_na        worst |I(VI)| at 125 C, PRESET low, VI 0.45 / 1.25 with VPRE
*                     at the other end (Xlk)
*   power_uw          Xlf's supply before the pulse (the VP0 buffer and the gate drive)

.include spice/lf.sp
.include spice/cp.sp

Vdd  vdd  0 {vdd}         ; bench: IREF mirror, drivers
Vlf  vddf 0 {vdd}         ; Xlf, for power_uw
Vcp  vddc 0 {vdd}         ; the pump
Vlk  vddk 0 {vdd}         ; Xlk

* pump: IREF from a kit mirror on a kit poly resistor, TRIM = 80 (T6, T4)
XRI   pd   0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XPD   pd   pd   vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO   iref pd   vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vup  up0  0 pulse(0 {vdd} 20n 150p 150p 150p 1)
Vupb upb0 0 pulse({vdd} 0 20n 150p 150p 150p 1)
Rup  up0  up  200
Rupb upb0 upb 200
Vdn  dn   0 0
Vdnb dnb  0 {vdd}
Xcp up upb dn dnb iref 0 0 0 0 vddc 0 vddc vddc cpo vddc 0 cp
Vamp cpo vp 0             ; ammeter: the pulse's charge

* the filter in use
Vpr  pr0  0 pwl(0 0 50n 0 50.15n {vdd})
Rpr  pr0  pr  200
Vsrc src  0 {2*0.9}
XRt  src  vpre 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1.33
XRb  vpre 0    0 sky130_fd_pr__res_xhigh_po w=0.35 l=1.33
Xlf  vi vp pr vpre vddf 0 lf
.ic v(vi)=0.6

* the DC copy
Vli  li   0 0.85
Vami li   vil 0
Vlp  lp   0 0.45
Xlk  vil vpl 0 lp vddk 0 lf

.options method=trap reltol=1e-4
.control
set num_threads=1
tran 10p 60n
meas tran v0 avg v(xlf.vp0) from=15n to=19.9n
meas tran vpb avg v(vp) from=15n to=19.9n
meas tran vmax max v(xlf.vp0) from=19.9n to=45n
meas tran vmin min v(xlf.vp0) from=19.9n to=45n
meas tran vpmax max v(vp) from=19.9n to=45n
meas tran ilf avg i(vlf) from=5n to=19.9n
meas tran qp integ i(vamp) from=19.9n to=23n
let qfc = qp*1e15
let stepmv = 1000*max(abs(vmax-v0), abs(vmin-v0))
let vpmv = 1000*(vpmax-vpb)
let step30 = stepmv*30/qfc
echo "q_pulse_fc = $&qfc"
echo "vp0_step_mv = $&stepmv"
echo "vp0_step_30fc_mv = $&step30"
echo "vp_step_mv = $&vpmv"
let pw = -ilf*@vlf[dc]*1e6
echo "power_uw = $&pw"
tran 1n 2.5u
meas tran vend avg v(vpre) from=2.4u to=2.5u
meas tran viend avg v(vi) from=2.4u to=2.5u
* VPRE unloaded is Vsrc/2 (the two resistors match); VI must get within 5 mV
let vtgt = @vsrc[dc]/2 - 0.005
meas tran tset when v(vi)=vtgt rise=1 from=50n
let tsn = (tset - 50.075e-9)*1e9
echo "preset_settle_ns = $&tsn"
echo "info: VI at the end $&viend V, VPRE $&vend V"

set wof = 0
foreach lv 0.45 0.85 1.25
  alter @vli[dc] = $lv
  op
  let of = 1000*abs(v(xlk.vp0) - v(vil))
  echo "info: VI $lv V, VP0 - VI = $&of mV"
  let w = $wof
  if of > w
    set wof = "$&of"
  end
end
echo "vp0_offset_mv = $wof"

option temp=125
set wlk = 0
alter @vli[dc] = 0.45
alter @vlp[dc] = 1.25
op
let l1 = abs(i(vami))*1e9
set wlk = "$&l1"
alter @vli[dc] = 1.25
alter @vlp[dc] = 0.45
op
let l1 = abs(i(vami))*1e9
let w = $wlk
if l1 > w
  set wlk = "$&l1"
end
echo "leak_vi_na = $wlk"
.endc
.end
