"""Reading the waveform files that the benches' decks write with ngspice's `wrdata`, for the
post scripts (each imports it from benches/).

`wrdata FILE a b` writes one line a time point: t, a, t, b (each vector beside its own time
column); after an AC run, f, re(a), im(a), f, re(b), im(b). load() returns those rows checked:
the file is there, every line is 2 (AC: 3) x vectors numbers, every number finite, the time (or
frequency) columns equal and increasing; anything else ends the script through fail(), with a
message and exit status 1, before any figure is printed.
"""
import os
import sys

import numpy as np


def fail(message):
    sys.exit(f"error: {message}")


def load(path, vectors, ac=False):
    """The wrdata file's rows as an array (t, v1, t, v2, ...), checked; fails with a message.
    With ac, an AC run's file of complex vectors: f, re, im for each vector (f positive)."""
    per, scale, what = (3, "frequency", "f, re and im") if ac else (2, "time", "t and a value")
    if not os.path.isfile(path):
        fail(f"{path}: no such file (the bench wrote no {'AC data' if ac else 'waveform'})")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path}: a line is not {per * vectors} numbers ({error})")
    if data.shape[0] < 2 or data.shape[1] != per * vectors:
        fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
             f"expected {what} for each of {vectors} vectors")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: holds a value that is not a finite number")
    t = data[:, 0]
    if np.any(data[:, per::per] != t[:, None]) or np.any(np.diff(t) <= 0) or (ac and t[0] <= 0):
        fail(f"{path}: the {scale} columns differ or do not increase" + (" from above 0" if ac else ""))
    return data


def stays_within(t, v, ref, band, t_from):
    """Time from t_from after which |v - ref| <= band for good (linear interpolation between
    the last sample outside and the next); 0 if never outside after t_from, None if the last
    sample is still outside."""
    out = np.abs(v - ref) > band
    idx = np.nonzero(out & (t >= t_from))[0]
    if len(idx) == 0:
        return 0.0
    k = idx[-1]
    if k + 1 >= len(t):
        return None
    d0 = abs(v[k] - ref) - band
    d1 = abs(v[k + 1] - ref) - band
    frac = d0 / (d0 - d1) if d0 != d1 else 0.0
    return t[k] + frac * (t[k + 1] - t[k]) - t_from


def input_path(default_name):
    """The waveform file: the first argument, else default_name in $SIGNOFF_DIR (signoff's run
    folder); fails with a message when neither is given."""
    if len(sys.argv) > 1:
        return sys.argv[1]
    if "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], default_name)
    fail("give the waveform file or set SIGNOFF_DIR")
