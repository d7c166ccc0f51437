"""Measurement code tests"""
import os

import numpy as np
import pytest

from meas import osc, post
from meas.osc import MeasureError

F0 = 32768.0


def sine(f, n_cycles, amp=1.0, step=20e-9, phase=0.0):
    t = np.arange(0.0, n_cycles / f, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


# ---- crossings, periods, frequency ------------------------------------------------------------

def test_frequency_known_answer():
    f = 32768.0 * (1 + 25e-6)
    t, x = sine(f, 50)
    assert osc.frequency(t, x) == pytest.approx(f, rel=1e-9)
    assert osc.error_ppm(osc.frequency(t, x), F0) == pytest.approx(25.0, abs=0.01)


def test_error_ppm_sign():
    assert osc.error_ppm(F0 * (1 - 10e-6), F0) == pytest.approx(-10.0, abs=1e-6)
    assert osc.error_ppm(F0 * (1 + 10e-6), F0) == pytest.approx(10.0, abs=1e-6)


def test_crossing_edges_not_swapped():
    # a sine starting at its positive peak: first fall at T/4, first rise at 3T/4
    t, x = sine(1000.0, 3, phase=np.pi / 2, step=1e-7)
    assert osc.crossings(t, x, 0, "fall")[0] == pytest.approx(0.25e-3, abs=1e-9)
    assert osc.crossings(t, x, 0, "rise")[0] == pytest.approx(0.75e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        osc.crossings(t, x, 0, "up")


def test_period_deviation_pp():
    # periods alternate 1.0 and 1.3 ms: p-p 0.3 ms, whatever the order
    for order in ([1.0e-3, 1.3e-3], [1.3e-3, 1.0e-3]):
        edges = np.cumsum([0.2e-3] + order * 5)
        t = np.linspace(0, edges[-1] + 0.5e-3, 200001)
        x = np.full_like(t, -1.0)
        for e in edges:
            x[(t >= e) & (t < e + 0.1e-3)] = 1.0
        assert osc.period_deviation_pp(t, x, 0.0) == pytest.approx(0.3e-3, rel=1e-3)


# ---- envelope and steady swing ----------------------------------------------------------------

def test_cycle_peaks_and_slope_known_growth():
    # A(n) = 1.0 + 0.002 n (um per cycle)
    t = np.arange(0.0, 60 / F0, 20e-9)
    x = (1.0 + 0.002 * F0 * t) * np.sin(2 * np.pi * F0 * t)
    s, a, n = osc.envelope_slope(t, x)
    assert s == pytest.approx(0.002, rel=1e-3)
    assert n >= 58
    s2, _, _ = osc.envelope_slope(t, (1.0 - 0.002 * F0 * t) * np.sin(2 * np.pi * F0 * t))
    assert s2 == pytest.approx(-0.002, rel=1e-3)


def test_steady_swing_known_line_both_orders():
    # slope = (pi/Q)(xss - A) with Q = 2000, xss = 1.4
    k = np.pi / 2000
    s = lambda a: k * (1.4 - a)
    assert osc.steady_swing(1.0, s(1.0), 2.0, s(2.0)) == pytest.approx(1.4, abs=1e-12)
    assert osc.steady_swing(2.0, s(2.0), 1.0, s(1.0)) == pytest.approx(1.4, abs=1e-12)
    with pytest.raises(MeasureError):
        osc.steady_swing(1.0, 0.1, 2.0, 0.1)
    with pytest.raises(MeasureError):
        osc.steady_swing(1.0, np.nan, 2.0, 0.1)


def test_cycles_to_reach():
    t = np.arange(0.0, 40 / F0, 20e-9)
    x = (0.2 + 0.01 * F0 * t) * np.sin(2 * np.pi * F0 * t)
    # the peak near 25.25 cycles is 0.4525: x passes 0.45 just before it, at 25.22 cycles
    assert osc.cycles_to_reach(t, x, 0.45, F0) == pytest.approx(25.22, abs=0.02)
    assert osc.cycles_to_reach(t, x, 0.45, 2 * F0) == pytest.approx(50.44, abs=0.04)
    with pytest.raises(MeasureError):
        osc.cycles_to_reach(t, x, 5.0, F0)


# ---- edges and ripple -------------------------------------------------------------------------

def trapezoid(rise, fall, period=10e-6, n=6, step=1e-9):
    t = np.arange(0.0, n * period, step)
    ph = np.mod(t, period)
    x = np.clip(ph / rise, 0, 1)
    x = np.where(ph > period / 2, np.clip(1 - (ph - period / 2) / fall, 0, 1), x)
    return t, x


@pytest.mark.parametrize("rise,fall", [(50e-9, 150e-9), (150e-9, 50e-9)])
def test_edge_times_not_swapped(rise, fall):
    t, x = trapezoid(rise, fall)
    r, f = osc.edge_times(t, x, 0.0, 1.0)
    assert r == pytest.approx(0.8 * rise, rel=0.02)
    assert f == pytest.approx(0.8 * fall, rel=0.02)


def test_harmonic_residual_finds_square_ripple():
    t = np.arange(0.0, 8 / F0, 5e-9)
    sq = 0.5e-3 * np.sign(np.sin(2 * np.pi * 1e6 * t + 0.3))
    x = 0.4 * np.sin(2 * np.pi * F0 * t) + 0.02 * np.sin(4 * np.pi * F0 * t)
    edges = osc.crossings(t, np.sin(2 * np.pi * F0 * t - 0.1), 0, "rise")
    clean = osc.harmonic_residual_pp(t, x, edges)
    dirty = osc.harmonic_residual_pp(t, x + sq, edges)
    assert clean.max() < 1e-6
    # a cycle holds 30.5 of the square's periods, so the fit takes up a little of it: within 15 %
    assert dirty.max() == pytest.approx(1.0e-3, rel=0.15)
    assert osc.harmonic_residual_pp(t, x + 2 * sq, edges).max() == pytest.approx(2.0e-3, rel=0.15)


# ---- input that must fail ----------------------------------------------------------------------

def test_bad_waveforms_fail():
    with pytest.raises(MeasureError):
        osc.frequency([0, 1, 2], [0, 1, 0])
    with pytest.raises(MeasureError):
        osc.crossings([0, 1, 1, 2], [0, 1, -1, 1])
    with pytest.raises(MeasureError):
        osc.crossings([0, 1, 2, 3], [0, np.nan, -1, 1])
    t, x = sine(F0, 1.2)
    with pytest.raises(MeasureError):
        osc.frequency(t, x)


def write_table(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for row in np.stack(cols, axis=1):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        osc.read_table(tmp_path / "none.txt", ["v(a)"])
    p = tmp_path / "g.txt"
    p.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        osc.read_table(p, ["v(a)"])
    p.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        osc.read_table(p, ["v(b)"])


def test_read_table_repeated_time_dropped_backward_time_fails(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n3e-9 5\n")
    tab = osc.read_table(p, ["v(a)"])
    assert list(tab["time"]) == [0, 1e-9, 2e-9, 3e-9]
    assert list(tab["v(a)"]) == [1, 2, 4, 5]
    p.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n4e-9 5\n")
    tab = osc.read_table(p, ["v(a)"])
    with pytest.raises(MeasureError):
        osc.crossings(tab["time"], tab["v(a)"], 2.5, "rise")


# ---- post, end to end on synthetic tables ----------------------------------------------------

@pytest.mark.parametrize("d_rise, d_fall", [(30e-9, 40e-9), (-20e-9, 60e-9)])
def test_post_freq_known_error(tmp_path, monkeypatch, capsys, d_rise, d_fall):
    f_osc, f_tw = F0 * (1 + 12e-6), F0 * (1 - 1.5e-6)
    t = np.arange(0.0, 201.5 / F0, 20e-9)
    w = 2 * np.pi * f_osc * t
    xm, xt = 1.5 * np.sin(w), 1.5 * np.sin(2 * np.pi * f_tw * t)
    vcm = np.full_like(t, 0.85)
    do = vcm - 0.003 - 0.4 * np.cos(w)  # the differentiator's output: -90 deg from velocity, 3 mV low
    # LO crosses d_rise after DO's rising crossings and d_fall after its falling ones (a negative
    # delay: before), with 2 ns edges
    tr = osc.crossings(t, do - vcm + 0.003, 0, "rise")
    tf = osc.crossings(t, do - vcm + 0.003, 0, "fall")
    bp = sorted([(x + d_rise - 1e-9, 0.0) for x in tr] + [(x + d_rise + 1e-9, 1.8) for x in tr]
                + [(x + d_fall - 1e-9, 1.8) for x in tf] + [(x + d_fall + 1e-9, 0.0) for x in tf])
    lo = np.interp(t, [b[0] for b in bp], [b[1] for b in bp])
    act = 0.2 + 0.6 * lo / 1.8
    write_table(tmp_path / "freq.txt", ["v(xm)", "v(xt)", "v(xdut.do)", "v(xdut.vcm)", "v(xdut.lo)", "v(act)", "v(vdd)"],
                [t, xm, xt, do, vcm, lo, act, np.full_like(t, 1.8)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["freq"]) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    assert float(out["err_ppm"]) == pytest.approx(13.5, abs=0.05)
    assert float(out["twin_err_ppm"]) == pytest.approx(-1.5, abs=0.05)
    assert float(out["lim_delay_rise_ns"]) == pytest.approx(1e9 * d_rise, abs=2)
    assert float(out["lim_delay_fall_ns"]) == pytest.approx(1e9 * d_fall, abs=2)
    assert float(out["do_offset_mv"]) == pytest.approx(-3.0, abs=0.1)
    assert float(out["vcm_offset_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(out["vcm_pp_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert out["lo_rises_max"] == "1"


# ---- VCM in operation (R5-1) ------------------------------------------------------------------

def _tone_table(n_cycles, big_cycle, extra_rise_cycle=None, step=50e-9):
    """A displacement of n_cycles, VCM at 0.90 V at rest, then 0.9015 V with a 0.4 mV p-p
    triangle each cycle and 1.2 mV p-p in big_cycle; LO a square that rises once a cycle, twice in
    extra_rise_cycle."""
    t = np.arange(0.0, (n_cycles + 0.25) / F0, step)
    ph = (t * F0) % 1.0
    k = np.floor(t * F0).astype(int)
    xm = np.sin(2 * np.pi * F0 * t)
    tri = 1.0 - 2.0 * np.abs(2.0 * ph - 1.0)
    amp = np.where(k == big_cycle, 1.2e-3, 0.4e-3)
    vcm = 0.9015 + 0.5 * amp * tri
    vcm[0] = 0.90
    lo = np.where((ph > 0.25) & (ph < 0.75), 1.8, 0.0)
    if extra_rise_cycle is not None:
        lo = np.where((k == extra_rise_cycle) & (ph > 0.30) & (ph < 0.31), 0.0, lo)
    return {"time": t, "v(xm)": xm, "v(xdut.vcm)": vcm, "v(xdut.lo)": lo,
            "v(vdd)": np.full_like(t, 1.8)}


@pytest.mark.parametrize("big_cycle", [40, 140])
def test_vcm_known_offset_pp_and_rises(big_cycle):
    out = post.vcm(_tone_table(150, big_cycle, extra_rise_cycle=120))
    assert out["vcm_offset_mv"] == pytest.approx(1.5, abs=0.02)
    assert out["vcm_pp_mv"] == pytest.approx(1.2 if big_cycle >= 50 else 0.4, abs=0.01)
    assert out["lo_rises_max"] == 2


def test_vcm_single_rises_and_negative_offset():
    tab = _tone_table(110, 5)
    tab["v(xdut.vcm)"] = 1.8 - tab["v(xdut.vcm)"]
    out = post.vcm(tab)
    assert out["vcm_offset_mv"] == pytest.approx(-1.5, abs=0.02)
    assert out["lo_rises_max"] == 1


def test_vcm_short_run_and_missing_column_fail(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="VCM needs 101"):
        post.vcm(_tone_table(60, 5))
    tab = _tone_table(110, 5)
    write_table(tmp_path / "tone.txt", ["v(xm)", "v(xdut.vcm)", "v(vdd)"],
                [tab["time"], tab["v(xm)"], tab["v(xdut.vcm)"], tab["v(vdd)"]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tone"]) == 1


def test_cycle_pp_and_rises_bad_edges_fail():
    t = np.linspace(0.0, 1.0, 101)
    x = np.sin(2 * np.pi * 3 * t)
    with pytest.raises(MeasureError):
        osc.cycle_pp(t, x, [0.5])
    with pytest.raises(MeasureError):
        osc.cycle_rises(t, x, 0.0, [0.5, 0.2])
    with pytest.raises(MeasureError):
        osc.cycle_pp(t, x, [0.5, 0.52])
    assert osc.cycle_rises(t, x, 0.5, [0.0, 1.0 / 3, 2.0 / 3]).tolist() == [1, 1]


def test_post_envelope_known_swing(tmp_path, monkeypatch, capsys):
    q = 2000.0
    t = np.arange(0.0, 100.3 / F0, 20e-9)
    n = F0 * t
    a1 = 1.4 - 0.4 * np.exp(-np.pi * n / q)
    a2 = 1.4 + 0.6 * np.exp(-np.pi * n / q)
    s = np.sin(2 * np.pi * F0 * t)
    cao = 0.85 + 0.255 * a2 * np.cos(2 * np.pi * F0 * t)
    write_table(tmp_path / "envelope1.txt", ["v(xm)"], [t, a1 * s])
    write_table(tmp_path / "envelope2.txt", ["v(xm)", "v(xdut.cao)", "v(xdut.vcm)", "v(xdut.do)"],
                [t, a2 * s, cao, np.full_like(t, 0.85), cao])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["envelope"]) == 0
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())}
    assert out["xss_um"] == pytest.approx(1.4, abs=0.005)
    # growth from 1.0 um over 100 cycles: 0.4 (1 - exp(-pi 100 / 2000)) = 0.0581 um
    assert out["dx_1um_nm"] == pytest.approx(58.1, rel=0.01)
    assert out["dx_2um_nm"] == pytest.approx(-87.2, rel=0.01)
    assert out["caovcm_max_v"] == pytest.approx(0.255 * 2.0, rel=0.01)


def release_x_tables(path, k_lin, n_cycles=125.3):
    """Displacement release: CAO - VCM = -0.4 + 0.3 cos(w t) until cycle k_lin, 0.3 cos(w t) after,
    so it leaves -0.55 V for the last time at phase 4 pi / 3 of cycle k_lin - 1; the envelope is
    0.5 um until then and grows as 1.4 - 0.4 exp(-pi n / Q) from there. The velocity release
    decays as 1.4 + 0.6 exp(-pi n / Q)."""
    q = 2000.0
    t = np.arange(0.0, n_cycles / F0, 20e-9)
    t_lin = (k_lin - 1.0 / 3.0) / F0
    c = np.cos(2 * np.pi * F0 * t)
    d = np.where(t < k_lin / F0, -0.4 + 0.3 * c, 0.3 * c)
    n = F0 * (t - t_lin)
    a = np.where(t < t_lin, 0.5, 1.4 - 0.4 * np.exp(-np.pi * n / q))
    vcm = np.full_like(t, 0.85)
    write_table(path / "release_x1.txt", ["v(xm)", "v(xdut.cao)", "v(xdut.vcm)"],
                [t, a * np.sin(2 * np.pi * F0 * t), vcm + d, vcm])
    tv = np.arange(0.0, 100.3 / F0, 20e-9)
    av = 1.4 + 0.6 * np.exp(-np.pi * F0 * tv / q)
    write_table(path / "release_x2.txt", ["v(xm)"], [tv, av * np.sin(2 * np.pi * F0 * tv)])
    return t_lin


def test_post_release_x_known_return(tmp_path, monkeypatch, capsys):
    t_lin = release_x_tables(tmp_path, 20)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["release_x"]) == 0
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())}
    assert out["caovcm_min_v"] == pytest.approx(-0.7, abs=1e-3)
    assert out["caovcm_max_v"] == pytest.approx(0.3, abs=1e-3)
    assert out["t_linear_us"] == pytest.approx(1e6 * t_lin, abs=0.05)
    assert out["linear"] == 1
    # growth over 100 cycles from the return: 0.4 (1 - exp(-pi 100 / 2000)) = 58.1 nm
    assert out["dx_100_nm"] == pytest.approx(58.1, rel=0.01)
    assert out["dx_2um_nm"] == pytest.approx(-87.2, rel=0.01)


def test_post_release_x_fails_when_cao_never_returns(tmp_path, monkeypatch, capsys):
    # CAO back at cycle 40 of a 125-cycle run leaves only 85 cycles to fit
    release_x_tables(tmp_path, 40)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["release_x"]) == 1
    out = dict(l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())
    assert "dx_100_nm" not in out and out["linear"] == "1"
    # CAO outside its window at the run's end, a trough: the run's length is the failing figure
    release_x_tables(tmp_path, 200, n_cycles=125.5)
    assert post.main(["release_x"]) == 1
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())}
    assert out["linear"] == 0
    assert out["t_linear_us"] == pytest.approx(1e6 * 125.5 / F0, abs=0.05)
    assert "dx_100_nm" not in out


def test_post_release_x_garbled_table_fails(tmp_path, monkeypatch):
    release_x_tables(tmp_path, 20)
    (tmp_path / "release_x1.txt").write_text("time v(xm) v(xdut.cao) v(xdut.vcm)\n0 1 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["release_x"]) == 1


def test_post_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for b in ("freq", "envelope", "ripple", "release_x"):
        assert post.main([b]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["freq"]) == 1
    assert post.main(["nokit"]) == 2


def test_post_testmode_cycles_back(tmp_path, monkeypatch, capsys):
    t = np.arange(0.0, 60 / F0, 20e-9)
    t_up, t_dn = 10 / F0, 20 / F0
    # the frequency is 100 ppm high for the first 3 cycles after TEST falls, else f0
    f = np.where((t > t_dn) & (t < t_dn + 3 / F0), F0 * (1 + 100e-6), F0)
    ph = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    xm = 1.5 * np.sin(ph)
    xt = 1.5 * np.sin(2 * np.pi * F0 * t)
    test = np.where((t > t_up) & (t < t_dn), 1.8, 0.0)
    vcm = np.full_like(t, 0.85)
    cao = vcm + 0.38 * np.cos(ph) + np.where((t > t_dn) & (t < t_dn + 1 / F0), 0.05, 0.0)
    write_table(tmp_path / "testmode.txt", ["v(xm)", "v(xt)", "v(xdut.cao)", "v(xdut.vcm)", "v(test)"],
                [t, xm, xt, cao, vcm, test])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["testmode"]) == 0
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())}
    assert out["cycles_back"] in (3, 4)
    assert out["cao_step_mv"] == pytest.approx(50, abs=3)
    # TEST that never falls cannot give a figure
    write_table(tmp_path / "testmode.txt", ["v(xm)", "v(xt)", "v(xdut.cao)", "v(xdut.vcm)", "v(test)"],
                [t, xm, xt, cao, vcm, np.where(t > t_up, 1.8, 0.0)])
    assert post.main(["testmode"]) == 1


def test_post_ripple_known_deviation(tmp_path, monkeypatch, capsys):
    t = np.arange(0.0, 61 / F0, 10e-9)
    t_rip = 10 / F0
    # CLK periods: T0 before the ripple, then T0 + 20 ns and T0 - 20 ns alternately: p-p 40 ns
    T0 = 1 / F0
    edges = [0.3 * T0]
    while edges[-1] < t[-1]:
        k = len(edges)
        dt = T0 if edges[-1] < t_rip else T0 + (20e-9 if k % 2 else -20e-9)
        edges.append(edges[-1] + dt)
    edges = np.array(edges)
    ph = np.interp(t, edges, np.arange(edges.size))
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * ph)
    rip = np.where(t > t_rip, 200e-6 * np.sign(np.sin(2 * np.pi * 1e6 * t)), 0.0)
    w = 2 * np.pi * F0 * t
    vcm = 0.85 + 0.1 * rip
    cao = vcm + 0.38 * np.cos(w) + rip
    do = vcm + 0.3 * np.sin(w) + 10 * rip
    x = 0.85 + 0.3 * np.sin(w) + 10 * rip
    va = 1.74 + 30 * rip
    write_table(tmp_path / "ripple.txt",
                ["v(xm)", "v(clk)", "v(vdd)", "v(xdut.vcm)", "v(xdut.cao)", "v(xdut.do)", "v(xdut.xlim.x)", "v(xdut.xlim.y)",
                 "v(xdut.va)"],
                [t, 1.4 * np.sin(w), clk, np.full_like(t, 1.8), vcm, cao, do, x, np.full_like(t, 0.85), va])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ripple"]) == 0
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.strip().splitlines())}
    assert out["dper_pp_ns"] == pytest.approx(40, abs=1)
    assert out["dper_floor_ns"] < 1
    # a cycle holds a non-integer number of the square's periods, so the fit takes up part of it
    assert out["rip_vcm_uv"] == pytest.approx(40, rel=0.2)
    assert out["rip_cao_uv"] == pytest.approx(400, rel=0.2)
    assert out["rip_do_uv"] == pytest.approx(4000, rel=0.2)
    assert out["rip_lim_uv"] == pytest.approx(4000 + 40, rel=0.2)
    assert out["rip_va_uv"] == pytest.approx(12000, rel=0.2)
    assert out["rip_cao_floor_uv"] < 1


# ---- chatter -----------------------------------------------------------------------------------

def _chatter_table(n_cycles=20, glitches=0, clk_glitches=0, noise=0.0, step=25e-9):
    """Displacement, CLK and LO square waves in phase with it, and DO as a sine with white noise;
    `glitches` extra LO pulses (and `clk_glitches` CLK pulses) of 100 ns just after a rising edge
    in as many cycles from the third on."""
    t = np.arange(0.0, n_cycles / F0, step)
    ph = (t * F0) % 1.0
    xm = np.sin(2 * np.pi * F0 * t)
    sq = np.where(ph < 0.5, 1.8, 0.0)
    lo, clk = sq.copy(), sq.copy()
    for k in range(glitches):
        c = (3 + k) / F0
        lo[(t > c + 200e-9) & (t < c + 300e-9)] = 0.0
    for k in range(clk_glitches):
        c = (3 + k) / F0
        clk[(t > c + 200e-9) & (t < c + 300e-9)] = 0.0
    rng = np.random.default_rng(7)
    do = 0.9 + 0.2 * xm + noise * rng.standard_normal(t.size)
    return {"time": t, "v(xm)": xm, "v(clk)": clk, "v(vdd)": np.full(t.size, 1.8),
            "v(xdut.lo)": lo, "v(xdut.do)": do}


def test_harmonic_residual_rms_known_noise():
    tab = _chatter_table(noise=2e-3)
    edges = osc.crossings(tab["time"], tab["v(xm)"], 0.0, "rise")
    assert osc.harmonic_residual_rms(tab["time"], tab["v(xdut.do)"], edges) == \
        pytest.approx(2e-3, rel=0.05)
    t, x = sine(F0, 10, step=100e-9)
    assert osc.harmonic_residual_rms(t, x, osc.crossings(t, x, 0.0, "rise")) < 1e-6


@pytest.mark.parametrize("lo_g, clk_g", [(5, 0), (0, 3), (2, 4)])
def test_post_chatter_counts_extra_edges(lo_g, clk_g):
    out = post.chatter(_chatter_table(glitches=lo_g, clk_glitches=clk_g, noise=1e-3))
    assert out["lo_extra_edges"] == lo_g
    assert out["clk_extra_edges"] == clk_g
    assert out["cycles"] == 17
    assert out["do_noise_mv"] == pytest.approx(1.0, rel=0.1)


def test_post_chatter_fails_on_missed_edges_and_short_runs():
    tab = _chatter_table()
    tab["v(clk)"] = np.where(tab["time"] > 10 / F0, 0.0, tab["v(clk)"])
    with pytest.raises(MeasureError, match="misses edges"):
        post.chatter(tab)
    with pytest.raises(MeasureError, match="cycles"):
        post.chatter(_chatter_table(n_cycles=8))


# ---- brown-out ----------------------------------------------------------------------------------

def _brownout_table(t_low, fire=True, regrow=0.1, step=200e-9, t_end=8e-3):
    """Displacement whose envelope holds 1.4 um until a dip at 1 ms, falls linearly to 1.2 um at
    t_low and then grows by regrow um until the run's end; VDD dips to 1.0 V from 1.001 to 1.052
    ms; RST pulses high in the dip when fire is set."""
    t = np.arange(0.0, t_end, step)
    env = np.where(t < 1e-3, 1.4, 1.4 - 0.2 * (t - 1e-3) / (t_low - 1e-3))
    env = np.where(t > t_low, 1.2 + regrow * (t - t_low) / (t_end - t_low), env)
    x = env * np.sin(2 * np.pi * F0 * t)
    vdd = np.interp(t, [0, 1e-3, 1.001e-3, 1.051e-3, 1.052e-3, t_end], [1.8, 1.8, 1.0, 1.0, 1.8, 1.8])
    va = vdd - 0.07
    rst = np.where((t > 1.01e-3) & (t < 3.0e-3), va, 0.0) if fire else np.zeros(t.size)
    return {"time": t, "v(xm)": x, "v(vdd)": vdd, "v(xdut.rst)": rst, "v(xdut.va)": va}


@pytest.mark.parametrize("t_low", [2.5e-3, 4.0e-3])
def test_post_brownout_known_regrowth(t_low):
    out = post.brownout(_brownout_table(t_low))
    assert out["rst_fired"] == 1
    assert out["vdd_min_v"] == pytest.approx(1.0, abs=1e-6)
    assert out["t_regrow_ms"] == pytest.approx(1e3 * (t_low - 1.052e-3), abs=0.04)
    assert out["x_low_um"] == pytest.approx(1.2, abs=0.005)
    assert out["x_dip_um"] == pytest.approx(1.4, abs=0.005)
    assert out["x_end_um"] == pytest.approx(1.3, abs=0.01)


def test_post_brownout_no_reset_and_no_regrowth():
    out = post.brownout(_brownout_table(3e-3, fire=False))
    assert out["rst_fired"] == 0
    out = post.brownout(_brownout_table(3e-3, regrow=0.0))
    assert out["t_regrow_ms"] == pytest.approx(8.0 - 1.052, abs=0.01)


def test_post_brownout_held_oscillation_reads_zero():
    tab = _brownout_table(3e-3)
    t = tab["time"]
    tab["v(xm)"] = 1.4 * np.sin(2 * np.pi * F0 * t) * (1 - 0.003 * (t > 1e-3))
    out = post.brownout(tab)
    assert out["t_regrow_ms"] == 0.0
    assert out["x_low_um"] == pytest.approx(1.3958, abs=0.002)


def test_post_brownout_without_a_dip_fails():
    tab = _brownout_table(3e-3)
    tab["v(vdd)"] = np.full(tab["time"].size, 1.8)
    with pytest.raises(MeasureError, match="no dip"):
        post.brownout(tab)


def test_post_brownout_missing_column_fails(tmp_path, monkeypatch):
    tab = _brownout_table(3e-3, step=1e-6)
    write_table(tmp_path / "brownout.txt", ["v(xm)", "v(vdd)", "v(xdut.va)"],
                [tab["time"], tab["v(xm)"], tab["v(vdd)"], tab["v(xdut.va)"]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["brownout"]) == 1


# ---- supply step --------------------------------------------------------------------------------

def _step_table(shift=0.3, tau=1e-3, step=200e-9, t_end=8e-3):
    """VDD steps up at 1 ms and down at 4.5 ms; CAO - VCM's mean jumps by +shift and -shift at the
    steps and decays with tau; I5 - VMF jumps by half as much, the other way; a sine of 0.4 V
    rides on both."""
    t = np.arange(0.0, t_end, step)
    x = np.sin(2 * np.pi * F0 * t)
    vdd = np.where((t > 1e-3) & (t < 4.5e-3), 1.98, 1.62)
    off = np.zeros(t.size)
    for ts, sgn in ((1e-3, 1.0), (4.5e-3, -1.0)):
        m = t > ts
        off[m] += sgn * shift * np.exp(-(t[m] - ts) / tau)
    vcm = 0.5 * vdd
    return {"time": t, "v(xm)": x, "v(vdd)": vdd, "v(xdut.cao)": vcm + off + 0.4 * x,
            "v(xdut.vcm)": vcm, "v(xdut.xlim.i5)": 0.9 - 0.5 * off + 0.4 * x, "v(xdut.xlim.vmf)": np.full(t.size, 0.9)}


@pytest.mark.parametrize("shift, tau", [(0.3, 1e-3), (0.2, 0.3e-3)])
def test_post_supplystep_known_decay(shift, tau):
    out = post.supplystep(_step_table(shift, tau))
    assert out["steps"] == 2
    # the first whole cycle after a step has decayed for about half a cycle on average
    assert out["cao_shift_mv"] == pytest.approx(1e3 * shift * np.exp(-0.5 / F0 / tau), rel=0.05)
    assert out["inv_shift_mv"] == pytest.approx(0.5 * out["cao_shift_mv"], rel=0.02)
    # back within 50 mV of the level before the step; the second step starts from the first's
    # remainder r, so its deviation (r - a) exp(-t / tau) - r reaches 50 mV later
    for name, a in (("t_cao_ms", shift), ("t_inv_ms", 0.5 * shift)):
        r = a * np.exp(-3.5e-3 / tau)
        t1 = tau * np.log(a / 0.05)
        t2 = tau * np.log((a - r) / (0.05 - r))
        assert out[name] == pytest.approx(1e3 * max(t1, t2), abs=0.05)


def test_post_supplystep_never_back_and_no_step():
    out = post.supplystep(_step_table(0.3, 50e-3))
    assert out["t_cao_ms"] == pytest.approx(3.5, abs=1e-3)
    tab = _step_table()
    tab["v(vdd)"] = np.full(tab["time"].size, 1.8)
    with pytest.raises(MeasureError, match="does not step"):
        post.supplystep(tab)
