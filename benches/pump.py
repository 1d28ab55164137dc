#!/usr/bin/env python3
"""pump bench: static phase error and reference spur (transistors, schematic).

Blocks: bias, pfd, the integral and the proportional pump (cp, twice), the
loop filter lf, and the ring as the load of VI and VP, wired as in the top
level (spice/kokloop.sp). At the corner that signoff sets (SIGNOFF_CORNER,
_VDD, _TEMP; under --samples the header carries the mismatch seed), with the
kit header and the cells that signoff supplies:

 1. Operating point: the lock bench's own search (short runs of the ring with
    its eight phase buffers, lane loads and taps) finds the band holding
    800 MHz, the lock voltage VI0 there and the ring gain K (VI and VP moved
    together). Two more ring runs with VI held at VI0 and VP moved alone give
    Kp; Ki = K - Kp. Both pump trims follow the loop bench's rule:
    TRIM = 51 * 300 / K[MHz/V], clamped to 16...127.
 2. The bias block settles once, alone (2.2 us from power-up, its outputs
    into diodes of the pump's reference unit); its node voltages at the phase
    of REF where a pump transient starts become every pump transient's .ic.
 3. Static phase error, at VI = 0.45, 0.85, 1.25 V and VI0, each point its
    own transients (deck: pumpbench/pump_tran.sp): VI held through 1 kohm at
    the point so that the pumps cannot move it, REF and DIV at 50 MHz with
    100 ps edges through 50 ohm, DIV a fixed offset dt behind REF (dt > 0:
    REF leads) cycle by cycle. The integral pump's net charge per reference
    cycle Q(dt) is integrated from its ammeter over whole cycles (one cycle
    skipped after each change of dt, three measured, their spread checked).
    The first run measures dt = -40 and +40 ps, whose slope dQ/d(dt) is the
    pump current I; a secant step from the offset nearest zero charge (with
    the next nearest, or with I when those lie closer than 3 ps) gives the
    next offset, and the next run measures there, until |Q|/I at the
    offset just measured is under 2.5 ps (at most four runs a point; runs
    at offsets 1 ps apart differ by up to about 2 ps of charge: the numerical
    resolution of one run). The
    static phase error at a point is that last secant root; the figure is
    the largest |root|. Untrimmed: no offset calibration anywhere.
 4. Spur: the lock point's last run is at its own zero-charge offset (the
    pumps in lock-like operation, the filter as built, the ring on VI and
    VP). Over its last reference period the ring's frequency deviation is
    df(t) = Ki*(VI(t) - mean) + Kp*(VP(t) - mean); its fundamental at fref is
    df1 and the sideband at the output is spur_dbc = 20*log10(df1/(2*fref))
    (narrow-band FM, beta = df1/fref).

Prints (schematic, no layout yet):
  band, vlock_v, kvco_mhz_per_v (K), kp_mhz_per_v, ki_mhz_per_v, trim
  bias_drift_mv     largest move of a bias node over the settling run's last
                    four cycles
  spe_ps_TAG        zero-charge offset at each VI point (ps, + = REF leads);
                    TAG = v0450, v0850, v1250, lock
  ipump_ua_TAG      integral pump current there (the slope dQ/d(dt), -40...+40 ps)
  residual_ps_TAG   |Q| / I at the last offset measured
  perr_TAG          PERR in the cycles measured at the last offset
  static_phase_error_ps   largest |offset| over the VI points
  perr_at_lock      1 if PERR was high in any measured cycle at a point's
                    zero-charge offset, else 0 (the PERR window must exceed
                    the static phase error: second design review)
  vi_ripple_mv, vp_ripple_mv   peak-to-peak over the spur period
  df1_khz, spur_dbc
  p_bias_mw, p_pfd_mw, p_cp_mw, p_lf_mw   supply power at the lock point
Exits non-zero with a message when a simulation or a measurement fails; it
never prints a figure it did not measure in this run.
"""
import math
import os
import re
import string
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from loopbench import FREF, K0_HZ_PER_V, TRIM0, BenchError, Loop  # noqa: E402
from lock import operating_point  # noqa: E402  (the lock bench's own search)

TREF = 1.0 / FREF
T0 = 8e-9                  # first REF rising edge of a pump transient (start of its ramp)
EDGE = 100e-12             # REF and DIV edges
TMAX = 400e-12             # largest time step: 50 a reference cycle (edges get their own)
N_BIAS = 110               # bias settling run: 2.2 us (the block settles in about 1.5 us)
BIAS_DRIFT = 2e-3          # a bias node moving more than this in four cycles: not settled
N_LEAD = 2                 # cycles before the first offset of a run (the pumps start from their DC state)
N_POINT = 4                # cycles at one offset: 1 to settle, 3 measured
N_SKIP = 1
N_SPUR = 2                 # extra cycles at the lock point's offset; the spur period is the last
MAX_RUNS = 4               # runs per VI point
VI_HOLD_TOL = 5e-3
N_RESETTLE = 16            # under mismatch: cycles of a bias settling run in the pump deck
N_RESETTLE_RUNS = 3
VI_POINTS = (0.45, 0.85, 1.25)   # the integral port's usable range (block interfaces)
DT_START = (-40e-12, 40e-12)     # first two offsets at every point
TOL_PS = 2.5               # |Q| / I at the last offset under this: converged (run-to-run noise about 2 ps; limit 150 ps)
SPREAD_PS = 2.0            # measured cycles at one offset must agree within this
SECANT_MIN = 3e-12         # two offsets closer than this give too noisy a slope
MAX_DT = 1e-9              # an offset beyond this is a failed search, not a result


def lock_trim(k_hz_per_v):
    return int(min(127, max(16, round(TRIM0 * K0_HZ_PER_V / k_hz_per_v))))


# ------------------------------------------------------------------ ring runs
def ring_freq_vp(loop, code, vi, vp):
    """Ring frequency with VI and VP apart: the loop bench's ring deck
    (Loop.ring_freq: eight phase buffers, lane loads, taps) with VP on its own
    source. Used for the VP-only gain Kp."""
    vdd = loop.vdd
    bits = "\n".join("VB%d b%d 0 %g" % (i, i, vdd if (code >> i) & 1 else 0) for i in range(6))
    phases = ["s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n"]
    comp = ["s1n", "s2n", "s3n", "s4n", "s1p", "s2p", "s3p", "s4p"]
    bufs = "\n".join("xb%d %s %s p%d t%d vdd 0 phbuf\nxl%d p%d vdd 0 lane_load\nxd%d t%d vdd 0 divtap"
                     % (i, phases[i], comp[i], i, i, i, i, i, i) for i in range(8))
    deck = """* pump bench: ring gain of VP alone, code %d, VI = %.4f V, VP = %.4f V
.include %s
.include %s
.include %s
.option method=trap
VDD vdd 0 %g
VCI vi 0 %.5f
VCP vp 0 %.5f
%s
xring vi vp b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 ring
%s
.ic v(s1p)=0 v(s1n)=%g
.tran 20p 80n 0 20p
.control
run
meas tran t1 when v(p0)=%g rise=8
meas tran t2 when v(p0)=%g rise=16
let fmhz = 8/(t2-t1)/1e6
echo "fmhz = $&fmhz"
.endc
.end
""" % (code, vi, vp, loop.header, loop.netlist,
       os.path.join(os.path.dirname(HERE), "benches", "cells", "lane_load.sp"),
       vdd, vi, vp, bits, bufs, vdd, vdd / 2, vdd / 2)
    text = loop.ngspice("ringvp_c%d_vi%04d_vp%04d" % (code, int(round(vi * 1000)), int(round(vp * 1000))), deck)
    f = loop.figure(text, "fmhz") * 1e6
    if not (f > 0 and math.isfinite(f)):
        raise BenchError("ring VP run gave no frequency (code %d, VP %.3f V)" % (code, vp))
    return f


# ------------------------------------------------------------ the transients
def edge_time(k):
    """Start of the k-th REF rising ramp in a pump transient (its 50 % point
    lies EDGE/2 later)."""
    return T0 + k * TREF


def cycle_window(k):
    """Whole reference cycle k: from a quarter period before its rising edges
    to a quarter period after its falling ones, so that both ends lie where
    nothing switches (the pump pulses follow the rising edges within a few
    ns; the bias block's switched capacitor also moves at the falling edge)."""
    c = edge_time(k) + EDGE / 2
    return c - TREF / 4, c + 3 * TREF / 4


def read_raw(path):
    """ngspice binary raw file (real): dict of vectors, names in lower case."""
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise BenchError("%s is not a binary raw file" % path)
    head = data[:i].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise BenchError("unreadable raw header in %s" % path)
    arr = np.frombuffer(data[i + 8:], dtype=np.float64)
    if arr.size < nvar * npts:
        raise BenchError("short raw file %s" % path)
    arr = arr[: nvar * npts].reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def integral(t, y, a, b):
    """Trapezoid integral of y over [a, b], y interpolated at the ends."""
    i0, i1 = np.searchsorted(t, a), np.searchsorted(t, b)
    tt = np.concatenate(([a], t[i0:i1], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt))


def template(name):
    return string.Template(open(os.path.join(HERE, "pumpbench", name)).read())


def run_raw(loop, name, deck, tstop):
    raw = os.path.join(loop.dir, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    text = loop.ngspice(name, deck.replace("@RAW@", raw))
    if not re.search(r"(?m)^tran_done = 1", text) or not os.path.exists(raw):
        raise BenchError("%s did not finish (see %s.log)" % (name, name))
    w = read_raw(raw)
    if w["time"][-1] < tstop * 0.999:
        raise BenchError("%s stopped at %.4g s of %.4g s" % (name, w["time"][-1], tstop))
    return w


def bias_settle(loop):
    """The bias block alone, N_BIAS cycles from power-up; its node voltages at
    the phase of REF where a pump transient starts, as .ic lines."""
    vdd = loop.vdd
    # REF here rises at T/2 + kT and falls at kT; the run ends 2 ns after a
    # fall, 8 ns before a rise: a pump transient's t = 0 (its REF rises at T0 = 8 ns)
    tstop = N_BIAS * TREF + (TREF / 2 - T0)
    deck = template("pump_bias.sp").substitute(
        includes=".include %s\n.include %s" % (loop.header, loop.netlist),
        ncycles=N_BIAS, vdd="%g" % vdd, t0="%.6e" % (TREF / 2), thigh="%.6e" % (TREF / 2 - EDGE),
        tref="%.6e" % TREF, tstep="20p", tstop="%.6e" % tstop, tmax="%.6e" % TMAX, rawfile="@RAW@")
    w = run_raw(loop, "pump_bias", deck, tstop)
    t = w["time"]
    ic = []
    drift = 0.0
    for n, y in w.items():
        m = re.fullmatch(r"v\((xbias\.[^.()]+)\)", n)
        if not m:
            continue
        v_end = float(np.interp(tstop, t, y))
        v_prev = float(np.interp(tstop - 4 * TREF, t, y))   # same phase, four cycles earlier
        drift = max(drift, abs(v_end - v_prev))
        ic.append("v(%s)=%.6f" % (m.group(1), v_end))
    if len(ic) < 20:
        raise BenchError("the bias settling run gave only %d nodes" % len(ic))
    if drift > BIAS_DRIFT:
        raise BenchError("the bias has not settled after %d cycles: a node still moves %.2f mV "
                         "in four cycles" % (N_BIAS, drift * 1e3))
    print("bias_drift_mv = %.3f" % (drift * 1e3))
    return "\n".join(".ic " + x for x in ic)


def bias_ic_from(w, tend):
    """.ic lines of the bias nodes at time tend of a run, and their largest
    move over the four cycles before (same phase of REF)."""
    t = w["time"]
    ic, drift = [], 0.0
    for n, y in w.items():
        m = re.fullmatch(r"v\((xbias\.[^.()]+)\)", n)
        if m:
            v_end = float(np.interp(tend, t, y))
            drift = max(drift, abs(v_end - float(np.interp(tend - 4 * TREF, t, y))))
            ic.append(".ic v(%s)=%.6f" % (m.group(1), v_end))
    return "\n".join(ic), drift


def bias_resettle(loop, code, trim, bias_ic, v):
    """Under mismatch the bias-only deck's devices take other draws than the
    same devices in the pump deck, so its state is only near the pump deck's.
    The pump deck itself then runs lock-like (dt = 0) at the first VI point
    until its bias nodes hold still, and its state at a cycle's start (the
    phase where a pump transient starts) becomes the .ic."""
    nodes = [x.split("(", 1)[1].split(")")[0] for x in re.findall(r"v\([^)]*\)", bias_ic)]
    save = " ".join("v(%s)" % n for n in nodes)
    for r in range(N_RESETTLE_RUNS):
        sch = Schedule(v)
        sch.add(N_RESETTLE, 0.0)
        deck, _ = point_deck(loop, sch, code, trim, bias_ic, "bias settling in the pump deck, VI %.3f V" % v,
                             save_extra=save)
        # end the run at the start of a cycle: a pump transient's t = 0
        tend = edge_time(N_RESETTLE) - T0
        deck = re.sub(r"(?m)^\.tran (\S+) \S+ 0 (\S+)", lambda m: ".tran %s %.6e 0 %s" % (m.group(1), tend, m.group(2)), deck)
        w = run_raw(loop, "pump_bias_resettle%d" % (r + 1), deck, tend)
        bias_ic, drift = bias_ic_from(w, tend)
        print("info: bias settling in the pump deck, run %d: largest node move over the last four cycles %.3f mV"
              % (r + 1, drift * 1e3))
        if drift <= BIAS_DRIFT:
            print("bias_resettle_drift_mv = %.3f" % (drift * 1e3))
            return bias_ic
    raise BenchError("the bias did not settle in the pump deck in %d runs" % N_RESETTLE_RUNS)


def mismatch_on(loop):
    """True when the kit header turns device mismatch on (a --samples run)."""
    text = open(loop.header).read()
    m = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text)
    if not m:
        raise BenchError("the header does not say whether mismatch is on (MC_MM_SWITCH)")
    return float(m.group(1)) != 0


class Schedule:
    """Cycle-by-cycle plan of one pump transient at one VI point: the DIV
    offset of every reference cycle and the cycles whose charge is measured."""

    def __init__(self, v):
        self.v = v
        self.dt = []
        self.groups = []        # (dt, [measured cycles])
        self.spur_cycle = None

    def add(self, n, dt):
        first = len(self.dt)
        self.dt += [dt] * n
        return list(range(first, first + n))


def point_deck(loop, sch, code, trim, bias_ic, title, save_extra=""):
    vdd = loop.vdd
    pts = ["0 0"]
    for k, dt in enumerate(sch.dt):
        t = edge_time(k) + dt
        pts.append("%.6e 0" % t)
        pts.append("%.6e %g" % (t + EDGE, vdd))
        pts.append("%.6e %g" % (t + TREF / 2, vdd))
        pts.append("%.6e 0" % (t + TREF / 2 + EDGE))
    tstop = cycle_window(len(sch.dt) - 1)[1] + 1e-9
    lo_hi = lambda b: "%g" % (vdd if b else 0.0)
    trims = "\n".join("VTI%d ti%d 0 %s\nVTP%d tp%d 0 %s" % (i, i, lo_hi((trim >> i) & 1),
                                                        i, i, lo_hi((trim >> i) & 1)) for i in range(7))
    bands = "\n".join("VB%d b%d 0 %s" % (i, i, lo_hi((code >> i) & 1)) for i in range(6))
    deck = template("pump_tran.sp").substitute(
        title=title, trim=trim,
        includes=".include %s\n.include %s" % (loop.header, loop.netlist),
        vdd="%g" % vdd, trim_sources=trims, band_sources=bands,
        t0="%.6e" % T0, thigh="%.6e" % (TREF / 2 - EDGE), tref="%.6e" % TREF,
        div_pwl=" ".join(pts), hold_pwl="0 %.5f" % sch.v, v_first="%.5f" % sch.v,
        bias_ic=bias_ic, tstep="10p", tstop="%.6e" % tstop, tmax="%.6e" % TMAX, rawfile="@RAW@",
        save_extra=save_extra)
    return deck, tstop


def run_point(loop, sch, code, trim, bias_ic, name):
    deck, tstop = point_deck(loop, sch, code, trim, bias_ic,
                             "VI %.4f V, band %d, trim %d" % (sch.v, code, trim))
    w = run_raw(loop, name, deck, tstop)
    t = w["time"]
    out = []
    for (dt, cycles) in sch.groups:
        qs, perr = [], 0
        for k in cycles:
            a, b = cycle_window(k)
            qs.append(integral(t, w["i(vami)"], a, b))
            # PERR is registered at the end of the cycle's reset pulse: read it late in the cycle
            if np.interp(b - 1e-9, t, w["v(perr)"]) > loop.vdd / 2:
                perr = 1
        qs = np.array(qs)
        if not np.all(np.isfinite(qs)):
            raise BenchError("%s: net charge not finite at offset %.1f ps" % (name, dt * 1e12))
        print("info: %s VI %.4f V offset %.2f ps: net charge per cycle %s fC, PERR %d"
              % (name, sch.v, dt * 1e12, " ".join("%.4f" % (q * 1e15) for q in qs), perr))
        out.append((dt, float(qs.mean()), float(qs.max() - qs.min()), perr))
    # VI held where it was asked
    a, _ = cycle_window(sch.groups[0][1][0])
    _, b = cycle_window(sch.groups[-1][1][-1])
    vi_mean = integral(t, w["v(vi)"], a, b) / (b - a)
    if abs(vi_mean - sch.v) > VI_HOLD_TOL:
        raise BenchError("%s: VI sat at %.4f V, not at its hold level %.4f V" % (name, vi_mean, sch.v))
    return out, w


def supply_power(w, cycles, vdd):
    t = w["time"]
    a, _ = cycle_window(cycles[0])
    _, b = cycle_window(cycles[-1])
    return {s: -integral(t, w["i(vs_%s)" % s], a, b) / (b - a) * vdd * 1e3
            for s in ("bias", "pfd", "cp", "lf")}


def spur(w, ki, kp, k_spur):
    """Ripple of VI and VP over one reference period and the fundamental of
    the ring's frequency deviation it makes."""
    t = w["time"]
    a, b = cycle_window(k_spur)
    n = 4000
    ts = a + (b - a) * np.arange(n) / n
    vi = np.interp(ts, t, w["v(vi)"])
    vp = np.interp(ts, t, w["v(vp)"])
    df = ki * (vi - vi.mean()) + kp * (vp - vp.mean())
    ph = np.exp(-2j * math.pi * FREF * (ts - a))
    return {"vi_pp": vi.max() - vi.min(), "vp_pp": vp.max() - vp.min(),
            "vi1": 2 * abs(np.mean((vi - vi.mean()) * ph)),
            "vp1": 2 * abs(np.mean((vp - vp.mean()) * ph)),
            "df1": 2 * abs(np.mean(df * ph)), "vp_mean": vp.mean(), "vi_mean": vi.mean()}


def search_point(loop, v, code, trim, bias_ic, tag, want_spur):
    """Secant search on the DIV offset for zero net integral charge at VI = v.
    Returns (offset, pump current, residual in s, PERR at the offset, spur
    run's waveforms and spur cycle or None)."""
    hist = []
    dts = list(DT_START)
    for it in range(MAX_RUNS):
        sch = Schedule(v)
        sch.add(N_LEAD, dts[0])
        for dt in dts:
            cyc = sch.add(N_POINT, dt)
            sch.groups.append((dt, cyc[N_SKIP:]))
        spur_run = want_spur and len(dts) == 1
        if spur_run:
            cyc = sch.add(N_SPUR, dts[0])
            sch.spur_cycle = cyc[-1]
            sch.power_cycles = cyc[-4:]
        res, w = run_point(loop, sch, code, trim, bias_ic, "pump_%s_run%d" % (tag, it + 1))
        hist += res
        if it == 0:
            # the first run's two offsets, 80 ps apart: the slope dQ/d(dt) is the
            # pump current (UP's for dt > 0, DN's for dt < 0, within the pumps'
            # mismatch); closer offsets later would give it with more noise
            (d1, q1, _, _), (d2, q2, _, _) = hist[0], hist[1]
            slope = (q2 - q1) / (d2 - d1)
            if not (slope > 0 and math.isfinite(slope)):
                raise BenchError("VI %.3f V: the net charge does not rise with REF's lead (slope %.3g A)"
                                 % (v, slope))
        for (d, q, sp, _) in res:
            if sp / slope > SPREAD_PS * 1e-12:
                raise BenchError("VI %.3f V: the measured cycles at offset %.2f ps disagree by %.2f ps"
                                 % (v, d * 1e12, sp / slope * 1e12))
        # secant step from the offset nearest zero charge: with the next nearest
        # when the two lie at least SECANT_MIN apart (the pumps' up and down
        # currents differ a little, so the slope differs on either side of
        # dt = 0), else with the first run's slope
        near = sorted(hist, key=lambda h: abs(h[1]))
        d2, q2, _, perr = near[0]
        step_slope = slope
        for (d1, q1, _, _) in near[1:]:
            if abs(d1 - d2) >= SECANT_MIN:
                s12 = (q2 - q1) / (d2 - d1)
                if s12 > 0.5 * slope and s12 < 2 * slope:
                    step_slope = s12
                break
        root = d2 - q2 / step_slope
        if abs(root) > MAX_DT:
            raise BenchError("VI %.3f V: zero-charge offset %.0f ps lies beyond the search"
                             % (v, root * 1e12))
        resid = abs(q2) / slope
        last = hist[-1]
        if it > 0 and last[0] == d2 and resid <= TOL_PS * 1e-12:
            return root, slope, resid, perr, (w, sch) if spur_run else None
        dts = [root]
    raise BenchError("VI %.3f V: the offset search did not converge in %d runs" % (v, MAX_RUNS))


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    t_start = time.time()
    loop = Loop(d)
    vdd = loop.vdd

    # ---- 1. operating point, K, Kp, trim
    code, vlock, k = operating_point(loop)
    if not (k > 0):
        raise BenchError("ring gain K = %g Hz/V at the lock point is not positive" % k)
    dv = 0.04
    kp = (ring_freq_vp(loop, code, vlock, vlock + dv) - ring_freq_vp(loop, code, vlock, vlock - dv)) / (2 * dv)
    if not (0 < kp < k):
        raise BenchError("VP-only gain %.1f MHz/V is outside 0...K (%.1f MHz/V)" % (kp / 1e6, k / 1e6))
    ki = k - kp
    trim = lock_trim(k)
    print("band = %d" % code)
    print("vlock_v = %.4f" % vlock)
    print("kvco_mhz_per_v = %.2f" % (k / 1e6))
    print("kp_mhz_per_v = %.2f" % (kp / 1e6))
    print("ki_mhz_per_v = %.2f" % (ki / 1e6))
    print("kp_over_k = %.3f" % (kp / k))
    print("trim = %d" % trim)
    sys.stdout.flush()

    # ---- 2. the bias settles once; its state starts every pump transient
    bias_ic = bias_settle(loop)
    if mismatch_on(loop):
        bias_ic = bias_resettle(loop, code, trim, bias_ic, VI_POINTS[0])

    # ---- 3. static phase error: secant search at each VI point
    points = list(VI_POINTS) + [round(vlock, 4)]
    worst = 0.0
    perr_any = 0
    spur_w = None
    for pi, v in enumerate(points):
        lock_point = pi == len(points) - 1
        tag = ("lock" if lock_point else "v%04d" % int(round(v * 1000)))
        root, slope, resid, perr, sp = search_point(loop, v, code, trim, bias_ic, tag, lock_point)
        print("spe_ps_%s = %.2f" % (tag, root * 1e12))
        print("ipump_ua_%s = %.2f" % (tag, slope * 1e6))
        print("residual_ps_%s = %.3f" % (tag, resid * 1e12))
        print("perr_%s = %d" % (tag, perr))
        sys.stdout.flush()
        worst = max(worst, abs(root))
        perr_any = max(perr_any, perr)
        if lock_point:
            if sp is None:
                raise BenchError("the lock point's run at its zero-charge offset is missing")
            spur_w = sp

    # ---- 4. spur from the lock point's run at its zero-charge offset
    w, sch = spur_w
    sr = spur(w, ki, kp, sch.spur_cycle)
    powers = supply_power(w, sch.power_cycles, vdd)
    if not (sr["df1"] > 0 and math.isfinite(sr["df1"])):
        raise BenchError("no ripple at fref on the control ports: the spur was not measured")

    print("perr_at_lock = %d" % perr_any)
    print("vi_ripple_mv = %.4f" % (sr["vi_pp"] * 1e3))
    print("vp_ripple_mv = %.4f" % (sr["vp_pp"] * 1e3))
    print("vi_fund_mv = %.5f" % (sr["vi1"] * 1e3))
    print("vp_fund_mv = %.5f" % (sr["vp1"] * 1e3))
    print("vp_minus_vi_mv = %.3f" % ((sr["vp_mean"] - sr["vi_mean"]) * 1e3))
    print("df1_khz = %.3f" % (sr["df1"] / 1e3))
    for s in ("bias", "pfd", "cp", "lf"):
        print("p_%s_mw = %.4f" % (s, powers[s]))
    print("static_phase_error_ps = %.2f" % (worst * 1e12))
    print("spur_dbc = %.2f" % (20 * math.log10(sr["df1"] / (2 * FREF))))
    print("simulations: %d ngspice runs, %.0f s of ngspice, %.0f s in all, one thread"
          % (loop.runs, loop.seconds, time.time() - t_start))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print("pump bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
