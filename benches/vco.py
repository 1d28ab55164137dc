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
from loopbench import ROOT, SPICEINIT, BenchError, bias_run, env, paused, say  # noqa: E402
from measure import (MeasureError, band_nearest, band_table, end_gain_ratios, interval_gains,  # noqa: E402
                     kept_bands, least_end, line_root, overlap_min_pct, secant_root, steps_down, vi_at,
                     vi_margin)

CODES = 64
VI_LO = 0.45               # VI's usable range, the pumps' compliance
VI_HI = 1.25
VI_MID = 0.85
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

# Table points: the first period after the settled start, which begins at a
# rising crossing of S1P, to the next rising crossing, at reltol 3e-3. Gain
# points: the first two periods, at 1e-3, with the ring's supply current
# averaged over them. A run lasts span times the guessed period, which holds
# its last crossing when the guess is short of the period by 17 %.
MODES = {
    "table": {"reltol": "3e-3", "periods": 1, "span": 1.2},
    "gain": {"reltol": "1e-3", "periods": 2, "span": 2.35},
}
STEPS = 52                 # steps a guessed period

# Settled start: a level is B5 B4 (codes 0-15, 16-31, 32-47, 48-63). At each
# temperature that the bench runs at, the level's eighth code runs SETTLE_S
# from the kick at VI = VP = 0.85 V, and its state at the last rising crossing
# of S1P starts every point of the level. The ring nodes, the switched
# capacitors' plates and VPL are forced. The bias nodes are printed only:
# forced from that band they start another band or VI up to 27 % off, where
# each point's own operating point holds them within a few millivolts. The
# settling run takes half the table's steps a period: its state then starts
# the points as well as one of 28 ns at the table's step.
LEVEL_SIZE = 16
LEVELS = CODES // LEVEL_SIZE
SETTLE_S = 20e-9
SETTLE_STEPS = 26
SETTLE_GUESS = 2.5e-9      # first guess of the lowest level's period
RING_NODES = ["s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n"]
PLATES = ["xring.k%s%d%s" % (c, i, side) for c in "ab" for i in range(1, 5) for side in "pn"]
FORCED = RING_NODES + PLATES + ["xring.vpl"]
STATE_NODES = FORCED + ["xring.vbp", "xring.vbn", "xring.vtune"]

# End gains: VI = VP in 0.1 V steps over VI's range, on each level's end codes
# and the 800 MHz band
GAIN_BANDS = tuple(b for level in range(LEVELS) for b in (LEVEL_SIZE * level, LEVEL_SIZE * (level + 1) - 1))
GAIN_VIS = [round(VI_LO + 0.1 * k, 4) for k in range(9)]

TRIES = 3

LANE_LOAD = os.path.join(ROOT, "benches", "cells", "lane_load.sp")

POINT = re.compile(r"^point (\d+) f_mhz (\S+) power_mw (\S+)\s*$")
FAILED = re.compile(r"^point (\d+) no oscillation\s*$")
STATE = re.compile(r"^state (\d+) (\S+) (\S+)\s*$")
SETTLED = re.compile(r"^settle (\d+) period (\S+)\s*$")
UNSETTLED = re.compile(r"^settle (\d+) no oscillation\s*$")


def level_of(code):
    return code // LEVEL_SIZE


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


def read_states(lines, levels, vdd):
    """Each level's settled state {node: volts} and period from a settling
    run's output. A node or a period missing, twice or unreadable, or a
    voltage outside the rails by more than 0.5 V, is an error."""
    states = {level: {} for level in levels}
    periods = {}
    for line in lines:
        text = line.strip()
        if not (text.startswith("state ") or text.startswith("settle ")):
            continue
        m = UNSETTLED.match(text)
        if m:
            raise MeasureError("no oscillation in the settling run of level %s" % m.group(1))
        m = STATE.match(text) or SETTLED.match(text)
        if not m or int(m.group(1)) not in states:
            raise MeasureError("unreadable settling line %r" % text)
        level = int(m.group(1))
        try:
            value = float(m.group(3) if m.re is STATE else m.group(2))
        except ValueError:
            raise MeasureError("unreadable settling line %r" % text)
        if not math.isfinite(value):
            raise MeasureError("unreadable settling line %r" % text)
        if m.re is STATE:
            node = m.group(2).lower()
            if node not in STATE_NODES:
                raise MeasureError("unexpected node in settling line %r" % text)
            if node in states[level]:
                raise MeasureError("node %s of level %d printed twice" % (node, level))
            if not -0.5 <= value <= vdd + 0.5:
                raise MeasureError("implausible settled voltage %r" % text)
            states[level][node] = value
        else:
            if level in periods:
                raise MeasureError("level %d settled twice" % level)
            if not value > 0:
                raise MeasureError("unreadable settling line %r" % text)
            periods[level] = value
    for level in levels:
        missing = [n for n in STATE_NODES if n not in states[level]]
        if missing:
            raise MeasureError("level %d: %d of %d nodes not printed, the first %s"
                               % (level, len(missing), len(STATE_NODES), missing[0]))
        if level not in periods:
            raise MeasureError("level %d: no settled period" % level)
    return states, periods


def ic_text(state):
    """.ic lines that force a settled state's ring nodes, plates and VPL."""
    lines = []
    for k in range(0, len(FORCED), 6):
        lines.append(".ic " + " ".join("v(%s)=%.6f" % (n, state[n]) for n in FORCED[k:k + 6]))
    return "\n".join(lines)


# ------------------------------------------------------------------ decks
def circuit_text(title, header, netlist, vdd, iband, start):
    """The ring with its top-level loads, started by start (.ic lines). The
    ring's IBAND takes iband, the bias block's IREF_B at this corner and
    temperature."""
    phases = ["s1p", "s2p", "s3p", "s4p", "s1n", "s2n", "s3n", "s4n"]
    comp = ["s1n", "s2n", "s3n", "s4n", "s1p", "s2p", "s3p", "s4p"]
    loads = "\n".join("xb%d %s %s p%d t%d vddb 0 phbuf\nxl%d p%d vddl 0 lane_load\nxt%d t%d vddl 0 divtap"
                      % (i, phases[i], comp[i], i, i, i, i, i, i) for i in range(8))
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

%(start)s
.option method=trap
""" % {"title": title, "header": header, "netlist": netlist, "iband": iband, "lane": LANE_LOAD, "vdd": vdd,
       "loads": loads, "start": start}


def bits_text(code, vdd):
    """Control lines that set the band bits to the value of the expression code."""
    bits = "\n".join("""    if k = %d
      alter @vb%d[dc] = bvv
    end""" % (k, k) for k in range(6))
    return """  let bt = %s
  let k = 0
  while k < 6
    let bit = bt - 2*floor(bt/2)
    let bt = floor(bt/2)
    let bvv = bit*%g
%s
    let k = k + 1
  end""" % (code, vdd, bits)


def settle_text(title, header, netlist, vdd, iband, guesses):
    """Each level's eighth code from the kick for SETTLE_S at VI = VP = 0.85 V,
    at the table's tolerance. Prints its period and, at the last
    rising crossing of S1P, every node of STATE_NODES. guesses holds a first
    guess of each level's period, or 0 for 0.75 of the level below's."""
    kick = "* Kick the first stage: the ring starts alone too, but later.\n.ic v(s1p)=0 v(s1n)=1.5"
    setup = ["let lguess = vector(%d)" % (LEVELS + 1)]
    setup += ["let lguess[%d] = %.9g" % (k, g) for k, g in enumerate(guesses)]
    states = "\n".join("""          meas tran q find v(%s) at=$&tx
          echo "state $&il %s $&q\"""" % (n, n) for n in STATE_NODES)
    return circuit_text(title, header, netlist, vdd, iband, kick) + """
* Each level runs from the kick, and the last period before its end is
* measured, with the step at 1/%(steps)d of the guessed period.
.control
set num_threads=1
option reltol=%(reltol)s
setplot const
%(setup)s
let vh = %(vdd)g/2
set vhs = "$&vh"
alter @vvi[dc] = %(vmid)g
alter @vvp[dc] = %(vmid)g
let test = lguess[0]
let il = 0
while il < %(levels)d
  let code = %(size)d*il + %(size)d/2
%(bits)s
  if lguess[il] > 0
    let test = lguess[il]
  end

  * run again with the measured period when the guess was over 1.3 times it
  let tries = 0
  let done = 0
  let per = -1
  while tries < %(tries)d
    let tstep = test/%(steps)d
    tran $&tstep %(tstop)g 0 $&tstep
    let tx = -1
    let tw = -1
    let per = -1
    meas tran tx when v(s1p)=$vhs rise=last
    if tx > 0
      let tl = tx - tstep
      meas tran tw when v(s1p)=$vhs rise=last to=$&tl
      if tw > 0
        let per = tx - tw
        if test < per*1.3
%(states)s
          echo "settle $&il period $&per"
          let done = 1
        end
      end
    end
    set pers = "$&per"
    set dones = "$&done"
    destroy all
    setplot const
    let per = $pers
    let done = $dones
    let tries = tries + 1
    if done > 0
      let tries = %(tries)d
    else
      if per > 0
        let test = per*1.1
      else
        let test = test*2.5
      end
    end
  end
  if done = 0
    echo "settle $&il no oscillation"
    quit 1
  end
  let test = per*0.75
  let il = il + 1
end
.endc
.end
""" % {"steps": SETTLE_STEPS, "reltol": MODES["table"]["reltol"], "setup": "\n".join(setup), "vdd": vdd,
       "vmid": VI_MID, "levels": LEVELS, "size": LEVEL_SIZE, "bits": bits_text("code", vdd), "tries": TRIES,
       "tstop": SETTLE_S, "states": states}


def deck_text(title, header, netlist, vdd, reltol, mode, points, first_guess, iband, state, direct_op=True):
    """One ngspice run over points, each a dict of code, vi, vp, vddr and
    vddb, and an optional guess of its period (else the last period measured
    times 1.1), every one started from the settled state of their level.
    Each prints its frequency (and ring power in gain mode). Without
    direct_op, each operating point goes to gmin stepping at once."""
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
    power = ("\n        meas tran ir avg i(vddr) from=ta to=tb\n        let pw = -1e3*ir*vrv"
             if mode == "gain" else "")
    start = "* the level's settled state: ring nodes, plates, VPL\n" + ic_text(state)
    return circuit_text(title, header, netlist, vdd, iband, start) + """
* Each point is measured over %(what)s from the start, where S1P crosses half
* the ring's supply, to its rising crossings after the first step, with the
* step at 1/%(steps)d of the guessed period.
.control
set num_threads=1
option reltol=%(reltol)s%(noopiter)s
setplot const
%(setup)s
let test = %(first_guess).6g
let ip = 0
while ip < %(n)d
%(bits)s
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
    let tdel = tstep
    tran $&tstep $&tstop 0 $&tstep
    let ta = 0
    let tb = -1
    let pw = -1
    meas tran tb when v(s1p)=$vhs rise=%(periods)d td=$&tdel
    if tb > ta
      let per = (tb - ta)/%(periods)d%(power)s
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
""" % {"reltol": reltol, "noopiter": "" if direct_op else "\noption noopiter", "setup": "\n".join(setup),
       "first_guess": first_guess, "n": n,
       "bits": bits_text("pcode[ip]", vdd), "tries": TRIES, "steps": STEPS, "span": m["span"],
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
        self.states = {}
        self.direct_op = {}

    def iband(self, temp):
        """IREF_B in A at temp, from one power-up run of the bias block."""
        if temp in self.ibands:
            return self.ibands[temp]
        includes = ".include %s\n.include %s" % (self.headers[temp], self.netlist)
        value, end, _ = bias_run(self.dir, self.vdd, "iband_%g" % temp, includes, "bias", self.bias_ngspice)
        say("vco: IREF_B at %g C: %.4f uA, settled at %.2f us" % (temp, value * 1e6, end * 1e6))
        self.ibands[temp] = value
        return value

    def bias_ngspice(self, name, deck):
        """Run a bias-only deck; any error voids it."""
        path = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(path, "w") as f:
            f.write(deck)
        self.runs += 1
        t0 = time.time()
        with open(log, "w") as out:
            rc = subprocess.run(["ngspice", "-b", path], cwd=self.dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
        self.seconds += time.time() - t0
        text = open(log, errors="replace").read()
        if rc != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", paused(text)):
            raise BenchError("the band reference run failed (see %s)" % log)
        return text

    def point(self, code, vi, vp=None, vddr=None, vddb=None, guess=0.0):
        return {"code": code, "vi": vi, "vp": vi if vp is None else vp,
                "vddr": self.vdd if vddr is None else vddr, "vddb": self.vdd if vddb is None else vddb,
                "guess": guess}

    def ngspice(self, name, deck, watch):
        """Run one deck, passing each line of its output to watch as it
        comes. Returns its lines, then those of its error stream, its exit
        code and its log."""
        path = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(path, "w") as f:
            f.write(deck)
        self.runs += 1
        t0 = time.time()
        text = []

        # Keep the error stream apart: ngspice writes its notes there at once
        # while its output waits in a buffer, and a gmin stepping note landed
        # inside an echoed line.
        with open(log, "w") as out, open(log + ".err", "w+") as err:
            proc = subprocess.Popen(["ngspice", "-b", path], cwd=self.dir, stdout=subprocess.PIPE,
                                    stderr=err, text=True, errors="replace")
            try:
                for line in proc.stdout:
                    out.write(line)
                    text.append(line)
                    watch(line)
            finally:
                if proc.poll() is None:
                    proc.kill()
                rc = proc.wait()
            err.seek(0)
            notes = err.readlines()
            out.writelines(notes)
        self.seconds += time.time() - t0
        return text + notes, rc, log

    def settled(self, temp):
        """Each level's settled state and period at temp, from one settling
        run, made once in this bench run."""
        if temp in self.states:
            return self.states[temp]
        if self.temp in self.states:
            guesses = [1.1 * self.states[self.temp][1][level] for level in range(LEVELS)]
        else:
            guesses = [SETTLE_GUESS] + [0.0] * (LEVELS - 1)
        name = "settle_%g" % temp
        deck = settle_text("%s, %g C" % (name, temp), self.headers[temp], self.netlist, self.vdd,
                           self.iband(temp), guesses)

        def watch(line):
            m = SETTLED.match(line.strip())
            if m:
                say("vco: level %s settled at %g C (band %d, VI %.2f V): %.2f MHz"
                    % (m.group(1), temp, LEVEL_SIZE * int(m.group(1)) + LEVEL_SIZE // 2, VI_MID,
                       1e-6 / float(m.group(2))))
        text, rc, log = self.ngspice(name, deck, watch)
        for line in text:
            m = UNSETTLED.match(line.strip())
            if m:
                raise BenchError("%s: no oscillation in level %s's settling run (band %d, VI %.2f V; see %s)"
                                 % (name, m.group(1), LEVEL_SIZE * int(m.group(1)) + LEVEL_SIZE // 2, VI_MID, log))

        # A failed measure of a try is retried in the deck; any other error voids the run.
        checked = re.sub(r"(?im)^\s*error: measure\s+(tx|tw)\s.*$", "", "".join(text))
        if rc != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", checked):
            raise BenchError("ngspice failed in %s (see %s)" % (name, log))
        try:
            states, periods = read_states(text, range(LEVELS), self.vdd)
        except MeasureError as e:
            raise BenchError("%s: %s (see %s)" % (name, e, log))
        for level in range(LEVELS):
            st = states[level]
            say("vco: level %d at %g C: VBP %.4f V, VBN %.4f V, VTUNE %.4f V, VPL %.4f V, plates %.3f ... %.3f V"
                % (level, temp, st["xring.vbp"], st["xring.vbn"], st["xring.vtune"], st["xring.vpl"],
                   min(st[n] for n in PLATES), max(st[n] for n in PLATES)))
        self.states[temp] = (states, periods)
        return self.states[temp]

    def run(self, name, temp, mode, points, first_guess, show):
        """Measure points at temp, in one ngspice run for each level and ring
        supply among them, each from its level's settled state; show(i, f, p)
        prints each point's progress as it comes. Returns (f in MHz, ring
        power in mW) for each point."""
        states = self.settled(temp)[0]
        groups = []
        for p in points:
            if (level_of(p["code"]), p["vddr"]) not in groups:
                groups.append((level_of(p["code"]), p["vddr"]))
        res = [None] * len(points)
        guess = first_guess
        for level, vddr in groups:
            index = [i for i, p in enumerate(points) if (level_of(p["code"]), p["vddr"]) == (level, vddr)]

            # A pushed supply starts from the state scaled with it: at the
            # nominal state the push read 73 against 155 MHz/V settled.
            state = {n: v * vddr / self.vdd for n, v in states[level].items()}
            label = "%s_l%d" % (name, level) + ("" if vddr == self.vdd else "_vdd%g" % vddr)
            got = self.run_level(label, temp, mode, [points[i] for i in index], guess,
                                 state, lambda k, f, p: show(index[k], f, p))
            for k, i in enumerate(index):
                res[i] = got[k]
            guess = 1.1e-6 / got[-1][0]
        return res

    def run_level(self, name, temp, mode, points, first_guess, state, show):
        """Measure points of one level at temp in one ngspice run."""
        deck = deck_text("%s, %g C" % (name, temp), self.headers[temp], self.netlist, self.vdd,
                         MODES[mode]["reltol"], mode, points, first_guess, self.iband(temp), state,
                         self.direct_op.get(temp, True))

        def watch(line):
            got = read_point(line, len(points))
            if got and got[1] is not None:
                show(got[0], got[1], got[2])
        text, rc, log = self.ngspice(name, deck, watch)

        # Where the operating point of nearly every run needed gmin stepping,
        # the later runs at that temperature skip the direct attempt: that
        # saves about a quarter of a cold run and moves no frequency.
        joined = "".join(text)
        trans = len(re.findall(r"(?im)^no\. of data rows", joined))
        stepped = len(re.findall(r"(?im)^note: starting dynamic gmin stepping", joined))
        if trans >= 4 and stepped >= 0.8 * trans:
            self.direct_op[temp] = False
        for line in text:
            got = FAILED.match(line.strip())
            if got and int(got.group(1)) < len(points):
                p = points[int(got.group(1))]
                raise BenchError("%s: no oscillation measured at code %d, VI %.4f V, VP %.4f V, VDD %.3f V (see %s)"
                                 % (name, p["code"], p["vi"], p["vp"], p["vddr"], log))

        # A failed measure of a try is retried in the deck; any other error voids the run.
        checked = re.sub(r"(?im)^\s*error: measure\s+tb\s.*$", "", "".join(text))
        if rc != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", checked):
            raise BenchError("ngspice failed in %s (see %s)" % (name, log))
        try:
            return read_points(text, len(points), mode == "gain")
        except MeasureError as e:
            raise BenchError("%s: %s (see %s)" % (name, e, log))


# ------------------------------------------------------------- the table
def level_order(level):
    """A level's table and end-gain points, (code, VI), in an order where each
    period lies near the one before: the lowest code up VI, the codes up at
    the top of VI, the highest code down VI, the codes down at the bottom."""
    lo, hi = LEVEL_SIZE * level, LEVEL_SIZE * (level + 1) - 1
    order = [(lo, v) for v in GAIN_VIS]
    order += [(c, VI_HI) for c in range(lo + 1, hi + 1)]
    order += [(hi, v) for v in reversed(GAIN_VIS[:-1])]
    order += [(c, VI_LO) for c in range(hi - 1, lo, -1)]
    return order


def band_table_run(bench):
    """Every code at both ends of VI, and each level's end codes at every
    step of GAIN_VIS, at the run's own temperature. Returns the checked
    table and the end codes' curves {code: [(VI, f)]}."""
    f = {}
    guess = 5e-9
    total = LEVELS * len(level_order(0))
    for level in range(LEVELS):
        order = level_order(level)
        points = [bench.point(c, v) for c, v in order]

        def show(i, freq, p, order=order, done=len(f)):
            c, v = order[i]
            say("vco: band %d, VI %.2f V: %.2f MHz (%s, %d of %d)"
                % (c, v, freq, "table" if v in (VI_LO, VI_HI) else "end gains", done + i + 1, total))
        res = bench.run("table", bench.temp, "table", points, guess, show)
        for key, r in zip(order, res):
            f[key] = r[0]
        guess = 1.1e-6 / f[(LEVEL_SIZE * (level + 1) - 1, VI_LO)]
    fl, fh = band_table([f[(c, VI_LO)] for c in range(CODES)], [f[(c, VI_HI)] for c in range(CODES)])
    curves = {b: [(v, f[(b, v)]) for v in GAIN_VIS] for b in GAIN_BANDS}
    return fl, fh, curves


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
    return b800


# -------------------------------------------------------------- end gains
def end_gains(bench, fl, fh, curves, b800, figures):
    """The first and the last interval's gain of each end code and of the
    800 MHz band against the largest interval gain of the same band."""
    if b800 not in curves:
        inner = GAIN_VIS[1:-1]
        points = [bench.point(b800, v, guess=1.1e-6 / (fl[b800] + (v - VI_LO) * (fh[b800] - fl[b800]) / (VI_HI - VI_LO)))
                  for v in inner]

        def show(i, f, p):
            say("vco: band %d, VI %.2f V: %.2f MHz (end gains, %d of %d)" % (b800, inner[i], f, i + 1, len(inner)))
        res = bench.run("gain_ends", bench.temp, "table", points, points[0]["guess"], show)
        curves[b800] = [(VI_LO, fl[b800])] + [(v, r[0]) for v, r in zip(inner, res)] + [(VI_HI, fh[b800])]
    ratios = {}
    for b in sorted(curves):
        gains = interval_gains(curves[b])
        ratios[b] = end_gain_ratios(curves[b])
        k = gains.index(max(gains))
        say("vco: band %d: end gains %.3f (%.2f ... %.2f V) and %.3f (%.2f ... %.2f V) of its largest, %.1f MHz/V at %.2f ... %.2f V"
            % (b, ratios[b][0], GAIN_VIS[0], GAIN_VIS[1], ratios[b][1], GAIN_VIS[-2], GAIN_VIS[-1], gains[k],
               GAIN_VIS[k], GAIN_VIS[k + 1]))
    r, b, end = least_end(ratios)
    say("vco: least end-gain ratio %.3f at band %d, %s end of VI" % (r, b, end))
    figures.append(("gain_end_ratio_min", "%.4f" % r))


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
        points = [bench.point(b, v, guess=1.1e-6 / (fl[b] if v == VI_LO else fh[b]))
                  for v in (VI_LO, VI_HI) for b in union]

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
    fl, fh, curves = band_table_run(bench)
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

    b800 = point_800(bench, fl, fh, figures)
    end_gains(bench, fl, fh, curves, b800, figures)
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
