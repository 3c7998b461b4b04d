"""Tests of benches/loopgain.py: loop gain, phase and gain margin by Middlebrook's double injection.

Synthetic AC files as ngspice's wrdata writes complex vectors (f, re, im for each vector), made
from a loop whose break has a Thevenin driver on one side (open-loop output -A(s) v(L) behind
impedance ZD) and a load impedance ZL on the other. Then, exactly:
  voltage run (1 V in the break, D = L + 1):  v(L) = -1 / (A + 1 + ZD/ZL), v(D) = v(L) + 1
  current run (1 A into D):                   v(L) = 1 / (1/ZL + (A + 1)/ZD), ix = v(L) / ZL
and the loop gain is T = A ZL / (ZL + ZD). The last test runs ngspice on
tests/cases/loopgain_three_pole.sp, a loop of ideal controlled sources broken at two places.
"""
import os
import shutil
import subprocess
import sys
import unittest

import numpy as np

from support import ROOT, case, run_script, scratch
from waves import assert_fails

SCRIPT = "benches/loopgain.py"
F = np.logspace(3, 9, 301)
S = 2j * np.pi * F
WN = 2 * np.pi * 60e6            # a resonance at 60 MHz

sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopgain  # noqa: E402  (benches/loopgain.py, for its formula alone)


def poles(a0, *fp):
    """a0 over (1 + jf/fp) for each pole frequency fp."""
    a = a0 * np.ones_like(S)
    for p in fp:
        a = a / (1 + S / (2 * np.pi * p))
    return a


def runs(a, zd, zl):
    """v(D), v(L) of the voltage run and ix of the current run for open-loop gain a."""
    vl = -1.0 / (a + 1.0 + zd / zl)
    il = 1.0 / (1.0 / zl + (a + 1.0) / zd)
    return vl + 1.0, vl, il / zl


def write_ac(path, *vectors, f=F):
    with open(path, "w") as handle:
        for k in range(len(f)):
            handle.write("".join(f"{f[k]: .8e} {v[k].real: .8e} {v[k].imag: .8e} " for v in vectors) + "\n")
    return path


def write_loop(folder, name, a, zd=1e3, zl=1e3):
    """Both runs' files of loop NAME for open-loop gain a and side impedances zd, zl (numbers or arrays)."""
    vd, vl, ix = runs(a * np.ones_like(S), zd * np.ones_like(S), zl * np.ones_like(S))
    write_ac(os.path.join(folder, f"loop_{name}_v.txt"), vd, vl)
    write_ac(os.path.join(folder, f"loop_{name}_i.txt"), ix)


def three_pole_answer():
    fine = np.logspace(3, 9, 600001)
    t = 4000 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / 10e6) * (1 + 1j * fine / 30e6))
    k = np.argmin(np.abs(np.abs(t) - 1))
    ph = np.degrees(np.unwrap(np.angle(t)))
    j = np.argmin(np.abs(ph + 180))
    return fine[k], 180 + ph[k], -20 * np.log10(np.abs(t[j]))


class FormulaTest(unittest.TestCase):
    def test_two_port_known_gain(self):
        # a gain of -10 behind 1 kOhm into 1 kOhm: T = 5 (the deck's former sign, -(1 - ix)/ix,
        # gave -61); behind 1 kOhm into 3 kOhm: T = 7.5, where Tv and Ti differ
        for zl, answer in ((1e3, 5.0), (3e3, 7.5)):
            with self.subTest(zl=zl):
                vd, vl, ix = runs(np.array([10.0]), np.array([1e3]), np.array([zl]))
                self.assertAlmostEqual(loopgain.loop_gain(vd, vl, ix)[0].real, answer, places=9)
                self.assertAlmostEqual(loopgain.loop_gain(vd, vl, ix)[0].imag, 0.0, places=9)

    def test_known_margins(self):
        # T = 4000 / ((1 + jf/1k)(1 + jf/10M)(1 + jf/30M)) split over unequal sides (1 kOhm
        # driver, 4 kOhm || 6.6 pF load): ugf 3.7205 MHz, phase margin 62.538 deg, gain margin
        # 20.001 dB at 17.32 MHz
        ugf, pm, gm = three_pole_answer()
        zl = 4e3 / (1 + S * 4e3 * 6.63e-12)
        a = poles(4000, 1e3, 10e6, 30e6) * (zl + 1e3) / zl
        with scratch() as folder:
            write_loop(folder, "x", a, zl=zl)
            run = run_script(SCRIPT, ["x", "--dir", folder])
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(run.value("ugf_hz_x") / ugf, 1.0, delta=0.002)
        self.assertAlmostEqual(run.value("pm_deg_x"), pm, delta=0.1)
        self.assertAlmostEqual(run.value("gain_margin_db_x"), gm, delta=0.05)
        self.assertEqual(run.value("pm_deg"), run.value("pm_deg_x"))

    def test_worst_loop_in_both_orders(self):
        # loop p: 47.4 deg and 20.8 dB; loop q: 90.1 deg and 14.9 dB (a resonance at 60 MHz):
        # each minimum comes from its own loop
        with scratch() as folder:
            write_loop(folder, "p", poles(4e4, 1e2, 2e6, 20e6))
            write_loop(folder, "q", poles(1e3, 1e3) * WN ** 2 / (S ** 2 + 0.04 * WN * S + WN ** 2))
            single = {n: run_script(SCRIPT, [n, "--dir", folder]) for n in "pq"}
            both = [run_script(SCRIPT, list(order) + ["--dir", folder]) for order in ("pq", "qp")]
        pm = {n: r.value(f"pm_deg_{n}") for n, r in single.items()}
        gm = {n: r.value(f"gain_margin_db_{n}") for n, r in single.items()}
        self.assertLess(pm["p"], pm["q"] - 10)
        self.assertLess(gm["q"], gm["p"] - 3)
        for run in both:
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertEqual(run.value("pm_deg"), pm["p"])
            self.assertEqual(run.value("gain_margin_db"), gm["q"])

    def test_second_crossover_counts(self):
        # T = 5e6 Hz / jf up to a 60 MHz resonance (Q 25), which lifts |T| above 1 again after
        # a 90 deg crossover at 5.0 MHz: the margin is the worst crossing's, -49 deg
        a = poles(1e4, 1e3) * WN ** 2 / (S ** 2 + 0.04 * WN * S + WN ** 2)
        with scratch() as folder:
            write_loop(folder, "r", a)
            run = run_script(SCRIPT, ["r", "--dir", folder])
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(run.value("ugf_hz_r") / 5.035e6, 1.0, delta=0.01)
        self.assertAlmostEqual(run.value("pm_deg_r"), -49.2, delta=1.0)

    def test_phase_short_of_180_gives_a_noted_lower_bound(self):
        # two poles: the phase never reaches -180 deg; the margin at 1 GHz is given and said so
        with scratch() as folder:
            write_loop(folder, "t", poles(1e4, 1e2, 5e6))
            run = run_script(SCRIPT, ["t", "--dir", folder])
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("lower bound", run.stdout)
        top = poles(1e4, 1e2, 5e6)[-1] / 2         # T = A / 2 with equal sides
        self.assertAlmostEqual(run.value("gain_margin_db_t"), -20 * np.log10(abs(top)), delta=1e-3)


class BadInputTest(unittest.TestCase):
    def run_loop(self, a, edit=None, names=("x",)):
        with scratch() as folder:
            write_loop(folder, "x", a)
            if edit:
                edit(folder)
            return run_script(SCRIPT, list(names) + ["--dir", folder])

    def test_positive_feedback_fails(self):
        assert_fails(self, self.run_loop(-poles(1e4, 1e2, 2e6, 20e6)), "negative-feedback")

    def test_reversed_break_current_fails(self):
        # the current read the other way through the break source (the injection into L)
        def flip(folder):
            path = os.path.join(folder, "loop_x_i.txt")
            data = np.loadtxt(path)
            data[:, 1:] *= -1
            np.savetxt(path, data)
        assert_fails(self, self.run_loop(poles(1e4, 1e2, 2e6, 20e6), flip), "sign")

    def test_no_crossover_fails(self):
        assert_fails(self, self.run_loop(10.0 * np.ones_like(S)), "crossover")

    def test_missing_file_fails(self):
        for gone in ("loop_x_v.txt", "loop_x_i.txt"):
            with self.subTest(gone=gone):
                run = self.run_loop(poles(1e4, 1e2, 2e6), lambda d: os.remove(os.path.join(d, gone)))
                assert_fails(self, run, "no such file")
        assert_fails(self, self.run_loop(poles(1e4, 1e2, 2e6), names=("x", "y")), "loop_y_v.txt")

    def test_garbled_file_fails(self):
        def garble(folder):
            path = os.path.join(folder, "loop_x_v.txt")
            with open(path) as handle:
                lines = handle.readlines()
            lines[40] = " 1.2e+04 0.5x3 1.0\n"
            with open(path, "w") as handle:
                handle.writelines(lines)
        assert_fails(self, self.run_loop(poles(1e4, 1e2, 2e6), garble), "loop_x_v.txt")

    def test_runs_on_other_frequencies_fail(self):
        def shift(folder):
            vd, vl, ix = runs(poles(1e4, 1e2, 2e6), 1e3 * np.ones_like(S), 1e3 * np.ones_like(S))
            write_ac(os.path.join(folder, "loop_x_i.txt"), ix, f=F * 1.01)
        assert_fails(self, self.run_loop(poles(1e4, 1e2, 2e6), shift), "same frequencies")

    def test_no_loop_or_folder_fails(self):
        assert_fails(self, run_script(SCRIPT, ["--dir", "/nonexistent"]), "loop")
        assert_fails(self, run_script(SCRIPT, ["x"]), "SIGNOFF_DIR")


class NgspiceTest(unittest.TestCase):
    def test_three_pole_loop_at_two_breaks(self):
        # both breaks of the same loop, one measured voltage run first and the other current run
        # first, give the analytic margins
        ugf, pm, gm = three_pole_answer()
        with scratch() as folder:
            shutil.copy(case("loopgain_three_pole.sp"), folder)
            sim = subprocess.run(["ngspice", "-b", "loopgain_three_pole.sp"], cwd=folder,
                                 capture_output=True, text=True, timeout=120)
            self.assertEqual(sim.returncode, 0, sim.stdout + sim.stderr)
            run = run_script(SCRIPT, ["a", "b", "--dir", folder])
        self.assertEqual(run.returncode, 0, run.stderr)
        for name in "ab":
            self.assertAlmostEqual(run.value(f"ugf_hz_{name}") / ugf, 1.0, delta=0.002)
            self.assertAlmostEqual(run.value(f"pm_deg_{name}"), pm, delta=0.1)
            self.assertAlmostEqual(run.value(f"gain_margin_db_{name}"), gm, delta=0.05)


if __name__ == "__main__":
    unittest.main()
