# =============================================================================
# test_range_change.py baseline and gain figures after a RANGE change
# =============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import range_change_post  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVEL = 1.0
HEIGHT = 0.0663             # 2210 e- at 30 uV/e-
VOLT_PER_E = HEIGHT / 2210
TAU = 20e-9
SETTLED_AT = 5e-6
CHANGE = 5e-6
OFFSETS = (20e-6, 50e-6, 100e-6, 200e-6, 350e-6, 500e-6)


def pulse(moment, start, height):
    """CR-RC pulse of the given height after start."""
    if moment <= start:
        return 0.0
    delay = (moment - start) / TAU
    return height * delay * math.exp(1 - delay)


def grid(stop, photons, step=20e-9):
    """Even steps, with 0.5 ns steps for 500 ns after each photon."""
    picoseconds = set(range(0, int(round(stop * 1e12)) + 1, int(round(step * 1e12))))
    for photon in photons:
        first = int(round(photon * 1e12))
        picoseconds.update(range(first, first + 500001, 500))
    return [moment * 1e-12 for moment in sorted(picoseconds) if moment * 1e-12 <= stop]


class Run:
    """Files of one direction: settled run, change run, photons and RANGE edge."""

    def __init__(self, folder, name, before=None, after=None):
        self.folder = folder
        self.name = name
        self.before = before if before is not None else (0 if name == "up" else 1)
        self.after = after if after is not None else 1 - self.before
        self.settled_height = HEIGHT
        self.step_e = 0.0               # baseline step at the change, in settled electrons
        self.decay = 40e-6
        self.offset_e = 0.0             # baseline offset left after the decay
        self.plateaus = []              # (electrons, from, to) after the change
        self.gains = [1.0] * len(OFFSETS)
        self.offsets = OFFSETS
        self.stop = None
        self.step = 20e-9

    def baseline(self, moment):
        volt_per_e = self.settled_height / 2210
        level = LEVEL
        if moment >= CHANGE:
            level += volt_per_e * (self.offset_e + self.step_e * math.exp(-(moment - CHANGE) / self.decay))
        for electrons, begin, end in self.plateaus:
            if begin <= moment < end:
                level += volt_per_e * electrons
        return level

    def write(self):
        lines = ["time v(xpix.sh)"]
        for moment in grid(SETTLED_AT + 1.5e-6, [SETTLED_AT]):
            lines.append("{:.12e} {:.9f}".format(moment, LEVEL + pulse(moment, SETTLED_AT, self.settled_height)))
        (self.folder / "settled_{}.dat".format(self.name)).write_text("\n".join(lines) + "\n")
        (self.folder / "settled_{}_photon.txt".format(self.name)).write_text("{} 2210\n".format(SETTLED_AT))

        photons = [CHANGE + offset for offset in self.offsets]
        stop = self.stop if self.stop is not None else photons[-1] + 1.5e-6
        lines = ["time v(xpix.sh)"]
        for moment in grid(stop, photons, self.step):
            value = self.baseline(moment)
            value += sum(pulse(moment, photon, self.settled_height * gain) for photon, gain in zip(photons, self.gains))
            lines.append("{:.12e} {:.9f}".format(moment, value))
        (self.folder / "change_{}.dat".format(self.name)).write_text("\n".join(lines) + "\n")
        (self.folder / "change_{}_photons.txt".format(self.name)).write_text(
            "".join("{:.9e} 2210\n".format(photon) for photon in photons))
        (self.folder / "change_{}_range.txt".format(self.name)).write_text(
            "{} {} {}\n".format(CHANGE, self.before, self.after))


class Files:

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = Path(self.tmp.name)
        self.up = Run(self.folder, "up")
        self.down = Run(self.folder, "down")

    def tearDown(self):
        self.tmp.cleanup()

    def write(self):
        self.up.write()
        self.down.write()

    def figures(self):
        self.write()
        return range_change_post.figures(self.folder)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

class KnownAnswers(Files, unittest.TestCase):

    def test_decaying_step_each_way(self):
        # 25 e- left after the decay and 300 e- more at the change: the band
        # of 40 e- is entered when 300 exp(-t/40 us) = 15, at 40 ln(20) us
        self.up.step_e, self.up.offset_e = 300.0, 25.0
        self.down.step_e, self.down.offset_e = -300.0, -25.0
        self.down.decay = 20e-6
        result = self.figures()
        self.assertAlmostEqual(result["baseline_error_up_e"], 25.0, delta=0.05)
        self.assertAlmostEqual(result["baseline_error_down_e"], -25.0, delta=0.05)
        self.assertAlmostEqual(result["settle_up_us"], 40 * math.log(20), delta=0.05)
        self.assertAlmostEqual(result["settle_down_us"], 20 * math.log(20), delta=0.05)

    def test_gain_error_of_the_last_photon(self):
        self.up.gains = [0.9, 0.95, 0.98, 0.99, 1.0, 0.985]
        self.down.gains = [1.1, 1.05, 1.02, 1.01, 1.0, 1.015]
        result = self.figures()
        self.assertAlmostEqual(result["gain_error_up_pct"], -1.5, delta=0.01)
        self.assertAlmostEqual(result["gain_error_down_pct"], 1.5, delta=0.01)
        self.assertAlmostEqual(result["gain_error_up_20us_pct"], -10.0, delta=0.01)
        self.assertAlmostEqual(result["gain_error_down_200us_pct"], 1.0, delta=0.01)

    def test_gain_is_read_from_the_local_baseline(self):
        self.up.offset_e = 35.0
        self.up.gains = [1.0, 1.0, 1.0, 1.0, 1.0, 1.01]
        result = self.figures()
        self.assertAlmostEqual(result["gain_error_up_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(result["baseline_error_up_e"], 35.0, delta=0.05)

    def test_double_gain_halves_the_electrons(self):
        self.up.offset_e = 30.0
        self.down.offset_e = 30.0
        self.write()
        # the same change run read against a settled pulse twice as high
        lines = ["time v(xpix.sh)"]
        for moment in grid(SETTLED_AT + 1.5e-6, [SETTLED_AT]):
            lines.append("{:.12e} {:.9f}".format(moment, LEVEL + pulse(moment, SETTLED_AT, 2 * HEIGHT)))
        (self.folder / "settled_up.dat").write_text("\n".join(lines) + "\n")
        result = range_change_post.figures(self.folder)
        self.assertAlmostEqual(result["baseline_error_up_e"], 15.0, delta=0.05)
        self.assertAlmostEqual(result["baseline_error_down_e"], 30.0, delta=0.05)
        self.assertAlmostEqual(result["gain_error_up_pct"], -50.0, delta=0.01)

    def test_sparse_steps_before_each_photon(self):
        self.up.offset_e = 20.0
        self.up.step = 250e-9
        self.up.gains = [1.0, 1.0, 1.0, 1.0, 1.0, 1.01]
        result = self.figures()
        self.assertAlmostEqual(result["baseline_error_up_e"], 20.0, delta=0.05)
        self.assertAlmostEqual(result["gain_error_up_pct"], 1.0, delta=0.01)

    def test_idle_pin_settles_at_the_change(self):
        result = self.figures()
        for name in ("up", "down"):
            self.assertAlmostEqual(result["baseline_error_{}_e".format(name)], 0.0, delta=0.01)
            self.assertEqual(result["settle_{}_us".format(name)], 0.0)
            self.assertAlmostEqual(result["gain_error_{}_pct".format(name)], 0.0, delta=0.01)


# -----------------------------------------------------------------------------
# Worst values and the band
# -----------------------------------------------------------------------------

class WorstValues(Files, unittest.TestCase):

    def test_larger_end_deviation_wins_in_either_order(self):
        end = CHANGE + 500e-6
        first = [(10.0, end - 9e-6, end - 7e-6), (-30.0, end - 5e-6, end - 3e-6)]
        second = [(-30.0, end - 9e-6, end - 7e-6), (10.0, end - 5e-6, end - 3e-6)]
        self.up.plateaus, self.down.plateaus = first, second
        result = self.figures()
        self.assertAlmostEqual(result["baseline_error_up_e"], -30.0, delta=0.05)
        self.assertAlmostEqual(result["baseline_error_down_e"], -30.0, delta=0.05)

    def test_deviation_before_the_end_window_is_not_read(self):
        end = CHANGE + 500e-6
        self.up.plateaus = [(30.0, end - 30e-6, end - 11e-6)]
        result = self.figures()
        self.assertAlmostEqual(result["baseline_error_up_e"], 0.0, delta=0.01)

    def test_late_excursion_moves_the_settling_time(self):
        # back inside the band from 300 us on
        self.up.plateaus = [(-60.0, CHANGE + 250e-6, CHANGE + 300e-6)]
        self.down.plateaus = [(60.0, CHANGE + 30e-6, CHANGE + 40e-6)]
        result = self.figures()
        self.assertAlmostEqual(result["settle_up_us"], 300.0, delta=0.03)
        self.assertAlmostEqual(result["settle_down_us"], 40.0, delta=0.03)

    def test_pulses_are_not_baseline(self):
        self.up.gains = [3.0] * len(OFFSETS)
        result = self.figures()
        self.assertEqual(result["settle_up_us"], 0.0)

    def test_entry_under_a_pulse_is_read_after_it(self):
        # 300 exp(-t/25 us) falls to 40 e- at 50.4 us, inside the pulse of
        # the photon at 50 us, so the entry is read where that pulse ends
        self.up.step_e = 300.0
        self.up.decay = 25e-6
        result = self.figures()
        self.assertAlmostEqual(result["settle_up_us"], 55.0, delta=0.03)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

class Failures(Files, unittest.TestCase):

    def test_missing_settled_run(self):
        self.write()
        (self.folder / "settled_down.dat").unlink()
        with self.assertRaises(MeasureError):
            range_change_post.figures(self.folder)

    def test_missing_range_file(self):
        self.write()
        (self.folder / "change_up_range.txt").unlink()
        with self.assertRaises(MeasureError):
            range_change_post.figures(self.folder)

    def test_garbled_waveform(self):
        self.write()
        path = self.folder / "change_up.dat"
        lines = path.read_text().splitlines()
        lines[400] = lines[400].split()[0] + " nan"
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(MeasureError):
            range_change_post.figures(self.folder)

    def test_garbled_range_file(self):
        self.write()
        (self.folder / "change_down_range.txt").write_text("5e-06 1\n")
        with self.assertRaises(MeasureError):
            range_change_post.figures(self.folder)

    def test_swapped_direction(self):
        self.up.before, self.up.after = 1, 0
        with self.assertRaises(MeasureError):
            self.figures()

    def test_run_ends_before_the_last_peak(self):
        self.down.stop = CHANGE + 500e-6 + 100e-9
        with self.assertRaises(MeasureError):
            self.figures()

    def test_last_photon_before_the_watch_ends(self):
        self.up.offsets = OFFSETS[:-1] + (400e-6,)
        with self.assertRaises(MeasureError):
            self.figures()

    def test_wrong_charge(self):
        self.write()
        (self.folder / "settled_up_photon.txt").write_text("{} 8000\n".format(SETTLED_AT))
        with self.assertRaises(MeasureError):
            range_change_post.figures(self.folder)

    def test_never_settles(self):
        self.down.offset_e = 45.0
        with self.assertRaises(MeasureError):
            self.figures()


if __name__ == "__main__":
    unittest.main()
