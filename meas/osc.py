"""Oscillator measurements on sampled waveforms"""
import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give an honest figure: every function raises this, never a default."""


def _check(t, x, least=4):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if t.size < least:
        raise MeasureError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, x


def crossings(t, x, level=0.0, edge="rise"):
    """Times at which x crosses level, linearly interpolated between samples.

    edge is "rise" (from below to at-or-above) or "fall" (from above to at-or-below)."""
    t, x = _check(t, x)
    d = x - level
    if edge == "rise":
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        i = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    frac = d[i] / (d[i] - d[i + 1])
    return t[i] + frac * (t[i + 1] - t[i])


def periods(t, x, level=0.0, edge="rise", t_from=None, t_to=None):
    """Periods between successive crossings that lie within [t_from, t_to]."""
    tc = crossings(t, x, level, edge)
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    if tc.size < 3:
        raise MeasureError(f"only {tc.size} crossings in the window")
    return np.diff(tc)


def frequency(t, x, level=0.0, edge="rise", t_from=None, t_to=None):
    """Mean frequency over whole cycles: (crossings - 1) / (last - first)."""
    p = periods(t, x, level, edge, t_from, t_to)
    return p.size / p.sum()


def error_ppm(f, f_ref):
    """Frequency error in ppm: (f / f_ref - 1) * 1e6."""
    if not (np.isfinite(f) and np.isfinite(f_ref)) or f_ref <= 0 or f <= 0:
        raise MeasureError("frequencies must be positive and finite")
    return (f / f_ref - 1.0) * 1e6


def cycle_peaks(t, x):
    """Envelope: the largest |x| in each whole cycle between rising zero crossings, refined by a
    parabola through the sample at the peak and its neighbours.  Returns (cycle mid times, peaks)."""
    t, x = _check(t, x)
    tc = crossings(t, x, 0.0, "rise")
    if tc.size < 3:
        raise MeasureError(f"only {tc.size} rising crossings: too few whole cycles")
    idx = np.searchsorted(t, tc)
    mids, peaks = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        seg = np.abs(x[a:b])
        if seg.size < 5:
            raise MeasureError("fewer than 5 samples in a cycle")
        k = int(np.argmax(seg))
        y0 = seg[k]
        if 0 < k < seg.size - 1:
            ym, yp = seg[k - 1], seg[k + 1]
            den = ym - 2 * y0 + yp
            if den < 0:
                y0 = y0 - 0.25 * (ym - yp) ** 2 / den
        peaks.append(y0)
        mids.append(0.5 * (t[a] + t[b - 1]))
    return np.array(mids), np.array(peaks)


def envelope_slope(t, x, t_from=None):
    """Least-squares slope of the cycle peaks against the cycle number (units of x per cycle), the
    mean peak, and the number of cycles fitted; cycles whose mid time is before t_from are dropped."""
    mids, pk = cycle_peaks(t, x)
    if t_from is not None:
        pk = pk[mids >= t_from]
    if pk.size < 5:
        raise MeasureError(f"only {pk.size} cycles to fit")
    n = np.arange(pk.size)
    slope = np.polyfit(n, pk, 1)[0]
    return slope, pk.mean(), pk.size


def steady_swing(a1, s1, a2, s2):
    """Steady swing from two releases.  With the limiter saturated the envelope obeys
    dA/dn = (pi/Q) (x_ss - A), so the slope s is linear in the amplitude A and x_ss is where the line
    through (a1, s1) and (a2, s2) crosses zero.  Needs s1 != s2."""
    vals = np.array([a1, s1, a2, s2], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise MeasureError("non-finite slope or amplitude")
    if a1 == a2:
        raise MeasureError("the two releases have one amplitude")
    if s1 == s2:
        raise MeasureError("the two slopes are equal: no crossing")
    return a1 + s1 * (a2 - a1) / (s1 - s2)


def cycles_to_reach(t, x, target, f_ref):
    """Cycles of f_ref from t = 0 (the release) until x first rises through target."""
    tc = crossings(t, x, target, "rise")
    if tc.size == 0:
        raise MeasureError(f"never reaches {target:.4g} (largest value {np.max(x):.4g})")
    return tc[0] * f_ref


def envelope_change(t, x, n_cycles, f_ref, t_from=None):
    """Change of the envelope from the release (t = 0) to n_cycles of f_ref later, from a quadratic
    fit of the cycle peaks against time in cycles; cycles whose mid time is before t_from are not
    fitted."""
    mids, pk = cycle_peaks(t, x)
    n = mids * f_ref
    if t_from is not None:
        keep = mids >= t_from
        n, pk = n[keep], pk[keep]
    if pk.size < 10:
        raise MeasureError(f"only {pk.size} cycles to fit")
    if n[-1] < 0.9 * n_cycles:
        raise MeasureError(f"the run holds {n[-1]:.0f} cycles, not {n_cycles}")
    c = np.polyfit(n, pk, 2)
    return np.polyval(c, n_cycles) - np.polyval(c, 0.0)


def period_deviation_pp(t, x, level, t_from=None, t_to=None, edge="rise"):
    """Peak-to-peak deviation of the period over the window: max(period) - min(period)."""
    p = periods(t, x, level, edge, t_from, t_to)
    return p.max() - p.min()


def edge_times(t, x, lo, hi):
    """Mean 10-90 % rise and fall times of a square wave between levels lo and hi."""
    t, x = _check(t, x)
    if not hi > lo:
        raise MeasureError("hi must be above lo")
    l10, l90 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    r10, r90 = crossings(t, x, l10, "rise"), crossings(t, x, l90, "rise")
    f90, f10 = crossings(t, x, l90, "fall"), crossings(t, x, l10, "fall")
    rises = [b - a for a in r10 for b in r90[r90 > a][:1]]
    falls = [b - a for a in f90 for b in f10[f10 > a][:1]]
    if len(rises) < 1 or len(falls) < 1:
        raise MeasureError("no whole edge")
    return float(np.mean(rises)), float(np.mean(falls))


def _cycle_masks(t, edges):
    """One sample mask a cycle between consecutive edges, each holding at least 5 samples."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("the cycle edges must be two or more increasing times")
    masks = []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t < b)
        if np.count_nonzero(m) < 5:
            raise MeasureError("fewer than 5 samples in a cycle")
        masks.append(m)
    return masks


def cycle_pp(t, x, edges):
    """Peak-to-peak of x within each cycle between consecutive edges."""
    t, x = _check(t, x)
    return np.array([x[m].max() - x[m].min() for m in _cycle_masks(t, edges)])


def cycle_rises(t, x, level, edges):
    """How many times x rises through level within each cycle between consecutive edges."""
    t, x = _check(t, x)
    tc = crossings(t, x, level, "rise")
    edges = np.asarray(edges, dtype=float)
    _cycle_masks(t, edges)
    return np.array([np.count_nonzero((tc >= a) & (tc < b)) for a, b in zip(edges[:-1], edges[1:])])


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header line of
    vector names, then rows of numbers.  Returns a dict of the requested columns (and 'time')."""
    try:
        with open(path) as f:
            head = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"garbled table {path}: {e}") from e
    if data.size == 0 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(head)} names")
    # drop a row whose time repeats the one before: wrdata's printed digits can merge two steps
    # less than 1e-13 s apart; time that runs backwards still fails in every measurement
    if "time" in [h.lower() for h in head]:
        t = data[:, [h.lower() for h in head].index("time")]
        data = data[np.concatenate(([True], np.diff(t) != 0))]
    cols = {h.lower(): data[:, i] for i, h in enumerate(head)}
    out = {}
    for n in ["time"] + list(names):
        if n.lower() not in cols:
            raise MeasureError(f"{path} has no column {n}")
        out[n] = cols[n.lower()]
    return out


def _harmonic_residuals(t, x, edges, harmonics):
    """What is left of x in each cycle after a least-squares fit of a constant and the first
    `harmonics` harmonics of that cycle's own period (edges: the cycle boundaries)."""
    t, x = _check(t, x)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two cycle edges")
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t <= b)
        tt, xx = t[m], x[m]
        if tt.size < 4 * harmonics + 2:
            raise MeasureError(f"{tt.size} samples in a cycle: too few for {harmonics} harmonics")
        w = 2 * np.pi / (b - a)
        cols = [np.ones_like(tt)]
        for k in range(1, harmonics + 1):
            cols += [np.cos(k * w * (tt - a)), np.sin(k * w * (tt - a))]
        A = np.stack(cols, axis=1)
        coef, *_ = np.linalg.lstsq(A, xx, rcond=None)
        out.append((tt, xx - A @ coef))
    return out


def harmonic_residual_pp(t, x, edges, harmonics=7):
    """Peak-to-peak of what is left of x in each cycle after a least-squares fit of a constant and
    the first `harmonics` harmonics of that cycle's own period (edges: the cycle boundaries, e.g.
    rising crossings).  The fit keeps the oscillation and its shape; the residual is what moves
    faster, such as a supply ripple at thirty times the oscillation's frequency.  Returns one p-p
    value a cycle."""
    return np.array([r.max() - r.min() for _, r in _harmonic_residuals(t, x, edges, harmonics)])


def harmonic_residual_rms(t, x, edges, harmonics=7):
    """Time-weighted rms of the same residual over all the cycles together."""
    num = den = 0.0
    for tt, r in _harmonic_residuals(t, x, edges, harmonics):
        dt = np.diff(tt)
        num += np.sum(0.5 * (r[1:] ** 2 + r[:-1] ** 2) * dt)
        den += tt[-1] - tt[0]
    return float(np.sqrt(num / den))
