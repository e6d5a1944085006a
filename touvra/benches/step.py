"""Figures of the step bench from the three records that tb/step.sp writes."""

import os
import sys

from touvra.measure import shape_error, step_peak
from touvra.waveform import MeasurementError, read_wrdata

STEP_TIME = 5.05e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = {code: read_wrdata(os.path.join(folder, f"step_code{code}.txt"))
                   for code in (0, 16, 31)}
        fastest = step_peak(records[0].time, records[0].signal(), STEP_TIME)
        slowest = step_peak(records[31].time, records[31].signal(), STEP_TIME)
        middle = shape_error(records[16].time, records[16].signal(), STEP_TIME)
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    print(f"tpk_min_us = {fastest.time * 1e6:.4f}")
    print(f"tpk_max_us = {slowest.time * 1e6:.4f}")
    print(f"tpk_code16_us = {middle.peak.time * 1e6:.4f}")
    print(f"shape_err_pct = {middle.error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
