#!/usr/bin/env python3
"""Pump bench: static phase error and reference spur"""
import math
import os
import re
import string
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from loopbench import FREF, TRIM0, BenchError, Loop, bias_run, lock_trim, operating_point, say  # noqa: E402
from measure import MeasureError, fundamental, integral, read_raw, spur_dbc  # noqa: E402

TREF = 1.0 / FREF
T0 = 8e-9                  # first REF rising edge of a pump transient
EDGE = 100e-12
TMAX = 400e-12             # 50 steps a reference cycle; the edges are breakpoints
# trtol 1 as well moves the roots by 0.3 ps and doubles the time
OPTIONS = "method=trap reltol=1e-4"
BIAS_DRIFT = 2e-3
CLOCK_NODES = {"n0m", "n1m", "n2m", "rb", "rr", "q1", "q2", "ph1", "ph1b", "ph2", "ph2b"}
VI_POINTS = (0.45, 0.85, 1.25)
VI_HOLD_TOL = 5e-3
DV_RING = 0.04
DI_BAND = 0.02             # the band reference moved by +-2 % for the ring's gain to it

# Each VI point is one transient: a lead cycle, then DIV behind REF, then
# ahead. The first cycle at each offset is not measured. The pumps' slopes
# differ on the two sides of zero offset, so the line's root can miss the
# zero-charge offset by up to about 10 ps. The spur run measures the miss at
# the lock point.
OFFSETS = (100e-12, -100e-12)
N_LEAD = 1
N_SKIP = 1
N_MEAS = 2
N_SPUR = 3                 # cycles at the lock point's root, the spur taken over the last

# Refuse a figure that cannot be trusted to a tenth of the 150 ps limit.
RESOLUTION = 15e-12
MAX_ROOT = 1e-9

# The bias-only deck draws other resistor values than the pump deck under
# mismatch, so there the bias settles once more in the pump deck, with the
# pfd idle, before the points. A move of 0.2 mV on the pumps' reference
# lines over four cycles is worth about 2 ps of root.
N_SETTLE = 28
SETTLE_TMAX = 2e-9
IREF_DRIFT = 0.2e-3

# Under mismatch the ring only loads VI and VP, at the band that holds
# 800 MHz at tt.
MISMATCH_BAND = 38


def edge_time(k):
    """Start of the k-th REF rising ramp in a pump transient."""
    return T0 + k * TREF


def cycle_window(k):
    """Reference cycle k, from a quarter period before its rising edges to a
    quarter period after its falling ones, where nothing switches."""
    c = edge_time(k) + EDGE / 2
    return c - TREF / 4, c + 3 * TREF / 4


def template(name):
    return string.Template(open(os.path.join(HERE, "pumpbench", name)).read())


def run_raw(loop, name, deck, tstop):
    raw = os.path.join(loop.dir, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    text = loop.ngspice(name, deck.replace("@RAW@", raw))
    if not re.search(r"(?m)^tran_done = 1", text):
        raise BenchError("%s did not finish (see %s.log)" % (name, name))
    w = read_raw(raw)
    if w["time"][-1] < tstop * 0.999:
        raise BenchError("%s stopped at %.4g s of %.4g s" % (name, w["time"][-1], tstop))
    return w


def mismatch_on(loop):
    text = open(loop.header).read()
    m = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text)
    if not m:
        raise BenchError("the header does not say whether mismatch is on (MC_MM_SWITCH)")
    return float(m.group(1)) != 0


def bias_ic(w, tk):
    """Bias node voltages at time tk of a run, as .ic lines."""
    t = w["time"]
    ic = []
    for name, y in w.items():
        m = re.fullmatch(r"v\((xbias\.[^.()]+)\)", name)
        if m:
            ic.append(".ic v(%s)=%.6f" % (m.group(1), float(np.interp(tk, t, y))))
    if len(ic) < 20:
        raise BenchError("only %d bias nodes were saved" % len(ic))
    return "\n".join(ic)


def bias_settle(loop):
    """The bias alone from power-up, its state at the phase of REF where a
    pump transient starts."""
    # REF rises at T/2 + kT, so the run ends T0 before a rising edge
    includes = ".include %s\n.include %s" % (loop.header, loop.netlist)
    value, tstop, w = bias_run(loop.dir, loop.vdd, "pump_bias", includes, loop.master("bias"), loop.ngspice,
                               phase=TREF / 2 - T0)
    t = w["time"]
    say("pump: IREF_B %.4f uA, bias settled at %.2f us" % (value * 1e6, tstop * 1e6))

    # Check every analog bias node's mean over a reference cycle against the
    # mean four cycles earlier. The clock generator's nodes are left out:
    # its stack nodes float between edges and drift with leakage after a
    # power-up, and its edges move with them (up to 1.7 mV of mean at ff).
    moves = []
    for name, y in w.items():
        m = re.fullmatch(r"v\(xbias\.([^.()]+)\)", name)
        if m and m.group(1) not in CLOCK_NODES:
            last = integral(t, y, tstop - TREF, tstop) / TREF
            before = integral(t, y, tstop - 5 * TREF, tstop - 4 * TREF) / TREF
            moves.append((abs(last - before), name))
    if len(moves) < 20:
        raise BenchError("only %d analog bias nodes were saved" % len(moves))
    drift, node = max(moves)
    if drift > BIAS_DRIFT:
        raise BenchError("the bias has not settled at %.2f us: %s still moves %.2f mV "
                         "in four cycles" % (tstop * 1e6, node, drift * 1e3))
    return bias_ic(w, tstop), drift


def point_deck(loop, v, offsets, code, trim, ic, title, idle=False, save=""):
    """Deck of one transient at VI = v, DIV offset by offsets[k] in cycle k,
    or with the pfd's inputs held low when idle."""
    vdd = loop.vdd
    pts = ["0 0"]
    for k, dt in enumerate([] if idle else offsets):
        t = edge_time(k) + dt
        pts.append("%.6e 0" % t)
        pts.append("%.6e %g" % (t + EDGE, vdd))
        pts.append("%.6e %g" % (t + TREF / 2, vdd))
        pts.append("%.6e 0" % (t + TREF / 2 + EDGE))
    tstop = cycle_window(len(offsets) - 1)[1] + 1e-9
    level = lambda b: "%g" % (vdd if b else 0.0)
    trims = "\n".join("VTI%d ti%d 0 %s\nVTP%d tp%d 0 %s" % (i, i, level((trim >> i) & 1),
                                                        i, i, level((trim >> i) & 1)) for i in range(7))
    bands = "\n".join("VB%d b%d 0 %s" % (i, i, level((code >> i) & 1)) for i in range(6))
    deck = template("pump_tran.sp").substitute(
        title=title, options=OPTIONS,
        includes=".include %s\n.include %s" % (loop.header, loop.netlist),
        vdd="%g" % vdd, trim_sources=trims, band_sources=bands,
        t0="%.6e" % T0, thigh="%.6e" % (TREF / 2 - EDGE), tref="%.6e" % TREF,
        div_pwl=" ".join(pts), pfd_ref="0" if idle else "ref",
        hold_pwl="0 %.5f" % v, v_first="%.5f" % v, bias_ic=ic, tstep="10p", tstop="%.6e" % tstop,
        tmax="%.6e" % (SETTLE_TMAX if idle else TMAX), rawfile="@RAW@", save_extra=save)
    return deck, tstop


def run_point(loop, name, v, offsets, code, trim, ic, idle=False, save=""):
    title = "VI %.4f V, band %d, trim %d%s" % (v, code, trim, ", pfd idle" if idle else "")
    deck, tstop = point_deck(loop, v, offsets, code, trim, ic, title, idle, save)
    w = run_raw(loop, name, deck, tstop)
    t = w["time"]

    # check that VI sat at its hold level
    a = cycle_window(N_LEAD)[0]
    b = cycle_window(len(offsets) - 1)[1]
    vi_mean = integral(t, w["v(vi)"], a, b) / (b - a)
    if abs(vi_mean - v) > VI_HOLD_TOL:
        raise BenchError("%s: VI sat at %.4f V, not at its hold level %.4f V" % (name, vi_mean, v))
    return w


def pump_settle(loop, v, code, trim, ic):
    """Bias state after N_SETTLE cycles in the pump deck at VI = v."""
    save = " ".join(re.findall(r"v\([^)]*\)", ic))
    w = run_point(loop, "pump_settle", v, [0.0] * N_SETTLE, code, trim, ic, idle=True, save=save)
    t = w["time"]
    tk = edge_time(N_SETTLE) - T0

    # check that the pumps' reference lines hold still
    drift = max(abs(float(np.interp(tk, t, w[n])) - float(np.interp(tk - 4 * TREF, t, w[n])))
                for n in ("v(iref_i)", "v(iref_p)"))
    if drift > IREF_DRIFT:
        raise BenchError("the pumps' reference lines still move %.3f mV in four cycles after %d cycles "
                         "in the pump deck" % (drift * 1e3, N_SETTLE))
    return bias_ic(w, tk), drift


def cycle_charge(loop, w, k):
    """Integral pump's net charge in cycle k, and whether PERR was high."""
    t = w["time"]
    a, b = cycle_window(k)
    q = integral(t, w["i(vami)"], a, b)
    if not math.isfinite(q):
        raise BenchError("net charge of cycle %d is not finite" % k)
    # PERR is registered at the end of the reset pulse, so read it late in the cycle
    perr = int(np.interp(b - 1e-9, t, w["v(perr)"]) > loop.vdd / 2)
    return q, perr


def static_point(loop, v, code, trim, ic, tag):
    """Zero-charge offset at VI = v from the line through the mean charges at
    the two offsets, its slope and PERR in the measured cycles."""
    offsets = [OFFSETS[0]] * N_LEAD
    groups = []
    for dt in OFFSETS:
        first = len(offsets) + N_SKIP
        offsets += [dt] * (N_SKIP + N_MEAS)
        groups.append((dt, range(first, len(offsets))))
    w = run_point(loop, "pump_%s" % tag, v, offsets, code, trim, ic)

    # take the mean charge at each offset
    means, halves, perr = [], [], 0
    for dt, cycles in groups:
        qs = []
        for k in cycles:
            q, p = cycle_charge(loop, w, k)
            qs.append(q)
            perr |= p
        say("pump: VI %.4f V, DIV %+.0f ps: net charge per cycle %s fC"
            % (v, dt * 1e12, " ".join("%.4f" % (q * 1e15) for q in qs)))
        half = len(qs) // 2
        means.append(float(np.mean(qs)))
        halves.append(abs(float(np.mean(qs[:half])) - float(np.mean(qs[half:]))))

    # find the root of the line through the two means
    (d1, d2), (q1, q2) = OFFSETS, means
    slope = (q2 - q1) / (d2 - d1)
    if not (slope > 0 and math.isfinite(slope)):
        raise BenchError("VI %.3f V: the net charge does not rise with REF's lead (slope %.3g A)"
                         % (v, slope))
    for dt, h in zip(OFFSETS, halves):
        if h / slope > RESOLUTION:
            raise BenchError("VI %.3f V, DIV %+.0f ps: the first and second half of the measured "
                             "cycles differ by %.1f ps of charge" % (v, dt * 1e12, h / slope * 1e12))
    root = d1 - q1 / slope
    if abs(root) > MAX_ROOT:
        raise BenchError("VI %.3f V: zero-charge offset %.0f ps lies beyond 1 ns" % (v, root * 1e12))
    say("pump: VI %.4f V: zero charge at DIV %+.2f ps, pump current %.2f uA"
        % (v, root * 1e12, slope * 1e6))
    return root, slope, perr


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    t_start = time.time()
    loop = Loop(d)
    mismatch = mismatch_on(loop)
    figures = []

    # find the operating point, ring gains and trim
    if mismatch:
        code, trim = MISMATCH_BAND, TRIM0
        say("pump: mismatch on, so band %d and trim %d are fixed and no spur is taken" % (code, trim))
    else:
        say("pump: ring operating point")
        code, vlock, k = operating_point(loop)
        say("pump: ring gain of VP alone, band %d, VI %.4f V" % (code, vlock))
        kp = (loop.ring_freq(code, vlock, vlock + DV_RING)
              - loop.ring_freq(code, vlock, vlock - DV_RING)) / (2 * DV_RING)
        if not (0 < kp < k):
            raise BenchError("VP-only gain %.1f MHz/V is outside 0...K (%.1f MHz/V)" % (kp / 1e6, k / 1e6))
        ki = k - kp
        # the ring's gain to its band reference, for the reference's ripple
        say("pump: ring gain of IREF_B, band %d, VI %.4f V" % (code, vlock))
        ib = loop.iband()
        kb = (loop.ring_freq(code, vlock, iband_scale=1 + DI_BAND)
              - loop.ring_freq(code, vlock, iband_scale=1 - DI_BAND)) / (2 * DI_BAND * ib)
        if not kb > 0:
            raise BenchError("the ring's gain to IREF_B is not positive (%.4g Hz/A)" % kb)
        trim = lock_trim(k)
        figures += [("band", "%d" % code), ("vlock_v", "%.4f" % vlock),
                    ("kvco_mhz_per_v", "%.2f" % (k / 1e6)), ("kp_mhz_per_v", "%.2f" % (kp / 1e6)),
                    ("ki_mhz_per_v", "%.2f" % (ki / 1e6)), ("kp_over_k", "%.3f" % (kp / k)),
                    ("trim", "%d" % trim), ("iband_ua", "%.4f" % (ib * 1e6)),
                    ("kband_mhz_per_pct", "%.3f" % (kb * ib / 100 / 1e6))]
        say("pump: band %d, K %.1f MHz/V, Kp %.1f MHz/V, trim %d" % (code, k / 1e6, kp / 1e6, trim))

    # settle the bias alone
    say("pump: bias settling from power-up")
    ic, drift = bias_settle(loop)
    figures.append(("bias_drift_mv", "%.3f" % (drift * 1e3)))

    # settle it again in the pump deck under mismatch
    if mismatch:
        say("pump: bias settling in the pump deck, %d cycles" % N_SETTLE)
        ic, drift = pump_settle(loop, VI_POINTS[0], code, trim, ic)
        figures.append(("iref_drift_mv", "%.3f" % (drift * 1e3)))

    # measure the static phase error at each point
    points = [(v, "v%04d" % int(round(v * 1000))) for v in VI_POINTS]
    if not mismatch:
        points.append((round(vlock, 4), "lock"))
    runs = len(points) + (0 if mismatch else 1)
    worst, perr_any, lock = 0.0, 0, None
    for i, (v, tag) in enumerate(points):
        say("pump: VI %.4f V, run %d of %d" % (v, i + 1, runs))
        root, slope, perr = static_point(loop, v, code, trim, ic, tag)
        figures += [("spe_ps_%s" % tag, "%.2f" % (root * 1e12)),
                    ("ipump_ua_%s" % tag, "%.3f" % (slope * 1e6)), ("perr_%s" % tag, "%d" % perr)]
        worst = max(worst, abs(root))
        perr_any |= perr
        if tag == "lock":
            lock = (v, root, slope)

    # take the spur at the lock point's root
    if not mismatch:
        v, root, slope = lock
        say("pump: spur at VI %.4f V, DIV %+.2f ps, run %d of %d" % (v, root * 1e12, runs, runs))
        offsets = [root] * (N_LEAD + N_SPUR)
        w = run_point(loop, "pump_spur", v, offsets, code, trim, ic)
        t = w["time"]
        qs = []
        for cycle in range(N_LEAD, len(offsets)):
            q, p = cycle_charge(loop, w, cycle)
            qs.append(q)
            perr_any |= p
        residual = float(np.mean(qs)) / slope
        if abs(residual) > RESOLUTION:
            raise BenchError("the lock point's root leaves %.1f ps of charge a cycle" % (residual * 1e12))
        a, b = cycle_window(len(offsets) - 1)
        inside = (t >= a) & (t <= b)
        # the ring's frequency moves with both control ports and with the
        # band reference's ripple, summed with their phases
        ibr = w["i(vamb)"]
        df1 = fundamental(t, ki * w["v(vi)"] + kp * w["v(vp)"] + kb * ibr, a, FREF)
        ib_mean = float(np.mean(ibr[inside]))
        if not ib_mean > 0:
            raise BenchError("no band reference current into the ring in the spur run")
        figures += [("residual_ps_lock", "%.2f" % (residual * 1e12)),
                    ("vi_ripple_mv", "%.4f" % (np.ptp(w["v(vi)"][inside]) * 1e3)),
                    ("vp_ripple_mv", "%.4f" % (np.ptp(w["v(vp)"][inside]) * 1e3)),
                    ("vi_fund_mv", "%.5f" % (fundamental(t, w["v(vi)"], a, FREF) * 1e3)),
                    ("vp_fund_mv", "%.5f" % (fundamental(t, w["v(vp)"], a, FREF) * 1e3)),
                    ("iband_ripple_pct", "%.4f" % (100 * np.ptp(ibr[inside]) / ib_mean)),
                    ("iband_fund_pct", "%.5f" % (100 * fundamental(t, ibr, a, FREF) / ib_mean)),
                    ("df1_band_khz", "%.3f" % (kb * fundamental(t, ibr, a, FREF) / 1e3)),
                    ("df1_khz", "%.3f" % (df1 / 1e3))]
        for s in ("bias", "pfd", "cp", "lf"):
            p_mw = -integral(t, w["i(vs_%s)" % s], a, b) / (b - a) * loop.vdd * 1e3
            figures.append(("p_%s_mw" % s, "%.4f" % p_mw))
        figures.append(("spur_dbc", "%.2f" % spur_dbc(df1, FREF)))

    # print the figures once every check has passed
    figures += [("perr_at_lock", "%d" % perr_any), ("static_phase_error_ps", "%.2f" % (worst * 1e12))]
    for name, value in figures:
        print("%s = %s" % (name, value))
    say("pump: %d ngspice runs, %.0f s of ngspice, %.0f s in all, one thread"
        % (loop.runs, loop.seconds, time.time() - t_start))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as e:
        print("pump bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
