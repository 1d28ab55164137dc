#!/usr/bin/env python3
"""Phases bench"""
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from loopbench import RAIL_MARGIN, ROOT, BenchError, Loop, say  # noqa: E402

DECK = os.path.join(HERE, "phases.sp")
LANE_LOAD = os.path.join(ROOT, "benches", "cells", "lane_load.sp")
FIGURES = ["band_code", "vi_v", "f_mhz"] + ["sp%d%d_ps" % (k, (k + 1) % 8) for k in range(8)] + ["spacing_error_ps"]
START = re.compile(r"(?s)^start state\s*$(.*?)^start state end\s*$", re.M)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)
# the deck's own settings, carried as node voltages, and its scratch vector
SETTINGS = {"plo", "phi", "pband", "pbstart", "a"}


def deck_text(loop, iband):
    text = open(DECK).read()
    for key in ("@INCLUDES@", "@IBAND@"):
        if text.count(key) != 1:
            raise BenchError("%s holds %s %d times, not once" % (DECK, key, text.count(key)))
    includes = "%s\n.include %s" % (loop.includes(top=False), LANE_LOAD)
    return text.replace("@INCLUDES@", includes).replace("@IBAND@", "%.6e" % iband)


def start_excursion(text, vdd):
    """Largest excursion beyond the rails of the deck's starting operating
    point, and its node."""
    m = START.search(text)
    if not m:
        raise BenchError("the phases deck printed no start state")
    worst, where, nodes = 0.0, None, 0
    for name, value in VALUE.findall(m.group(1)):
        if "#" in name or name.lower() in SETTINGS:
            continue
        try:
            v = float(value)
        except ValueError:
            raise BenchError("unreadable start state line %s = %s" % (name, value))
        nodes += 1
        over = max(v - vdd, -v)
        if not over == over or over > worst:
            worst, where = over, name
    if nodes < 50:
        raise BenchError("the start state holds only %d nodes" % nodes)
    return worst, where


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    t_start = time.time()
    loop = Loop(d)
    say("phases: corner %s, seed %s" % (loop.corner, os.environ.get("SIGNOFF_SEED") or "none"))

    # band reference from the bias block alone
    iband = loop.iband()

    # search band and VI, then measure
    say("phases: ring, buffers and loads, IBAND %.4f uA" % (iband * 1e6))
    text = loop.ngspice("phases", deck_text(loop, iband))

    # check the deck's start against the rails
    over, node = start_excursion(text, loop.vdd)
    if not over <= RAIL_MARGIN:
        raise BenchError("the phases deck starts with %s %.3f V beyond the rails" % (node, over))
    for line in text.splitlines():
        if line.startswith(("band search:", "search:", "band =", "measured run:")):
            say("phases: " + line.strip())

    # print the figures once every check has passed
    values = [(name, loop.figure(text, name)) for name in FIGURES]
    print("iband_ua = %.4f" % (iband * 1e6))
    for name, value in values:
        print("%s = %.6g" % (name, value))
    say("phases: %d ngspice runs, %.0f s of ngspice, %.0f s in all, one thread"
        % (loop.runs, loop.seconds, time.time() - t_start))


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print("phases bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
