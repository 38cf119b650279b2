"""Tests of the model's extraction, gusmir/fit.py (doc/benches.md)."""
import numpy as np
import pytest

from gusmir import fit, measure, model

VDD = 1.8
K_B, Q_E = 1.380649e-23, 1.602176634e-19

BIAS = """.subckt gusmir_bias VDDA VSSA IREF VPED VBN
R1 IREF VSSA 1meg
R2 VPED VSSA 1meg
R3 VBN VSSA 1meg
.ends
"""


def close(got, want, rel=None, abs_=None):
    """got equals want within the tolerance, and the tolerance is tight enough that 2 want and
    -want would fail it."""
    assert want != 0
    tol = pytest.approx(want, rel=rel or 0, abs=abs_ or 0)
    assert 2 * want != tol and -want != tol
    assert got == tol


def folder(tmp_path, template, cells, name=None, **params):
    """A deck of benches/model with a header that sets vdd and 27 C, and the synthetic cells."""
    hdr = tmp_path / "header.spice"
    hdr.write_text(f"* synthetic header\n.param vdd={VDD}\n.temp 27\n")
    net = tmp_path / f"{name or template}.cells.spice"
    net.write_text("* synthetic cells\n" + cells + BIAS)
    return fit.write_deck(template, tmp_path / (name or template.removesuffix(".sp")), hdr, net,
                          params, clear=True)


# ---------------------------------------------------------------- integrator

def integ(c=2e-12, ron=1e3, inj="", leak="", c2=18e-12, r_hi=500, r_hold=100):
    """Ideal integrator: C, a switch on RST (threshold vdd/2, R_on), an optional injection pulse
    after release and a leak; C2 on VC2, joined to VINT by a switch on HI (r_hi) and held at VSSA
    by a switch on HIB (r_hold)."""
    return f""".subckt gusmir_integ VSSA VINT RST RSTB HI HIB
C1 VINT VSSA {c}
S1 VINT VSSA RST VSSA swm
.model swm sw vt={VDD / 2} vh=0 ron={ron} roff=1e20
C2 VC2 VSSA {c2}
SHI VINT VC2 HI VSSA swhi
.model swhi sw vt={VDD / 2} vh=0 ron={r_hi} roff=1e20
SHOLD VC2 VSSA HIB VSSA swhold
.model swhold sw vt={VDD / 2} vh=0 ron={r_hold} roff=1e20
{inj}
{leak}
.ends
"""


@pytest.mark.parametrize("i_inj", [1e-6, -1e-6])
def test_integ_ramp_known_capacitor_and_charge(tmp_path, i_inj):
    # i_inj for 5 ns (plus its 1 ps edges), 20 ns after release, into VINT: Q_inj0 = -i_inj 5.001 ns
    # (charge into VINT shortens the ramp); VINT starts from I R_on: tau = -C R_on
    c, ron = 2e-12, 1e3
    inj = f"Iinj VSSA VINT PULSE(0 {i_inj} 420n 1p 1p 5n)"
    r = fit.integ_ramp(folder(tmp_path, "integ_ramp.sp", integ(c, ron, inj)))
    close(r["c_integ"], c, rel=1e-4)
    close(r["c_integ_lo"], c, rel=1e-4)
    close(r["q_inj0"], -i_inj * 5.001e-9, rel=1e-3)
    close(r["q_inj_tau"], -c * ron, rel=1e-3)


@pytest.mark.parametrize("i_inj", [1e-6, -1e-6])
def test_integ_ramp_high_range_known_capacitors_and_charge(tmp_path, i_inj):
    # the high range: C1 + C2 = 20 pF; the same injection 20 ns after the release at 800 ns;
    # VINT starts from I R_on, and C2 lags VINT by R_hi C2 I / (C1 + C2) through the range switch:
    # tau = -(C1 + C2) R_on - R_hi C2^2 / (C1 + C2)
    c1, c2, ron, r_hi = 2e-12, 18e-12, 1e3, 500
    inj = f"Iinj VSSA VINT PULSE(0 {i_inj} 820n 1p 1p 5n)"
    cells = integ(c1, ron, inj, c2=c2, r_hi=r_hi)
    r = fit.integ_ramp(folder(tmp_path, "integ_ramp.sp", cells, "ramp_high", **fit.RAMP["high"]), "high")
    close(r["c_integ"], c1 + c2, rel=1e-4)
    close(r["c_integ_lo"], c1 + c2, rel=1e-4)
    close(r["q_inj0"], -i_inj * 5.001e-9, rel=1e-3)
    close(r["q_inj_tau"], -(c1 + c2) * ron - r_hi * c2 ** 2 / (c1 + c2), rel=1e-3)
    # the low range's deck on the same cell: C2 held at VSSA, C1 alone
    r = fit.integ_ramp(folder(tmp_path, "integ_ramp.sp", cells.replace("820n", "420n"), "ramp_low",
                              **fit.RAMP["low"]))
    close(r["c_integ"], c1, rel=1e-4)
    close(r["q_inj_tau"], -c1 * ron, rel=1e-3)


def test_integ_leak_high_range_sees_c2(tmp_path):
    # 0.8 pA from C2's top plate to VSSA: leaked from VINT in the high range alone
    cells = integ(leak="Rleak VC2 VSSA 1e12")
    low = fit.integ_leak(folder(tmp_path, "integ_leak.sp", cells, "leak_low", hi=0))
    high = fit.integ_leak(folder(tmp_path, "integ_leak.sp", cells, "leak_high", hi=1))
    assert abs(low["i_leak"]) < 1e-14
    close(high["i_leak"], 0.8e-12, rel=1e-3)


@pytest.mark.parametrize("leak, i_leak", [
    ("Rleak VINT VSSA 1e12", 0.8e-12),          # VINT leaks 0.8 pA to VSSA: I_eff lower
    ("Ileak VSSA VINT 0.5p", -0.5e-12),         # 0.5 pA into VINT: I_eff higher
])
def test_integ_leak_known_current_both_signs(tmp_path, leak, i_leak):
    r = fit.integ_leak(folder(tmp_path, "integ_leak.sp", integ(leak=leak)))
    close(r["i_leak"], i_leak, rel=1e-6)
    close(r["i_leak_gmin"], i_leak, rel=1e-6)


def test_leak_sign_is_the_models():
    # a positive i_leak is taken from the mirror's current: longer conversions
    p = {"cmi": {"i": [2e-9, 200e-9], "g": [1.0, 1.0], "v_det": [0.0, 0.0]}, "i_leak": 0.8e-12}
    assert model.i_eff(p, 2e-9) == pytest.approx(2e-9 - 0.8e-12, rel=1e-12)


# ---------------------------------------------------------------- comparator

def comparator(v_os, t_d, c_in=12e-15):
    """Ideal comparator: OUT = vdd/2 (1 + tanh) of INP - INM - v_os, through a matched delay line
    of t_d; c_in on INP."""
    return f""".subckt gusmir_cmp VDDA VSSA INP INM OUT VBN
Cin INP VSSA {c_in}
B1 A VSSA V = v(VDDA) * 0.5 * (1 + tanh((v(INP) - v(INM) - ({v_os})) * 2000))
T1 A VSSA B VSSA Z0=50 TD={t_d}
Rt B VSSA 50
B2 OUT VSSA V = v(B)
.ends
"""


@pytest.mark.parametrize("v_os", [3.37e-3, -3.37e-3])
def test_cmp_dc_known_offset_both_signs(tmp_path, v_os):
    r = fit.cmp_dc(folder(tmp_path, "cmp_dc.sp", comparator(v_os, 100e-9)), VDD)
    close(r["v_os"], v_os, abs_=2e-6)


@pytest.mark.parametrize("v_os, t_d", [(3.37e-3, 100e-9), (-3.37e-3, 40e-9)])
def test_cmp_ramp_known_delay_and_capacitance(tmp_path, v_os, t_d):
    cells, c_in = comparator(v_os, t_d), 12e-15
    v_dc = fit.cmp_dc(folder(tmp_path, "cmp_dc.sp", cells), VDD)["v_os"]
    slopes = (1e4, 1e5)                   # VINT at 20 nA and 200 nA into 2 pF
    ramps = [fit.cmp_ramp(folder(tmp_path, "cmp_ramp.sp", cells, f"ramp{k}", slope=s), VDD, s)
             for k, s in enumerate(slopes)]
    for r, s in zip(ramps, slopes):
        assert r["slope"] == s
        close(r["t_out"], (model.V_TH + v_os) / s + t_d, rel=1e-4)
        close(r["q_cmp"], c_in * model.V_TH, rel=1e-4)
    cmp = fit.comparator(ramps, v_dc)
    assert cmp["slope"] == list(slopes)
    for t in cmp["t_d"]:
        close(t, t_d, rel=1e-3)
    close(cmp["c_cmp"], c_in, rel=1e-4)


def test_comparator_delay_is_past_vth_plus_offset():
    # OUT 100 ns after INP = VTH + V_os at 0.1 V/us: t_d is 100 ns whatever the sign of V_os
    for v_os in (5e-3, -5e-3):
        ramps = [{"slope": 1e5, "t_out": (model.V_TH + v_os) / 1e5 + 100e-9, "q_cmp": 9.6e-15}]
        close(fit.comparator(ramps, v_os)["t_d"][0], 100e-9, rel=1e-9)


# ---------------------------------------------------------------- CMI

def cmi(g, v_det, c_out=30e-15, r_noise=None):
    """Ideal mirror: IN held v_det below VDDA (DETCOM is at vdd), I_OUT = g I_IN out of IOUT,
    c_out on IOUT, and an optional noise resistor whose current flows into IOUT; PRE left open."""
    noise = f"Rn IOUT NX {r_noise}\nVnx NX VSSA 0.4" if r_noise else ""
    return f""".subckt gusmir_cmi VDDA VSSA IN IOUT VPED PRE
Vhold VDDA IN {v_det}
Fout IOUT VSSA Vhold {g}
Cout IOUT VSSA {c_out}
{noise}
.ends
"""


@pytest.mark.parametrize("v_det", [5e-3, -5e-3])
def test_cmi_dc_known_gain_and_bias_both_signs(tmp_path, v_det):
    r = fit.cmi_dc(folder(tmp_path, "cmi_dc.sp", cmi(0.98, v_det)))
    assert len(r["i"]) == 22                 # 2 nA to 2 uA: both ranges
    assert r["i"][0] == pytest.approx(2e-9) and r["i"][-1] == pytest.approx(2e-6)
    assert r["i"][14] == pytest.approx(200e-9)
    for g, v in zip(r["g"], r["v_det"]):
        close(g, 0.98, rel=1e-5)          # I_IN counts the shunt's v_det / 1 GOhm
        close(v, v_det, rel=1e-6)
    close(r["c_cmi"], 30e-15, rel=1e-6)


def test_cmi_noise_known_resistor(tmp_path):
    r_n = 1e6
    r = fit.cmi_noise(folder(tmp_path, "cmi_noise.sp", cmi(0.98, 5e-3, r_noise=r_n), iph=2e-9), 2e-9)
    close(r["g"], 0.98, rel=1e-5)
    s = np.array(r["s_out"])
    close(float(np.median(s)), np.sqrt(4 * K_B * 300.15 / r_n), rel=1e-3)


# ---------------------------------------------------------------- channel codes

def channel_txt(path, codes, ovf_at=None, t0=675e-9, gap=450e-9, hi=False):
    """RST, CODEV, OVF and HI as the controller drives them: release at t0, DONE after each code's
    clocks (RST rising), CODEV and OVF 30 ps after DONE, release again gap later; HI high
    throughout (hi=True, the high range) or low."""
    t, rst, cv, ov = [0.0], [VDD], [0.0], [0.0]
    now, value, flag = t0, 0.0, 0.0

    def edge(at, r):
        for dt, rr, c, o in ((0, rst[-1], value, flag), (10e-12, r, value, flag)):
            t.append(at + dt), rst.append(rr), cv.append(c), ov.append(o)

    for k, code in enumerate(codes):
        edge(now, 0.0)                                    # release
        now += (code + 2.5) / model.F_CLK                 # trip, synchroniser, DONE
        edge(now, VDD)
        value, flag = (32767.0, VDD) if ovf_at == k else (float(code), 0.0)
        t.append(now + 30e-12), rst.append(VDD), cv.append(value), ov.append(flag)
        t.append(now + 40e-12), rst.append(VDD), cv.append(value), ov.append(flag)
        now += gap
    t.append(now + 1e-6), rst.append(rst[-1]), cv.append(value), ov.append(flag)
    with open(path / "channel.txt", "w") as f:
        f.write(" time v(rst) v(codev) v(ovf) v(hi)\n")
        for row in zip(t, rst, cv, ov):
            f.write(" ".join(f"{x:.12e}" for x in (*row, VDD if hi else 0.0)) + "\n")


@pytest.fixture
def no_sim(monkeypatch):
    monkeypatch.setattr(fit, "run", lambda folder: "")


def test_channel_codes_in_order(tmp_path, no_sim):
    channel_txt(tmp_path, [641, 640, 166])
    assert fit.channel_codes(tmp_path, VDD, 3) == [641, 640, 166]
    assert fit.channel_codes(tmp_path, VDD, 2) == [641, 640]


def test_channel_codes_missing_conversion_raises(tmp_path, no_sim):
    channel_txt(tmp_path, [641])
    with pytest.raises(ValueError):
        fit.channel_codes(tmp_path, VDD, 2)


def test_channel_overflow_raises(tmp_path, no_sim):
    channel_txt(tmp_path, [641, 32767], ovf_at=1)
    with pytest.raises(ValueError, match="overflowed"):
        fit.channel_codes(tmp_path, VDD, 2)


def test_agree_in_percent_of_the_channel():
    assert fit.agree(166, 160) == pytest.approx(3.75, rel=1e-12)
    assert fit.agree(160, 166) == pytest.approx(100 * 6 / 166, rel=1e-12)


def test_read_rows_sign_kept():
    assert measure.read_rows("integ_leak i_leak = -5e-13\n", "integ_leak")[0]["i_leak"] == -5e-13


# ---------------------------------------------------------------- the high range: channel and figures

def test_channel_codes_high_range(tmp_path, no_sim):
    channel_txt(tmp_path, [321, 318], hi=True)
    assert fit.channel_codes(tmp_path, VDD, 2, "high") == [321, 318]
    with pytest.raises(ValueError, match="conversion 1 ran in the high range, not the low"):
        fit.channel_codes(tmp_path, VDD, 2, "low")


def test_channel_codes_low_range_read_as_high_raises(tmp_path, no_sim):
    # a controller that does not take mode converts 1 uA in the low range (code 32): refused
    channel_txt(tmp_path, [33, 32], hi=False)
    with pytest.raises(ValueError, match="conversion 1 ran in the low range, not the high"):
        fit.channel_codes(tmp_path, VDD, 2, "high")


def block_results(c_integ=1.94e-12, c_integ_high=19.44e-12, c_cmp=30e-15, c_cmi=30e-15, t_d=100e-9,
                  slopes=fit.SLOPE_I / 2e-12):
    """Results of the block runs, by task name, for an ideal channel: unit gain, no offset,
    injection or leakage, a constant comparator delay."""
    f = np.geomspace(1, 1e7, 141).tolist()
    res = {"cmi_dc": {"i": np.geomspace(2e-9, 2e-6, 22).tolist(), "g": [1.0] * 22, "v_det": [0.0] * 22,
                      "c_cmi": c_cmi},
           "integ_ramp": {"c_integ": c_integ, "c_integ_lo": c_integ, "q_inj0": 0.0, "q_inj_tau": 0.0},
           "integ_ramp_high": {"c_integ": c_integ_high, "c_integ_lo": c_integ_high, "q_inj0": 0.0,
                               "q_inj_tau": 0.0},
           "integ_leak": {"i_leak": 0.0, "i_leak_gmin": 0.0},
           "integ_leak_high": {"i_leak": 0.0, "i_leak_gmin": 0.0},
           "cmp_dc": {"v_os": 0.0}}
    for k, s in enumerate(slopes):
        res[f"cmp_ramp{k}"] = {"slope": s, "t_out": model.V_TH / s + t_d, "q_cmp": c_cmp * model.V_TH}
    for k, cur in enumerate(fit.NOISE_I):
        res[f"cmi_noise{k}"] = {"i": cur, "g": 1.0, "f": f, "s_out": [1e-14] * len(f)}
    return res


def test_parameters_known_capacitor_ratio():
    # C1 + Cp = 1.94 + 0.03 + 0.03 = 2.0 pF; C1 + C2 + Cp = 19.44 + 0.06 = 19.5 pF: ratio 9.75
    p = fit.parameters(block_results(), len(fit.SLOPE_I), "tt", VDD, 27)
    close(p["c_int"], 2.0e-12, rel=1e-9)
    close(p["high"]["c_int"], 19.5e-12, rel=1e-9)
    close(model.range_ratio(p), 9.75, rel=1e-9)


def test_delay_table_must_span_both_ranges():
    # slopes up to 1.01e5 V/s reach 200 nA on 2 pF (1e5 V/s) but not 2 uA on 19.5 pF (1.026e5 V/s)
    short = np.geomspace(750, 1.01e5, 6)
    with pytest.raises(ValueError, match="high range"):
        fit.parameters(block_results(slopes=short), len(short), "tt", VDD, 27)
    # the bench's own table spans both ranges at the corners' capacitances (ss about 2.32 and 22.6 pF,
    # ff about 1.82 and 17.7 pF)
    for c_low, c_high in ((2.32e-12, 22.6e-12), (1.82e-12, 17.7e-12)):
        fit.parameters(block_results(c_integ=c_low - 60e-15, c_integ_high=c_high - 60e-15),
                       len(fit.SLOPE_I), "tt", VDD, 27)


def test_figures_agree_high_on_a_synthetic_channel(tmp_path, no_sim):
    p = fit.parameters(block_results(), len(fit.SLOPE_I), "tt", VDD, 27)
    m = {i: int(model.code(p, i)) for i in (50e-9, 200e-9)}
    m_high = int(model.code(p, 1e-6, "high"))
    # ideal: 19.5 pF 0.8 V / 1 uA = 15.6 us, 312 counts, + 100 ns, 2 counts
    assert m_high == 314
    channel_txt(tmp_path, [m_high + 9, m_high + 5], hi=True)         # the channel reads 5 counts more
    codes = fit.channel_codes(tmp_path, VDD, 2, "high")
    fig = fit.figures(p, {"50n": m[50e-9], "200n": m[200e-9] + 2, "1u_high": codes[1]})
    assert fig["agree_high_pct"] == pytest.approx(100 * 5 / (m_high + 5), rel=1e-12)
    assert fig["code_1u_high_model"] == m_high and fig["code_1u_high_channel"] == m_high + 5
    assert fig["agree_pct"] == 0.0
    assert fig["agree_200n_pct"] == pytest.approx(100 * 2 / (m[200e-9] + 2), rel=1e-12)
    assert fig["range_ratio"] == pytest.approx(9.75, rel=1e-9)
    assert fig["c_vint_high_pf"] == pytest.approx(19.5, rel=1e-9)
    assert fig["err_high_pct"] < 1.0                                  # quantisation alone
    # no high-range channel code: no figures
    with pytest.raises(KeyError):
        fit.figures(p, {"50n": m[50e-9], "200n": m[200e-9]})


def test_err_high_sees_a_high_range_fault():
    # 20 pA of leakage in the high range alone, 0.1% of 20 nA but a gain error that follows 1/I
    p = fit.parameters(block_results(), len(fit.SLOPE_I), "tt", VDD, 27)
    codes = {"50n": 1, "200n": 1, "1u_high": 1}
    clean = fit.figures(p, codes)
    p["high"]["i_leak"] = 200e-12
    leaky = fit.figures(p, codes)
    assert leaky["err_pct"] == clean["err_pct"]
    assert leaky["err_high_pct"] > clean["err_high_pct"] + 0.3
