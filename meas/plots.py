"""Datasheet plots"""
import csv
import os
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import osc, post  # noqa: E402
from meas.osc import MeasureError  # noqa: E402

F0 = 32768.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "viotick.limits.toml")
SIZE = (6.0, 3.2)
DPI = 100
# the ripple bench's square starts 10 cycles after the release; post.ripple skips the first 1.5
T_RIPPLE = 10.0 / F0
T_SETTLE = 1.5 / F0

USAGE = """
    python3 -m meas.plots startup RUN_DIR OUT.png    displacement after release at 0.2 um
    python3 -m meas.plots envelope RUN_DIR OUT.png   envelopes after release at 1.0 and 2.0 um
    python3 -m meas.plots ripple RUN_DIR OUT.png     period deviation under the supply square
    python3 -m meas.plots corners SIGNOFF OUT.png    steady swing and frequency error per corner
    python3 -m meas.plots loopgain RUN_DIR OUT.png   open-loop gain and phase error around f0
    python3 -m meas.plots noise RUN_DIR OUT.png      noise density at the limiter's input
    python3 -m meas.plots all SIGNOFF OUTDIR         every plot, from SIGNOFF's tt runs

RUN_DIR is a bench's run folder, SIGNOFF/spec/BENCH/CORNER, and SIGNOFF is the folder that
signoff run or signoff sim --out wrote (it holds spec/values.csv). Each plot's title names the
bench and the commit that ran it: set COMMIT to that commit when the run is not of the work
tree's HEAD."""


# ---- run folders, limits, tables ----------------------------------------------------------------

def limits(row):
    """The (min, max) of a row in the locked limits file; None where the row sets no bound."""
    try:
        with open(LIMITS, "rb") as f:
            specs = tomllib.load(f).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"cannot read the limits file {LIMITS}: {e}") from e
    for s in specs:
        if s.get("name") == row:
            return s.get("min"), s.get("max")
    raise MeasureError(f"the limits file has no row {row}")


def netlist(run_dir):
    """What the run simulated, from the cells file that signoff wrote into its folder."""
    path = os.path.join(run_dir, "cells.spice")
    try:
        with open(path) as f:
            heads = [line for line in f if line.startswith("* ")]
    except OSError as e:
        raise MeasureError(f"cannot tell the netlist: {e}") from e
    if not heads:
        raise MeasureError(f"{path} names no cell")
    drawn = [h[2:].split(",")[0].strip() for h in heads if h.rstrip().endswith(", extracted by Magic")]
    if not drawn:
        return "transistors, schematic"
    return "transistors, " + ", ".join(drawn) + " extracted"


def corner(run_dir):
    """The corner that names a run folder: tt, or tt sample 3 for tt_sample_3."""
    name = os.path.basename(os.path.normpath(run_dir))
    if not name or name in (".", ".."):
        raise MeasureError(f"cannot tell the corner from the folder {run_dir!r}")
    return name.replace("_sample_", " sample ")


def commit():
    """The commit that made the run: $COMMIT, else the work tree's HEAD, marked when it is dirty."""
    given = os.environ.get("COMMIT", "").strip()
    if given:
        return given
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "diff", "--quiet", "HEAD"]).returncode != 0
    except (OSError, subprocess.CalledProcessError) as e:
        raise MeasureError(f"cannot tell the commit (set COMMIT): {e}") from e
    if not head:
        raise MeasureError("cannot tell the commit (set COMMIT)")
    return head + (" with uncommitted changes" if dirty else "")


def bench(run_dir):
    """The bench that names a run folder's parent, SIGNOFF/spec/BENCH/CORNER."""
    name = os.path.basename(os.path.dirname(os.path.normpath(os.path.abspath(run_dir))))
    if not name or name in (".", "..", os.sep):
        raise MeasureError(f"cannot tell the bench from the folder {run_dir!r}")
    return name


def title(what, run_dir):
    """Two lines: what, at which corner and on which netlist; then the bench and the commit."""
    return f"{what}: {corner(run_dir)}, {netlist(run_dir)}\nbench {bench(run_dir)}, commit {commit()}"


def read_sweep(path, names):
    """Read a wrdata table of a frequency sweep (wr_singlescale, wr_vecnames). Returns the
    frequency and the requested columns."""
    try:
        with open(path) as f:
            head = [h.lower() for h in f.readline().split()]
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise MeasureError(f"garbled table {path}: {e}") from e
    if not head or head[0] != "frequency":
        raise MeasureError(f"{path}: the first column is {head[:1]}, not frequency")
    if data.size == 0 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(head)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    out = {"frequency": data[:, 0]}
    for n in names:
        if n.lower() not in head:
            raise MeasureError(f"{path} has no column {n}")
        out[n] = data[:, head.index(n.lower())]
    if out["frequency"].size < 5:
        raise MeasureError(f"{path}: {out['frequency'].size} frequencies, too few to plot")
    if np.any(np.diff(out["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    return out


def read_values(path):
    """The figures of values.csv as {row: {where: value}}, in the file's order."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    out = {}
    for i, r in enumerate(rows, start=2):
        if None in r or any(r.get(k) is None for k in ("row", "where", "value")):
            raise MeasureError(f"{path} line {i}: not row, where, value, unit, netlist")
        try:
            v = float(r["value"])
        except ValueError as e:
            raise MeasureError(f"{path} line {i}: value {r['value']!r} is not a number") from e
        if not np.isfinite(v):
            raise MeasureError(f"{path} line {i}: value {r['value']!r} is not finite")
        out.setdefault(r["row"], {})[r["where"]] = v
    return out


def save(fig, out):
    """Write the PNG through a temporary file, so a failed draw leaves no half-written plot."""
    tmp = out + ".part"
    try:
        fig.savefig(tmp, format="png")
        os.replace(tmp, out)
    finally:
        plt.close(fig)
        if os.path.exists(tmp):
            os.remove(tmp)


def mark_limits(ax, lo, hi, label):
    for v in (lo, hi):
        if v is not None:
            ax.axhline(v, color="C3", lw=0.8, ls="--", label=label)
            label = None


# ---- start-up and envelopes ---------------------------------------------------------------------

def startup(run_dir, out):
    tab = osc.read_table(os.path.join(run_dir, "startup.txt"), ["v(xm)"])
    t, x = tab["time"], tab["v(xm)"]
    mids, pk = osc.cycle_peaks(t, x)
    head = title("Start-up after release at 0.2 um", run_dir)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(t * F0, x, lw=0.3, color="0.6", label="displacement")
    ax.plot(mids * F0, pk, lw=1.5, color="C0", label="envelope (cycle peaks)")
    ax.axhline(0.45, color="C3", lw=0.8, ls="--", label="0.45 um")
    ax.set_xlabel("cycles after release at 0.2 um")
    ax.set_ylabel("displacement (um)")
    # make room above the curve for the legend
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo, hi + 0.3 * (hi - lo))
    ax.legend(loc="upper center", ncol=3, fontsize=7.5)
    ax.set_title(head, fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


def envelope(run_dir, out):
    curves = []
    for fname, lab in (("envelope1.txt", "released at 1.0 um"), ("envelope2.txt", "released at 2.0 um")):
        tab = osc.read_table(os.path.join(run_dir, fname), ["v(xm)"])
        curves.append((osc.cycle_peaks(tab["time"], tab["v(xm)"]), lab))
    head = title("Envelopes after release at 1.0 and 2.0 um", run_dir)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for (mids, pk), lab in curves:
        ax.plot(mids * F0, pk, lw=1.5, label=lab)
    ax.set_xlabel("cycles after release")
    ax.set_ylabel("envelope (um)")
    ax.legend(fontsize=8)
    ax.set_title(head, fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


# ---- period under the supply ripple -------------------------------------------------------------

def ripple_periods(tab):
    """Each CLK period's deviation from the mean period before the square, as post.ripple takes
    the periods: between rising crossings of VDD/2, from 1.5 cycles to the square's start and
    after it. Returns end times in cycles of f0, deviations in ns, a mask of the periods under the
    square, and post.ripple's peak-to-peak figure."""
    figures = post.ripple(tab)
    t = tab["time"]
    edges = osc.crossings(t, tab["v(clk)"] - 0.5 * tab["v(vdd)"], 0.0, "rise")
    off = edges[(edges > T_SETTLE) & (edges < T_RIPPLE)]
    on = edges[edges > T_RIPPLE]
    ref = np.diff(off).mean()
    ends = np.concatenate([off[1:], on[1:]])
    dev = 1e9 * (np.concatenate([np.diff(off), np.diff(on)]) - ref)
    under = np.concatenate([np.zeros(off.size - 1, bool), np.ones(on.size - 1, bool)])
    # fail if these windows drift from post.ripple's
    pp = dev[under].max() - dev[under].min()
    if abs(pp - figures["dper_pp_ns"]) > 1e-6 * max(1.0, abs(pp)):
        raise MeasureError(f"the plot's periods give {pp:.6g} ns p-p, post.ripple {figures['dper_pp_ns']:.6g} ns")
    return ends * F0, dev, under, figures["dper_pp_ns"]


def ripple(run_dir, out):
    fname, cols, _ = post.BENCHES["ripple"]
    n, dev, under, pp = ripple_periods(osc.read_table(os.path.join(run_dir, fname), cols))
    _, limit = limits("ripple")
    mid = 0.5 * (dev[under].max() + dev[under].min())
    head = title("Period under a 100 mV pp, 1 MHz supply square", run_dir)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.axhspan(mid - 0.5 * limit, mid + 0.5 * limit, color="C3", alpha=0.12, lw=0,
               label=f"{limit:g} ns p-p limit, centred")
    ax.plot(n[~under], dev[~under], ".-", color="0.5", lw=0.8, ms=4, label="before the square")
    ax.plot(n[under], dev[under], ".-", color="C0", lw=0.8, ms=4, label=f"under the square: {pp:.1f} ns p-p")
    ax.axvline(T_RIPPLE * F0, color="0.3", lw=0.8, ls=":")
    ax.set_xlabel("cycles after release at the steady swing")
    ax.set_ylabel("period - mean before (ns)")
    # make room below the curve for the legend
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo - 0.4 * (hi - lo), hi)
    ax.legend(fontsize=7, loc="lower center", ncol=3)
    ax.set_title(head, fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


# ---- steady swing and frequency error at each corner --------------------------------------------

def corners_data(values_csv):
    """Corners in values.csv's order, with the steady swing (rows main and main_typical) and the
    frequency error (row freq_error) at each."""
    vals = read_values(values_csv)
    for row in ("main", "freq_error"):
        if row not in vals:
            raise MeasureError(f"{values_csv} has no row {row}: was the bench measured?")
    xss = dict(vals["main"])
    for where, v in vals.get("main_typical", {}).items():
        if where in xss and abs(xss[where] - v) > 1e-9 * abs(v):
            raise MeasureError(f"{values_csv}: main and main_typical disagree at {where}")
        xss.setdefault(where, v)
    names = list(xss)
    missing = [c for c in names if c not in vals["freq_error"]] + [c for c in vals["freq_error"] if c not in xss]
    if missing:
        raise MeasureError(f"{values_csv}: main and freq_error cover different corners ({', '.join(missing)})")
    if len(names) < 2:
        raise MeasureError(f"{values_csv}: one corner is not a corner plot")
    return names, np.array([xss[c] for c in names]), np.array([vals["freq_error"][c] for c in names])


def corners(signoff_dir, out):
    spec = os.path.join(signoff_dir, "spec")
    names, xss, ppm = corners_data(os.path.join(spec, "values.csv"))
    kinds = {netlist(os.path.join(spec, b, c)) for b in ("envelope", "freq") for c in names}
    if len(kinds) != 1:
        raise MeasureError(f"the corners ran different netlists: {', '.join(sorted(kinds))}")
    bounds = limits("main"), limits("freq_error")
    x = np.arange(len(names))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for ax, y, (lo, hi), lab in ((a1, xss, bounds[0], "steady swing x_ss (um)"),
                                 (a2, ppm, bounds[1], "frequency error (ppm)")):
        mark_limits(ax, lo, hi, "limit")
        ax.plot(x, y, "o", color="C0", ms=5)
        ax.set_xticks(x, names, fontsize=7.5, rotation=30)
        ax.set_ylabel(lab, fontsize=8.5)
        ax.tick_params(axis="y", labelsize=7.5)
        span = [v for v in (lo, hi) if v is not None] + list(y)
        pad = 0.15 * (max(span) - min(span))
        ax.set_ylim(min(span) - pad, max(span) + pad)
        ax.grid(axis="y", lw=0.3)
    a2.axhline(0.0, color="0.5", lw=0.5)
    a1.legend(fontsize=7.5)
    fig.suptitle(f"Steady swing and frequency error: {len(names)} corners, {kinds.pop()}\n"
                 f"benches envelope and freq, commit {commit()}", fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


# ---- loop gain and phase around f0 --------------------------------------------------------------

def loop_transfer(tab):
    """Gain (dB) and phase error (deg) of the opened loop's transfer, with its value at f0. The
    phase is unwrapped along the sweep and taken at f0 within +-180 deg, as the deck's cph."""
    f = tab["frequency"]
    if not f[0] <= F0 <= f[-1]:
        raise MeasureError(f"the sweep, {f[0]:.6g} to {f[-1]:.6g} Hz, does not hold f0")
    h = tab["loop_re"] + 1j * tab["loop_im"]
    if np.any(h == 0):
        raise MeasureError("the loop's transfer is zero at some frequency")
    gain = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    at = np.interp(F0, f, phase)
    phase -= 360.0 * np.round(at / 360.0)
    return f, gain, phase, np.interp(F0, f, gain), np.interp(F0, f, phase)


def loopgain(run_dir, out):
    f, gain, phase, g0, p0 = loop_transfer(read_sweep(os.path.join(run_dir, "loopgain.txt"), ["loop_re", "loop_im"]))
    head = title("Open-loop gain and phase error around f0, Rm = 34.6 MOhm", run_dir)
    bounds = limits("loop_gain"), limits("loop_phase")
    df = f - F0
    fig, (a1, a2) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for ax, y, y0, (lo, hi), lab, val in ((a1, gain, g0, bounds[0], "loop gain (dB)", f"{g0:.1f} dB"),
                                          (a2, phase, p0, bounds[1], "phase error (deg)", f"{p0:+.2f} deg")):
        mark_limits(ax, lo, hi, "limit at f0")
        ax.plot(df, y, color="C0", lw=1.2)
        ax.plot([0.0], [y0], "o", color="C0", ms=4, label=f"at f0: {val}")
        ax.axvline(0.0, color="0.5", lw=0.5, ls=":")
        ax.set_xlabel("offset from 32768 Hz (Hz)", fontsize=8.5)
        ax.set_ylabel(lab, fontsize=8.5)
        ax.tick_params(labelsize=7.5)
        ax.grid(lw=0.3)
        ax.legend(fontsize=7)
    fig.suptitle(head, fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


# ---- noise at the limiter's input ---------------------------------------------------------------

def noise_density(tab):
    """Noise density (V/sqrt(Hz)) against frequency, and its value at f0 by log-log interpolation."""
    f, v = tab["frequency"], tab["onoise_spectrum"]
    if np.any(v <= 0) or np.any(f <= 0):
        raise MeasureError("noise density and frequency must be positive")
    if not f[0] <= F0 <= f[-1]:
        raise MeasureError(f"the sweep, {f[0]:.6g} to {f[-1]:.6g} Hz, does not hold f0")
    return f, v, float(np.exp(np.interp(np.log(F0), np.log(f), np.log(v))))


def noise(run_dir, out):
    f, v, v0 = noise_density(read_sweep(os.path.join(run_dir, "noise.txt"), ["onoise_spectrum"]))
    head = title("Noise at the limiter's input, estimate from .noise", run_dir)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.loglog(f, 1e9 * v, color="C0", lw=1.2, label="estimate from .noise")
    ax.plot([F0], [1e9 * v0], "o", color="C3", ms=4, label=f"at f0: {1e9 * v0:.3g} nV/sqrt(Hz)")
    ax.axvline(F0, color="0.5", lw=0.5, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/sqrt(Hz))")
    ax.grid(which="both", lw=0.3)
    ax.legend(fontsize=8)
    ax.set_title(head, fontsize=8.5)
    fig.tight_layout()
    save(fig, out)


# ---- command line -------------------------------------------------------------------------------

PLOTS = {"startup": startup, "envelope": envelope, "ripple": ripple, "corners": corners,
         "loopgain": loopgain, "noise": noise}

# the datasheet set: plot, bench folder at tt (None: the sign-off folder), file
SET = (("startup", "startup", "startup_tt.png"), ("envelope", "envelope", "envelope_tt.png"),
       ("ripple", "ripple", "ripple_tt.png"), ("corners", None, "corners.png"),
       ("loopgain", "loopgain", "loopgain_tt.png"), ("noise", "noise", "noise_tt.png"))


def draw(name, src, out):
    """Draw one plot; on failure say why, remove any older plot of that name and return 1."""
    try:
        PLOTS[name](src, out)
    except (MeasureError, OSError) as e:
        print(f"plots {name}: {e}", file=sys.stderr)
        if os.path.exists(out):
            os.remove(out)
            print(f"plots {name}: removed the older {out}", file=sys.stderr)
        return 1
    print(f"plots {name}: wrote {out} ({os.path.getsize(out) / 1000:.0f} kB)")
    return 0


def draw_all(signoff_dir, outdir):
    os.makedirs(outdir, exist_ok=True)
    failed = []
    for name, bench, fname in SET:
        src = signoff_dir if bench is None else os.path.join(signoff_dir, "spec", bench, "tt")
        if draw(name, src, os.path.join(outdir, fname)):
            failed.append(name)
    if failed:
        print(f"plots all: {len(failed)} of {len(SET)} failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots all: {len(SET)} plots in {outdir}")
    return 0


def main(argv):
    if len(argv) != 3 or argv[0] not in list(PLOTS) + ["all"]:
        print(USAGE, file=sys.stderr)
        return 2
    if argv[0] == "all":
        return draw_all(argv[1], argv[2])
    return draw(*argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
