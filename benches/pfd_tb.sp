pfd_tb -- kokloop phase-frequency detector: reset pulse, output skew, gain, PERR window, power, frequency detection
*
* REF and DIV: 50 MHz pulse sources with 150 ps edges, each through 200 ohm
* (a clock driver's source impedance) and an estimated wire into the pfd.
* DIV is delayed from REF by the parameter off (positive: REF leads).
* Loads: UP, UPB, DN, DNB each carry two pump steering-switch gates
* (2 x 8 fF, W ~ 2 um) plus an estimated wire; PERR drives a logic input
* (a kit inverter n 0.42 / p 0.84, like a flip-flop's D pin) plus wire.
*
* Figures (each at the corner signoff sets):
*   reset_ps        UP/DN overlap at zero offset (cycle 3)
*   skew_updn_ps    worst |UP - UPB| and |DN - DNB| edge misalignment (both edges)
*   lin_err_ps      worst |(UP - DN) mean width - offset| at +-50, +-200, +-1000 ps
*   gain_ok         1 if lin_err_ps <= 10
*   perr_window_ps  smallest |offset| that sets PERR, searched (50 ps, then 10 ps steps), smaller of both signs
*                   (the run fails if PERR never sets on either side)
*   power_uw        supply power at zero offset, 50 MHz
*   freq_ok         1 if, with DIV at 45 MHz, UP's mean exceeds DN's by > 0.25 VDD

.param off=0
.param tref=20n
.param tdiv=20n
.param t0=5n
* full=0 (signoff --at full=0) runs only the zero-offset and PERR-window parts,
* for the mismatch samples
.param full=1
.csparam fullrun={full}

.include spice/pfd.sp

VDD vdd 0 {vdd}
* REF: 150 ps edges through 200 ohm
VREF refs 0 pulse(0 {vdd} {t0} 150p 150p {tref/2-150p} {tref})
RREF refs ref 200
* est. wire: REF route to the pfd
CWREF ref 0 5f
* DIV: same source, offset by off
VDIV divs 0 pulse(0 {vdd} {t0+off} 150p 150p {tdiv/2-150p} {tdiv})
RDIV divs div 200
* est. wire: DIV route to the pfd
CWDIV div 0 5f

XDUT ref div up upb dn dnb perr vdd 0 pfd

* loads: two steering-switch gates (2 x 8 fF) and an est. wire on each output
CLUP  up  0 16f
CLUPB upb 0 16f
CLDN  dn  0 16f
CLDNB dnb 0 16f
* est. wire: outputs to the two pumps
CWUP  up  0 5f
* est. wire: outputs to the two pumps
CWUPB upb 0 5f
* est. wire: outputs to the two pumps
CWDN  dn  0 5f
* est. wire: outputs to the two pumps
CWDNB dnb 0 5f
* PERR load: a logic input (kit inverter) and wire
XLPN perrl perr 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP perrl perr vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* est. wire: PERR to the logic
CWPE perr 0 5f

* start the core idle (both sides armed, no reset): a frozen-phase bench keeps
* any cycle slip that a random start would leave, a loop would not
.ic v(xdut.u)={vdd} v(xdut.d)={vdd} v(xdut.g1)=0 v(xdut.g5)=0 v(xdut.g2)={vdd} v(xdut.g6)={vdd}
+ v(xdut.g3)=0 v(xdut.g7)=0 v(xdut.rstd)={vdd}

.option method=trap

.control
set num_threads=1
* Scalars that live across the transient runs are made in the const plot
* and assigned as const.x: each tran opens a new plot, and names not found
* there are looked up in const.
setplot const
let vdd_v = 0
let vmid = 0
let offs = vector(6)
let lin_err = 0
let k = 0
let o = 0
let win = vector(2)
let sg = 0
let sgn = 1
let found = 0
let last_clean = 0
let mag = 0
op
let const.vdd_v = v(vdd)
let const.vmid = 0.5*v(vdd)
set vm = "$&vmid"

* ---------------- zero offset: reset pulse, skew, power ----------------
alterparam off=0
reset
tran 2p 70n 0 5p
* cycle 3: REF edge at t0 + 2 tref = 45 ns; first edges after 40 ns
meas tran tur when v(up)=$vm rise=1 td=40n
meas tran tuf when v(up)=$vm fall=1 td=40n
meas tran tdr when v(dn)=$vm rise=1 td=40n
meas tran tdf when v(dn)=$vm fall=1 td=40n
meas tran tubf when v(upb)=$vm fall=1 td=40n
meas tran tubr when v(upb)=$vm rise=1 td=40n
meas tran tdbf when v(dnb)=$vm fall=1 td=40n
meas tran tdbr when v(dnb)=$vm rise=1 td=40n
meas tran iavg avg i(VDD) from=25n to=65n
meas tran perr0 find v(perr) at=64n
let tlastr = max(tur, tdr)
let tfirstf = min(tuf, tdf)
let reset_ps = (tfirstf - tlastr)*1e12
let skew = max(max(abs(tur - tubf), abs(tuf - tubr)), max(abs(tdr - tdbf), abs(tdf - tdbr)))
let skew_updn_ps = skew*1e12
let power_uw = -iavg*vdd_v*1e6
let perr_at_zero = perr0/vdd_v
echo "reset_ps = $&reset_ps"
echo "skew_updn_ps = $&skew_updn_ps"
echo "power_uw = $&power_uw"
echo "perr_at_zero = $&perr_at_zero"

* ---------------- gain: mean UP - DN width against the offset ----------------
if fullrun > 0.5
let const.offs = vector(6)
let const.offs[0] = 50e-12
let const.offs[1] = -50e-12
let const.offs[2] = 200e-12
let const.offs[3] = -200e-12
let const.offs[4] = 1000e-12
let const.offs[5] = -1000e-12
let const.lin_err = 0
let const.k = 0
while k < 6
  let const.o = offs[k]
  alterparam off = $&o
  reset
  tran 2p 70n 0 5p
  * one full cycle from 4 ns before the third REF edge: mean width difference
  meas tran aup integ v(up) from=41n to=61n
  meas tran adn integ v(dn) from=41n to=61n
  let wd_ps = (aup - adn)/vdd_v*1e12
  let o_ps = o*1e12
  let e = abs(wd_ps - o_ps)
  meas tran wu trig v(up) val=$vm rise=1 td=40n targ v(up) val=$vm fall=1 td=40n
  meas tran wd trig v(dn) val=$vm rise=1 td=40n targ v(dn) val=$vm fall=1 td=40n
  let w50_ps = (wu - wd)*1e12
  echo "gain point: offset $&o_ps ps, UP-DN mean width $&wd_ps ps, at half swing $&w50_ps ps"
  let const.lin_err = max(lin_err, e)
  let const.k = k + 1
end
let lin_err_ps = lin_err
let gain_ok = 0
if lin_err_ps <= 10
  let gain_ok = 1
end
echo "lin_err_ps = $&lin_err_ps"
echo "gain_ok = $&gain_ok"
end

* ---------------- PERR window: step the offset from 0, both signs ----------------
* PERR is read at 64 ns: registered at the end of the third cycle's reset pulse.
* Coarse 50 ps steps up to 1.5 ns, then 10 ps steps from the last clean point.
let const.win = vector(2)
let const.sg = 0
while sg < 2
  let const.sgn = 1 - 2*sg
  let const.found = 0
  let const.last_clean = 0
  let const.mag = 0
  while found < 0.5
    let const.mag = mag + 50e-12
    if mag > 1.5e-9
      break
    end
    let const.o = sgn*mag
    alterparam off = $&o
    reset
    tran 5p 66n 0 10p
    meas tran pv find v(perr) at=64n
    if pv > vmid
      let const.found = 1
    else
      let const.last_clean = mag
    end
  end
  if found > 0.5
    let const.mag = last_clean
    let const.found = 0
    while found < 0.5
      let const.mag = mag + 10e-12
      if mag > last_clean + 65e-12
        break
      end
      let const.o = sgn*mag
      alterparam off = $&o
      reset
      tran 5p 66n 0 10p
      meas tran pv find v(perr) at=64n
      if pv > vmid
        let const.found = 1
        let const.win[sg] = mag
      end
    end
  end
  * stop here: a PERR that never sets has no window to print
  if found < 0.5
    if sgn > 0
      echo "ERROR: PERR never set with REF leading DIV by up to 1.5 ns"
    else
      echo "ERROR: PERR never set with DIV leading REF by up to 1.5 ns"
    end
    quit 1
  end
  let const.sg = sg + 1
end
let wp_ps = win[0]*1e12
let wn_ps = win[1]*1e12
echo "perr window: REF leads $&wp_ps ps, DIV leads $&wn_ps ps"
let perr_window_ps = min(wp_ps, wn_ps)
echo "perr_window_ps = $&perr_window_ps"

* ---------------- frequency: DIV at 45 MHz, REF at 50 MHz ----------------
if fullrun > 0.5
alterparam off = 0
alterparam tdiv = 22.222n
reset
tran 10p 420n 0 25p
meas tran mup avg v(up) from=20n to=420n
meas tran mdn avg v(dn) from=20n to=420n
let freq_ok = 0
if mup - mdn > 0.25*vdd_v
  let freq_ok = 1
end
echo "freq test: mean UP $&mup V, mean DN $&mdn V"
echo "freq_ok = $&freq_ok"
end
.endc
.end
