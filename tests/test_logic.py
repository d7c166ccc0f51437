"""Self-test counter bench tests"""
import numpy as np
import pytest

from meas import logic
from meas.osc import MeasureError

PERIOD = 1 / 32768.0


def _edges(n=800, period=PERIOD, t0=3e-6):
    return t0 + period * np.arange(n)


def test_clock_edges_of_a_sine():
    t = np.linspace(0, 30 * PERIOD, 30 * 400 + 1)
    clk = 0.9 * (1 - np.cos(2 * np.pi * t / PERIOD))
    edges = logic.clock_edges(t, clk, 1.8)
    assert edges.size == 30
    assert np.mean(np.diff(edges)) == pytest.approx(PERIOD, rel=1e-6)
    # rising, not falling: the first crossing is a quarter period in, not three quarters
    assert edges[0] == pytest.approx(0.25 * PERIOD, abs=PERIOD / 100)


def test_clock_edges_fail_on_a_stopped_clock():
    t = np.linspace(0, 30 * PERIOD, 3001)
    with pytest.raises(MeasureError, match="rising CLK edges"):
        logic.clock_edges(t, np.zeros_like(t), 1.8)


def test_schedule_windows_hold_exactly_their_edges():
    edges = _edges()
    period, rows = logic.schedule(edges)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert [r["name"] for r in rows] == [c[0] for c in logic.CASES]
    for r in rows:
        inside = np.sum((edges > r["open"]) & (edges <= r["close"]))
        assert inside == logic.WINDOW
        # the window opens halfway between edges, the check 4.5 periods after it closes
        phase = ((r["open"] - edges[0]) / PERIOD) % 1.0
        assert phase == pytest.approx(0.5, abs=1e-6)
        assert r["check"] - r["close"] == pytest.approx(4.5 * PERIOD, rel=1e-9)
        assert r["rst_lo"] < r["rst_hi"] < r["open"] < r["close"] < r["check"]
    # cases follow each other
    assert all(a["check"] < b["rst_lo"] for a, b in zip(rows, rows[1:]))


def test_schedule_fails_on_a_short_run():
    with pytest.raises(MeasureError, match="too short"):
        logic.schedule(_edges(100))


def test_pwl_steps_and_skips_repeats():
    text = logic.pwl([(0.0, 0), (1e-6, 1), (2e-6, 1), (3e-6, 0)], 1.8)
    assert text == ("0 0 1.000000000e-06 0 1.005000000e-06 1.8 "
                    "3.000000000e-06 1.8 3.005000000e-06 0")


def test_stimulus_bits_carry_the_expected_value():
    _, rows = logic.schedule(_edges())
    srcs = logic.stimulus(rows, 64, 1.8)
    # exact 64 = bit 6; plus1 65 sets bit 0 as well; minus2 62 clears bit 6
    t0 = rows[0]["rst_lo"]
    assert srcs["e6"].split()[2:6] == [f"{t0:.9e}", "0", f"{t0 + 5e-9:.9e}", "1.8"]
    assert f"{rows[1]['rst_lo']:.9e} 0" in srcs["e0"]
    assert f"{rows[4]['rst_lo']:.9e} 1.8" in srcs["e6"]
    assert set(srcs) == {"rstn", "win", "run"} | {f"e{b}" for b in range(16)}
    # the clock stops only for the last case
    assert srcs["run"].count("1.8") == 2 and srcs["run"].endswith(" 0")


def test_stimulus_fails_outside_16_bits():
    _, rows = logic.schedule(_edges())
    with pytest.raises(MeasureError, match="16 bits"):
        logic.stimulus(rows, 65535, 1.8)


def _rows():
    return [{"name": "a", "passes": True}, {"name": "b", "passes": False}]


@pytest.mark.parametrize("read, fails", [
    ({"a": (1, 1, 64), "b": (1, 0, 64)}, 0),
    ({"a": (1, 0, 64), "b": (1, 0, 64)}, 1),
    ({"a": (1, 1, 64), "b": (1, 1, 66)}, 1),
    ({"a": (0, 1, 64), "b": (0, 0, 0)}, 1),
    ({"a": (0, 0, 0), "b": (1, 1, 64)}, 2),
])
def test_judge_counts_failed_checks(read, fails):
    n, lines = logic.judge(_rows(), read)
    assert n == fails
    assert len(lines) == 2 and sum("FAILED" in ln for ln in lines) == fails


def test_judge_fails_on_a_missing_or_garbled_reading():
    with pytest.raises(MeasureError, match="no reading"):
        logic.judge(_rows(), {"a": (1, 1, 64)})
    with pytest.raises(MeasureError, match="logic level"):
        logic.judge(_rows(), {"a": (0.5, 1, 64), "b": (1, 0, 64)})


def test_deck_names_every_bit_once():
    _, rows = logic.schedule(_edges())
    text = logic.deck(rows, logic.stimulus(rows, 64, 1.8), 0.02, 1.8, "/x/c.vvp", "t.txt")
    assert text.count("meas tran ") == 3 * len(rows)
    assert "de15 de14" in text and "dc1 dc0]" in text
    assert 'sim_args=["/x/c.vvp"]' in text
    assert "32768*v(c15)" in text
