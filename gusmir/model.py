"""GUSMIR model: the code of the channel from its fitted block parameters."""
import argparse
import datetime
import json
import sys
from pathlib import Path

import numpy as np

from gusmir.measure import parse_number

R_SH = 1e9          # photodiode shunt, Ohm; its current adds to I when V_det > 0
V_TH = 0.8          # comparator threshold, V
F_CLK = 20e6        # conversion clock, Hz
CODE_MAX = 32767    # 15 bits; the controller saturates here (ovf)
RANGES = ("low", "high")
K = {"low": 3.2e-5, "high": 3.2e-4}     # nominal C_INT x V_TH x f_CLK, A: ideal code = K / I
K_IDEAL, K_HIGH = K["low"], K["high"]
SPAN = {"low": (2e-9, 200e-9), "high": (20e-9, 2e-6)}  # the currents each range converts, A
I_MIN, I_MAX = SPAN["low"]
# the corner's own fit of gain and latency (model_error, model_error_high): 101 log-spaced currents
FIT = {r: np.geomspace(*SPAN[r], 101) for r in RANGES}
FIT_I = FIT["low"]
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


def integrator(p, rng="low"):
    """The range's C_INT, q_inj0, q_inj_tau and i_leak: the low range's at the top level of the
    parameters, the high range's under "high"."""
    if rng == "low":
        return p
    if rng == "high":
        if "high" not in p:
            raise KeyError(f"parameters of {p.get('run', '?')}: no high range (make model-params)")
        return p["high"]
    raise ValueError(f"unknown range {rng!r} (low, high)")


def gain(p, i):
    """G(I) = I_OUT / I_IN, interpolated in log I."""
    return _interp_log(i, p["cmi"]["i"], p["cmi"]["g"])


def v_det(p, i):
    """V_det(I) = V(DETCOM) - V(IN), interpolated in log I."""
    return _interp_log(i, p["cmi"]["i"], p["cmi"]["v_det"])


def q_inj(p, i, rng="low"):
    """Charge to add at release, C."""
    r = integrator(p, rng)
    return r["q_inj0"] + r["q_inj_tau"] * np.asarray(i, float)


def t_d(p, slope):
    """Comparator delay at a VINT slope in V/s, interpolated in log slope."""
    return _interp_log(slope, p["t_d"]["slope"], p["t_d"]["t"])


def i_eff(p, i, rng="low"):
    return gain(p, i) * (i + v_det(p, i) / R_SH) - integrator(p, rng)["i_leak"]


def t_cross(p, i, rng="low"):
    c_int = integrator(p, rng)["c_int"]
    ie = np.maximum(i_eff(p, i, rng), 1e-18)    # no current left: the code saturates (ovf)
    return (c_int * (V_TH + p["v_os"]) + q_inj(p, i, rng)) / ie + t_d(p, ie / c_int)


def code(p, i, rng="low"):
    # 1e-9 count: a guard against rounding below a whole count (16000 at 2 nA, ideal)
    return np.minimum(np.floor(t_cross(p, i, rng) * F_CLK + 1e-9) + p["n_s"], CODE_MAX).astype(int)


def range_ratio(p):
    """C_INT,high / C_INT,low."""
    return integrator(p, "high")["c_int"] / integrator(p, "low")["c_int"]


def error(i, codes, g, b, k=K_IDEAL):
    """Input-referred error, 100 (I_read - I) / I, with I_read = g k / (code - b)."""
    i = np.asarray(i, float)
    return 100 * (g * k / (np.asarray(codes, float) - b) - i) / i


def fit_error(i, codes, k=K_IDEAL):
    """Fits code = g k/I + b by least squares weighted by 1/(k/I); returns the input-referred
    error at those currents, and g, b."""
    i = np.asarray(i, float)
    n = k / i
    a = np.column_stack([np.ones_like(n), 1 / n])
    (g, b), *_ = np.linalg.lstsq(a, np.asarray(codes, float) / n, rcond=None)
    return error(i, codes, g, b, k), float(g), float(b)


def corner_fit(p, rng="low"):
    """The corner's own fit over the range's span (FIT), as the rows model_error (2 to 200 nA)
    and model_error_high (20 nA to 2 uA) define it: the errors there, and g, b."""
    return fit_error(FIT[rng], code(p, FIT[rng], rng), K[rng])


def noise_pct(p, i, rng="low"):
    """Estimate: input-referred rms noise over one integration time T = t_cross, % of I.

    At each .noise current, sigma = sqrt(int S_out(f) sinc^2(pi f T) df) / G; sigma is then
    interpolated in log I between those currents.
    """
    i = np.atleast_1d(np.asarray(i, float))
    out = []
    for cur, t in zip(i, np.atleast_1d(t_cross(p, i, rng))):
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


def si(x):
    """2e-09 as 2n, 2e-06 as 2u."""
    for scale, suffix in ((1e-6, "u"), (1e-9, "n")):
        if x >= scale * (1 - 1e-9):
            return f"{x / scale:g}{suffix}"
    return f"{x:g}"


def current(argument, text, rng):
    try:
        v = parse_number(text)
    except ValueError:
        bad(argument, f"not a current: {text!r} (e.g. 2n, 2e-9)")
    if not v > 0:
        bad(argument, f"{text} is not a positive current")
    lo, hi = SPAN[rng]
    if not lo * (1 - 1e-9) <= v <= hi * (1 + 1e-9):
        bad(argument, f"{text} is outside the {rng} range's fitted span, {si(lo)} to {si(hi)}")
    return v


def sweep_table(p, i, g, b, rng="low"):
    """Codes, errors against the fit g, b, and the noise estimate at the currents i."""
    codes = code(p, i, rng)
    return codes, error(i, codes, g, b, K[rng]), noise_pct(p, i, rng)


def cmd_sweep(a):
    if a.range not in RANGES:
        bad("--range", f"unknown range {a.range!r} (low, high)")
    rng, (lo_d, hi_d) = a.range, SPAN[a.range]
    lo = current("--from", a.lo, rng) if a.lo is not None else lo_d
    hi = current("--to", a.hi, rng) if a.hi is not None else hi_d
    if lo >= hi:
        bad("--from", f"{a.lo or si(lo)} is not below --to {a.hi or si(hi)}")
    if a.corner not in CORNERS:
        bad("--corner", f"unknown corner {a.corner!r} (tt, ss, ff)")
    if a.points < 2:
        bad("--points", f"{a.points}: at least 2")
    p = load(a.corner)
    i = np.geomspace(lo, hi, a.points)
    _, g, b = corner_fit(p, rng)
    codes, err, noise = sweep_table(p, i, g, b, rng)
    k_text, span, row = {"low": ("3.2e-5", "2 to 200 nA", "model_error"),
                         "high": ("3.2e-4", "20 nA to 2 uA", "model_error_high")}[rng]
    print(f"# GUSMIR model at {a.corner}, {rng} range: parameters of {p['run']}, {p['date']}")
    print(f"# error: input-referred, % of reading, against the corner's own fit of code = g {k_text} A / I + b "
          f"over {span} (as {row}), not over the currents printed: g = {g:.5f}, b = {b:.3f} counts")
    if rng == "high":
        print(f"# range ratio C_INT(high) / C_INT(low) = {range_ratio(p):.4f}")
    print("# noise_est_pct: an estimate from .noise (CMI and bias), rms over T = code / 20 MHz")
    print(f"{'current_a':>11} {'code':>6} {'err_pct':>8} {'noise_est_pct':>13}")
    for row in zip(i, codes, err, noise):
        print(f"{row[0]:11.4e} {row[1]:6d} {row[2]:+8.3f} {row[3]:13.3f}")
    return 0


def cmd_ratio(a):
    for c in CORNERS:
        print(f"range_ratio_{c} = {range_ratio(load(c)):.5f}")
    return 0


def linearity_table(points):
    """The linearity record: every corner, both ranges, points log-spaced currents a range, each
    range's errors against its own fit over those currents. Returns the CSV's lines and the
    curves (corner, range, currents, errors)."""
    lines = [f"# command: python3 -m gusmir.model linearity --points {points}",
             f"# date: {datetime.datetime.now().isoformat(timespec='seconds')}",
             "# err_pct: % of reading, against the corner and range's own fit of code = g K / I + b over the "
             "range's currents (K = 3.2e-5 A low, 3.2e-4 A high)"]
    rows, ratios, curves = [], [], []
    for c in CORNERS:
        p = load(c)
        for rng in RANGES:
            i = np.geomspace(*SPAN[rng], points)
            _, g, b = fit_error(i, code(p, i, rng), K[rng])
            codes, err, noise = sweep_table(p, i, g, b, rng)
            lines.append(f"# {c}, {rng} range: parameters of {p['run']}, {p['date']}; fit g = {g:.5f}, b = {b:.3f}")
            rows += [f"{c},{rng},{x:.5e},{n},{e:.4f},{s:.4f}" for x, n, e, s in zip(i, codes, err, noise)]
            curves.append((c, rng, i, err))
        ratios.append(f"range_ratio_{c} = {range_ratio(p):.5f}")
    lines += [f"# {r}" for r in ratios] + ["corner,range,current_a,code,err_pct,noise_est_pct"] + rows
    return lines, curves, ratios


def cmd_linearity(a):
    if a.points < 200:
        bad("--points", f"{a.points}: at least 200")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lines, curves, ratios = linearity_table(a.points)
    Path(a.csv).write_text("\n".join(lines) + "\n")
    fig = plt.figure(figsize=(7, 4.5), dpi=100)
    for c, rng, i, err in curves:
        plt.semilogx(i * 1e9, err, "-" if rng == "low" else "--", color=f"C{CORNERS.index(c)}",
                     label=f"{c} {rng}: worst {np.max(np.abs(err)):.2f}%")
    plt.xlim(SPAN["low"][0] * 1e9, SPAN["high"][1] * 1e9)
    plt.xlabel("photocurrent (nA)")
    plt.ylabel("error (% of reading)")
    plt.title("GUSMIR model: error after gain and latency fit, low range (solid) and high (dashed)",
              fontsize=10)
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=8, ncol=2)
    plt.tight_layout()
    fig.savefig(a.png)
    print("\n".join(ratios))
    print(f"wrote {a.csv} and {a.png}")
    return 0


def main(argv=None):
    ap = Parser(prog="python -m gusmir.model", description="GUSMIR model of the channel's code")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    s = sub.add_parser("sweep", help="code, error and estimated noise over a current range")
    s.add_argument("--range", default="low", help="low (2n to 200n, the default) or high (20n to 2u)")
    s.add_argument("--from", dest="lo", help="lowest current, e.g. 2n (default: the range's lowest)")
    s.add_argument("--to", dest="hi", help="highest current, e.g. 200n (default: the range's highest)")
    s.add_argument("--corner", required=True, help="tt, ss or ff")
    s.add_argument("--points", type=int, default=41, help="log-spaced currents (41)")
    sub.add_parser("ratio", help="the range ratio C_INT(high) / C_INT(low) at every corner")
    li = sub.add_parser("linearity", help="every corner, both ranges, 2 nA to 2 uA: CSV and PNG")
    li.add_argument("--points", type=int, default=201, help="log-spaced currents a range (201)")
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
        return {"sweep": cmd_sweep, "ratio": cmd_ratio, "linearity": cmd_linearity}[a.cmd](a)
    except (FileNotFoundError, KeyError, ValueError) as e:
        print(f"gusmir.model: {e.args[0] if isinstance(e, KeyError) else e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
