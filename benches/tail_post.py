#!/usr/bin/env python3
# =============================================================================
# tail_post.py         residual and undershoot of a lone 8000 e- photon
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, print_figures, photon_response, read_columns, read_photons, tail  # noqa: E402

REFERENCE_E = 2210
LARGE_E = 8000
TAIL_DELAY = 300e-9         # residual is read from this long after the peak
WATCH = 10e-6               # shortest run after the large photon
SIGNAL = "v(xpix.sh)"


def one_photon(path, charge):
    photons = read_photons(path)
    if len(photons) != 1 or photons[0][1] != charge:
        raise MeasureError("{}: expected one photon of {} e-, found {}".format(path, charge, photons))
    return photons[0][0]


def figures(folder, reference="reference", large="tail", watch=WATCH):
    """Gain of the reference photon, then residual and undershoot of the large one."""
    start = one_photon(folder / (reference + "_photon.txt"), REFERENCE_E)
    data = read_columns(folder / (reference + ".dat"), ["time", SIGNAL])
    _, _, height = photon_response(data["time"], data[SIGNAL], start)
    electrons_per_volt = REFERENCE_E / height

    start = one_photon(folder / (large + "_photon.txt"), LARGE_E)
    data = read_columns(folder / (large + ".dat"), ["time", SIGNAL])
    residual, dip, large_height = tail(data["time"], data[SIGNAL], start, TAIL_DELAY, watch)
    return {
        "gain_uv_e": 1e6 / electrons_per_volt,
        "peak_8000_mv": large_height * 1e3,
        "residual_pct": 100 * residual,
        "undershoot_e": dip * large_height * electrons_per_volt,
    }


def main():
    print_figures("tail_post.py", figures)


if __name__ == "__main__":
    main()
