"""Closed-loop bench machinery"""
import math
import os
import re
import subprocess
import time

import numpy as np

from measure import MeasureError, read_raw

ROOT = os.getcwd()
FREF = 50e6
NDIV = 16
FOUT = FREF * NDIV
# Design trim: fn = 0.5 MHz and zeta = 1.4 with C1 = 60 pF at the reference
# ring gain K0 and IREF_I = 10 uA. A ring of gain K gets TRIM0 * K0 / K.
K0_HZ_PER_V = 300e6
TRIM0 = 51

# Largest step of the ring and loop runs: 50 a ring period. The ring runs
# take the loop runs' step and solver options too, since both move the
# ring's frequency by a few tenths of a percent.
STEP = 25e-12

# Ring runs: settled periods measured, after the first ones skipped; a short
# run first, a long one only for the slow bands
RING_SKIP = 10
RING_PERIODS = 8
RING_TSTOP = (30e-9, 90e-9)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def say(text):
    """Progress, flushed at once so that a run cut short still shows it."""
    print(text, flush=True)


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise BenchError("environment variable %s is not set: run under signoff" % name)
    return v


# Bias-only runs start as a power-up does: every node at zero (uic), VDD
# ramped from zero with PD low, REF running from the end of the ramp. A start
# from the operating point can land on an unphysical state of the switched
# capacitors under mismatch. The run stops once IREF_B's mean over
# BIAS_WINDOW reference cycles has moved less than BIAS_TOL from one window
# to the next BIAS_CALM times in a row. A larger step pulled a node of the
# clock generator's stacks beyond the rails at ss (notes: ci-cost-bias-runs).
BIAS_RAMP = 0.2e-6
BIAS_FIRST = 1.2e-6
BIAS_WINDOW = 10
BIAS_TOL = 2e-4
BIAS_CALM = 2
BIAS_TSTOP = 4.4e-6
BIAS_TMAX = 0.5e-9
BIAS_RELTOL = 1e-3
RAIL_MARGIN = 0.3
IBAND_RANGE = (1e-6, 30e-6)


def bias_deck(includes, vdd, master, raw, phase=0.0, tmax=BIAS_TMAX, reltol=BIAS_RELTOL):
    """The bias alone from power-up, its IREF_B into a copy of the ring's
    IBAND diode and the pumps' references into the pump's reference units.
    REF rises at T/2 + kT; the run is checked, and ends, at kT + phase."""
    tref = 1.0 / FREF
    first_edge = tref / 2 + math.ceil(BIAS_RAMP / tref) * tref
    first = math.ceil((BIAS_FIRST - phase) / tref) * tref + phase
    return """* bias block alone from power-up
%(includes)s
.option method=trap reltol=%(reltol)g

* supply ramp and reference
VS_BIAS vdd_bias 0 pwl(0 0 %(ramp).6e %(vdd)g)
VPD pd 0 0
VPRE0 pre0 0 0
VPRE1 pre1 0 0
VPRE2 pre2 0 0
VREF refsrc 0 pulse(0 %(vdd)g %(edge).6e 100p 100p %(high).6e %(tref).6e)
RREF refsrc ref 50

xbias ref pd pre0 pre1 pre2 iref_i iref_p iref_b vpre vdd_bias 0 %(master)s
* the ring's IBAND diode, three units W 0.84 L 2
VMB iref_b nb 0
XDB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the pumps' reference units
XDI iref_i iref_i 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP iref_p iref_p 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set filetype=binary
let tc = %(first).9e
let window = %(window).9e
let calm = 0
let prev = 0
stop when time > $&tc
tran %(tstep)g %(tstop).6e 0 %(tmax)g uic

* Stop once IREF_B's window mean holds still, else run on by a window.
while calm < %(calm)d
  let ta = tc - window
  let ibw = -1
  meas tran ibw avg i(vmb) from=$&ta to=$&tc
  if ibw le 0
    echo "ERROR: IREF_B not measured before $&tc s"
    quit 1
  end
  let us = tc*1e6
  echo "bias: IREF_B $&ibw A over the window to $&us us"
  let d = abs(ibw - prev)/ibw
  if d lt %(tol)g
    let calm = calm + 1
  else
    let calm = 0
  end
  let prev = ibw
  if calm lt %(calm)d
    let tc = tc + window
    if tc gt %(tstop).6e
      echo "ERROR: IREF_B has not settled by %(tstop_us)g us"
      quit 1
    end
    delete all
    stop when time > $&tc
    resume
  end
end
write %(raw)s
echo "iband = $&ibw"
echo "bias_end = $&tc"
.endc
.end
""" % {"includes": includes, "ramp": BIAS_RAMP, "vdd": vdd, "edge": first_edge, "high": tref / 2 - 100e-12,
       "tref": tref, "master": master, "first": first, "window": BIAS_WINDOW * tref, "calm": BIAS_CALM,
       "tstep": 20e-12, "tstop": BIAS_TSTOP, "tstop_us": BIAS_TSTOP * 1e6, "tmax": tmax, "tol": BIAS_TOL,
       "raw": raw, "reltol": reltol}


def paused(text):
    """ngspice's output without the notes of a planned stop (stop when),
    which read as an interrupted simulation."""
    return re.sub(r"(?m)^doAnalyses: pause requested\s*\n(tran )?simulation interrupted$", "", text)


def rail_excursion(w, vdd_node="v(vdd_bias)"):
    """Largest excursion of any node beyond VSS or the ramped VDD, in V, and
    the node."""
    top = w[vdd_node]
    worst, where = 0.0, None
    for name, y in w.items():
        if not name.startswith("v("):
            continue
        over = max(float(np.max(y - top)), float(np.max(-y)))
        if over > worst:
            worst, where = over, name
    return worst, where


def bias_run(folder, vdd, name, includes, master, ngspice, phase=0.0):
    """Run a bias-only deck in folder by ngspice(name, deck), which returns
    its output; IREF_B, the time the run ended and its waveforms. A node
    beyond the rails fails the run."""
    raw = os.path.join(folder, name + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    text = ngspice(name, bias_deck(includes, vdd, master, raw, phase))
    value = Loop.figure(text, "iband")
    end = Loop.figure(text, "bias_end")
    try:
        w = read_raw(raw)
    except MeasureError as e:
        raise BenchError("bias-only run %s: %s" % (name, e))
    over, node = rail_excursion(w)
    if over > RAIL_MARGIN:
        raise BenchError("bias-only run %s: %s lies %.3f V beyond the rails" % (name, node, over))
    if not IBAND_RANGE[0] < value < IBAND_RANGE[1]:
        raise BenchError("implausible IREF_B: %.4g A in %s" % (value, name))

    # drop the waveforms of a run that passed: a few tens of MB each
    os.remove(raw)
    return value, end, w


class Loop:
    """One corner's loop. `swap` maps a block name to the subcircuit that stands
    for it (bring-up only); by default every block is its transistor cell."""

    BLOCKS = ("pfd", "cp", "lf", "bias", "ring", "phbuf", "div", "divtap")

    def __init__(self, workdir, swap=None, extra_includes=()):
        self.dir = workdir
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER", "tt")
        self.swap = dict(swap or {})
        self.extra = list(extra_includes)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        self.runs = 0
        self.seconds = 0.0
        self._fcache = {}
        self._iband = None
        # KLU is the faster solver here; stand-ins (bring-up only) leave nodes
        # that KLU cannot take an initial condition on
        self.options = "bypass=1" if self.swap else "klu bypass=1"

    # ---------------------------------------------------------------- decks
    def top_file(self):
        """kokloop.sp as it stands, or a copy with stand-ins swapped in."""
        src = os.path.join(ROOT, "spice", "kokloop.sp")
        if not self.swap:
            return src
        text = open(src).read()
        for blk, sub in self.swap.items():
            text = re.sub(r"(?m)^(x\S+ .*?|\+ .*?) %s\s*$" % blk,
                          lambda m: m.group(0).rstrip()[: -len(blk)] + sub, text)
        dst = os.path.join(self.dir, "kokloop_swapped.sp")
        open(dst, "w").write(text)
        return dst

    def includes(self, top=True):
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        for inc in self.extra:
            lines.append(".include %s" % os.path.join(ROOT, inc))
        if top:
            lines.append(".include %s" % self.top_file())
            lines.append(".include %s" % os.path.join(ROOT, "benches", "cells", "lane_load.sp"))
        return "\n".join(lines)

    def instances(self, names):
        """The top level's own instance lines of the named blocks, so that a
        bench's partial loop is wired exactly as the top level is."""
        text = open(self.top_file()).read().replace("\n+", " ")
        found = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() in names:
                found[words[0].lower()] = line
        missing = [n for n in names if n not in found]
        if missing:
            raise BenchError("the top level has no instance %s" % ", ".join(missing))
        return "\n".join(found[n] for n in names)

    def sources(self, code, trim, en, rstb_t, ref_td, vctl=None, preset=0):
        """Supplies (one source per top supply, for block power), controls as
        CMOS levels from the logic, and the reference: a pulse with 100 ps
        edges through a 50 Ohm source impedance."""
        vdd = self.vdd
        lo_hi = lambda b: "%g" % (vdd if b else 0.0)
        s = []
        for sup in ("RING", "BUF", "DIV", "PFD", "CP", "LF", "BIAS", "LANE"):
            s.append("VS_%s vdd_%s 0 %g" % (sup, sup.lower(), vdd))
        for i in range(6):
            s.append("VB%d b%d 0 %s" % (i, i, lo_hi((code >> i) & 1)))
        for i in range(7):
            s.append("VTI%d ti%d 0 %s" % (i, i, lo_hi((trim >> i) & 1)))
            s.append("VTP%d tp%d 0 %s" % (i, i, lo_hi((trim >> i) & 1)))
        for i in range(5):
            s.append("VN%d n%d 0 %s" % (i, i, lo_hi((NDIV >> i) & 1)))
        s.append("VPD pd 0 0")
        s.append("VPRE0 pre0 0 0\nVPRE1 pre1 0 0\nVPRE2 pre2 0 0")
        s.append("VPRESET preset 0 %s" % lo_hi(preset))
        s.append("VCALEN calen 0 0\nVCALCLR calclr 0 %g" % vdd)
        if en is None:
            s.append("VEN en 0 0")
        elif en <= 0:
            s.append("VEN en 0 %g" % vdd)
        else:
            s.append("VEN en 0 pwl(0 0 %.9e 0 %.9e %g)" % (en, en + 50e-12, vdd))
        s.append("VRSTB rstb 0 pwl(0 0 %.9e 0 %.9e %g)" % (rstb_t, rstb_t + 50e-12, vdd))
        s.append("VREF refsrc 0 pulse(0 %g %.9e 100p 100p %.9e %.9e)"
                 % (vdd, ref_td, 0.5 / FREF - 100e-12, 1.0 / FREF))
        s.append("RREF refsrc ref 50")
        return "\n".join(s)

    def top_instance(self):
        return """xk ref pd pre0 pre1 pre2 preset en b0 b1 b2 b3 b4 b5
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
+ n0 n1 n2 n3 n4 rstb calen calclr div perr
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
+ p0 p1 p2 p3 p4 p5 p6 p7
+ vdd_ring vdd_buf vdd_div vdd_pfd vdd_cp vdd_lf vdd_bias 0 kokloop
""" + "\n".join("xl%d p%d vdd_lane 0 lane_load" % (i, i) for i in range(8))

    # ------------------------------------------------------------ running
    def ngspice(self, name, deck, may_fail=()):
        """Run a deck; any error voids it, except a failed measure named in
        may_fail, whose figure the caller then finds missing."""
        path = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(path, "w") as f:
            f.write(deck)
        self.runs += 1
        t0 = time.time()
        r = subprocess.run(["ngspice", "-b", path], cwd=self.dir,
                           stdout=open(log, "w"), stderr=subprocess.STDOUT)
        self.seconds += time.time() - t0
        text = open(log).read()
        checked = paused(text)
        for m in may_fail:
            checked = re.sub(r"(?im)^\s*error: measure\s+%s\s.*$" % m, "", checked)
        if r.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", checked):
            raise BenchError("ngspice failed in %s (see %s)" % (name, log))
        return text

    @staticmethod
    def figure(text, name):
        m = re.findall(r"(?m)^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text)
        if not m:
            raise BenchError("no %s in the ngspice output" % name)
        return float(m[-1])

    # ------------------------------------------------ ring operating point
    def master(self, block):
        return self.swap.get(block, block)

    def ring_freq(self, code, vi, vp=None, iband_scale=1.0):
        """Frequency of the ring with its loads as in the loop (eight phase
        buffers, lane loads, P0's tap into a divider-input dummy and the others
        into theirs) at band `code`, VI = vi and VP = vp (VP = VI when vp is
        None, as VP0 holds it in the loop), its IBAND at iband_scale times the
        bias block's IREF_B."""
        vp = vi if vp is None else vp
        key = (code, round(vi, 4), round(vp, 4), round(iband_scale, 6))
        if key in self._fcache:
            return self._fcache[key]
        f = None
        for tstop in RING_TSTOP:
            name = "ring_c%d_vi%04d_vp%04d" % (code, int(round(vi * 1000)), int(round(vp * 1000)))
            if iband_scale != 1.0:
                name += "_ib%+.4f" % (iband_scale - 1)
            text = self.ngspice(name, self.ring_deck(code, vi, vp, tstop, iband_scale), may_fail=("t1", "t2"))
            m = re.findall(r"(?m)^fmhz = ([-+0-9.eE]+)", text)
            if m:
                f = float(m[-1]) * 1e6
                break
        if f is None or not (f > 0 and math.isfinite(f)):
            raise BenchError("the ring gives no %d settled periods in %g ns (code %d, VI %.3f V, VP %.3f V)"
                             % (RING_PERIODS, RING_TSTOP[-1] * 1e9, code, vi, vp))
        self._fcache[key] = f
        return f

    def iband(self):
        """The bias block's IREF_B at this corner, from one power-up run of the
        bias alone into a copy of the ring's IBAND diode: the ring runs below
        take it from a source, so that they need no reference clock."""
        if self._iband is not None:
            return self._iband
        say("loop: bias-only run for IREF_B")
        value, settled, _ = bias_run(self.dir, self.vdd, "iband", self.includes(top=False), self.master("bias"),
                                     self.ngspice)
        say("loop: IREF_B %.4f uA, settled at %.2f us" % (value * 1e6, settled * 1e6))
        self._iband = value
        return value

    def port_caps(self, code, v, freq=1e6):
        """Capacitance of the ring's VI and VP ports at band code, VI = VP = v,
        from an ac run of the ring at its operating point."""
        vdd = self.vdd
        bits = "\n".join("VB%d b%d 0 %g" % (i, i, vdd if (code >> i) & 1 else 0) for i in range(6))
        deck = """* ring control-port capacitance, code %d, VI = VP = %.4f V
%s
VDD vdd 0 %g
VCI vi 0 dc %.5f ac 1
VCP vp 0 dc %.5f
IBR 0 iband dc %g
%s
xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 %s
.control
ac lin 1 %g %g
let cvi = -imag(i(vci))/(2*pi*%g)
echo "cvi = $&cvi"
alter vci ac = 0
alter vcp ac = 1
ac lin 1 %g %g
let cvp = -imag(i(vcp))/(2*pi*%g)
echo "cvp = $&cvp"
.endc
.end
""" % (code, v, self.includes(top=False), vdd, v, v, self.iband(), bits, self.master("ring"),
            freq, freq, freq, freq, freq, freq)
        text = self.ngspice("ports_c%d_v%04d" % (code, int(round(v * 1000))), deck)
        cvi, cvp = self.figure(text, "cvi"), self.figure(text, "cvp")
        if not (0 < cvi < 10e-12 and 0 < cvp < 10e-12):
            raise BenchError("implausible ring port capacitances: VI %.3g F, VP %.3g F" % (cvi, cvp))
        return cvi, cvp

    def ring_deck(self, code, vi, vp, tstop, iband_scale=1.0):
        vdd = self.vdd
        bits = "\n".join("VB%d b%d 0 %g" % (i, i, vdd if (code >> i) & 1 else 0) for i in range(6))
        phases = ["s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n"]
        comp = ["s1n", "s2n", "s3n", "s4n", "s1p", "s2p", "s3p", "s4p"]
        bufs = "\n".join("xb%d %s %s p%d t%d vdd 0 %s\nxl%d p%d vdd 0 lane_load\nxd%d t%d vdd 0 %s"
                         % (i, phases[i], comp[i], i, i, self.master("phbuf"), i, i, i, i,
                            self.master("divtap")) for i in range(8))
        first = RING_SKIP + 1
        last = RING_SKIP + 1 + RING_PERIODS
        # The ring's swing and bias settle over its first ten periods after
        # the kick: measure after them, else VI0 comes out several mV low.
        return """* ring operating point, code %d, VI = %.4f V, VP = %.4f V
.include %s
.include %s
%s
.include %s
.option method=trap %s
VDD vdd 0 %g
VCI vi 0 %.5f
VCP vp 0 %.5f
IBR 0 iband dc %g
%s
xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 %s
%s
.ic v(s1p)=0 v(s1n)=%g
.tran %g %g 0 %g
.control
run
let t1 = -1
let t2 = -1
meas tran t1 when v(p0)=%g rise=%d
meas tran t2 when v(p0)=%g rise=%d
if (t1 > 0) & (t2 > t1)
  let fmhz = %d/(t2-t1)/1e6
  echo "fmhz = $&fmhz"
end
.endc
.end
""" % (code, vi, vp, self.header, self.netlist,
            "\n".join(".include %s" % os.path.join(ROOT, i) for i in self.extra),
            os.path.join(ROOT, "benches", "cells", "lane_load.sp"), self.options,
            vdd, vi, vp, self.iband() * iband_scale, bits, self.master("ring"), bufs, vdd, STEP, tstop, STEP,
            vdd / 2, first, vdd / 2, last, RING_PERIODS)


def operating_point(loop, v_mid=0.85, v_lo=0.45, v_hi=1.25, dv=0.04, tol_hz=0.5e6):
    """Band whose range holds 800 MHz nearest VI's middle, the lock voltage
    VI0 there and the ring gain K (both ports moved together)."""
    # Bisect on the band at mid VI, then keep the nearer of the last two. A
    # target outside the bands ends on an end band, whose secant then fails.
    lo, hi = 0, 63
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if loop.ring_freq(mid, v_mid) <= FOUT:
            lo = mid
        else:
            hi = mid
    best = min((lo, hi), key=lambda c: abs(loop.ring_freq(c, v_mid) - FOUT))

    # secant on VI for 800 MHz in that band
    v0, f0 = v_mid, loop.ring_freq(best, v_mid)
    v1 = v_mid + (0.1 if f0 < FOUT else -0.1)
    f1 = loop.ring_freq(best, v1)
    for _ in range(5):
        if f1 == f0:
            raise BenchError("ring frequency does not move with VI in band %d" % best)
        v2 = min(max(v1 + (FOUT - f1) * (v1 - v0) / (f1 - f0), v_lo), v_hi)
        f2 = loop.ring_freq(best, v2)
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f2 - FOUT) < tol_hz:
            break
    if abs(f1 - FOUT) > 4e6:
        raise BenchError("band %d does not reach 800 MHz within VI %.2f...%.2f V (%.1f MHz at %.3f V)"
                         % (best, v_lo, v_hi, f1 / 1e6, v1))
    k = (loop.ring_freq(best, v1 + dv) - loop.ring_freq(best, v1 - dv)) / (2 * dv)
    if not k > 0:
        raise BenchError("ring gain K = %g Hz/V at the lock point is not positive" % k)
    return best, v1, k


def lock_trim(k_hz_per_v):
    """Both pumps' TRIM for a ring of gain K, as the logic's trim sets it."""
    return int(min(127, max(16, round(TRIM0 * K0_HZ_PER_V / k_hz_per_v))))
