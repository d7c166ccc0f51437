"""Self-test counter bench around the model"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import model, osc
from meas.osc import MeasureError

ROOT = model.ROOT
F0 = 32768.0
WINDOW = 64
RESET = 3
SETTLE = 4
TIMEOUT = 4

# cases: name, offset of expected from the exact count, clock running, pass expected
CASES = (("exact", 0, True, True), ("plus1", 1, True, True), ("minus1", -1, True, True),
         ("plus2", 2, True, False), ("minus2", -2, True, False), ("good", 0, True, True),
         ("stopped", 0, False, False))


def clock_edges(t, clk, vdd):
    """Rising crossings of the model's CLK through VDD/2."""
    edges = osc.crossings(t, clk - 0.5 * vdd, 0.0, "rise")
    if edges.size < 20:
        raise MeasureError(f"only {edges.size} rising CLK edges from the model")
    return edges


def schedule(edges, cases=CASES, window=WINDOW):
    """Times of each case: rst_n low for RESET periods, SETTLE periods, then a window of exactly
    `window` periods of the clock, opened halfway between two rising edges so that it holds
    `window` edges; the check falls TIMEOUT periods (plus a half) after the window closes."""
    period = float(np.mean(np.diff(edges)))
    k = 2
    rows = []
    for name, offset, running, passes in cases:
        rst_lo, rst_hi = edges[k] + 0.5 * period, edges[k + RESET] + 0.5 * period
        k += RESET + SETTLE
        if k + window + TIMEOUT + 2 >= edges.size:
            raise MeasureError("the model's run is too short for the cases")
        t_open = 0.5 * (edges[k] + edges[k + 1])
        t_close = t_open + window * period
        t_check = t_close + (TIMEOUT + 0.5) * period
        rows.append({"name": name, "offset": offset, "running": running, "passes": passes,
                     "rst_lo": rst_lo, "rst_hi": rst_hi, "open": t_open, "close": t_close,
                     "check": t_check})
        k += window + TIMEOUT + 3
    return period, rows


def pwl(points, vdd, edge=5e-9):
    """A PWL source's list from (time, level) steps that start at t = 0."""
    parts = []
    level = points[0][1]
    parts.append(f"0 {vdd * level:g}")
    for t, new in points[1:]:
        if new == level:
            continue
        parts.append(f"{t:.9e} {vdd * level:g} {t + edge:.9e} {vdd * new:g}")
        level = new
    return " ".join(parts)


def stimulus(rows, exact, vdd):
    """PWL lists for rst_n, window, the clock's run enable and the 16 bits of expected."""
    rst = [(0.0, 0)]
    win = [(0.0, 0)]
    run = [(0.0, 1)]
    bits = [[(0.0, 0)] for _ in range(16)]
    for r in rows:
        value = exact + r["offset"]
        if not 0 <= value < 65536:
            raise MeasureError(f"expected count {value} does not fit 16 bits")
        rst += [(r["rst_lo"], 0), (r["rst_hi"], 1)]
        win += [(r["open"], 1), (r["close"], 0)]
        run += [(r["rst_lo"], 1 if r["running"] else 0)]
        for b in range(16):
            bits[b].append((r["rst_lo"], (value >> b) & 1))
    srcs = {"rstn": pwl(rst, vdd), "win": pwl(win, vdd), "run": pwl(run, vdd)}
    for b in range(16):
        srcs[f"e{b}"] = pwl(bits[b], vdd)
    return srcs


def judge(rows, read):
    """Failed checks: a run that should pass must read done and pass; one that should fail must
    read pass low (done low is the tester's time-out, which also counts as a failure read)."""
    failures = 0
    lines = []
    for r in rows:
        got = read.get(r["name"])
        if got is None:
            raise MeasureError(f"case {r['name']}: no reading")
        done, passed, count = got
        for v in (done, passed):
            if not (abs(v) < 0.1 or abs(v - 1.0) < 0.1):
                raise MeasureError(f"case {r['name']}: done or pass reads {v:g}, not a logic level")
        reads_pass = done > 0.5 and passed > 0.5
        ok = reads_pass == r["passes"]
        failures += 0 if ok else 1
        verdict = "as expected" if ok else "FAILED"
        lines.append(f"logic: case {r['name']}: done {done:.0f}, pass {passed:.0f}, "
                     f"count {count:.0f}, {verdict}")
    return failures, lines


DECK = """* self-test counter on the model's clock
.include {root}/benches/resonator.spice
.include params.spice

* supply through 1 Ohm, rotor at 5 V; the model released at 1.5 um
VSUP vsup 0 {{vdd}}
RSUP vsup vdd 1
VROT rot 0 5
XRES act sense rot xm vt_resonator x0=1.5e-6
NDUT vdd 0 sense act clk viotick
CCLK clk 0 20f
{sources}
{cosim}
.control
pre_osdi viotick.osdi
set num_threads=1
save v(clk) v(vdd) {saves}
tran 100n {t_end:.6e} 0 100n
{reads}
set wr_singlescale
set wr_vecnames
wrdata {table} v(clk) v(vdd)
.endc
.end
"""

COSIM = """* bridges and the counter, one input and one output vector
.model tobits adc_bridge in_low={thr:g} in_high={thr:g}
.model tovolts dac_bridge out_low=0 out_high=1 out_undef=0.5
.model gate d_and
.model counter d_cosim simulation="ivlng" sim_args=["{vvp}"]
ABIN [clk run rstn win {ebits}] [dclk drun drst dwin {dbits}] tobits
AGATE [dclk drun] dclkg gate
ACNT [dclkg drst dwin {dbits}] [ddone dpass {dcount}] counter
AOUT [ddone dpass {dcount}] [done pass {count}] tovolts
BCNT cnt 0 V = {weights}
"""


def deck(rows, srcs, t_end, vdd, vvp, table):
    """The model's deck; with rows, the counter in d_cosim on its clock."""
    if not rows:
        return DECK.format(root=ROOT, sources="", cosim="", saves="", t_end=t_end, reads="",
                           table=table)
    sources = "\n".join(f"V{name.upper()} {name} 0 PWL({val})" for name, val in srcs.items())
    order = list(range(15, -1, -1))
    ebits = " ".join(f"e{b}" for b in order)
    dbits = " ".join(f"de{b}" for b in order)
    dcount = " ".join(f"dc{b}" for b in order)
    count = " ".join(f"c{b}" for b in order)
    weights = "+".join(f"{1 << b}*v(c{b})" for b in range(16))
    cosim = COSIM.format(thr=0.5 * vdd, vvp=vvp, ebits=ebits, dbits=dbits, dcount=dcount,
                         count=count, weights=weights)
    reads = "\n".join(f"meas tran {r['name']}_{sig} FIND v({node}) AT={r['check']:.9e}"
                      for r in rows for sig, node in (("done", "done"), ("pass", "pass"),
                                                      ("count", "cnt")))
    return DECK.format(root=ROOT, sources=sources, cosim=cosim, saves="v(done) v(pass) v(cnt)",
                       t_end=t_end, reads=reads, table=table)


def compile_counter(workdir):
    """Compile the counter and its cosimulation top with Icarus."""
    print("logic: compile rtl/vt_selftest.sv for d_cosim", flush=True)
    out = Path(workdir) / "vt_selftest_cosim.vvp"
    return model.build(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(out),
                        str(ROOT / "tb" / "vt_selftest_cosim.sv"),
                        str(ROOT / "rtl" / "vt_selftest.sv")], out)


def protocol(workdir):
    """The protocol cases in Icarus alone (tb/vt_selftest_protocol_tb.sv): their failed checks."""
    print("logic: run the protocol cases in Icarus", flush=True)
    env = dict(os.environ, SIGNOFF_DIR=str(Path(workdir) / "protocol"))
    r = subprocess.run(["bash", str(ROOT / "tb" / "icarus.sh"), "protocol",
                        "tb/vt_selftest_protocol_tb.sv", "failures"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    sys.stdout.write("".join(f"logic: {ln}\n" for ln in r.stdout.splitlines()
                             if not ln.startswith("failures =")))
    if r.returncode != 0:
        raise MeasureError("the protocol cases failed to run: " + (r.stdout + r.stderr)[-800:])
    (n,) = model.need(model.figures(r.stdout), ["failures"], "protocol")
    return int(n)


def main():
    env = model.signoff_env("logic")
    if env is None:
        return 2
    workdir, header = env
    try:
        model.prepare(workdir, header)
        vvp = compile_counter(workdir)
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise MeasureError("SIGNOFF_VDD is not set")

        # run the model alone for its clock's edges and frequency
        n_periods = 40 + len(CASES) * (RESET + SETTLE + WINDOW + TIMEOUT + 3)
        t_end = n_periods / F0
        model.run(workdir, "logic_clock", deck([], {}, t_end, vdd, vvp, "clock.txt"))
        tab = osc.read_table(Path(workdir) / "clock.txt", ["v(clk)", "v(vdd)"])
        edges = clock_edges(tab["time"], tab["v(clk)"], vdd)
        period, rows = schedule(edges)
        f_model = 1.0 / period
        print(f"logic: the model's clock runs at {f_model:.3f} Hz; windows of {WINDOW} periods",
              flush=True)

        # run the counter on the same clock
        srcs = stimulus(rows, WINDOW, vdd)
        log = model.run(workdir, "logic_cosim", deck(rows, srcs, t_end, vdd, vvp, "cosim.txt"))
        figs = model.figures(log)
        read = {}
        for r in rows:
            read[r["name"]] = model.need(figs, [f"{r['name']}_done", f"{r['name']}_pass",
                                                f"{r['name']}_count"], "logic_cosim")
        cosim_failures, lines = judge(rows, read)
        for ln in lines:
            print(ln, flush=True)
        proto_failures = protocol(workdir)
    except MeasureError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print(f"model_clock_hz = {f_model:.6f}")
    print(f"cosim_failures = {cosim_failures}")
    print(f"protocol_failures = {proto_failures}")
    print(f"failures = {cosim_failures + proto_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
