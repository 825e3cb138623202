#!/usr/bin/env python3
# Noise budget tests

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_budget as nb  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "noise_tables.txt")
F0 = 1e9
LOW, HIGH = nb.BAND


def case_text():
    with open(CASE) as f:
        return f.read()


def replace_line(text, record, new):
    lines = text.split("\n")
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [record]]
    if not hits:
        raise AssertionError(f"the case has no record {record}")
    lines[hits[0]] = new
    return "\n".join(lines)


class Jitter(unittest.TestCase):
    def test_flat(self):
        # L = -100 dBc/Hz everywhere: sigma_phi^2 = 2 * 1e-10 * (25 MHz - 10 kHz)
        want = math.sqrt(2e-10 * (HIGH - LOW)) / (2 * math.pi * F0) * 1e12
        got = nb.jitter_ps([1e3, 1e8], [-100, -100], F0)
        self.assertAlmostEqual(got / want, 1.0, places=6)
        self.assertAlmostEqual(want, 11.25, places=2)

    def test_inverse_square(self):
        # L = -80 dBc/Hz at 10 kHz falling 20 dB a decade: int L df = 1e-8 * 1e8 * (1/10k - 1/25M)
        freqs = np.geomspace(1e3, 1e8, 6)
        levels = -80 - 20 * np.log10(freqs / 1e4)
        want = math.sqrt(2e-8 * 1e8 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0) * 1e12
        got = nb.jitter_ps(freqs, levels, F0)
        self.assertAlmostEqual(got / want, 1.0, places=4)

    def test_carrier_scales(self):
        # half the carrier, twice the jitter in seconds
        one = nb.jitter_ps([1e3, 1e8], [-110, -110], F0)
        self.assertAlmostEqual(nb.jitter_ps([1e3, 1e8], [-110, -110], F0 / 2) / one, 2.0, places=9)

    def test_outside_profile(self):
        with self.assertRaises(nb.BudgetError):
            nb.jitter_ps([1e5, 1e8], [-100, -100], F0)

    def test_garbled_profile(self):
        for freqs, levels in (([1e3, 1e3], [-100, -100]), ([1e8, 1e3], [-100, -100]),
                              ([1e3, 1e8], [-100, float("nan")]), ([1e3, 1e8], [-100])):
            with self.assertRaises(nb.BudgetError):
                nb.jitter_ps(freqs, levels, F0)


class Ring(unittest.TestCase):
    """The case's ISF is 2e12 + 4e12 sin(2 pi x) rad/C and every bias point carries 1e-22 A^2/Hz, white."""

    def setUp(self):
        self.model = nb.parse(case_text(), "case")

    def test_free_running(self):
        # S_phi = 3 (h_dc^2 + h_amplitude^2 / 2) S / (2 pi f)^2
        offsets = np.array([1e4, 1e6, 1e7])
        want = 3 * (2e12 ** 2 + 4e12 ** 2 / 2) * 1e-22 / (2 * math.pi * offsets) ** 2
        got = nb.ring_phase_noise(self.model, offsets)
        np.testing.assert_allclose(got, want, rtol=1e-9)

    def test_flicker_through_dc(self):
        # Noise that rises as 1/f below 1 MHz reaches the phase through h's mean alone
        model = dict(self.model)
        f = model["frequency"]
        model["ring"] = model["ring"] * (1 + 1e6 / f)
        got = nb.ring_phase_noise(model, np.array([1e5]))
        fold = 4e12 ** 2 / 2 * 1e-22
        want = 3 * (2e12 ** 2 * 1e-22 * (1 + 1e6 / 1e5) + fold) / (2 * math.pi * 1e5) ** 2

        # The white level is read at 10 GHz, where this flicker still adds 1e-4
        self.assertAlmostEqual(got[0] / want, 1.0, places=4)

    def test_gamma(self):
        figures = nb.report(self.model)
        # qmax 1e-13 C: Gamma_dc = 0.2, Gamma_rms = sqrt(0.2^2 + 0.4^2 / 2)
        self.assertAlmostEqual(figures["gamma_dc"], 0.2, places=3)
        self.assertAlmostEqual(figures["gamma_rms"], math.sqrt(0.04 + 0.08), places=2)
        want = 10 * math.log10(3 * (2e12 ** 2 + 8e24) * 1e-22 / (2 * math.pi * 1e6) ** 2 / 2)
        self.assertAlmostEqual(figures["ring_free_1mhz_dbc"], want, places=2)


class Loop(unittest.TestCase):
    def setUp(self):
        self.model = nb.parse(case_text(), "case")

    def test_pump_in_band(self):
        # Far inside the loop S_phi = (2 pi N / Icp)^2 (d S_on + (1 - d) S_off)
        phase, free, closed = nb.budget(self.model, np.array([1e4]))
        m = self.model
        current = m["share"] * m["pump_on_quiet"][0] + (1 - m["share"]) * m["pump_off_quiet"][0]
        want = (2 * math.pi * m["ndiv"] / m["icp"]) ** 2 * current
        self.assertAlmostEqual(phase["pump"][0] / want, 1.0, places=2)

    def test_pump_flicker_gated(self):
        # Slow noise of sources that run all the time reaches VCTRL as d^2, the white part as d
        model = dict(self.model)
        model["pump_on_quiet"] = model["pump_on_quiet"] * (1 + 1e6 / model["frequency"])
        model["pump_on"] = model["pump_on_quiet"]
        phase, free, closed = nb.budget(model, np.array([1e5]))
        d = model["share"]
        current = d * d * 1e-23 * 10 + d * 1e-23 * (1 + 1e-4) + (1 - d) * 1e-27
        want = (2 * math.pi * model["ndiv"] / model["icp"]) ** 2 * current * np.abs(closed[0]) ** 2
        self.assertAlmostEqual(phase["pump"][0] / want, 1.0, places=4)
        self.assertEqual(phase["bias"][0], 0.0)

    def test_bias_share(self):
        # The case's pump on the bias cell is twice as noisy as its quiet copy when on, equal when off
        phase, free, closed = nb.budget(self.model, np.array([1e4]))
        m = self.model
        want = (2 * math.pi * m["ndiv"] / m["icp"]) ** 2 * m["share"] * m["pump_on_quiet"][0]
        self.assertAlmostEqual(phase["bias"][0] / want, 1.0, places=2)

    def test_ring_high_passed(self):
        phase, free, closed = nb.budget(self.model, np.array([1e4, 20e6]))
        self.assertLess(phase["ring"][0], 1e-3 * free[0])
        self.assertGreater(phase["ring"][1] / free[1], 0.7)
        self.assertLess(phase["ring"][1] / free[1], 1.3)

    def test_bandwidth(self):
        # R 20 kOhm, C1 50 pF, C2 1.6 pF, 27.5 uA, 400 MHz/V, N 20: about 2 MHz (bench loop: 1.7 to 2.7 at tt)
        figures = nb.report(self.model)
        self.assertGreater(figures["loop_bw_mhz"], 1.5)
        self.assertLess(figures["loop_bw_mhz"], 3.0)

    def test_total_is_sum(self):
        figures = nb.report(self.model)
        parts = [figures[f"jitter_{s}_ps"] for s in nb.SOURCES]
        self.assertAlmostEqual(figures["jitter_ps"], math.sqrt(sum(x * x for x in parts)), places=9)

    def test_quiet_copy_noisier(self):
        text = replace_line(case_text(), "pump_on", "pump_on " + " ".join(["1e-26"] * 6))
        with self.assertRaises(nb.BudgetError):
            nb.budget(nb.parse(text, "case"), np.array([1e4]))


class Inputs(unittest.TestCase):
    def refused(self, text, words):
        with self.assertRaises(nb.BudgetError) as caught:
            nb.parse(text, "case")
        self.assertIn(words, str(caught.exception))

    def test_whole_case_reads(self):
        model = nb.parse(case_text(), "case")
        self.assertEqual(len(model["isf"]), 20)
        self.assertEqual(model["ring"].shape, (4, 6))

    def test_missing_file(self):
        self.assertEqual(nb.main([os.path.join(ROOT, "tests", "cases", "no_such_tables.txt")]), 1)

    def test_missing_record(self):
        for record in ("icp", "filter", "frequency", "lpf_quiet", "qmax"):
            text = "\n".join(line for line in case_text().split("\n") if line.split()[:1] != [record])
            self.refused(text, f"missing record {record}")

    def test_repeated_record(self):
        self.refused(case_text() + "icp 2e-5\n", "appears twice")

    def test_unknown_record(self):
        self.refused(case_text() + "icq 2e-5\n", "unknown record")

    def test_truncated(self):
        text = case_text()
        self.refused(text[:-1], "was cut")
        lines = text.split("\n")
        last = next(i for i, line in enumerate(lines) if line.startswith("pump_off_quiet"))
        cut = "\n".join(lines[:last] + [" ".join(lines[last].split()[:4])]) + "\n"
        self.refused(cut, "missing record lpf")

    def test_garbled_values(self):
        for value in ("nan", "inf", "0x1p3", "1.2.3", "2e-5x", "1e999"):
            self.refused(replace_line(case_text(), "icp", f"icp {value}"), "not a finite number")

    def test_wrong_counts(self):
        self.refused(replace_line(case_text(), "filter", "filter 2e4 5e-11"), "takes 3 values")
        self.refused(replace_line(case_text(), "isf", "isf 0.0"), "isf takes")

    def test_too_few_phases(self):
        lines = case_text().split("\n")
        isf = [i for i, line in enumerate(lines) if line.startswith("isf ")]
        text = "\n".join(line for i, line in enumerate(lines) if i not in isf[:2])
        self.refused(text, "fewer than the 20 phases")

    def test_bad_densities(self):
        self.refused(replace_line(case_text(), "lpf", "lpf 1e-24 1e-24 -1e-24 1e-24 1e-24 1e-24"), "not positive")
        self.refused(replace_line(case_text(), "frequency", "frequency 1e5 1e6 1e7 1e8 1e9 1e10"), "must reach")

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            plot = os.path.join(folder, "pn.dat")
            self.assertEqual(nb.main([CASE, "--plot", plot]), 0)
            with open(plot) as f:
                rows = [line.split() for line in f if not line.startswith("#")]
            self.assertEqual(len(rows[0]), 7)
            self.assertAlmostEqual(float(rows[0][0]), LOW, delta=1.0)


if __name__ == "__main__":
    print("noise budget tests: jitter integral, ring ISF and device noise, loop, inputs")
    result = unittest.main(argv=[sys.argv[0], "-v"], exit=False).result
    failed = len(result.failures) + len(result.errors)
    if failed or not result.testsRun:
        print(f"noise budget tests: {failed} of {result.testsRun} failed")
        sys.exit(1)
    print(f"noise budget tests: all {result.testsRun} passed")
