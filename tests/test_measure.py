# =============================================================================
# test_measure.py      edges, counts and levels on known waveforms
# =============================================================================

import os
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pixel_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def pulse_train(edges, stop=10e-6, step=1e-9, high=1.8):
    """Sampled logic waveform that is high between each (rise, fall) pair, with 1 ns edges."""
    time, values = [], []
    count = int(stop / step)
    for index in range(count + 1):
        moment = index * step
        level = 0.0
        for rise, fall in edges:
            if rise <= moment < fall:
                level = high * min(1.0, (moment - rise) / 1e-9)
            elif fall <= moment < fall + 1e-9:
                level = max(level, high * (1 - (moment - fall) / 1e-9))
        time.append(moment)
        values.append(level)
    return time, values


class Edges(unittest.TestCase):

    def test_ramp_crossing_is_interpolated(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(measure.crossings(time, values, 0.25)[0], 1.25)
        self.assertEqual(measure.crossings(time, values, 0.25, rising=False), [])

    def test_falling_edge_is_not_a_rising_one(self):
        time = [0.0, 1.0, 2.0]
        values = [1.0, 0.0, 0.0]
        self.assertEqual(measure.crossings(time, values, 0.5), [])
        self.assertAlmostEqual(measure.crossings(time, values, 0.5, rising=False)[0], 0.5)

    def test_pulse_width(self):
        time, values = pulse_train([(1e-6, 1.095e-6)])
        found = measure.pulses(time, values, 0.9)
        self.assertEqual(len(found), 1)
        width = measure.time_over_threshold(found, 0.98e-6, 1e-6)
        self.assertAlmostEqual(width * 1e9, 95.0, delta=0.01)

    def test_pulse_that_never_falls(self):
        time, values = pulse_train([(1e-6, 20e-6)], stop=2e-6)
        found = measure.pulses(time, values, 0.9)
        with self.assertRaises(MeasureError):
            measure.time_over_threshold(found, 0.99e-6, 1e-6)

    def test_no_pulse_near_the_photon(self):
        time, values = pulse_train([(3e-6, 3.1e-6)])
        with self.assertRaises(MeasureError):
            measure.time_over_threshold(measure.pulses(time, values, 0.9), 1e-6, 1e-6)

    def test_waveform_starting_high(self):
        with self.assertRaises(MeasureError):
            measure.pulses([0.0, 1.0], [1.8, 0.0], 0.9)


class Counting(unittest.TestCase):

    photons = [(1e-6, 2210), (2e-6, 500), (3e-6, 8000), (4e-6, 2210)]

    def count(self, rises):
        return measure.miscounts(rises, self.photons, 1105, 0.0, 5e-6)

    def test_every_photon_counted(self):
        self.assertEqual(self.count([1.03e-6, 3.02e-6, 4.03e-6]), 0)

    def test_dead_pixel_misses_three(self):
        self.assertEqual(self.count([]), 3)

    def test_miss_and_false_hit_do_not_cancel(self):
        self.assertEqual(self.count([1.03e-6, 2.03e-6, 3.02e-6]), 2)

    def test_hit_before_the_first_photon(self):
        self.assertEqual(self.count([0.5e-6, 1.03e-6, 3.02e-6, 4.03e-6]), 1)

    def test_double_hit_in_one_window(self):
        self.assertEqual(self.count([1.03e-6, 1.2e-6, 3.02e-6, 4.03e-6]), 1)

    def test_charge_at_threshold_expects_no_hit(self):
        self.assertEqual(measure.expected_hits(1105, 1105), 0)
        self.assertEqual(measure.expected_hits(1106, 1105), 1)

    def test_photon_outside_the_run(self):
        with self.assertRaises(MeasureError):
            measure.miscounts([], self.photons, 1105, 0.0, 3e-6)


class Levels(unittest.TestCase):

    def test_recovery_of_either_sign(self):
        import math
        time = [index * 1e-9 for index in range(1000)]
        down = [1.0 - 0.1 * math.exp(-moment / 150e-9) if moment > 0 else 1.0 for moment in time]
        up = [1.0 + 0.1 * math.exp(-moment / 75e-9) if moment > 0 else 1.0 for moment in time]
        self.assertAlmostEqual(measure.recovery_time(time, down, 1.0, 0, 999e-9) * 1e9, 149, delta=1.5)
        self.assertAlmostEqual(measure.recovery_time(time, up, 1.0, 0, 999e-9) * 1e9, 74, delta=1.5)

    def test_no_recovery(self):
        time = [0.0, 1.0, 2.0]
        with self.assertRaises(MeasureError):
            measure.recovery_time(time, [1.0, 0.5, 0.5], 1.0, 0, 2)

    time = [0.0, 1.0, 2.0, 3.0, 4.0]

    def test_largest_deviation_keeps_its_sign(self):
        self.assertAlmostEqual(measure.largest_deviation(self.time, [0, 0.3, -0.5, 0.1, 0], 0.0, 0, 4), -0.5)
        self.assertAlmostEqual(measure.largest_deviation(self.time, [0, -0.3, 0.5, -0.1, 0], 0.0, 0, 4), 0.5)

    def test_peak_picks_the_largest(self):
        self.assertEqual(measure.peak(self.time, [0, 2, 1, 3, 0], 0, 4), (3.0, 3))
        self.assertEqual(measure.peak(self.time, [0, 3, 1, 2, 0], 0, 4), (1.0, 3))

    def test_empty_window(self):
        with self.assertRaises(MeasureError):
            measure.mean(self.time, [0] * 5, 5, 6)


class Files(unittest.TestCase):

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_columns(Path(self.folder.name) / "none.dat", ["time"])

    def test_garbled_line(self):
        path = self.write("a.dat", "time v(hit)\n0 0\n1e-9 x\n2e-9 0\n")
        with self.assertRaises(MeasureError):
            measure.read_columns(path, ["time", "v(hit)"])

    def test_missing_column(self):
        path = self.write("a.dat", "time v(sh)\n0 0\n1e-9 0\n2e-9 0\n")
        with self.assertRaises(MeasureError):
            measure.read_columns(path, ["time", "v(hit)"])

    def test_time_going_back(self):
        path = self.write("a.dat", "time v(hit)\n0 0\n2e-9 0\n1e-9 0\n")
        with self.assertRaises(MeasureError):
            measure.read_columns(path, ["time", "v(hit)"])

    def test_photon_list(self):
        path = self.write("p.txt", "1e-06 2210\n2e-06 500\n")
        self.assertEqual(measure.read_photons(path), [(1e-6, 2210.0), (2e-6, 500.0)])
        with self.assertRaises(MeasureError):
            measure.read_photons(self.write("q.txt", "1e-06\n"))
        with self.assertRaises(MeasureError):
            measure.read_photons(self.write("r.txt", ""))


class PixelTrain(unittest.TestCase):
    """A synthetic pixel run: CR-RC pulses at SH, HIT high above half the 2210 e- peak."""

    photons = [(1e-6, 2210), (2e-6, 500), (3e-6, 8000), (4e-6, 2210), (6e-6, 8000), (6.2e-6, 2210)]

    def amplifier(self, moment):
        import math
        level = 0.95
        for start, charge in self.photons:
            if moment > start:
                level -= 5.34e-6 * charge * math.exp(-(moment - start) / 160e-9)
        return level

    def shaper(self, moment):
        import math
        level = 1.0
        for start, charge in self.photons:
            if moment > start:
                delay = (moment - start) / 32e-9
                level += 30e-6 * charge * delay * math.exp(1 - delay)
        return level

    def run_case(self, drop=None):
        folder = Path(self.tmp.name)
        vth = 1.0 + 30e-6 * 1105
        lines = ["time v(vdda) v(hit) v(xpix.sh) v(xpix.aout)"]
        for index in range(7500 * 2):
            moment = index * 0.5e-9
            sh = self.shaper(moment)
            hit = 1.8 if sh > vth else 0.0
            if drop is not None and drop[0] <= moment < drop[1]:
                hit = 0.0
            lines.append("{:.6e} 1.8 {} {:.9f} {:.9f}".format(moment, hit, sh, self.amplifier(moment)))
        (folder / "train.dat").write_text("\n".join(lines) + "\n")
        (folder / "photons.txt").write_text("".join("{} {}\n".format(*photon) for photon in self.photons))
        (folder / "threshold.txt").write_text("{} 1.0 {}\n".format(vth, 1 / 30e-6))
        return pixel_post.figures(folder)

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.tmp.cleanup()

    def test_clean_train(self):
        result = self.run_case()
        self.assertEqual(result["miscounts"], 0)
        self.assertEqual(result["pair_miscounts"], 0)
        # CR-RC above 0.5 of its peak: t/tau from 0.232 to 2.678, so 2.446 tau
        self.assertAlmostEqual(result["tot_ns"], 2.446 * 32, delta=1.5)
        self.assertAlmostEqual(result["return_2210_ns"], 160, delta=1)
        self.assertAlmostEqual(result["return_8000_ns"], 160, delta=1)

    def test_missed_photon_is_counted(self):
        result = self.run_case(drop=(3.9e-6, 4.5e-6))
        self.assertEqual(result["miscounts"], 1)


if __name__ == "__main__":
    unittest.main()


class Linearity(unittest.TestCase):

    def test_straight_line(self):
        points = [(charge, 30e-6 * charge + 0.001) for charge in range(1000, 8001, 1000)]
        self.assertLess(measure.inl_percent(points), 1e-9)

    def test_compression_at_the_top(self):
        # 2% low at 8000 e- only: the fit spreads it, leaving about 1.2% at the top
        points = [(charge, 30e-6 * charge) for charge in range(1000, 8001, 1000)]
        points[-1] = (8000, 0.98 * 30e-6 * 8000)
        self.assertAlmostEqual(measure.inl_percent(points), 1.22, delta=0.05)

    def test_bow_in_either_direction(self):
        up = [(charge, 30e-6 * charge * (1 + 0.02 * (charge / 8000) * (1 - charge / 8000))) for charge in range(1000, 8001, 1000)]
        down = [(charge, 30e-6 * charge * (1 - 0.02 * (charge / 8000) * (1 - charge / 8000))) for charge in range(1000, 8001, 1000)]
        self.assertAlmostEqual(measure.inl_percent(up), measure.inl_percent(down), delta=0.02)
        self.assertGreater(measure.inl_percent(up), 0.1)

    def test_too_few_or_falling(self):
        with self.assertRaises(MeasureError):
            measure.inl_percent([(1000, 0.03), (2000, 0.06)])
        with self.assertRaises(MeasureError):
            measure.inl_percent([(1000, 0.09), (2000, 0.06), (3000, 0.03)])


class CommandEnvironment(unittest.TestCase):

    SET = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "PDK_ROOT": "/pdk", "SIGNOFF_VDD": "1.7"}

    def test_complete_environment(self):
        with unittest.mock.patch.dict(os.environ, self.SET):
            environment = measure.command_environment("bench.py")
        self.assertEqual(environment.folder, Path("/run"))
        self.assertEqual(environment.netlist, "/run/cells.spice")
        self.assertEqual(environment.vdd, 1.7)

    def test_missing_or_garbled_environment_exits(self):
        for name, value in (("SIGNOFF_NETLIST", ""), ("SIGNOFF_VDD", "1.7V")):
            with unittest.mock.patch.dict(os.environ, dict(self.SET, **{name: value})):
                with self.assertRaises(SystemExit) as caught:
                    measure.command_environment("bench.py")
            self.assertIn("bench.py", str(caught.exception))
