"""Tests of the channel's command, make channel, gusmir/channel.py (doc/benches.md)."""
import os
import subprocess
from argparse import Namespace
from pathlib import Path

import pytest

from gusmir import channel

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("arg, says", [
    ("IIN=abc", "IIN=abc is not a current"),
    ("IIN=-5n", "IIN=-5n is negative"),
    ("CORNER=xx", "CORNER=xx is not a corner"),
    ("VDD=5", "VDD=5 is above the 1.8 V devices' rating taken here, 2 V"),
    ("VDD=abc", "VDD=abc is not a supply"),
    ("TEMP=hot", "TEMP=hot is not a temperature"),
    ("NETLIST=nokit", "NETLIST=nokit is not signoff or schematic"),
    ("MODE=calibrate", "MODE=calibrate is not a mode (auto, low, high)"),
])
def test_make_channel_refuses_bad_input_at_once(arg, says):
    before = set((ROOT / "build/run/channel").glob("*")) if (ROOT / "build/run/channel").is_dir() else set()
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    r = subprocess.run(["make", "--no-print-directory", "channel", arg], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    lines = [ln for ln in r.stderr.splitlines() if ln.startswith("make channel:")]
    assert len(lines) == 1 and says in lines[0], r.stderr
    # nothing was built or simulated: no recipe of netlists, rtl or pex ran, no run folder was made
    assert r.stdout == ""
    assert [ln for ln in r.stderr.splitlines() if ln not in lines and not ln.startswith("make: ***")] == []
    after = set((ROOT / "build/run/channel").glob("*")) if (ROOT / "build/run/channel").is_dir() else set()
    assert after == before


def args(**change):
    a = dict(corner="tt", vdd="1.8", temp="27", iin="50n", mode="auto", netlist="signoff")
    a.update(change)
    return Namespace(**a)


def test_inputs_in_range_no_warning():
    v, warn = channel.inputs(args())
    assert v == {"vdd": 1.8, "temp": 27.0, "iin": pytest.approx(50e-9)} and warn == []


@pytest.mark.parametrize("change, says", [
    ({"vdd": "1.6"}, "VDD=1.6 V is outside the specified supply range"),
    ({"vdd": "1.99"}, "VDD=1.99 V is outside the specified supply range"),
    ({"temp": "85"}, "TEMP=85 C is outside the specified temperature range"),
    ({"temp": "-1"}, "TEMP=-1 C is outside"),
    ({"iin": "0"}, "IIN=0: dark"),
    ({"iin": "1.9n"}, "IIN=1.9n is outside the current range of MODE=auto, 2 nA to 2000 nA"),
    ({"iin": "2.01u"}, "IIN=2.01u is outside the current range of MODE=auto"),
    ({"iin": "201n", "mode": "low"}, "IIN=201n is outside the current range of MODE=low, 2 nA to 200 nA"),
    ({"iin": "19n", "mode": "high"}, "IIN=19n is outside the current range of MODE=high, 20 nA to 2000 nA"),
])
def test_inputs_out_of_range_warned(change, says):
    _, warn = channel.inputs(args(**change))
    assert len(warn) == 1 and says in warn[0]


@pytest.mark.parametrize("iin, mode", [("2n", "auto"), ("2u", "auto"), ("2e-9", "low"),
                                       ("2.0E-07", "low"), ("20n", "high"), ("2u", "high")])
def test_range_ends_no_warning(iin, mode):
    assert channel.inputs(args(iin=iin, mode=mode))[1] == []


def test_every_refusal_on_one_line():
    with pytest.raises(channel.Refused) as e:
        channel.inputs(args(corner="xx", iin="-5n", vdd="5"))
    text = str(e.value)
    assert "\n" not in text and "CORNER=xx" in text and "IIN=-5n" in text and "VDD=5" in text


def test_run_folder_per_input():
    folders = {channel.folder(args(**c), channel.inputs(args(**c))[0])
               for c in ({}, {"iin": "0"}, {"iin": "200n"}, {"vdd": "1.62"}, {"temp": "70"},
                         {"corner": "ss"}, {"netlist": "schematic"}, {"mode": "high"})}
    assert len(folders) == 8


def test_figures_valid_code():
    text = ("code = 6.580000000e+02\nmeas\novf = 0\nrange = 0\nvalid_at_us = 100.825\n"
            "i_analog_ua = 1.76682\n")
    assert channel.figures(text) == {"code": 658, "ovf": 0, "range": 0, "valid_at_us": 100.825,
                                     "i_analog_ua": 1.76682}


def test_figures_overflow():
    text = "code = 32767\novf = 1\nrange = 1\novf_at_us = 1639.08\ni_analog_ua = 1.11\n"
    assert channel.figures(text) == {"code": 32767, "ovf": 1, "range": 1, "ovf_at_us": 1639.08,
                                     "i_analog_ua": 1.11}


@pytest.mark.parametrize("text, says", [
    ("ovf = 0\nrange = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "no value for code"),
    ("code = 658\novf = 0\nrange = 0\ni_analog_ua = 1\n", "no value for valid_at_us"),
    ("code = 32767\novf = 1\nrange = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "no value for ovf_at_us"),
    ("code = 658.4\novf = 0\nrange = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "not a whole number"),
    ("code = 658\novf = 0.5\nrange = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "not a whole number"),
    ("code = 658\novf = 0\nrange = 0.5\nvalid_at_us = 1\ni_analog_ua = 1\n", "not a whole number"),
    ("code = 658\novf = 0\nrange = 2\nvalid_at_us = 1\ni_analog_ua = 1\n", "not a code of the controller"),
    ("code = 658\novf = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "no value for range"),
    ("code = 658\nrange = 0\nvalid_at_us = 1\novf = 0\ni_analog_ua = \n", "no value for i_analog_ua"),
    ("code = 658\ncode = 659\novf = 0\nrange = 0\nvalid_at_us = 1\ni_analog_ua = 1\n", "printed twice"),
    ("run_channel: no valid code and no overflow by the stop time\n", "no valid code"),
])
def test_figures_missing_or_garbled_fail(text, says):
    with pytest.raises(channel.Failed, match=says):
        channel.figures(text)
