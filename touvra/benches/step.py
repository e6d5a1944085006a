"""Figures of the step bench from the records that tb/step.sp writes at the span edges."""

import os
import sys

import numpy as np

from touvra.measure import shape_error, step_peak
from touvra.waveform import MeasurementError, read_wrdata

DRIFT_LIMIT = 1e-3


def step_start(record):
    """Time at which the recorded input step crosses half of its height."""
    time, step = record.time, record.signal(1)
    height = step[-1] - step[0]
    if abs(height) < 1e-3:
        raise MeasurementError(f"{record.path}: the input holds no step")
    crossing = np.flatnonzero((step - step[0]) / height >= 0.5)
    return time[crossing[0]]


def settled_output(record):
    """OUT before the step, checked for drift over the half period before it."""
    start = step_start(record)
    quiet = np.interp([start / 2, start * 0.99], record.time, record.signal(0))
    if abs(quiet[1] - quiet[0]) > DRIFT_LIMIT:
        raise MeasurementError(
            f"{record.path}: OUT moves by {abs(quiet[1] - quiet[0]) * 1e3:.2f} mV before the step")
    return record.time, record.signal(0), start


CODES = (0, 7, 8, 15, 16, 23, 24, 31)
SEAMS = ((7, 8), (15, 16), (23, 24))


def seam_ratios(peaks):
    """Slower code's peak time over the faster one's at each seam between spans."""
    return {(low, high): peaks[high] / peaks[low] for low, high in SEAMS}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = {code: read_wrdata(os.path.join(folder, f"step_code{code}.txt")) for code in CODES}
        shapes = {code: shape_error(*settled_output(records[code])) for code in CODES}
    except MeasurementError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    peaks = {code: shape.peak.time for code, shape in shapes.items()}
    for code in CODES:
        print(f"code {code}: peak {peaks[code] * 1e6:.4f} us, shape error {shapes[code].error_pct:.3f} %")
    print(f"tpk_min_us = {peaks[0] * 1e6:.4f}")
    print(f"tpk_max_us = {peaks[31] * 1e6:.4f}")
    print(f"tpk_code16_us = {peaks[16] * 1e6:.4f}")
    print(f"shape_err_pct = {shapes[16].error_pct:.3f}")
    for (low, high), ratio in seam_ratios(peaks).items():
        print(f"seam_{low}_{high} = {ratio:.4f}")
        print(f"seam_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
