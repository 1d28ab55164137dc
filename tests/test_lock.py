# Judging, power and ten-cycle code of the lock bench

import numpy as np
import pytest

from lock import (FOLLOW, HOLD, LIMIT, MeasureError, BenchError, follow_error, ic_lines, mean_power, rail_violations,
                  quadratic_start, settled_figure)

PS = 1e-12


# --------------------------------------------------------- settled_figure
def test_figure_is_the_worst_of_the_last_cycles():
    err = np.concatenate([np.linspace(1000, 150, 20), np.full(80, 30.0)]) * PS
    err[-10] = -61 * PS
    figure, start = settled_figure(err, LIMIT, HOLD)
    assert figure == pytest.approx(61 * PS)
    assert start == 20


def test_first_window_within_the_limit_is_not_the_figure():
    # Within 100 ps for 64 cycles early, then a drift up to 140 ps at the end:
    # the run has not settled and its figure exceeds the limit.
    err = np.concatenate([np.full(70, 50.0), np.linspace(50, 140, 80)]) * PS
    figure, start = settled_figure(err, LIMIT, HOLD)
    assert figure == pytest.approx(140 * PS)
    assert start is None


def test_start_is_after_the_last_excursion():
    # one cycle over the limit inside the last 64 is the figure
    err = np.full(150, 20.0) * PS
    err[100] = 101 * PS
    figure, start = settled_figure(err, LIMIT, HOLD)
    assert start == 101
    assert figure == pytest.approx(101 * PS)

    err[100] = 20 * PS
    err[80] = -300 * PS
    assert settled_figure(err, LIMIT, HOLD) == (pytest.approx(20 * PS), 81)


def test_a_run_within_the_limit_throughout_starts_at_zero():
    figure, start = settled_figure(np.full(64, -99.0) * PS, LIMIT, HOLD)
    assert (figure, start) == (pytest.approx(99 * PS), 0)


def test_a_short_run_gives_no_figure():
    with pytest.raises(MeasureError):
        settled_figure(np.zeros(63), LIMIT, HOLD)


def test_a_nan_error_gives_no_figure():
    err = np.zeros(100)
    err[3] = np.nan
    with pytest.raises(MeasureError):
        settled_figure(err, LIMIT, HOLD)


# ------------------------------------------------------------ follow_error
def test_follow_error_at_the_last_cycle():
    fitted = np.linspace(200, 40, 10) * PS
    assert follow_error(fitted + 5 * PS, fitted, 9) == pytest.approx(5 * PS)


def test_a_loop_that_does_not_correct_is_far_from_the_fit():
    # the divider keeps counting but the error runs away: 199 -> -2000 ps
    fitted = np.linspace(199, 40, 10) * PS
    runaway = np.linspace(199, -2000, 10) * PS
    assert abs(follow_error(runaway, fitted, 9)) > FOLLOW


def test_follow_error_needs_both_runs_to_reach_the_cycle():
    with pytest.raises(MeasureError):
        follow_error(np.zeros(9), np.zeros(10), 9)
    with pytest.raises(MeasureError):
        follow_error(np.array([0, np.nan, 0]), np.zeros(3), 2)


# -------------------------------------------------------------- mean_power
def test_mean_power_of_a_steady_current():
    t = np.linspace(0, 20e-9, 201)
    i = np.full(t.size, -2e-3)              # 2 mA out of the source's + node
    assert mean_power(t, i, 1.8, 5e-9, 15e-9) == pytest.approx(3.6e-3)


def test_mean_power_averages_a_pulsed_current_over_the_window_only():
    t = np.linspace(0, 40e-9, 4001)
    i = np.where((t % 10e-9) < 5e-9, -4e-3, 0.0)
    i[t > 30e-9] = -1.0                      # outside the window
    assert mean_power(t, i, 1.0, 0.0, 30e-9) == pytest.approx(2e-3, rel=2e-3)


def test_mean_power_needs_samples():
    with pytest.raises(MeasureError):
        mean_power(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 1.8, 2.0, 3.0)


# ---------------------------------------------------------- quadratic_start
def test_start_of_a_line():
    assert quadratic_start(798.56e6, 300e6, 0.0, 800e6) == pytest.approx(1.44e6 / 300e6)


def test_start_of_a_curve_takes_the_near_root():
    f0, k, kc = 790e6, 300e6, -400e6
    d = quadratic_start(f0, k, kc, 800e6)
    assert f0 + k * d + kc * d * d == pytest.approx(800e6, abs=1.0)
    assert 0 < d < 0.05


def test_no_start_without_gain():
    with pytest.raises(BenchError):
        quadratic_start(790e6, -1.0, 0.0, 800e6)


# ---------------------------------------------------------------- ic_lines
def test_ic_lines_keeps_the_chosen_nodes(tmp_path):
    path = tmp_path / "warm.ic"
    path.write_text(".ic v(s1p) = 1.2\n.ic v(xring.vpl) = 7.7e-01\n.ic v(vdd) = 1.8\n")
    text = ic_lines(str(path), lambda n: n != "vdd")
    assert text.splitlines() == [".ic v(s1p)=1.2", ".ic v(xring.vpl)=7.7e-01"]


def test_ic_lines_with_nothing_kept_fails(tmp_path):
    path = tmp_path / "warm.ic"
    path.write_text(".ic v(vdd) = 1.8\n")
    with pytest.raises(BenchError):
        ic_lines(str(path), lambda n: n != "vdd")


# --------------------------------------------------------- rail_violations
def test_rail_violations_lists_nodes_outside_the_rails(tmp_path):
    path = tmp_path / "bias.ic"
    path.write_text(".ic v(xk.xbias.x2) = 1.8\n.ic v(xk.xbias.tb2) = -625\n.ic v(xk.xbias.g5) = -0.09\n"
                    ".ic v(xk.xbias.top) = 2.2\n")
    assert rail_violations(str(path), 1.8, 0.3) == [("xk.xbias.tb2", -625.0), ("xk.xbias.top", 2.2)]


def test_rail_violations_of_a_clean_state_is_empty(tmp_path):
    path = tmp_path / "bias.ic"
    path.write_text(".ic v(a) = 0\n.ic v(b) = 2.1\n.ic v(c) = -0.3\n")
    assert rail_violations(str(path), 1.8, 0.3) == []
