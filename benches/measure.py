"""Measurements of the signoff benches"""
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- readers
def read_wrdata(path):
    """ngspice wrdata written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError("no data file %s" % path)
    with open(path) as f:
        names = f.readline().split()
    if len(names) < 2 or names[0] != "time":
        raise MeasureError("%s has no header row of vector names" % path)
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise MeasureError("%s holds an unreadable row: %s" % (path, e))
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError("%s has %d rows of %d columns for %d names"
                           % (path, data.shape[0], data.shape[1], len(names)))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds a value that is not finite" % path)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    return {n: data[:, i] for i, n in enumerate(names)}


def read_raw(path):
    """ngspice binary raw file of a transient (real vectors), names in lower case."""
    if not os.path.exists(path):
        raise MeasureError("no raw file %s" % path)
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise MeasureError("%s is not a binary raw file" % path)
    head = data[:i].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError("%s holds complex data" % path)
        try:
            if line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                in_vars = True
            elif in_vars and line.strip():
                names.append(line.split()[1].lower())
        except (ValueError, IndexError):
            raise MeasureError("unreadable raw header line %r in %s" % (line, path))
    if nvar is None or npts is None or nvar < 1 or len(names) != nvar:
        raise MeasureError("unreadable raw header in %s" % path)

    # Read only the first plot's values: a cut file or a second plot after
    # them leaves a length that is not a whole number of values.
    body = data[i + 8:]
    if npts < 2 or len(body) < 8 * nvar * npts:
        raise MeasureError("short raw file %s" % path)
    arr = np.frombuffer(body, dtype=np.float64, count=nvar * npts).reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise MeasureError("%s holds a value that is not finite" % path)
    if names[0] != "time":
        raise MeasureError("%s is not a transient (first vector %s)" % (path, names[0]))
    return {n: arr[:, j] for j, n in enumerate(names)}


# ------------------------------------------------------------------ edges
def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need two equal vectors of two points or more")
    a, b = v[:-1] - level, v[1:] - level
    if rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def pair_errors(tref, tdiv, period):
    """DIV minus REF for each REF edge, paired with the DIV edge nearest it.

    Positive: DIV lags REF. A REF edge with no DIV edge within half a period
    (a slipped or missing cycle) is an error, not a large figure."""
    tref = np.asarray(tref, dtype=float)
    tdiv = np.asarray(tdiv, dtype=float)
    if tref.size == 0 or tdiv.size == 0:
        raise MeasureError("no REF or no DIV edge to pair")
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError("no reference period (%g s) to pair edges in" % period)
    j = np.clip(np.searchsorted(tdiv, tref), 1, tdiv.size - 1) if tdiv.size > 1 else np.zeros(tref.size, int)
    if tdiv.size > 1:
        left, right = tdiv[j - 1], tdiv[j]
        near = np.where(abs(left - tref) <= abs(right - tref), left, right)
    else:
        near = np.full(tref.size, tdiv[0])
    err = near - tref
    bad = np.nonzero(abs(err) >= period / 2)[0]
    if bad.size:
        raise MeasureError("REF edge %d at %.4g s has no DIV edge within half a period"
                           % (bad[0], tref[bad[0]]))
    return err


def held_from(err, limit, hold):
    """First index from which `hold` errors in a row lie within +-limit, or None."""
    err = np.asarray(err, dtype=float)
    if hold < 1:
        raise MeasureError("a hold of %r cycles holds nothing" % hold)

    # check every error, also those after the hold is met
    bad = np.nonzero(~np.isfinite(err))[0]
    if bad.size:
        raise MeasureError("phase error %d is not finite" % bad[0])

    run = 0
    for i, e in enumerate(err):
        run = run + 1 if abs(e) <= limit else 0
        if run == hold:
            return i - hold + 1
    return None


def slope(x, y):
    """Least-squares slope of y over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise MeasureError("a slope needs two distinct points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a slope through a point that is not finite")
    return float(np.polyfit(x, y, 1)[0])


# ------------------------------------------------------- charge and ripple
def integral(t, y, a, b):
    """Trapezoid integral of y over [a, b], y interpolated at both ends."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise MeasureError("an integral needs two equal vectors of two points or more")
    if not (t[0] <= a < b <= t[-1]):
        raise MeasureError("integral over %.4g...%.4g s lies outside the run %.4g...%.4g s"
                           % (a, b, t[0], t[-1]))
    i0, i1 = np.searchsorted(t, a, side="right"), np.searchsorted(t, b, side="left")
    tt = np.concatenate(([a], t[i0:i1], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    q = float(np.trapezoid(yy, tt))
    if not math.isfinite(q):
        raise MeasureError("integral over %.4g...%.4g s is not finite" % (a, b))
    return q


def fundamental(t, y, a, freq, points=4000):
    """Amplitude of y's component at freq over the one period from a."""
    t = np.asarray(t, dtype=float)
    if not (freq > 0 and math.isfinite(freq)):
        raise MeasureError("no frequency (%g Hz) to take a fundamental at" % freq)
    b = a + 1.0 / freq
    if not (t[0] <= a and b <= t[-1]):
        raise MeasureError("the period %.4g...%.4g s lies outside the run" % (a, b))
    ts = a + (b - a) * np.arange(points) / points
    ys = np.interp(ts, t, y)
    if not np.all(np.isfinite(ys)):
        raise MeasureError("the period %.4g...%.4g s holds a value that is not finite" % (a, b))
    ys = ys - ys.mean()
    return float(2 * abs(np.mean(ys * np.exp(-2j * math.pi * freq * (ts - a)))))


def spur_dbc(df1, fref):
    """Reference sideband of narrow-band FM whose frequency deviation at fref
    has amplitude df1: beta = df1/fref, each sideband beta/2 of the carrier."""
    if not (df1 > 0 and math.isfinite(df1)) or not (fref > 0 and math.isfinite(fref)):
        raise MeasureError("no frequency deviation at fref (%g Hz): the spur was not measured" % df1)
    return 20 * math.log10(df1 / (2 * fref))


# ------------------------------------------------------------- band table
def band_table(fl, fh):
    """Checked arrays of a band table: each code's frequency at the bottom and
    at the top of VI's range. Every band must rise over VI."""
    fl = np.asarray(fl, dtype=float)
    fh = np.asarray(fh, dtype=float)
    if fl.ndim != 1 or fl.shape != fh.shape or fl.size < 2:
        raise MeasureError("a band table needs two equal rows of two bands or more")
    if not (np.all(np.isfinite(fl)) and np.all(np.isfinite(fh))):
        raise MeasureError("a band table holds a frequency that is not finite")
    if np.any(fl <= 0):
        raise MeasureError("band %d has no frequency at the bottom of VI" % np.nonzero(fl <= 0)[0][0])
    low = np.nonzero(fh <= fl)[0]
    if low.size:
        raise MeasureError("band %d does not rise over VI (%.4g to %.4g)" % (low[0], fl[low[0]], fh[low[0]]))
    return fl, fh


def overlap_min_pct(fl, fh):
    """Least overlap of adjacent bands, as a share of the narrower band's
    span, in %, and the lower code of that pair. The overlap of b and b + 1
    is min(fh) - max(fl) of the two, so a step whose frequency falls counts
    only what the two spans share."""
    fl, fh = band_table(fl, fh)
    span = fh - fl
    share = (np.minimum(fh[:-1], fh[1:]) - np.maximum(fl[:-1], fl[1:])) / np.minimum(span[:-1], span[1:])
    b = int(np.argmin(share))
    return 100 * float(share[b]), b


def steps_down(fl, fh):
    """Code steps b -> b + 1 whose frequency falls at either end of VI, by b."""
    fl, fh = band_table(fl, fh)
    return [b for b in range(fl.size - 1) if fl[b + 1] < fl[b] or fh[b + 1] < fh[b]]


def kept_bands(fl, fh, target, margin):
    """Bands that a search with this margin can keep for target: the bottom
    of VI at or below target * (1 - margin), the top at or above
    target * (1 + margin)."""
    fl, fh = band_table(fl, fh)
    if not (target > 0 and math.isfinite(target)):
        raise MeasureError("no target frequency (%r)" % target)
    if not 0 <= margin < 1:
        raise MeasureError("a margin of %r of the target keeps nothing" % margin)
    return [b for b in range(fl.size) if fl[b] <= target * (1 - margin) and fh[b] >= target * (1 + margin)]


def band_nearest(fl, fh, f):
    """The band whose span holds f with its geometric centre nearest f."""
    fl, fh = band_table(fl, fh)
    inside = np.nonzero((fl <= f) & (fh >= f))[0]
    if inside.size == 0:
        raise MeasureError("no band holds %.4g" % f)
    return int(min(inside, key=lambda b: (abs(math.log(math.sqrt(fl[b] * fh[b]) / f)), b)))


# ---------------------------------------------------------- VI for a target
def line_root(v0, f0, v1, f1, target):
    """VI where the line through two measured points reaches target."""
    vals = (v0, f0, v1, f1, target)
    if not all(math.isfinite(x) for x in vals):
        raise MeasureError("a line through a point that is not finite")
    if v0 == v1 or f0 == f1:
        raise MeasureError("no line through (%.4g, %.4g) and (%.4g, %.4g)" % (v0, f0, v1, f1))
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def vi_at(points, target):
    """VI where f reaches target, by straight lines between measured (VI, f)
    points whose f rises with VI; target must lie within them."""
    pts = sorted(points)
    if len(pts) < 2:
        raise MeasureError("VI for a target needs two measured points or more")
    v = [p[0] for p in pts]
    f = [p[1] for p in pts]
    if not all(math.isfinite(x) for x in v + f):
        raise MeasureError("a measured point is not finite")
    for k in range(len(pts) - 1):
        if not (v[k + 1] > v[k] and f[k + 1] > f[k]):
            raise MeasureError("f does not rise with VI between %.4g and %.4g V" % (v[k], v[k + 1]))
    if not f[0] <= target <= f[-1]:
        raise MeasureError("%.4g lies outside the measured %.4g ... %.4g" % (target, f[0], f[-1]))
    for k in range(len(pts) - 1):
        if f[k] <= target <= f[k + 1]:
            return line_root(v[k], f[k], v[k + 1], f[k + 1], target)


def secant_root(points, target):
    """Next VI of a secant on measured (VI, f) points: the line through the
    two nearest target in f. When target lies between measured points and
    that line's root falls outside them, the line through the nearest point
    on each side instead."""
    if len(points) < 2:
        raise MeasureError("a secant needs two measured points")
    if not all(math.isfinite(x) for p in points for x in p):
        raise MeasureError("a measured point is not finite")
    near = sorted(points, key=lambda p: abs(p[1] - target))
    v = line_root(near[0][0], near[0][1], near[1][0], near[1][1], target)
    below = [p for p in points if p[1] <= target]
    above = [p for p in points if p[1] > target]
    if below and above:
        a, b = max(below, key=lambda p: p[1]), min(above, key=lambda p: p[1])
        if not min(a[0], b[0]) <= v <= max(a[0], b[0]):
            v = line_root(a[0], a[1], b[0], b[1], target)
    return v


def vi_margin(v, lo, hi):
    """How far v lies inside lo ... hi; negative outside."""
    return min(v - lo, hi - v)


# ------------------------------------------------------ the tuning pair's ends
def interval_gains(points):
    """Gain of each interval between successive measured (VI, f) points, in
    order of VI, in f per volt."""
    pts = sorted(points)
    if len(pts) < 3:
        raise MeasureError("interval gains need three measured points or more")
    if not all(math.isfinite(x) for p in pts for x in p):
        raise MeasureError("a measured point is not finite")
    for a, b in zip(pts[:-1], pts[1:]):
        if not b[0] > a[0]:
            raise MeasureError("two points at VI %.4g" % a[0])
    return [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(pts[:-1], pts[1:])]


def end_gain_ratios(points):
    """The first and the last interval's gain over VI, each against the
    largest interval gain of the same curve."""
    g = interval_gains(points)
    top = max(g)
    if not top > 0:
        raise MeasureError("no interval of the curve rises (largest gain %.4g)" % top)
    return g[0] / top, g[-1] / top


def least_end(ratios):
    """The least end ratio of {band: (low end, high end)}, as (ratio, band,
    end). A tie goes to the lower band, then to the low end."""
    items = [(r, b, end) for b, pair in ratios.items() for r, end in zip(pair, ("low", "high"))]
    if not items:
        raise MeasureError("no end ratio to choose from")
    if not all(math.isfinite(r) for r, _, _ in items):
        raise MeasureError("an end ratio is not finite")
    return min(items, key=lambda x: (x[0], x[1], x[2] != "low"))
