"""GUSMIR measurement code: numbers, ngspice tables and waveforms, crossings, worst value."""
import re

import numpy as np

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Lines of an ngspice log that void a run.
LOG_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|"
                        r"simulation\(s\) aborted|Transient op|singular matrix", re.M | re.I)


def parse_number(text):
    """A number as SPICE writes it: 2n, 1.5e-9, 200N, 3meg. Anything else raises ValueError."""
    m = _NUMBER.match(str(text).strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    suffix = m.group(2).lower() if m.group(2) else None
    return float(m.group(1)) * _SCALE[suffix]


def check_log(text, name="run"):
    """Raises RuntimeError when an ngspice log holds an error line."""
    m = LOG_ERRORS.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.start())]
        raise RuntimeError(f"{name}: error in the log: {line.strip()}")


def read_rows(text, tag):
    """Rows of 'TAG key = value key = value ...' lines, as a list of dicts of floats.

    A line that starts with TAG and does not parse raises ValueError; no such line raises too.
    """
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        body = words[1:]
        if len(body) == 0 or len(body) % 3 or any(body[k] != "=" for k in range(1, len(body), 3)):
            raise ValueError(f"garbled line {n}: {line.strip()}")
        try:
            rows.append({body[k]: parse_number(body[k + 2]) for k in range(0, len(body), 3)})
        except ValueError as e:
            raise ValueError(f"garbled line {n}: {line.strip()} ({e})") from None
    if not rows:
        raise ValueError(f"no '{tag}' line")
    return rows


def read_wrdata(path):
    """An ngspice wrdata file (wr_vecnames, wr_singlescale) as a dict of numpy columns."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data lines")
    names = lines[0].split()
    data = []
    for n, line in enumerate(lines[1:], 2):
        cols = line.split()
        try:
            if len(cols) != len(names):
                raise ValueError
            data.append([float(c) for c in cols])
        except ValueError:
            raise ValueError(f"{path}: garbled line {n}: {line.strip()[:60]}") from None
    arr = np.array(data)
    return {name: arr[:, k] for k, name in enumerate(names)}


def crossing(t, y, level, edge="rise", after=None, n=1):
    """Time of the n-th crossing of level by y(t) on a rising or falling edge, after time 'after'.

    Linear interpolation between samples. A rising edge goes from below level to at or above it;
    a falling edge the reverse. No such crossing raises ValueError.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("crossing needs two equal 1-D arrays of two or more samples")
    a, b = y[:-1], y[1:]
    hit = (a < level) & (b >= level) if edge == "rise" else (a > level) & (b <= level)
    idx = np.nonzero(hit)[0]
    times = t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])
    if after is not None:
        times = times[times > after]
    if len(times) < n:
        raise ValueError(f"no {edge} crossing {n} of {level:g}" + (f" after {after:g}" if after is not None else ""))
    return float(times[n - 1])


def value_at(t, y, when):
    """y at time 'when', linearly interpolated; outside the waveform raises ValueError."""
    t = np.asarray(t, float)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:g} outside the waveform ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(when, t, y))


def worst(values):
    """The value of largest magnitude (its sign kept) and its index; the first of a tie."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("worst needs finite values")
    k = int(np.argmax(np.abs(v)))
    return float(v[k]), k
