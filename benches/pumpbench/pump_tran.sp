* kokloop pump bench transient: $title
*
* Template filled by the pump bench script (benches/pump.py); each
* placeholder (a dollar sign and a name) is one of its values. The blocks
* as they sit in the loop (spice/kokloop.sp): bias, pfd, the integral pump
* into VI and the proportional pump into VP (both at TRIM = $trim, EN high),
* the loop filter lf, and the ring as the load of VI and VP. Nothing here
* stands in for a block of the IP.
*
* Bench parts (not IP):
* - REF: pulse 0...VDD, 100 ps edges, 20 ns, through 50 ohm (the loop bench's
*   reference). It drives the pfd and the bias block, as in the loop.
* - DIV: the same waveform as a PWL, each cycle's edges delayed by that cycle's
*   offset dt(k) (the script's schedule), through 50 ohm into the pfd alone,
*   as the divider's output is in the loop.
* - PERR: into a logic input (kit inverter n 0.42 / p 0.84) and 5 fF of wire,
*   as pfd_tb loads it.
* - VI: held at the run's point by a source through 1 kohm (with C1: tau
*   60 ns; at 50 MHz C1's 53 ohm, not the hold, carries the ripple), so the
*   pumps cannot move it. The integral pump reaches VI through a 0 V ammeter
*   (VAMI), the proportional pump VP through VAMP.
* - Ring: the ring cell itself on VI and VP at the lock band, so both ports
*   carry its real gate load; each of its eight nodes carries 10 nF (bench
*   only) so that it does not oscillate in this run (its control devices and
*   VBP are biased as in the loop; not checked by the bench: a stage
*   current of 100 uA would move its node 10 mV a microsecond).
* Supplies: one per block group, all at the corner's VDD.

$includes
.option method=trap reltol=1e-4

VS_BIAS vdd_bias 0 $vdd
VS_PFD  vdd_pfd  0 $vdd
VS_CP   vdd_cp   0 $vdd
VS_LF   vdd_lf   0 $vdd
VS_RING vdd_ring 0 $vdd
VS_BEN  vdd_ben  0 $vdd

* controls: CMOS levels, static
VEN en 0 $vdd
VPD pd 0 0
VPRE0 pre0 0 0
VPRE1 pre1 0 0
VPRE2 pre2 0 0
VPRESET preset 0 0
$trim_sources
$band_sources

* reference and divided clock, 100 ps edges through 50 ohm
VREF refsrc 0 pulse(0 $vdd $t0 100p 100p $thigh $tref)
RREF refsrc ref 50
VDIV divsrc 0 pwl($div_pwl)
RDIV divsrc div 50

xbias ref pd pre0 pre1 pre2 iref_i iref_p vpre vdd_bias 0 bias
xpfd ref div up upb dn dnb perr vdd_pfd 0 pfd
xcpi up upb dn dnb iref_i ti0 ti1 ti2 ti3 ti4 ti5 ti6 en cpi_out vdd_cp 0 cp
xcpp up upb dn dnb iref_p tp0 tp1 tp2 tp3 tp4 tp5 tp6 en cpp_out vdd_cp 0 cp
VAMI cpi_out vi 0
VAMP cpp_out vp 0
xlf vi vp preset vpre vdd_lf 0 lf
xring vi vp b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd_ring 0 ring

* PERR's load: a logic input and its wire
XLPN perrl perr 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP perrl perr vdd_ben vdd_ben sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWPE perr 0 5f

* VI hold
VHOLD vhold 0 pwl($hold_pwl)
RHOLD vhold vi 1k

* ring nodes frozen (bench only)
CF1P s1p 0 10n
CF1N s1n 0 10n
CF2P s2p 0 10n
CF2N s2n 0 10n
CF3P s3p 0 10n
CF3N s3n 0 10n
CF4P s4p 0 10n
CF4N s4n 0 10n

* start: VI, VP at the first point; the pfd's core idle (both sides armed, no
* reset), as pfd_tb starts it: a tri-state detector at equal frequencies keeps
* a slipped state, which a loop would leave by itself
.ic v(vi)=$v_first v(vp)=$v_first v(xlf.vp0)=$v_first
+ v(s1p)=0 v(s1n)=$vdd v(s2p)=$vdd v(s2n)=0 v(s3p)=0 v(s3n)=$vdd v(s4p)=$vdd v(s4n)=0
+ v(xpfd.u)=$vdd v(xpfd.d)=$vdd v(xpfd.g1)=0 v(xpfd.g5)=0 v(xpfd.g2)=$vdd v(xpfd.g6)=$vdd
+ v(xpfd.g3)=0 v(xpfd.g7)=0 v(xpfd.rstd)=$vdd
* the bias block's nodes as its settling run left them, at the same phase of
* REF (the bias settles in about 1.5 us; this run need not repeat it)
$bias_ic

.save i(vami) i(vamp) v(vi) v(vp) v(perr) v(up) v(dn) i(vs_bias) i(vs_pfd) i(vs_cp) i(vs_lf) $save_extra
.tran $tstep $tstop 0 $tmax

.control
set filetype=binary
run
write $rawfile i(vami) i(vamp) v(vi) v(vp) v(perr) v(up) v(dn) i(vs_bias) i(vs_pfd) i(vs_cp) i(vs_lf) $save_extra
echo "tran_done = 1"
.endc
.end
