"""Tests of the model's extraction (gusmir/fit.py, design review R21): each block deck of
benches/model runs in ngspice on synthetic cells with a known answer, in both signs, and the
extraction must return that answer within a tolerance that a doubled or sign-swapped answer fails.
The synthetic cells are ideal elements (capacitors, switches, sources, B-sources, a delay line), so
no kit models are needed. The channel codes are read from a synthetic waveform.
"""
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

def integ(c=2e-12, ron=1e3, inj="", leak=""):
    """Ideal integrator: C, a switch on RST (threshold vdd/2, R_on), an optional injection pulse
    after release and a leak."""
    return f""".subckt gusmir_integ VSSA VINT RST RSTB HI HIB
C1 VINT VSSA {c}
S1 VINT VSSA RST VSSA swm
.model swm sw vt={VDD / 2} vh=0 ron={ron} roff=1e20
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
    c_out on IOUT, and an optional noise resistor whose current flows into IOUT."""
    noise = f"Rn IOUT NX {r_noise}\nVnx NX VSSA 0.4" if r_noise else ""
    return f""".subckt gusmir_cmi VDDA VSSA IN IOUT VPED
Vhold VDDA IN {v_det}
Fout IOUT VSSA Vhold {g}
Cout IOUT VSSA {c_out}
{noise}
.ends
"""


@pytest.mark.parametrize("v_det", [5e-3, -5e-3])
def test_cmi_dc_known_gain_and_bias_both_signs(tmp_path, v_det):
    r = fit.cmi_dc(folder(tmp_path, "cmi_dc.sp", cmi(0.98, v_det)))
    assert r["i"][0] == pytest.approx(2e-9) and r["i"][-1] == pytest.approx(200e-9)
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

def channel_txt(path, codes, ovf_at=None, t0=675e-9, gap=450e-9):
    """RST, CODEV and OVF as the controller drives them: release at t0, DONE after each code's
    clocks (RST rising), CODEV and OVF 30 ps after DONE, release again gap later."""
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
        f.write(" time v(rst) v(codev) v(ovf)\n")
        for row in zip(t, rst, cv, ov):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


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
