"""Datasheet plots"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import osc  # noqa: E402

F0 = 32768.0
USAGE = """
    python3 -m meas.plots startup RUN_DIR OUT.png    displacement after release at 0.2 um
    python3 -m meas.plots envelope RUN_DIR OUT.png   envelopes after release at 1.0 and 2.0 um

RUN_DIR is a bench's run folder (signoff sim ... --out DIR puts it at DIR/spec/BENCH/CORNER)."""


def startup(run_dir, out):
    tab = osc.read_table(os.path.join(run_dir, "startup.txt"), ["v(xm)"])
    t, x = tab["time"], tab["v(xm)"]
    mids, pk = osc.cycle_peaks(t, x)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t * F0, x, lw=0.3, color="0.6", label="displacement")
    ax.plot(mids * F0, pk, lw=1.5, color="C0", label="envelope (cycle peaks)")
    ax.axhline(0.45, color="C3", lw=0.8, ls="--", label="0.45 um")
    ax.set_xlabel("cycles after release at 0.2 um")
    ax.set_ylabel("displacement (um)")
    ax.legend(loc="lower right", fontsize=8)
    ax.set_title(os.path.basename(os.path.normpath(run_dir)) + ": start-up, transistors (schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def envelope(run_dir, out):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for fname, lab in (("envelope1.txt", "released at 1.0 um"), ("envelope2.txt", "released at 2.0 um")):
        tab = osc.read_table(os.path.join(run_dir, fname), ["v(xm)"])
        mids, pk = osc.cycle_peaks(tab["time"], tab["v(xm)"])
        ax.plot(mids * F0, pk, lw=1.5, label=lab)
    ax.set_xlabel("cycles after release")
    ax.set_ylabel("envelope (um)")
    ax.legend(fontsize=8)
    ax.set_title(os.path.basename(os.path.normpath(run_dir)) + ": envelopes, transistors (schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    plots = {"startup": startup, "envelope": envelope}
    if len(argv) != 3 or argv[0] not in plots:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        plots[argv[0]](argv[1], argv[2])
    except osc.MeasureError as e:
        print(f"plots {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
