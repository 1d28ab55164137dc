* kokloop pump bench: the bias block's settling run
*
* Template filled by the pump bench script (benches/pump.py). The bias cell
* alone, from power-down low at t = 0, clocked by the bench's reference (the
* same source as the pump transients: 100 ps edges through 50 ohm), for
* $ncycles reference cycles (the block settles within about 1.5 us). The run
* ends at the same phase of REF at which a pump transient starts, and its
* node voltages become that transient's initial conditions. (Under mismatch
* this deck's devices take other draws than the same devices in the pump
* deck: the script then settles the bias once more in the pump deck itself.)
* Loads: IREF_I and IREF_P each into a kit NMOS diode of the pump's reference
* unit (16 x W 1 / L 1, as the cp cell's mirror reference), so each pin sits
* near the pump's IREF level; the bias's slow nodes (the reference loops'
* filter and Cx) do not depend on that level. VPRE unloaded (the lf's preset
* gate is off in the pump transients).

$includes
.option method=trap reltol=1e-4

VS_BIAS vdd_bias 0 $vdd
VPD pd 0 0
VPRE0 pre0 0 0
VPRE1 pre1 0 0
VPRE2 pre2 0 0
VREF refsrc 0 pulse(0 $vdd $t0 100p 100p $thigh $tref)
RREF refsrc ref 50

xbias ref pd pre0 pre1 pre2 iref_i iref_p vpre vdd_bias 0 bias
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
