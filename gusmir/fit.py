"""GUSMIR command bench `model`: block runs at one corner, the fit, and the model against the channel."""
import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gusmir import measure, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# Block-run conditions
# integ_ramp in each range: currents ihi and ilo (a decade up in the high range); the release trel
# after 8 and 16 cycles of reset, HIB falling thold before it in the high range; cint, the largest
# capacitance expected, sets the stop time
RAMP = {"low": {"ihi": 200e-9, "ilo": 20e-9, "trel": 400e-9, "hi": 0, "cint": 2.2e-12},
        "high": {"ihi": 2e-6, "ilo": 200e-9, "trel": 800e-9, "hi": 1, "thold": 200e-9, "cint": 22e-12}}
T_EDGE = 10e-12                     # integ_ramp's RST and RSTB edges
RAMP_LOW, RAMP_HIGH = 0.2, 0.8      # VINT levels between which C_INT is read, V
SLOPE_I = np.geomspace(1.5e-9, 250e-9, 6)   # cmp_ramp slopes as I / 2 pF: 2 nA to 200 nA, wide
                                            # (and 20 nA to 2 uA on C_INT of the high range)
NOISE_I = (2e-9, 20e-9, 200e-9, 2e-6)       # cmi_noise currents
CHANNEL_I = ("50n", "200n")         # channel_code currents: the model against the channel
CHANNEL_I_HIGH = "1u"               # and in the high range (mode 2)
MODE = {"low": 1, "high": 2}        # the controller's mode[1:0] for each range
# For the behavioural model (rtl/gusmir_channel_model.sv) only, not the code model:
WAKE_I = (2e-9, 20e-9, 50e-9, 200e-9, 1e-6, 2e-6)   # cmi_wake: light returning after dark at these
WAKE_Q = 14e-12                     # light charge each cmi_wake run lasts, C (8.4 conversions of 2 pF)
DOWN_I = (200e-9, 2e-9)             # cmi_down: the light falling from the top of the low range to its
DOWN_Q = 20e-12                     # bottom (the step bench's case 3), for this light charge
RESET_V0, RESET_TAUS = 0.82, 3      # integ_reset: from 0.82 V to 0.82 V / e^3, three R_on C


# ---------------------------------------------------------------- decks and runs

def expand(path, root):
    """Template lines with .include $ROOT/... read in and $ROOT set (as signoff reads decks)."""
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            out += expand(Path(root) / m.group(1), root)
        else:
            out.append(line.replace("$ROOT/build/rtl/gusmir_ctrl_cosim.so", "./ctrl.so")
                       .replace("$ROOT", str(root)))
    return out


def write_deck(template, folder, header, netlist, params=None, clear=False, root=ROOT):
    """A deck in folder/deck.sp: the template's title, the corner's header and cells, the body.
    The folder must be new or empty; clear=True empties it first."""
    lines = expand(DECKS / template, root)
    body = [ln for ln in lines[1:] if not re.match(r"^\.end\s*$", ln, re.I)]
    if clear and folder.exists():
        shutil.rmtree(folder)           # nothing left from an earlier run can be read
    if folder.exists() and any(folder.iterdir()):
        raise RuntimeError(f"{folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    deck += [f".param {k}={v}" for k, v in (params or {}).items()]
    (folder / "deck.sp").write_text("\n".join(deck + [".end", ""]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    lib = Path(root) / "build/rtl/gusmir_ctrl_cosim.so"
    if "./ctrl.so" in "\n".join(deck):       # d_cosim lower-cases its path: a link in the folder
        if not lib.is_file():
            raise RuntimeError(f"no {lib}: run make rtl")
        (folder / "ctrl.so").symlink_to(lib)
    return folder


def run(folder):
    """ngspice -b on folder/deck.sp; returns the log text. A failure raises RuntimeError."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if rc != 0:
        raise RuntimeError(f"{folder.name}: ngspice exited with {rc} (see {folder}/run.log)")
    measure.check_log(text, folder.name)
    return text


# ---------------------------------------------------------------- block runs and their fits

def cmi_dc(folder):
    """G(I) = I_OUT / I_IN and V_det(I), 22 points from 2 nA to 2 uA; C of IOUT at 50 nA."""
    text = run(folder)
    rows = measure.read_rows(text, "cmi_dc")
    if len(rows) != 22:
        raise ValueError(f"cmi_dc: {len(rows)} rows, not 22")
    i = np.array([r["i_ph"] for r in rows])
    g = np.array([r["i_out"] / r["i_in"] for r in rows])
    vdet = np.array([r["v_det"] for r in rows])
    if not (np.all(np.diff(i) > 0) and np.all(g > 0.5) and np.all(g < 2)):
        raise ValueError(f"cmi_dc: mirror gain out of range: {g}")
    c_out = measure.read_rows(text, "cmi_cout")[0]["c_out_ff"] * 1e-15
    return {"i": i.tolist(), "g": g.tolist(), "v_det": vdet.tolist(), "c_cmi": c_out}


def integ_ramp(folder, rng="low"):
    """C_INT from the ramp between 0.2 and 0.8 V; Q_inj = I t(0.8 V) - C_INT 0.8 V, at two currents,
    in the range that the deck ran in (RAMP[rng])."""
    run(folder)
    w = measure.read_wrdata(folder / "ramp.txt")
    cond = RAMP[rng]
    t_rel = cond["trel"] + T_EDGE / 2               # half the 10 ps edge
    currents = (cond["ihi"], cond["ilo"])
    c, q = [], []
    for cur, col in zip(currents, ("v(va)", "v(vb)")):
        t_lo = measure.crossing(w["time"], w[col], RAMP_LOW, "rise", after=t_rel)
        t_hi = measure.crossing(w["time"], w[col], RAMP_HIGH, "rise", after=t_rel)
        c.append(cur * (t_hi - t_lo) / (RAMP_HIGH - RAMP_LOW))
        q.append(cur * (t_hi - t_rel) - c[-1] * RAMP_HIGH)
    # Q_inj(I) = q0 + tau I: the release step, VINT's start at I R_on of M_RST in reset and, in the
    # high range, C2's lag behind VINT through the range switch
    tau = (q[0] - q[1]) / (currents[0] - currents[1])
    return {"c_integ": c[0], "c_integ_lo": c[1], "q_inj0": q[1] - tau * currents[1], "q_inj_tau": tau}


def integ_leak(folder):
    """I_leak of VINT at 0.8 V, reset off, at the corner's temperature, gmin 1e-15 S."""
    row = measure.read_rows(run(folder), "integ_leak")[0]
    return {"i_leak": row["i_leak"], "i_leak_gmin": row["i_leak_gmin"]}


def cmp_dc(folder, vdd):
    """V_os: DC trip point of INP, OUT at vdd/2, less VTH."""
    run(folder)
    w = measure.read_wrdata(folder / "trip.txt")
    return {"v_os": measure.crossing(w["v-sweep"], w["v(out)"], vdd / 2, "rise") - model.V_TH}


def cmp_ramp(folder, vdd, slope):
    """OUT's rise on a ramp of INP = slope t, and the charge INP drew up to VTH."""
    run(folder)
    w = measure.read_wrdata(folder / "ramp.txt")
    if w["v(out)"][0] >= vdd / 2:
        raise ValueError(f"{folder.name}: OUT starts high")
    t_vth = measure.crossing(w["time"], w["v(inp)"], model.V_TH, "rise")
    return {"slope": slope, "t_out": measure.crossing(w["time"], w["v(out)"], vdd / 2, "rise"),
            "q_cmp": measure.value_at(w["time"], w["q_inp"], t_vth)}


def comparator(ramps, v_os):
    """t_d at each ramp's slope, from INP crossing VTH + V_os (INP = slope t, an ideal source) to OUT
    crossing vdd/2, and C_cmp, the median charge INP drew up to VTH, over VTH."""
    return {"slope": [r["slope"] for r in ramps],
            "t_d": [r["t_out"] - (model.V_TH + v_os) / r["slope"] for r in ramps],
            "c_cmp": float(np.median([r["q_cmp"] for r in ramps])) / model.V_TH}


def integ_reset(folder):
    """The fall times of VINT through M_RST (xa) and of VC2 through M_HOLD (xb), each over
    RESET_TAUS time constants from RESET_V0: R_on = t / (RESET_TAUS C) with the node's C."""
    run(folder)
    w = measure.read_wrdata(folder / "reset.txt")
    t_rst = 10e-9 + T_EDGE / 2
    level = RESET_V0 * np.exp(-RESET_TAUS)
    return {col: measure.crossing(w["time"], w[col], level, "fall", after=t_rst) - t_rst
            for col in ("v(va)", "v(xb.vc2)")}


def cmi_wake(folder, iin):
    """The charge that gusmir_cmi holds back after light returns from dark, against x, the light's
    charge since it returned: q(x) = the charge by which IOUT falls short of its current at the end,
    over G, the mirror's gain at the end. Returns what the behavioural model reads: q_peak, q where
    the loop wakes (its first peak: up to it all the light is held); q_under, the least q after it;
    q_lit, q at the end (the charge held in the light, on the detector's 5 pF, IN and X1); q_dump,
    the light's charge from the peak to a fall of 1 - 1/e of q_peak - q_under; q_slow, from the
    least q to a rise of 1 - 1/e of q_lit - q_under."""
    run(folder)
    w = measure.read_wrdata(folder / "wake.txt")
    t, i_in, i_out = w["time"], w["i(vin)"], w["i(vout)"]
    t_step = 5e-6 + 5e-9                                   # the middle of the 10 ns edge
    g = i_out[-1] / i_in[-1]
    y = np.where(t > t_step, (i_out[-1] - i_out) / g, 0.0)
    q = np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(t))])
    x = np.maximum(t - t_step, 0) * iin
    # the first peak: where q first falls 2% below the largest q before it (past a tenth of q's end)
    top = np.maximum.accumulate(q)
    fallen = np.nonzero((top > 0.1 * q[-1]) & (q < 0.98 * top))[0]
    if len(fallen) == 0:
        raise ValueError(f"{folder.name}: the light's charge never stops being held (no wake-up)")
    k_peak = int(np.argmax(q[:fallen[0]]))
    k_under = k_peak + int(np.argmin(q[k_peak:]))
    q_peak, q_under = float(q[k_peak]), float(q[k_under])
    q_lit = float(np.mean(q[x > 0.9 * x[-1]]))
    if not (0 < q_under <= q_lit < q_peak) or abs(q[-1] - q_lit) > 0.01 * q_lit:
        raise ValueError(f"{folder.name}: no settled wake-up in the record (peak {q_peak:g}, least "
                         f"{q_under:g}, end {q_lit:g} C)")
    x_dump = measure.crossing(x, q, q_peak - (1 - np.exp(-1)) * (q_peak - q_under), "fall",
                              after=x[k_peak] - 1e-18)
    x_slow = (measure.crossing(x, q, q_under + (1 - np.exp(-1)) * (q_lit - q_under), "rise",
                               after=x[k_under] - 1e-18) if q_lit > q_under else x[k_under])
    return {"i": iin, "g": float(g), "q_peak": q_peak, "q_under": q_under, "q_lit": q_lit,
            "q_dump": float(x_dump - x[k_peak]), "q_fall": float(x[k_under] - x[k_peak]),
            "q_slow": float(x_slow - x[k_under])}


def cmi_down(folder, iin):
    """The charge that gusmir_cmi gives up when the light falls to iin, against x, the light's
    charge since the step: q(x) as cmi_wake counts it, negative. Returns q_rel, the charge given
    up at the end; q_over, how far the least q lies below it (the loop gives up too much, then
    takes it back); q_dump, the light's charge from the step to a fall of 1 - 1/e of the least q;
    q_fall, from the step to the least q; q_slow, from the least q to a rise of 1 - 1/e of q_over."""
    run(folder)
    w = measure.read_wrdata(folder / "wake.txt")
    t, i_in, i_out = w["time"], w["i(vin)"], w["i(vout)"]
    t_step = 5e-6 + 5e-9
    g = i_out[-1] / i_in[-1]
    y = np.where(t > t_step, (i_out[-1] - i_out) / g, 0.0)
    q = np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(t))])
    x = np.maximum(t - t_step, 0) * iin
    k_least = int(np.argmin(q))
    q_end = float(np.mean(q[x > 0.9 * x[-1]]))
    if not (q[k_least] < q_end < 0) or abs(q[-1] - q_end) > 0.01 * abs(q_end):
        raise ValueError(f"{folder.name}: no settled fall in the record (least {q[k_least]:g}, end {q_end:g} C)")
    x_dump = measure.crossing(x, q, (1 - np.exp(-1)) * q[k_least], "fall", after=x[0])
    x_slow = measure.crossing(x, q, q[k_least] + (1 - np.exp(-1)) * (q_end - q[k_least]), "rise",
                              after=x[k_least] - 1e-18)
    return {"i0": DOWN_I[0], "i": iin, "q_rel": -q_end, "q_over": q_end - float(q[k_least]),
            "q_dump": float(x_dump), "q_fall": float(x[k_least]), "q_slow": float(x_slow - x[k_least])}


def behaviour(res, p):
    """The behavioural model's own parameters, from integ_reset, cmi_wake and cmi_down: the reset
    switch's and the hold switch's R_on, the CMI's wake-up table and its fall from 200 to 2 nA."""
    c2 = p["high"]["c_integ"] - p["c_integ"]
    rst = res["integ_reset"]
    wake = [res[f"cmi_wake{k}"] for k in range(len(WAKE_I))]
    return {"r_rst": rst["v(va)"] / (RESET_TAUS * p["c_integ"]),
            "r_hold": rst["v(xb.vc2)"] / (RESET_TAUS * c2),
            "wake": {k: [wk[k] for wk in wake] for k in wake[0]},
            "down": res["cmi_down"]}


def cmi_noise(folder, iph):
    """Output current noise spectrum at iph, and the gain there."""
    row = measure.read_rows(run(folder), "cmi_noise")[0]
    w = measure.read_wrdata(folder / "noise.txt")
    return {"i": iph, "g": row["i_out"] / row["i_in"], "f": w["frequency"].tolist(),
            "s_out": w["onoise_spectrum"].tolist()}


def channel_codes(folder, vdd, nconv, rng="low"):
    """Codes of the first nconv conversions: CODEV half a clock after each DONE (RST rising). Each
    conversion must have run in the range rng: HI high (high) or low (low) halfway through it."""
    run(folder)
    w = measure.read_wrdata(folder / "channel.txt")
    t, rst = w["time"], w["v(rst)"]
    t0 = measure.crossing(t, rst, vdd / 2, "fall")          # first release of the integrator
    codes = []
    for k in range(1, nconv + 1):
        t_done = measure.crossing(t, rst, vdd / 2, "rise", after=t0, n=k)
        t_rel = measure.crossing(t, rst, vdd / 2, "fall", n=k)
        hi = measure.value_at(t, w["v(hi)"], (t_rel + t_done) / 2) > vdd / 2
        if hi != (rng == "high"):
            raise ValueError(f"{folder.name}: conversion {k} ran in the {'high' if hi else 'low'} range, "
                             f"not the {rng}")
        t_s = t_done + 0.5 / model.F_CLK
        if measure.value_at(t, w["v(ovf)"], t_s) > vdd / 2:
            raise ValueError(f"{folder.name}: conversion {k} overflowed")
        codes.append(round(measure.value_at(t, w["v(codev)"], t_s)))
    return codes


# ---------------------------------------------------------------- the bench

def run_all(tasks, jobs):
    """Runs the tasks, jobs at a time; the first failure cancels those not started and raises."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        try:
            return {name: f.result() for name, f in futures.items()}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: the model bench runs under signoff")
    return value


def bench():
    d = Path(env("SIGNOFF_DIR")).resolve()
    hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner, vdd, temp = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    jobs = int(os.environ.get("GUSMIR_JOBS", "1"))

    def deck(name, template, **params):
        return write_deck(template, d / name, hdr, net, params, clear=True)

    slopes = SLOPE_I / 2e-12
    tasks = {"cmi_dc": lambda: cmi_dc(deck("cmi_dc", "cmi_dc.sp")),
             "integ_ramp": lambda: integ_ramp(deck("integ_ramp", "integ_ramp.sp", **RAMP["low"])),
             "integ_ramp_high": lambda: integ_ramp(deck("integ_ramp_high", "integ_ramp.sp", **RAMP["high"]),
                                                   "high"),
             "integ_leak": lambda: integ_leak(deck("integ_leak", "integ_leak.sp", hi=0)),
             "integ_leak_high": lambda: integ_leak(deck("integ_leak_high", "integ_leak.sp", hi=1)),
             "cmp_dc": lambda: cmp_dc(deck("cmp_dc", "cmp_dc.sp"), vdd)}
    for k, s in enumerate(slopes):
        tasks[f"cmp_ramp{k}"] = lambda s=s, k=k: cmp_ramp(deck(f"cmp_ramp{k}", "cmp_ramp.sp", slope=f"{s:.6g}"), vdd, s)
    tasks["integ_reset"] = lambda: integ_reset(deck("integ_reset", "integ_reset.sp"))
    for k, cur in enumerate(WAKE_I):
        tasks[f"cmi_wake{k}"] = lambda cur=cur, k=k: cmi_wake(
            deck(f"cmi_wake{k}", "cmi_wake.sp", iin=f"{cur:g}", qlight=f"{WAKE_Q:g}"), cur)
    tasks["cmi_down"] = lambda: cmi_down(deck("cmi_down", "cmi_wake.sp", i0=f"{DOWN_I[0]:g}",
                                              iin=f"{DOWN_I[1]:g}", qlight=f"{DOWN_Q:g}"), DOWN_I[1])
    for k, cur in enumerate(NOISE_I):
        tasks[f"cmi_noise{k}"] = lambda cur=cur, k=k: cmi_noise(deck(f"cmi_noise{k}", "cmi_noise.sp", iph=cur), cur)
    for iin in CHANNEL_I:
        tasks[f"channel_{iin}"] = lambda iin=iin: channel_codes(
            deck(f"channel_{iin}", "channel_code.sp", iin=iin, nconv=2, mode=MODE["low"]), vdd, 2, "low")
    tasks[f"channel_{CHANNEL_I_HIGH}_high"] = lambda: channel_codes(
        deck(f"channel_{CHANNEL_I_HIGH}_high", "channel_code.sp", iin=CHANNEL_I_HIGH, nconv=2,
             mode=MODE["high"]), vdd, 2, "high")
    res = run_all(tasks, jobs)
    p = parameters(res, len(slopes), corner, vdd, temp)
    p["behaviour"] = behaviour(res, p)

    # the model against the channel's second conversion from the operating point
    channel = {iin: res[f"channel_{iin}"] for iin in (*CHANNEL_I, f"{CHANNEL_I_HIGH}_high")}
    fig = figures(p, {k: v[1] for k, v in channel.items()})
    p.update(generated_by=f"python3 -m gusmir.fit (command bench model, corner {corner})",
             date=datetime.datetime.now().isoformat(timespec="seconds"), run=str(d),
             figures=fig, **{f"channel_codes_{k}": v for k, v in channel.items()})
    (d / "params.json").write_text(dump(p))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


def parameters(res, n_ramps, corner, vdd, temp):
    """The model's parameters from the block runs' results (res, by task name)."""
    v_os = res["cmp_dc"]["v_os"]
    cmp = comparator([res[f"cmp_ramp{k}"] for k in range(n_ramps)], v_os)
    p = {"corner": corner, "vdd": vdd, "temp": temp,
         "cmi": {k: res["cmi_dc"][k] for k in ("i", "g", "v_det")},
         "c_integ": res["integ_ramp"]["c_integ"], "c_cmp": cmp["c_cmp"], "c_cmi": res["cmi_dc"]["c_cmi"],
         "q_inj0": res["integ_ramp"]["q_inj0"], "q_inj_tau": res["integ_ramp"]["q_inj_tau"],
         "i_leak": res["integ_leak"]["i_leak"], "v_os": v_os,
         "t_d": {"slope": cmp["slope"], "t": cmp["t_d"]},
         "noise": [res[f"cmi_noise{k}"] for k in range(len(NOISE_I))],
         "n_s": model.N_S}
    p["c_int"] = p["c_integ"] + p["c_cmp"] + p["c_cmi"]
    hi = res["integ_ramp_high"]
    p["high"] = {"c_integ": hi["c_integ"], "c_int": hi["c_integ"] + p["c_cmp"] + p["c_cmi"],
                 "q_inj0": hi["q_inj0"], "q_inj_tau": hi["q_inj_tau"],
                 "i_leak": res["integ_leak_high"]["i_leak"]}
    check_slopes(p)
    return p


def check_slopes(p):
    """The comparator's delay table must span the slopes of both ranges, I_eff / C_INT at the ends
    of each range's span: the model reads t_d there and does not extrapolate."""
    table = p["t_d"]["slope"]
    for rng in model.RANGES:
        c_int = model.integrator(p, rng)["c_int"]
        for i in model.SPAN[rng]:
            s = float(model.i_eff(p, i, rng)) / c_int
            if not min(table) <= s <= max(table):
                raise ValueError(f"the comparator's delay table ({min(table):.4g} to {max(table):.4g} V/s) "
                                 f"does not reach {s:.4g} V/s, {i:g} A in the {rng} range")


def figures(p, code_t):
    """The figures that the bench prints, from the parameters p and the channel's codes code_t
    (by current: "50n", "200n", and "1u_high" in the high range)."""
    code_m = {iin: int(model.code(p, measure.parse_number(iin))) for iin in CHANNEL_I}
    key = f"{CHANNEL_I_HIGH}_high"
    code_m[key] = int(model.code(p, measure.parse_number(CHANNEL_I_HIGH), "high"))
    err, g_fit, b_fit = model.corner_fit(p)
    err_h, g_h, b_h = model.corner_fit(p, "high")
    c_high = p["high"]["c_int"]
    fig = {"err_pct": abs(measure.worst(err)[0]),
           "agree_pct": agree(code_m["50n"], code_t["50n"]),
           "agree_200n_pct": agree(code_m["200n"], code_t["200n"]),
           "code_50n_model": code_m["50n"], "code_50n_channel": code_t["50n"],
           "code_200n_model": code_m["200n"], "code_200n_channel": code_t["200n"],
           "fit_gain": g_fit, "fit_latency_counts": b_fit,
           "g_2n": model.gain(p, 2e-9), "g_50n": model.gain(p, 50e-9), "g_200n": model.gain(p, 200e-9),
           "v_det_2n_mv": model.v_det(p, 2e-9) * 1e3, "v_det_200n_mv": model.v_det(p, 200e-9) * 1e3,
           "c_int_pf": p["c_integ"] * 1e12, "c_cmp_ff": p["c_cmp"] * 1e15, "c_cmi_ff": p["c_cmi"] * 1e15,
           "c_vint_pf": p["c_int"] * 1e12, "q_inj_fc": model.q_inj(p, 50e-9) * 1e15,
           "i_leak_pa": p["i_leak"] * 1e12, "v_os_mv": p["v_os"] * 1e3,
           "td_2n_ns": model.t_d(p, 2e-9 / p["c_int"]) * 1e9,
           "td_200n_ns": model.t_d(p, 200e-9 / p["c_int"]) * 1e9,
           "noise_2n_est_pct": model.noise_pct(p, 2e-9),
           # the high range
           "err_high_pct": abs(measure.worst(err_h)[0]),
           "range_ratio": model.range_ratio(p),
           "fit_gain_high": g_h, "fit_latency_high_counts": b_h,
           "g_2u": model.gain(p, 2e-6), "v_det_2u_mv": model.v_det(p, 2e-6) * 1e3,
           "c_int_high_pf": p["high"]["c_integ"] * 1e12, "c_vint_high_pf": c_high * 1e12,
           "q_inj_high_fc": model.q_inj(p, 500e-9, "high") * 1e15,
           "i_leak_high_pa": p["high"]["i_leak"] * 1e12,
           "td_2u_high_ns": model.t_d(p, 2e-6 / c_high) * 1e9,
           "noise_20n_high_est_pct": model.noise_pct(p, 20e-9, "high"),
           "agree_high_pct": agree(code_m[key], code_t[key]),
           f"code_{key}_model": code_m[key], f"code_{key}_channel": code_t[key]}
    missing = [k for k, v in fig.items() if not np.isfinite(v)]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return fig


def agree(code_model, code_channel):
    """The model's code against the channel's, in % of the channel's code."""
    return abs(code_model - code_channel) / code_channel * 100


def dump(p):
    """JSON with one top-level key a line."""
    return "{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(v)}" for k, v in p.items()) + "\n}\n"


# ---------------------------------------------------------------- outside signoff

def stamp(src, dst, by):
    """Copies a params.json, with generated_by set to the command that made it and the commit."""
    p = json.loads(Path(src).read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    # the generated files themselves (parameters, linearity record) do not count as modified
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!gusmir/params",
                            ":!doc/linearity.csv", ":!doc/img/linearity.png"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    run_dir = Path(p["run"])
    if run_dir.is_relative_to(ROOT):
        run_dir = run_dir.relative_to(ROOT)
    p["generated_by"] = by
    p["run"] = f"{run_dir} (commit {commit}{', worktree modified' if dirty else ''})"
    Path(dst).write_text(dump(p))


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if not argv:
        bench()
        return 0
    ap = argparse.ArgumentParser(prog="python3 -m gusmir.fit")
    sub = ap.add_subparsers(dest="cmd", required=True)
    ch = sub.add_parser("channel", help="one transistor-channel run at one current")
    ch.add_argument("--header", required=True, help="a model bench run's header.spice")
    ch.add_argument("--netlist", required=True, help="a model bench run's cells.spice")
    ch.add_argument("--vdd", type=float, required=True)
    ch.add_argument("--iin", required=True)
    ch.add_argument("--conversions", type=int, default=1)
    ch.add_argument("--range", choices=model.RANGES, default="low",
                    help="low (mode 1, the default) or high (mode 2, needs the controller's mode)")
    ch.add_argument("--out", required=True)
    st = sub.add_parser("stamp", help="copy a params.json and name its command")
    st.add_argument("src")
    st.add_argument("dst")
    st.add_argument("--by", required=True)
    a = ap.parse_args(argv)
    if a.cmd == "stamp":
        stamp(a.src, a.dst, a.by)
        return 0
    measure.parse_number(a.iin)
    folder = write_deck("channel_code.sp", Path(a.out).resolve(), Path(a.header).resolve(),
                        Path(a.netlist).resolve(), {"iin": a.iin, "nconv": a.conversions,
                                                    "mode": MODE[a.range]})
    for k, c in enumerate(channel_codes(folder, a.vdd, a.conversions, a.range), 1):
        print(f"code_conversion{k} = {c}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as e:
        print(f"gusmir.fit: {e}", file=sys.stderr)
        sys.exit(1)
