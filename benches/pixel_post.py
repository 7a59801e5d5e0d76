#!/usr/bin/env python3
# =============================================================================
# pixel_post.py        counts, time over threshold and tail of the train
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, largest_deviation, mean, miscounts, peak, pulses,  # noqa: E402
                     read_columns, read_photons, recovery_time, time_over_threshold, window)

REFERENCE_E = 2210
THRESHOLD_E = REFERENCE_E / 2
TRAIN = 4                   # photons of the function train; the rest form the pulse pair
TAIL_DELAY = 300e-9         # residual is read from this long after the 8000 e- peak


def read_threshold(path):
    try:
        fields = Path(path).read_text().split()
        vth, base, electrons_per_volt = (float(field) for field in fields)
    except (OSError, ValueError) as error:
        raise MeasureError("{}: {}".format(path, error))
    if electrons_per_volt <= 0:
        raise MeasureError("{}: gain is not positive".format(path))
    return vth, base, electrons_per_volt


def figures(folder):
    data = read_columns(folder / "train.dat", ["time", "v(vdda)", "v(hit)", "v(xpix.sh)", "v(xpix.aout)"])
    photons = read_photons(folder / "photons.txt")
    _, _, electrons_per_volt = read_threshold(folder / "threshold.txt")
    if len(photons) != TRAIN + 2:
        raise MeasureError("expected {} photons, found {}".format(TRAIN + 2, len(photons)))

    time, hit, sh = data["time"], data["v(hit)"], data["v(xpix.sh)"]
    half_supply = data["v(vdda)"][-1] / 2
    found = pulses(time, hit, half_supply)
    rises = [rise for rise, _ in found]
    end = time[-1]
    pair_start = photons[TRAIN][0]

    result = {
        "miscounts": miscounts(rises, photons[:TRAIN], THRESHOLD_E, time[0], pair_start),
        "pair_miscounts": miscounts(rises, photons[TRAIN:], THRESHOLD_E, pair_start, end),
    }

    first, second = photons[0][0], photons[1][0]
    result["tot_ns"] = time_over_threshold(found, first, second - first) * 1e9

    # return of the charge amplifier after 2210 and 8000 e-
    aout = data["v(xpix.aout)"]
    for index, name in ((0, "return_2210_ns"), (2, "return_8000_ns")):
        start, following = photons[index][0], photons[index + 1][0]
        base = mean(time, aout, start - 200e-9, start - 5e-9)
        result[name] = recovery_time(time, aout, base, start, following - 5e-9) * 1e9

    # tail of the 8000 e- photon of the train
    large = max(range(TRAIN), key=lambda index: photons[index][1])
    start, following = photons[large][0], photons[large + 1][0]
    base = mean(time, sh, start - 200e-9, start - 5e-9)
    peak_time, top = peak(time, sh, start, start + 500e-9)
    height = top - base
    if height <= 0:
        raise MeasureError("no pulse after the photon at {:.3e} s".format(start))
    tail = largest_deviation(time, sh, base, peak_time + TAIL_DELAY, following - 5e-9)
    result["residual_pct"] = 100 * tail / height
    lowest = min(window(time, sh, peak_time, following - 5e-9)) - base
    result["undershoot_e"] = max(0.0, -lowest) * electrons_per_volt
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pixel_post.py: SIGNOFF_DIR is not set")
    try:
        result = figures(Path(folder))
    except MeasureError as error:
        sys.exit("pixel_post.py: {}".format(error))
    for name, value in result.items():
        print("{} = {:.6g}".format(name, value))


if __name__ == "__main__":
    main()
