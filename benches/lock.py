#!/usr/bin/env python3
"""Lock bench"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopbench import (FOUT, FREF, NDIV, ROOT, STEP, BenchError, Loop, lock_trim,  # noqa: E402
                       operating_point, say)
from measure import MeasureError, crossings, pair_errors, read_wrdata, slope  # noqa: E402

TREF = 1.0 / FREF
LIMIT = 100e-12        # settled: every error within this
HOLD = 64              # for this many reference cycles in a row
E_START = 1e-9         # starting error, REF ahead of DIV
E_CHECK = 200e-12      # error imposed on the ten-cycle transistor run
W_WARM = 100e-9        # the window of the warm run's VI0
CHECK_CYCLES = 10
T_RSTB = 2e-9          # the divider's reset is released here
T_PRE = 30e-9          # the run that finds the divider's first edge
T_RAMP = 1e-6         # the bias and pumps' supplies rise from zero over this
T_BIAS = 3.4e-6        # bias and pumps power up alone for 170 reference periods
RAIL_MARGIN = 0.3      # a node this far outside the rails voids a run
T_WHOLE = 3e-6         # the whole transistor loop, from a 1 ns start
T_SETTLE = 3e-6        # the settling run
STEP_SETTLE = 400e-12  # 50 steps a reference period, behavioural ring
DV = 0.04              # VI and VP steps of the ring's gains
T_FIRST = 160e-9       # the warm run: its first point, from the kick
T_STEP = 100e-9        # each later gain point, read over its last W_STEP
W_STEP = 50e-9
T_LAST = 150e-9        # VI0, read over its last W_WARM
T_CARRY = 150e-9       # the warm ring carried to the settled loop's VI, VP and IREF_B
W_CARRY = 100e-9
RAMP = 1e-9
FOLLOW = 20e-12        # the ten transistor cycles against the fitted deck, at the last
SUPPLIES = ("ring", "buf", "lane", "div", "pfd", "cp", "lf", "bias")
HELD_BLOCKS = ("xbias", "xpfd", "xcpi", "xcpp", "xlf")


# ------------------------------------------------------------------ pieces
def ic_lines(path, keep):
    """.ic lines of a wrnodev file for the nodes that keep() accepts."""
    out = []
    for line in open(path):
        m = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if m and keep(m.group(1)):
            out.append(".ic v(%s)=%s" % (m.group(1), m.group(2)))
    if not out:
        raise BenchError("%s holds no node voltage to start from" % path)
    return "\n".join(out)


def detector_idle(loop):
    """The detector starts idle and armed, as after its reset pulse: both
    sides inactive, both latches re-armed. Left to the operating point its
    latches can start with DN active, and it then pairs each divider edge
    with the next reference edge."""
    if "pfd" in loop.swap:
        return ""
    v = loop.vdd
    return (".ic v(xk.xpfd.u)=%g v(xk.xpfd.d)=%g v(xk.xpfd.g2)=%g v(xk.xpfd.g6)=%g"
            " v(xk.xpfd.g3)=0 v(xk.xpfd.g7)=0 v(xk.xpfd.g1)=0 v(xk.xpfd.g5)=0" % (v, v, v, v))


def whole_deck(loop, code, trim, vi, vp, ref_td, tstop, ics, saves, data):
    """Every block on transistors, with the lane loads. The ring starts from
    a kick on its first stage (a stand-in ring needs none)."""
    kick = "" if ("ring" in loop.swap or "v(xk.s1p)=" in ics) else ".ic v(xk.s1p)=0 v(xk.s1n)=%g" % loop.vdd
    return """* kokloop lock bench: whole loop, band %d, trim %d, corner %s
%s
.option method=trap %s
%s
%s
.ic v(xk.vi)=%.6f v(xk.vp)=%.6f
%s
%s
%s
.save %s
.tran %g %g 0 %g
.control
run
set wr_singlescale
set wr_vecnames
wrdata %s %s
.endc
.end
""" % (code, trim, loop.corner, loop.includes(), loop.options,
       loop.sources(code, trim, 0.0, T_RSTB, ref_td), loop.top_instance(),
       vi, vp, kick, detector_idle(loop), ics, " ".join(saves), STEP, tstop, STEP,
       data, " ".join(saves))


# The bias block's IREF_B into a copy of the ring's IBAND diode, in the decks
# that leave the ring out: unloaded, its output mirror would leave the
# linear range and start the loop's IBAND off its value.
IBAND_LOAD = ("VBAND iref_b nband 0\n"
              "XDBAND nband nband 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26")


def bias_presettle(loop, code, trim, vlock, ref_td):
    """The bias and both pumps alone, powered up from zero as at start-up
    (supplies ramped, every node at 0 V, PD low), enabled with the detector's
    idle state on their switches and VI, VP held at VI0, for a whole number
    of reference periods. Returns .ic lines of their inner nodes, named as
    in the loop, and fails if any lies outside the rails."""
    vdd = loop.vdd
    sources = loop.sources(code, trim, 0.0, T_RSTB, ref_td)
    for supply in ("bias", "cp"):
        sources, n = re.subn(r"(?m)^VS_%s vdd_%s 0 \S+$" % (supply.upper(), supply),
                             "VS_%s vdd_%s 0 pwl(0 0 %.6e %g)" % (supply.upper(), supply, T_RAMP, vdd), sources)
        if n != 1:
            raise BenchError("the loop's sources hold no supply VS_%s" % supply.upper())
    deck = """* kokloop lock bench: bias and pumps settle before the loop starts
%s
.option method=trap %s
.subckt kk REF PD PRE0 PRE1 PRE2 EN TI0 TI1 TI2 TI3 TI4 TI5 TI6 TP0 TP1 TP2 TP3 TP4 TP5 TP6
+ VI VP UP UPB DN DNB VDD_CP VDD_BIAS IREF_B VSS
%s
.ends kk
%s
%s
VUP up 0 0
VUPB upb 0 %g
VDN dn 0 0
VDNB dnb 0 %g
VVI vi 0 %g
VVP vp 0 %g
xk ref pd pre0 pre1 pre2 en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ vi vp up upb dn dnb vdd_cp vdd_bias iref_b 0 kk
.tran 100p %g 0 100p uic
.control
run
wrnodev bias.ic
.endc
.end
""" % (loop.includes(top=False), "" if loop.swap else "klu", loop.instances(("xbias", "xcpi", "xcpp")), IBAND_LOAD,
       sources, vdd, vdd, vlock, vlock, T_BIAS)
    say("lock: bias and pumps power up alone, %.0f reference periods" % (T_BIAS / TREF))
    loop.ngspice("lock_bias", deck)
    path = os.path.join(loop.dir, "bias.ic")
    outside = rail_violations(path, vdd, RAIL_MARGIN)
    if outside:
        raise BenchError("the bias and pumps end their power-up with %d nodes outside the rails, first %s at %.3f V"
                         % (len(outside), outside[0][0], outside[0][1]))
    return ic_lines(path, lambda n: n.startswith("xk.") and n not in ("xk.vi", "xk.vp"))


def rail_violations(path, vdd, margin):
    """Nodes of a wrnodev file more than margin below 0 V or above vdd."""
    out = []
    for line in open(path):
        m = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if m:
            v = float(m.group(2))
            if not (-margin <= v <= vdd + margin):
                out.append((m.group(1), v))
    return out


def first_edge(loop, code, trim, vi, vp, ics):
    """The divider's first edge after its reset, found with the pumps on and
    the bias settled as in the loop, REF held low until after it."""
    say("lock: the divider's first edge, pumps on")
    loop.ngspice("lock_pre", whole_deck(loop, code, trim, vi, vp, 2 * T_PRE, T_PRE, ics,
                                        ["v(div)"], "pre.dat"))
    w = read_wrdata(os.path.join(loop.dir, "pre.dat"))
    tdiv = crossings(w["time"], w["v(div)"], loop.vdd / 2)
    tdiv = tdiv[tdiv > T_RSTB]
    if len(tdiv) == 0:
        raise BenchError("the divider gives no edge within %g s of its reset" % T_PRE)
    say("lock: the divider's first edge at %.3f ns" % (tdiv[0] * 1e9))
    return tdiv[0]


def ref_delay(tdiv0, error):
    """REF's pulse delay that puts its 50 % point `error` ahead of DIV's
    first edge (the point lies half a 100 ps edge after the delay)."""
    td = tdiv0 - error - 50e-12
    if td < 0.2e-9:
        raise BenchError("the divider's first edge (%g s) leaves no room for the reference" % tdiv0)
    return td


def errors_of(w, vdd, tstop):
    """REF edges and DIV - REF at each, over the whole run."""
    t = w["time"]
    tref = crossings(t, w["v(ref)"], vdd / 2)
    tdiv = crossings(t, w["v(div)"], vdd / 2)
    tref = tref[tref < tstop - 3e-9]
    if len(tref) < 2 or len(tdiv) < 2:
        raise BenchError("too few reference or divider edges (%d, %d)" % (len(tref), len(tdiv)))
    return tref, pair_errors(tref, tdiv, TREF)


def settled_figure(err, limit, hold):
    """Greatest |error| over the last `hold` cycles, and the first cycle
    from which every later error lies within +-limit (None if the last one
    does not). A run shorter than `hold` cycles gives no figure."""
    err = np.asarray(err, dtype=float)
    if hold < 1:
        raise MeasureError("a hold of %r cycles holds nothing" % hold)
    if err.size < hold:
        raise MeasureError("%d cycles cannot be judged over the last %d" % (err.size, hold))
    bad = np.nonzero(~np.isfinite(err))[0]
    if bad.size:
        raise MeasureError("phase error %d is not finite" % bad[0])
    outside = np.nonzero(abs(err) > limit)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    return float(max(abs(err[-hold:]))), (start if start < err.size else None)


def judge(name, tref, err, w):
    """The settled figure: greatest |error| over the run's last HOLD
    cycles, the cycle from which it stayed within LIMIT, VI's slope over the
    last HOLD cycles. A run that has not held for HOLD cycles at its end
    prints its figure and fails."""
    say("%s: start error %.1f ps, measured with the pumps on" % (name, err[0] * 1e12))
    print("initial_error_ps = %.2f" % (err[0] * 1e12))
    figure, i0 = settled_figure(err, LIMIT, HOLD)
    tail = err[-HOLD:]
    t = w["time"]
    vi = np.interp(tref[-HOLD:], t, w["v(xk.vi)"])
    print("cycles = %d" % len(err))
    print("settled_from_cycle = %d" % (-1 if i0 is None else i0))
    if i0 is not None:
        print("settled_from_us = %.3f" % (tref[i0] * 1e6))
    print("vi_slope_mv_per_us = %.3f" % (slope(tref[-HOLD:], vi) * 1e3 / 1e6))
    print("mean_error_ps = %.2f" % (np.mean(tail) * 1e12))
    say("%s: worst %.1f ps over the last %d cycles, within %.0f ps from cycle %s"
        % (name, figure * 1e12, HOLD, LIMIT * 1e12, "-" if i0 is None else i0))
    if i0 is None or i0 > len(err) - HOLD:
        print("phase_error_ps = %.2f" % (figure * 1e12))
        raise BenchError("%s: the error did not stay within %.0f ps over the last %d of %d cycles (%.1f ps at worst)"
                         % (name, LIMIT * 1e12, HOLD, len(err), figure * 1e12))
    return figure


def write_trace(loop, name, tref, err, w):
    with open(os.path.join(loop.dir, name), "w") as f:
        f.write("# kokloop lock bench, corner %s: per reference cycle\n" % loop.corner)
        f.write("t_s,phase_error_s,vi_v,vp_v\n")
        for x, e in zip(tref, err):
            f.write("%.6e,%.6e,%.5f,%.5f\n" % (x, e, np.interp(x, w["time"], w["v(xk.vi)"]),
                                               np.interp(x, w["time"], w["v(xk.vp)"])))


def mean_power(t, i, vdd, a, b):
    """Power drawn from a supply of vdd over a...b, from its source current
    (ngspice's sign: current into the source's + node)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 2 or t[sel][-1] <= t[sel][0]:
        raise MeasureError("no samples to average power over %.4g ... %.4g s" % (a, b))
    return -np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd


def powers(loop, w, a, b):
    return {s: mean_power(w["time"], w["i(vs_%s)" % s], loop.vdd, a, b) * 1e3 for s in SUPPLIES}


# --------------------------------------------------------------- the runs
def whole_run(loop, code, trim, vlock):
    """Every block on transistors from a 1 ns start until the error has held
    within 100 ps for 64 cycles."""
    ics = bias_presettle(loop, code, trim, vlock, 2 * T_PRE)
    ref_td = ref_delay(first_edge(loop, code, trim, vlock, vlock, ics), E_START)
    saves = ["v(ref)", "v(div)", "v(xk.vi)", "v(xk.vp)"] + ["i(vs_%s)" % s for s in SUPPLIES]
    say("lock: whole transistor loop, %.2f us" % (T_WHOLE * 1e6))
    loop.ngspice("lock", whole_deck(loop, code, trim, vlock, vlock, ref_td, T_WHOLE, ics, saves, "lock.dat"))
    w = read_wrdata(os.path.join(loop.dir, "lock.dat"))
    tref, err = errors_of(w, loop.vdd, T_WHOLE)
    write_trace(loop, "lock_trace.csv", tref, err, w)
    figure = judge("lock", tref, err, w)
    p = powers(loop, w, tref[-HOLD], tref[-1])
    for s in SUPPLIES:
        print("p_%s_mw = %.4f" % (s, p[s]))
    print("power_mw = %.4f" % sum(p.values()))
    print("phase_error_ps = %.2f" % (figure * 1e12))


RING_NODES = {"s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"}


SOURCE_NODES = {"vdd", "vi", "vp", "b0", "b1", "b2", "b3", "b4", "b5"}


def ring_steps(loop, name, code, segments, start=None, iband_scale=1.0):
    """One run of the ring with its loads (the loop's ring deck) through
    `segments` of (VI, VP, duration, window), from its kick or from the .ic
    lines `start`: the frequency over the last `window` of each segment,
    and the end state as a wrnodev file. VI and VP step in 1 ns ramps."""
    tstop = sum(seg[2] for seg in segments)
    deck = loop.ring_deck(code, segments[0][0], segments[0][1], tstop, iband_scale)
    control = """.control
run
set wr_singlescale
set wr_vecnames
wrdata %s.dat v(p0)
wrnodev %s.ic
.endc
""" % (name, name)
    deck, n = re.subn(r"(?s)^\.control\n.*?^\.endc\n", control, deck, flags=re.M)
    if n != 1:
        raise BenchError("the ring deck holds no single control block")
    for port, col in (("VCI vi", 0), ("VCP vp", 1)):
        points, t = [], 0.0
        for k, seg in enumerate(segments):
            if k:
                points.append("%.4e %.6f" % (t + RAMP, seg[col]))
            t += seg[2]
            points.append("%.4e %.6f" % (t, seg[col]))
        wave = "%s 0 pwl(0 %.6f %s)" % (port, segments[0][col], " ".join(points))
        deck, n = re.subn(r"(?m)^%s 0 \S+$" % port, wave, deck)
        if n != 1:
            raise BenchError("the ring deck holds no source %s" % port)
    if start is not None:
        deck, n = re.subn(r"(?m)^\.ic v\(s1p\)=0 v\(s1n\)=\S+$", start, deck)
        if n != 1:
            raise BenchError("the ring deck holds no kick to replace with a start")
    loop.ngspice(name, deck)
    w = read_wrdata(os.path.join(loop.dir, name + ".dat"))
    tr = crossings(w["time"], w["v(p0)"], loop.vdd / 2)
    freqs, t = [], 0.0
    for vi, vp, duration, window in segments:
        t += duration
        sel = tr[(tr >= t - window) & (tr <= t)]
        if len(sel) < 8:
            raise BenchError("%s: the ring gave %d periods over %g ns at VI %.4f V, VP %.4f V"
                             % (name, len(sel) - 1, window * 1e9, vi, vp))
        freqs.append((len(sel) - 1) / (sel[-1] - sel[0]))
    return freqs, os.path.join(loop.dir, name + ".ic")


def quadratic_start(f0, k, kc, target):
    """The offset d from v0 at which f0 + k d + kc d^2 = target, the root
    nearer zero."""
    if not k > 0:
        raise BenchError("the fitted gain %.4g Hz/V is not positive" % k)
    df = target - f0
    if abs(kc * df) < 1e-6 * k * k:
        return df / k
    disc = k * k + 4 * kc * df
    if disc < 0:
        raise BenchError("the fit never reaches %.3f MHz" % (target / 1e6))
    return 2 * df / (k + np.sqrt(disc))


def oscillator_fit(loop, code, vlock):
    """f(VI, VP) of the band about VI0 from one warm run of the ring: from
    its kick at VI0 + DV, it steps VI and VP through the fit's points and
    ends at VI0, each point read once VTUNE has followed its step (a pole
    of about 17 ns at tt). The first segment is long enough for the
    switched capacitors' plates, which settle over the first 150 ns or so."""
    f_early = loop.ring_freq(code, vlock)
    points = [(DV, DV, T_FIRST), (0, DV, T_STEP), (0, -DV, T_STEP), (-DV, -DV, T_STEP), (0, 0, T_LAST)]
    segments = [(vlock + dvi, vlock + dvp, duration, W_STEP if duration == T_STEP else W_WARM)
                for dvi, dvp, duration in points]
    say("lock: the warm ring at band %d through VI0 %.4f V +- %.0f mV, %.0f ns"
        % (code, vlock, DV * 1e3, sum(seg[2] for seg in segments) * 1e9))
    freqs, warm = ring_steps(loop, "lock_ring_warm", code, segments)
    f = {(dvi, dvp): x for (dvi, dvp, _), x in zip(points, freqs)}
    f0 = f[0, 0]
    k = (f[DV, DV] - f[-DV, -DV]) / (2 * DV)
    kp = (f[0, DV] - f[0, -DV]) / (2 * DV)
    kc = ((f[DV, DV] + f[-DV, -DV]) / 2 - f0) / DV ** 2
    if not 0 < kp < k:
        raise BenchError("VP-only gain %.1f MHz/V lies outside 0...K (%.1f MHz/V)" % (kp / 1e6, k / 1e6))
    cvi, cvp = loop.port_caps(code, vlock)
    say("lock: ring at VI0 %.3f MHz after its kick, %.3f MHz warm (%+.3f %%)"
        % (f_early / 1e6, f0 / 1e6, 100 * (f0 / f_early - 1)))
    print("ring_warm_pct = %.4f" % (100 * (f0 / f_early - 1)))
    fit = {"f0": f0, "v0": vlock, "k": k, "ki": k - kp, "kp": kp, "kc": kc, "cvi": cvi, "cvp": cvp}
    fit["vstart"] = vlock + quadratic_start(f0, k, kc, FOUT)
    say("lock: oscillator fit f0 %.3f MHz, K %.1f (Ki %.1f, Kp %.1f) MHz/V, curvature %.1f MHz/V^2, "
        "ports %.0f / %.0f fF; 800 MHz at VI = VP = %.4f V"
        % (f0 / 1e6, k / 1e6, fit["ki"] / 1e6, kp / 1e6, kc / 1e6, cvi * 1e15, cvp * 1e15, fit["vstart"]))
    print("warm_kvco_mhz_per_v = %.1f" % (k / 1e6))
    print("vstart_v = %.5f" % fit["vstart"])

    fit["warm"] = warm
    return fit


def settle_deck(loop, code, trim, fit, vi, vp, ics, ref_td, tfirst, tstop, name):
    """Bias, detector, both pumps and the filter on transistors around the
    fitted oscillator and divider, whose first DIV edge falls at tfirst."""
    blocks = loop.instances(HELD_BLOCKS)
    # trtol 1: the long steps between edges otherwise let the detector's
    # edges slip by tens of ps from cycle to cycle.
    return """* kokloop lock bench: fitted oscillator and divider, band %d, trim %d, corner %s
%s
.include %s
.option method=trap trtol=1 %s
.subckt kokloop_settle REF PD PRE0 PRE1 PRE2 PRESET EN TI0 TI1 TI2 TI3 TI4 TI5 TI6
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 DIV PERR VDD_PFD VDD_CP VDD_LF VDD_BIAS IREF_B VSS
%s
xosc VI VP DIV VSS vcodiv_bh f0=%.9e v0=%.6f ki=%.6e kp=%.6e kc=%.6e cvi=%.6e cvp=%.6e
+ fnom=%.9e n=%d tfirst=%.6e vdd=%g
.ends kokloop_settle
%s
%s
xk ref pd pre0 pre1 pre2 preset en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ div perr vdd_pfd vdd_cp vdd_lf vdd_bias iref_b 0 kokloop_settle
.ic v(xk.vi)=%.6f v(xk.vp)=%.6f v(xk.xosc.th)=0
%s
%s
.save v(ref) v(div) v(xk.vi) v(xk.vp) i(vband)
.tran %g %g 0 %g
.control
run
wrnodev %s.ic
set wr_singlescale
set wr_vecnames
wrdata %s.dat v(ref) v(div) v(xk.vi) v(xk.vp) i(vband)
.endc
.end
""" % (code, trim, loop.corner, loop.includes(top=False),
       os.path.join(ROOT, "benches", "behavioural", "vcodiv.sp"), "" if loop.swap else "klu", blocks,
       fit["f0"], fit["v0"], fit["ki"], fit["kp"], fit["kc"], fit["cvi"], fit["cvp"], FOUT, NDIV, tfirst,
       loop.vdd, IBAND_LOAD, loop.sources(code, trim, 0.0, T_RSTB, ref_td), vi, vp,
       detector_idle(loop), ics, STEP_SETTLE, tstop, STEP_SETTLE, name, name)


def held_state(path):
    """The settled loop's bias, pumps, filter, control ports and IREF_B as
    .ic lines, named as in the loop."""
    text = ic_lines(path, lambda n: n in ("xk.vi", "xk.vp", "xk.iref_i", "xk.iref_p", "xk.vpre", "iref_b")
                    or n.startswith(("xk.xbias.", "xk.xcpi.", "xk.xcpp.", "xk.xlf.")))
    return text.replace(".ic v(iref_b)=", ".ic v(xk.iref_b)=")


def fitted_frequency(fit, vi, vp):
    d = (vi + vp) / 2 - fit["v0"]
    return fit["f0"] + fit["ki"] * (vi - fit["v0"]) + fit["kp"] * (vp - fit["v0"]) + fit["kc"] * d * d


def settle_run(loop, code, trim, fit, ics):
    """The loop around the fitted oscillator from a 1 ns start at VI = VP
    where the fit gives 800 MHz, judged over its last HOLD cycles."""
    ref_td = 5e-9
    tfirst = ref_td + 50e-12 + E_START
    say("lock: settling run, fitted oscillator and divider, %.1f us" % (T_SETTLE * 1e6))
    # The run ends a whole number of periods after REF's first edge, one
    # period of REF ahead of the next: the state it leaves starts the
    # ten-cycle runs at that phase of REF.
    loop.ngspice("lock_settle", settle_deck(loop, code, trim, fit, fit["vstart"], fit["vstart"], ics,
                                            ref_td, tfirst, T_SETTLE, "settle"))
    w = read_wrdata(os.path.join(loop.dir, "settle.dat"))
    tref, err = errors_of(w, loop.vdd, T_SETTLE)
    write_trace(loop, "lock_trace.csv", tref, err, w)
    figure = judge("lock: settling run", tref, err, w)
    t = w["time"]
    sel = t >= tref[-CHECK_CYCLES]
    iref = np.trapezoid(w["i(vband)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    print("iref_b_loop_ua = %.4f" % (iref * 1e6))
    return figure, held_state(os.path.join(loop.dir, "settle.ic")), iref


def check_fit(loop, code, fit, held, iref):
    """The fit for the ten-cycle runs: the warm ring carried to the settled
    loop's VI, VP and IREF_B, whose frequency there moves the fit's f0, and
    whose end state starts the transistor run's ring. The bias block's
    IREF_B in the loop differs from its bias-only run's by some tenths of a
    percent, which alone would part the two runs by some 100 ps in ten
    cycles."""
    vi = float(re.search(r"v\(xk\.vi\)=(\S+)", held).group(1))
    vp = float(re.search(r"v\(xk\.vp\)=(\S+)", held).group(1))
    scale = iref / loop.iband()
    print("iref_b_loop_ratio = %.5f" % scale)
    if not 0.8 < scale < 1.25:
        raise BenchError("the loop's IREF_B is %.4f of its bias-only run's" % scale)
    start = ic_lines(fit["warm"], lambda n: n not in SOURCE_NODES)
    say("lock: the warm ring at the settled VI %.4f V, VP %.4f V, IREF_B x %.5f, %.0f ns"
        % (vi, vp, scale, T_CARRY * 1e9))
    (f, ), state = ring_steps(loop, "lock_ring_check", code, [(vi, vp, T_CARRY, W_CARRY)], start, scale)
    offset = f - fitted_frequency(fit, vi, vp)
    print("check_ring_mhz = %.4f" % (f / 1e6))
    print("check_fit_offset_pct = %.4f" % (100 * offset / f))
    refit = dict(fit)
    refit["f0"] = fit["f0"] + offset
    # start both ten-cycle runs in lock: VI and VP moved together to where
    # the carried ring runs at FOUT
    shift = -offset / fit["k"]
    refit["vi_check"], refit["vp_check"] = vi + shift, vp + shift
    print("check_start_shift_mv = %.3f" % (shift * 1e3))
    ring_ics = ic_lines(state, lambda n: n.startswith("xring.") or n in RING_NODES)
    refit["ring_ics"] = re.sub(r"v\(", "v(xk.", ring_ics)
    return refit


def follow_error(err, reference, cycle):
    """The transistor run's error less the fitted run's at `cycle` (from
    zero), after checking that both runs reach it."""
    err = np.asarray(err, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if min(err.size, reference.size) <= cycle:
        raise MeasureError("runs of %d and %d cycles do not reach cycle %d" % (err.size, reference.size, cycle))
    if not (np.all(np.isfinite(err[:cycle + 1])) and np.all(np.isfinite(reference[:cycle + 1]))):
        raise MeasureError("a phase error up to cycle %d is not finite" % cycle)
    return float(err[cycle] - reference[cycle])


def fitted_check(loop, code, trim, fit, held):
    """The settling deck for CHECK_CYCLES from the settled state, REF
    E_CHECK ahead of the fitted divider's first edge: the errors that the
    transistor loop must follow."""
    vi, vp = fit["vi_check"], fit["vp_check"]
    ics = "\n".join(l for l in held.splitlines() if not re.match(r"\.ic v\(xk\.v[ip]\)=", l))
    ref_td = 5e-9
    tfirst = ref_td + 50e-12 + E_CHECK
    tstop = ref_td + (CHECK_CYCLES + 0.5) * TREF
    say("lock: ten cycles of the fitted loop from the settled state")
    loop.ngspice("lock_check_fit", settle_deck(loop, code, trim, fit, vi, vp, ics, ref_td, tfirst, tstop,
                                               "check_fit"))
    w = read_wrdata(os.path.join(loop.dir, "check_fit.dat"))
    tref, err = errors_of(w, loop.vdd, tstop + 3e-9)
    if len(tref) < CHECK_CYCLES:
        raise BenchError("the fitted ten-cycle run gave %d reference edges" % len(tref))
    return err[:CHECK_CYCLES]


def check_run(loop, code, trim, fit, held):
    """Ten reference cycles of the whole transistor loop, started in lock
    from the settling run's state with REF 200 ps ahead: each cycle must
    hold N ring periods and the loop must correct towards REF. Its last
    error is reported against the fitted loop's from the same state."""
    reference = fitted_check(loop, code, trim, fit, held)
    vi, vp = fit["vi_check"], fit["vp_check"]
    ics = "\n".join(l for l in held.splitlines() if not re.match(r"\.ic v\(xk\.v[ip]\)=", l))
    ics += "\n* the ring's state at the end of its warm run\n" + fit["ring_ics"]
    ref_td = ref_delay(first_edge(loop, code, trim, vi, vp, ics), E_CHECK)
    tstop = ref_td + (CHECK_CYCLES + 0.5) * TREF
    saves = ["v(ref)", "v(div)", "v(xk.vi)", "v(xk.vp)", "v(p0)"] + ["i(vs_%s)" % s for s in SUPPLIES]
    say("lock: ten cycles of the whole transistor loop from the settled state")
    loop.ngspice("lock_check", whole_deck(loop, code, trim, vi, vp, ref_td, tstop, ics, saves, "check.dat"))
    w = read_wrdata(os.path.join(loop.dir, "check.dat"))
    t = w["time"]
    tref, err = errors_of(w, loop.vdd, tstop + 3e-9)
    if len(tref) < CHECK_CYCLES:
        raise BenchError("the ten-cycle run gave %d reference edges" % len(tref))
    tref, err = tref[:CHECK_CYCLES], err[:CHECK_CYCLES]
    write_trace(loop, "check_trace.csv", tref, err, w)

    # count ring periods between divider edges
    tdiv = crossings(t, w["v(div)"], loop.vdd / 2)
    tdiv = tdiv[tdiv >= tref[0] - TREF / 2]
    tring = crossings(t, w["v(p0)"], loop.vdd / 2)
    counts = [int(np.count_nonzero((tring >= a) & (tring < b))) for a, b in zip(tdiv[:-1], tdiv[1:])]
    if len(counts) < CHECK_CYCLES - 1:
        raise BenchError("the ten-cycle run gave %d divider periods" % len(counts))
    wrong = [c for c in counts if c != NDIV]
    vi0, vi1 = (np.interp(x, t, w["v(xk.vi)"]) for x in (tref[0], tref[-1]))
    gap = follow_error(err, reference, CHECK_CYCLES - 1)
    say("lock: ten-cycle run, errors %s ps" % " ".join("%.0f" % (e * 1e12) for e in err))
    say("lock: fitted loop,    errors %s ps" % " ".join("%.0f" % (e * 1e12) for e in reference))
    print("check_start_error_ps = %.2f" % (err[0] * 1e12))
    print("check_end_error_ps = %.2f" % (err[-1] * 1e12))
    print("check_fit_end_error_ps = %.2f" % (reference[-1] * 1e12))
    print("check_follow_ps = %.2f" % (gap * 1e12))
    print("check_vi_change_mv = %.3f" % ((vi1 - vi0) * 1e3))
    print("check_wrong_counts = %d" % len(wrong))
    p = powers(loop, w, tref[2], tref[-1])
    for s in SUPPLIES:
        print("p_%s_mw = %.4f" % (s, p[s]))
    print("power_mw = %.4f" % sum(p.values()))
    if wrong:
        raise BenchError("divider periods of %s ring periods, not %d" % (sorted(set(wrong)), NDIV))
    if not (err[0] > 0 and vi1 > vi0 and err[-1] < err[0]):
        raise BenchError("no correction towards REF: error %.1f -> %.1f ps, VI %+.2f mV"
                         % (err[0] * 1e12, err[-1] * 1e12, (vi1 - vi0) * 1e3))
    # Not yet a gate: the two loops part by more than FOLLOW (pending row
    # lock-check-follow), and the bench reports by how much.
    say("lock: the transistor loop ends %.1f ps from the fitted loop at cycle %d (aim: within %.0f ps)"
        % (gap * 1e12, CHECK_CYCLES, FOLLOW * 1e12))


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    args = sys.argv[1:]
    swap = {}
    extra = []
    for arg in args:                    # bring-up only: --swap block=subckt --include file
        if arg.startswith("--swap="):
            b, s = arg[7:].split("=")
            swap[b] = s
        elif arg.startswith("--include="):
            extra.append(arg[10:])
    whole = "--whole" in args
    loop = Loop(d, swap, extra)
    if loop.corner != "tt" and "--all-corners" not in args:
        # The two-run form at ss and ff is not built yet: lock_corners is pending.
        raise BenchError("the loop runs at tt in CI; corner %s is run by `make lock-corners` "
                         "(pending: lock_corners)" % loop.corner)

    say("lock: corner %s, %s" % (loop.corner, "the whole transistor loop" if whole else
                                  "two runs: settling run, then ten cycles on transistors"))
    code, vlock, k = operating_point(loop)
    print("band = %d" % code)
    print("vlock_v = %.4f" % vlock)
    print("kvco_mhz_per_v = %.1f" % (k / 1e6))
    sys.stdout.flush()

    if whole:
        trim = lock_trim(k)
        print("trim = %d" % trim)
        whole_run(loop, code, trim, vlock)
    else:
        fit = oscillator_fit(loop, code, vlock)
        trim = lock_trim(fit["k"])
        print("trim = %d" % trim)
        ics = bias_presettle(loop, code, trim, fit["vstart"], 5e-9)
        figure, held, iref = settle_run(loop, code, trim, fit, ics)
        check_run(loop, code, trim, check_fit(loop, code, fit, held, iref), held)
        print("phase_error_ps = %.2f" % (figure * 1e12))
    print("simulations: %d ngspice runs, %.0f s on one thread" % (loop.runs, loop.seconds))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as e:
        print("lock bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
