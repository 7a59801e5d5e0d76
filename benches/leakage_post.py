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
WATCH = 4e-6                # the leakage runs end 4 us after the 8000 e- photon


def figures(folder):
    runs = {}
    for label in (REFERENCE,) + OTHERS:
        runs[label] = photon_figures(folder, "reference_" + label, "tail_" + label, WATCH)
    result = {}
    for label in OTHERS:
        result["gain_shift_{}_pct".format(label)] = 100 * (runs[label]["gain_uv_e"] / runs[REFERENCE]["gain_uv_e"] - 1)
    for label in (REFERENCE,) + OTHERS:
        result["residual_{}_pct".format(label)] = runs[label]["residual_pct"]
    return result


def main():
    print_figures("leakage_post.py", figures)


if __name__ == "__main__":
    main()
