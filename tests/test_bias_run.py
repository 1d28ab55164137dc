# Bias-only runs from power-up and the rail checks

import re

import numpy as np
import pytest

import loopbench
import phases
from loopbench import BenchError, bias_deck, bias_run, rail_excursion

# stand-in bias blocks: IREF_B from a source into the diode stand-in (10 kOhm)
STEADY = """.subckt sky130_fd_pr__nfet_01v8 D G S B W=1 L=1 ad=0 as=0 pd=0 ps=0
R1 D S 10k
.ends sky130_fd_pr__nfet_01v8
.subckt bias REF PD PRE0 PRE1 PRE2 IREF_I IREF_P IREF_B VPRE VDD VSS
Bib VDD IREF_B I = %s
Rii IREF_I VSS 1meg
Rip IREF_P VSS 1meg
Rpre VPRE VSS 1meg
Rref REF VSS 1meg
Rin NIN VSS 1meg
%s
.ends bias
"""
HEADER = "* stand-in header\n.option seed=1\n.temp 25\n.param vdd=1.8\n"


def standin(tmp_path, current="9.5u", extra=""):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.sp"
    netlist.write_text(STEADY % (current, extra))
    return ".include %s\n.include %s" % (header, netlist)


def ngspice_in(folder):
    def run(name, deck):
        bench = loopbench.Loop.__new__(loopbench.Loop)
        bench.dir, bench.runs, bench.seconds = str(folder), 0, 0.0
        return loopbench.Loop.ngspice(bench, name, deck)
    return run


def test_deck_starts_as_at_power_up(tmp_path):
    text = bias_deck(".include h", 1.8, "bias", str(tmp_path / "b.raw"))
    assert re.search(r"(?m)^tran \S+ \S+ 0 \S+ uic$", text)
    assert re.search(r"(?m)^VS_BIAS vdd_bias 0 pwl\(0 0 2\.0+e-07 1\.8\)$", text)
    assert re.search(r"(?m)^VPD pd 0 0$", text)
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^op\b", text) is None


def test_checks_fall_on_the_pump_phase(tmp_path):
    # REF rises at T/2 + kT; the pump's transient starts T0 = 8 ns before one
    text = bias_deck(".include h", 1.8, "bias", str(tmp_path / "b.raw"), phase=2e-9)
    first = float(re.search(r"(?m)^let tc = (\S+)$", text).group(1))
    assert (first - 2e-9) / 20e-9 == pytest.approx(round((first - 2e-9) / 20e-9), abs=1e-6)
    assert first >= loopbench.BIAS_FIRST


def test_rail_excursion():
    t = np.linspace(0, 1e-6, 11)
    top = np.minimum(t / 0.2e-6, 1.0) * 1.8
    w = {"time": t, "v(vdd_bias)": top, "v(a)": 0.5 * top, "v(b)": top + 0.1, "i(vmb)": -5 + 0 * t}
    over, node = rail_excursion(w)
    assert over == pytest.approx(0.1)
    assert node == "v(b)"
    w["v(xbias.x)"] = -625.0 + 0 * t
    over, node = rail_excursion(w)
    assert over == pytest.approx(625.0)
    assert node == "v(xbias.x)"


def test_run_on_a_steady_standin(tmp_path, capsys):
    value, end, w = bias_run(str(tmp_path), 1.8, "steady", standin(tmp_path), "bias", ngspice_in(tmp_path))
    assert value == pytest.approx(9.5e-6, rel=1e-4)
    assert end == pytest.approx(loopbench.BIAS_FIRST + 2 * loopbench.BIAS_WINDOW / loopbench.FREF, rel=0.1)
    assert w["time"][-1] >= end


def test_run_that_never_settles_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        bias_run(str(tmp_path), 1.8, "creep", standin(tmp_path, "9.5u*(1 + time*1e5)"), "bias",
                 ngspice_in(tmp_path))
    assert "has not settled" in (tmp_path / "creep.log").read_text()


def test_run_beyond_the_rails_fails(tmp_path):
    extra = "Vbad NIN VSS pwl(0 0 1u -0.5)"
    with pytest.raises(BenchError, match="beyond the rails"):
        bias_run(str(tmp_path), 1.8, "rails", standin(tmp_path, extra=extra), "bias", ngspice_in(tmp_path))


def test_planned_stops_are_no_interruption():
    text = ("doAnalyses: pause requested\n\ntran simulation interrupted\nx\n"
            "doAnalyses: pause requested\n\nsimulation interrupted\n")
    assert "interrupted" not in loopbench.paused(text)
    assert "interrupted" in loopbench.paused("simulation interrupted\n")


START = """start state
vdd_ring = 1.800000e+00
s1p = 9.000000e-01
vmb#branch = 1.0e-05
%s
start state end
"""


def start_text(*lines):
    many = "\n".join("n%d = 9.0e-01" % k for k in range(60))
    return START % "\n".join((many,) + lines)


def test_start_state_within_rails():
    over, node = phases.start_excursion(start_text("xbias.x = -1.0e-03"), 1.8)
    assert over == pytest.approx(1e-3)
    assert node == "xbias.x"


@pytest.mark.parametrize("line, size", [("xbias.y = -6.25e+02", 625.0), ("xbias.g5 = 2.2e+00", 0.4)])
def test_start_state_beyond_rails(line, size):
    over, node = phases.start_excursion(start_text(line), 1.8)
    assert over == pytest.approx(size)
    assert node == line.split()[0]


@pytest.mark.parametrize("text", ["no state here\n", START % "", start_text("xbias.y = nan-ish")],
                         ids=["missing", "too few nodes", "unreadable"])
def test_start_state_refused(text):
    with pytest.raises(BenchError):
        phases.start_excursion(text, 1.8)
