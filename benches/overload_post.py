#!/usr/bin/env python3
# =============================================================================
# overload_post.py     recovery and ringing after the overload photon
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, print_figures, mean, read_columns  # noqa: E402

BAND = 0.01                 # share of the 8000 e- peak that counts as back
HYSTERESIS = 0.0025         # share of the 8000 e- peak for a baseline crossing
BASELINE = (1e-6, 10e-9)    # baseline from this long before the photon to this long before
TAIL = 5e-6                 # the last samples that must all lie inside the band


def read_number(path):
    try:
        value = float(Path(path).read_text().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError("{}: {}".format(path, error))
    return value


def recovery(time, values, base, band, start):
    """Time from start until the waveform is back within band of base for good.

    The waveform must leave the band after start and be inside it over the
    last TAIL of the run, otherwise the result is undecided and fails.
    """
    if not time or time[-1] - TAIL <= start:
        raise MeasureError("the run ends before {:.3e} s".format(start + TAIL))
    last_out = None
    for moment, value in zip(time, values):
        if moment >= start and abs(value - base) > band:
            last_out = moment
    if last_out is None:
        raise MeasureError("the waveform never leaves the band after {:.3e} s".format(start))
    if last_out > time[-1] - TAIL:
        raise MeasureError("still outside the band at {:.3e} s, the end of the run".format(last_out))
    return last_out - start


def rebound(time, values, base, start):
    """Largest deviation past base, on the far side from the deviation at start, as a magnitude."""
    picked = [value - base for moment, value in zip(time, values) if moment >= start]
    if not picked:
        raise MeasureError("no samples after {:.3e} s".format(start))
    if picked[0] == 0:
        return max(abs(value) for value in picked)
    side = 1 if picked[0] > 0 else -1
    return max([0.0] + [-side * value for value in picked if -side * value > 0])


def crossings(time, values, base, level, start):
    """Times the waveform goes from above base + level to below base - level, or back."""
    side = 0
    count = 0
    for moment, value in zip(time, values):
        if moment < start:
            continue
        if value > base + level:
            now = 1
        elif value < base - level:
            now = -1
        else:
            continue
        if side and now != side:
            count += 1
        side = now
    return count


def figures(folder):
    data = read_columns(folder / "overload.dat", ["time", "v(xpix.sh)"])
    reference = read_number(folder / "reference.txt") * 1e-3
    photon = read_number(folder / "photon.txt")
    if reference <= 0:
        raise MeasureError("the 8000 e- peak is not positive")
    time, sh = data["time"], data["v(xpix.sh)"]
    base = mean(time, sh, photon - BASELINE[0], photon - BASELINE[1])
    settled = recovery(time, sh, base, BAND * reference, photon)
    past = rebound(time, sh, base, photon + settled)
    return {
        "overload_recovery_us": settled * 1e6,
        "overload_rebound_pct": 100 * past / reference,
        "overload_crossings": crossings(time, sh, base, HYSTERESIS * reference, photon),
    }


def main():
    print_figures("overload_post.py", figures)


if __name__ == "__main__":
    main()
