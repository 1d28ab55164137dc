* vco -- kokloop oscillator bench: the ring's band table at both ends of VI
*
* What it runs: the ring, loaded as in the top level: eight phase buffers
* (P0 ... P7; INP = the phase, INN = its complement), each OUT into a lane
* load and each OUTD into a stand-in for the divider's input (a kit inverter
* n 0.42 / p 0.84 um, L 0.15, until the divider is joined). VP is tied to VI
* (in the loop VP0 = VI). For every band code 0 ... 63 and VI = 0.45 V and
* 1.25 V (the pumps' compliance) a short transient from an initial kick; the
* period is measured from the second rising crossing of S1P at VDD/2 on (one
* period in the table, two at the gain points); a run whose guessed period
* was over 1.3x the measured one is run again with the measured one.
* Then, at the band whose span is centred nearest 800 MHz, VI is found for
* 800 MHz and the gain is measured with both ports moved together (K) and
* with VI alone (Ki): Kp/K = 1 - Ki/K.
*
* Figures (locked names first):
*   f_low_mhz        lowest frequency some band reaches within VI's range
*   f_high_mhz       highest frequency some band reaches within VI's range
*   overlap_min_pct  least overlap of bands b and b+1, (fhigh(b) - flow(b+1))
*                    as a % of the narrower of the two spans
*   kvco_mhz_per_v   K/2pi at the 800 MHz point of band_800, both ports
*   kp_ratio         Kp/K there
*   ring_power_mw    the ring's own supply power there
*   band_800         the code of that band
*   iband_ua         the bias block's IREF_B that feeds the ring's IBAND
* Writes tuning.csv (code, f at 0.45 V, f at 1.25 V in MHz) in the run folder
* for doc/plots/tuning.py.
* A measurement that fails stops the run with an error (exit 1).
* Integration: trap, at least 52 steps a cycle of the run's own frequency
* (maximum step = period / 52).

.include spice/ring.sp
.include spice/bias.sp
.include spice/phbuf.sp
.include benches/cells/lane_load.sp

* supplies: the ring alone on VDDR so its power can be read
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
* controls: VP follows VI (the loop's VP0 buffer); bits static CMOS levels
VVI vi 0 dc 0.85
VVP vp 0 dc 0.85
VB0 b0 0 dc 0
VB1 b1 0 dc 0
VB2 b2 0 dc 0
VB3 b3 0 dc 0
VB4 b4 0 dc 0
VB5 b5 0 dc 0

* band reference: the bias block runs first, its IREF_B into a copy of the
* ring's IBAND diode; the ring then takes that current from IBR while the
* bias is parked (PD high), so the band table needs no 50 MHz clock; IBR is
* zero during the bias run, so the ring stays still
VDDX vddx 0 {vdd}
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
IBR 0 iband dc 0

xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 ring

* eight phase buffers, P(k): INP = the phase, INN = its complement
xb0 s1p s1n p0 t0 vddb 0 phbuf
xb1 s2p s2n p1 t1 vddb 0 phbuf
xb2 s3p s3n p2 t2 vddb 0 phbuf
xb3 s4p s4n p3 t3 vddb 0 phbuf
xb4 s1n s1p p4 t4 vddb 0 phbuf
xb5 s2n s2p p5 t5 vddb 0 phbuf
xb6 s3n s3p p6 t6 vddb 0 phbuf
xb7 s4n s4p p7 t7 vddb 0 phbuf
* lane loads
xl0 p0 vddb 0 lane_load
xl1 p1 vddb 0 lane_load
xl2 p2 vddb 0 lane_load
xl3 p3 vddb 0 lane_load
xl4 p4 vddb 0 lane_load
xl5 p5 vddb 0 lane_load
xl6 p6 vddb 0 lane_load
xl7 p7 vddb 0 lane_load
* taps: stand-in for the divider's input (kit inverter n 0.42 / p 0.84, L 0.15)
* until div is joined; the same on all eight (design review R6)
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

* initial kick (saves start-up time; the ring starts alone, see the ring's
* start-up run in the datasheet)
.ic v(s1p)=0 v(s1n)=1.5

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
* band reference from the bias run
echo "vco: bias run for IREF_B"
tran 0.5n 3.4u 0 0.5n
meas tran ibm avg i(vmb) from=3.0u to=3.4u
set ibs = "$&ibm"
destroy all
setplot const
let ibm = $ibs
if ibm < 1u
  echo "ERROR: IREF_B not measured"
  quit 1
end
alter @vpd[dc] = vddv
alter ibr dc = ibm
let ibu = ibm*1e6
echo "iband_ua = $&ibu"
* code range (the full table; a quick look may narrow it)
let ncode = 64
let cstep = 1
let fl = vector(64)*0
let fh = vector(64)*0
let vis = vector(2)
let vis[0] = 0.45
let vis[1] = 1.25
let bad = 0

* ---------------- band table: every code at both ends of VI ----------------
* one period after the first settles, reltol 3e-3 (0.3...0.7 % on f against
* 1e-3, two codes at both VI ends, dev run); the gain points run at 1e-3
option reltol=3e-3
let iv = 0
while iv < 2
  let viv = vis[iv]
  alter @vvi[dc] = viv
  alter @vvp[dc] = viv
  let test = 5e-9
  let code = 0
  while code < ncode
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
    while tries < 3
      let tstep = test/52
      let tstop = test*3.5
      tran $&tstep $&tstop 0 $&tstep
      let ta = -1
      let tb = -1
      meas tran ta when v(s1p)=$vhs rise=2
      meas tran tb when v(s1p)=$vhs rise=3
      if ta > 0
        if tb > ta
          let per = tb - ta
        end
      end
      set pers = "$&per"
      destroy all
      setplot const
      let per = $pers
      if per > 0
        let tries = tries + 1
        if test < per*1.3
          let tries = 3
        end
        let test = per*1.1
      else
        let test = test*2.5
        let tries = tries + 1
      end
    end
    if per <= 0
      echo "ERROR: no oscillation measured at code $&code VI $&viv"
      let bad = 1
      let per = 1
    end
    let fmhz = 1e-6/per
    if iv = 0
      let fl[code] = fmhz
    else
      let fh[code] = fmhz
    end
    echo "band $&code VI $&viv f_mhz $&fmhz"
    let test = per*1.1
    let code = code + cstep
  end
  let iv = iv + 1
end
if bad > 0
  echo "ERROR: a band measurement failed"
  quit 1
end

* ---------------- figures over the table ----------------
let flo = vecmin(fl[0,ncode-1])
let fhi = vecmax(fh[0,ncode-1])
let ovmin = 1e9
let code = 0
while code < ncode - 1
  let s0 = fh[code] - fl[code]
  let s1 = fh[code+1] - fl[code+1]
  let smin = s0
  if s1 < s0
    let smin = s1
  end
  let ov = 100*(fh[code] - fl[code+1])/smin
  if ov < ovmin
    let ovmin = ov
  end
  let code = code + 1
end
echo "f_low_mhz = $&flo"
echo "f_high_mhz = $&fhi"
echo "overlap_min_pct = $&ovmin"

* tuning table for the plot (code, MHz at VI = 0.45 V, MHz at VI = 1.25 V)
echo "code fl fh" > tuning.csv
let code = 0
while code < ncode
  let a = fl[code]
  let b = fh[code]
  echo "$&code $&a $&b" >> tuning.csv
  let code = code + 1
end

* ---------------- the band holding 800 MHz ----------------
option reltol=1e-3
* the band whose span contains 800 MHz with its geometric centre nearest it
let b800 = -1
let best = 1e9
let code = 0
while code < ncode
  if fl[code] <= 800
    if fh[code] >= 800
      let dd = abs(ln(sqrt(fl[code]*fh[code])/800))
      if dd < best
        let best = dd
        let b800 = code
      end
    end
  end
  let code = code + 1
end
if b800 < 0
  echo "ERROR: no band holds 800 MHz"
  quit 1
end
let code = b800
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
* five VI points, both ports, to find VI for 800 MHz; then the gain points
let pvi = vector(5)
let pf = vector(5)
let ip = 0
while ip < 5
  let pvi[ip] = 0.45 + 0.2*ip
  let ip = ip + 1
end
let ip = 0
let test = 1.25e-9
while ip < 5
  let viv = pvi[ip]
  alter @vvi[dc] = viv
  alter @vvp[dc] = viv
  let tries = 0
  let per = -1
  let pw = -1
  while tries < 3
    let tstep = test/52
    let tstop = test*4.4
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    let ir = 1
    meas tran ta when v(s1p)=$vhs rise=2
    meas tran tb when v(s1p)=$vhs rise=4
    if ta > 0
      if tb > ta
        let per = (tb - ta)/2
        meas tran ir avg i(vddr) from=ta to=tb
      end
    end
    let pw = -1e3*ir*v(vddr)[0]
    set pers = "$&per"
    set pws = "$&pw"
    destroy all
    setplot const
    let per = $pers
    let pw = $pws
    if per > 0
      let tries = tries + 1
      if test < per*1.3
        let tries = 3
      end
      let test = per*1.1
    else
      let test = test*2.5
      let tries = tries + 1
    end
  end
  if per <= 0
    echo "ERROR: no oscillation measured at code $&code VI $&viv"
    quit 1
  end
  if pw <= 0
    echo "ERROR: ring power not measured at code $&code"
    quit 1
  end
  let test = per*1.1
  let fmhz = 1e-6/per
  let pf[ip] = fmhz
  echo "band $&code VI $&viv f_mhz $&fmhz"
  let ip = ip + 1
end
let v800 = -1
let ip = 0
while ip < 4
  if pf[ip] <= 800
    if pf[ip+1] >= 800
      let v800 = pvi[ip] + 0.2*(800 - pf[ip])/(pf[ip+1] - pf[ip])
    end
  end
  let ip = ip + 1
end
if v800 < 0
  echo "ERROR: 800 MHz not found in band $&b800"
  quit 1
end
* gain points: both ports +-dv about v800 (K), then VI alone (Ki)
let dv = 0.05
let gvi = vector(5)
let gvp = vector(5)
let gf = vector(5)
let gvi[0] = v800
let gvp[0] = v800
let gvi[1] = v800 - dv
let gvp[1] = v800 - dv
let gvi[2] = v800 + dv
let gvp[2] = v800 + dv
let gvi[3] = v800 - dv
let gvp[3] = v800
let gvi[4] = v800 + dv
let gvp[4] = v800
let pring = 0
let ip = 0
while ip < 5
  let viv = gvi[ip]
  let vpv = gvp[ip]
  alter @vvi[dc] = viv
  alter @vvp[dc] = vpv
  let tries = 0
  let per = -1
  let pw = -1
  while tries < 3
    let tstep = test/52
    let tstop = test*4.4
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    let ir = 1
    meas tran ta when v(s1p)=$vhs rise=2
    meas tran tb when v(s1p)=$vhs rise=4
    if ta > 0
      if tb > ta
        let per = (tb - ta)/2
        meas tran ir avg i(vddr) from=ta to=tb
      end
    end
    let pw = -1e3*ir*v(vddr)[0]
    set pers = "$&per"
    set pws = "$&pw"
    destroy all
    setplot const
    let per = $pers
    let pw = $pws
    if per > 0
      let tries = tries + 1
      if test < per*1.3
        let tries = 3
      end
      let test = per*1.1
    else
      let test = test*2.5
      let tries = tries + 1
    end
  end
  if per <= 0
    echo "ERROR: no oscillation measured at code $&code VI $&viv"
    quit 1
  end
  if pw <= 0
    echo "ERROR: ring power not measured at code $&code"
    quit 1
  end
  let test = per*1.1
  let fmhz = 1e-6/per
  let gf[ip] = fmhz
  if ip = 0
    let pring = pw
  end
  echo "band $&code VI $&viv VP $&vpv f_mhz $&fmhz"
  let ip = ip + 1
end
let kv = (gf[2] - gf[1])/(2*dv)
let kiv = (gf[4] - gf[3])/(2*dv)
let kpr = 1 - kiv/kv
echo "v800_v = $&v800"
echo "kvco_mhz_per_v = $&kv"
echo "kp_ratio = $&kpr"
echo "ring_power_mw = $&pring"
echo "band_800 = $&b800"

.endc
.end
