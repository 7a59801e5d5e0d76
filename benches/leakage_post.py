#!/usr/bin/env python3
# =============================================================================
# leakage_post.py      gain change and 8000 e- residual against leakage
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, print_figures  # noqa: E402
from tail_post import figures as photon_figures  # noqa: E402

REFERENCE = "1na"
OTHERS = ("0na", "5na")
HIGH_RANGE = ("50na",)      # runs made at RANGE = 1 alone
WATCH = 4e-6                # the leakage runs end 4 us after the 8000 e- photon


def read_range(folder):
    """The deck's range parameter, 0 or 1, from range.txt."""
    path = folder / "range.txt"
    try:
        words = path.read_text().split()
        value = float(words[0]) if len(words) == 1 else None
    except (OSError, ValueError):
        value = None
    if value not in (0.0, 1.0):
        raise MeasureError("{}: expected the range, 0 or 1".format(path))
    return int(value)


def figures(folder):
    others = OTHERS + (HIGH_RANGE if read_range(folder) == 1 else ())
    runs = {}
    for label in (REFERENCE,) + others:
        runs[label] = photon_figures(folder, "reference_" + label, "tail_" + label, WATCH)
    result = {}
    for label in others:
        result["gain_shift_{}_pct".format(label)] = 100 * (runs[label]["gain_uv_e"] / runs[REFERENCE]["gain_uv_e"] - 1)
    for label in (REFERENCE,) + others:
        result["residual_{}_pct".format(label)] = runs[label]["residual_pct"]
    return result


def main():
    print_figures("leakage_post.py", figures)


if __name__ == "__main__":
    main()
