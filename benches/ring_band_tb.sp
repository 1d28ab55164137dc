* ring_band_tb -- ring design bench: one band settled, and its plates

.include spice/ring.sp
.include spice/phbuf.sp
.include spice/divtap.sp
.include benches/cells/lane_load.sp

.param band = 38
.param vi = 0.85
.param iband = 9.5

* supplies: ring and buffers apart
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}

* band reference: set with --at iband=UA to the bias block's IREF_B at the
* corner (bias_tb prints it)
IBR 0 iband dc {iband*1u}
VVI vi 0 dc {vi}
VVP vp 0 dc {vi}
VB0 b0 0 dc {vdd*(band - 2*floor(band/2))}
VB1 b1 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
VB2 b2 0 dc {vdd*(floor(band/4) - 2*floor(band/8))}
VB3 b3 0 dc {vdd*(floor(band/8) - 2*floor(band/16))}
VB4 b4 0 dc {vdd*(floor(band/16) - 2*floor(band/32))}
VB5 b5 0 dc {vdd*floor(band/32)}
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
xt0 t0 vddb 0 divtap
xt1 t1 vddb 0 divtap
xt2 t2 vddb 0 divtap
xt3 t3 vddb 0 divtap
xt4 t4 vddb 0 divtap
xt5 t5 vddb 0 divtap
xt6 t6 vddb 0 divtap
xt7 t7 vddb 0 divtap

* kick, as in the vco bench
.ic v(s1p)=0 v(s1n)={vdd}
.option method=trap

.control
set num_threads=1
set noaskquit
option reltol=1e-3
tran 20p 300n 0 20p
let vh = v(vddr)[0]/2
set vhs = "$&vh"

* frequency over eight periods from 20 ns and from 265 ns
meas tran ta when v(s1p)=$vhs rise=1 td=20n
meas tran tb when v(s1p)=$vhs rise=9 td=20n
meas tran tc when v(s1p)=$vhs rise=1 td=265n
meas tran td when v(s1p)=$vhs rise=9 td=265n
let f_early_mhz = 8e-6/(tb - ta)
let f_settled_mhz = 8e-6/(td - tc)
let settle_pct = 100*(f_early_mhz/f_settled_mhz - 1)
echo "f_early_mhz = $&f_early_mhz"
echo "f_settled_mhz = $&f_settled_mhz"
echo "settle_pct = $&settle_pct"

* Compare the windows from 225 and 265 ns: the plates must have settled by
* then.
meas tran te when v(s1p)=$vhs rise=1 td=225n
meas tran tf when v(s1p)=$vhs rise=9 td=225n
let drift_pct = 100*(8e-6/(tf - te)/f_settled_mhz - 1)
echo "late_drift_pct = $&drift_pct"

* plates and their hold over the last 35 ns
meas tran vpl avg v(xring.vpl) from=265n to=300n
meas tran pa_min min v(xring.ka1p) from=265n to=300n
meas tran pb_min min v(xring.kb1p) from=265n to=300n
meas tran pa_max max v(xring.ka1p) from=265n to=300n
meas tran pb_max max v(xring.kb1p) from=265n to=300n
let plate_min_v = min(pa_min, pb_min)
let plate_max_v = max(pa_max, pb_max)
echo "vpl_v = $&vpl"
echo "plate_min_v = $&plate_min_v"
echo "plate_max_v = $&plate_max_v"
meas tran ir avg i(vddr) from=265n to=300n
let ring_power_mw = -1e3*ir*v(vddr)[0]
echo "ring_power_mw = $&ring_power_mw"
.endc
.end
