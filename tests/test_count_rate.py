# =============================================================================
# test_count_rate.py   first dead time and the model's hit count
# =============================================================================

import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count_rate  # noqa: E402
from model import rate, runner  # noqa: E402


class FirstDeadTime(unittest.TestCase):

    def test_known_loss(self):
        # 2 Mcps over 1 ms with exp(-0.1) of the photons counted: 50 ns
        tau = count_rate.first_dead_time(2000, 2000 * np.exp(-0.1), 1e-3)
        self.assertAlmostEqual(tau * 1e9, 50.0, places=6)

    def test_more_loss_is_a_longer_dead_time(self):
        short = count_rate.first_dead_time(2000, 1900, 1e-3)
        long = count_rate.first_dead_time(2000, 1000, 1e-3)
        self.assertGreater(long, 5 * short)

    def test_no_loss_or_no_hits_fails(self):
        for hits in (2000, 0, 2100):
            with self.assertRaises(runner.ModelError):
                count_rate.first_dead_time(2000, hits, 1e-3)


def synthetic(dead_time, counted=None):
    """A train function of a counter of known dead time, in place of the model."""
    def train(rate_hz, duration, seed, name):
        times = rate.poisson_train(rate_hz, duration, seed)
        return times.size, counted(times) if counted else 1 + int(np.sum(np.diff(times) > dead_time))
    return train


class FittedDeadTime(unittest.TestCase):

    def test_paralyzable_counter_is_recovered(self):
        for dead_time in (50e-9, 400e-9):
            with contextlib.redirect_stdout(io.StringIO()):
                tau, residual, nin, nout = count_rate.fitted_dead_time(synthetic(dead_time))
            # The bench's seeds and about 3000 photons a train give 0.93 and
            # 0.94 of the true dead time, which is their statistical error.
            self.assertAlmostEqual(tau / dead_time, 1, delta=0.1)
            self.assertLess(residual, rate.RESIDUAL_BOUND)
            # the fitted trains straddle the 10% loss point
            self.assertLess(min(1 - nout / nin), 0.1)
            self.assertGreater(max(1 - nout / nin), 0.1)

    def test_counter_that_never_loses_fails(self):
        with contextlib.redirect_stdout(io.StringIO()):
            with self.assertRaises(runner.ModelError):
                count_rate.fitted_dead_time(synthetic(0, counted=lambda times: times.size))


class ModelHits(unittest.TestCase):
    """The model's train run on a short known train."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.osdi = runner.compile_model(self.folder)
        known = dict(cf=29.5e-15, rf=4.7e6, gm=740e-6, cload=237e-15, gleak=0.35e-6, cd=440e-15, krep=8.5,
                     rfs=0.553e6, gservo=0.223e-6, gma=65e-6, goa=6.6e-6, ro=115e3)
        point = dict(op_in=0.65, op_aout=0.970, op_vref=0.974, op_sum=0.963, op_sha=0.985, op_sh=0.985)
        self.card = runner.model_card(known, point)
        base, peak = runner.model_peak(self.folder, self.card, self.osdi)
        self.vth = base + peak / 2

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_separate_and_piled_up_photons(self):
        # three photons 1 us apart count three times; two 10 ns apart count once
        times = np.array([1e-6, 2e-6, 3e-6, 4e-6, 4.01e-6])
        hits = count_rate.model_hits(self.folder, self.card, self.osdi, self.vth, 1.8, times, 5e-6, "known")
        self.assertEqual(hits, 4)

    def test_threshold_above_the_pulse_counts_nothing(self):
        times = np.array([1e-6, 2e-6])
        hits = count_rate.model_hits(self.folder, self.card, self.osdi, self.vth + 0.1, 1.8, times, 3e-6, "high")
        self.assertEqual(hits, 0)

    def test_broken_model_card_fails(self):
        card = self.card.replace("caepix (", "caepix (nosuch=1 ")
        with self.assertRaises(runner.ModelError):
            count_rate.model_hits(self.folder, card, self.osdi, self.vth, 1.8, np.array([1e-6]), 2e-6, "broken")


if __name__ == "__main__":
    unittest.main()
