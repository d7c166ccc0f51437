"""Datasheet plot tests"""
import numpy as np

from meas import plots
from test_meas import write_table, F0


def test_startup_plot(tmp_path):
    t = np.arange(0.0, 30 / F0, 20e-9)
    x = (0.2 + 0.01 * F0 * t) * np.sin(2 * np.pi * F0 * t)
    write_table(tmp_path / "startup.txt", ["v(xm)"], [t, x])
    out = tmp_path / "s.png"
    assert plots.main(["startup", str(tmp_path), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_table_fails(tmp_path):
    assert plots.main(["envelope", str(tmp_path), str(tmp_path / "e.png")]) == 1
    assert plots.main(["nokit", str(tmp_path), "x.png"]) == 2
