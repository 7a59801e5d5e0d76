#!/usr/bin/env python3
# =============================================================================
# range_change_post.py baseline and gain after each RANGE change
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, largest_deviation, photon_response, print_figures, read_columns, read_photons  # noqa: E402

REFERENCE_E = 2210
BAND_E = 40                 # baseline band around the settled level
WATCH = 500e-6              # the gain and the baseline are judged this long after the change
END_WINDOW = 10e-6          # baseline at the end of the watch: the last 10 us before its photon
PULSE = 5e-6                # each photon, its return and undershoot, kept out of the baseline
SPAN = 500e-9               # a photon's peak lies within this of its start
QUIET = 1e-6                # baseline before a photon, a few of the run's longest steps
SIGNAL = "v(xpix.sh)"
DIRECTIONS = (("up", 0, 1), ("down", 1, 0))


# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

def read_change(path):
    """Time of the RANGE edge, the range before it and the range after it."""
    try:
        fields = Path(path).read_text().split()
        moment, before, after = (float(field) for field in fields)
    except (OSError, ValueError) as error:
        raise MeasureError("{}: {}".format(path, error))
    return moment, before, after


def reference_photons(path, count=None):
    photons = read_photons(path)
    if any(charge != REFERENCE_E for _, charge in photons):
        raise MeasureError("{}: every photon must be {} e-, found {}".format(path, REFERENCE_E, photons))
    if count is not None and len(photons) != count:
        raise MeasureError("{}: expected {} photon, found {}".format(path, count, len(photons)))
    return [moment for moment, _ in photons]


def read_run(path, last_photon):
    data = read_columns(path, ["time", SIGNAL])
    time = data["time"]
    if time[-1] < last_photon + SPAN:
        raise MeasureError("{}: run ends at {:.4e} s, before the peak of the photon at {:.4e} s".format(
            path, time[-1], last_photon))
    return time, data[SIGNAL]


# -----------------------------------------------------------------------------
# Baseline
# -----------------------------------------------------------------------------

def baseline(time, values, start, photons):
    """Samples from start on, less each photon's pulse."""
    return [(moment, value) for moment, value in zip(time, values)
            if moment >= start and not any(photon <= moment < photon + PULSE for photon in photons)]


def settle_time(samples, level, band, photons):
    """Time from which every baseline sample lies within band of level.

    The entry is interpolated between the last sample outside the band and
    the next one, unless a photon's pulse lies between them, in which case
    it is the first sample after the pulse.
    """
    if not samples:
        raise MeasureError("no baseline samples")
    outside = [index for index, (_, value) in enumerate(samples) if abs(value - level) > band]
    if not outside:
        return samples[0][0]
    last = outside[-1]
    if last == len(samples) - 1:
        raise MeasureError("baseline is {:.4g} V from its settled level at the end of the run".format(
            samples[last][1] - level))
    (before_time, before), (after_time, after) = samples[last], samples[last + 1]
    if any(before_time <= photon < after_time for photon in photons):
        return after_time
    share = (abs(before - level) - band) / (abs(before - level) - abs(after - level))
    return before_time + share * (after_time - before_time)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def settled(folder, name):
    """Settled baseline and 2210 e- height in the new range."""
    start, = reference_photons(folder / "settled_{}_photon.txt".format(name), count=1)
    time, values = read_run(folder / "settled_{}.dat".format(name), start)
    level, _, height = photon_response(time, values, start, quiet=QUIET)
    return level, height


def direction_figures(folder, name, before, after):
    level, height = settled(folder, name)
    electrons_per_volt = REFERENCE_E / height

    change, was, becomes = read_change(folder / "change_{}_range.txt".format(name))
    if (was, becomes) != (before, after):
        raise MeasureError("{}: RANGE goes from {:g} to {:g}, expected {} to {}".format(name, was, becomes, before, after))
    photons = reference_photons(folder / "change_{}_photons.txt".format(name))
    last = photons[-1]
    if photons[0] <= change:
        raise MeasureError("{}: a photon comes before the change".format(name))
    if abs(last - change - WATCH) > 1e-9:
        raise MeasureError("{}: last photon {:.4e} s after the change, expected {:.4e} s".format(name, last - change, WATCH))
    time, values = read_run(folder / "change_{}.dat".format(name), last)

    samples = baseline(time, values, change, photons)
    moments, levels = [moment for moment, _ in samples], [value for _, value in samples]
    error = largest_deviation(moments, levels, level, last - END_WINDOW, last)
    entry = settle_time(samples, level, BAND_E / electrons_per_volt, photons)

    result = {
        "baseline_error_{}_e".format(name): error * electrons_per_volt,
        "settle_{}_us".format(name): (entry - change) * 1e6,
    }
    for photon in photons:
        _, _, photon_height = photon_response(time, values, photon, quiet=QUIET)
        gain_error = 100 * (photon_height / height - 1)
        if photon == last:
            result["gain_error_{}_pct".format(name)] = gain_error
        else:
            result["gain_error_{}_{:.0f}us_pct".format(name, (photon - change) * 1e6)] = gain_error
    return result


def figures(folder):
    result = {}
    for name, before, after in DIRECTIONS:
        result.update(direction_figures(folder, name, before, after))
    return result


def main():
    print_figures("range_change_post.py", figures)


if __name__ == "__main__":
    main()
