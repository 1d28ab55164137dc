# Band table, band search and VI measurements of the oscillator bench

import math
import os
import re

import pytest

from measure import (MeasureError, band_nearest, band_table, end_gain_ratios, interval_gains, kept_bands,
                     least_end, line_root, overlap_min_pct, secant_root, steps_down, vi_at, vi_margin)
import vco

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# four bands, each 100 MHz wide at the bottom of VI and 200 MHz above it
FL = [300.0, 380.0, 460.0, 540.0]
FH = [500.0, 580.0, 660.0, 740.0]


# ------------------------------------------------------------ band table
@pytest.mark.parametrize("fl, fh", [
    ([300.0], [500.0]),
    ([300.0, 400.0], [500.0]),
    ([300.0, float("nan")], [500.0, 600.0]),
    ([300.0, 400.0], [500.0, float("inf")]),
    ([0.0, 400.0], [500.0, 600.0]),
    ([300.0, 400.0], [500.0, 400.0]),
    ([300.0, 400.0], [500.0, 350.0]),
    ([[300.0, 400.0]], [[500.0, 600.0]]),
], ids=["one band", "unequal", "nan", "inf", "zero", "flat band", "falling band", "two rows"])
def test_band_table_refuses(fl, fh):
    with pytest.raises(MeasureError):
        band_table(fl, fh)


def test_overlap_of_rising_bands():
    # each pair shares 580 - 380 = 120 of a 200 MHz span
    pct, pair = overlap_min_pct(FL, FH)
    assert pct == pytest.approx(60.0)
    assert pair == 0


def test_overlap_narrower_span_and_least_pair():
    fl = [300.0, 380.0, 470.0]
    fh = [500.0, 550.0, 600.0]
    # pair 0: (500 - 380) / min(200, 170) = 70.59 %; pair 1: (550 - 470) / min(170, 130) = 61.54 %
    pct, pair = overlap_min_pct(fl, fh)
    assert pct == pytest.approx(100 * 80 / 130)
    assert pair == 1


def test_overlap_of_a_step_that_falls():
    # band 1 starts below band 0 and ends above it: they share band 0's whole span
    pct, pair = overlap_min_pct([400.0, 380.0], [600.0, 700.0])
    assert pct == pytest.approx(100.0)
    # the old form, fh(b) - fl(b + 1), would give 220 / 200 = 110 %


def test_overlap_gap_is_negative():
    # 20 MHz apart, the narrower span 180 MHz
    pct, _ = overlap_min_pct([300.0, 520.0], [500.0, 700.0])
    assert pct == pytest.approx(-100 * 20 / 180)


def test_steps_down_at_either_end():
    fl = [300.0, 320.0, 310.0, 330.0, 340.0]
    fh = [500.0, 520.0, 540.0, 530.0, 550.0]
    assert steps_down(fl, fh) == [1, 2]


def test_steps_down_counts_a_step_once():
    assert steps_down([300.0, 290.0], [500.0, 490.0]) == [0]
    assert steps_down(FL, FH) == []


def test_steps_down_refuses_bad_table():
    with pytest.raises(MeasureError):
        steps_down([300.0, float("nan")], [500.0, 600.0])


# ------------------------------------------------------------- band search
def test_kept_bands_by_margin():
    m = 14 / 256
    # 500 MHz: bottom <= 472.7, top >= 527.3
    assert kept_bands(FL, FH, 500.0, m) == [1, 2]
    # 400 MHz: bottom <= 378.1, top >= 421.9
    assert kept_bands(FL, FH, 400.0, m) == [0]
    # 700 MHz: band 3 only (740 >= 738.3)
    assert kept_bands(FL, FH, 700.0, m) == [3]
    assert kept_bands(FL, FH, 750.0, m) == []
    assert kept_bands(FL, FH, 500.0, 0.0) == [0, 1, 2]


def test_kept_bands_at_the_margin_exactly():
    assert kept_bands([450.0, 600.0], [550.0, 700.0], 500.0, 0.1) == [0]
    assert kept_bands([450.0001, 600.0], [550.0, 700.0], 500.0, 0.1) == []


@pytest.mark.parametrize("target, margin", [(0.0, 0.05), (float("nan"), 0.05), (500.0, -0.1), (500.0, 1.0)])
def test_kept_bands_refuses(target, margin):
    with pytest.raises(MeasureError):
        kept_bands(FL, FH, target, margin)


def test_band_nearest_800():
    fl = [600.0, 700.0, 790.0, 820.0]
    fh = [780.0, 900.0, 1000.0, 1100.0]
    # centres 684, 794, 889, 950 MHz: band 1 holds 800 and is nearest
    assert band_nearest(fl, fh, 800.0) == 1
    with pytest.raises(MeasureError):
        band_nearest(fl, fh, 1200.0)


# -------------------------------------------------------- VI for a target
def test_line_root():
    assert line_root(0.45, 400.0, 1.25, 600.0, 500.0) == pytest.approx(0.85)
    assert line_root(0.45, 400.0, 1.25, 600.0, 700.0) == pytest.approx(1.65)


@pytest.mark.parametrize("args", [
    (0.45, 400.0, 0.45, 600.0, 500.0),
    (0.45, 400.0, 1.25, 400.0, 500.0),
    (0.45, float("nan"), 1.25, 600.0, 500.0),
], ids=["same VI", "flat", "nan"])
def test_line_root_refuses(args):
    with pytest.raises(MeasureError):
        line_root(*args)


def test_vi_at_between_points():
    pts = [(0.45, 700.0), (0.65, 750.0), (0.85, 790.0), (1.05, 820.0), (1.25, 845.0)]
    assert vi_at(pts, 800.0) == pytest.approx(0.85 + 0.2 * 10 / 30)
    assert vi_at(list(reversed(pts)), 700.0) == pytest.approx(0.45)


@pytest.mark.parametrize("pts, target", [
    ([(0.45, 700.0), (0.65, 750.0)], 800.0),
    ([(0.45, 700.0), (0.65, 750.0)], 650.0),
    ([(0.45, 700.0), (0.65, 690.0), (0.85, 820.0)], 800.0),
    ([(0.45, 700.0)], 700.0),
    ([(0.45, 700.0), (0.45, 800.0)], 750.0),
], ids=["above", "below", "not rising", "one point", "same VI"])
def test_vi_at_refuses(pts, target):
    with pytest.raises(MeasureError):
        vi_at(pts, target)


def test_secant_root_nearest_and_bracket():
    pts = [(0.45, 400.0), (1.25, 600.0), (0.8, 480.0), (1.0, 540.0)]
    # nearest two in f: 480 and 540 MHz
    assert secant_root(pts, 500.0) == pytest.approx(0.8 + 0.2 / 3)
    # beyond the points: the line through the two nearest, 600 and 540 MHz
    assert secant_root(pts, 650.0) == pytest.approx(1.25 + 50 * 0.25 / 60)
    # a nearest pair on one side that would leave the bracket: the bracket's line instead
    pts = [(0.45, 400.0), (1.0, 590.0), (1.01, 590.1), (1.25, 612.0)]
    assert secant_root(pts, 599.0) == pytest.approx(1.01 + 8.9 * 0.24 / 21.9)
    with pytest.raises(MeasureError):
        secant_root(pts[:1], 500.0)
    with pytest.raises(MeasureError):
        secant_root([(0.45, 400.0), (1.25, float("nan"))], 500.0)


def test_secant_converges_on_a_curve():
    """The bench's secant on f = 300 + 500 v - 150 v^2 MHz finds 650 MHz
    (at v = 1) within its tolerance in three points or fewer."""
    def f(v):
        return 300 + 500 * v - 150 * v * v
    pts = [(0.45, f(0.45)), (1.25, f(1.25))]
    for runs in range(1, 5):
        v = secant_root(pts, 650.0)
        pts.append((v, f(v)))
        if abs(pts[-1][1] - 650.0) <= vco.SECANT_TOL * 650.0:
            break
    assert runs <= 3
    assert secant_root(pts, 650.0) == pytest.approx(1.0, abs=1e-3)


def test_vi_margin():
    assert vi_margin(0.85, 0.45, 1.25) == pytest.approx(0.4)
    assert vi_margin(0.5, 0.45, 1.25) == pytest.approx(0.05)
    assert vi_margin(1.3, 0.45, 1.25) == pytest.approx(-0.05)


# ------------------------------------------------------ the tuning pair's ends
CURVE = [(0.45, 300.0), (0.55, 310.0), (0.65, 330.0), (0.75, 360.0), (0.85, 400.0),
         (0.95, 435.0), (1.05, 460.0), (1.15, 475.0), (1.25, 480.0)]


def test_interval_gains_in_order_of_vi():
    gains = interval_gains(list(reversed(CURVE)))
    assert gains == pytest.approx([100.0, 200.0, 300.0, 400.0, 350.0, 250.0, 150.0, 50.0])


def test_end_gain_ratios():
    # 100 and 50 MHz/V at the ends against 400 MHz/V at 0.75 ... 0.85 V
    low, high = end_gain_ratios(CURVE)
    assert low == pytest.approx(0.25)
    assert high == pytest.approx(0.125)


def test_end_gain_ratio_of_a_falling_end():
    low, high = end_gain_ratios([(0.45, 300.0), (0.55, 299.0), (0.65, 320.0)])
    assert low == pytest.approx(-10.0 / 210.0)
    assert high == pytest.approx(1.0)


@pytest.mark.parametrize("points", [
    [(0.45, 300.0), (1.25, 480.0)],
    [(0.45, 300.0), (0.45, 310.0), (0.65, 330.0)],
    [(0.45, 300.0), (0.55, float("nan")), (0.65, 330.0)],
    [(0.45, 300.0), (0.55, 290.0), (0.65, 280.0)],
], ids=["two points", "same VI", "nan", "falling"])
def test_end_gain_ratios_refuse(points):
    with pytest.raises(MeasureError):
        end_gain_ratios(points)


def test_least_end_in_either_order():
    ratios = {0: (0.62, 0.40), 16: (0.35, 0.81), 63: (0.90, 0.55)}
    assert least_end(ratios) == (pytest.approx(0.35), 16, "low")
    assert least_end(dict(reversed(list(ratios.items())))) == (pytest.approx(0.35), 16, "low")
    # a tie goes to the lower band, then to the low end
    assert least_end({31: (0.5, 0.3), 15: (0.3, 0.7)}) == (pytest.approx(0.3), 15, "low")
    assert least_end({15: (0.7, 0.3), 31: (0.3, 0.5)}) == (pytest.approx(0.3), 15, "high")
    assert least_end({8: (0.3, 0.3)}) == (pytest.approx(0.3), 8, "low")


@pytest.mark.parametrize("ratios", [{}, {0: (0.5, float("nan"))}], ids=["none", "nan"])
def test_least_end_refuses(ratios):
    with pytest.raises(MeasureError):
        least_end(ratios)


# ------------------------------------------------------ the settled start
def state_lines(levels, skip=None):
    lines = []
    for level in levels:
        for k, node in enumerate(vco.STATE_NODES):
            if (level, node) != skip:
                lines.append("state %d %s %.6f" % (level, node, 0.01 * k + 0.1 * level))
        lines.append("settle %d period %.6g" % (level, 1e-9 * (4 - level)))
    return lines


def test_read_states_known_answer():
    lines = ["Circuit: * vco: settle_-40, -40 c", "tx = 2.5e-08"] + state_lines(range(4))
    states, periods = vco.read_states(lines, range(4), 1.8)
    assert sorted(states) == [0, 1, 2, 3]
    assert states[2]["s1p"] == pytest.approx(0.2)
    assert states[1]["xring.vtune"] == pytest.approx(0.1 + 0.01 * (len(vco.STATE_NODES) - 1))
    assert periods == {0: pytest.approx(4e-9), 1: pytest.approx(3e-9), 2: pytest.approx(2e-9),
                       3: pytest.approx(1e-9)}


@pytest.mark.parametrize("lines", [
    state_lines([0], skip=(0, "xring.kb3n")),
    state_lines([0]) + ["state 0 s1p 0.9"],
    state_lines([0]) + ["settle 0 period 2e-9"],
    [line for line in state_lines([0]) if not line.startswith("settle")],
    state_lines([0]) + ["state 0 s1p 0.9o"],
    state_lines([0]) + ["state 0 s1p"],
    state_lines([0]) + ["state 0 xring.vh 1.7"],
    state_lines([0]) + ["state 5 s1p 0.9"],
    state_lines([0]) + ["settle 0 no oscillation"],
    [line.replace("s2n 0.030000", "s2n 2.500000") for line in state_lines([0])],
    [line.replace("s2n 0.030000", "s2n nan") for line in state_lines([0])],
    [line.replace("period 4e-09", "period -4e-09") for line in state_lines([0])],
], ids=["missing node", "node twice", "period twice", "no period", "garbled", "short", "unknown node",
        "unknown level", "no oscillation", "implausible", "nan", "negative period"])
def test_read_states_refuses(lines):
    with pytest.raises(MeasureError):
        vco.read_states(lines, [0], 1.8)


def test_ic_forces_ring_plates_and_vpl_only():
    state = {n: 0.5 + 0.001 * k for k, n in enumerate(vco.STATE_NODES)}
    text = vco.ic_text(state)
    assert all(line.startswith(".ic ") for line in text.splitlines())
    forced = [item.split("=")[0][2:-1] for line in text.splitlines() for item in line.split()[1:]]
    assert forced == vco.FORCED
    assert len(forced) == 25 and "xring.vpl" in forced
    for node in ("xring.vbp", "xring.vbn", "xring.vtune"):
        assert node not in text


def test_levels_of_codes():
    assert [vco.level_of(c) for c in (0, 15, 16, 31, 32, 47, 48, 63)] == [0, 0, 1, 1, 2, 2, 3, 3]
    assert vco.GAIN_BANDS == (0, 15, 16, 31, 32, 47, 48, 63)
    assert vco.GAIN_VIS == pytest.approx([0.45 + 0.1 * k for k in range(9)])
    assert vco.GAIN_VIS[0] == vco.VI_LO and vco.GAIN_VIS[-1] == vco.VI_HI


@pytest.mark.parametrize("level", range(4))
def test_level_order_covers_the_table_once(level):
    order = vco.level_order(level)
    lo, hi = 16 * level, 16 * level + 15
    assert len(order) == len(set(order))
    for c in range(lo, hi + 1):
        assert (c, vco.VI_LO) in order and (c, vco.VI_HI) in order
    for v in vco.GAIN_VIS:
        assert (lo, v) in order and (hi, v) in order
    assert len(order) == 32 + 2 * 7
    # each point moves one code or one VI step from the one before
    for (c0, v0), (c1, v1) in zip(order[:-1], order[1:]):
        assert (abs(c1 - c0) == 1 and v1 == v0) or (c1 == c0 and abs(v1 - v0) == pytest.approx(0.1))


# ------------------------------------------------------ the bench's decks
def test_read_points_case():
    lines = open(os.path.join(CASES, "vco_points.log")).read().splitlines()
    res = vco.read_points(lines, 3, power=True)
    assert res == [(pytest.approx(798.8421754), pytest.approx(1.726154)),
                   (pytest.approx(781.0312257), pytest.approx(1.701322)),
                   (pytest.approx(816.5113390), pytest.approx(1.751007))]


@pytest.mark.parametrize("lines, power", [
    (["point 0 f_mhz 800 power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz 800 power_mw 1.7", "point 0 f_mhz 801 power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 no oscillation"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz 800 power_mw -1"], True),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz -800 power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz nan power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 2 f_mhz 800 power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz 8o0 power_mw 1.7"], False),
    (["point 0 f_mhz 800 power_mw 1.7", "point 1 f_mhz 800"], False),
], ids=["missing", "twice", "no oscillation", "no power", "negative", "nan", "out of range", "garbled",
        "short"])
def test_read_points_refuses(lines, power):
    with pytest.raises(MeasureError):
        vco.read_points(lines, 2, power)


def test_other_end():
    assert vco.other_end(-40.0) == 125.0
    assert vco.other_end(125.0) == -40.0
    assert vco.other_end(25.0) == 125.0


def test_header_at_other_temperature(tmp_path):
    hdr = tmp_path / "header.sp"
    hdr.write_text("* run at tt\n.option seed=1\n.temp -40.0\n.param vdd=1.8\n")
    path, own = vco.header_at(str(hdr), 125.0, str(tmp_path))
    assert own == -40.0
    assert open(path).read() == "* run at tt\n.option seed=1\n.temp 125\n.param vdd=1.8\n"


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=1.8\n", ".temp 25\n.temp 125\n"],
                         ids=["none", "two"])
def test_header_at_refuses(tmp_path, text):
    hdr = tmp_path / "header.sp"
    hdr.write_text(text)
    with pytest.raises(vco.BenchError):
        vco.header_at(str(hdr), 125.0, str(tmp_path))


def test_deck_sets_every_point():
    pts = [{"code": 5, "vi": 0.45, "vp": 0.45, "vddr": 1.8, "vddb": 1.8, "guess": 0.0},
           {"code": 40, "vi": 1.25, "vp": 0.85, "vddr": 1.71, "vddb": 1.71, "guess": 2e-9}]
    state = {n: 0.9 for n in vco.STATE_NODES}
    state["xring.kb4n"] = 0.123456
    text = vco.deck_text("test", "h.sp", "n.sp", 1.8, "3e-3", "table", pts, 5e-9, 9.5e-6, state)
    assert "set num_threads=1" in text
    assert "v(xring.kb4n)=0.123456" in text and "v(s1p)=0.900000" in text
    assert ".ic v(s1p)=0 v(s1n)=1.5" not in text
    assert "IBR 0 iband dc 9.5e-06" in text
    assert "xring vi vp iband b0" in text
    assert "option reltol=3e-3" in text
    for line in ("let pcode[1] = 40", "let pvi[0] = 0.45", "let pvp[1] = 0.85", "let pvr[1] = 1.71",
                 "let pguess[1] = 2e-09", "let pguess[0] = 0"):
        assert line in text
    assert "xt7 t7 vddl 0 divtap" in text
    # one period from the start, two in gain mode
    assert "let ta = 0" in text and "rise=1 td=$&tdel" in text and "rise=2" not in text
    gain = vco.deck_text("test", "h.sp", "n.sp", 1.8, "1e-3", "gain", pts, 5e-9, 9.5e-6, state)
    assert "rise=2 td=$&tdel" in gain and "avg i(vddr) from=ta to=tb" in gain
    assert "noopiter" not in text
    cold = vco.deck_text("test", "h.sp", "n.sp", 1.8, "3e-3", "table", pts, 5e-9, 9.5e-6, state, direct_op=False)
    assert "option reltol=3e-3\noption noopiter\n" in cold


def test_settle_deck_prints_every_node():
    text = vco.settle_text("settle", "h.sp", "n.sp", 1.8, 9.5e-6, [3e-9, 0, 0, 0])
    assert "set num_threads=1" in text
    assert ".ic v(s1p)=0 v(s1n)=1.5" in text
    assert "rise=last" in text and "tran $&tstep 2e-08 0 $&tstep" in text
    for node in vco.STATE_NODES:
        assert "find v(%s) at=$&tx" % node in text
        assert "state $&il %s $&q" % node in text
    assert "let lguess[0] = 3e-09" in text and "alter @vvi[dc] = 0.85" in text


# ------------------------------------------- the whole bench on stand-ins
F0, RATIO, DROP, IBTC = 300.0, 1.03, 0.9, 0.5e-3


def standin_f(code, vi, temp, tempco, vdd=1.8):
    """The stand-in ring's frequency in MHz, VP = VI (tests/cases/vco_standin.sp)."""
    return (F0 * RATIO ** code * (DROP if code >= 32 else 1) * (1 + 0.5 * vi) * (1 - tempco * (temp - 25)) * vdd / 1.8
            * (1 - IBTC * (temp - 25)))


def standin_vi(code, f, temp, tempco):
    return (f / standin_f(code, 0.0, temp, tempco) - 1) / 0.5


def standin_figures(temp, other, tempco):
    """The bench's figures on the stand-in, worked out from its formula."""
    fl = [standin_f(c, 0.45, temp, tempco) for c in range(64)]
    fh = [standin_f(c, 1.25, temp, tempco) for c in range(64)]
    span = [h - l for l, h in zip(fl, fh)]
    overlap = min((min(fh[b], fh[b + 1]) - max(fl[b], fl[b + 1])) / min(span[b], span[b + 1])
                  for b in range(63))
    holds = [b for b in range(64) if fl[b] <= 800 <= fh[b]]
    b800 = min(holds, key=lambda b: abs(math.log(math.sqrt(fl[b] * fh[b]) / 800)))
    m = 14 / 256
    misses, margins = 0, []
    for t in [50.0 * n for n in range(8, 17)]:
        kept = [b for b in range(64) if fl[b] <= t * (1 - m) and fh[b] >= t * (1 + m)]
        if kept:
            vis = [standin_vi(b, t, other, tempco) for b in kept]
            best = max(min(v - 0.45, 1.25 - v) for v in vis)
            best = max(best, -0.4)
        else:
            best = max(min(standin_vi(b, t * (1 - m), temp, tempco) - 0.45,
                           1.25 - standin_vi(b, t * (1 + m), temp, tempco)) for b in range(64))
        misses += best < 0 or not kept
        margins.append(best)
    return {"f_low_mhz": fl[0], "f_high_mhz": fh[63], "overlap_min_pct": 100 * overlap, "code_steps_down": 1,
            "band_800": b800, "v800_v": standin_vi(b800, 800, temp, tempco),
            "kvco_mhz_per_v": 0.5 * standin_f(b800, 0.0, temp, tempco), "kp_ratio": 0.4, "ring_power_mw": 1.8,
            "push_mhz_per_v": 800 / 1.8, "gain_end_ratio_min": 1.0,
            "band_hold_misses": misses, "band_hold_margin_v": min(margins),
            "band_drift_pct": 100 * (standin_f(0, 0.45, 125.0, tempco) / standin_f(0, 0.45, -40.0, tempco) - 1)}


def run_standin(tmp_path, monkeypatch, temp, tempco, f0=F0):
    netlist = tmp_path / "cells.sp"
    text = open(os.path.join(CASES, "vco_standin.sp")).read()
    netlist.write_text(text.replace("tempco=1.2e-3", "tempco=%g" % tempco).replace("f0=300e6", "f0=%ge6" % f0))
    header = tmp_path / "header.sp"
    header.write_text(open(os.path.join(CASES, "vco_standin_header.sp")).read().replace(".temp -40.0", ".temp %g" % temp))
    run = tmp_path / "run"
    run.mkdir()
    for name, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "%g" % temp), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(vco, "LANE_LOAD", os.path.join(CASES, "vco_standin_lane.sp"))
    vco.main()
    return run


def printed(text):
    return {m[0]: float(m[1]) for m in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("temp, other, tempco", [(-40.0, 125.0, 1.2e-3), (125.0, -40.0, 2.5e-3)],
                         ids=["cold, some missed", "hot, all missed"])
def test_bench_on_standin(tmp_path, monkeypatch, capsys, temp, other, tempco):
    run = run_standin(tmp_path, monkeypatch, temp, tempco)
    got = printed(capsys.readouterr().out)
    want = standin_figures(temp, other, tempco)
    assert sorted(got) == sorted(want)
    # a difference of two frequencies 3.5 % apart: 1e-5 on each is 1e-3 on the gain
    for name in ("f_low_mhz", "f_high_mhz", "ring_power_mw"):
        assert got[name] == pytest.approx(want[name], rel=1e-4), name
    for name in ("kvco_mhz_per_v", "push_mhz_per_v"):
        assert got[name] == pytest.approx(want[name], rel=2e-3), name
    # f is linear in VI: every 0.1 V interval has the same gain
    assert got["gain_end_ratio_min"] == pytest.approx(1.0, abs=2e-3)
    assert got["overlap_min_pct"] == pytest.approx(want["overlap_min_pct"], abs=0.01)
    assert got["kp_ratio"] == pytest.approx(want["kp_ratio"], abs=1e-3)
    assert got["band_drift_pct"] == pytest.approx(want["band_drift_pct"], abs=0.02)
    for name in ("v800_v", "band_hold_margin_v"):
        assert got[name] == pytest.approx(want[name], abs=1e-3), name
    for name in ("code_steps_down", "band_800", "band_hold_misses"):
        assert got[name] == want[name], name

    # the supply push starts from the level's state scaled with the supply
    def ic_of(path, node):
        return float(re.search(r"v\(%s\)=(\S+)" % re.escape(node), path.read_text()).group(1))
    b800 = int(want["band_800"])
    nominal = run / ("gain800_l%d.sp" % (b800 // 16))
    for vdd in (1.71, 1.89):
        pushed = run / ("gain800_l%d_vdd%g.sp" % (b800 // 16, vdd))
        for node in ("s1p", "s1n"):
            assert ic_of(pushed, node) == pytest.approx(ic_of(nominal, node) * vdd / 1.8, abs=2e-6)

    # the table for the plot
    rows = [line.split() for line in open(run / "tuning.csv")]
    assert rows[0] == ["code", "fl", "fh"] and len(rows) == 65
    assert float(rows[33][1]) == pytest.approx(standin_f(32, 0.45, temp, tempco), rel=1e-4)


def test_bench_stops_without_oscillation(tmp_path, monkeypatch, capsys):
    with pytest.raises(vco.BenchError, match="no oscillation"):
        run_standin(tmp_path, monkeypatch, -40.0, 1.2e-3, f0=0)
    assert " = " not in capsys.readouterr().out


def test_ngspice_keeps_its_error_stream_apart(tmp_path, monkeypatch):
    # a stand-in ngspice that writes a note to its error stream while half an
    # echoed line waits in its output buffer
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'state 0 s1p 0.8'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
                    "printf '5\\nsettle 0 period 1e-9\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", "%s:%s" % (fake.parent, os.environ["PATH"]))
    bench = vco.Bench.__new__(vco.Bench)
    bench.dir, bench.runs, bench.seconds = str(tmp_path), 0, 0.0
    seen = []
    text, rc, log = bench.ngspice("fake", "* deck\n.end\n", seen.append)
    assert rc == 0 and bench.runs == 1
    assert seen == ["state 0 s1p 0.85\n", "settle 0 period 1e-9\n"]
    assert text == seen + ["Note: Starting dynamic gmin stepping\n"]
    assert open(log).read() == "".join(text)
