* ring_latch_tb -- ring design bench: start from the common-mode latched state

.include spice/ring.sp
.include spice/bias.sp
.include spice/phbuf.sp
.include benches/cells/lane_load.sp

.param band = 63
.param vi = 0.85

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

* ring: IBAND set to the bias run's IREF_B, zero during that run
IBR 0 iband dc 0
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

* the common-mode latched state, S1N 50 mV below S1P
.ic v(s1p)={vdd} v(s1n)={vdd-0.05} v(s2p)=0 v(s2n)=0 v(s3p)={vdd} v(s3n)={vdd} v(s4p)=0 v(s4n)=0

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
echo "ring_latch_tb: bias run"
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
echo "ring_latch_tb: 40 ns from the latched state"
tran 10p 40n 0 10p
let dsn = v(s1p) - v(s1n)
let tx = -1
let ta = -1
let tb = -1
meas tran tx when dsn=$vhs cross=1
meas tran ta when v(s1p)=$vhs rise=6
meas tran tb when v(s1p)=$vhs rise=10
if tx < 0
  echo "ERROR: the ring stays in the latched state for 40 ns"
  quit 1
end
if tb < 0
  echo "ERROR: the ring leaves the latched state but does not oscillate"
  quit 1
end
let latch_exit_ns = tx*1e9
let f_mhz = 4e-6/(tb - ta)
let iband_ua = ibm*1e6
echo "iband_ua = $&iband_ua"
echo "latch_exit_ns = $&latch_exit_ns"
echo "f_mhz = $&f_mhz"
.endc
.end
