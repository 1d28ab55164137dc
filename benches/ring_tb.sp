* ring_tb -- ring design bench: band drift over temperature at fixed VI

.include spice/ring.sp
.include spice/bias.sp
.include spice/phbuf.sp
.include benches/cells/lane_load.sp

* supplies: ring, buffers and bias apart
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDX vddx 0 {vdd}

* bias: REF at 50 MHz, PD low for the reference run, IREF_B into a copy of
* the ring's IBAND diode
Vref refs 0 pulse(0 {vdd} 20n 150p 150p 9.85n 20n)
Rref refs ref 200
Vpd pd 0 0
xbias ref pd 0 0 0 ii ip ib vpre vddx 0 bias
Vmi ii ni 0
XDI ni ni 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmp ip np 0
XDP np np 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmb ib nb 0
XDB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ring: IBAND from a source set to the bias run's IREF_B at each temperature;
* zero during the bias run, so the ring stays still and costs no steps
IBR 0 iband dc 0
VVI vi 0 dc 0.85
VVP vp 0 dc 0.85
VB0 b0 0 dc 0
VB1 b1 0 dc 0
VB2 b2 0 dc 0
VB3 b3 0 dc 0
VB4 b4 0 dc 0
VB5 b5 0 dc 0
xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 ring

* loads as in the top level
xb0 s1p s1n p0 t0 vddb 0 phbuf
xb1 s2p s2n p1 t1 vddb 0 phbuf
xb2 s3p s3n p2 t2 vddb 0 phbuf
xb3 s4p s4n p3 t3 vddb 0 phbuf
xb4 s1n s1p p4 t4 vddb 0 phbuf
xb5 s2n s2p p5 t5 vddb 0 phbuf
xb6 s3n s3p p6 t6 vddb 0 phbuf
xb7 s4n s4p p7 t7 vddb 0 phbuf
xl0 p0 vddb 0 lane_load
xl1 p1 vddb 0 lane_load
xl2 p2 vddb 0 lane_load
xl3 p3 vddb 0 lane_load
xl4 p4 vddb 0 lane_load
xl5 p5 vddb 0 lane_load
xl6 p6 vddb 0 lane_load
xl7 p7 vddb 0 lane_load
* taps: the divider-input stand-in of the vco bench on all eight
.subckt tapin IN VDD VSS
XN O IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP O IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* est. wire: the stand-in's output
CO O VSS 1f
.ends tapin
xt0 t0 vddb 0 tapin
xt1 t1 vddb 0 tapin
xt2 t2 vddb 0 tapin
xt3 t3 vddb 0 tapin
xt4 t4 vddb 0 tapin
xt5 t5 vddb 0 tapin
xt6 t6 vddb 0 tapin
xt7 t7 vddb 0 tapin

* initial kick, as in the vco bench (the latched start is ring_latch_tb's)
.ic v(s1p)=0 v(s1n)={vdd}

.option method=trap

.control
set num_threads=1
set noaskquit
op
let vddv = v(vddr)
let vh = vddv/2
set vhs = "$&vh"
set vdds = "$&vddv"
setplot const
let vddv = $vdds
* the first and last code of each level, at three points of VI
compose codes values 0 15 16 31 32 47 48 63
compose vis values 0.45 0.85 1.25
let np = 24
let fc = vector(24)
let fh = vector(24)
let ibv = vector(2)
let bad = 0
let it = 0
foreach tk -40 125
  option temp=$tk
  * ---- band reference at this temperature ----
  echo "ring_tb: bias run at $tk C"
  alter @vpd[dc] = 0
  alter ibr dc = 0
  tran 0.5n 3.4u 0 0.5n
  meas tran ibm avg i(vmb) from=3.0u to=3.4u
  set ibs = "$&ibm"
  destroy all
  setplot const
  let ibm = $ibs
  if ibm < 1u
    echo "ERROR: IREF_B not measured at $tk C"
    quit 1
  end
  let ibv[it] = ibm
  let ibu = ibm*1e6
  echo "ring_tb: IREF_B $&ibu uA at $tk C"
  * park the bias: its outputs are no longer used
  alter @vpd[dc] = vddv
  alter ibr dc = ibm
  let ip = 0
  while ip < np
    let test = 2.5e-9
    let code = codes[floor(ip/3)]
    let viv = vis[ip - 3*floor(ip/3)]
    alter @vvi[dc] = viv
    alter @vvp[dc] = viv
    let bt = code
    let k = 0
    while k < 6
      let bit = bt - 2*floor(bt/2)
      let bt = floor(bt/2)
      let bvv = bit*vddv
      if k = 0
        alter @vb0[dc] = bvv
      end
      if k = 1
        alter @vb1[dc] = bvv
      end
      if k = 2
        alter @vb2[dc] = bvv
      end
      if k = 3
        alter @vb3[dc] = bvv
      end
      if k = 4
        alter @vb4[dc] = bvv
      end
      if k = 5
        alter @vb5[dc] = bvv
      end
      let k = k + 1
    end
    let tries = 0
    let per = -1
    while tries < 4
      let tstep = test/60
      let tstop = test*12
      tran $&tstep $&tstop 0 $&tstep
      let ta = -1
      let tb = -1
      meas tran ta when v(s1p)=$vhs rise=6
      meas tran tb when v(s1p)=$vhs rise=10
      if ta > 0
        if tb > ta
          let per = (tb - ta)/4
        end
      end
      set pers = "$&per"
      destroy all
      setplot const
      let per = $pers
      if per > 0
        let tries = tries + 1
        if test < per*1.3
          let tries = 4
        end
        let test = per*1.1
      else
        let test = test*2
        let tries = tries + 1
      end
    end
    if per <= 0
      echo "ERROR: no oscillation at code $&code VI $&viv, $tk C"
      quit 1
    end
    let fmhz = 1e-6/per
    if it = 0
      let fc[ip] = fmhz
    else
      let fh[ip] = fmhz
    end
    echo "ring_tb: $tk C band $&code VI $&viv f_mhz $&fmhz"
    let ip = ip + 1
  end
  let it = it + 1
end

* ---- drift from -40 to 125 C at fixed VI ----
let dmax = -1e9
let dmin = 1e9
let ip = 0
while ip < np
  let d = 100*(fh[ip]/fc[ip] - 1)
  let code = codes[floor(ip/3)]
  let viv = vis[ip - 3*floor(ip/3)]
  echo "ring_tb: drift band $&code VI $&viv $&d %"
  if d > dmax
    let dmax = d
  end
  if d < dmin
    let dmin = d
  end
  let ip = ip + 1
end
let ibc = ibv[0]*1e6
let ibh = ibv[1]*1e6
let ibd = 100*(ibv[1]/ibv[0] - 1)
echo "iref_b_cold_ua = $&ibc"
echo "iref_b_hot_ua = $&ibh"
echo "iref_b_drift_pct = $&ibd"
echo "drift_max_pct = $&dmax"
echo "drift_min_pct = $&dmin"
.endc
.end
