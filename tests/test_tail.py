# =============================================================================
# test_tail.py         tail, undershoot and leakage figures on known pulses
# =============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import leakage_post  # noqa: E402
import measure  # noqa: E402
import tail_post  # noqa: E402
from measure import MeasureError  # noqa: E402

START = 0.2e-6
BASE = 1.0
TAU = 20e-9


def shaper(moment, height, plateaus=()):
    """CR-RC pulse of the given height after START, plus flat steps (level, from, to) with 10 ns edges."""
    level = BASE
    if moment > START:
        delay = (moment - START) / TAU
        level += height * delay * math.exp(1 - delay)
    for size, begin, end in plateaus:
        rise = min(1.0, max(0.0, (moment - begin) / 10e-9))
        fall = min(1.0, max(0.0, (moment - end) / 10e-9))
        level += size * (rise - fall)
    return level


def samples(stop, step=1e-9):
    return [index * step for index in range(int(round(stop / step)) + 1)]


class Files:

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def write_run(self, name, charge, height, plateaus=(), stop=None):
        stop = stop if stop is not None else START + 12e-6
        lines = ["time v(xpix.sh)"]
        lines += ["{:.9e} {:.9f}".format(moment, shaper(moment, height, plateaus)) for moment in samples(stop)]
        (self.folder / (name + ".dat")).write_text("\n".join(lines) + "\n")
        (self.folder / (name + "_photon.txt")).write_text("{} {}\n".format(START, charge))


class Tail(unittest.TestCase):

    def test_plateau_known_answer(self):
        time = samples(START + 12e-6)
        values = [shaper(moment, 0.2, [(-0.002, 2e-6, 4e-6)]) for moment in time]
        residual, dip, height = measure.tail(time, values, START, 300e-9, 10e-6)
        self.assertAlmostEqual(height, 0.2, delta=1e-4)
        self.assertAlmostEqual(residual, -0.01, delta=1e-5)
        self.assertAlmostEqual(dip, 0.01, delta=1e-5)

    def test_overshoot_has_no_dip(self):
        time = samples(START + 12e-6)
        values = [shaper(moment, 0.2, [(0.001, 2e-6, 4e-6)]) for moment in time]
        residual, dip, _ = measure.tail(time, values, START, 300e-9, 10e-6)
        self.assertAlmostEqual(residual, 0.005, delta=1e-5)
        self.assertEqual(dip, 0.0)

    def test_larger_deviation_wins_in_either_order(self):
        time = samples(START + 12e-6)
        first = [shaper(moment, 0.2, [(0.001, 1e-6, 2e-6), (-0.003, 5e-6, 6e-6)]) for moment in time]
        second = [shaper(moment, 0.2, [(-0.003, 1e-6, 2e-6), (0.001, 5e-6, 6e-6)]) for moment in time]
        for values in (first, second):
            residual, dip, _ = measure.tail(time, values, START, 300e-9, 10e-6)
            self.assertAlmostEqual(residual, -0.015, delta=1e-5)
            self.assertAlmostEqual(dip, 0.015, delta=1e-5)

    def test_deeper_dip_wins_in_either_order(self):
        time = samples(START + 12e-6)
        first = [shaper(moment, 0.2, [(-0.001, 1e-6, 2e-6), (-0.004, 5e-6, 6e-6)]) for moment in time]
        second = [shaper(moment, 0.2, [(-0.004, 1e-6, 2e-6), (-0.001, 5e-6, 6e-6)]) for moment in time]
        for values in (first, second):
            _, dip, _ = measure.tail(time, values, START, 300e-9, 10e-6)
            self.assertAlmostEqual(dip, 0.02, delta=1e-5)

    def test_tail_before_the_delay_is_not_a_residual(self):
        time = samples(START + 12e-6)
        values = [shaper(moment, 0.2, [(-0.01, START + 60e-9, START + 200e-9)]) for moment in time]
        residual, dip, _ = measure.tail(time, values, START, 300e-9, 10e-6)
        self.assertLess(abs(residual), 1e-4)
        self.assertGreater(dip, 0.04)

    def test_short_run_fails(self):
        time = samples(START + 5e-6)
        values = [shaper(moment, 0.2) for moment in time]
        with self.assertRaises(MeasureError):
            measure.tail(time, values, START, 300e-9, 10e-6)

    def test_no_pulse_fails(self):
        time = samples(START + 12e-6)
        values = [BASE - 1e-3 * (moment > START) for moment in time]
        with self.assertRaises(MeasureError):
            measure.tail(time, values, START, 300e-9, 10e-6)


class TailFigures(Files, unittest.TestCase):

    def test_figures_in_electrons(self):
        # 2210 e- give 66.3 mV, so 30 uV/e-; a 2.4 mV dip is 80 e-
        self.write_run("reference", 2210, 0.0663)
        self.write_run("tail", 8000, 0.24, [(-0.0024, 2e-6, 4e-6)])
        result = tail_post.figures(self.folder)
        self.assertAlmostEqual(result["gain_uv_e"], 30.0, delta=0.01)
        self.assertAlmostEqual(result["peak_8000_mv"], 240.0, delta=0.1)
        self.assertAlmostEqual(result["residual_pct"], -1.0, delta=0.001)
        self.assertAlmostEqual(result["undershoot_e"], 80.0, delta=0.1)

    def test_double_gain_halves_the_electrons(self):
        self.write_run("reference", 2210, 0.1326)
        self.write_run("tail", 8000, 0.24, [(-0.0024, 2e-6, 4e-6)])
        self.assertAlmostEqual(tail_post.figures(self.folder)["undershoot_e"], 40.0, delta=0.1)

    def test_missing_reference(self):
        self.write_run("tail", 8000, 0.24)
        with self.assertRaises(MeasureError):
            tail_post.figures(self.folder)

    def test_wrong_charge(self):
        self.write_run("reference", 2210, 0.0663)
        self.write_run("tail", 2210, 0.24)
        with self.assertRaises(MeasureError):
            tail_post.figures(self.folder)

    def test_garbled_waveform(self):
        self.write_run("reference", 2210, 0.0663)
        self.write_run("tail", 8000, 0.24)
        path = self.folder / "tail.dat"
        lines = path.read_text().splitlines()
        lines[500] = "2.99e-07 nan"
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(MeasureError):
            tail_post.figures(self.folder)

    def test_window_under_ten_microseconds(self):
        self.write_run("reference", 2210, 0.0663)
        self.write_run("tail", 8000, 0.24, stop=START + 4e-6)
        with self.assertRaises(MeasureError):
            tail_post.figures(self.folder)


class LeakageFigures(Files, unittest.TestCase):

    def write_level(self, label, reference, dip):
        self.write_run("reference_" + label, 2210, reference, stop=START + 1e-6)
        self.write_run("tail_" + label, 8000, 0.24, [(dip, 1e-6, 2e-6)], stop=START + 4e-6)

    def write_range(self, text):
        (self.folder / "range.txt").write_text(text)

    def test_shifts_against_one_nanoampere(self):
        self.write_range("0\n")
        self.write_level("1na", 0.0663, -0.0012)
        self.write_level("0na", 0.0663 * 1.02, -0.0024)
        self.write_level("5na", 0.0663 * 0.99, 0.0012)
        result = leakage_post.figures(self.folder)
        self.assertAlmostEqual(result["gain_shift_0na_pct"], 2.0, delta=0.001)
        self.assertAlmostEqual(result["gain_shift_5na_pct"], -1.0, delta=0.001)
        self.assertAlmostEqual(result["residual_1na_pct"], -0.5, delta=0.001)
        self.assertAlmostEqual(result["residual_0na_pct"], -1.0, delta=0.001)
        self.assertAlmostEqual(result["residual_5na_pct"], 0.5, delta=0.001)

    def test_missing_level(self):
        self.write_range("0\n")
        self.write_level("1na", 0.0663, -0.0012)
        self.write_level("0na", 0.0663, -0.0012)
        with self.assertRaises(MeasureError):
            leakage_post.figures(self.folder)

    def test_high_range_adds_fifty_nanoamperes(self):
        self.write_range("1\n")
        for label in ("1na", "0na", "5na"):
            self.write_level(label, 0.0663, -0.0012)
        self.write_level("50na", 0.0663 * 0.97, 0.0036)
        result = leakage_post.figures(self.folder)
        self.assertAlmostEqual(result["gain_shift_50na_pct"], -3.0, delta=0.001)
        self.assertAlmostEqual(result["residual_50na_pct"], 1.5, delta=0.001)
        self.assertNotIn("gain_shift_50na_pct", self.low_range_figures())

    def low_range_figures(self):
        self.write_range("0\n")
        return leakage_post.figures(self.folder)

    def test_high_range_without_fifty_nanoamperes(self):
        self.write_range("1\n")
        for label in ("1na", "0na", "5na"):
            self.write_level(label, 0.0663, -0.0012)
        with self.assertRaises(MeasureError):
            leakage_post.figures(self.folder)

    def test_missing_or_garbled_range(self):
        for label in ("1na", "0na", "5na"):
            self.write_level(label, 0.0663, -0.0012)
        with self.assertRaises(MeasureError):
            leakage_post.figures(self.folder)
        for text in ("", "2\n", "one\n", "0 1\n"):
            self.write_range(text)
            with self.assertRaises(MeasureError):
                leakage_post.figures(self.folder)


if __name__ == "__main__":
    unittest.main()
