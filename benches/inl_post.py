#!/usr/bin/env python3
# =============================================================================
# inl_post.py          peak amplitude INL from the charge sweep
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, inl_percent, read_table  # noqa: E402

CHARGES = [1000, 2000, 3000, 4000, 5000, 6000, 7000, 8000]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("inl_post.py: SIGNOFF_DIR is not set")
    try:
        points = read_table(Path(folder) / "peaks.txt", ["charge", "peak"])
        if [round(charge) for charge, _ in points] != CHARGES:
            raise MeasureError("charges {} differ from the sweep".format([charge for charge, _ in points]))
        result = inl_percent(points)
    except MeasureError as error:
        sys.exit("inl_post.py: {}".format(error))
    print("inl_pct = {:.4f}".format(result))


if __name__ == "__main__":
    main()
