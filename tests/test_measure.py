# Measurement code of the benches

import math
import subprocess

import numpy as np
import pytest

from measure import (MeasureError, crossings, fundamental, held_from, integral,
                     pair_errors, read_raw, read_wrdata, slope, spur_dbc)

PS = 1e-12
NS = 1e-9


def write_wrdata(path, text):
    path.write_text(text)
    return str(path)


def write_raw(path, names, columns, flags="real", cut=0):
    """An ngspice binary raw file of one plot, cut bytes short at its end."""
    head = ["Title: test deck",
            "Date: Thu Jan  1 00:00:00  1970",
            "Plotname: Transient Analysis",
            "Flags: %s" % flags,
            "No. Variables: %d" % len(names),
            "No. Points: %d" % len(columns[0]),
            "Variables:"]
    head += ["\t%d\t%s\t%s" % (i, n, "time" if i == 0 else "voltage") for i, n in enumerate(names)]
    body = np.column_stack(columns).astype(np.float64).tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return str(path)


# ------------------------------------------------------------ read_wrdata
WRDATA = (" time            v(ref)          v(div)          \n"
          " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
          " 1.00000000e-10  9.00000000e-01  1.75000000e+00 \n"
          " 2.50000000e-10  1.80000000e+00 -2.50000000e-02 \n")


def test_wrdata_columns_by_name(tmp_path):
    w = read_wrdata(write_wrdata(tmp_path / "a.dat", WRDATA))
    assert sorted(w) == ["time", "v(div)", "v(ref)"]
    assert np.allclose(w["time"], [0, 1e-10, 2.5e-10], rtol=0, atol=1e-22)
    assert np.allclose(w["v(ref)"], [0, 0.9, 1.8])
    assert np.allclose(w["v(div)"], [1.8, 1.75, -0.025])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "none.dat"))


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("text", [
    "",
    WRDATA.split("\n", 1)[1],
    WRDATA.split("\n", 1)[0] + "\n",
    WRDATA + " 3.0e-10  1.8  garbage \n",
    WRDATA + " 3.0e-10  1.8 \n",
    WRDATA + " 3.0e-10  1.8  nan \n",
    WRDATA + " 2.0e-10  1.8  0.0 \n",
    " time v(ref)\n 0 0\n",
    " v(ref) time\n 0 0\n 1 1\n",
], ids=["empty", "no header", "header only", "non-numeric row", "short row",
        "nan", "time backwards", "one row", "time not first"])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write_wrdata(tmp_path / "bad.dat", text))


# --------------------------------------------------------------- read_raw
RAW_T = np.array([0.0, 1e-9, 2e-9, 4e-9])
RAW_A = np.array([0.0, 0.5, 1.25, -0.75])
RAW_B = np.array([1e-3, -2e-3, 3e-3, 0.0])


def test_raw_point_by_point(tmp_path):
    w = read_raw(write_raw(tmp_path / "a.raw", ["time", "V(OUT)", "i(vdd)"], [RAW_T, RAW_A, RAW_B]))
    assert sorted(w) == ["i(vdd)", "time", "v(out)"]
    assert np.array_equal(w["time"], RAW_T)
    assert np.array_equal(w["v(out)"], RAW_A)
    assert np.array_equal(w["i(vdd)"], RAW_B)


def test_raw_keeps_first_plot_only(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(out)"], [RAW_T, RAW_A])
    with open(path, "ab") as f:
        f.write(b"Title: second plot\n")
    assert np.array_equal(read_raw(path)["v(out)"], RAW_A)


def test_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("cut", [4, 8, 8 * 3, 8 * 3 * 4 - 1])
def test_raw_truncated(tmp_path, cut):
    path = write_raw(tmp_path / "cut.raw", ["time", "v(out)", "v(in)"], [RAW_T, RAW_A, RAW_B], cut=cut)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_complex(tmp_path):
    path = write_raw(tmp_path / "ac.raw", ["frequency", "v(out)"], [RAW_T, RAW_A], flags="complex")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_not_transient(tmp_path):
    path = write_raw(tmp_path / "dc.raw", ["v-sweep", "v(out)"], [RAW_T, RAW_A])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_not_finite(tmp_path):
    path = write_raw(tmp_path / "nan.raw", ["time", "v(out)"], [RAW_T, np.array([0, 1, np.nan, 1])])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_ascii(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n0\t0\n\t0\n1\t1e-9\n\t1\n")
    with pytest.raises(MeasureError):
        read_raw(str(path))


@pytest.mark.parametrize("change", [
    ("No. Variables: 3", "No. Variables: 4"),
    ("No. Variables: 3", "No. Variables: three"),
    ("No. Points: 4", "No. Points: "),
    ("No. Points: 4\n", ""),
    ("\t2\tv(in)\tvoltage\n", "\t2\n"),
], ids=["count", "word count", "no points", "points line lost", "name lost"])
def test_raw_garbled_header(tmp_path, change):
    path = write_raw(tmp_path / "a.raw", ["time", "v(out)", "v(in)"], [RAW_T, RAW_A, RAW_B])
    data = open(path, "rb").read()
    old, new = (s.encode() for s in change)
    assert old in data
    open(path, "wb").write(data.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(path)


RC_DECK = """rc step into 1 k and 1 n
V1 in 0 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
set filetype=binary
set wr_singlescale
set wr_vecnames
tran 10n 6u 0 10n
write rc.raw v(out)
wrdata rc.dat v(out)
quit
.endc
.end
"""


def test_ngspice_rc_step(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    w = read_raw(str(tmp_path / "rc.raw"))
    t, v = w["time"], w["v(out)"]
    assert t[-1] == pytest.approx(6e-6)

    # compare with the ramp's exact response, tau = 1 us
    tau, td, tr = 1e-6, 1e-6, 1e-9
    after = t >= td + tr
    exact = 1 - tau / tr * math.expm1(tr / tau) * np.exp(-(t[after] - td) / tau)
    assert np.max(abs(v[after] - exact)) < 1e-4
    assert np.max(abs(v[t <= td])) < 1e-9
    assert np.interp(td + tau, t, v) == pytest.approx(1 - math.exp(-1), abs=1e-3)

    # read the same run's wrdata, printed to eight digits
    w = read_wrdata(str(tmp_path / "rc.dat"))
    assert np.allclose(w["time"], t, rtol=1e-7, atol=0)
    assert np.allclose(w["v(out)"], v, rtol=1e-7, atol=1e-12)


# -------------------------------------------------------------- crossings
F = 1e6
PHASE = 0.3
T_SINE = np.linspace(0, 5e-6, 5001)
SINE = np.sin(2 * math.pi * F * T_SINE + PHASE)


def test_crossings_rising_zero():
    k = np.arange(1, 6)
    expected = (2 * math.pi * k - PHASE) / (2 * math.pi * F)
    assert np.allclose(crossings(T_SINE, SINE, 0.0), expected, rtol=0, atol=1 * PS)


def test_crossings_falling_zero():
    k = np.arange(0, 5)
    expected = ((2 * k + 1) * math.pi - PHASE) / (2 * math.pi * F)
    assert np.allclose(crossings(T_SINE, SINE, 0.0, rising=False), expected, rtol=0, atol=1 * PS)


def test_crossings_level_off_centre():
    k = np.arange(0, 5)
    rising = (math.pi / 6 + 2 * math.pi * k - PHASE) / (2 * math.pi * F)
    falling = (5 * math.pi / 6 + 2 * math.pi * k - PHASE) / (2 * math.pi * F)
    assert np.allclose(crossings(T_SINE, SINE, 0.5), rising, rtol=0, atol=5 * PS)
    assert np.allclose(crossings(T_SINE, SINE, 0.5, rising=False), falling, rtol=0, atol=5 * PS)


def test_crossings_interpolated_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert np.allclose(crossings(t, v, 0.45), [0.25])
    assert np.allclose(crossings(t, v, 0.45, rising=False), [2.75])


def test_crossings_sample_on_level_counted_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert np.allclose(crossings(t, v, 0.9), [1.0])
    assert np.allclose(crossings(t, v, 0.9, rising=False), [3.0])


def test_crossings_none_is_empty():
    assert crossings(T_SINE, SINE, 1.5).size == 0


@pytest.mark.parametrize("t, v", [([0.0], [1.0]), ([0.0, 1.0, 2.0], [0.0, 1.0])])
def test_crossings_bad_vectors(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# ------------------------------------------------------------ pair_errors
TREF = 5 * NS + 20 * NS * np.arange(10)


def test_pair_div_late_is_positive():
    assert np.allclose(pair_errors(TREF, TREF + 30 * PS, 20 * NS), 30 * PS, rtol=0, atol=1e-3 * PS)


def test_pair_div_early_is_negative():
    assert np.allclose(pair_errors(TREF, TREF - 30 * PS, 20 * NS), -30 * PS, rtol=0, atol=1e-3 * PS)


def test_pair_nearest_before_or_after():
    tref = np.array([100 * NS])
    assert pair_errors(tref, np.array([93, 109]) * NS, 20 * NS)[0] == pytest.approx(-7 * NS)
    assert pair_errors(tref, np.array([91, 107]) * NS, 20 * NS)[0] == pytest.approx(7 * NS)


def test_pair_each_ref_edge_in_order():
    shifts = np.array([-30, 40, -10, 250, -900]) * PS
    tref = TREF[:5]
    tdiv = np.sort(tref + shifts)
    assert np.allclose(pair_errors(tref, tdiv, 20 * NS), shifts, rtol=0, atol=1e-3 * PS)


def test_pair_ref_outside_div_span():
    tdiv = np.array([40, 60]) * NS
    err = pair_errors(np.array([38, 63]) * NS, tdiv, 20 * NS)
    assert np.allclose(err, np.array([2, -3]) * NS)
    assert pair_errors(np.array([38]) * NS, np.array([41]) * NS, 20 * NS)[0] == pytest.approx(3 * NS)


def test_pair_missing_div_cycle():
    tdiv = np.delete(TREF + 30 * PS, 4)
    with pytest.raises(MeasureError):
        pair_errors(TREF, tdiv, 20 * NS)


def test_pair_half_period_is_too_far():
    with pytest.raises(MeasureError):
        pair_errors(TREF, TREF + 10 * NS, 20 * NS)


@pytest.mark.parametrize("tref, tdiv, period", [
    ([], [1e-9], 20e-9),
    ([1e-9], [], 20e-9),
    ([1e-9], [1e-9], 0.0),
    ([1e-9], [1e-9], float("nan")),
], ids=["no REF", "no DIV", "zero period", "nan period"])
def test_pair_bad_input(tref, tdiv, period):
    with pytest.raises(MeasureError):
        pair_errors(tref, tdiv, period)


# -------------------------------------------------------------- held_from
def test_held_late():
    err = np.array([900, -400, 60, 8, -9, 10, 2]) * PS
    assert held_from(err, 10 * PS, 3) == 3


def test_held_early():
    err = np.array([3, -9, 10, 2, 400, -600, 30]) * PS
    assert held_from(err, 10 * PS, 3) == 0


def test_held_broken_run_starts_again():
    err = np.array([1, 2, 11, 1, 2, 3]) * PS
    assert held_from(err, 10 * PS, 3) == 3
    assert held_from(-err, 10 * PS, 3) == 3


def test_held_never():
    err = np.array([1, 2, 11, 1, 2, -11, 1]) * PS
    assert held_from(err, 10 * PS, 3) is None


@pytest.mark.parametrize("err", [
    [float("nan"), 1e-12, 1e-12, 1e-12],
    [1e-12, 1e-12, 1e-12, float("inf")],
], ids=["nan first", "inf after the hold"])
def test_held_not_finite(err):
    with pytest.raises(MeasureError):
        held_from(err, 10 * PS, 3)


def test_held_needs_a_hold():
    with pytest.raises(MeasureError):
        held_from([1e-12, 1e-12], 10 * PS, 0)


# ------------------------------------------------------------------ slope
def test_slope_known_line():
    x = np.array([-40, -10, 5, 40]) * PS
    assert slope(x, 2.5e-3 * x - 1e-15) == pytest.approx(2.5e-3)
    assert slope(x, -0.5 * x + 3 * PS) == pytest.approx(-0.5)


def test_slope_order_free():
    x = np.array([3.0, 1.0, 2.0, 0.0])
    assert slope(x, 7 * x + 1) == pytest.approx(7)
    assert slope(x[::-1], (7 * x + 1)[::-1]) == pytest.approx(7)


@pytest.mark.parametrize("x, y", [
    ([1.0], [2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0]),
], ids=["one point", "one x", "unequal lengths", "nan"])
def test_slope_bad_input(x, y):
    with pytest.raises(MeasureError):
        slope(x, y)


# --------------------------------------------------------------- integral
T_RUN = np.linspace(0, 10e-6, 10001)


def test_integral_constant_current():
    i = np.full(T_RUN.size, 2e-3)
    assert integral(T_RUN, i, 1e-6, 4e-6) == pytest.approx(6e-9, rel=1e-9)
    assert integral(T_RUN, -i, 1e-6, 4e-6) == pytest.approx(-6e-9, rel=1e-9)


def test_integral_ends_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 4.0, 6.0])
    assert integral(t, y, 0.5, 2.5) == pytest.approx(6.0)
    assert integral(t, y, 0.25, 0.75) == pytest.approx(0.5)


def test_integral_half_sine_charge():
    w = 2 * math.pi * 1e6
    i = 1e-3 * np.sin(w * T_RUN)
    assert integral(T_RUN, i, 0, math.pi / w) == pytest.approx(2e-3 / w, rel=1e-5)
    assert integral(T_RUN, i, math.pi / w, 2 * math.pi / w) == pytest.approx(-2e-3 / w, rel=1e-5)


@pytest.mark.parametrize("a, b", [(-1e-9, 1e-6), (1e-6, 10.001e-6), (2e-6, 2e-6), (3e-6, 2e-6)],
                         ids=["before the run", "after the run", "empty", "reversed"])
def test_integral_outside_run(a, b):
    with pytest.raises(MeasureError):
        integral(T_RUN, np.ones(T_RUN.size), a, b)


def test_integral_not_finite():
    y = np.ones(T_RUN.size)
    y[5000] = np.nan
    with pytest.raises(MeasureError):
        integral(T_RUN, y, 1e-6, 9e-6)


def test_integral_unequal_vectors():
    with pytest.raises(MeasureError):
        integral(T_RUN, np.ones(T_RUN.size - 1), 1e-6, 9e-6)


# ------------------------------------------------------------ fundamental
FREF = 50e6
T_RIPPLE = np.linspace(0, 100 * NS, 20001)


def test_fundamental_amplitude():
    w = 2 * math.pi * FREF
    y = (0.85 + 2e-3 * np.cos(w * T_RIPPLE + 1.1)
         + 5e-3 * np.cos(2 * w * T_RIPPLE) + 3e-3 * np.sin(3 * w * T_RIPPLE + 0.4))
    for start in (0.0, 13.7 * NS, 80 * NS):
        assert fundamental(T_RIPPLE, y, start, FREF) == pytest.approx(2e-3, rel=1e-3)


def test_fundamental_absent():
    w = 2 * math.pi * FREF
    y = 0.85 + 5e-3 * np.cos(2 * w * T_RIPPLE)
    assert fundamental(T_RIPPLE, y, 10 * NS, FREF) < 1e-7


@pytest.mark.parametrize("start, freq", [(-1 * NS, FREF), (81 * NS, FREF), (0.0, 0.0), (50 * NS, -FREF)],
                         ids=["before the run", "past the run", "zero frequency", "negative frequency"])
def test_fundamental_bad_period(start, freq):
    with pytest.raises(MeasureError):
        fundamental(T_RIPPLE, np.ones(T_RIPPLE.size), start, freq)


def test_fundamental_not_finite():
    y = np.ones(T_RIPPLE.size)
    y[3000] = np.inf
    with pytest.raises(MeasureError):
        fundamental(T_RIPPLE, y, 10 * NS, FREF)


# --------------------------------------------------------------- spur_dbc
def test_spur_narrow_band_fm():
    assert spur_dbc(1e3, 50e6) == pytest.approx(-100.0, abs=1e-9)
    assert spur_dbc(10e3, 50e6) == pytest.approx(-80.0, abs=1e-9)
    assert spur_dbc(2e3, 50e6) - spur_dbc(1e3, 50e6) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("df1, fref", [
    (0.0, 50e6), (-1e3, 50e6), (float("nan"), 50e6), (float("inf"), 50e6),
    (1e3, 0.0), (1e3, float("inf")), (1e3, float("nan")),
], ids=["no deviation", "negative", "nan", "inf", "no fref", "inf fref", "nan fref"])
def test_spur_unmeasured(df1, fref):
    with pytest.raises(MeasureError):
        spur_dbc(df1, fref)

