"""Shared machinery of the closed-loop benches (lock, and the bring-up runs).

The whole loop is the top level spice/kokloop.sp with eight lane loads. At a
corner the bench first finds its own operating point from short ring runs (the
band whose range holds 800 MHz, the integral-port voltage VI that gives it,
and the ring gain K there), sets both pump trims from K as the logic's trim
would (TRIM = T*N/dc, dc proportional to K), presets VI and VP to the lock
voltage, and then closes the loop with a chosen phase error.

Every figure comes from a simulation made in the same run folder.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
FREF = 50e6
NDIV = 16
FOUT = FREF * NDIV
# Plan's loop targets (architecture, "Loop and the technique"): fn = 0.5 MHz,
# zeta = 1.4 with C1 = 60 pF; the pump trim that gives them at the reference
# ring gain K0 with IREF_I = 10 uA. A ring of gain K gets TRIM0 * K0 / K.
K0_HZ_PER_V = 300e6
TRIM0 = 51

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise BenchError("environment variable %s is not set: run under signoff" % name)
    return v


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

    def includes(self):
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        for inc in self.extra:
            lines.append(".include %s" % os.path.join(ROOT, inc))
        lines.append(".include %s" % self.top_file())
        lines.append(".include %s" % os.path.join(ROOT, "benches", "cells", "lane_load.sp"))
        return "\n".join(lines)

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
    def ngspice(self, name, deck):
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
        if r.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", text):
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

    def ring_freq(self, code, v):
        """Frequency of the ring with its loads as in the loop (eight phase
        buffers, lane loads, P0's tap into a divider-input dummy and the others
        into theirs) at band `code` and VI = VP = v: the vco bench's set-up,
        VP tied to VI as VP0 holds it."""
        key = (code, round(v, 4))
        cache = getattr(self, "_fcache", {})
        self._fcache = cache
        if key in cache:
            return cache[key]
        vdd = self.vdd
        bits = "\n".join("VB%d b%d 0 %g" % (i, i, vdd if (code >> i) & 1 else 0) for i in range(6))
        phases = ["s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n"]
        comp = ["s1n", "s2n", "s3n", "s4n", "s1p", "s2p", "s3p", "s4p"]
        bufs = "\n".join("xb%d %s %s p%d t%d vdd 0 %s\nxl%d p%d vdd 0 lane_load\nxd%d t%d vdd 0 %s"
                         % (i, phases[i], comp[i], i, i, self.master("phbuf"), i, i, i, i,
                            self.master("divtap")) for i in range(8))
        deck = """* ring operating point, code %d, VI = VP = %.4f V
.include %s
.include %s
%s
.include %s
.option method=trap
VDD vdd 0 %g
VC vi 0 %.5f
%s
xring vi vi b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 %s
%s
.ic v(s1p)=0 v(s1n)=%g
.tran 20p 80n 0 20p
.control
run
meas tran t1 when v(p0)=%g rise=5
meas tran t2 when v(p0)=%g rise=9
let fmhz = 4/(t2-t1)/1e6
echo "fmhz = $&fmhz"
.endc
.end
""" % (code, v, self.header, self.netlist,
            "\n".join(".include %s" % os.path.join(ROOT, i) for i in self.extra),
            os.path.join(ROOT, "benches", "cells", "lane_load.sp"),
            vdd, v, bits, self.master("ring"), bufs, vdd, vdd / 2, vdd / 2)
        text = self.ngspice("ring_c%d_v%04d" % (code, int(round(v * 1000))), deck)
        f = self.figure(text, "fmhz") * 1e6
        cache[key] = f
        return f


def crossings(t, v, level, rising=True):
    """Times where v crosses `level` (linear interpolation)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header row of
    names, then columns."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}
