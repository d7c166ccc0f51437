"""Datasheet plot tests"""
import os
import shutil

import numpy as np
import pytest

from meas import osc, plots, post
from meas.osc import MeasureError
from test_meas import write_table, F0

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PNG = b"\x89PNG\r\n\x1a\n"


def run_folder(path, extracted=True):
    """A bench's run folder with the cells file that signoff writes into it."""
    os.makedirs(path, exist_ok=True)
    head = "* vt_ca, extracted by Magic" if extracted else "* vt_ca"
    with open(os.path.join(path, "cells.spice"), "w") as f:
        f.write(f"* The cells of bench x\n{head}\n.subckt vt_ca VDD VSS\n.ends vt_ca\n* vt_lim\n"
                ".subckt vt_lim VDD VSS\n.ends vt_lim\n")
    return str(path)


def png_size(path):
    """Width and height from a PNG's header."""
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == PNG
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


# ---- titles --------------------------------------------------------------------------------------

def test_title_names_bench_commit_corner_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("COMMIT", "abc1234")
    d = run_folder(tmp_path / "spec" / "startup" / "ss_hot")
    assert plots.title("Start-up", d) == "Start-up: ss_hot, transistors, vt_ca extracted\nbench startup, commit abc1234"
    s = run_folder(tmp_path / "spec" / "loopgain" / "tt_sample_3", extracted=False)
    assert plots.title("Loop", s) == "Loop: tt sample 3, transistors, schematic\nbench loopgain, commit abc1234"
    assert str(tmp_path) not in plots.title("Loop", s)
    with pytest.raises(MeasureError):
        plots.netlist(tmp_path)


def test_commit_from_git_without_the_variable(monkeypatch):
    monkeypatch.delenv("COMMIT", raising=False)
    got = plots.commit()
    assert len(got.split()[0]) >= 7 and all(c in "0123456789abcdef" for c in got.split()[0])


def test_commit_outside_a_checkout_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("COMMIT", raising=False)
    monkeypatch.setattr(plots, "ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        plots.commit()


def test_limits_from_the_locked_file():
    assert plots.limits("main") == (1.0, 2.0)
    assert plots.limits("freq_error") == (-30, 30)
    assert plots.limits("ripple") == (None, 50)
    with pytest.raises(MeasureError):
        plots.limits("no_such_row")


# ---- start-up --------------------------------------------------------------------------------------

def test_startup_plot(tmp_path):
    d = run_folder(tmp_path / "tt")
    t = np.arange(0.0, 30 / F0, 20e-9)
    x = (0.2 + 0.01 * F0 * t) * np.sin(2 * np.pi * F0 * t)
    write_table(tmp_path / "tt" / "startup.txt", ["v(xm)"], [t, x])
    out = tmp_path / "s.png"
    assert plots.main(["startup", d, str(out)]) == 0
    assert png_size(out) == (600, 320)


def test_missing_table_fails(tmp_path):
    d = run_folder(tmp_path / "tt")
    assert plots.main(["envelope", d, str(tmp_path / "e.png")]) == 1
    assert not (tmp_path / "e.png").exists()
    assert plots.main(["nokit", d, "x.png"]) == 2


# ---- ripple ----------------------------------------------------------------------------------------

RIPPLE_UP, RIPPLE_DOWN = 30e-9, -10e-9


def ripple_table(path):
    """A ripple bench's table whose CLK periods are T0 before the square and then T0 + 30 ns and
    T0 - 10 ns alternately: 40 ns p-p, and each period's deviation known."""
    t = np.arange(0.0, 61 / F0, 50e-9)
    t_rip, T0 = 10 / F0, 1 / F0
    edges = [0.3 * T0]
    while edges[-1] < t[-1]:
        dt = T0 if edges[-1] < t_rip else T0 + (RIPPLE_UP if len(edges) % 2 else RIPPLE_DOWN)
        edges.append(edges[-1] + dt)
    edges = np.array(edges)
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * np.interp(t, edges, np.arange(edges.size)))
    rip = np.where(t > t_rip, 200e-6 * np.sign(np.sin(2 * np.pi * 1e6 * t)), 0.0)
    w = 2 * np.pi * F0 * t
    vcm = 0.85 + 0.1 * rip
    _, cols, _ = post.BENCHES["ripple"]
    write_table(path, cols, [t, 1.4 * np.sin(w), clk, np.full_like(t, 1.8), vcm, vcm + 0.38 * np.cos(w) + rip,
                             vcm + 0.3 * np.sin(w), 0.85 + 0.3 * np.sin(w), np.full_like(t, 0.85), 1.74 + rip])
    return edges


@pytest.fixture(scope="module")
def ripple_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("ripple") / "tt"
    run_folder(d)
    edges = ripple_table(d / "ripple.txt")
    return str(d), edges


def test_ripple_periods_known_deviation(ripple_run):
    d, edges = ripple_run
    fname, cols, _ = post.BENCHES["ripple"]
    tab = osc.read_table(os.path.join(d, fname), cols)
    n, dev, under, pp = plots.ripple_periods(tab)
    on = edges[edges > 10 / F0]
    # each period under the square: its own deviation, in order, and no other
    expect = 1e9 * (np.diff(on[on < tab["time"][-1]]) - 1 / F0)
    assert under.sum() == expect.size
    assert dev[under] == pytest.approx(expect, abs=0.2)
    assert set(np.round(dev[under]).astype(int)) == {30, -10}
    assert np.abs(dev[~under]).max() < 0.2
    assert (~under).sum() >= 6
    assert pp == pytest.approx(40.0, abs=0.3)
    # end times in cycles: the first period under the square ends about a cycle after it starts
    assert n[under][0] == pytest.approx(on[1] * F0, abs=1e-3)
    assert np.all(np.diff(n) > 0.99)


def test_ripple_plot(ripple_run, tmp_path):
    d, _ = ripple_run
    out = tmp_path / "r.png"
    assert plots.main(["ripple", d, str(out)]) == 0
    assert png_size(out) == (600, 320)


def test_ripple_missing_column_fails(tmp_path):
    d = run_folder(tmp_path / "tt")
    t = np.arange(0.0, 20 / F0, 50e-9)
    write_table(tmp_path / "tt" / "ripple.txt", ["v(xm)", "v(clk)"], [t, np.sin(2 * np.pi * F0 * t), np.sin(2 * np.pi * F0 * t)])
    assert plots.main(["ripple", d, str(tmp_path / "r.png")]) == 1
    assert not (tmp_path / "r.png").exists()


# ---- corners ---------------------------------------------------------------------------------------

def signoff_folder(root, values=os.path.join(CASES, "plots_values.csv"), netlists=None):
    """A sign-off folder: spec/values.csv and the envelope and freq benches' run folders."""
    spec = root / "spec"
    os.makedirs(spec, exist_ok=True)
    shutil.copy(values, spec / "values.csv")
    for b in ("envelope", "freq"):
        for c in CORNERS:
            run_folder(spec / b / c, extracted=(netlists or {}).get((b, c), True))
    return str(root)


def test_corners_data_known_order_and_values():
    names, xss, ppm = plots.corners_data(os.path.join(CASES, "plots_values.csv"))
    assert names == CORNERS
    assert list(xss) == [1.39912, 1.43074, 1.1513, 1.74752, 1.33309]
    assert list(ppm) == [1.74293, -4.60445, -4.28305, 9.59637, -27.5]


def test_corners_plot(tmp_path):
    out = tmp_path / "c.png"
    assert plots.main(["corners", signoff_folder(tmp_path), str(out)]) == 0
    assert png_size(out) == (600, 320)


def edited_values(tmp_path, old, new):
    text = open(os.path.join(CASES, "plots_values.csv")).read()
    assert old in text
    p = tmp_path / "v.csv"
    p.write_text(text.replace(old, new))
    return str(p)


@pytest.mark.parametrize("old, new", [
    ("freq_error,ss_hot,-4.28305", "freq_error,ss_hot,oops"),
    ("freq_error,ss_hot,-4.28305", "freq_error,ss_hot,nan"),
    ("freq_error,ff_hot,-27.5,ppm,schematic\n", ""),
    ("main,ff_hot,1.33309,um,schematic\n", ""),
    ("main_typical,tt,1.39912", "main_typical,tt,1.5"),
    ("freq_error", "freq_err"),
    ("row,where,value", "row;where;value"),
])
def test_corners_garbled_values_fail(tmp_path, old, new):
    with pytest.raises(MeasureError):
        plots.corners_data(edited_values(tmp_path, old, new))
    out = tmp_path / "c.png"
    assert plots.main(["corners", signoff_folder(tmp_path, edited_values(tmp_path, old, new)), str(out)]) == 1
    assert not out.exists()


def test_corners_missing_or_mixed_netlists_fail(tmp_path):
    assert plots.main(["corners", str(tmp_path), str(tmp_path / "c.png")]) == 1
    mixed = signoff_folder(tmp_path / "a", netlists={("freq", "ss_hot"): False})
    assert plots.main(["corners", mixed, str(tmp_path / "c.png")]) == 1
    gone = signoff_folder(tmp_path / "b")
    os.remove(os.path.join(gone, "spec", "envelope", "ff_cold", "cells.spice"))
    assert plots.main(["corners", gone, str(tmp_path / "c.png")]) == 1
    assert not (tmp_path / "c.png").exists()


# ---- loop gain ---------------------------------------------------------------------------------------

def loop_table(path, gain=100.0, phase_deg=2.0, q=1800.0, span=0.002, f_mid=F0):
    """The opened loop's transfer near a resonance at f0: gain at f0 and phase_deg there."""
    f = np.linspace(f_mid * (1 - span), f_mid * (1 + span), 41)
    h = gain * np.exp(1j * np.radians(phase_deg)) / (1 + 2j * q * (f - F0) / F0)
    with open(path, "w") as fh:
        fh.write(" frequency         loop_re           loop_im          \n")
        for row in zip(f, h.real, h.imag):
            fh.write(" " + "  ".join(f"{v:.10e}" for v in row) + " \n")


def test_loop_transfer_known_gain_and_phase(tmp_path):
    p = tmp_path / "loopgain.txt"
    loop_table(p, gain=100.0, phase_deg=2.0)
    f, g, ph, g0, p0 = plots.loop_transfer(plots.read_sweep(p, ["loop_re", "loop_im"]))
    assert g0 == pytest.approx(40.0, abs=1e-6)
    assert p0 == pytest.approx(2.0, abs=1e-6)
    # above the resonance the phase lags: it falls towards -90 deg (plus the 2 deg)
    assert ph[-1] == pytest.approx(2.0 - np.degrees(np.arctan(2 * 1800 * 0.002)), abs=1e-6)
    assert ph[0] == pytest.approx(2.0 + np.degrees(np.arctan(2 * 1800 * 0.002)), abs=1e-6)
    assert g[0] == pytest.approx(40.0 - 10 * np.log10(1 + (2 * 1800 * 0.002) ** 2), abs=1e-6)


def test_loop_phase_unwrapped_about_f0(tmp_path):
    # 179 deg at f0: the sweep crosses +-180 and must not jump
    p = tmp_path / "loopgain.txt"
    loop_table(p, phase_deg=179.0)
    _, _, ph, _, p0 = plots.loop_transfer(plots.read_sweep(p, ["loop_re", "loop_im"]))
    assert p0 == pytest.approx(179.0, abs=1e-6)
    assert np.abs(np.diff(ph)).max() < 20
    assert ph[0] > 180


def test_loopgain_plot(tmp_path):
    d = run_folder(tmp_path / "tt")
    loop_table(tmp_path / "tt" / "loopgain.txt")
    out = tmp_path / "l.png"
    assert plots.main(["loopgain", d, str(out)]) == 0
    assert png_size(out) == (600, 320)


def test_loopgain_bad_tables_fail(tmp_path):
    d = run_folder(tmp_path / "tt")
    p = tmp_path / "tt" / "loopgain.txt"
    out = str(tmp_path / "l.png")
    assert plots.main(["loopgain", d, out]) == 1
    # f0 outside the sweep
    loop_table(p, f_mid=1.01 * F0)
    assert plots.main(["loopgain", d, out]) == 1
    loop_table(p)
    p.write_text(p.read_text().replace("loop_im", "loop_q"))
    assert plots.main(["loopgain", d, out]) == 1
    loop_table(p)
    p.write_text(p.read_text().replace("frequency", "time"))
    assert plots.main(["loopgain", d, out]) == 1
    loop_table(p)
    lines = p.read_text().splitlines()
    lines[7] = lines[7][:20]
    p.write_text("\n".join(lines) + "\n")
    assert plots.main(["loopgain", d, out]) == 1
    assert not os.path.exists(out)


# ---- noise -----------------------------------------------------------------------------------------

def test_noise_density_known_value_at_f0():
    # the case is 100 nV/sqrt(Hz) at 1 kHz falling as 1/sqrt(f)
    tab = plots.read_sweep(os.path.join(CASES, "plots_noise.txt"), ["onoise_spectrum"])
    f, v, v0 = plots.noise_density(tab)
    assert f.size == 31
    assert v0 == pytest.approx(100e-9 * (F0 / 1e3) ** -0.5, rel=1e-6)


def test_noise_plot(tmp_path):
    d = run_folder(tmp_path / "tt")
    shutil.copy(os.path.join(CASES, "plots_noise.txt"), tmp_path / "tt" / "noise.txt")
    out = tmp_path / "n.png"
    assert plots.main(["noise", d, str(out)]) == 0
    assert png_size(out) == (600, 320)


@pytest.mark.parametrize("old, new", [
    ("3.16227766e-08", "-3.16227766e-08"),
    ("3.16227766e-08", "nan"),
    ("3.16227766e-08", "3.16e-08x"),
    ("onoise_spectrum", "inoise_spectrum"),
])
def test_noise_garbled_fails(tmp_path, old, new):
    d = run_folder(tmp_path / "tt")
    text = open(os.path.join(CASES, "plots_noise.txt")).read()
    assert old in text
    (tmp_path / "tt" / "noise.txt").write_text(text.replace(old, new))
    assert plots.main(["noise", d, str(tmp_path / "n.png")]) == 1
    assert not (tmp_path / "n.png").exists()


# ---- the whole set ---------------------------------------------------------------------------------

def test_all_draws_the_set_and_names_each_file(tmp_path, ripple_run, capsys):
    root = tmp_path / "run"
    signoff_folder(root)
    spec = root / "spec"
    t = np.arange(0.0, 30 / F0, 20e-9)
    s = np.sin(2 * np.pi * F0 * t)
    write_table(run_folder(spec / "startup" / "tt") + "/startup.txt", ["v(xm)"], [t, (0.2 + 0.01 * F0 * t) * s])
    write_table(str(spec / "envelope" / "tt" / "envelope1.txt"), ["v(xm)"], [t, (1.0 + 0.001 * F0 * t) * s])
    write_table(str(spec / "envelope" / "tt" / "envelope2.txt"), ["v(xm)"], [t, (2.0 - 0.001 * F0 * t) * s])
    shutil.copytree(ripple_run[0], spec / "ripple" / "tt")
    loop_table(run_folder(spec / "loopgain" / "tt") + "/loopgain.txt")
    shutil.copy(os.path.join(CASES, "plots_noise.txt"), run_folder(spec / "noise" / "tt") + "/noise.txt")
    out = tmp_path / "img"
    assert plots.main(["all", str(root), str(out)]) == 0
    said = capsys.readouterr().out
    for name in ("startup_tt", "envelope_tt", "ripple_tt", "corners", "loopgain_tt", "noise_tt"):
        p = out / f"{name}.png"
        assert f"wrote {p}" in said
        assert png_size(p) == (600, 320)
        assert p.stat().st_size < 100e3
    # a missing table fails the set and takes its older plot away; the rest are still drawn
    os.remove(spec / "noise" / "tt" / "noise.txt")
    assert plots.main(["all", str(root), str(out)]) == 1
    assert not (out / "noise_tt.png").exists()
    assert (out / "loopgain_tt.png").exists()
    assert "noise" in capsys.readouterr().err
