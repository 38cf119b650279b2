"""The datasheet's calibration example: one-point and two-point gain calibration on the model's codes."""
import argparse

import numpy as np

from gusmir import model


def reading(k, latency, code):
    """The host's reading, I = K / (code - latency)."""
    return k / (code - latency)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    a = ap.parse_args()
    p = model.load(a.corner)
    # one-point currents (the named one first), the two-point pair, the currents read back
    cases = {"low": ([50e-9, 200e-9], [20e-9, 150e-9], [2e-9, 10e-9, 50e-9, 200e-9]),
             "high": ([500e-9, 2e-6], [200e-9, 1.5e-6], [20e-9, 100e-9, 500e-9, 2e-6])}
    for rng, (one, two, probe) in cases.items():
        ks = [i * int(model.code(p, i, rng)) for i in one]
        ca, cb = (int(model.code(p, i, rng)) for i in two)
        # code = K / I + latency at both known currents
        k2 = (ca - cb) / (1 / two[0] - 1 / two[1])
        lat = ca - k2 / two[0]
        for i, k in zip(one, ks):
            print(f"{rng} range, {a.corner}: one-point at {i*1e9:g} nA: code {int(model.code(p, i, rng))}, K = {k:.4e} A")
        print(f"{rng} range, {a.corner}: two-point at {two[0]*1e9:g} and {two[1]*1e9:g} nA: codes {ca}, {cb}, "
              f"K = {k2:.4e} A, latency = {lat:.2f} counts")
        for i in probe:
            c = int(model.code(p, i, rng))
            e1 = ", ".join(f"{100 * (reading(k, 0, c) - i) / i:+.2f}%" for k in ks)
            e2 = 100 * (reading(k2, lat, c) - i) / i
            print(f"  {i*1e9:g} nA: code {c}, one-point reading error {e1} (at {', '.join(f'{x*1e9:g}' for x in one)} nA), two-point {e2:+.2f}%")


if __name__ == "__main__":
    main()
