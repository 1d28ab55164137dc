# Bench-time report

import datetime
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "bench_times.py")
T0 = datetime.datetime(2026, 12, 1, 8, 0, 0, tzinfo=datetime.timezone.utc).timestamp()
MINUTE = 60.0


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def deck_run(top, relative, start, minutes):
    """A deck run as signoff leaves it, start and length in minutes from T0."""
    folder = top / relative
    touch(folder / "run.sp", T0 + start * MINUTE - 0.5)
    touch(folder / "run.log.cmd", T0 + start * MINUTE)
    touch(folder / "run.log", T0 + (start + minutes) * MINUTE)


def command_run(top, relative, start, minutes):
    """A command run, with the files of its own simulations."""
    folder = top / relative
    touch(folder / "command.log.cmd", T0 + start * MINUTE)
    touch(folder / "pump_v0850_run1.sp", T0 + (start + 1) * MINUTE)
    touch(folder / "pump_v0850_run1.raw", T0 + (start + minutes) * MINUTE)
    touch(folder / "command.log", T0 + (start + minutes) * MINUTE - 2)


def report(top):
    done = subprocess.run([sys.executable, SCRIPT, str(top)], capture_output=True, text=True, timeout=30)
    assert done.stderr == ""
    return done.returncode, done.stdout


def run_lines(text):
    """(start stamp, after, wall, folder) of each listed run."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0][:2] == "20":
            rows.append((words[0] + " " + words[1], float(words[2]), float(words[3]), words[4]))
    return rows


def bench_totals(text):
    """Core-minutes of each bench, as printed."""
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["bench", "times:"] and words[4] == "core-minutes":
            totals[words[2]] = float(words[3])
    return totals


@pytest.fixture
def build(tmp_path):
    top = tmp_path / "kokloop"
    command_run(top, "spec/lock/tt", 0, 50)
    command_run(top, "spec/pump/tt", 1, 20)
    deck_run(top, "spec/vco/tt", 2, 5)
    deck_run(top, "spec/vco/ss", 3, 7.5)
    (top / "spec" / "values.csv").write_text("bench,figure\n")
    (top / "report.json").write_text("{}\n")
    return top


def test_known_totals(build):
    rc, text = report(build)
    assert rc == 1
    assert run_lines(text) == [
        ("2026-12-01 08:00:00", 0.0, 50.0, "spec/lock/tt"),
        ("2026-12-01 08:01:00", 1.0, 20.0, "spec/pump/tt"),
        ("2026-12-01 08:02:00", 2.0, 5.0, "spec/vco/tt"),
        ("2026-12-01 08:03:00", 3.0, 7.5, "spec/vco/ss"),
    ]
    assert "4 runs, 82.5 core-minutes" in text
    assert bench_totals(text) == {"lock": 50.0, "pump": 20.0, "vco": 12.5}
    assert "%d cores on this machine" % os.cpu_count() in text
    assert "spec/lock/tt took 50.0 min, over the 40-minute limit of one run" in text
    assert "spec/pump/tt took" not in text
    assert "budget" not in text
    assert "no run of phases, so the 110 core-minute allowance of lock, phases, pump, vco cannot be checked" in text


@pytest.mark.parametrize("first, second", [("spec/vco/ff", "spec/vco/ss"), ("spec/vco/ss", "spec/vco/ff")])
def test_order_of_start(tmp_path, first, second):
    deck_run(tmp_path, second, 10, 4)
    deck_run(tmp_path, first, 4, 3)
    rc, text = report(tmp_path)
    assert [(row[1], row[3]) for row in run_lines(text)] == [(0.0, first), (6.0, second)]
    assert "2 runs, 7.0 core-minutes" in text


def test_fault_run_counted_once(build):
    wrapper = build / "faults" / "short_pump"
    touch(wrapper / "patch.log.cmd", T0 + 60 * MINUTE)
    touch(wrapper / "run.log.cmd", T0 + 61 * MINUTE)
    command_run(wrapper, "run/spec/pump/tt", 62, 12)
    touch(wrapper / "run" / "report.json", T0 + 75 * MINUTE)
    touch(wrapper / "run.log", T0 + 75 * MINUTE)
    rc, text = report(build)
    rows = run_lines(text)
    assert len(rows) == 5
    assert rows[-1] == ("2026-12-01 09:02:00", 62.0, 12.0, "faults/short_pump/run/spec/pump/tt")
    assert "5 runs, 94.5 core-minutes" in text
    assert bench_totals(text) == {"lock": 50.0, "pump": 32.0, "vco": 12.5}


@pytest.fixture
def today(tmp_path):
    """Every bench of the allowance, 95.5 core-minutes, and the logic."""
    top = tmp_path / "kokloop"
    command_run(top, "spec/lock/tt", 0, 17.5)
    command_run(top, "spec/pump/tt", 1, 30)
    command_run(top, "spec/vco/tt", 2, 20)
    command_run(top, "spec/phases/tt", 3, 28)
    command_run(top, "spec/logic/tt", 4, 1.5)
    return top


def test_within_allowance(today):
    rc, text = report(today)
    assert rc == 0
    assert "lock, phases, pump, vco: 95.5 core-minutes against an allowance of 110" in text
    assert "over the" not in text


def test_over_allowance_is_reported(today):
    deck_run(today, "spec/phases/tt_sample_1", 5, 15)
    rc, text = report(today)
    assert rc == 0
    assert "110.5 core-minutes, over the 110 core-minute allowance of lock, phases, pump, vco" in text
    assert "budget" not in text


def test_fault_runs_outside_allowance(today):
    command_run(today / "faults" / "short_pump", "run/spec/pump/tt", 40, 30)
    rc, text = report(today)
    assert rc == 0
    assert "127.0 core-minutes" in text
    assert "lock, phases, pump, vco: 95.5 core-minutes against an allowance of 110" in text


def test_over_budget_is_reported(today):
    for k in range(4):
        deck_run(today, "spec/logic/tt_sample_%d" % k, 5 + k, 30)
    rc, text = report(today)
    assert rc == 0
    assert "9 runs, 217.0 core-minutes" in text
    assert "217.0 core-minutes, over the 200 core-minute budget" in text
    assert "95.5 core-minutes against an allowance of 110" in text
    assert "over the 110" not in text


def test_missing_folder(tmp_path):
    rc, text = report(tmp_path / "none")
    assert rc == 1
    assert "no signoff folder" in text
    assert "core-minutes" not in text


def test_empty_folder(tmp_path):
    rc, text = report(tmp_path)
    assert rc == 1
    assert "no bench run" in text


def test_folder_without_runs(tmp_path):
    (tmp_path / "spec" / "vco").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text("bench,figure\n")
    rc, text = report(tmp_path)
    assert rc == 1
    assert "no bench run" in text


def test_run_folder_without_command_file(build):
    touch(build / "spec" / "phases" / "tt" / "run.log", T0 + 9 * MINUTE)
    rc, text = report(build)
    assert rc == 1
    assert "spec/phases/tt holds no run.log.cmd or command.log.cmd" in text
    assert "core-minutes" not in text
