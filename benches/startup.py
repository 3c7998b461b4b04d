#!/usr/bin/env python3
"""Settling of the bias chain after the AVDD ramp (benches/startup.sp).

Reads $SIGNOFF_DIR/startup_wave.txt (time and the three bias currents), takes each
current's final value as its mean over FINAL_FROM..FINAL_TO, and prints for each the time
after which it stays within BAND of that value, and settle_us, the largest of the three.
"""
import os
import sys
import numpy as np

FINAL_FROM, FINAL_TO = 45e-6, 50e-6
BAND = 0.01
NAMES = ("iref", "ibias", "ith")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "startup_wave.txt")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] < 6 or d[-1, 0] < FINAL_TO * 0.999:
        sys.exit(f"error: {path} does not hold the three currents to {FINAL_TO:g} s")
    t = d[:, 0]
    worst = 0.0
    for k, name in enumerate(NAMES):
        i = np.abs(d[:, 2 * k + 1])
        fin = np.mean(i[(t >= FINAL_FROM) & (t <= FINAL_TO)])
        if not fin > 0:
            sys.exit(f"error: {name} has no final current")
        out = np.nonzero(np.abs(i / fin - 1.0) > BAND)[0]
        ts = 0.0 if len(out) == 0 else t[min(out[-1] + 1, len(t) - 1)]
        print(f"{name}_final_ua = {fin * 1e6:.4f}")
        print(f"{name}_settle_us = {ts * 1e6:.3f}")
        worst = max(worst, ts)
    print(f"settle_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
