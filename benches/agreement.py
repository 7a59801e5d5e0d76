#!/usr/bin/env python3
# =============================================================================
# agreement.py         Verilog-A model against the transistors
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import runner


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("agreement.py: {} not set".format(", ".join(missing)))
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        values, fitted, misfit, card, osdi = runner.fitted_model(
            folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"])
        base, peak = runner.model_peak(folder, card, osdi)
    except (runner.ModelError, OSError, subprocess.SubprocessError) as error:
        sys.exit("agreement.py: {}".format(error))

    for name in sorted(fitted):
        print("fit {:8s} {:.4e}".format(name, fitted[name]))
    signed = (peak / values["transistor_peak"] - 1) * 100
    print("response_misfit_pct = {:.3f}".format(misfit * 100))
    print("transistor_peak_mv = {:.3f}".format(values["transistor_peak"] * 1e3))
    print("model_peak_mv = {:.3f}".format(peak * 1e3))
    print("peak_difference_pct = {:.3f}".format(signed))
    print("peak_error_pct = {:.3f}".format(abs(signed)))


if __name__ == "__main__":
    main()
