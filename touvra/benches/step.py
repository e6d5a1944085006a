"""Step bench: the macro's step response at the span edges, codes 0, 7, 8, 15, 16, 23, 24 and 31."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from touvra.measure import shape_error
from touvra.waveform import MeasurementError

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

# step time, end and maximum step of each code's run. The estimated peak time is 3.0 us times
# 1.084 a code at typical; the step waits 20 us or four estimates, and the maximum step is a 150th
# of the estimate, which keeps it under a hundredth of the peak time at fast_hot, because the
# shape error converges only there
RUNS = {
    0: (20e-6, 35e-6, 20e-9),
    7: (21.1e-6, 47.5e-6, 35.2e-9),
    8: (22.9e-6, 51.5e-6, 38.1e-9),
    15: (40.2e-6, 90.5e-6, 67.1e-9),
    16: (43.6e-6, 98.1e-6, 72.7e-9),
    23: (76.7e-6, 173e-6, 128e-9),
    24: (83.2e-6, 187e-6, 139e-9),
    31: (146e-6, 329e-6, 244e-9),
}

# signoff gives a command bench one core and runs up to eight side by side, so the pool stays at
# two: the three corners then take six cores at the start of a sign-off run, and the planted
# fault's rerun at typical takes half the time of one code after another
POOL = 2


def seam_ratios(peaks):
    """Slower code's peak time over the faster one's at each seam between spans."""
    return {(low, high): peaks[high] / peaks[low] for low, high in SEAMS}


def run_codes(simulate, codes=CODES, pool=POOL):
    """Each code's settled record from simulate(code), at most pool of them at once."""
    with ThreadPoolExecutor(max_workers=pool) as executor:
        return dict(zip(codes, executor.map(simulate, codes)))


def report(records):
    """Printed lines of the bench, figures last, from each code's settled record."""
    shapes = {code: shape_error(*records[code]) for code in CODES}
    peaks = {code: shape.peak.time for code, shape in shapes.items()}
    lines = [f"code {code}: peak {peaks[code] * 1e6:.4f} us, shape error {shapes[code].error_pct:.3f} %"
             for code in CODES]
    lines += [f"tpk_min_us = {peaks[0] * 1e6:.4f}",
              f"tpk_max_us = {peaks[31] * 1e6:.4f}",
              f"tpk_code16_us = {peaks[16] * 1e6:.4f}",
              f"shape_err_pct = {shapes[16].error_pct:.3f}"]
    for (low, high), ratio in seam_ratios(peaks).items():
        lines += [f"seam_{low}_{high} = {ratio:.4f}", f"seam_ratio = {ratio:.4f}"]
    return lines


def main():
    from .macro import Macro, SimulationError

    folder = Path(os.environ["SIGNOFF_DIR"])
    fallbacks = []

    def simulate(code):
        start, stop, max_step = RUNS[code]
        macro = Macro(folder=folder / f"code{code}")
        record = macro.step(code, start, stop, max_step)
        fallbacks.extend(macro.fallbacks)
        return record

    try:
        lines = report(run_codes(simulate))
    except (MeasurementError, SimulationError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    if fallbacks:
        print(f"{len(fallbacks)} of {len(CODES)} codes took the transient fallback's operating point")
    else:
        print(f"every code's operating point found directly, {len(CODES)} runs")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
