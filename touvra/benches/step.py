"""Figures of the step bench from the three records that tb/step.sp writes."""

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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = {code: read_wrdata(os.path.join(folder, f"step_code{code}.txt"))
                   for code in (0, 16, 31)}
        fastest = step_peak(*settled_output(records[0]))
        slowest = step_peak(*settled_output(records[31]))
        middle = shape_error(*settled_output(records[16]))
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
