phases -- eight-phase spacing at the lane loads at 800 MHz, untrimmed
* The ring, eight phase buffers, eight lane loads and the eight OUTD taps
* (P0's into a stand-in for the divider's input, the other seven into equal
* dummies), as joined in the top level. Its final form runs on the full top;
* until then the blocks are instantiated here as the top level joins them.
*
* Operating point: VP = VI (the VP0 buffer holds them together in the loop).
* The band is .param band, or (band = -1) the code whose frequency at
* VI = 0.85 V is nearest 800 MHz, found by a search on the code from
* .param bstart (frequency is monotonic in it); then VI is found by a
* secant search within the usable 0.45...1.25 V (frequency rises with VI) so that the ring runs at
* 800 MHz (+-0.5 %, held by the measured run itself), and one run is measured.
* Phases P0...P7 = S1P S2P S3P S4P S1N S2N S3N S4N, buffer k has INP = Pk,
* INN = its complement. Edges are taken at each lane's far end (xlk.far, the
* sampler clock inputs), rising, at VDD/2.
* Figures (schematic, estimated wire loads):
*   sp01_ps ... sp70_ps  spacing Pk -> Pk+1 (P7 -> next P0), mean of 4 cycles
*   spacing_error_ps     greatest |spacing - T/8| of the eight
*   f_mhz, vi_v          the ring's frequency and the VI that gives it
* Mismatch: the kit's mismatch draws act per instance when signoff runs the
* bench with samples; VI is searched again for each sample.

@INCLUDES@


* divider-input tap: stand-in for the TSPC first stage's input (kit inverter
* n 0.42 / p 0.84, L 0.15); P0's is the divider, P1...P7 an equal dummy
.subckt phases_tap IN VDD VSS
XN O IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP O IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* est. wire: tap output
CO O VSS 2f
.ends phases_tap

* band code: .param band = 0...63 holds that code (B0 the least significant
* bit); band = -1 (default) lets the control block search the code nearest
* 800 MHz at mid-range VI (0.85 V)
.param band=-1
* first code of the band search: the code that the search finds at tt
.param bstart=38
* VI search range: the integral port's usable range (block interfaces, "Loop quantities")
.param vlo=0.45 vhi=1.25
* the search limits and band, readable in the control block as node voltages
Vplo plo 0 {vlo}
Vphi phi 0 {vhi}
Vpband pband 0 {band}
Vpbstart pbstart 0 {bstart}
Vdd_ring vdd_ring 0 {vdd}
Vdd_buf  vdd_buf  0 {vdd}
Vdd_div  vdd_div  0 {vdd}
Vss vss 0 0
Vvi vi 0 0.85
Evp vp 0 vi 0 1
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0

* band reference: IBR is IREF_B from the bench's bias-only run at this
* corner, temperature and seed. No other device sits ahead of the ring: the
* kit's mismatch draws follow the order of the devices in the deck, so a
* block ahead of the ring would only decide which dies the samples are.
IBR 0 iband dc @IBAND@

Xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd_ring vss ring

* phase buffers as joined in the top level: Pk = INP, its complement = INN
xb0 s1p s1n p0 t0 vdd_buf vss phbuf
xb1 s2p s2n p1 t1 vdd_buf vss phbuf
xb2 s3p s3n p2 t2 vdd_buf vss phbuf
xb3 s4p s4n p3 t3 vdd_buf vss phbuf
xb4 s1n s1p p4 t4 vdd_buf vss phbuf
xb5 s2n s2p p5 t5 vdd_buf vss phbuf
xb6 s3n s3p p6 t6 vdd_buf vss phbuf
xb7 s4n s4p p7 t7 vdd_buf vss phbuf
xl0 p0 vdd_buf vss lane_load
xl1 p1 vdd_buf vss lane_load
xl2 p2 vdd_buf vss lane_load
xl3 p3 vdd_buf vss lane_load
xl4 p4 vdd_buf vss lane_load
xl5 p5 vdd_buf vss lane_load
xl6 p6 vdd_buf vss lane_load
xl7 p7 vdd_buf vss lane_load
* taps: P0's is the divider-input stand-in, the rest equal dummies
xt0 t0 vdd_div vss phases_tap
xt1 t1 vdd_div vss phases_tap
xt2 t2 vdd_div vss phases_tap
xt3 t3 vdd_div vss phases_tap
xt4 t4 vdd_div vss phases_tap
xt5 t5 vdd_div vss phases_tap
xt6 t6 vdd_div vss phases_tap
xt7 t7 vdd_div vss phases_tap

* start: one ring node pulled apart from its twin
.ic v(s1p)=0 v(s1n)={vdd}

.option method=trap
.control
set num_threads=1
* loop state lives in shell variables: each tran makes a new plot
op
let a = v(plo)
set lo = "$&a"
let a = v(phi)
set hi = "$&a"
let a = v(pband)
set band = "$&a"
let a = v(pbstart)
set bstart = "$&a"
let a = v(vdd_ring)/2
set vh = "$&a"
* start state, for the bench's rail check
echo "start state"
print all
echo "start state end"
* Every search run starts from the same kick as the measured run and takes
* its period after 10 ns. The kick moves the bias lines VBP and VBN, which
* settle with a time constant of about 3 ns, and until then the ring runs up
* to 4 % fast. The 15 ps step (50 a cycle up to 1.3 GHz) keeps a search
* run's period within 0.1 % of the measured run's, where 25 ps reads up to
* 0.3 % slow.

* frequency at 0.85 V in the chosen band, 0 until measured
set f85 = 0

* ---- band: search on the code at VI = 0.85 V (when band = -1) ----
* From code bstart, steps of 1, 2, 4 ... towards 800 MHz until the target
* is bracketed, then halving. With the frequency monotonic in the code it
* ends, as a binary search does, on adjacent codes with f(blo) <= 800 MHz
* < f(bhi), and keeps the nearer. A start near the answer saves runs only.
if $band lt 0
  alter vvi dc = 0.85
  set blo = -1
  set bhi = 64
  set flo = -1e12
  set fhi = 1e12
  set code = $bstart
  set step = 1
  set n = 0
  while $n lt 16
    let bb = $code
    foreach vb vb0 vb1 vb2 vb3 vb4 vb5
      let bit = bb - 2*floor(bb/2)
      let bb = floor(bb/2)
      let bvolt = 2*$vh*bit
      alter $vb dc = $&bvolt
    end
    tran 15p 15n
    let m_ta = -1
    let m_tb = -1
    meas tran m_ta when v(s1p)=$vh rise=1 td=10n
    meas tran m_tb when v(s1p)=$vh rise=2 td=10n
    let badm = (m_ta lt 0) + (m_tb lt 0)
    if badm gt 0
      echo "ERROR: no period of S1P between 10 and 15 ns in band $code at VI = 0.85 V (stopped, or under 400 MHz)"
      quit 1
    end
    let f = 1/(m_tb - m_ta)
    echo "band search: code $code, f = $&f Hz at VI = 0.85 V"
    if f gt 800e6
      set bhi = $code
      set fhi = "$&f"
    else
      set blo = $code
      set flo = "$&f"
    end
    let gap = $bhi - $blo
    if gap le 1
      break
    end
    * next code: gallop while one side is open, else halve
    if $blo lt 0
      if $bhi eq 0
        echo "ERROR: band 0 runs above 800 MHz at VI = 0.85 V"
        quit 1
      end
      let cn = $bhi - $step
      if cn lt 0
        let cn = 0
      end
      let st = 2*$step
      set step = "$&st"
    else
      if $bhi gt 63
        if $blo eq 63
          echo "ERROR: band 63 runs below 800 MHz at VI = 0.85 V"
          quit 1
        end
        let cn = $blo + $step
        if cn gt 63
          let cn = 63
        end
        let st = 2*$step
        set step = "$&st"
      else
        let cn = floor(($blo + $bhi)/2)
      end
    end
    set code = "$&cn"
    let nn = $n + 1
    set n = "$&nn"
  end
  let gap = $bhi - $blo
  if gap gt 1
    echo "ERROR: the band search did not close in 16 runs"
    quit 1
  end
  let dlo = abs($flo - 800e6)
  let dhi = abs($fhi - 800e6)
  if dlo lt dhi
    set band = $blo
    set f85 = $flo
  else
    set band = $bhi
    set f85 = $fhi
  end
end
* set the band's bits
let bb = $band
foreach vb vb0 vb1 vb2 vb3 vb4 vb5
  let bit = bb - 2*floor(bb/2)
  let bb = floor(bb/2)
  let bvolt = 2*$vh*bit
  alter $vb dc = $&bvolt
end
echo "band = $band"
* ---- VI (= VP): secant search for 800 MHz; frequency rises with VI ----
* From 0.85 V (measured by the band search, or run first), a step by a
* gain of 400 MHz/V, then the secant through the last two points, held
* within lo...hi. The search stops within 0.2 % of 800 MHz so that the
* measured run lands within 0.5 %.
set va = 0.85
set fa = $f85
set vb = -1
set fb = 0
set vsel = -1
set it = 0
while $it lt 10
  set vnext = -1
  if $fa eq 0
    set vnext = 0.85
  else
    if $vb lt 0
      let ferr = abs($fa/800e6 - 1)
      if ferr lt 0.002
        set vsel = $va
        break
      end
      let vn = $va + (800e6 - $fa)/400e6
    else
      let slope = ($fb - $fa)/($vb - $va)
      if slope le 0
        echo "ERROR: the frequency does not rise with VI in band $band ($va V: $fa Hz, $vb V: $fb Hz)"
        quit 1
      end
      let vn = $vb + (800e6 - $fb)/slope
    end
    if vn lt $lo
      let vn = $lo
    end
    if vn gt $hi
      let vn = $hi
    end
    set vnext = "$&vn"
    * a secant held at the range's end onto the last run makes no progress
    if $vb ge 0
      let dv = abs($vnext - $vb)
      if dv lt 1e-6
        let ferr = abs($fb/800e6 - 1)
        if ferr lt 0.005
          set vsel = $vb
          break
        end
        echo "ERROR: no VI in $lo ... $hi V gives 800 MHz in band $band ($vb V: $fb Hz)"
        quit 1
      end
    end
  end
  * run and measure one period
  alter vvi dc = $vnext
  tran 15p 15n
  let m_ta = -1
  let m_tb = -1
  meas tran m_ta when v(s1p)=$vh rise=1 td=10n
  meas tran m_tb when v(s1p)=$vh rise=2 td=10n
  let badm = (m_ta lt 0) + (m_tb lt 0)
  if badm gt 0
    echo "ERROR: no period of S1P between 10 and 15 ns at VI = $vnext V (stopped, or under 400 MHz)"
    quit 1
  end
  let f = 1/(m_tb - m_ta)
  echo "search: VI = $vnext V, f = $&f Hz"
  let ferr = abs(f/800e6 - 1)
  if ferr lt 0.002
    set vsel = $vnext
    break
  end
  * keep the last two points
  if $fa eq 0
    set fa = "$&f"
  else
    if $vb ge 0
      set va = $vb
      set fa = $fb
    end
    set vb = $vnext
    set fb = "$&f"
  end
  let itn = $it + 1
  set it = "$&itn"
end
if $vsel lt 0
  echo "ERROR: the VI search did not come within 0.2 % of 800 MHz in band $band in 10 runs"
  quit 1
end
* ---- the measured run at that VI: settle 12 ns, then four cycles ----
* A 10 ps step reads the spacings within 0.1 ps of a 5 ps step (tt, ss, ff
* and 30 draws).
echo "measured run: VI = $vsel V"
alter vvi dc = $vsel
tran 10p 18.5n
let vdd_v = v(vdd_buf)[0]
let vh = 0.5*vdd_v
let vi_v = $vsel
let s01 = 0
let s12 = 0
let s23 = 0
let s34 = 0
let s45 = 0
let s56 = 0
let s67 = 0
let s70 = 0
let bad = 0
let c = 1
while c le 4
  let m_t0 = -1
  let m_t1 = -1
  let m_t2 = -1
  let m_t3 = -1
  let m_t4 = -1
  let m_t5 = -1
  let m_t6 = -1
  let m_t7 = -1
  let m_t8 = -1
  meas tran m_t0 when v(xl0.far)=$&vh rise=$&c td=12n
  meas tran m_t1 when v(xl1.far)=$&vh rise=1 td=$&m_t0
  meas tran m_t2 when v(xl2.far)=$&vh rise=1 td=$&m_t1
  meas tran m_t3 when v(xl3.far)=$&vh rise=1 td=$&m_t2
  meas tran m_t4 when v(xl4.far)=$&vh rise=1 td=$&m_t3
  meas tran m_t5 when v(xl5.far)=$&vh rise=1 td=$&m_t4
  meas tran m_t6 when v(xl6.far)=$&vh rise=1 td=$&m_t5
  meas tran m_t7 when v(xl7.far)=$&vh rise=1 td=$&m_t6
  meas tran m_t8 when v(xl0.far)=$&vh rise=1 td=$&m_t7
  let bad = bad + (m_t0 lt 0) + (m_t1 lt 0) + (m_t2 lt 0) + (m_t3 lt 0) + (m_t4 lt 0) + (m_t5 lt 0) + (m_t6 lt 0) + (m_t7 lt 0) + (m_t8 lt 0)
  let s01 = s01 + m_t1 - m_t0
  let s12 = s12 + m_t2 - m_t1
  let s23 = s23 + m_t3 - m_t2
  let s34 = s34 + m_t4 - m_t3
  let s45 = s45 + m_t5 - m_t4
  let s56 = s56 + m_t6 - m_t5
  let s67 = s67 + m_t7 - m_t6
  let s70 = s70 + m_t8 - m_t7
  let c = c + 1
end
if bad gt 0
  echo "ERROR: a phase edge was not found"
  quit 1
end
let tper = (s01 + s12 + s23 + s34 + s45 + s56 + s67 + s70)/4
let f_mhz = 1e-6/tper
* the measured run itself must lie within 0.5 % of 800 MHz
let ferr = abs(f_mhz/800 - 1)
if ferr gt 0.005
  echo "ERROR: the measured run is at $&f_mhz MHz at VI = $vsel V, more than 0.5 % from 800 MHz"
  quit 1
end
let sp01_ps = 1e12*s01/4
let sp12_ps = 1e12*s12/4
let sp23_ps = 1e12*s23/4
let sp34_ps = 1e12*s34/4
let sp45_ps = 1e12*s45/4
let sp56_ps = 1e12*s56/4
let sp67_ps = 1e12*s67/4
let sp70_ps = 1e12*s70/4
let t8 = 1e12*tper/8
let e0 = abs(sp01_ps - t8)
let e1 = abs(sp12_ps - t8)
let e2 = abs(sp23_ps - t8)
let e3 = abs(sp34_ps - t8)
let e4 = abs(sp45_ps - t8)
let e5 = abs(sp56_ps - t8)
let e6 = abs(sp67_ps - t8)
let e7 = abs(sp70_ps - t8)
let spacing_error_ps = e0
foreach k 1 2 3 4 5 6 7
  let ek = e$k
  if ek gt spacing_error_ps
    let spacing_error_ps = ek
  end
end
echo "band_code = $band"
echo "vi_v = $&vi_v"
echo "f_mhz = $&f_mhz"
echo "sp01_ps = $&sp01_ps"
echo "sp12_ps = $&sp12_ps"
echo "sp23_ps = $&sp23_ps"
echo "sp34_ps = $&sp34_ps"
echo "sp45_ps = $&sp45_ps"
echo "sp56_ps = $&sp56_ps"
echo "sp67_ps = $&sp67_ps"
echo "sp70_ps = $&sp70_ps"
echo "spacing_error_ps = $&spacing_error_ps"
.endc
.end
