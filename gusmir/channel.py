"""The channel's command, `make channel`: one code of the whole channel on transistors."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from gusmir import measure
from gusmir.model import CODE_MAX, I_MAX, I_MIN

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/run_channel.sp"
CORNERS = ("tt", "ss", "ff")
NETLISTS = ("signoff", "schematic")
VDD_RANGE = (1.62, 1.98)        # the specification's supply range, V
TEMP_RANGE = (0.0, 70.0)        # the specification's temperature range, C
# The highest supply this command simulates: the top of the supply range plus 20 mV. The kit
# (sky130A under /opt/pdk) states no absolute maximum for its 1.8 V devices; its standard cells are
# characterised up to 1.95 V (sky130_fd_sc_hd__ff_n40C_1v95.lib), below the range's own 1.98 V.
VDD_RATED = 2.0
# The controller's mode pins for each mode, and the photocurrent range that each mode covers, A.
MODES = {"auto": 0, "low": 1, "high": 2}
MODE_RANGE = {"auto": (I_MIN, 10 * I_MAX), "low": (I_MIN, I_MAX), "high": (10 * I_MIN, 10 * I_MAX)}
FIGURES = ("code", "ovf", "range", "valid_at_us", "ovf_at_us", "i_analog_ua")


class Refused(Exception):
    """Inputs that the command does not run."""


class Failed(Exception):
    """A run that gave no result."""


def inputs(a):
    """The parsed inputs and the list of warnings; refuses bad ones with every cause on one line."""
    bad, v = [], {}
    if a.corner not in CORNERS:
        bad.append(f"CORNER={a.corner} is not a corner (tt, ss, ff)")
    if a.netlist not in NETLISTS:
        bad.append(f"NETLIST={a.netlist} is not signoff or schematic")
    if a.mode not in MODES:
        bad.append(f"MODE={a.mode} is not a mode (auto, low, high)")
    for key, text, what in (("vdd", a.vdd, "a supply in V"), ("temp", a.temp, "a temperature in C"),
                            ("iin", a.iin, "a current in A (e.g. 50n, 5e-8; 0 is dark)")):
        try:
            v[key] = measure.parse_number(text)
        except ValueError:
            bad.append(f"{key.upper()}={text} is not {what}")
    if "vdd" in v and not v["vdd"] > 0:
        bad.append(f"VDD={a.vdd} is not a supply above 0 V")
    elif "vdd" in v and v["vdd"] > VDD_RATED:
        bad.append(f"VDD={a.vdd} is above the 1.8 V devices' rating taken here, {VDD_RATED:g} V "
                   f"(the supply range's top, {VDD_RANGE[1]:g} V, plus 20 mV)")
    if "temp" in v and v["temp"] < -273.15:
        bad.append(f"TEMP={a.temp} is below absolute zero")
    if "iin" in v and v["iin"] < 0:
        bad.append(f"IIN={a.iin} is negative: the photocurrent flows from DETCOM into IN (0 is dark)")
    if bad:
        raise Refused("; ".join(bad))
    warn = []
    if not VDD_RANGE[0] <= v["vdd"] <= VDD_RANGE[1]:
        warn.append(f"VDD={a.vdd} V is outside the specified supply range, 1.62 to 1.98 V")
    if not TEMP_RANGE[0] <= v["temp"] <= TEMP_RANGE[1]:
        warn.append(f"TEMP={a.temp} C is outside the specified temperature range, 0 to 70 C")
    if v["iin"] == 0:
        warn.append("IIN=0: dark, the conversion overflows")
    else:
        lo, hi = MODE_RANGE[a.mode]
        if not lo * (1 - 1e-9) <= v["iin"] <= hi * (1 + 1e-9):
            warn.append(f"IIN={a.iin} is outside the current range of MODE={a.mode}, "
                        f"{lo * 1e9:g} nA to {hi * 1e9:g} nA")
    return v, warn


def folder(a, v):
    """The run's own folder: one for each set of inputs."""
    iin = "dark" if v["iin"] == 0 else f"{v['iin'] * 1e9:g}nA"
    return ROOT / "build/run/channel" / f"{a.corner}_{v['vdd']:g}V_{v['temp']:g}C_{iin}_{a.mode}_{a.netlist}"


def figures(text):
    """The deck's figures, name = number, each printed once; raises Failed on anything missing."""
    m = re.search(r"^run_channel: (.*)$", text, re.M)
    if m:
        raise Failed(m.group(1))
    fig = {}
    for name, value in re.findall(rf"^({'|'.join(FIGURES)}) = (\S+)\s*$", text, re.M):
        if name in fig:
            raise Failed(f"{name} printed twice")
        try:
            fig[name] = measure.parse_number(value)
        except ValueError:
            raise Failed(f"{name} = {value} is not a number") from None
    need = ["code", "ovf", "i_analog_ua"]
    for name in need:
        if name not in fig:
            raise Failed(f"no value for {name}")
    if "range" not in fig:
        raise Failed("no value for range")
    for name in ("code", "ovf", "range"):
        if abs(fig[name] - round(fig[name])) > 1e-3:
            raise Failed(f"{name} = {fig[name]:g} is not a whole number")
        fig[name] = int(round(fig[name]))
    if fig["ovf"] not in (0, 1) or fig["range"] not in (0, 1) or not 0 <= fig["code"] <= CODE_MAX:
        raise Failed(f"code = {fig['code']}, ovf = {fig['ovf']}, range = {fig['range']}: "
                     "not a code of the controller")
    when = "ovf_at_us" if fig["ovf"] else "valid_at_us"
    if when not in fig:
        raise Failed(f"no value for {when}")
    return {k: fig[k] for k in ("code", "ovf", "range", when, "i_analog_ua")}


def run(a, v):
    out = folder(a, v)
    cmd = [str(ROOT / "scripts/run_deck.sh"), "--out", str(out), "--netlists", a.netlist, DECK,
           a.corner, f"{v['vdd']:.6g}", f"{v['temp']:.6g}", "--", f".param iin={v['iin']:.6g}",
           f".param mode={MODES[a.mode]}"]
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    lines = r.stderr.strip().splitlines()
    if r.returncode != 0:
        cause = [ln for ln in lines if ln.startswith("run_deck: ")]
        raise Failed(cause[-1][len("run_deck: "):] if cause else
                     f"scripts/run_deck.sh exited with {r.returncode}: {lines[-1] if lines else 'no message'}")
    log = out / "run.log"
    text = log.read_text()
    try:
        measure.check_log(text, "ngspice")
        fig = figures(text)
    except (RuntimeError, Failed) as e:
        raise Failed(f"{e} (log: {log.relative_to(ROOT)})") from None
    print(f"channel at {a.corner}, {v['vdd']:g} V, {v['temp']:g} C, {v['iin'] * 1e9:g} nA, "
          f"mode {a.mode}; run folder {out.relative_to(ROOT)}")
    for ln in lines:
        if ln.startswith("leaf "):
            print(ln)
    for k, x in fig.items():
        if k == "range":
            print(f"range = {x} ({'high' if x else 'low'})")
        else:
            print(f"{k} = {x}" if isinstance(x, int) else f"{k} = {x:.6g}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m gusmir.channel", description="the channel's command")
    ap.add_argument("step", choices=("check", "run"))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--vdd", required=True)
    ap.add_argument("--temp", required=True)
    ap.add_argument("--iin", required=True)
    ap.add_argument("--mode", default="auto")
    ap.add_argument("--netlist", default="signoff")
    a = ap.parse_args(argv)
    try:
        v, warn = inputs(a)
        if a.step == "check":
            return 0
        for w in warn:
            print(f"make channel: warning: {w}", file=sys.stderr)
        return run(a, v)
    except Refused as e:
        print(f"make channel: refused: {e}", file=sys.stderr)
        return 2
    except Failed as e:
        print(f"make channel: failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
