#!/usr/bin/env python3
# =============================================================================
# agreement.py         Verilog-A model against the transistors
# =============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import command_environment  # noqa: E402
from model import runner                 # noqa: E402


def main():
    environment = command_environment("agreement.py")
    try:
        values, fitted, misfit, card, osdi = runner.fitted_model(
            environment.folder, environment.header, environment.netlist, environment.pdk)
        base, peak = runner.model_peak(environment.folder, card, osdi)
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
