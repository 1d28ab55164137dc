cp_tb -- charge pump design bench: pump current over TRIM, up/down mismatch over OUT, leakage, power
* One cp (the proportional instance's reference: IREF about 20 uA; the integral
* instance runs the same cell at half the current density).
* IREF: a kit PMOS mirror (pfet_01v8_lvt, W 4 / L 1, 1:1) whose diode is fed by a
*   kit xhigh_po poly resistor (w 0.35, l 6.8, about 50 kohm) to VSS: about 20 uA at tt;
*   the bench prints the value it measured (iref_ua) and each pump current.
* UP/UPB/DN/DNB: pulse sources 0...VDD with 150 ps edges, each through 200 ohm.
* OUT: into a 50 pF kit MIM through a 0 V ammeter (Vam), the MIM held at the
*   level VLEV through 10 kohm (tau 0.5 us, so it stays within about 20 mV
*   over a 4 ns pulse of 160 uA). VLEV is swept 0.45...1.25 V with alter.
* TRIM: static sources, set with alter; EN from a static source.
* Figures (schematic, estimated wire loads):
*   i_up_ua_tNN, i_dn_ua_tNN   mean current into / out of OUT over the flat part
*                              of a 4 ns UP / DN pulse (1.5...3.9 ns after its edge), OUT = 0.85 V, TRIM = NN
*   mismatch_pct               worst |Iup - Idn| / mean over OUT = 0.45...1.25 V
*                              and TRIM = 16, 45, 127
*   ratio_err_pct              worst |Iup/(IREF*TRIM/16) - 1|, same sweep (gain accuracy)
*   leak_en_na                 |I(OUT)| with EN low, OUT = 0.45 and 1.25 V (worst)
*   leak_off_na                |I(OUT)| with EN high, UP and DN low (worst of both ends)
*   dump_offset_mv             worst |V(DUMP) - V(OUT)| at rest over the same sweep
*   qnet_fc                    lock-like drive (UP and DN together 300 ps every 20 ns, TRIM 45):
*                              net charge into OUT per cycle, worst of OUT = 0.45, 0.85, 1.25 V
*   qnet_ps                    |qnet| / (IREF*45/16): the static phase offset it would need
*   power_uw                   cp's own supply, DC, TRIM 45, UP/DN low (IREF excluded)

.include spice/cp.sp

.param vlev=0.85

Vdd   vdd  0 {vdd}           ; bench supply: IREF mirror, drivers
Vdut  vddc 0 {vdd}           ; the pump's supply, for power_uw

* IREF: kit poly resistor into a kit PMOS diode, mirrored 1:1 into the pump
XRI   pd   0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
XPD   pd   pd   vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO   ir   pd   vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Viref ir   iref 0            ; ammeter

* phase-detector-like drive, 150 ps edges through 200 ohm
Vup  up0  0 pulse(0 {vdd} 10n 150p 150p 4n 200n)
Vupb upb0 0 pulse({vdd} 0 10n 150p 150p 4n 200n)
Vdn  dn0  0 pulse(0 {vdd} 20n 150p 150p 4n 200n)
Vdnb dnb0 0 pulse({vdd} 0 20n 150p 150p 4n 200n)
Rup  up0  up  200
Rupb upb0 upb 200
Rdn  dn0  dn  200
Rdnb dnb0 dnb 200

* static TRIM (TRIM = 45 to start) and EN
VT0 t0 0 {vdd}
VT1 t1 0 0
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VT4 t4 0 0
VT5 t5 0 {vdd}
VT6 t6 0 0
VEN en 0 {vdd}

Xdut up upb dn dnb iref t0 t1 t2 t3 t4 t5 t6 en out vddc 0 cp

* OUT held by a kit MIM, level set through 10 kohm
Vam   out  oc 0
XCO   oc   0 sky130_fd_pr__cap_mim_m3_1 W=158 L=158
Vlev  lev  0 {vlev}
Rh    lev  oc 10k

.options method=trap reltol=1e-4
.control
set num_threads=1
let vddv = @vdut[dc]
set worst = 0
set wratio = 0
set wdump = 0
foreach trim 16 45 127
  let t = $trim
  foreach k 0 1 2 3 4 5 6
    let bit = floor(t/2^$k) - 2*floor(t/2^($k+1))
    let vb = bit*vddv
    alter @vt$k[dc] = vb
  end
  foreach lv 0.45 0.65 0.85 1.05 1.25
    alter @vlev[dc] = $lv
    tran 5p 25n
    meas tran dmp avg v(xdut.dump) from=8n to=9.9n
    meas tran vo avg v(out) from=8n to=9.9n
    meas tran iup avg i(vam) from=11.5n to=13.9n
    meas tran idn avg i(vam) from=21.5n to=23.9n
    meas tran iref avg i(viref) from=12n to=25n
    let iupu = iup*1e6
    let idnu = -idn*1e6
    let irefu = iref*1e6
    let mism = 100*abs(iupu-idnu)/(0.5*(iupu+idnu))
    let inom = irefu*t/16
    let rerr = 100*max(abs(iupu/inom-1), abs(idnu/inom-1))
    let dof = 1000*abs(dmp-vo)
    let w = $wdump
    if dof > w
      set wdump = "$&dof"
    end
    let w = $worst
    if mism > w
      set worst = "$&mism"
    end
    let w = $wratio
    if rerr > w
      set wratio = "$&rerr"
    end
    echo "trim $trim out $lv : iup_ua $&iupu idn_ua $&idnu iref_ua $&irefu mism_pct $&mism dump_mv $&dof"
    if $lv = 0.85
      echo "i_up_ua_t$trim = $&iupu"
      echo "i_dn_ua_t$trim = $&idnu"
      if $trim = 45
        echo "iref_ua = $&irefu"
        set irefv = "$&irefu"
      end
    end
  end
end
echo "mismatch_pct = $worst"
echo "ratio_err_pct = $wratio"
echo "dump_offset_mv = $wdump"

* power: TRIM 45, OUT 0.85 V, UP and DN low (steady: both currents into DUMP)
alter @vt0[dc] = vddv
alter @vt1[dc] = 0
alter @vt2[dc] = vddv
alter @vt3[dc] = vddv
alter @vt4[dc] = 0
alter @vt5[dc] = vddv
alter @vt6[dc] = 0
alter @vlev[dc] = 0.85
op
let pw = -vddv*i(vdut)*1e6
echo "power_uw = $&pw"

* lock-like drive: UP and DN high together for 300 ps (150 ps edges) every
* 20 ns, as the phase detector's reset pulse in lock; net charge into OUT per
* cycle over three cycles after two of settling, TRIM 45
alter @vup[pulse] = [ 0 $&vddv 10n 150p 150p 150p 20n ]
alter @vupb[pulse] = [ $&vddv 0 10n 150p 150p 150p 20n ]
alter @vdn[pulse] = [ 0 $&vddv 10n 150p 150p 150p 20n ]
alter @vdnb[pulse] = [ $&vddv 0 10n 150p 150p 150p 20n ]
set wq = 0
set wqs = 0
foreach lv 0.45 0.85 1.25
  alter @vlev[dc] = $lv
  tran 5p 110n
  meas tran q integ i(vam) from=49n to=109n
  let qfc = q*1e15/3
  let qa = abs(qfc)
  echo "info: lock-like, OUT $lv V: net charge $&qfc fC per cycle"
  let w = $wq
  if qa > w
    set wq = "$&qa"
    set wqs = "$&qfc"
  end
end
echo "qnet_fc = $wqs"
let ieq = 45/16*$irefv*1e-6
let spe = $wq*1e-15/ieq*1e12
echo "qnet_ps = $&spe"

* leakage into OUT: EN high with both switches off, then EN low
set lk = 0
foreach lv 0.45 1.25
  alter @vlev[dc] = $lv
  op
  let l1 = abs(i(vam))*1e9
  let w = $lk
  if l1 > w
    set lk = "$&l1"
  end
end
echo "leak_off_na = $lk"
alter @ven[dc] = 0
set lk = 0
foreach lv 0.45 1.25
  alter @vlev[dc] = $lv
  op
  let l1 = abs(i(vam))*1e9
  let w = $lk
  if l1 > w
    set lk = "$&l1"
  end
end
echo "leak_en_na = $lk"
.endc
.end
