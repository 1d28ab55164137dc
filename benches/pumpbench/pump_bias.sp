* kokloop pump bench: the bias block's settling run

$includes
.option method=trap reltol=1e-4

VS_BIAS vdd_bias 0 $vdd
VPD pd 0 0
VPRE0 pre0 0 0
VPRE1 pre1 0 0
VPRE2 pre2 0 0
VREF refsrc 0 pulse(0 $vdd $t0 100p 100p $thigh $tref)
RREF refsrc ref 50

* bias alone, its outputs into the pump's reference unit (16 x W 1 / L 1)
xbias ref pd pre0 pre1 pre2 iref_i iref_p iref_b vpre vdd_bias 0 bias
* IREF_B into a copy of the ring's IBAND diode
XDB iref_b iref_b 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDI iref_i iref_i 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP iref_p iref_p 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran $tstep $tstop 0 $tmax

.control
set filetype=binary
run
write $rawfile all
echo "tran_done = 1"
.endc
.end
