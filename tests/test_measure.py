"""Tests of the GUSMIR model's measurement code (gusmir/measure.py); no simulator."""
import numpy as np
import pytest

from gusmir import measure


def ramp(t_end=10e-6, slope=1e5, n=1001):
    t = np.sort(np.concatenate([np.linspace(0, t_end, n), [3.3e-7, 7.77e-7]]))  # uneven steps
    return t, slope * t


def test_ramp_known_crossing():
    t, y = ramp()
    for level in (0.0123456, 0.8, 0.5 + 1e-7):
        assert measure.crossing(t, y, level, "rise") == pytest.approx(level / 1e5, rel=1e-9)


def test_nth_crossing_and_after():
    t = np.linspace(0, 4, 4001)
    y = np.sin(2 * np.pi * t)                       # rises through 0.5 at 1/12 + k
    assert measure.crossing(t, y, 0.5, "rise", n=3) == pytest.approx(2 + 1 / 12, rel=1e-4)
    assert measure.crossing(t, y, 0.5, "rise", after=1.5) == pytest.approx(2 + 1 / 12, rel=1e-4)


def test_falling_edge_not_taken_as_rising():
    t, y = ramp()
    down = 1.0 - y                                  # falls through 0.8 at 2e-6
    with pytest.raises(ValueError):
        measure.crossing(t, down, 0.8, "rise")
    assert measure.crossing(t, down, 0.8, "fall") == pytest.approx(2e-6, rel=1e-9)


def test_rising_edge_not_taken_as_falling():
    t, y = ramp()
    with pytest.raises(ValueError):
        measure.crossing(t, y, 0.5, "fall")


def test_pulse_edges_not_swapped():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    y = np.array([0, 0, 1, 1, 0, 0.0])              # rises at 1.5, falls at 3.5
    assert measure.crossing(t, y, 0.5, "rise") == pytest.approx(1.5, rel=1e-12)
    assert measure.crossing(t, y, 0.5, "fall") == pytest.approx(3.5, rel=1e-12)


def test_truncated_waveform_raises():
    t, y = ramp(t_end=5e-6)                         # ends at 0.5 V, below 0.8 V
    with pytest.raises(ValueError):
        measure.crossing(t, y, 0.8, "rise")
    with pytest.raises(ValueError):
        measure.crossing(t, y, 0.4, "rise", n=2)


def test_value_at_outside_raises():
    t, y = ramp()
    assert measure.value_at(t, y, 2e-6) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(ValueError):
        measure.value_at(t, y, 11e-6)


@pytest.mark.parametrize("values, expected, index", [
    ([1.0, -3.0, 2.0], -3.0, 1),
    ([-1.0, 3.0, -2.0], 3.0, 1),
    ([0.2, 0.1], 0.2, 0),
    ([0.1, 0.2], 0.2, 1),
    ([-0.1, -0.2], -0.2, 1),
    ([-0.2, -0.1], -0.2, 0),
])
def test_worst_by_magnitude(values, expected, index):
    assert measure.worst(values) == (expected, index)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_parse_number():
    assert measure.parse_number("2n") == pytest.approx(2e-9, rel=1e-12)
    assert measure.parse_number("200N") == pytest.approx(2e-7, rel=1e-12)
    assert measure.parse_number("1.5e-9") == 1.5e-9
    assert measure.parse_number("3meg") == 3e6
    for text in ("2x", "", "n", "2nn", "2 n", "--2n"):
        with pytest.raises(ValueError):
            measure.parse_number(text)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "nothing.txt")


def test_wrdata(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" time v(out)\n 0.0 0.1\n 1e-9 0.2\n 2e-9 1.7\n")
    w = measure.read_wrdata(f)
    assert list(w) == ["time", "v(out)"]
    assert w["v(out)"][2] == 1.7


@pytest.mark.parametrize("body", [" 0.0 0.1\n 1e-9 abc\n 2e-9 1.7\n", " 0.0 0.1\n 1e-9\n 2e-9 1.7\n"])
def test_wrdata_garbled_line_raises(tmp_path, body):
    f = tmp_path / "w.txt"
    f.write_text(" time v(out)\n" + body)
    with pytest.raises(ValueError, match="line 3"):
        measure.read_wrdata(f)


def test_rows():
    text = "noise\ncmi_dc i_ph = 2n i_out = 2.01E-09\nother = 1\ncmi_dc i_ph = 200n i_out = 2e-7\n"
    rows = measure.read_rows(text, "cmi_dc")
    assert rows[0] == {"i_ph": pytest.approx(2e-9), "i_out": pytest.approx(2.01e-9)}
    assert len(rows) == 2


@pytest.mark.parametrize("text", ["cmi_dc i_ph = 2x\n", "cmi_dc i_ph = \n", "cmi_dc i_ph 2n\n", "nothing\n"])
def test_rows_garbled_or_missing_raise(text):
    with pytest.raises(ValueError):
        measure.read_rows(text, "cmi_dc")


def test_log_error_raises():
    measure.check_log("Note: Simulation executed\ncmi_dc i = 1\n")
    for bad in ("Error: unknown option\n", "doAnalyses: TRAN:  Timestep too small\n"):
        with pytest.raises(RuntimeError):
            measure.check_log("ok\n" + bad)
