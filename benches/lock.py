#!/usr/bin/env python3
"""Lock bench"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopbench import (FOUT, FREF, NDIV, ROOT, STEP, BenchError, Loop, lock_trim,  # noqa: E402
                       operating_point, say)
from measure import (MeasureError, crossings, held_from, pair_errors, read_wrdata,  # noqa: E402
                     slope)

TREF = 1.0 / FREF
LIMIT = 100e-12        # settled: every error within this
HOLD = 64              # for this many reference cycles in a row
E_START = 1e-9         # starting error, REF ahead of DIV
E_CHECK = 200e-12      # error imposed on the ten-cycle transistor run
T_WARM = 300e-9        # the ring's warm run, and the window its frequency is read over
W_WARM = 100e-9
CHECK_CYCLES = 10
T_RSTB = 2e-9          # the divider's reset is released here
T_PRE = 30e-9          # the run that finds the divider's first edge
T_BIAS = 1.2e-6        # bias and pumps settle alone for 60 reference periods
T_WHOLE = 1.9e-6       # the whole transistor loop, from a 1 ns start
T_SETTLE = 3e-6        # the settling run
STEP_SETTLE = 400e-12  # 50 steps a reference period, behavioural ring
DV = 0.04              # VI and VP steps of the ring's gains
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


def bias_presettle(loop, code, trim, vlock, ref_td):
    """The bias and both pumps alone, enabled with the detector's idle state
    on their switches and VI, VP held at VI0, for a whole number of reference
    periods. Returns .ic lines of their inner nodes, named as in the loop."""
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
""" % (loop.includes(top=False), "" if loop.swap else "klu", loop.instances(("xbias", "xcpi", "xcpp")),
       loop.sources(code, trim, 0.0, T_RSTB, ref_td), vdd, vdd, vlock, vlock, T_BIAS)
    say("lock: bias and pumps settle alone, %.0f reference periods" % (T_BIAS / TREF))
    loop.ngspice("lock_bias", deck)
    return ic_lines(os.path.join(loop.dir, "bias.ic"),
                    lambda n: n.startswith("xk.") and n not in ("xk.vi", "xk.vp"))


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


def judge(name, tref, err, w):
    """The settled figure: greatest |error| over the first HOLD cycles in a
    row within LIMIT, VI's slope over them. A run that never holds prints its
    best figure and fails."""
    say("%s: start error %.1f ps, measured with the pumps on" % (name, err[0] * 1e12))
    print("initial_error_ps = %.2f" % (err[0] * 1e12))
    i0 = held_from(err, LIMIT, HOLD)
    if i0 is None:
        tail = err[-HOLD:]
        print("best_error_ps = %.2f" % (max(abs(tail)) * 1e12))
        raise BenchError("%s: the error never held within %.0f ps for %d cycles (last %d cycles: %.1f ps at worst)"
                         % (name, LIMIT * 1e12, HOLD, len(tail), max(abs(tail)) * 1e12))
    held = err[i0:i0 + HOLD]
    t = w["time"]
    vi = np.interp(tref[i0:i0 + HOLD], t, w["v(xk.vi)"])
    print("settled_from_cycle = %d" % i0)
    print("settled_from_us = %.3f" % (tref[i0] * 1e6))
    print("vi_slope_mv_per_us = %.3f" % (slope(tref[i0:i0 + HOLD], vi) * 1e3 / 1e6))
    print("mean_error_ps = %.2f" % (np.mean(held) * 1e12))
    return max(abs(held))


def write_trace(loop, name, tref, err, w):
    with open(os.path.join(loop.dir, name), "w") as f:
        f.write("# kokloop lock bench, corner %s: per reference cycle\n" % loop.corner)
        f.write("t_s,phase_error_s,vi_v,vp_v\n")
        for x, e in zip(tref, err):
            f.write("%.6e,%.6e,%.5f,%.5f\n" % (x, e, np.interp(x, w["time"], w["v(xk.vi)"]),
                                               np.interp(x, w["time"], w["v(xk.vp)"])))


def powers(loop, w, a, b):
    t = w["time"]
    sel = (t >= a) & (t <= b)
    return {s: -np.trapezoid(w["i(vs_%s)" % s][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * loop.vdd * 1e3
            for s in SUPPLIES}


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


def ring_warm(loop, code, vlock):
    """The ring with its loads at VI = VP = VI0 for T_WARM from its kick:
    its frequency over the last W_WARM, and the state it ends in, as .ic
    lines named as in the loop. The ring's own slow nodes (the switched
    capacitors' plates) settle over the first 150 ns or so; the loop meets
    the ring long after that."""
    deck = loop.ring_deck(code, vlock, vlock, T_WARM)
    control = """.control
run
set wr_singlescale
set wr_vecnames
wrdata warm.dat v(p0)
wrnodev warm.ic
.endc
"""
    deck, n = re.subn(r"(?s)^\.control\n.*?^\.endc\n", control, deck, flags=re.M)
    if n != 1:
        raise BenchError("the ring deck holds no single control block")
    say("lock: the ring alone for %.0f ns at band %d, VI %.4f V" % (T_WARM * 1e9, code, vlock))
    loop.ngspice("lock_ring_warm", deck)
    w = read_wrdata(os.path.join(loop.dir, "warm.dat"))
    tr = crossings(w["time"], w["v(p0)"], loop.vdd / 2)
    tr = tr[tr >= T_WARM - W_WARM]
    if len(tr) < 20:
        raise BenchError("the ring gave %d periods over the last %g ns of its warm run" % (len(tr) - 1, W_WARM * 1e9))
    f = (len(tr) - 1) / (tr[-1] - tr[0])
    nodes = {"s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"}
    ics = ic_lines(os.path.join(loop.dir, "warm.ic"), lambda n: n.startswith("xring.") or n in nodes)
    ics = re.sub(r"v\(", "v(xk.", ics)
    return f, ics


def oscillator_fit(loop, code, vlock, k):
    """f(VI, VP) of the band about VI0, and the ring's port loads. The gains
    and the curvature come from the ring's runs of 30 ns, f0 from its warm
    run, whose end state also starts the transistor runs."""
    f_early = loop.ring_freq(code, vlock)
    f0, ring_ics = ring_warm(loop, code, vlock)
    kp = (loop.ring_freq(code, vlock, vlock + DV) - loop.ring_freq(code, vlock, vlock - DV)) / (2 * DV)
    mean = (loop.ring_freq(code, vlock + DV) + loop.ring_freq(code, vlock - DV)) / 2
    cvi, cvp = loop.port_caps(code, vlock)
    if not 0 < kp < k:
        raise BenchError("VP-only gain %.1f MHz/V lies outside 0...K (%.1f MHz/V)" % (kp / 1e6, k / 1e6))
    say("lock: ring at VI0 %.3f MHz after its kick, %.3f MHz at %.0f ns (%+.3f %%)"
        % (f_early / 1e6, f0 / 1e6, T_WARM * 1e9, 100 * (f0 / f_early - 1)))
    print("ring_warm_pct = %.4f" % (100 * (f0 / f_early - 1)))
    fit = {"f0": f0, "v0": vlock, "ki": k - kp, "kp": kp, "kc": (mean - f_early) / DV ** 2, "cvi": cvi, "cvp": cvp,
           "ring_ics": ring_ics}
    say("lock: oscillator fit f0 %.3f MHz, Ki %.1f, Kp %.1f MHz/V, ports %.0f / %.0f fF"
        % (f0 / 1e6, fit["ki"] / 1e6, kp / 1e6, cvi * 1e15, cvp * 1e15))
    return fit


def settle_run(loop, code, trim, fit, ics):
    """Bias, detector, both pumps and the filter on transistors around the
    fitted oscillator and divider, from a 1 ns start."""
    ref_td = 5e-9
    tfirst = ref_td + 50e-12 + E_START
    blocks = loop.instances(HELD_BLOCKS)
    deck = """* kokloop lock bench: settling run, band %d, trim %d, corner %s
%s
.include %s
.option method=trap trtol=1 %s
.subckt kokloop_settle REF PD PRE0 PRE1 PRE2 PRESET EN TI0 TI1 TI2 TI3 TI4 TI5 TI6
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 DIV PERR VDD_PFD VDD_CP VDD_LF VDD_BIAS VSS
%s
xosc VI VP DIV VSS vcodiv_bh f0=%.9e v0=%.6f ki=%.6e kp=%.6e kc=%.6e cvi=%.6e cvp=%.6e
+ fnom=%.9e n=%d tfirst=%.6e vdd=%g
.ends kokloop_settle
%s
xk ref pd pre0 pre1 pre2 preset en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ div perr vdd_pfd vdd_cp vdd_lf vdd_bias 0 kokloop_settle
.ic v(xk.vi)=%.6f v(xk.vp)=%.6f v(xk.xosc.th)=0
%s
%s
.save v(ref) v(div) v(xk.vi) v(xk.vp)
.tran %g %g 0 %g
.control
run
wrnodev settle.ic
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(div) v(xk.vi) v(xk.vp)
.endc
.end
""" % (code, trim, loop.corner, loop.includes(top=False),
       os.path.join(ROOT, "benches", "behavioural", "vcodiv.sp"), "" if loop.swap else "klu", blocks,
       fit["f0"], fit["v0"], fit["ki"], fit["kp"], fit["kc"], fit["cvi"], fit["cvp"], FOUT, NDIV, tfirst,
       loop.vdd, loop.sources(code, trim, 0.0, T_RSTB, ref_td), fit["v0"], fit["v0"],
       detector_idle(loop), ics, STEP_SETTLE, T_SETTLE, STEP_SETTLE)
    # trtol 1: the long steps between edges otherwise let the detector's
    # edges slip by tens of ps from cycle to cycle.
    say("lock: settling run, fitted oscillator and divider, %.1f us" % (T_SETTLE * 1e6))
    # The run ends a whole number of periods after REF's first edge, one
    # period of REF ahead of the next: the state it leaves starts the
    # ten-cycle run at that phase of REF.
    loop.ngspice("lock_settle", deck)
    w = read_wrdata(os.path.join(loop.dir, "settle.dat"))
    tref, err = errors_of(w, loop.vdd, T_SETTLE)
    write_trace(loop, "lock_trace.csv", tref, err, w)
    figure = judge("lock: settling run", tref, err, w)
    held = ic_lines(os.path.join(loop.dir, "settle.ic"),
                    lambda n: n in ("xk.vi", "xk.vp", "xk.iref_i", "xk.iref_p", "xk.vpre")
                    or n.startswith(("xk.xbias.", "xk.xcpi.", "xk.xcpp.", "xk.xlf.")))
    return figure, held


def check_run(loop, code, trim, fit, held):
    """Ten reference cycles of the whole transistor loop, started in lock
    from the settling run's state with REF 200 ps ahead: each cycle must
    hold N ring periods and the loop must correct towards REF."""
    vi = float(re.search(r"v\(xk\.vi\)=(\S+)", held).group(1))
    vp = float(re.search(r"v\(xk\.vp\)=(\S+)", held).group(1))
    ics = "\n".join(l for l in held.splitlines() if not re.match(r"\.ic v\(xk\.v[ip]\)=", l))
    if fit.get("ring_ics"):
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
    say("lock: ten-cycle run, errors %s ps" % " ".join("%.0f" % (e * 1e12) for e in err))
    print("check_start_error_ps = %.2f" % (err[0] * 1e12))
    print("check_end_error_ps = %.2f" % (err[-1] * 1e12))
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
    trim = lock_trim(k)
    print("band = %d" % code)
    print("vlock_v = %.4f" % vlock)
    print("kvco_mhz_per_v = %.1f" % (k / 1e6))
    print("trim = %d" % trim)
    sys.stdout.flush()

    if whole:
        whole_run(loop, code, trim, vlock)
    else:
        fit = oscillator_fit(loop, code, vlock, k)
        ics = bias_presettle(loop, code, trim, vlock, 5e-9)
        figure, held = settle_run(loop, code, trim, fit, ics)
        check_run(loop, code, trim, fit, held)
        print("phase_error_ps = %.2f" % (figure * 1e12))
    print("simulations: %d ngspice runs, %.0f s on one thread" % (loop.runs, loop.seconds))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as e:
        print("lock bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
