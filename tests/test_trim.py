# =============================================================================
# test_trim.py         threshold search and code pick on known pixels
# =============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from trim import TrimError  # noqa: E402


class Search(unittest.TestCase):

    def test_finds_the_step(self):
        for truth in (180.0, 1105.0, 1377.0, 3100.0):
            found = trim.threshold(lambda charge: charge > truth, 805, 1405)
            self.assertLessEqual(abs(found - truth), trim.RESOLUTION_E / 2 + 1e-9, truth)

    def test_bracket_widens_both_ways(self):
        self.assertAlmostEqual(trim.threshold(lambda charge: charge > 300, 900, 1000), 300, delta=3)
        self.assertAlmostEqual(trim.threshold(lambda charge: charge > 2500, 900, 1000), 2500, delta=3)

    def test_never_fires(self):
        with self.assertRaises(TrimError):
            trim.threshold(lambda charge: False, 805, 1405)

    def test_fires_with_no_charge(self):
        with self.assertRaises(TrimError):
            trim.threshold(lambda charge: True, 805, 1405)

    def test_run_count_is_bounded(self):
        with self.assertRaises(TrimError):
            trim.threshold(lambda charge: charge > 1105, 805, 1405, resolution=1e-9)


class Pick(unittest.TestCase):

    def test_linear_dac(self):
        # 1300 e- at the middle code, 45 e- lower a code: code 20 gives 1120, code 21 gives 1075
        code, known = trim.pick_code(lambda code: 1300 - 45 * (code - 16))
        self.assertEqual(code, 20)
        self.assertEqual(known[16], 1300)

    def test_opposite_slope(self):
        code, _ = trim.pick_code(lambda code: 1000 + 45 * (code - 16))
        self.assertEqual(code, 18)

    def test_closest_on_either_side(self):
        # the predicted code 20 is worse than its neighbour, once on each side
        below = {19: 1150, 20: 1160, 21: 1070}
        code, _ = trim.pick_code(lambda code: below.get(code, 1300 - 45 * (code - 16)))
        self.assertEqual(code, 21)
        above = {19: 1110, 20: 1160, 21: 1050}
        code, _ = trim.pick_code(lambda code: above.get(code, 1300 - 45 * (code - 16)))
        self.assertEqual(code, 19)

    def test_out_of_range_stops_at_the_end(self):
        code, _ = trim.pick_code(lambda code: 2500 - 45 * (code - 16))
        self.assertEqual(code, 31)

    def test_flat_dac(self):
        with self.assertRaises(TrimError):
            trim.pick_code(lambda code: 1300)


class Output(unittest.TestCase):

    def test_value_line(self):
        lines = ["ngspice 4 -> meas tran highest", "highest = 1.79", "highest_value = 1.790000e+00"]
        self.assertAlmostEqual(trim.parse_value(lines, "highest"), 1.79)

    def test_missing_or_garbled_value(self):
        with self.assertRaises(TrimError):
            trim.parse_value(["highest = 1.79"], "highest")
        with self.assertRaises(TrimError):
            trim.parse_value(["highest_value = $&highest"], "highest")


class Bracket(unittest.TestCase):

    def test_first_codes_bracket_wide(self):
        self.assertEqual(trim.predict({}, 16), (trim.TARGET_E, 300.0))
        self.assertEqual(trim.predict({16: 900.0}, 24), (900.0, 300.0))

    def test_later_codes_follow_the_slope(self):
        center, half = trim.predict({16: 900.0, 24: 540.0}, 12)
        self.assertAlmostEqual(center, 1080.0)
        self.assertAlmostEqual(half, 30.0)
        center, _ = trim.predict({16: 540.0, 24: 900.0}, 12)
        self.assertAlmostEqual(center, 360.0)


if __name__ == "__main__":
    unittest.main()
