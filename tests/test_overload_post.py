# =============================================================================
# test_overload_post.py  recovery, rebound and crossings on known tails
# =============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import overload_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PHOTON = 2e-6
BASE = 1.0
REFERENCE = 0.2             # 8000 e- peak, so the 1% band is 2 mV


def waveform(tail, stop=100e-6, step=10e-9):
    """Baseline, a 100 ns pulse of 0.5 V at the photon, then tail(t) after 300 ns."""
    time, values = [], []
    for index in range(int(stop / step) + 1):
        moment = index * step
        since = moment - PHOTON
        if since < 0:
            level = BASE
        elif since < 100e-9:
            level = BASE + 0.5
        elif since < 300e-9:
            level = BASE - 0.02
        else:
            level = BASE + tail(since)
        time.append(moment)
        values.append(level)
    return time, values


def slow(amplitude, tau):
    return lambda since: amplitude * math.exp(-(since - 300e-9) / tau)


def ringing(amplitude, tau, period):
    return lambda since: amplitude * math.exp(-(since - 300e-9) / tau) * math.cos(2 * math.pi * (since - 300e-9) / period)


class Recovery(unittest.TestCase):

    def recovery(self, tail):
        time, values = waveform(tail)
        return overload_post.recovery(time, values, BASE, 0.01 * REFERENCE, PHOTON)

    def test_slow_tail_from_below(self):
        # -4% decaying with 10 us crosses -1% at 300 ns + 10 us ln 4
        self.assertAlmostEqual(self.recovery(slow(-0.008, 10e-6)) * 1e6, 0.3 + 10 * math.log(4), delta=0.02)

    def test_slow_tail_from_above(self):
        self.assertAlmostEqual(self.recovery(slow(0.008, 5e-6)) * 1e6, 0.3 + 5 * math.log(4), delta=0.02)

    def test_larger_tail_takes_longer(self):
        self.assertGreater(self.recovery(slow(-0.016, 10e-6)), self.recovery(slow(-0.008, 10e-6)) + 6e-6)

    def test_no_tail_ends_with_the_pulse(self):
        self.assertAlmostEqual(self.recovery(lambda since: 0.0) * 1e6, 0.3, delta=0.02)

    def test_tail_that_never_settles_fails(self):
        with self.assertRaises(MeasureError):
            self.recovery(slow(-0.008, 200e-6))

    def test_waveform_inside_the_band_fails(self):
        time = [index * 1e-8 for index in range(10001)]
        with self.assertRaises(MeasureError):
            overload_post.recovery(time, [BASE] * len(time), BASE, 0.002, PHOTON)

    def test_run_shorter_than_the_photon_fails(self):
        time, values = waveform(lambda since: 0.0, stop=4e-6)
        with self.assertRaises(MeasureError):
            overload_post.recovery(time, values, BASE, 0.002, PHOTON)


class Ringing(unittest.TestCase):

    def test_damped_return_has_one_crossing_and_no_rebound(self):
        time, values = waveform(slow(-0.008, 10e-6))
        self.assertEqual(overload_post.crossings(time, values, BASE, 0.0005, PHOTON), 1)
        settled = overload_post.recovery(time, values, BASE, 0.002, PHOTON)
        self.assertEqual(overload_post.rebound(time, values, BASE, PHOTON + settled), 0.0)

    def test_ringing_tail_counts_its_swings(self):
        time, values = waveform(ringing(-0.008, 15e-6, 10e-6))
        self.assertGreaterEqual(overload_post.crossings(time, values, BASE, 0.0005, PHOTON), 5)
        settled = overload_post.recovery(time, values, BASE, 0.002, PHOTON)
        past = overload_post.rebound(time, values, BASE, PHOTON + settled)
        self.assertGreater(past, 0.0005)
        self.assertLess(past, 0.002)

    def test_rebound_either_side(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(overload_post.rebound(time, [0.99, 1.003, 0.998, 1.0], BASE, 0.0), 0.003)
        self.assertAlmostEqual(overload_post.rebound(time, [1.01, 0.997, 1.002, 1.0], BASE, 0.0), 0.003)


class Figures(unittest.TestCase):

    def write(self, folder, tail=slow(-0.008, 10e-6), reference="200", photon=str(PHOTON)):
        time, values = waveform(tail)
        lines = ["time v(xpix.sh)"] + ["{:.9e} {:.9e}".format(moment, value) for moment, value in zip(time, values)]
        (folder / "overload.dat").write_text("\n".join(lines) + "\n")
        if reference is not None:
            (folder / "reference.txt").write_text(reference + "\n")
        (folder / "photon.txt").write_text(photon + "\n")

    def test_figures(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder)
            result = overload_post.figures(folder)
        self.assertAlmostEqual(result["overload_recovery_us"], 0.3 + 10 * math.log(4), delta=0.02)
        self.assertEqual(result["overload_rebound_pct"], 0.0)
        self.assertEqual(result["overload_crossings"], 1)

    def test_reference_in_millivolts(self):
        # a reference read as volts would make the band 1000 times wider
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, reference="400")
            self.assertAlmostEqual(overload_post.figures(folder)["overload_recovery_us"], 0.3 + 10 * math.log(2),
                                   delta=0.02)

    def test_missing_reference_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, reference=None)
            with self.assertRaises(MeasureError):
                overload_post.figures(folder)

    def test_garbled_photon_time_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, photon="two microseconds")
            with self.assertRaises(MeasureError):
                overload_post.figures(folder)

    def test_negative_reference_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, reference="-200")
            with self.assertRaises(MeasureError):
                overload_post.figures(folder)


if __name__ == "__main__":
    unittest.main()
