"""GUSMIR model: the code of the channel from its fitted block parameters (GUSMIR architecture, Model).

    I_eff   = G(I) (I + V_det(I) / R_sh) - I_leak
    t_cross = (C_INT (V_TH + V_os) + Q_inj) / I_eff + t_d(slope),   slope = I_eff / C_INT
    code    = floor(t_cross f_CLK) + N_s

G, V_det: DC sweep of gusmir_cmi + gusmir_bias, IOUT held at 0.4 V, interpolated in log I.
C_INT: gusmir_integ's ramp, plus the comparator's input charge and the CMI's output capacitance.
Q_inj(I) = q_inj0 + q_inj_tau I: the release step and VINT's start at I R_on, from two ramps.
I_leak: gusmir_integ, reset off, VINT at 0.8 V. V_os: comparator's DC trip point less V_TH.
t_d: comparator delay on ramps at the slopes of 2 to 200 nA, interpolated in log slope.
Parameters: gusmir/params/CORNER.json, written by the command bench model (gusmir/fit.py).

    python -m gusmir.model sweep --from 2n --to 200n --corner ff [--points N]
    python -m gusmir.model linearity [--points N]
"""
import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

from gusmir.measure import parse_number

R_SH = 1e9          # photodiode shunt, Ohm; its current adds to I when V_det > 0 (R10)
V_TH = 0.8          # comparator threshold, V
F_CLK = 20e6        # conversion clock, Hz
K_IDEAL = 3.2e-5    # 2 pF x 0.8 V x 20 MHz, A: ideal code = K_IDEAL / I
CODE_MAX = 32767    # 15 bits; the controller saturates here (ovf)
I_MIN, I_MAX = 2e-9, 200e-9
FIT_I = np.geomspace(I_MIN, I_MAX, 101)     # the corner's own fit of gain and latency (model_error)
CORNERS = ("tt", "ss", "ff")
PARAMS = Path(__file__).resolve().parent / "params"

# N_s, from rtl/gusmir_ctrl.sv: count = 0 at the edge E0 that releases reset, count = k after
# edge Ek. The comparator rises between E(n) and E(n+1), n = floor(t_cross f_CLK). cmp_m takes it
# at E(n+1), cmp_s at E(n+2); at E(n+3) the FSM sees cmp_s high with count = n + 2 and loads
# code = count - 2 = n. So N_s = 0: the subtraction removes the synchroniser exactly, and the
# comparator delay is in t_cross. (The bench's bridges release VINT about 40 ps after E0: 0.001
# count, left out.)
N_S = 0


def _interp_log(x, xs, ys):
    return np.interp(np.log(x), np.log(xs), ys)


def gain(p, i):
    """G(I) = I_OUT / I_IN, interpolated in log I."""
    return _interp_log(i, p["cmi"]["i"], p["cmi"]["g"])


def v_det(p, i):
    """V_det(I) = V(DETCOM) - V(IN), interpolated in log I."""
    return _interp_log(i, p["cmi"]["i"], p["cmi"]["v_det"])


def q_inj(p, i):
    """Charge to add at release, C."""
    return p["q_inj0"] + p["q_inj_tau"] * np.asarray(i, float)


def t_d(p, slope):
    """Comparator delay at a VINT slope in V/s, interpolated in log slope."""
    return _interp_log(slope, p["t_d"]["slope"], p["t_d"]["t"])


def i_eff(p, i):
    return gain(p, i) * (i + v_det(p, i) / R_SH) - p["i_leak"]


def t_cross(p, i):
    ie = np.maximum(i_eff(p, i), 1e-18)     # no current left: the code saturates (ovf)
    return (p["c_int"] * (V_TH + p["v_os"]) + q_inj(p, i)) / ie + t_d(p, ie / p["c_int"])


def code(p, i):
    # 1e-9 count: a guard against rounding below a whole count (16000 at 2 nA, ideal)
    return np.minimum(np.floor(t_cross(p, i) * F_CLK + 1e-9) + p["n_s"], CODE_MAX).astype(int)


def error(i, codes, g, b):
    """Input-referred error, 100 (I_read - I) / I, with I_read = g K / (code - b)."""
    i = np.asarray(i, float)
    return 100 * (g * K_IDEAL / (np.asarray(codes, float) - b) - i) / i


def fit_error(i, codes):
    """Fits code = g K/I + b by least squares weighted by 1/(K/I); returns the input-referred
    error at those currents, and g, b."""
    i = np.asarray(i, float)
    n = K_IDEAL / i
    a = np.column_stack([np.ones_like(n), 1 / n])
    (g, b), *_ = np.linalg.lstsq(a, np.asarray(codes, float) / n, rcond=None)
    return error(i, codes, g, b), float(g), float(b)


def corner_fit(p):
    """The corner's own fit over 2 to 200 nA (FIT_I), as the model_error row defines it: the
    errors there, and g, b."""
    return fit_error(FIT_I, code(p, FIT_I))


def noise_pct(p, i):
    """Estimate: input-referred rms noise over one integration time T = t_cross, % of I.

    At each .noise current, sigma = sqrt(int S_out(f) sinc^2(pi f T) df) / G; sigma is then
    interpolated in log I between those currents.
    """
    i = np.atleast_1d(np.asarray(i, float))
    out = []
    for cur, t in zip(i, np.atleast_1d(t_cross(p, i))):
        sig = []
        for pt in p["noise"]:
            f, s = np.array(pt["f"]), np.array(pt["s_out"])
            y = s ** 2 * np.sinc(f * t) ** 2
            sig.append(np.sqrt(np.sum((y[1:] + y[:-1]) * np.diff(f)) / 2) / pt["g"])
        out.append(100 * np.exp(_interp_log(cur, [pt["i"] for pt in p["noise"]], np.log(sig))) / cur)
    return out[0] if len(out) == 1 else np.array(out)


def load(corner):
    path = PARAMS / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no parameters (make model-params)")
    return json.loads(path.read_text())


# ---------------------------------------------------------------- command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"gusmir.model: {message}", file=sys.stderr)
        sys.exit(2)


def bad(argument, message):
    print(f"gusmir.model: argument {argument}: {message}", file=sys.stderr)
    sys.exit(2)


def current(argument, text):
    try:
        v = parse_number(text)
    except ValueError:
        bad(argument, f"not a current: {text!r} (e.g. 2n, 2e-9)")
    if not v > 0:
        bad(argument, f"{text} is not a positive current")
    if not I_MIN * (1 - 1e-9) <= v <= I_MAX * (1 + 1e-9):
        bad(argument, f"{text} is outside the fitted range, 2n to 200n")
    return v


def sweep_table(p, i, g, b):
    """Codes, errors against the fit g, b, and the noise estimate at the currents i."""
    codes = code(p, i)
    return codes, error(i, codes, g, b), noise_pct(p, i)


def cmd_sweep(a):
    lo, hi = current("--from", a.lo), current("--to", a.hi)
    if lo >= hi:
        bad("--from", f"{a.lo} is not below --to {a.hi}")
    if a.corner not in CORNERS:
        bad("--corner", f"unknown corner {a.corner!r} (tt, ss, ff)")
    if a.points < 2:
        bad("--points", f"{a.points}: at least 2")
    p = load(a.corner)
    i = np.geomspace(lo, hi, a.points)
    _, g, b = corner_fit(p)
    codes, err, noise = sweep_table(p, i, g, b)
    print(f"# GUSMIR model at {a.corner}: parameters of {p['run']}, {p['date']}")
    print(f"# error: input-referred, % of reading, against the corner's own fit of code = g 3.2e-5 A / I + b "
          f"over 2 to 200 nA (as model_error), not over the currents printed: g = {g:.5f}, b = {b:.3f} counts")
    print("# noise_est_pct: an estimate from .noise (CMI and bias), rms over T = code / 20 MHz")
    print(f"{'current_a':>11} {'code':>6} {'err_pct':>8} {'noise_est_pct':>13}")
    for row in zip(i, codes, err, noise):
        print(f"{row[0]:11.4e} {row[1]:6d} {row[2]:+8.3f} {row[3]:13.3f}")
    return 0


def cmd_linearity(a):
    if a.points < 200:
        bad("--points", f"{a.points}: at least 200")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    i = np.geomspace(I_MIN, I_MAX, a.points)
    lines = [f"# command: python3 -m gusmir.model linearity --points {a.points}",
             f"# date: {datetime.datetime.now().isoformat(timespec='seconds')}"]
    rows, fig = [], plt.figure(figsize=(7, 4.5), dpi=100)
    for c in CORNERS:
        p = load(c)
        _, g, b = fit_error(i, code(p, i))
        codes, err, noise = sweep_table(p, i, g, b)
        lines.append(f"# {c}: parameters of {p['run']}, {p['date']}; fit g = {g:.5f}, b = {b:.3f}")
        rows += [f"{c},{x:.5e},{n},{e:.4f},{s:.4f}" for x, n, e, s in zip(i, codes, err, noise)]
        plt.semilogx(i * 1e9, err, label=f"{c}: worst {np.max(np.abs(err)):.2f}%")
    Path(a.csv).write_text("\n".join(lines + ["corner,current_a,code,err_pct,noise_est_pct"] + rows) + "\n")
    plt.xlabel("photocurrent (nA)")
    plt.ylabel("error (% of reading)")
    plt.title("GUSMIR model: error after gain and latency fit", fontsize=10)
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    fig.savefig(a.png)
    print(f"wrote {a.csv} and {a.png}")
    return 0


def main(argv=None):
    ap = Parser(prog="python -m gusmir.model", description="GUSMIR model of the channel's code")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    s = sub.add_parser("sweep", help="code, error and estimated noise over a current range")
    s.add_argument("--from", dest="lo", required=True, help="lowest current, e.g. 2n")
    s.add_argument("--to", dest="hi", required=True, help="highest current, e.g. 200n")
    s.add_argument("--corner", required=True, help="tt, ss or ff")
    s.add_argument("--points", type=int, default=41, help="log-spaced currents (41)")
    li = sub.add_parser("linearity", help="every corner, 2 to 200 nA: CSV and PNG")
    li.add_argument("--points", type=int, default=201)
    li.add_argument("--csv", default="doc/linearity.csv")
    li.add_argument("--png", default="doc/img/linearity.png")
    argv, args = list(sys.argv[1:] if argv is None else argv), []
    while argv:                         # --from -2n: a negative current, not an option
        x = argv.pop(0)
        if x in ("--from", "--to") and argv and argv[0][:1] == "-" and argv[0][:2] != "--":
            x = f"{x}={argv.pop(0)}"
        args.append(x)
    a = ap.parse_args(args)
    try:
        return cmd_sweep(a) if a.cmd == "sweep" else cmd_linearity(a)
    except (FileNotFoundError, KeyError, ValueError) as e:
        print(f"gusmir.model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
