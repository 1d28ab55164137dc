* kokloop pump bench transient: $title

$includes
.option $options

* supplies by block group
VS_BIAS vdd_bias 0 $vdd
VS_PFD  vdd_pfd  0 $vdd
VS_CP   vdd_cp   0 $vdd
VS_LF   vdd_lf   0 $vdd
VS_RING vdd_ring 0 $vdd
VS_BEN  vdd_ben  0 $vdd

* static controls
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

* Wire the blocks as in the top level. The bias settling run under mismatch
* ties the pfd's REF input low instead, so that the pumps idle.
xbias ref pd pre0 pre1 pre2 iref_i iref_p iref_b vpre vdd_bias 0 bias
xpfd $pfd_ref div up upb dn dnb perr vdd_pfd 0 pfd
xcpi up upb dn dnb iref_i ti0 ti1 ti2 ti3 ti4 ti5 ti6 en cpi_out vdd_cp 0 cp
xcpp up upb dn dnb iref_p tp0 tp1 tp2 tp3 tp4 tp5 tp6 en cpp_out vdd_cp 0 cp
VAMI cpi_out vi 0
VAMP cpp_out vp 0
xlf vi vp preset vpre vdd_lf 0 lf
* IREF_B into the ring through VAMB, so that its ripple is read
VAMB iref_b iref_br 0
xring vi vp iref_br b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd_ring 0 ring

* PERR load: a logic input and its wire
XLPN perrl perr 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPP perrl perr vdd_ben vdd_ben sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWPE perr 0 5f

* VI hold, stiff against the pumps
VHOLD vhold 0 pwl($hold_pwl)
RHOLD vhold vi 1k

* The ring only loads VI and VP here. Each of its nodes carries 10 nF so
* that it cannot oscillate and slow the run down.
CF1P s1p 0 10n
CF1N s1n 0 10n
CF2P s2p 0 10n
CF2N s2n 0 10n
CF3P s3p 0 10n
CF3N s3n 0 10n
CF4P s4p 0 10n
CF4N s4n 0 10n

* Start the pfd idle with both sides armed. A tri-state detector at equal
* frequencies keeps a slipped state, which only a loop would leave.
.ic v(vi)=$v_first v(vp)=$v_first v(xlf.vp0)=$v_first
+ v(s1p)=0 v(s1n)=$vdd v(s2p)=$vdd v(s2n)=0 v(s3p)=0 v(s3n)=$vdd v(s4p)=$vdd v(s4n)=0
+ v(xpfd.u)=$vdd v(xpfd.d)=$vdd v(xpfd.g1)=0 v(xpfd.g5)=0 v(xpfd.g2)=$vdd v(xpfd.g6)=$vdd
+ v(xpfd.g3)=0 v(xpfd.g7)=0 v(xpfd.rstd)=$vdd

* bias nodes from the settling run
$bias_ic

.save i(vami) i(vamp) i(vamb) v(vi) v(vp) v(perr) v(up) v(dn) v(iref_i) v(iref_p) i(vs_bias) i(vs_pfd) i(vs_cp) i(vs_lf) $save_extra
.tran $tstep $tstop 0 $tmax

.control
set filetype=binary
run
write $rawfile i(vami) i(vamp) i(vamb) v(vi) v(vp) v(perr) v(up) v(dn) v(iref_i) v(iref_p) i(vs_bias) i(vs_pfd) i(vs_cp) i(vs_lf) $save_extra
echo "tran_done = 1"
.endc
.end
