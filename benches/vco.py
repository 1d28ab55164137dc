#!/usr/bin/env python3
"""Oscillator bench"""
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from loopbench import ROOT, SPICEINIT, BenchError, env, say  # noqa: E402
from measure import (MeasureError, band_nearest, band_table, kept_bands, line_root,  # noqa: E402
                     overlap_min_pct, secant_root, steps_down, vi_at, vi_margin)

CODES = 64
VI_LO = 0.45               # VI's usable range, the pumps' compliance
VI_HI = 1.25
TEMP_ENDS = (-40.0, 125.0)
F800 = 800.0
GAIN_DV = 0.05
VDD_NOMINAL = 1.8
PUSH_DV = 0.05 * VDD_NOMINAL

# The band search keeps a band whose counts at both ends of VI clear the
# target by MARGIN/256 of it; the register's default is 14.
MARGIN = 14 / 256
TARGETS = [50.0 * n for n in range(8, 17)]

# A secant on VI stops once a measured point lies within this share of its
# target. A missed target's band may be followed this far beyond VI's range.
SECANT_TOL = 5e-3
SECANT_RUNS = 4
BEYOND = 0.4

# Table points: one period, from the second to the third rising crossing of
# S1P, at reltol 3e-3. Gain points: two periods, from the second crossing
# on, at 1e-3, with the ring's supply current averaged over them. A run
# lasts span times the guessed period. The third crossing comes within 2.25
# periods of the kick, so a table run stops at 2.6 guessed periods.
MODES = {
    "table": {"reltol": "3e-3", "last_rise": 3, "periods": 1, "span": 2.6},
    "gain": {"reltol": "1e-3", "last_rise": 4, "periods": 2, "span": 4.4},
}
STEPS = 52                 # steps a guessed period

# The bias block's IREF_B settles within 2.4 us of start at every corner; it
# is read as its average over the last 0.4 us of a 3.4 us run.
IBAND_FROM_US = 3.0
IBAND_TO_US = 3.4
IBAND_RANGE = (1e-6, 30e-6)
IBAND = re.compile(r"^\s*iband\s*=\s*(\S+)\s*$", re.M)
TRIES = 3

LANE_LOAD = os.path.join(ROOT, "benches", "cells", "lane_load.sp")

POINT = re.compile(r"^point (\d+) f_mhz (\S+) power_mw (\S+)\s*$")
FAILED = re.compile(r"^point (\d+) no oscillation\s*$")


def read_point(line, n):
    """(index, f in MHz, power in mW) of a point line, (index, None, None)
    of a point that did not oscillate, None for any other line."""
    m = POINT.match(line.strip())
    if m:
        i = int(m.group(1))
        try:
            f, p = float(m.group(2)), float(m.group(3))
        except ValueError:
            raise MeasureError("unreadable point line %r" % line.strip())
        if not (0 <= i < n and f > 0 and math.isfinite(f) and math.isfinite(p)):
            raise MeasureError("unreadable point line %r" % line.strip())
        return i, f, p
    m = FAILED.match(line.strip())
    if m:
        return int(m.group(1)), None, None
    if line.startswith("point "):
        raise MeasureError("unreadable point line %r" % line.strip())
    return None


def read_points(lines, n, power):
    """Every point's (f, power) from a run's output, in order. A point that
    did not oscillate, is missing or comes twice, or (with power) has no
    ring power, is an error."""
    got = {}
    for line in lines:
        r = read_point(line, n)
        if r is None:
            continue
        i, f, p = r
        if f is None:
            raise MeasureError("no oscillation measured at point %d" % i)
        if i in got:
            raise MeasureError("point %d measured twice" % i)
        if power and not p > 0:
            raise MeasureError("ring power not measured at point %d" % i)
        got[i] = (f, p)
    missing = [i for i in range(n) if i not in got]
    if missing:
        raise MeasureError("%d of %d points gave no frequency, the first point %d" % (len(missing), n, missing[0]))
    return [got[i] for i in range(n)]


# ------------------------------------------------------------------ decks
def iband_deck(header, netlist, vdd):
    """The bias block alone, clocked at fref, its IREF_B into a copy of the
    ring's IBAND diode; prints the current averaged once settled."""
    return """* vco: the bias block's band reference
.include %(header)s
.include %(netlist)s
VDD vdd 0 %(vdd)g
VREF ref 0 pulse(0 %(vdd)g 20n 150p 150p 9.85n 20n)
xbias ref 0 0 0 0 ii ip ib vpre vdd 0 bias
* the pumps' reference units, as the pump bench loads them
XDI ii ii 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP ip ip 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the ring's IBAND diode, three units W 0.84 L 2
VMB ib nb 0
XDB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=2 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.option method=trap
.control
set num_threads=1
tran 0.5n %(tstop)gu 0 0.5n
meas tran ibm avg i(vmb) from=%(tfrom)gu to=%(tstop)gu
echo "iband = $&ibm"
.endc
.end
""" % {"header": header, "netlist": netlist, "vdd": vdd, "tstop": IBAND_TO_US, "tfrom": IBAND_FROM_US}


def deck_text(title, header, netlist, vdd, reltol, mode, points, first_guess, iband):
    """One ngspice run over points, each a dict of code, vi, vp, vddr and
    vddb, and an optional guess of its period (else the last period measured
    times 1.1). Each prints its frequency (and ring power in gain mode). The
    ring's IBAND takes iband, the bias block's IREF_B at this corner and
    temperature."""
    m = MODES[mode]
    n = len(points)
    # Pad every vector by one: ngspice takes a vector of one as a scalar and
    # refuses to index it.
    setup = []
    for name, key in (("pcode", "code"), ("pvi", "vi"), ("pvp", "vp"), ("pvr", "vddr"), ("pvb", "vddb"),
                      ("pguess", "guess")):
        setup.append("let %s = vector(%d)" % (name, n + 1))
        for i, p in enumerate(points):
            setup.append("let %s[%d] = %.9g" % (name, i, p.get(key, 0.0) if key == "guess" else p[key]))
    phases = ["s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n"]
    comp = ["s1n", "s2n", "s3n", "s4n", "s1p", "s2p", "s3p", "s4p"]
    loads = "\n".join("xb%d %s %s p%d t%d vddb 0 phbuf\nxl%d p%d vddl 0 lane_load\nxt%d t%d vddl 0 divtap"
                      % (i, phases[i], comp[i], i, i, i, i, i, i) for i in range(8))
    bits = "\n".join("""    if k = %d
      alter @vb%d[dc] = bvv
    end""" % (k, k) for k in range(6))
    power = ("\n        meas tran ir avg i(vddr) from=ta to=tb\n        let pw = -1e3*ir*vrv"
             if mode == "gain" else "")
    return """* vco: %(title)s
.include %(header)s
.include %(netlist)s
.include %(lane)s

* supplies
* VDDL stands for the lanes' and the divider's own supplies: a supply push
* moves the ring's and the buffers' alone.
VDDR vddr 0 %(vdd)g
VDDB vddb 0 %(vdd)g
VDDL vddl 0 %(vdd)g

* controls: VP follows VI in the loop; bits are the logic's CMOS levels
VVI vi 0 dc 0.85
VVP vp 0 dc 0.85
VB0 b0 0 dc 0
VB1 b1 0 dc 0
VB2 b2 0 dc 0
VB3 b3 0 dc 0
VB4 b4 0 dc 0
VB5 b5 0 dc 0

* band reference: the bias block's IREF_B, measured by its own run at this
* corner and temperature, into the ring's IBAND diode; its ripple at fref is
* counted by the pump bench's spur
IBR 0 iband dc %(iband).6g
xring vi vp iband b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n vddr 0 ring

* buffers, lane loads, divider taps
%(loads)s

* Kick the first stage: the ring starts alone too, but later.
.ic v(s1p)=0 v(s1n)=1.5
.option method=trap

* Each point is measured over %(what)s from the second rising crossing of
* S1P at half the ring's supply after the kick, with the step at 1/%(steps)d of
* the guessed period.
.control
set num_threads=1
option reltol=%(reltol)s
setplot const
%(setup)s
let test = %(first_guess).6g
let ip = 0
while ip < %(n)d
  let bt = pcode[ip]
  let k = 0
  while k < 6
    let bit = bt - 2*floor(bt/2)
    let bt = floor(bt/2)
    let bvv = bit*%(vdd)g
%(bits)s
    let k = k + 1
  end
  let viv = pvi[ip]
  let vpv = pvp[ip]
  let vrv = pvr[ip]
  let vbv = pvb[ip]
  alter @vvi[dc] = viv
  alter @vvp[dc] = vpv
  alter @vddr[dc] = vrv
  alter @vddb[dc] = vbv
  let vh = vrv/2
  set vhs = "$&vh"
  if pguess[ip] > 0
    let test = pguess[ip]
  end

  * run again with the measured period when the guess was over 1.3 times it
  let tries = 0
  let per = -1
  let pw = -1
  while tries < %(tries)d
    let tstep = test/%(steps)d
    let tstop = test*%(span)g
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    let pw = -1
    meas tran ta when v(s1p)=$vhs rise=2
    meas tran tb when v(s1p)=$vhs rise=%(last_rise)d
    if ta > 0
      if tb > ta
        let per = (tb - ta)/%(periods)d%(power)s
      end
    end
    set pers = "$&per"
    set pws = "$&pw"
    destroy all
    setplot const
    let per = $pers
    let pw = $pws
    if per > 0
      let tries = tries + 1
      if test < per*1.3
        let tries = %(tries)d
      end
      let test = per*1.1
    else
      let test = test*2.5
      let tries = tries + 1
    end
  end
  if per <= 0
    echo "point $&ip no oscillation"
    quit 1
  end
  let fmhz = 1e-6/per
  echo "point $&ip f_mhz $&fmhz power_mw $&pw"
  let ip = ip + 1
end
.endc
.end
""" % {"title": title, "header": header, "netlist": netlist, "iband": iband,
       "lane": LANE_LOAD, "vdd": vdd, "loads": loads,
       "reltol": reltol, "setup": "\n".join(setup), "first_guess": first_guess, "n": n, "bits": bits,
       "tries": TRIES, "steps": STEPS, "span": m["span"], "last_rise": m["last_rise"],
       "periods": m["periods"], "power": power,
       "what": "one period" if m["periods"] == 1 else "%d periods" % m["periods"]}


def other_end(temp):
    """The temperature end that a run at temp checks its bands at: the
    farther one."""
    lo, hi = TEMP_ENDS
    return hi if temp < (lo + hi) / 2 else lo


def header_at(header, temp, folder):
    """A copy of the run's header at another temperature."""
    text = open(header).read()
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError("the header %s holds %d .temp lines, not one" % (header, len(found)))
    path = os.path.join(folder, "header_temp_%g.sp" % temp)
    with open(path, "w") as f:
        f.write(re.sub(r"(?im)^\.temp\s+\S+\s*$", ".temp %g" % temp, text))
    return path, float(found[0])


class Bench:
    def __init__(self, folder):
        self.dir = os.path.abspath(folder)
        self.header = os.path.abspath(env("SIGNOFF_HEADER"))
        self.netlist = os.path.abspath(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.other = other_end(self.temp)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        text = open(self.netlist).read()
        for cell in ("ring", "phbuf", "divtap", "bias"):
            if not re.search(r"(?im)^\.subckt\s+%s\s" % cell, text):
                raise BenchError("the netlist %s holds no cell %s" % (self.netlist, cell))
        self.headers = {self.temp: self.header}
        self.headers[self.other], own = header_at(self.header, self.other, self.dir)
        if own != self.temp:
            raise BenchError("the header's .temp %g is not the run's temperature %g" % (own, self.temp))
        self.runs = 0
        self.seconds = 0.0
        self.ibands = {}

    def iband(self, temp):
        """IREF_B in A at temp, from one run of the bias block."""
        if temp in self.ibands:
            return self.ibands[temp]
        name = "iband_%g" % temp
        path = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(path, "w") as f:
            f.write(iband_deck(self.headers[temp], self.netlist, self.vdd))
        self.runs += 1
        t0 = time.time()
        with open(log, "w") as out:
            rc = subprocess.run(["ngspice", "-b", path], cwd=self.dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
        self.seconds += time.time() - t0
        text = open(log, errors="replace").read()
        m = IBAND.findall(text)
        if rc != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", text) or len(m) != 1:
            raise BenchError("the band reference run failed at %g C (see %s)" % (temp, log))
        try:
            value = float(m[0])
        except ValueError:
            raise BenchError("unreadable IREF_B %r at %g C (see %s)" % (m[0], temp, log))
        if not IBAND_RANGE[0] < value < IBAND_RANGE[1]:
            raise BenchError("implausible IREF_B %.4g A at %g C (see %s)" % (value, temp, log))
        say("vco: IREF_B at %g C: %.4f uA" % (temp, value * 1e6))
        self.ibands[temp] = value
        return value

    def point(self, code, vi, vp=None, vddr=None, vddb=None, guess=0.0):
        return {"code": code, "vi": vi, "vp": vi if vp is None else vp,
                "vddr": self.vdd if vddr is None else vddr, "vddb": self.vdd if vddb is None else vddb,
                "guess": guess}

    def run(self, name, temp, mode, points, first_guess, show):
        """Measure points at temp in one ngspice run; show(i, f, p) prints
        each point's progress as it comes. Returns (f in MHz, ring power in
        mW) for each point."""
        deck = deck_text("%s, %g C" % (name, temp), self.headers[temp], self.netlist, self.vdd,
                         MODES[mode]["reltol"], mode, points, first_guess, self.iband(temp))
        path = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(path, "w") as f:
            f.write(deck)
        self.runs += 1
        t0 = time.time()
        text = []
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", path], cwd=self.dir, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace")
            try:
                for line in proc.stdout:
                    out.write(line)
                    text.append(line)
                    got = read_point(line, len(points))
                    if got and got[1] is not None:
                        show(got[0], got[1], got[2])
            finally:
                if proc.poll() is None:
                    proc.kill()
                rc = proc.wait()
        self.seconds += time.time() - t0
        for line in text:
            got = FAILED.match(line.strip())
            if got and int(got.group(1)) < len(points):
                p = points[int(got.group(1))]
                raise BenchError("%s: no oscillation measured at code %d, VI %.4f V, VP %.4f V, VDD %.3f V (see %s)"
                                 % (name, p["code"], p["vi"], p["vp"], p["vddr"], log))

        # A failed measure of a try is retried in the deck; any other error voids the run.
        checked = re.sub(r"(?im)^\s*error: measure\s+(ta|tb)\s.*$", "", "".join(text))
        if rc != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", checked):
            raise BenchError("ngspice failed in %s (see %s)" % (name, log))
        try:
            return read_points(text, len(points), mode == "gain")
        except MeasureError as e:
            raise BenchError("%s: %s (see %s)" % (name, e, log))


# ------------------------------------------------------------- the table
def band_table_run(bench):
    """Every code at both ends of VI, at the run's own temperature."""
    points = [bench.point(c, v) for v in (VI_LO, VI_HI) for c in range(CODES)]
    points[0]["guess"] = points[CODES]["guess"] = 5e-9

    def show(i, f, p):
        say("vco: band %d of %d, VI %.2f V: %.2f MHz" % (i % CODES + 1, CODES, points[i]["vi"], f))
    res = bench.run("table", bench.temp, "table", points, 5e-9, show)
    fl = [res[c][0] for c in range(CODES)]
    fh = [res[CODES + c][0] for c in range(CODES)]
    return band_table(fl, fh)


# ------------------------------------------------------- the 800 MHz point
def point_800(bench, fl, fh, figures):
    """Band 800's VI for 800 MHz, both gains there, the ring's power and the
    supply push."""
    b800 = band_nearest(fl, fh, F800)
    vis = [VI_LO + 0.2 * k for k in range(5)]
    points = [bench.point(b800, v) for v in vis]

    def show_vi(i, f, p):
        say("vco: band %d, VI %.2f V: %.3f MHz (800 MHz search, %d of %d)" % (b800, vis[i], f, i + 1, len(vis)))
    res = bench.run("point800", bench.temp, "gain", points, 1.25e-9, show_vi)
    try:
        v800 = vi_at([(v, r[0]) for v, r in zip(vis, res)], F800)
    except MeasureError as e:
        raise BenchError("800 MHz not found in band %d: %s" % (b800, e))

    # gains: both ports, then VI alone; then the supply pushed
    dv = GAIN_DV
    gains = [(v800, v800, bench.vdd), (v800 - dv, v800 - dv, bench.vdd), (v800 + dv, v800 + dv, bench.vdd),
             (v800 - dv, v800, bench.vdd), (v800 + dv, v800, bench.vdd),
             (v800, v800, bench.vdd - PUSH_DV), (v800, v800, bench.vdd + PUSH_DV)]
    points = [bench.point(b800, vi, vp, vddr=vd, vddb=vd) for vi, vp, vd in gains]
    labels = ["at 800 MHz", "K, lower", "K, upper", "Ki, lower", "Ki, upper", "supply low", "supply high"]

    def show_gain(i, f, p):
        vi, vp, vd = gains[i]
        say("vco: band %d, VI %.4f V, VP %.4f V, VDD %.3f V: %.3f MHz (%s)" % (b800, vi, vp, vd, f, labels[i]))
    guess = 1.1e-6 / res[-1][0]
    g = bench.run("gain800", bench.temp, "gain", points, guess, show_gain)
    f = [r[0] for r in g]
    kv = (f[2] - f[1]) / (2 * dv)
    kiv = (f[4] - f[3]) / (2 * dv)
    if not kv > 0:
        raise BenchError("the ring's gain at 800 MHz is not positive (%.4g MHz/V)" % kv)
    figures += [("v800_v", "%.4f" % v800), ("kvco_mhz_per_v", "%.3f" % kv), ("kp_ratio", "%.5f" % (1 - kiv / kv)),
                ("ring_power_mw", "%.4f" % g[0][1]), ("band_800", "%d" % b800),
                ("push_mhz_per_v", "%.2f" % ((f[6] - f[5]) / (2 * PUSH_DV)))]


# ------------------------------------------------------------ band hold
def secant_runs(bench, jobs, temp, label):
    """Find VI where each job's band reaches its frequency at temp, from its
    measured points. A job is a dict of band, f, points [(VI, f)] and
    guess (a period); it gains vi, and beyond when its band reaches f
    nowhere within VI_LO - BEYOND ... VI_HI + BEYOND."""
    lo, hi = VI_LO - BEYOND, VI_HI + BEYOND
    open_jobs = list(jobs)
    for run in range(1, SECANT_RUNS + 1):
        todo = []
        for job in open_jobs:
            v = min(max(secant_root(job["points"], job["f"]), lo), hi)
            if any(abs(v - p[0]) < 1e-4 for p in job["points"]):
                # the secant sits on a bound that it has measured already
                job["vi"], job["beyond"] = v, True
                continue
            todo.append((job, v))
        if not todo:
            return
        points = [bench.point(job["band"], v, guess=job["guess"]) for job, v in todo]

        def show(i, f, p):
            job, v = todo[i]
            say("vco: %g C, band %d for %.0f MHz%s: VI %.4f V gives %.3f MHz (secant %d)"
                % (temp, job["band"], job["f"], job.get("note", ""), v, f, run))
        res = bench.run("%s_secant%d" % (label, run), temp, "table", points, points[0]["guess"], show)
        open_jobs = []
        for (job, v), (f, _) in zip(todo, res):
            job["points"].append((v, f))
            job["guess"] = 1.1e-6 / f
            if abs(f - job["f"]) <= SECANT_TOL * job["f"]:
                job["vi"], job["beyond"] = secant_root(job["points"], job["f"]), False
            else:
                open_jobs.append(job)
    if open_jobs:
        job = open_jobs[0]
        raise BenchError("VI for %.0f MHz in band %d at %g C not found in %d runs (last %.4f V, %.3f MHz)"
                         % (job["f"], job["band"], temp, SECANT_RUNS, job["points"][-1][0], job["points"][-1][1]))


def band_hold(bench, fl, fh, figures):
    """For every target, the bands that the search can keep at this
    temperature, run at the other end: at least one must reach the target
    within VI's range there."""
    kept = {t: kept_bands(fl, fh, t, MARGIN) for t in TARGETS}
    for t in TARGETS:
        say("vco: %.0f MHz: bands kept at %g C: %s" % (t, bench.temp, " ".join(map(str, kept[t])) or "none"))
    union = sorted(set(b for t in TARGETS for b in kept[t]))
    margins = {}
    misses = []

    # every kept band at both ends of VI at the other temperature
    fo = {}
    if union:
        points = [bench.point(b, v) for v in (VI_LO, VI_HI) for b in union]
        for start in (0, len(union)):
            b, own = points[start]["code"], (fl if start == 0 else fh)
            points[start]["guess"] = 1.1e-6 / own[b]

        def show(i, f, p):
            b, v = points[i]["code"], points[i]["vi"]
            own = fl[b] if v == VI_LO else fh[b]
            say("vco: band %d at %g C, VI %.2f V: %.2f MHz, %+.2f %% from %g C (%d of %d)"
                % (b, bench.other, v, f, 100 * (f / own - 1), bench.temp, i + 1, len(points)))
        res = bench.run("hold_ends", bench.other, "table", points, points[0]["guess"], show)
        for i, b in enumerate(union):
            fo[b] = (res[i][0], res[len(union) + i][0])
            if not fo[b][1] > fo[b][0]:
                raise BenchError("band %d does not rise over VI at %g C (%.2f to %.2f MHz)"
                                 % (b, bench.other, fo[b][0], fo[b][1]))
        # each kept band's drift at fixed VI, from -40 to 125 C
        drifts = []
        for b in union:
            for own, other, v in ((fl[b], fo[b][0], VI_LO), (fh[b], fo[b][1], VI_HI)):
                cold, hot = (own, other) if bench.temp < bench.other else (other, own)
                drifts.append((100 * (hot / cold - 1), b, v))
        worst = max(drifts, key=lambda d: abs(d[0]))
        say("vco: drift from %g to %g C at fixed VI over the %d kept bands: %+.2f ... %+.2f %%, worst %+.2f %% "
            "(band %d, VI %.2f V)" % (min(TEMP_ENDS), max(TEMP_ENDS), len(union), min(drifts)[0], max(drifts)[0],
                                      worst[0], worst[1], worst[2]))
        figures.append(("band_drift_pct", "%.3f" % worst[0]))

    # the best kept band of each target, by the line through its ends, then a secant on it
    jobs = []
    for t in TARGETS:
        if not kept[t]:
            continue
        est = {b: vi_margin(line_root(VI_LO, fo[b][0], VI_HI, fo[b][1], t), VI_LO, VI_HI) for b in kept[t]}
        best = max(kept[t], key=lambda b: (est[b], -b))
        jobs.append({"target": t, "band": best, "f": t, "points": [(VI_LO, fo[best][0]), (VI_HI, fo[best][1])],
                     "guess": 1.1e-6 / t})
    secant_runs(bench, jobs, bench.other, "hold")
    for job in jobs:
        t, m = job["target"], vi_margin(job["vi"], VI_LO, VI_HI)
        if job["beyond"]:
            m = -BEYOND
            say("vco: %.0f MHz: best band %d at %g C reaches it nowhere within %.2f ... %.2f V (missed)"
                % (t, job["band"], bench.other, VI_LO - BEYOND, VI_HI + BEYOND))
        elif m >= 0:
            say("vco: %.0f MHz: best band %d at %g C reaches it at VI %.4f V, margin %+.4f V"
                % (t, job["band"], bench.other, job["vi"], m))
        else:
            say("vco: %.0f MHz: best band %d at %g C needs VI %.4f V, %.4f V outside VI's range (missed)"
                % (t, job["band"], bench.other, job["vi"], -m))
        margins[t] = m
        if m < 0:
            misses.append(t)

    # a target with no band kept: the keep rule's shortfall in VI at this temperature
    short = []
    for t in TARGETS:
        if kept[t]:
            continue
        flo, fhi = t * (1 - MARGIN), t * (1 + MARGIN)

        def shortfall(b):
            return min(line_root(VI_LO, fl[b], VI_HI, fh[b], flo) - VI_LO,
                       VI_HI - line_root(VI_LO, fl[b], VI_HI, fh[b], fhi))
        best = max(range(CODES), key=lambda b: (shortfall(b), -b))
        for f, side in ((flo, "low"), (fhi, "high")):
            short.append({"target": t, "band": best, "f": f, "side": side, "note": " (keep rule, %s end)" % side,
                          "points": [(VI_LO, fl[best]), (VI_HI, fh[best])], "guess": 1.1e-6 / f})
    secant_runs(bench, short, bench.temp, "keep")
    for t in TARGETS:
        if kept[t]:
            continue
        sides = {j["side"]: j for j in short if j["target"] == t}
        lo_side, hi_side = sides["low"], sides["high"]
        m = min(lo_side["vi"] - VI_LO, VI_HI - hi_side["vi"])
        if lo_side["beyond"] or hi_side["beyond"]:
            m = min(m, -BEYOND)
        say("vco: %.0f MHz: no band kept at %g C; band %d needs VI %.4f ... %.4f V for the margin, shortfall %+.4f V"
            % (t, bench.temp, lo_side["band"], lo_side["vi"], hi_side["vi"], m))
        margins[t] = m
        misses.append(t)

    worst = min(TARGETS, key=lambda t: margins[t])
    say("vco: band hold from %g C to %g C: %d of %d targets missed%s; least margin %+.4f V at %.0f MHz"
        % (bench.temp, bench.other, len(misses), len(TARGETS),
           (" (" + ", ".join("%.0f" % t for t in sorted(misses)) + " MHz)") if misses else "", margins[worst], worst))
    figures += [("band_hold_misses", "%d" % len(misses)), ("band_hold_margin_v", "%.4f" % margins[worst])]


# ------------------------------------------------------------------ main
def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    t_start = time.time()
    bench = Bench(folder)
    say("vco: %s, %g C, VDD %g V; band hold checked at %g C"
        % (os.environ.get("SIGNOFF_CORNER", "?"), bench.temp, bench.vdd, bench.other))
    figures = []

    # the table and its figures
    fl, fh = band_table_run(bench)
    with open(os.path.join(folder, "tuning.csv"), "w") as f:
        f.write("code fl fh\n")
        for c in range(CODES):
            f.write("%d %.4f %.4f\n" % (c, fl[c], fh[c]))
    overlap, pair = overlap_min_pct(fl, fh)
    down = steps_down(fl, fh)
    for b in down:
        say("vco: code %d -> %d falls: %.2f -> %.2f MHz at %.2f V, %.2f -> %.2f MHz at %.2f V"
            % (b, b + 1, fl[b], fl[b + 1], VI_LO, fh[b], fh[b + 1], VI_HI))
    say("vco: least overlap %.2f %% between bands %d and %d" % (overlap, pair, pair + 1))
    figures += [("f_low_mhz", "%.3f" % min(fl)), ("f_high_mhz", "%.3f" % max(fh)),
                ("overlap_min_pct", "%.3f" % overlap), ("code_steps_down", "%d" % len(down))]

    point_800(bench, fl, fh, figures)
    band_hold(bench, fl, fh, figures)

    # print the figures once every measurement has passed
    for name, value in figures:
        print("%s = %s" % (name, value), flush=True)
    say("vco: %d ngspice runs, %.0f s of ngspice, %.0f s in all, one thread"
        % (bench.runs, bench.seconds, time.time() - t_start))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as e:
        print("vco bench failed: %s" % e, file=sys.stderr, flush=True)
        sys.exit(1)
