"""Tests of the GUSMIR model's equations and command line (gusmir/model.py); no simulator."""
import json
import subprocess
import sys

import numpy as np
import pytest

from gusmir import model

F = np.geomspace(1, 1e7, 14001)     # noise frequency grid, Hz


def ideal(**change):
    """Parameters of an ideal channel: 2 pF (20 pF in the high range), 0.8 V, no error terms; white
    output noise s0."""
    p = {"cmi": {"i": [2e-9, 200e-9], "g": [1.0, 1.0], "v_det": [0.0, 0.0]},
         "c_int": 2e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0, "v_os": 0.0,
         "high": {"c_int": 20e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0},
         "t_d": {"slope": [1e2, 1e6], "t": [0.0, 0.0]}, "n_s": 0,
         "noise": [{"i": 2e-9, "g": 1.0, "f": F.tolist(), "s_out": [1e-14] * len(F)},
                   {"i": 200e-9, "g": 1.0, "f": F.tolist(), "s_out": [1e-14] * len(F)}],
         "run": "test", "date": "today"}
    p.update(change)
    return p


CURRENTS = np.array([2.1e-9, 3e-9, 7e-9, 33e-9, 130e-9, 199e-9])   # 3.2e-5 / I not whole


def test_ideal_code_is_3p2e_5_over_i():
    assert list(model.code(ideal(), CURRENTS)) == list(np.floor(3.2e-5 / CURRENTS).astype(int))
    assert int(model.code(ideal(), 3e-9)) == 10666          # floor, not round


def test_capacitor_factor_of_two_shows():
    assert int(model.code(ideal(c_int=4e-12), 3e-9)) == 21333


def test_shunt_adds_when_v_det_positive():
    p = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.0, 1.0], "v_det": [0.01, 0.01]})
    assert model.i_eff(p, 2e-9) == pytest.approx(2e-9 + 10e-12, rel=1e-12)
    assert model.i_eff(p, 2e-9) > model.i_eff(ideal(), 2e-9)
    assert int(model.code(p, 2.1e-9)) < int(model.code(ideal(), 2.1e-9))
    neg = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.0, 1.0], "v_det": [-0.01, -0.01]})
    assert model.i_eff(neg, 2e-9) == pytest.approx(2e-9 - 10e-12, rel=1e-12)


def test_gain_multiplies_the_shunt_and_leak_subtracts():
    p = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.01, 1.01], "v_det": [0.01, 0.01]}, i_leak=5e-12)
    assert model.i_eff(p, 2e-9) == pytest.approx(1.01 * (2e-9 + 10e-12) - 5e-12, rel=1e-12)


def test_gain_interpolated_in_log_i():
    p = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.0, 1.02], "v_det": [0.0, 0.0]})
    assert model.gain(p, 20e-9) == pytest.approx(1.01, rel=1e-12)     # halfway in log I


def test_offset_injection_and_delay():
    i = 3e-9
    base = model.t_cross(ideal(), i)
    assert model.t_cross(ideal(v_os=0.008), i) == pytest.approx(base * 1.01, rel=1e-12)
    assert model.t_cross(ideal(q_inj0=16e-15), i) == pytest.approx(base * 1.01, rel=1e-12)
    p = ideal(t_d={"slope": [1e2, 1e6], "t": [100e-9, 100e-9]})
    assert int(model.code(p, i)) == int(model.code(ideal(), i)) + 2


def test_fit_recovers_gain_and_latency():
    i = np.geomspace(2e-9, 200e-9, 41)
    err, g, b = model.fit_error(i, 0.97 * 3.2e-5 / i + 3.0)
    assert g == pytest.approx(0.97, rel=1e-9) and b == pytest.approx(3.0, abs=1e-6)
    assert np.max(np.abs(err)) < 1e-9


def test_fit_error_is_input_referred():
    i = np.geomspace(2e-9, 200e-9, 41)
    codes = 3.2e-5 / (i * (1 + 0.01 * (i == i[0])))     # 2 nA read 1% high, the rest ideal
    err, g, b = model.fit_error(i, codes)
    assert err[0] == pytest.approx(1.0, abs=0.05)
    assert np.max(np.abs(err[1:])) < 0.05


def test_noise_estimate_of_white_noise():
    # sigma over T of white noise s0: s0 / sqrt(2 T); T = 2 pF 0.8 V / I
    for i in (2e-9, 20e-9):
        t = 1.6e-12 / i
        expected = 100 * 1e-14 / np.sqrt(2 * t) / i
        assert model.noise_pct(ideal(), i) == pytest.approx(expected, rel=0.02)


def test_sweep_prints_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "ff.json").write_text(json.dumps(ideal()))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["sweep", "--from", "2n", "--to", "200n", "--corner", "ff", "--points", "11"]) == 0
    rows = [ln.split() for ln in capsys.readouterr().out.splitlines() if not ln.lstrip().startswith(("#", "current"))]
    assert len(rows) == 11
    assert float(rows[0][0]) == pytest.approx(2e-9, rel=1e-3) and int(rows[0][1]) == 16000
    assert max(abs(float(r[2])) for r in rows) < 1.0          # quantisation only


@pytest.mark.parametrize("args, argument", [
    (["--from", "-2n", "--to", "200n", "--corner", "ff"], "--from"),
    (["--from", "0", "--to", "200n", "--corner", "ff"], "--from"),
    (["--from", "2n", "--to", "-200n", "--corner", "ff"], "--to"),
    (["--from", "200n", "--to", "2n", "--corner", "ff"], "--from"),
    (["--from", "2n", "--to", "200n", "--corner", "nokit_corner"], "--corner"),
    (["--from", "2x", "--to", "200n", "--corner", "ff"], "--from"),
    (["--from", "2n", "--to", "200n", "--corner", "ff", "--points", "many"], "--points"),
    (["--from", "2n", "--to", "201n", "--corner", "ff"], "--to"),
    (["--from", "2n", "--corner", "ff", "--range", "high"], "--from"),
    (["--to", "3u", "--corner", "ff", "--range", "high"], "--to"),
    (["--from", "300n", "--corner", "ff"], "--from"),
    (["--corner", "ff", "--range", "bright"], "--range"),
    (["--from", "2u", "--to", "20n", "--corner", "ff", "--range", "high"], "--from"),
])
def test_cli_bad_input(args, argument, tmp_path):
    r = subprocess.run([sys.executable, "-m", "gusmir.model", "sweep", *args], capture_output=True,
                       text=True, cwd=tmp_path, env={"PYTHONPATH": str(model.PARAMS.parent.parent)})
    assert r.returncode == 2
    assert r.stdout == ""
    assert len(r.stderr.splitlines()) == 1 and argument in r.stderr
    assert list(tmp_path.iterdir()) == []


def sweep_rows(capsys, tmp_path, monkeypatch, p, lo, hi, points):
    (tmp_path / "tt.json").write_text(json.dumps(p))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["sweep", "--from", lo, "--to", hi, "--corner", "tt", "--points", str(points)]) == 0
    out = capsys.readouterr().out.splitlines()
    head = [ln for ln in out if ln.startswith("#")]
    rows = [ln.split() for ln in out if not ln.lstrip().startswith(("#", "current"))]
    return head, [(float(r[0]), int(r[1]), float(r[2])) for r in rows]


def test_sweep_errors_against_the_corners_own_fit(tmp_path, monkeypatch, capsys):
    # a narrow range prints the errors of the corner's fit over 2 to 200 nA,
    # not of a fit on its own few points (which would read 0.00%)
    p = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.0, 1.03], "v_det": [0.0, 0.0]},
              t_d={"slope": [1e2, 1e6], "t": [300e-9, 100e-9]})
    head_full, full = sweep_rows(capsys, tmp_path, monkeypatch, p, "2n", "200n", 101)
    head, narrow = sweep_rows(capsys, tmp_path, monkeypatch, p, "3.6n", "3.8n", 3)
    assert any("fit of code = g 3.2e-5 A / I + b over 2 to 200 nA" in ln for ln in head)
    assert [ln for ln in head if "g = " in ln] == [ln for ln in head_full if "g = " in ln]
    _, g, b = model.corner_fit(p)
    for cur, (shown, code, err) in zip(np.geomspace(3.6e-9, 3.8e-9, 3), narrow):
        assert shown == pytest.approx(cur, rel=1e-4) and code == int(model.code(p, cur))
        expected = float(model.error(cur, code, g, b))
        assert err == pytest.approx(expected, abs=0.0006)       # printed to 3 decimals
        assert abs(err) > 0.1                                    # what a refit would hide
    # the same currents, refitted on themselves, would have read about zero
    i = np.geomspace(3.6e-9, 3.8e-9, 3)
    local, _, _ = model.fit_error(i, model.code(p, i))
    assert np.max(np.abs(local)) < 0.05


def test_corner_fit_is_the_model_error_rows():
    # the fit over 2 to 200 nA, 101 log-spaced currents, as the model bench's err_pct
    p = ideal(cmi={"i": [2e-9, 200e-9], "g": [1.0, 1.03], "v_det": [0.0, 0.0]})
    err, g, b = model.corner_fit(p)
    err2, g2, b2 = model.fit_error(np.geomspace(2e-9, 200e-9, 101), model.code(p, np.geomspace(2e-9, 200e-9, 101)))
    assert (g, b) == (g2, b2) and np.array_equal(err, err2)


# ---------------------------------------------------------------- the high range

HIGH = np.array([21e-9, 30e-9, 70e-9, 330e-9, 1.3e-6, 1.99e-6])   # 3.2e-4 / I not whole


def test_high_range_ideal_code_is_3p2e_4_over_i():
    assert list(model.code(ideal(), HIGH, "high")) == list(np.floor(3.2e-4 / HIGH).astype(int))
    assert int(model.code(ideal(), 3e-8, "high")) == 10666


def test_default_range_is_the_low_range():
    p = ideal(high={"c_int": 19.5e-12, "q_inj0": 1e-13, "q_inj_tau": 0.0, "i_leak": 1e-12})
    assert list(model.code(p, CURRENTS)) == list(model.code(p, CURRENTS, "low"))
    assert list(model.code(p, CURRENTS)) == list(model.code(ideal(), CURRENTS))


def test_known_capacitor_ratio():
    # C1 + Cp = 2 pF, C1 + Cp + C2 = 19.5 pF: the high range reads 9.75 times the low range's current
    # as the low range's code
    p = ideal(high={"c_int": 19.5e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0})
    assert model.range_ratio(p) == pytest.approx(9.75, rel=1e-12)
    assert model.range_ratio(ideal()) == pytest.approx(10, rel=1e-12)
    i = np.array([20e-9, 33e-9, 130e-9, 199e-9])
    assert list(model.code(p, 9.75 * i, "high")) == list(model.code(p, i))
    # the host's K_HIGH assumes 10: the high range then reads 2.5% high
    _, g, _ = model.corner_fit(p, "high")
    assert g == pytest.approx(0.975, rel=1e-3)


def test_range_parameters_are_the_ranges():
    # leakage, injected charge and capacitance of the high range change the high range alone
    p = ideal(high={"c_int": 20e-12, "q_inj0": 160e-15, "q_inj_tau": 0.0, "i_leak": 5e-12})
    assert model.i_eff(p, 20e-9, "high") == pytest.approx(20e-9 - 5e-12, rel=1e-12)
    assert model.i_eff(p, 20e-9) == pytest.approx(20e-9, rel=1e-12)
    assert model.q_inj(p, 1e-6, "high") == pytest.approx(160e-15, rel=1e-12)
    assert model.q_inj(p, 1e-6) == 0.0
    base = model.t_cross(ideal(), 1e-6, "high")
    q = ideal(high={"c_int": 20e-12, "q_inj0": 160e-15, "q_inj_tau": 0.0, "i_leak": 0.0})
    assert model.t_cross(q, 1e-6, "high") == pytest.approx(base * 1.01, rel=1e-12)
    assert model.t_cross(q, 1e-7) == model.t_cross(ideal(), 1e-7)


def test_high_range_delay_at_its_own_slope():
    # t_d is read at I_eff / C_INT of the range: 1 uA on 20 pF is 5e4 V/s, the slope of 100 nA on 2 pF
    p = ideal(t_d={"slope": [5e3, 5e4, 5e5], "t": [300e-9, 100e-9, 50e-9]})
    for i_high, t in ((1e-6, 100e-9), (1e-7, 300e-9)):
        delay = model.t_cross(p, i_high, "high") - model.t_cross(ideal(), i_high, "high")
        assert delay == pytest.approx(t, rel=1e-9)
        low = model.t_cross(p, i_high / 10) - model.t_cross(ideal(), i_high / 10)
        assert delay == pytest.approx(low, rel=1e-9)


def test_no_high_range_parameters_raise_and_the_low_range_still_reads():
    p = ideal()
    del p["high"]
    assert int(model.code(p, 3e-9)) == 10666
    with pytest.raises(KeyError, match="no high range"):
        model.code(p, 1e-6, "high")
    with pytest.raises(ValueError, match="unknown range"):
        model.code(ideal(), 1e-6, "bright")


def test_corner_fit_high_is_the_model_error_high_rows():
    # 101 log-spaced currents, 20 nA to 2 uA, against K_HIGH = 3.2e-4 A
    p = ideal(cmi={"i": [2e-9, 2e-6], "g": [1.0, 1.03], "v_det": [0.0, 0.0]})
    i = np.geomspace(20e-9, 2e-6, 101)
    err, g, b = model.corner_fit(p, "high")
    err2, g2, b2 = model.fit_error(i, model.code(p, i, "high"), 3.2e-4)
    assert (g, b) == (g2, b2) and np.array_equal(err, err2)
    assert model.K_HIGH == 3.2e-4
    assert g == pytest.approx(1 / 1.015, rel=0.01)


def test_sweep_high_range_defaults(tmp_path, monkeypatch, capsys):
    p = ideal(high={"c_int": 19.5e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0})
    (tmp_path / "tt.json").write_text(json.dumps(p))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["sweep", "--corner", "tt", "--range", "high"]) == 0
    out = capsys.readouterr().out.splitlines()
    head = [ln for ln in out if ln.startswith("#")]
    rows = [ln.split() for ln in out if not ln.lstrip().startswith(("#", "current"))]
    assert len(rows) == 41                                       # --points 41, the default
    assert float(rows[0][0]) == pytest.approx(20e-9, rel=1e-4) and int(rows[0][1]) == 15600
    assert float(rows[-1][0]) == pytest.approx(2e-6, rel=1e-4) and int(rows[-1][1]) == 156
    assert any("fit of code = g 3.2e-4 A / I + b over 20 nA to 2 uA" in ln for ln in head)
    assert any(ln.endswith("C_INT(high) / C_INT(low) = 9.7500") for ln in head)
    assert max(abs(float(r[2])) for r in rows) < 1.0             # quantisation only, after its own fit
    # the low range's defaults: 2 to 200 nA
    assert model.main(["sweep", "--corner", "tt"]) == 0
    rows = [ln.split() for ln in capsys.readouterr().out.splitlines() if not ln.lstrip().startswith(("#", "current"))]
    assert float(rows[0][0]) == pytest.approx(2e-9, rel=1e-4) and float(rows[-1][0]) == pytest.approx(200e-9, rel=1e-4)
    assert int(rows[0][1]) == 16000


def test_sweep_from_alone_runs_to_the_ranges_top(tmp_path, monkeypatch, capsys):
    (tmp_path / "ff.json").write_text(json.dumps(ideal()))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["sweep", "--from", "2n", "--corner", "ff", "--points", "3"]) == 0
    rows = [ln.split() for ln in capsys.readouterr().out.splitlines() if not ln.lstrip().startswith(("#", "current"))]
    assert [int(r[1]) for r in rows] == [16000, 1600, 160]
    assert model.main(["sweep", "--from", "200n", "--corner", "ff", "--points", "3", "--range", "high"]) == 0
    rows = [ln.split() for ln in capsys.readouterr().out.splitlines() if not ln.lstrip().startswith(("#", "current"))]
    assert [int(r[1]) for r in rows] == [1600, 505, 160]


def test_sweep_high_without_high_parameters_fails(tmp_path, monkeypatch, capsys):
    p = ideal()
    del p["high"]
    (tmp_path / "tt.json").write_text(json.dumps(p))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["sweep", "--corner", "tt", "--range", "high"]) == 1
    assert "no high range" in capsys.readouterr().err
    assert model.main(["sweep", "--corner", "tt"]) == 0


def test_ratio_prints_every_corner(tmp_path, monkeypatch, capsys):
    for c, ch in (("tt", 19.5e-12), ("ss", 19.54e-12), ("ff", 19.44e-12)):
        (tmp_path / f"{c}.json").write_text(json.dumps(ideal(high={"c_int": ch, "q_inj0": 0.0, "q_inj_tau": 0.0,
                                                                    "i_leak": 0.0})))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    assert model.main(["ratio"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "range_ratio_tt = 9.75000", "range_ratio_ss = 9.77000", "range_ratio_ff = 9.72000"]


def test_linearity_records_both_ranges(tmp_path, monkeypatch):
    p = ideal(cmi={"i": [2e-9, 2e-6], "g": [1.0, 1.02], "v_det": [0.0, 0.0]},
              high={"c_int": 19.5e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0})
    for c in model.CORNERS:
        (tmp_path / f"{c}.json").write_text(json.dumps(p))
    monkeypatch.setattr(model, "PARAMS", tmp_path)
    lines, curves, ratios = model.linearity_table(200)
    head = lines.index("corner,range,current_a,code,err_pct,noise_est_pct")
    rows = [ln.split(",") for ln in lines[head + 1:]]
    assert len(rows) == 3 * 2 * 200
    for c in model.CORNERS:
        for rng, (lo, hi) in (("low", (2e-9, 200e-9)), ("high", (20e-9, 2e-6))):
            mine = [r for r in rows if r[0] == c and r[1] == rng]
            assert len(mine) == 200
            assert float(mine[0][2]) == pytest.approx(lo, rel=1e-4)
            assert float(mine[-1][2]) == pytest.approx(hi, rel=1e-4)
            cur = float(mine[100][2])
            assert int(mine[100][3]) == int(model.code(p, cur, rng))
    assert ratios == [f"range_ratio_{c} = 9.75000" for c in model.CORNERS]
    assert [(c, r) for c, r, _, _ in curves] == [(c, r) for c in model.CORNERS for r in ("low", "high")]
