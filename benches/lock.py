#!/usr/bin/env python3
"""lock bench: the whole transistor loop at N = 16, 800 MHz, from near lock.

At the corner that signoff sets (SIGNOFF_CORNER, _VDD, _TEMP), with the kit
header and the cells that signoff supplies:
 1. short ring runs on the whole top (pumps off) find the band holding 800 MHz,
    the lock voltage VI0 and the ring gain K there (the corner's own codes);
 2. both pump trims come from K, as the logic's trim sets them from counts;
 3. a short run of the whole top with the pumps off fixes the divider's edge
    times; the reference's first edge is placed 1 ns ahead of the divider's
    first edge after its reset (released at 2 ns);
 3b. the bias and both pumps, enabled and idle, settle alone for 100
    reference periods: the loop starts with them settled, as after the
    sequencer's bias-settle and preset steps (the pumps are enabled while the
    preset holds VI, so their start-up never reaches the control ports);
 4. the loop runs from VI = VI0 with that 1 ns phase error to T_STOP
    (<= 4 us simulated).
Prints phase_error_ps (greatest |error| over the last 16 reference cycles, at
the phase detector's inputs), power_mw (every supply, lane loads included,
averaged over those cycles) and each block's supply power (design review R8).
Writes lock_trace.csv (phase error per cycle, VI, VP) in its run folder for
the plot. Exits non-zero when any simulation or measurement fails.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopbench import (FOUT, FREF, K0_HZ_PER_V, NDIV, TRIM0, BenchError, Loop,  # noqa: E402
                       crossings, read_wrdata)

T_RSTB = 2e-9        # the divider's reset is released; its first edge follows
T_PRE = 30e-9        # the pumps-off run that finds that edge
T_STOP = 1.5e-6      # simulated time (<= 4 us, design review R9)
PHASE_STEP = 1e-9    # the reference leads the divider's first edge by 1 ns
T_BIAS = 2.0e-6      # bias and pumps settle alone first: 100 reference periods
V_MID = 0.85         # middle of VI's usable range 0.45 ... 1.25 V
V_LO, V_HI = 0.45, 1.25
SUPPLIES = ("ring", "buf", "lane", "div", "pfd", "cp", "lf", "bias")


def operating_point(loop):
    """Band whose range holds 800 MHz nearest VI's middle, VI0 and K there."""
    lo, hi = 0, 63
    if loop.ring_freq(lo, V_MID) > FOUT:
        best = lo
    elif loop.ring_freq(hi, V_MID) < FOUT:
        best = hi
    else:
        while hi - lo > 1:                     # f rises with the code
            mid = (lo + hi) // 2
            if loop.ring_freq(mid, V_MID) <= FOUT:
                lo = mid
            else:
                hi = mid
        best = min((lo, hi), key=lambda c: abs(loop.ring_freq(c, V_MID) - FOUT))
    # secant on VI for f = 800 MHz in that band
    v0, v1 = V_MID - 0.1, V_MID + 0.1
    f0, f1 = loop.ring_freq(best, v0), loop.ring_freq(best, v1)
    for _ in range(4):
        if f1 == f0:
            raise BenchError("ring frequency does not move with VI in band %d" % best)
        v2 = v1 + (FOUT - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, V_LO), V_HI)
        f2 = loop.ring_freq(best, v2)
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f2 - FOUT) < 0.5e6:
            break
    vlock = v1
    if abs(f1 - FOUT) > 4e6:
        raise BenchError("band %d does not reach 800 MHz within VI %.2f...%.2f V (%.1f MHz at %.3f V)"
                         % (best, V_LO, V_HI, f1 / 1e6, vlock))
    dv = 0.04
    k = (loop.ring_freq(best, vlock + dv) - loop.ring_freq(best, vlock - dv)) / (2 * dv)
    return best, vlock, k


def loop_deck(loop, code, trim, vlock, en, ref_td, tstop, save_all, ics=""):
    vdd = loop.vdd
    saves = ["v(ref)", "v(div)", "v(xk.vi)", "v(xk.vp)"] + ["i(vs_%s)" % s for s in SUPPLIES]
    # the ring starts from a kick on its first stage (a stand-in ring has none)
    kick = "" if "ring" in loop.swap else "v(xk.s1p)=0 v(xk.s1n)=%g" % vdd
    # the phase detector starts idle and armed, as after its reset pulse: both
    # sides inactive (U, D high), both latches re-armed (G2, G6 high; G3, G7
    # low). Left to the operating point, its latches may start with DN active,
    # and it then pairs each divider edge with the next reference edge.
    if "pfd" not in loop.swap:
        kick += " v(xk.xpfd.u)=%g v(xk.xpfd.d)=%g v(xk.xpfd.g2)=%g v(xk.xpfd.g6)=%g" % (vdd, vdd, vdd, vdd)
        kick += " v(xk.xpfd.g3)=0 v(xk.xpfd.g7)=0 v(xk.xpfd.g1)=0 v(xk.xpfd.g5)=0"
    # KLU is the faster solver here; stand-ins (bring-up only) leave nodes that
    # KLU cannot take an initial condition on, so those runs use the default
    opts = "bypass=1" if loop.swap else "klu bypass=1"
    deck = """* kokloop lock bench: band %d, trim %d, VI0 = %.4f V, corner %s
%s
.option method=trap %s
%s
%s
.ic v(xk.vi)=%g %s
%s
.save %s
.tran 25p %g 0 25p
.control
run
set wr_singlescale
set wr_vecnames
wrdata %s %s
.endc
.end
""" % (code, trim, vlock, loop.corner, loop.includes(), opts,
       loop.sources(code, trim, en, T_RSTB, ref_td), loop.top_instance(),
       vlock, kick, ics, " ".join(saves), tstop, save_all, " ".join(saves))
    return deck


def bias_presettle(loop, code, trim, vlock, ref_td):
    """The bias and both pumps alone (pumps enabled, the PFD's idle state on
    their switches, VI and VP held at VI0) for T_BIAS, a whole number of
    reference periods, so the reference's phase at the end is its phase at
    the loop's t = 0. Returns .ic lines for their inner nodes, named as in the
    top level (instances xbias, xcpi, xcpp inside xk)."""
    top = open(loop.top_file()).read().replace("\n+", " ")
    inst = [l for l in top.splitlines() if l.split() and l.split()[0].lower() in ("xbias", "xcpi", "xcpp")]
    if len(inst) != 3:
        raise BenchError("the top level has no xbias, xcpi and xcpp instances")
    vdd = loop.vdd
    deck = """* kokloop lock bench: bias and pumps settle before the loop starts
%s
.option method=trap %s
.subckt kk REF PD PRE0 PRE1 PRE2 EN TI0 TI1 TI2 TI3 TI4 TI5 TI6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ VI VP UP UPB DN DNB VDD_CP VDD_BIAS VSS
%s
.ends kk
%s
VUP up 0 0
VUPB upb 0 %g
VDN dn 0 0
VDNB dnb 0 %g
VVI vi 0 %g
VVP vp 0 %g
xk ref pd pre0 pre1 pre2 en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ vi vp up upb dn dnb vdd_cp vdd_bias 0 kk
.tran 100p %g 0 100p
.control
run
wrnodev bias.ic
.endc
.end
""" % (loop.includes(), "" if loop.swap else "klu", "\n".join(inst),
       loop.sources(code, trim, 0.0, T_RSTB, ref_td),
       vdd, vdd, vlock, vlock, T_BIAS)
    loop.ngspice("lock_bias", deck)
    keep = []
    for line in open(os.path.join(loop.dir, "bias.ic")):
        m = re.match(r"\.ic v\((xk\.[^)]+)\) = (\S+)", line.strip())
        if m and m.group(1) not in ("xk.vi", "xk.vp"):
            keep.append(".ic v(%s)=%s" % (m.group(1), m.group(2)))
    if not keep:
        raise BenchError("the bias run left no inner node voltages")
    return "\n".join(keep)


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    swap = {}
    extra = []
    for arg in sys.argv[1:]:            # bring-up only: --swap block=subckt --include file
        if arg.startswith("--swap="):
            b, s = arg[7:].split("=")
            swap[b] = s
        elif arg.startswith("--include="):
            extra.append(arg[10:])
    loop = Loop(d, swap, extra)
    if loop.corner != "tt" and "--all-corners" not in sys.argv[1:]:
        # About an hour a corner on one thread: CI runs the loop at typical
        # only. The slow and fast corners run with `make lock-corners`; the
        # row lock_corners stays in the pending list until they run in CI or
        # the specification's two-run form serves in their place.
        raise BenchError("the transistor loop runs at tt in CI; corner %s is run by "
                         "`make lock-corners` (pending: lock_corners)" % loop.corner)

    code, vlock, k = operating_point(loop)
    trim = int(min(127, max(16, round(TRIM0 * K0_HZ_PER_V / k))))
    print("band = %d" % code)
    print("vlock_v = %.4f" % vlock)
    print("kvco_mhz_per_v = %.1f" % (k / 1e6))
    print("trim = %d" % trim)

    # pumps off: the divider's edges as the loop will first see them
    pre = loop_deck(loop, code, trim, vlock, None, 1.0, T_PRE, "pre.dat")
    loop.ngspice("lock_pre", pre)
    w = read_wrdata(os.path.join(d, "pre.dat"))
    tdiv = crossings(w["time"], w["v(div)"], loop.vdd / 2)
    tdiv = tdiv[tdiv > T_RSTB]
    if len(tdiv) == 0:
        raise BenchError("the divider gives no edge within %g s with the pumps off" % T_PRE)
    # the source's 50 % point lies half a 100 ps edge after its delay
    ref_td = tdiv[0] - PHASE_STEP - 50e-12
    if ref_td < 0.2e-9:
        raise BenchError("the divider's first edge (%g s) leaves no room for the reference" % tdiv[0])
    both_standins = "bias" in loop.swap and "cp" in loop.swap      # bring-up only
    ics = "" if both_standins else bias_presettle(loop, code, trim, vlock, ref_td)

    deck = loop_deck(loop, code, trim, vlock, 0.0, ref_td, T_STOP, "lock.dat", ics)
    loop.ngspice("lock", deck)
    w = read_wrdata(os.path.join(d, "lock.dat"))
    t = w["time"]
    tref = crossings(t, w["v(ref)"], loop.vdd / 2)
    tdiv = crossings(t, w["v(div)"], loop.vdd / 2)
    tref = tref[tref < T_STOP - 3e-9]
    if len(tref) < 40 or len(tdiv) < 40:
        raise BenchError("too few reference or divider edges (%d, %d)" % (len(tref), len(tdiv)))
    err = np.array([tdiv[np.argmin(abs(tdiv - x))] - x for x in tref])
    last = err[-16:]
    t_last0 = tref[-16]
    sel = (t >= t_last0) & (t <= tref[-1])
    powers = {s: -np.trapezoid(w["i(vs_%s)" % s][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * loop.vdd * 1e3
              for s in SUPPLIES}
    tdl = tdiv[tdiv > t_last0]
    f_lock = (len(tdl) - 1) / (tdl[-1] - tdl[0]) * NDIV if len(tdl) > 2 else float("nan")

    with open(os.path.join(d, "lock_trace.csv"), "w") as f:
        f.write("# kokloop lock bench, corner %s: per reference cycle\n" % loop.corner)
        f.write("t_s,phase_error_s,vi_v,vp_v\n")
        for x, e in zip(tref, err):
            i = np.searchsorted(t, x)
            f.write("%.6e,%.6e,%.5f,%.5f\n" % (x, e, w["v(xk.vi)"][i], w["v(xk.vp)"][i]))

    print("initial_error_ps = %.1f" % (err[0] * 1e12))
    print("f_lock_mhz = %.3f" % (f_lock / 1e6))
    for s in SUPPLIES:
        print("p_%s_mw = %.4f" % (s, powers[s]))
    print("power_mw = %.4f" % sum(powers.values()))
    print("phase_error_ps = %.2f" % (max(abs(last)) * 1e12))
    print("simulations: %d ngspice runs, %.0f s on one thread" % (loop.runs, loop.seconds))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print("lock bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
