#!/usr/bin/env python3
"""Bench times of a signoff run"""
import datetime
import os
import sys

BUDGET_MINUTES = 200.0
ALLOWANCE_MINUTES = 110.0
ALLOWANCE_BENCHES = ("lock", "phases", "pump", "vco")
RUN_LIMIT_MINUTES = 40.0
START_FILES = ("run.log.cmd", "command.log.cmd")


class ReportError(Exception):
    pass


def unreadable(error):
    raise ReportError("cannot read %s: %s" % (error.filename, error.strerror))


def run_folders(top):
    """Every folder spec/BENCH/RUN below top.

    A planted fault holds a whole signoff run of its own, so its runs lie
    deeper, below faults/NAME/run/spec. The fault's own folder is no run."""
    found = []
    for folder, subfolders, _ in os.walk(top, onerror=unreadable):
        if os.path.basename(os.path.dirname(os.path.dirname(folder))) == "spec":
            found.append(folder)
            subfolders[:] = []
    return found


def run_time(folder):
    """Start and end of one run, in seconds since the epoch.

    signoff writes the command file just before it starts the run, and the
    run's last write is its end."""
    try:
        starts = [os.path.getmtime(os.path.join(folder, name))
                  for name in os.listdir(folder) if name in START_FILES]
        ends = [os.path.getmtime(os.path.join(inner, name))
                for inner, _, files in os.walk(folder, onerror=unreadable) for name in files]
    except OSError as error:
        unreadable(error)
    if not starts:
        raise ReportError("run folder %s holds no %s" % (folder, " or ".join(START_FILES)))
    return min(starts), max(ends)


def read_runs(top):
    if not os.path.isdir(top):
        raise ReportError("no signoff folder %s" % top)
    runs = []
    for folder in run_folders(top):
        start, end = run_time(folder)
        runs.append((start, end, os.path.relpath(folder, top)))
    if not runs:
        raise ReportError("no bench run under %s" % top)
    return sorted(runs)


def main(argv):
    top = argv[1] if len(argv) > 1 else "build/signoff/kokloop"
    print("bench times: %s" % top, flush=True)
    try:
        runs = read_runs(top)
    except ReportError as error:
        print("bench times: %s" % error)
        return 1

    # list the runs in order of start
    first = runs[0][0]
    totals = {}
    print("  start (UTC)          after (min)  wall (min)  run")
    for start, end, label in runs:
        stamp = datetime.datetime.fromtimestamp(start, datetime.timezone.utc)
        minutes = (end - start) / 60
        print("  %s  %11.1f  %10.1f  %s"
              % (stamp.strftime("%Y-%m-%d %H:%M:%S"), (start - first) / 60, minutes, label))
        bench = label.split(os.sep)[-2]
        totals[bench] = totals.get(bench, 0.0) + minutes

    # sum the core time, one ngspice thread a run
    total = sum(totals.values())
    print("bench times: %d run%s, %.1f core-minutes" % (len(runs), "" if len(runs) == 1 else "s", total))
    for bench in sorted(totals):
        print("bench times: %-12s %7.1f core-minutes" % (bench, totals[bench]))
    print("bench times: %d cores on this machine" % os.cpu_count())

    # report runs over the limit of one run
    for start, end, label in runs:
        if (end - start) / 60 > RUN_LIMIT_MINUTES:
            print("bench times: %s took %.1f min, over the %.0f-minute limit of one run"
                  % (label, (end - start) / 60, RUN_LIMIT_MINUTES))

    # report the allowance of today's benches, their own runs without faults
    rc = 0
    own = {}
    for start, end, label in runs:
        bench = label.split(os.sep)[-2]
        if not label.startswith("faults" + os.sep) and bench in ALLOWANCE_BENCHES:
            own[bench] = own.get(bench, 0.0) + (end - start) / 60
    names = ", ".join(ALLOWANCE_BENCHES)
    missing = [bench for bench in ALLOWANCE_BENCHES if bench not in own]
    if missing:
        print("bench times: no run of %s, so the %.0f core-minute allowance of %s cannot be checked"
              % (", ".join(missing), ALLOWANCE_MINUTES, names))
        rc = 1
    else:
        allowed = sum(own.values())
        print("bench times: %s: %.1f core-minutes against an allowance of %.0f"
              % (names, allowed, ALLOWANCE_MINUTES))
        # Over the allowance is printed and stands in the pending list
        # (ci-time) until the benches fit; it does not stop CI.
        if allowed > ALLOWANCE_MINUTES:
            print("bench times: %.1f core-minutes, over the %.0f core-minute allowance of %s (pending: ci-time)"
                  % (allowed, ALLOWANCE_MINUTES, names))

    # report the budget of every run
    if total > BUDGET_MINUTES:
        print("bench times: %.1f core-minutes, over the %.0f core-minute budget (pending: ci-time)"
              % (total, BUDGET_MINUTES))
    return rc

if __name__ == "__main__":
    sys.exit(main(sys.argv))
