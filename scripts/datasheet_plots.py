"""Datasheet curves of GUSMIR from the runs of `make curves` (signoff sim runs/curves.toml).

Usage: python3 scripts/datasheet_plots.py OUT   (OUT: the folder make curves ran into)
Writes doc/img/detbias.png, doc/img/cmistep.png and doc/img/code.png. Every figure named here must
be in the run logs: a missing or unparsed one stops the script.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gusmir import model  # noqa: E402
from gusmir.measure import parse_number as current  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FIG = dict(figsize=(7, 4.5), dpi=100)


def figures(log):
    """name = number lines of one run log."""
    out = {}
    for line in Path(log).read_text().splitlines():
        m = re.match(r"^([a-z_0-9.]+)\s+=\s+(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def one(out, tail):
    """The one file OUT/*/TAIL."""
    found = sorted(Path(out).glob("*/" + tail))
    if len(found) != 1:
        sys.exit(f"{len(found)} files */{tail} under {out}, not one")
    return found[0]




def dc_curve(out, corner):
    f = figures(one(out, f"spec/curves_dc/{corner}/run.log"))
    tags = [k[len("vdet_mv_"):] for k in f if k.startswith("vdet_mv_")]
    if not tags:
        sys.exit(f"no vdet_mv_ lines at {corner}")
    i = np.array([current(t) for t in tags])
    vdet = np.array([f["vdet_mv_" + t] for t in tags])
    gain = np.array([f["gain_" + t] for t in tags])
    k = np.argsort(i)
    return i[k], vdet[k], gain[k]


def channel_codes(out, corner, run="channel"):
    """Transistor codes of run_channel at each current that ran, {current: code}: the low range's
    runs (OUT/CORNER-channel) or the high range's (OUT/CORNER-high)."""
    codes = {}
    for d in sorted(Path(out).glob(f"{corner}-{run}/spec/run_channel/{corner}_iin_*")):
        f = figures(d / "run.log")
        if "code" not in f:
            sys.exit(f"no code in {d}/run.log")
        codes[current(d.name.split("_iin_")[1].split("_")[0])] = f["code"]
    if not codes:
        sys.exit(f"no run_channel runs at {corner} under {out}/{corner}-{run}")
    return codes


def main(out):
    img = Path("doc/img")
    img.mkdir(parents=True, exist_ok=True)

    # Detector bias and mirror gain against current
    fig, (a, b) = plt.subplots(2, 1, sharex=True, **FIG)
    for c in CORNERS:
        i, vdet, gain = dc_curve(out, c)
        g50 = np.interp(np.log(50e-9), np.log(i), gain)
        a.semilogx(i, vdet, marker="o", ms=3, label=c)
        b.semilogx(i, 100 * (gain / g50 - 1), marker="o", ms=3, label=c)
    for ax in (a, b):
        ax.axvspan(2e-9, 200e-9, color="0.93")
        ax.grid(True, which="both", lw=0.3)
    a.set_ylabel("V(DETCOM) - V(IN), mV")
    b.set_ylabel("I_OUT/I_IN vs 50 nA, %")
    b.set_xlabel("photocurrent, A (shaded: 2 to 200 nA)")
    a.legend(fontsize=8)
    a.set_title("gusmir_cmi, extracted: detector bias and mirror gain, DC, IOUT at 0.4 V", fontsize=9)
    fig.tight_layout()
    fig.savefig(img / "detbias.png")

    # CMI step response at 20 nA
    fig, ax = plt.subplots(**FIG)
    for c in CORNERS:
        p = one(out, f"spec/curves_step/{c}/cmistep_20n.txt")
        t, io = np.loadtxt(p, unpack=True)
        ax.plot(t * 1e6, io, lw=0.8, label=c)
    ax.set_xlabel("time, us")
    ax.set_ylabel("I_OUT, nA")
    ax.set_title("gusmir_cmi, extracted: +10% and -10% light steps at 20 nA (10 ns edges)",
                 fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(img / "cmistep.png")

    # Code and error against current in both ranges: the model at each corner, transistor codes as
    # points (filled: low range, open: high range)
    fig, (a, b) = plt.subplots(2, 1, sharex=True, **FIG)
    spans = {"low": np.logspace(np.log10(2e-9), np.log10(200e-9), 200),
             "high": np.logspace(np.log10(20e-9), np.log10(2e-6), 200)}
    for c in CORNERS:
        p = model.load(c)
        color = None
        for rng, i in spans.items():
            codes = model.code(p, i, rng)
            err, _, _ = model.fit_error(i, codes, model.K[rng])
            style = "-" if rng == "low" else "--"
            line, = a.loglog(i, codes, style, lw=1, color=color, label=f"{c} {rng}")
            color = line.get_color()
            b.semilogx(i, err, style, lw=1, color=color)
            pts = channel_codes(out, c, "channel" if rng == "low" else "high")
            a.loglog(list(pts), list(pts.values()), "o", ms=4, color=color,
                     mfc=color if rng == "low" else "none")
    a.set_ylabel("code")
    b.set_ylabel("error, % of reading")
    b.set_xlabel("photocurrent, A (solid: low range, dashed: high range)")
    b.grid(True, which="both", lw=0.3)
    a.grid(True, which="both", lw=0.3)
    a.legend(fontsize=7, ncol=3)
    a.set_title("Code against current in both ranges (model; points: channel on transistors);\n"
                "error after each range's gain and latency fit", fontsize=9)
    fig.tight_layout()
    fig.savefig(img / "code.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
