div_tb -- design bench of the feedback divider (div)
*
* The divider as it sits in the loop: CK from a kit inverter like the phase
* buffer's tap driver (n 1 / p 2 um), itself driven by a pulse source through
* 50 ohm with 40 ps edges; DIV loaded by a twin of the phase detector's input
* inverter (n 0.84 / p 1.68 um) and a wire; C[13:0] each by a logic input and
* a wire (5 fF); N, RSTB, CALEN, CALCLR at CMOS rails (PWL with 50 ps edges).
* The divider has its own supply source (Vdd) so its power is read alone.
*
* Timeline of one divide run (tck = CK period, Na then Nb):
*   RSTB rises at 4.25 tck, half a period before CK edge 1 (4.75 tck);
*   N switches from Na to Nb in the middle of DIV's second period;
*   five DIV rising edges are expected: two periods of Na, then two of Nb
*   (a new N takes effect at the period boundary, whole periods only).
* Figures (each printed as "name = value"):
*   div_ok      1 when every run of the table gives exactly the five DIV edges
*               with every period N*tck (within tck/4): at 800 MHz N = 16 -> 8,
*               8 -> 11, 11 -> 16; at 400 MHz N = 9 -> 16. It covers N = 8, 11,
*               16 and shows a change of N taking effect whole (no short or
*               mixed period, no extra edge); and N = 11 -> 9 (a /3 cycle in
*               every period) at the corner's speed: 2.4 GHz at ff, 1.2 GHz at
*               ss, 1.92 GHz at tt
*   fmax_ghz    highest CK, on a 100 MHz grid from 1.0 to 4.0 GHz found by
*               bisection, at which the run N = 16 -> 8 is still exact
*   tck_div_ps  CK pin rising (50 %) to DIV rising (50 %), 800 MHz, N = 16
*   rst_edges   the CK rising edge, counted from the first after RSTB rises,
*               on which the first DIV rising edge comes (800 MHz)
*   cal_ok      1 when CALEN held for 100 CK/2 periods at 800 MHz (edges placed
*               midway between CK edges) leaves C = 100 exactly, the count stays
*               put 9 CK later, and CALCLR then clears it to 0
*   power_uw    divider supply power at 800 MHz, N = 16, CALEN low, averaged
*               over 32 CK periods (two whole DIV periods)

.include ../spice/div.sp

.param tck=1.25n
.param na=16 nb=16
.param calk=100

* ---- supplies ----------------------------------------------------------------
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* ---- clock: pulse source, 50 ohm, kit inverter (the phase buffer tap's size) --
Vck ckp 0 PULSE(0 {vdd} {0.25*tck} 40p 40p {0.5*tck-40p} {tck})
Rck ckp ckin 50
XN1 ck ckin 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 ck ckin vdrv vdrv sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* est. wire: tap to divider
Cwck ck 0 2f

* ---- N: Na until the switch time, then Nb (bit k of each) ------------------------
.param tsw={(5.75 + 1.5*na)*tck}
Vn0 n0 0 PWL(0 {vdd*(na-2*floor(na/2))} {tsw} {vdd*(na-2*floor(na/2))} {tsw+50p} {vdd*(nb-2*floor(nb/2))})
Vn1 n1 0 PWL(0 {vdd*(floor(na/2)-2*floor(na/4))} {tsw} {vdd*(floor(na/2)-2*floor(na/4))} {tsw+50p} {vdd*(floor(nb/2)-2*floor(nb/4))})
Vn2 n2 0 PWL(0 {vdd*(floor(na/4)-2*floor(na/8))} {tsw} {vdd*(floor(na/4)-2*floor(na/8))} {tsw+50p} {vdd*(floor(nb/4)-2*floor(nb/8))})
Vn3 n3 0 PWL(0 {vdd*(floor(na/8)-2*floor(na/16))} {tsw} {vdd*(floor(na/8)-2*floor(na/16))} {tsw+50p} {vdd*(floor(nb/8)-2*floor(nb/16))})
Vn4 n4 0 PWL(0 {vdd*(floor(na/16)-2*floor(na/32))} {tsw} {vdd*(floor(na/16)-2*floor(na/32))} {tsw+50p} {vdd*(floor(nb/16)-2*floor(nb/32))})

* ---- reset and calibration controls (midway between CK rising edges) ------------
Vrstb rstb 0 PWL(0 0 {4.25*tck} 0 {4.25*tck+50p} {vdd})
* calen: high from 8.25 tck for calk CK/2 periods (calen = 0 unless the cal run)
.param calon=0
Vcalen calen 0 PWL(0 0 {8.25*tck} 0 {8.25*tck+50p} {vdd*calon} {(8.25+2*calk)*tck} {vdd*calon} {(8.25+2*calk)*tck+50p} 0)
* calclr: high for the first 5 tck, and again from (30.25 + 2 calk) tck
Vcalclr calclr 0 PWL(0 {vdd} {5*tck} {vdd} {5*tck+50p} 0 {(30.25+2*calk)*tck} 0 {(30.25+2*calk)*tck+50p} {vdd*calon})

* ---- the divider -----------------------------------------------------------------
XDUT ck n0 n1 n2 n3 n4 rstb calen calclr div
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 vdd 0 div

* ---- loads: the PFD's input inverter on DIV, a logic input on each C --------------
XLN divl div 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP divl div vdrv vdrv sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* est. wire: divider to PFD
Cwdiv div 0 5f
Cc0 c0 0 5f
Cc1 c1 0 5f
Cc2 c2 0 5f
Cc3 c3 0 5f
Cc4 c4 0 5f
Cc5 c5 0 5f
Cc6 c6 0 5f
Cc7 c7 0 5f
Cc8 c8 0 5f
Cc9 c9 0 5f
Cc10 c10 0 5f
Cc11 c11 0 5f
Cc12 c12 0 5f
Cc13 c13 0 5f

.option method=trap klu

.control
set num_threads=1

* run table: tck, Na, Nb, kind (0 = div_ok, 2 = div_ok + tck_div + power)
* (tck = 0: the corner's speed row, set from the supply of the run before:
* 2.4 GHz at 1.89 V (ff), 1.2 GHz at 1.71 V (ss), 1.92 GHz at 1.8 V (tt))
compose rt values 1.25e-9 1.25e-9 1.25e-9 2.5e-9 0
compose ra values 16 8 11 9 11
compose rb values 8 11 16 16 9
compose rk values 2 0 0 0 0
let nruns = length(rt)

let div_ok = 1
let tck_div_ps = -1
let rst_edges = -1
let power_uw = -1
let fmax_ghz = 0
* bisection on a 100 MHz grid: index 10 (1.0 GHz) ... 40 (4.0 GHz)
let glo = 10
let ghi = 41
let gtry = 10
let phase = 0
let r = 0
let done = 0

* phase 0: the run table; phase 1: the frequency search
while done eq 0
  if phase eq 0
    let tc = rt[r]
    if tc eq 0
      let tc = 1/1.92e9
      if v(vdd)[0] gt 1.85
        let tc = 1/2.4e9
      end
      if v(vdd)[0] lt 1.75
        let tc = 1/1.2e9
      end
    end
    let xa = ra[r]
    let xb = rb[r]
    let kind = rk[r]
  else
    let tc = 1/(gtry*1e8)
    let xa = 16
    let xb = 8
    let kind = 3
  end
  alterparam tck = $&tc
  alterparam na = $&xa
  alterparam nb = $&xb
  alterparam calon = 0
  reset
  let tstep = tc/50
  let tstop = (5.75 + 2*xa + 2.5*xb)*tc
  tran $&tstep $&tstop 0 $&tstep

  let vh = v(vdd)[0]/2
  let tt = time
  let np = length(tt)
  let vd = v(div)
  let vc = v(ck)
  let vr = v(rstb)
* rising crossings of DIV and CK, and RSTB's 50 % time
  let td = vector(40)*0
  let nd = 0
  let tk = vector(400)*0
  let nk = 0
  let trst = 0
  let i = 1
  while i lt np
    if (vd[i-1] lt vh) and (vd[i] ge vh)
      if nd lt 40
        let td[nd] = tt[i-1] + (vh-vd[i-1])*(tt[i]-tt[i-1])/(vd[i]-vd[i-1])
      end
      let nd = nd + 1
    end
    if (vc[i-1] lt vh) and (vc[i] ge vh)
      if nk lt 400
        let tk[nk] = tt[i-1] + (vh-vc[i-1])*(tt[i]-tt[i-1])/(vc[i]-vc[i-1])
      end
      let nk = nk + 1
    end
    if (vr[i-1] lt vh) and (vr[i] ge vh)
      let trst = tt[i-1] + (vh-vr[i-1])*(tt[i]-tt[i-1])/(vr[i]-vr[i-1])
    end
    let i = i + 1
  end
* check: exactly five DIV edges, two periods of Na then two of Nb
  let ok = 1
  if nd ne 5
    let ok = 0
  else
    let j = 0
    while j lt 4
      let nexp = xa
      if j ge 2
        let nexp = xb
      end
      let per = td[j+1] - td[j]
      if abs(per - nexp*tc) gt tc/4
        let ok = 0
      end
      let j = j + 1
    end
  end
  echo "run: tck = $&tc Na = $&xa Nb = $&xb DIV edges = $&nd ok = $&ok"

  if kind eq 0
    if ok eq 0
      let div_ok = 0
    end
  end
  if kind eq 2
    if ok eq 0
      let div_ok = 0
    end
* delay from the last CK rising edge before a DIV edge, and the edge count
    if nd gt 2
      let j = 0
      let ke = 0
      let kd = 0
      let kd2 = 0
      while j lt nk
        if tk[j] lt trst
          let ke = j + 1
        end
        if tk[j] lt td[0]
          let kd = j
        end
        if tk[j] lt td[2]
          let kd2 = j
        end
        let j = j + 1
      end
      let tck_div_ps = (td[0] - tk[kd])*1e12
      let rst_edges = kd - ke + 1
      let tck_div2_ps = (td[2] - tk[kd2])*1e12
      echo "CK to DIV: first edge $&tck_div_ps ps, third edge $&tck_div2_ps ps; first DIV on CK edge $&rst_edges"
    end
* power over 32 CK periods (two whole periods of N = 16)
    let t1 = 5.75*tc
    let t2 = 37.75*tc
    meas tran iavg avg i(vdd) from=$&t1 to=$&t2
    let power_uw = -iavg*2*vh*1e6
  end
  if kind eq 3
    if ok eq 1
      let glo = gtry
      let fmax_ghz = gtry/10
    else
      let ghi = gtry
    end
    if ghi - glo le 1
      let done = 1
    else
      let gtry = floor((glo + ghi)/2)
    end
    if (glo eq 10) and (fmax_ghz eq 0)
      let done = 1
    end
  end

  if phase eq 0
    let r = r + 1
    if r ge nruns
      let phase = 1
    end
  end
end

* ---- calibration: CALEN for 100 CK/2 periods at 800 MHz, N = 16 --------------
let tc = 1.25e-9
alterparam tck = $&tc
alterparam na = 16
alterparam nb = 16
alterparam calon = 1
reset
let tstep = tc/50
let tstop = (34.25 + 2*100)*tc
tran $&tstep $&tstop 0 $&tstep
let vh = v(vdd)[0]/2
* count read 20 tck after the gate closes, and again 19 tck later (static)
let ta = (8.25 + 2*100 + 10)*tc
let tb = (8.25 + 2*100 + 19)*tc
let tz = tstop
let tt = time
let np = length(tt)
let i = 0
let ia = 0
let ib = 0
while i lt np
  if tt[i] le ta
    let ia = i
  end
  if tt[i] le tb
    let ib = i
  end
  let i = i + 1
end
let cnta = 0
let cntb = 0
let cntz = 0
let w = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let cv = v(c$bit)
  if cv[ia] gt vh
    let cnta = cnta + w
  end
  if cv[ib] gt vh
    let cntb = cntb + w
  end
  if cv[np-1] gt vh
    let cntz = cntz + w
  end
  let w = 2*w
end
echo "calibration: count $&cnta after the gate closed, $&cntb nine CK later, $&cntz after CALCLR (expected 100, 100, 0)"
let cal_ok = 0
if (cnta eq 100) and (cntb eq 100) and (cntz eq 0)
  let cal_ok = 1
end

echo "div_ok = $&div_ok"
echo "fmax_ghz = $&fmax_ghz"
echo "tck_div_ps = $&tck_div_ps"
echo "rst_edges = $&rst_edges"
echo "cal_ok = $&cal_ok"
echo "power_uw = $&power_uw"
.endc
.end
