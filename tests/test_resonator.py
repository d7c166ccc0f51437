"""Bench resonator twin tests"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import osc

F0 = 32768.0
STEP = 100e-9
HERE = Path(__file__).resolve().parent


@pytest.fixture(scope="module")
def ringdown(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    d = tmp_path_factory.mktemp("ringdown")
    deck = (HERE / "cases" / "twin_ringdown.spice").read_text().replace(
        "../../benches/resonator.spice", str(HERE.parent / "benches" / "resonator.spice"))
    (d / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return d


@pytest.mark.parametrize("temp_c", [-40, 27, 85])
def test_twin_q_and_frequency(ringdown, temp_c):
    """Q within 0.5 % of 2000 sqrt(300/T), and frequency within 2 ppm of the trapezoidal rule's
    f0 at the benches' step, which rotates the phase by 2 atan(w0 h / 2) a step."""
    tab = osc.read_table(ringdown / f"ringdown_{temp_c}.txt", ["v(xt)"])
    t, x = tab["time"], tab["v(xt)"]
    mids, pk = osc.cycle_peaks(t, x)
    slope = np.polyfit(mids * F0, np.log(pk), 1)[0]
    q = -math.pi / slope
    q_model = 2000 * math.sqrt(300 / (temp_c + 273.15))
    assert q == pytest.approx(q_model, rel=0.005)
    f = osc.frequency(t, x, 0.0, "rise")
    x_half = math.pi * F0 * STEP
    f_trap = F0 * math.atan(x_half) / x_half
    assert abs(osc.error_ppm(f, f_trap)) < 2.0
    # the warp itself, about -35 ppm, is what the twin cancels in err_ppm
    assert osc.error_ppm(f_trap, F0) == pytest.approx(-35.3, abs=0.5)
    # the release: 1.5 um with full velocity, so the first peak is 1.5 um less one quarter cycle's decay
    assert pk[0] == pytest.approx(1.5 * math.exp(-math.pi * 1.25 / q_model), rel=1e-3)
