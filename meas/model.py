"""Model bench"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import osc
from meas.osc import MeasureError

F0 = 32768.0
W0 = 2 * math.pi * F0
ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of an ngspice run's output; the last value of a name wins."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


def need(figs, names, deck):
    """The named figures, each present and finite, or a MeasureError naming the deck."""
    vals = []
    for n in names:
        v = figs.get(n)
        if v is None or not math.isfinite(v):
            raise MeasureError(f"{deck}: figure {n} is missing or not finite")
        vals.append(v)
    return vals


def compose(path, header=None, netlist=None, extra=None):
    """A deck from a bench file: its title, the sign-off's header and netlist, then its body with
    $ROOT filled in and any @NAME@ placeholders replaced."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for key, val in (extra or {}).items():
        body = body.replace(f"@{key}@", val)
    if re.search(r"@[A-Z0-9]+@", body):
        raise MeasureError(f"{path}: a placeholder is left unfilled")
    incs = "".join(f".include {p}\n" for p in (header, netlist) if p)
    return f"{lines[0]}\n{incs}{body}\n"


def run(workdir, name, text, timeout=1800):
    """Run one deck in workdir; its output goes to NAME.log.  Fails on a non-zero exit, a
    time-out, or an operating point that fell back to a transient one or is not the released
    state."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    print(f"model: run {name}", flush=True)
    try:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise MeasureError(f"{name}: ngspice timed out after {timeout} s") from e
    log = r.stdout + r.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if r.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {r.returncode}")
    if "Transient op started" in log:
        raise MeasureError(f"{name}: the operating point fell back to a transient one")
    if "not the released state" in log:
        raise MeasureError(f"{name}: the operating point is not the released state")
    return log


def phase_error(phase_deg, ideal_deg):
    """Lag of phase_deg behind ideal_deg, wrapped to (-180, 180]."""
    lag = (ideal_deg - phase_deg) % 360.0
    return lag - 360.0 if lag > 180.0 else lag


def ca_params(z_lf, z_f0, fca_hz):
    """The charge amplifier's cf, rpr and fca from its transimpedance Z = (CAO - VCM) / i at 1 Hz
    and at f0: CAO - VCM = -i Zpr, Zpr = rpr || cf."""
    if z_lf == 0 or z_f0 == 0:
        raise MeasureError("zero transimpedance")
    y_lf = -1.0 / z_lf
    if y_lf.real <= 0:
        raise MeasureError(f"the pseudo-resistance reads negative at 1 Hz (Y = {y_lf:.3g})")
    if fca_hz <= 0:
        raise MeasureError("no bandwidth")
    return {"cf": 1.0 / (W0 * abs(z_f0)), "rpr": 1.0 / y_lf.real, "fca": fca_hz}


def chain_params(dif_gain, dif_phase_deg, lim_gain, lim_phase_deg):
    """The differentiator's gain and lag behind -90 deg; the limiter's gain, sign and lag."""
    slim = 1.0 if abs(phase_error(lim_phase_deg, 0.0)) < 90.0 else -1.0
    return {"gdif": dif_gain, "lagdif": phase_error(dif_phase_deg, -90.0),
            "alim": lim_gain, "slim": slim,
            "laglim": phase_error(lim_phase_deg, 0.0 if slim > 0 else 180.0)}


def block_params(workdir, header, netlist):
    """Every model parameter from the block benches at this corner."""
    log = run(workdir, "ca_z", compose(ROOT / "model" / "ca_z.spice", header, netlist))
    zlr, zli, zfr, zfi, fca = need(figures(log), ["z_lf_re", "z_lf_im", "z_f0_re", "z_f0_im",
                                                  "fca_hz"], "ca_z")
    p = ca_params(complex(zlr, zli), complex(zfr, zfi), fca)
    log = run(workdir, "diff_ac", compose(ROOT / "benches" / "diff_ac.spice", header, netlist))
    dg, dp = need(figures(log), ["gain_f0", "phase_f0_deg"], "diff_ac")
    log = run(workdir, "lim_ac", compose(ROOT / "benches" / "lim_ac.spice", header, netlist))
    lg, lp = need(figures(log), ["gain_vv", "phase_deg"], "lim_ac")
    p.update(chain_params(dg, dp, lg, lp))
    log = run(workdir, "lim_tran", compose(ROOT / "benches" / "lim_tran.spice", header, netlist))
    p["actpp"], p["actmid"] = need(figures(log), ["act_pp_v", "act_mid_v"], "lim_tran")
    log = run(workdir, "buf_rout", compose(ROOT / "model" / "buf_rout.spice", header, netlist))
    (p["rout"],) = need(figures(log), ["rout_ohm"], "buf_rout")
    for key in ("lagdif", "laglim"):
        if not -45.0 < p[key] < 45.0:
            raise MeasureError(f"{key} = {p[key]:.3g} deg lies outside the model's range")
    return p


def model_card(p):
    """The .model line of the Verilog-A model with these parameters."""
    keys = ("cf", "rpr", "fca", "gdif", "lagdif", "alim", "slim", "laglim", "actpp", "actmid",
            "rout")
    return ".model viotick viotick_va f0=32768 " + " ".join(f"{k}={p[k]:.6g}" for k in keys)


def swing(tab1, tab2):
    """Steady swing from the releases at 1.0 and 2.0 um, fitted as in the envelope bench."""
    fits = []
    for tab in (tab1, tab2):
        s, a, _ = osc.envelope_slope(tab["time"], tab["v(xm)"], t_from=2.0 / F0)
        fits.append((a, s))
    return osc.steady_swing(fits[0][0], fits[0][1], fits[1][0], fits[1][1])


def build(cmd, out):
    """Run a compiler's command line; fail unless it exits 0 and leaves out."""
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as e:
        raise MeasureError(f"{cmd[0]} is not on PATH") from e
    if r.returncode != 0 or not Path(out).exists():
        raise MeasureError(f"{cmd[0]} failed: " + (r.stdout + r.stderr)[-800:])
    return out


def compile_model(workdir):
    """Compile model/viotick.va into workdir with OpenVAF."""
    print("model: compile model/viotick.va", flush=True)
    out = Path(workdir) / "viotick.osdi"
    return build(["openvaf", str(ROOT / "model" / "viotick.va"), "-o", str(out)], out)


def prepare(workdir, header):
    """Compile the model, take its parameters at this corner, and write params.spice."""
    compile_model(workdir)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise MeasureError("SIGNOFF_NETLIST is not a file")
    p = block_params(workdir, header, netlist)
    # keep the header's supply, temperature and options: the model's decks need no kit models
    keep = [ln for ln in Path(header).read_text().splitlines()
            if ln.lower().startswith((".temp", ".param vdd", ".option"))]
    if not any(ln.lower().startswith(".temp") for ln in keep):
        raise MeasureError("the header sets no temperature")
    (Path(workdir) / "params.spice").write_text(
        "* model parameters from the block benches\n" + "\n".join(keep) + f"\n{model_card(p)}\n")
    return p


def signoff_env(name):
    """signoff's run folder and header, or None after saying which is missing."""
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not workdir or not header or not Path(header).is_file():
        print(f"{name}: SIGNOFF_DIR and SIGNOFF_HEADER must be set", file=sys.stderr)
        return None
    return workdir, header


def main():
    env = signoff_env("model")
    if env is None:
        return 2
    workdir, header = env
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        p = prepare(workdir, header)

        # transistors' steady swing from the two releases
        run(workdir, "release", compose(ROOT / "model" / "release.spice", header,
                                        os.environ["SIGNOFF_NETLIST"]))
        xss_tr = swing(osc.read_table(Path(workdir) / "release1.txt", ["v(xm)"]),
                       osc.read_table(Path(workdir) / "release2.txt", ["v(xm)"]))

        # model's steady swing from the same releases
        run(workdir, "model_release", compose(ROOT / "model" / "model_release.spice"))
        xss_va = swing(osc.read_table(Path(workdir) / "model1.txt", ["v(xm)"]),
                       osc.read_table(Path(workdir) / "model2.txt", ["v(xm)"]))

        # model's start from 1 pm to 90 % of its own swing
        log = run(workdir, "model_start", compose(ROOT / "model" / "model_start.spice",
                                                  extra={"X90": f"{0.9 * xss_va:.6g}"}))
        (t90,) = need(figures(log), ["t90_ms"], "model_start")
    except MeasureError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1

    print(f"model: at {corner}, xss_model_um and t90_ms come from the Verilog-A model, "
          "xss_tr_um from the transistors")
    out = {"xss_tr_um": xss_tr, "xss_model_um": xss_va,
           "xss_err_pct": 100.0 * (xss_va / xss_tr - 1.0), "t90_ms": t90,
           "ca_cf_ff": 1e15 * p["cf"], "ca_rpr_gohm": 1e-9 * p["rpr"],
           "ca_fca_mhz": 1e-6 * p["fca"], "dif_gain": p["gdif"], "dif_lag_deg": p["lagdif"],
           "lim_gain": p["alim"], "lim_sign": p["slim"], "lim_lag_deg": p["laglim"],
           "act_pp_v": p["actpp"], "act_rout_kohm": 1e-3 * p["rout"]}
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
