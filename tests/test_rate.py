# =============================================================================
# test_rate.py         Poisson trains, photon source, hit count and fit
# =============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rate_train  # noqa: E402
from model import rate  # noqa: E402
from model.rate import FitError  # noqa: E402
from rate_train import RateError  # noqa: E402
from tests.test_photons import read_back  # noqa: E402

DEAD_TIME = 110e-9
RATES = (1e6, 2e6, 4e6, 8e6)
PHOTONS_PER_RATE = 20000


def paralyzable_count(times, dead_time):
    """Hits of a counter that every photon, counted or not, keeps dead for dead_time."""
    return 1 + int(np.sum(np.diff(times) > dead_time))


def parse_pwl(text):
    """Time and current pairs of a source written by pwl_source."""
    body = " ".join(line.lstrip("+") for line in text.splitlines())
    inside = body[body.index("pwl(") + 4:body.rindex(")")]
    values = [float(word) for word in inside.split()]
    if len(values) % 2:
        raise ValueError("odd number of PWL values")
    return np.array(values[0::2]), np.array(values[1::2])


def charge_between(time, current, start, end):
    picked = (time >= start) & (time <= end)
    return np.trapezoid(current[picked], time[picked]) / rate.ELECTRON


# -----------------------------------------------------------------------------
# Poisson train
# -----------------------------------------------------------------------------

class Train(unittest.TestCase):

    def test_fixed_seed_repeats(self):
        first = rate.poisson_train(3e6, 20e-6, seed=7)
        np.testing.assert_array_equal(first, rate.poisson_train(3e6, 20e-6, seed=7))
        self.assertFalse(np.array_equal(first, rate.poisson_train(3e6, 20e-6, seed=8)))

    def test_window_and_mean_rate(self):
        times = rate.poisson_train(2e6, 10e-3, seed=1, start_s=5e-6)
        self.assertGreater(times[0], 5e-6)
        self.assertLess(times[-1], 5e-6 + 10e-3)
        self.assertTrue(np.all(np.diff(times) > 0))
        # 20 000 photons expected, 141 rms
        self.assertLess(abs(times.size - 20000), 600)
        self.assertAlmostEqual(np.mean(np.diff(times)) * 2e6, 1.0, delta=0.03)

    def test_first_photon_leaves_time_zero(self):
        self.assertGreater(rate.poisson_train(1e9, 1e-6, seed=1)[0], rate.START * 0.999)

    def test_garbled_arguments(self):
        for arguments in ((-1e6, 1e-6, 1), (0, 1e-6, 1), (float("nan"), 1e-6, 1), (1e6, -1e-6, 1),
                          (1e6, 1e-6, 1.5), (1e6, 1e-6, None)):
            with self.assertRaises(ValueError, msg=str(arguments)):
                rate.poisson_train(*arguments)
        with self.assertRaises(ValueError):
            rate.poisson_train(1e6, 1e-6, 1, start_s=0)


# -----------------------------------------------------------------------------
# Photon source
# -----------------------------------------------------------------------------

class Source(unittest.TestCase):

    height = 2210 * rate.ELECTRON / (rate.WIDTH + rate.EDGE)

    def test_every_photon_carries_its_charge(self):
        starts = [1e-6, 1.5e-6, 2.25e-6]
        time, current = parse_pwl(rate.pwl_source(starts, 2210))
        self.assertTrue(np.all(np.diff(time) > 0))
        for start in starts:
            self.assertAlmostEqual(charge_between(time, current, start - 1e-9, start + 50e-9), 2210, delta=1e-6)

    def test_trapezoid_shape(self):
        time, current = parse_pwl(rate.pwl_source([1e-6], 2210))
        at = [1e-6, 1e-6 + rate.EDGE / 2, 1e-6 + rate.EDGE, 1e-6 + rate.EDGE + rate.WIDTH,
              1e-6 + 2 * rate.EDGE + rate.WIDTH, 2e-6]
        expected = [0, 0.5, 1, 1, 0, 0]
        np.testing.assert_allclose(np.interp(at, time, current) / self.height, expected, atol=1e-9)
        self.assertEqual((time[0], current[0]), (0.0, 0.0))

    def test_overlapping_photons_add(self):
        # the second flat top begins 2 ns after the first, and a third photon rises on the second one's edge
        time, current = parse_pwl(rate.pwl_source([1e-6, 1.002e-6, 1.0025e-6], 2210))
        self.assertTrue(np.all(np.diff(time) > 0))
        self.assertAlmostEqual(charge_between(time, current, 0.9e-6, 1.1e-6), 3 * 2210, delta=1e-6)
        self.assertAlmostEqual(np.interp(1.0035e-6, time, current) / self.height, 3.0, places=9)
        self.assertAlmostEqual(np.interp(1.003e-6, time, current) / self.height, 2.5, places=9)

    def test_photons_within_a_tick_merge(self):
        time, current = parse_pwl(rate.pwl_source([1e-6, 1e-6 + 1e-13], 2210))
        self.assertTrue(np.all(np.diff(time) > 0))
        self.assertEqual(time.size, 5)
        self.assertAlmostEqual(current.max() / self.height, 2.0, places=9)

    def test_long_train_uses_continuation_lines(self):
        times = rate.poisson_train(3e6, 20e-6, seed=1)
        text = rate.pwl_source(times, 2210)
        lines = text.splitlines()
        self.assertGreater(len(lines), 10)
        self.assertTrue(all(line.startswith("+ ") for line in lines[1:]))
        self.assertLess(max(len(line) for line in lines), 200)
        time, current = parse_pwl(text)
        self.assertTrue(np.all(np.diff(time) > 0))
        self.assertAlmostEqual(charge_between(time, current, 0, time[-1]) / 2210, times.size, places=6)

    def test_read_back_in_ngspice(self):
        text = rate.pwl_source([0.2e-6, 0.4e-6, 0.403e-6], 2210, name="Itest")
        measured = read_back(text.splitlines(), [(0.19e-6, 0.3e-6), (0.39e-6, 0.5e-6)], 0.6e-6)
        self.assertAlmostEqual(measured[0] / 2210, 1.0, delta=0.002)
        self.assertAlmostEqual(measured[1] / 4420, 1.0, delta=0.002)

    def test_garbled_photons(self):
        for times in ([], [float("nan")], [-1e-9], [[1e-6, 2e-6]]):
            with self.assertRaises(ValueError, msg=str(times)):
                rate.pwl_source(times, 2210)
        for charge in (0, -2210, float("nan")):
            with self.assertRaises(ValueError):
                rate.pwl_source([1e-6], charge)
        with self.assertRaises(ValueError):
            rate.photon_current([1e-6], 2210, edge=1.5e-13)


# -----------------------------------------------------------------------------
# Hit count
# -----------------------------------------------------------------------------

class Count(unittest.TestCase):

    def test_known_waveform(self):
        # starts high, falls, then: a clean pulse, a pulse with a wiggle
        # through the level, a bump inside the band, a clean pulse, and ends low
        hit = [1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0,
               1.8, 0.92, 0.88, 0.95, 1.8, 0.0,
               0.0, 0.95, 0.0,
               1.8, 1.8, 0.0, 0.0]
        time = np.arange(len(hit)) * 1e-9
        self.assertEqual(rate.count_hits(time, hit, 0.9, 0.1), 3)
        # the same waveform upside down has one falling edge more
        self.assertEqual(rate.count_hits(time, 1.8 - np.array(hit), 0.9, 0.1), 4)
        # with no hysteresis worth the name the wiggle counts twice
        self.assertEqual(rate.count_hits(time, hit, 0.9, 0.01), 5)

    def test_slow_edges_count_once(self):
        time = np.linspace(0, 1e-6, 2001)
        hit = 0.9 + 0.9 * np.sin(2 * math.pi * 5e6 * time - math.pi / 2)
        self.assertEqual(rate.count_hits(time, hit, 0.9, 0.09), 5)

    def test_garbled_waveform(self):
        good = np.arange(4) * 1e-9
        for time, hit in (([], []), (good, [0, 1, 0]), (good, [0, float("nan"), 1, 0]),
                          ([0, 2e-9, 1e-9, 3e-9], [0, 1, 0, 1]), ([0.0], [0.0])):
            with self.assertRaises(ValueError):
                rate.count_hits(time, hit, 0.9, 0.1)
        with self.assertRaises(ValueError):
            rate.count_hits(good, [0, 1, 0, 1], 0.9, 0)
        with self.assertRaises(ValueError):
            rate.count_hits(good, [0, 1, 0, 1], float("nan"), 0.1)


# -----------------------------------------------------------------------------
# Transistor train
# -----------------------------------------------------------------------------

def write_wave(folder, time, hit):
    path = Path(folder) / "train.dat"
    lines = [" time v(hit)"] + [" {:.10e} {:.10e}".format(moment, value) for moment, value in zip(time, hit)]
    path.write_text("\n".join(lines) + "\n")
    return path


class TransistorTrain(unittest.TestCase):

    time = np.arange(0, 2001) * 1e-9
    hit = np.where((time % 200e-9 > 100e-9) & (time % 200e-9 < 150e-9), 1.8, 0.0)

    def test_hits_of_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, self.time, self.hit)
            self.assertEqual(rate_train.train_hits(path, 2e-6, 1.8), 10)

    def test_missing_short_or_silent_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RateError):
                rate_train.train_hits(Path(folder) / "train.dat", 2e-6, 1.8)
            path = write_wave(folder, self.time, self.hit)
            with self.assertRaises(RateError):
                rate_train.train_hits(path, 3e-6, 1.8)
            path = write_wave(folder, self.time, np.zeros(self.time.size))
            with self.assertRaises(RateError):
                rate_train.train_hits(path, 2e-6, 1.8)
            path = write_wave(folder, self.time, 1.8 - self.hit)
            with self.assertRaises(RateError):
                rate_train.train_hits(path, 2e-6, 1.8)
            path.write_text(" time v(hit)\n 0 0\n 1e-9 nan\n 2e-9 0\n")
            with self.assertRaises(RateError):
                rate_train.train_hits(path, 2e-9, 1.8)

    def test_failed_ngspice_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = Path(folder) / "missing.spice"
            with self.assertRaises(RateError):
                rate_train.run_train(folder, missing, missing, folder, 1.8, duration_s=1e-6)


# -----------------------------------------------------------------------------
# Dead-time fit
# -----------------------------------------------------------------------------

class Fit(unittest.TestCase):

    @staticmethod
    def counted(counter):
        nin, nout = [], []
        for seed, rate_hz in enumerate(RATES, start=1):
            duration = PHOTONS_PER_RATE / rate_hz
            times = rate.poisson_train(rate_hz, duration, seed)
            nin.append(times.size / duration)
            nout.append(counter(times) / duration)
        return np.array(nin), np.array(nout)

    def test_paralyzable_counter(self):
        nin, nout = self.counted(lambda times: paralyzable_count(times, DEAD_TIME))
        tau, residual = rate.fit_paralyzable(nin, nout)
        self.assertAlmostEqual(tau / DEAD_TIME, 1.0, delta=0.03)
        self.assertLess(residual, rate.RESIDUAL_BOUND)
        self.assertAlmostEqual(rate.paralyzable_tau(nin, nout)[0], tau)
        # 0.958 Mcps for 110 ns
        self.assertAlmostEqual(rate.rate_at_loss(tau) / 0.9578e6, 1.0, delta=0.03)

    def test_rates_in_any_order(self):
        nin, nout = self.counted(lambda times: paralyzable_count(times, DEAD_TIME))
        forward = rate.fit_paralyzable(nin, nout)
        backward = rate.fit_paralyzable(nin[::-1], nout[::-1])
        self.assertAlmostEqual(forward[0], backward[0], delta=1e-6 * forward[0])
        self.assertAlmostEqual(forward[1], backward[1], places=9)

    def test_exact_paralyzable_curve(self):
        nin = np.array(RATES)
        tau, residual = rate.fit_paralyzable(nin, nin * np.exp(-nin * 50e-9))
        self.assertAlmostEqual(tau, 50e-9, delta=1e-15)
        self.assertLess(residual, 1e-9)

    def test_non_paralyzable_counter_is_refused(self):
        nin = np.array([0.25, 0.5, 1, 2, 3]) / DEAD_TIME
        nout = nin / (1 + nin * DEAD_TIME)
        _, residual = rate.fit_paralyzable(nin, nout)
        self.assertGreater(residual, 3 * rate.RESIDUAL_BOUND)
        with self.assertRaises(FitError):
            rate.paralyzable_tau(nin, nout)

    def test_no_loss_is_refused(self):
        nin = np.array(RATES)
        with self.assertRaises(FitError):
            rate.fit_paralyzable(nin, nin * 1.01)

    def test_garbled_rates(self):
        good = np.array(RATES)
        for nin, nout in (([], []), (good, good[:3]), (good[:2], good[:2]), ([1e6, float("nan"), 4e6], [1e6, 2e6, 3e6]),
                          ([-1e6, 2e6, 4e6], [0.9e6, 1.8e6, 3e6]), ([1e6, 2e6, 4e6], [0.9e6, 0, 3e6])):
            with self.assertRaises(ValueError):
                rate.fit_paralyzable(nin, nout)

    def test_rate_at_loss(self):
        self.assertAlmostEqual(rate.rate_at_loss(100e-9), math.log(1 / 0.9) / 100e-9)
        self.assertAlmostEqual(rate.rate_at_loss(100e-9, loss=0.5), math.log(2) / 100e-9)
        for tau, loss in ((0, 0.1), (-1e-7, 0.1), (1e-7, 0), (1e-7, 1), (float("nan"), 0.1)):
            with self.assertRaises(ValueError):
                rate.rate_at_loss(tau, loss)


if __name__ == "__main__":
    unittest.main()
