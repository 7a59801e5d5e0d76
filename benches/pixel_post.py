#!/usr/bin/env python3
# =============================================================================
# pixel_post.py        counts, time over threshold and returns of the train
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, print_figures, mean, miscounts, pulses, read_columns, read_photons,  # noqa: E402
                     recovery_time, time_over_threshold)

REFERENCE_E = 2210
THRESHOLD_E = REFERENCE_E / 2
TRAIN = 4                   # photons of the function train; the rest form the pulse pair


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
    read_threshold(folder / "threshold.txt")
    if len(photons) != TRAIN + 2:
        raise MeasureError("expected {} photons, found {}".format(TRAIN + 2, len(photons)))

    time, hit = data["time"], data["v(hit)"]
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

    return result


def main():
    print_figures("pixel_post.py", figures)


if __name__ == "__main__":
    main()
