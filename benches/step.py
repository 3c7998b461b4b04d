#!/usr/bin/env python3
"""Settling of blom-ladder's 127 -> 128 step and the VSWH droop, from the step bench.

Reads $SIGNOFF_DIR/step_wave.txt (or the file given): columns t, Vp - Vn, t, VSWH.
The code inputs switch at T_EDGE. Final value of Vp - Vn: the mean over the last
FINAL_WINDOW of the run; the level of VSWH: its mean over PRE_WINDOW before the edge.
  settle_ns       T_EDGE until Vp - Vn stays within BAND of its final value
  vswh_droop_mv   the largest dip of VSWH below its level, after the edge
  vswh_recover_ns T_EDGE until VSWH stays within VSWH_BAND of its level
Exits with an error when the waveform does not reach the end of the run, or when
Vp - Vn or VSWH still moves by more than STILL in the final window (no final value).
"""
import os
import sys
import numpy as np

T_EDGE = 20e-9          # the bench's input edge
T_END = 620e-9          # the bench's transient length
FINAL_WINDOW = 100e-9
PRE_WINDOW = (5e-9, 19e-9)
BAND = 2e-3             # 0.5 LSB of Vp - Vn
VSWH_BAND = 1e-3
STILL = 0.5e-3          # largest movement accepted in the final window


def stays_within(t, v, ref, band):
    """Time from T_EDGE after which |v - ref| <= band for good (linear interpolation)."""
    out = np.abs(v - ref) > band
    after = t >= T_EDGE
    idx = np.nonzero(out & after)[0]
    if len(idx) == 0:
        return 0.0
    k = idx[-1]
    if k + 1 >= len(t):
        return None
    # crossing between sample k (outside) and k+1 (inside)
    d0 = abs(v[k] - ref) - band
    d1 = abs(v[k + 1] - ref) - band
    frac = d0 / (d0 - d1) if d0 != d1 else 0.0
    return t[k] + frac * (t[k + 1] - t[k]) - T_EDGE


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "step_wave.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4 or data[-1, 0] < T_END * 0.999:
        sys.exit(f"error: {path} does not reach the end of the run ({T_END:.3g} s)")
    t, vd, vsw = data[:, 0], data[:, 1], data[:, 3]
    fin = t >= t[-1] - FINAL_WINDOW
    pre = (t >= PRE_WINDOW[0]) & (t <= PRE_WINDOW[1])
    if np.ptp(vd[fin]) > STILL or np.ptp(vsw[fin]) > STILL:
        sys.exit("error: Vp - Vn or VSWH still moves in the last 100 ns "
                 f"({np.ptp(vd[fin]) * 1e3:.3f} mV, {np.ptp(vsw[fin]) * 1e3:.3f} mV): no final value")
    vd_final = np.mean(vd[fin])
    vd_before = np.mean(vd[pre])
    vsw0 = np.mean(vsw[pre])
    settle = stays_within(t, vd, vd_final, BAND)
    recover = stays_within(t, vsw, vsw0, VSWH_BAND)
    if settle is None or recover is None:
        sys.exit("error: no settling instant inside the run")
    after = t >= T_EDGE
    droop = vsw0 - np.min(vsw[after])
    print(f"vd_code127_mv = {vd_before * 1e3:.4f}")
    print(f"vd_code128_mv = {vd_final * 1e3:.4f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"vswh_v = {vsw0:.5f}")
    print(f"vswh_droop_mv = {droop * 1e3:.3f}")
    print(f"vswh_recover_ns = {recover * 1e9:.2f}")


if __name__ == "__main__":
    main()
