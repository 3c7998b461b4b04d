#!/usr/bin/env python3
"""Loop gain, phase margin and gain margin of feedback loops by Middlebrook's double injection.

Usage: python3 benches/loopgain.py LOOP [LOOP ...] (signoff's post script of the stability and
vi_conv_blk benches). Each loop is broken by a 0 V source between its driver side D and its load
side L, and the deck runs two AC analyses over one frequency list, in either order:
  voltage run: the break source carries 1 V AC (D = L + 1); the deck writes
               `wrdata loop_LOOP_v.txt v(D) v(L)`
  current run: 1 A AC into node D, the break source at 0 V AC; the deck writes
               `wrdata loop_LOOP_i.txt i(BREAK)`, the current through the source from D to L.
Files are read from $SIGNOFF_DIR (or the folder given by --dir). With the injected 1 A split into
ix towards the load and 1 - ix into the driver:
  Tv = -v(D) / v(L),  Ti = (1 - ix) / ix,  T = (Tv Ti - 1) / (Tv + Ti + 2),
exact whatever the impedances on either side (R. D. Middlebrook, "Measurement of loop gain in
feedback systems", Int. J. Electronics, 1975). T is positive at low frequency for negative feedback.
Prints for each loop: ugf_hz_LOOP (the first frequency where |T| falls through 1), pm_deg_LOOP
(180 deg plus T's phase, unwrapped from the lowest frequency, the smallest over every frequency
where |T| crosses 1), gain_margin_db_LOOP (-20 log |T| where the phase reaches -180 deg, the
smallest over such crossings; when the phase does not reach -180 deg in the sweep, the margin at
the top frequency, a lower bound, said so in a note); then pm_deg and gain_margin_db, the smallest
over the loops given.
Fails with an error and prints no figure when a file is missing, garbled or on other frequencies,
when T at the lowest frequency is not a negative-feedback gain above 1 (phase within
-170..+10 deg), or when |T| never falls below 1 in the sweep.
"""
import os
import sys

import numpy as np

from wavefile import fail, load

START_PHASE = (-170.0, 10.0)        # deg: T's phase at the lowest frequency of a negative-feedback loop


def read_vectors(path, count):
    """Complex vectors from an AC wrdata file (f, re, im for each vector); returns f and the vectors."""
    data = load(path, count, ac=True)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def loop_gain(vd, vl, ix):
    """Middlebrook's T from the voltage run's v(D), v(L) and the current run's ix (1 A injected into D)."""
    tv = -vd / vl
    ti = (1.0 - ix) / ix
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossings(x, y, level):
    """Where y crosses level: a list of (k, fraction of the way from x[k] to x[k + 1]), linear in x."""
    out = []
    for k in range(len(y) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0.0 or a * b < 0.0:
            out.append((k, a / (a - b) if a != b else 0.0))
    return out


def at(x, k, frac):
    return x[k] + frac * (x[k + 1] - x[k])


def margins(name, f, t):
    """(ugf_hz, pm_deg, gain_margin_db, note) of loop gain t over frequencies f."""
    mag = 20.0 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if not START_PHASE[0] <= phase[0] <= START_PHASE[1] or mag[0] <= 0.0:
        fail(f"loop {name}: at {f[0]:.4g} Hz the loop gain is {mag[0]:.2f} dB at {phase[0]:.1f} deg, not a "
             f"negative-feedback gain above 1 (phase {START_PHASE[0]:g}..{START_PHASE[1]:g} deg): "
             "a sign or a side of the break is wrong, or the loop is open")
    logf = np.log10(f)
    unity = crossings(logf, mag, 0.0)
    if not unity:
        fail(f"loop {name}: |T| does not fall below 1 up to {f[-1]:.4g} Hz (no crossover in the sweep)")
    ugf = 10 ** at(logf, *unity[0])
    pm = min(180.0 + at(phase, k, c) for k, c in unity)
    turns = [(k, c) for level in np.arange(-180.0, phase.min() - 1.0, -360.0)
             for k, c in crossings(logf, phase, level)]
    if turns:
        gm = min(-at(mag, k, c) for k, c in turns)
        note = None
    else:
        gm = -mag[-1]
        note = (f"note: loop {name}: the phase does not reach -180 deg up to {f[-1]:.4g} Hz; "
                f"gain_margin_db_{name} is the margin at that frequency, a lower bound")
    return ugf, pm, gm, note


def main(argv):
    args = list(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if "--dir" in args:
        i = args.index("--dir")
        if i + 1 >= len(args):
            fail("--dir needs a folder")
        folder = args[i + 1]
        del args[i:i + 2]
    if not args:
        fail("name at least one loop (its files are loop_LOOP_v.txt and loop_LOOP_i.txt)")
    if folder is None:
        fail("give --dir FOLDER or set SIGNOFF_DIR")
    results = []
    for name in args:
        fv, (vd, vl) = read_vectors(os.path.join(folder, f"loop_{name}_v.txt"), 2)
        fi, (ix,) = read_vectors(os.path.join(folder, f"loop_{name}_i.txt"), 1)
        if fv.shape != fi.shape or np.any(np.abs(fv / fi - 1.0) > 1e-9):
            fail(f"loop {name}: the voltage and current runs were not made at the same frequencies")
        if np.any(vl == 0) or np.any(ix == 0):
            fail(f"loop {name}: the load-side voltage or the break current is zero (is the break source in the loop?)")
        results.append((name, *margins(name, fv, loop_gain(vd, vl, ix))))
    for name, ugf, pm, gm, note in results:
        if note:
            print(note)
        print(f"ugf_hz_{name} = {ugf:.6g}")
        print(f"pm_deg_{name} = {pm:.4f}")
        print(f"gain_margin_db_{name} = {gm:.4f}")
    print(f"pm_deg = {min(r[2] for r in results):.4f}")
    print(f"gain_margin_db = {min(r[3] for r in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
