"""Transient bench figures"""
import os
import sys

import numpy as np

from meas import osc
from meas.osc import MeasureError

F0 = 32768.0
# CAO's linear window about VCM (the charge amplifier's output range)
LINEAR_V = 0.55


def _table(name, cols):
    """The deck's wrdata table in $SIGNOFF_DIR."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return osc.read_table(os.path.join(d, name), cols)


def freq(tab):
    """Frequency error against the twin, limiter delay and ACT edges (DR9, DR10), and DO's mean
    against VCM (the differentiator's offset, which the AC-coupled limiter ignores)."""
    t = tab["time"]
    xm, xt = tab["v(xm)"], tab["v(xt)"]
    t_end = t[-1]
    f_osc = osc.frequency(t, xm, 0.0, "rise", 0.5 / F0, t_end)
    f_twin = osc.frequency(t, xt, 0.0, "rise", 0.5 / F0, t_end)
    n = osc.periods(t, xm, 0.0, "rise", 0.5 / F0, t_end).size
    if n < 195:
        raise MeasureError(f"only {n} cycles of the oscillator: the run must hold 200")
    out = {"err_ppm": osc.error_ppm(f_osc, f_twin), "twin_err_ppm": osc.error_ppm(f_twin, F0),
           "cycles": n}
    # the last 20 cycles: the limiter's delay from DO crossing its own mean (the limiter is
    # AC-coupled, so it trips there, not at VCM) to LO crossing VDD/2
    t_from = t_end - 20.0 / F0
    m = t >= t_from
    tw, do, lo = t[m], tab["v(xdut.do)"][m], tab["v(xdut.lo)"][m] - 0.5 * tab["v(vdd)"][m]
    do = do - _cycle_mean(tw, do)
    out["do_offset_mv"] = 1e3 * (_cycle_mean(tw, tab["v(xdut.do)"][m]) - np.mean(tab["v(xdut.vcm)"][m]))
    act = tab["v(act)"][m]
    out["lim_delay_rise_ns"] = 1e9 * _delay(tw, do, lo, "rise")
    out["lim_delay_fall_ns"] = 1e9 * _delay(tw, do, lo, "fall")
    lo_l, hi_l = np.min(act), np.max(act)
    r, f = osc.edge_times(tw, act, lo_l, hi_l)
    out["act_rise_ns"], out["act_fall_ns"] = 1e9 * r, 1e9 * f
    mid = act - 0.5 * (lo_l + hi_l)
    out["act_skew_ns"] = 1e9 * (_delay(tw, do, mid, "rise") - _delay(tw, do, mid, "fall"))
    out.update(vcm(tab))
    return out


def vcm(tab, n=100):
    """VCM in operation over the last n cycles of the displacement (R5-1): its mean against its
    value at rest (the operating point, the run's first sample), its largest p-p within a cycle,
    and the most rising edges of LO through VDD/2 within a cycle."""
    t = tab["time"]
    xc = osc.crossings(t, tab["v(xm)"], 0.0, "rise")
    if xc.size < n + 2:
        raise MeasureError(f"only {max(xc.size - 1, 0)} cycles of the displacement: VCM needs {n + 1}")
    edges = xc[-(n + 1):]
    v = tab["v(xdut.vcm)"]
    m = (t >= edges[0]) & (t <= edges[-1])
    tm, vm = t[m], v[m]
    mean = np.sum(0.5 * (vm[1:] + vm[:-1]) * np.diff(tm)) / (tm[-1] - tm[0])
    lo = tab["v(xdut.lo)"] - 0.5 * tab["v(vdd)"]
    return {"vcm_offset_mv": 1e3 * (mean - v[0]),
            "vcm_pp_mv": 1e3 * osc.cycle_pp(t, v, edges).max(),
            "lo_rises_max": int(osc.cycle_rises(t, lo, 0.0, edges).max())}


def _cycle_mean(t, x):
    """Time average of x over the whole cycles between its first and last rising crossings of its
    midrange."""
    mid = 0.5 * (x.max() + x.min())
    tc = osc.crossings(t, x, mid, "rise")
    if tc.size < 2:
        raise MeasureError("fewer than two whole cycles to average")
    m = (t >= tc[0]) & (t <= tc[-1])
    tm, xm = t[m], x[m]
    area = np.sum(0.5 * (xm[1:] + xm[:-1]) * np.diff(tm))
    return area / (tm[-1] - tm[0])


def _delay(t, a, b, edge):
    """Mean signed delay from each crossing of a through 0 to the nearest crossing of b through 0
    (same edge) within a quarter period: an offset limiter can trip before its input's mean."""
    ta, tb = osc.crossings(t, a, 0.0, edge), osc.crossings(t, b, 0.0, edge)
    d = []
    for x in ta:
        if tb.size == 0:
            break
        k = np.argmin(np.abs(tb - x))
        if abs(tb[k] - x) < 0.25 / F0:
            d.append(tb[k] - x)
    if len(d) < 5:
        raise MeasureError(f"only {len(d)} {edge} edges lie within a quarter period of their input")
    return float(np.mean(d))


def envelope(tabs):
    """Envelope change of each release over 100 cycles, the steady swing, CAO and DO extremes.
    x_ss: the linear fit's slope is the envelope's rate at the middle of the run, where the
    envelope is near its mean peak, so each release gives one point (A, dA/dn) of the line
    dA/dn = (pi/Q)(x_ss - A)."""
    out = {}
    fits = []
    for tab, name in zip(tabs, ("dx_1um_nm", "dx_2um_nm")):
        t, x = tab["time"], tab["v(xm)"]
        s, a, n = osc.envelope_slope(t, x, t_from=2.0 / F0)
        out[name] = 1000.0 * osc.envelope_change(t, x, 100, F0, t_from=2.0 / F0)
        fits.append((a, s))
    out["xss_um"] = osc.steady_swing(fits[0][0], fits[0][1], fits[1][0], fits[1][1])
    tab = tabs[1]
    cao, vcm, do = tab["v(xdut.cao)"], tab["v(xdut.vcm)"], tab["v(xdut.do)"]
    out.update(cao_min_v=cao.min(), cao_max_v=cao.max(), caovcm_min_v=(cao - vcm).min(),
               caovcm_max_v=(cao - vcm).max(), do_min_v=do.min(), do_max_v=do.max())
    return out


def release_x(tabs):
    """Displacement release at 2.0 um beside the velocity release (DR1): CAO's excursion about
    VCM, the time until CAO stays within its linear window, and the envelope's change over the
    100 cycles after that and over the velocity release's first 100 cycles."""
    tab, tab_v = tabs
    t, x = tab["time"], tab["v(xm)"]
    d = tab["v(xdut.cao)"] - tab["v(xdut.vcm)"]
    out = {"caovcm_min_v": d.min(), "caovcm_max_v": d.max()}
    # find the last sample outside the window; the window starts at the next one
    out_idx = np.nonzero(np.abs(d) > LINEAR_V)[0]
    if out_idx.size and out_idx[-1] == t.size - 1:
        out.update(t_linear_us=1e6 * t[-1], linear=0)
        raise MeasureError(f"CAO - VCM is still outside +-{LINEAR_V} V at the run's end, "
                           f"{1e6 * t[-1]:.0f} us: no dx_100_nm", out)
    t_lin = 0.0 if out_idx.size == 0 else t[out_idx[-1] + 1]
    out.update(t_linear_us=1e6 * t_lin, linear=1)
    # measure the 100 cycles from t_lin as from a release
    m = t >= t_lin
    try:
        out["dx_100_nm"] = 1000.0 * osc.envelope_change(t[m] - t_lin, x[m], 100, F0)
    except MeasureError as e:
        raise MeasureError(f"after CAO's return at {1e6 * t_lin:.0f} us: {e}", out) from e
    out["dx_2um_nm"] = 1000.0 * osc.envelope_change(tab_v["time"], tab_v["v(xm)"], 100, F0,
                                                   t_from=2.0 / F0)
    return out


def ripple(tab):
    """Period deviation between rising CLK crossings of VDD/2, with and without the square, and the
    ripple left at each node about its cycle's harmonic fit (DR4)."""
    t = tab["time"]
    clk = tab["v(clk)"] - 0.5 * tab["v(vdd)"]
    t_rip = 10.0 / F0
    edges = osc.crossings(t, clk, 0.0, "rise")
    on = edges[edges > t_rip]
    off = edges[(edges > 1.5 / F0) & (edges < t_rip)]
    if on.size < 50:
        raise MeasureError(f"only {on.size} rising CLK edges under the ripple: the run must hold 50 cycles")
    if off.size < 6:
        raise MeasureError(f"only {off.size} rising CLK edges before the ripple")
    p_on, p_off = np.diff(on), np.diff(off)
    out = {"dper_pp_ns": 1e9 * (p_on.max() - p_on.min()),
           "dper_floor_ns": 1e9 * (p_off.max() - p_off.min()),
           "rip_cycles": p_on.size}
    # each node's fit runs over the displacement's cycles: the resonator passes none of the ripple,
    # so their boundaries do not jitter with it as CLK's do
    xc = osc.crossings(t, tab["v(xm)"], 0.0, "rise")
    x_on, x_off = xc[xc > t_rip], xc[(xc > 1.5 / F0) & (xc < t_rip)]
    vcm = tab["v(xdut.vcm)"]
    nodes = (("rip_vcm_uv", vcm, 1e6), ("rip_cao_uv", tab["v(xdut.cao)"] - vcm, 1e6),
             ("rip_do_uv", tab["v(xdut.do)"] - vcm, 1e6),
             ("rip_lim_uv", tab["v(xdut.xlim.x)"] - tab["v(xdut.xlim.y)"], 1e6),
             ("rip_va_uv", tab["v(xdut.va)"], 1e6))
    for name, x, scale in nodes:
        out[name] = scale * osc.harmonic_residual_pp(t, x, x_on).max()
        out[name.replace("_uv", "_floor_uv")] = \
            scale * osc.harmonic_residual_pp(t, x, x_off).max()
    return out


def chatter(tab):
    """Rising edges of CLK and of LO through VDD/2 beyond one a cycle, counted between the
    displacement's second and last rising crossings, and the noise left at DO about each
    cycle's harmonic fit."""
    t = tab["time"]
    xe = osc.crossings(t, tab["v(xm)"], 0.0, "rise")
    if xe.size < 12:
        raise MeasureError(f"only {xe.size} cycles of the displacement: the run must hold 20")
    a, b = xe[1], xe[-1]
    cycles = xe.size - 2
    half = 0.5 * tab["v(vdd)"]
    out = {"cycles": cycles}
    for name, col in (("clk_extra_edges", "v(clk)"), ("lo_extra_edges", "v(xdut.lo)")):
        e = osc.crossings(t, tab[col] - half, 0.0, "rise")
        n = int(np.sum((e >= a) & (e < b)))
        if n < cycles:
            raise MeasureError(f"{col} rose {n} times in {cycles} cycles: it misses edges")
        out[name] = n - cycles
    out["do_noise_mv"] = 1e3 * osc.harmonic_residual_rms(t, tab["v(xdut.do)"], xe[1:])
    return out


def testmode(tab):
    """Cycles after TEST falls until every later period is within 30 ppm of the twin's (DR7), and
    the largest CAO - VCM excursion after each TEST edge beyond the swing before the first."""
    t = tab["time"]
    test = tab["v(test)"]
    mid = 0.5 * (test.max() + test.min())
    t_up = osc.crossings(t, test - mid, 0.0, "rise")
    t_dn = osc.crossings(t, test - mid, 0.0, "fall")
    if t_up.size != 1 or t_dn.size != 1 or t_dn[0] <= t_up[0]:
        raise MeasureError("TEST must rise once and then fall once")
    p_twin = 1.0 / osc.frequency(t, tab["v(xt)"], 0.0, "rise", 0.5 / F0, t[-1])
    tc = osc.crossings(t, tab["v(xm)"], 0.0, "rise")
    tc = tc[tc > t_dn[0]]
    per = np.diff(tc)
    if per.size < 20:
        raise MeasureError(f"only {per.size} cycles after TEST falls")
    bad = np.nonzero(np.abs(per / p_twin - 1.0) > 30e-6)[0]
    if bad.size and bad[-1] >= per.size - 5:
        raise MeasureError("the period is still off by more than 30 ppm in the run's last 5 cycles")
    back = 0 if bad.size == 0 else int(bad[-1]) + 1
    x = np.abs(tab["v(xdut.cao)"] - tab["v(xdut.vcm)"])
    before = x[(t > t_up[0] - 2.0 / F0) & (t < t_up[0])].max()
    after = max(x[(t > e) & (t < e + 2.0 / F0)].max() for e in (t_up[0], t_dn[0]))
    return {"cycles_back": back, "cao_step_mv": 1e3 * (after - before)}


def brownout(tab):
    """Whether RST fired in the supply's dip, and the time from the dip's end until the
    envelope's lowest cycle, after which it grows again by 10 nm. An envelope that never falls
    10 nm below its level at the dip held the oscillation: 0. One that fell and has not grown
    10 nm over its lowest cycle by the run's end reads as the whole run after the dip."""
    t, x, vdd = tab["time"], tab["v(xm)"], tab["v(vdd)"]
    top, low = vdd[0], vdd.min()
    if top - low < 0.2:
        raise MeasureError(f"VDD falls only {1e3 * (top - low):.0f} mV: no dip in this run")
    mid = 0.5 * (top + low)
    down = osc.crossings(t, vdd - mid, 0.0, "fall")
    up = osc.crossings(t, vdd - mid, 0.0, "rise")
    if down.size != 1 or up.size != 1 or up[0] <= down[0]:
        raise MeasureError("VDD must dip once and return")
    rst = tab["v(xdut.rst)"] - 0.5 * tab["v(xdut.va)"]
    fired = bool(np.any(rst[t >= down[0]] > 0.0))
    mids, pk = osc.cycle_peaks(t, x)
    before = pk[mids < down[0]]
    after = mids > up[0]
    if before.size < 1 or np.count_nonzero(after) < 5:
        raise MeasureError("the run needs a cycle before the dip and 5 after it")
    ma, pa = mids[after], pk[after]
    k = int(np.argmin(pa))
    if pa[k] > before[-1] - 0.01:
        t_regrow = 0.0
    elif pa[k:].max() - pa[k] >= 0.01:
        t_regrow = ma[k] - up[0]
    else:
        t_regrow = t[-1] - up[0]
    return {"rst_fired": int(fired), "vdd_min_v": low, "x_dip_um": before[-1],
            "x_low_um": pa[k], "x_end_um": pa[-1], "t_regrow_ms": 1e3 * t_regrow}


def _cycle_means(t, x, edges):
    """Mean of x over each cycle between consecutive edges, with the cycles' end times."""
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 5:
            raise MeasureError("fewer than 5 samples in a cycle")
        tm, xm = t[m], x[m]
        means.append(np.sum(0.5 * (xm[1:] + xm[:-1]) * np.diff(tm)) / (tm[-1] - tm[0]))
    return edges[1:], np.array(means)


def supplystep(tab):
    """After each step of VDD: the largest shift of CAO - VCM's and of I5 - VMF's cycle mean from
    its level before the step, and the time until each is back within 50 mV of that level; one
    never back reads as the time to the next step or the run's end."""
    t, vdd = tab["time"], tab["v(vdd)"]
    mid = 0.5 * (vdd.max() + vdd.min())
    if vdd.max() - vdd.min() < 0.1:
        raise MeasureError("VDD does not step in this run")
    steps = np.sort(np.concatenate([osc.crossings(t, vdd - mid, 0.0, e) for e in ("rise", "fall")]))
    edges = osc.crossings(t, tab["v(xm)"], 0.0, "rise")
    out = {"steps": steps.size}
    for name, x in (("cao", tab["v(xdut.cao)"] - tab["v(xdut.vcm)"]),
                    ("inv", tab["v(xdut.xlim.i5)"] - tab["v(xdut.xlim.vmf)"])):
        te, mean = _cycle_means(t, x, edges)
        shift, settle = 0.0, 0.0
        for k, ts in enumerate(steps):
            t_next = steps[k + 1] if k + 1 < steps.size else t[-1]
            pre = mean[te < ts]
            post_ = (te > ts) & (te <= t_next)
            if pre.size < 3 or np.count_nonzero(post_) < 3:
                raise MeasureError("the run needs 3 cycles before and after each step")
            dev = mean[post_] - pre[-3:].mean()
            shift = max(shift, float(np.abs(dev).max()))
            out_of = np.nonzero(np.abs(dev) > 0.05)[0]
            if out_of.size == 0:
                back = 0.0
            elif out_of[-1] == dev.size - 1:
                back = t_next - ts
            else:
                back = te[post_][out_of[-1] + 1] - ts
            settle = max(settle, back)
        out[f"{name}_shift_mv"] = 1e3 * shift
        out[f"t_{name}_ms"] = 1e3 * settle
    return out


BENCHES = {
    "freq": ("freq.txt", ["v(xm)", "v(xt)", "v(xdut.do)", "v(xdut.vcm)", "v(xdut.lo)", "v(act)", "v(vdd)"], freq),
    "tone": ("tone.txt", ["v(xm)", "v(xdut.vcm)", "v(xdut.lo)", "v(vdd)"], vcm),
    "envelope": (("envelope1.txt", "envelope2.txt"),
                 (["v(xm)"], ["v(xm)", "v(xdut.cao)", "v(xdut.vcm)", "v(xdut.do)"]), envelope),
    "release_x": (("release_x1.txt", "release_x2.txt"),
                  (["v(xm)", "v(xdut.cao)", "v(xdut.vcm)"], ["v(xm)"]), release_x),
    "testmode": ("testmode.txt", ["v(xm)", "v(xt)", "v(xdut.cao)", "v(xdut.vcm)", "v(test)"], testmode),
    "chatter": ("chatter.txt", ["v(xm)", "v(clk)", "v(vdd)", "v(xdut.lo)", "v(xdut.do)"], chatter),
    "supplystep": ("supplystep.txt", ["v(xm)", "v(vdd)", "v(xdut.cao)", "v(xdut.vcm)", "v(xdut.xlim.i5)",
                                      "v(xdut.xlim.vmf)"], supplystep),
    "brownout": ("brownout.txt", ["v(xm)", "v(vdd)", "v(xdut.rst)", "v(xdut.va)"], brownout),
    "ripple": ("ripple.txt", ["v(xm)", "v(clk)", "v(vdd)", "v(xdut.vcm)", "v(xdut.cao)", "v(xdut.do)", "v(xdut.xlim.x)", "v(xdut.xlim.y)",
                              "v(xdut.va)"], ripple),
}


def main(argv):
    """Print `name = number` lines; a table that cannot give an honest figure exits 1."""
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    fname, cols, fn = BENCHES[argv[0]]
    try:
        if isinstance(fname, tuple):
            figures = fn([_table(f, c) for f, c in zip(fname, cols)])
        else:
            figures = fn(_table(fname, cols))
        for k, v in figures.items():
            if not np.isfinite(v):
                raise MeasureError(f"{k} is not finite")
    except MeasureError as e:
        # print the figures measured before the failure, then fail
        partial = e.args[1] if len(e.args) > 1 else {}
        for k, v in partial.items():
            print(f"{k} = {v:.6g}")
        print(f"post {argv[0]}: {e.args[0]}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
