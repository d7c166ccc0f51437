"""Model bench tests"""
import math

import numpy as np
import pytest

from meas import logic, model
from meas.osc import MeasureError

W0 = 2 * math.pi * 32768.0


def test_figures_reads_name_number_lines():
    text = "model: run ca_z\nz_f0_re = -1.5e6\n  gain_f0 =   0.82 \nnoise = text\nx=1\nx = 2\n"
    figs = model.figures(text)
    assert figs == {"z_f0_re": -1.5e6, "gain_f0": 0.82, "x": 2.0}


def test_need_fails_on_missing_and_nan():
    with pytest.raises(MeasureError, match="gain_f0"):
        model.need({"phase_f0_deg": -91.0}, ["gain_f0"], "diff_ac")
    with pytest.raises(MeasureError, match="not finite"):
        model.need({"gain_f0": float("nan")}, ["gain_f0"], "diff_ac")
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "d") == [2.0, 1.0]


@pytest.mark.parametrize("phase, ideal, lag", [(-91.5, -90.0, 1.5), (-88.0, -90.0, -2.0),
                                               (179.0, -180.0, 1.0), (-179.0, 180.0, -1.0),
                                               (0.8, 0.0, -0.8)])
def test_phase_error_sign_and_wrap(phase, ideal, lag):
    assert model.phase_error(phase, ideal) == pytest.approx(lag, abs=1e-9)


def test_ca_params_from_a_known_transimpedance():
    cf, rpr, fca = 226e-15, 4.2e9, 7e6

    # build Z = -(rpr || cf) at 1 Hz and at f0, as the deck measures it
    def z(w):
        return -1.0 / (1.0 / rpr + 1j * w * cf)
    p = model.ca_params(z(2 * math.pi * 1.0), z(W0), fca)
    assert p["cf"] == pytest.approx(cf, rel=1e-3)
    assert p["rpr"] == pytest.approx(rpr, rel=1e-3)
    assert p["fca"] == fca


def test_ca_params_fails_on_a_sign_slip():
    # CAO in phase with the current: the pseudo-resistance reads negative
    with pytest.raises(MeasureError, match="negative"):
        model.ca_params(complex(4.2e9, 0.0), complex(0.0, -2.1e7), 7e6)
    with pytest.raises(MeasureError):
        model.ca_params(0j, complex(0.0, 2.1e7), 7e6)


def test_chain_params_limiter_sign_and_lags():
    p = model.chain_params(0.82, -88.3, 573.0, -0.8)
    assert p["slim"] == 1.0
    assert p["lagdif"] == pytest.approx(-1.7)
    assert p["laglim"] == pytest.approx(0.8)
    q = model.chain_params(0.82, -91.0, 400.0, 178.0)
    assert q["slim"] == -1.0
    assert q["laglim"] == pytest.approx(2.0)
    assert q["lagdif"] == pytest.approx(1.0)


def _release(x0, xss, q=2000.0, cycles=20, f0=32768.0, n=400):
    """A displacement whose envelope obeys dA/dn = (pi/Q)(xss - A) from x0."""
    t = np.arange(int(cycles * n) + 1) / (n * f0)
    a = xss + (x0 - xss) * np.exp(-math.pi / q * t * f0)
    return {"time": t, "v(xm)": a * np.sin(2 * math.pi * f0 * t)}


@pytest.mark.parametrize("xss", [1.2, 1.7])
def test_swing_finds_the_crossing(xss):
    got = model.swing(_release(1.0, xss), _release(2.0, xss))
    assert got == pytest.approx(xss, rel=0.01)


def test_swing_in_either_order():
    a, b = _release(1.0, 1.4), _release(2.0, 1.4)
    assert model.swing(a, b) == pytest.approx(model.swing(b, a), rel=1e-9)


def test_swing_fails_on_a_dead_release():
    dead = {"time": np.linspace(0, 20 / 32768.0, 2000), "v(xm)": np.zeros(2000)}
    with pytest.raises(MeasureError):
        model.swing(dead, _release(2.0, 1.4))


def test_model_card_lists_every_parameter():
    p = {"cf": 2.2e-13, "rpr": 4e9, "fca": 7e6, "gdif": 0.8, "lagdif": -1.7, "alim": 570.0,
         "slim": 1.0, "laglim": 0.8, "actpp": 0.73, "actmid": 0.7, "rout": 3e4}
    card = model.model_card(p)
    assert card.startswith(".model viotick viotick_va f0=32768 ")
    assert "lagdif=-1.7" in card and "rout=30000" in card
    with pytest.raises(KeyError):
        model.model_card({k: v for k, v in p.items() if k != "rout"})


def test_compose_fills_root_and_placeholders(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* title\n.include $ROOT/benches/resonator.spice\nstop when v(xm) > @X90@\n")
    text = model.compose(deck, "h.spice", None, {"X90": "1.26"})
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[1] == ".include h.spice"
    assert str(model.ROOT) + "/benches/resonator.spice" in text and "> 1.26" in text


def test_compose_fails_on_an_unfilled_placeholder_or_no_title(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* title\nstop when v(xm) > @X90@\n")
    with pytest.raises(MeasureError, match="placeholder"):
        model.compose(deck)
    deck.write_text("VDD vdd 0 1\n")
    with pytest.raises(MeasureError, match="title"):
        model.compose(deck)


def test_compose_keeps_device_parameters(tmp_path):
    deck = tmp_path / "d.spice"
    deck.write_text("* title\nalter @vdd[acmag] = 1\n")
    assert "@vdd[acmag]" in model.compose(deck)


def test_build_fails_on_a_missing_tool_or_output(tmp_path):
    with pytest.raises(MeasureError, match="not on PATH"):
        model.build(["nokit-compiler", "x"], tmp_path / "x.osdi")
    with pytest.raises(MeasureError, match="failed"):
        model.build(["true"], tmp_path / "never.osdi")
    out = tmp_path / "made"
    assert model.build(["touch", str(out)], out) == out


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER"])
def test_main_fails_without_signoff_env(monkeypatch, tmp_path, unset):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv(unset)
    assert model.main() == 2
    assert logic.main() == 2


def test_main_fails_on_a_missing_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    assert model.main() == 2
    assert logic.main() == 2


def test_run_fails_on_a_chip_held_in_reset(tmp_path):
    deck = ("* held in reset\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
            "echo \"error: the operating point is not the released state; no analysis runs\"\n"
            ".endc\n.end\n")
    with pytest.raises(MeasureError, match="released state"):
        model.run(tmp_path, "held", deck)


def test_run_passes_a_released_chip(tmp_path):
    deck = "* released\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"released = 1\"\n.endc\n.end\n"
    assert "released = 1" in model.run(tmp_path, "ok", deck)
