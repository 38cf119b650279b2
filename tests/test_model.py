"""Tests of the GUSMIR model's equations and command line (gusmir/model.py); no simulator."""
import json
import subprocess
import sys

import numpy as np
import pytest

from gusmir import model

F = np.geomspace(1, 1e7, 14001)     # noise frequency grid, Hz


def ideal(**change):
    """Parameters of an ideal channel: 2 pF, 0.8 V, no error terms; white output noise s0."""
    p = {"cmi": {"i": [2e-9, 200e-9], "g": [1.0, 1.0], "v_det": [0.0, 0.0]},
         "c_int": 2e-12, "q_inj0": 0.0, "q_inj_tau": 0.0, "i_leak": 0.0, "v_os": 0.0,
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
    (["--from", "2n", "--corner", "ff"], "--to"),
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
    # design review R27: a narrow range prints the errors of the corner's fit over 2 to 200 nA,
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
