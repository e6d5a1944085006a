"""THD bench: the codes nearest 4 us and 20 us, a tone at each one's gain peak, 1 Vpp at OUT.

The step runs of the search also give the shape error at those two codes."""

import os
import sys

from ..ideal import gain_peak, gain_peak_frequency
from ..measure import thd
from ..waveform import MeasurementError
from .macro import Macro, SimulationError

OUTPUT_PEAK = 0.5
PERIODS = 4
HARMONICS = 9
TARGETS = {"4us": 4e-6, "20us": 20e-6}


def main():
    sample = os.environ.get("SIGNOFF_SEED", "0").strip() or "0"
    sample = "" if sample == "0" else sample
    try:
        macro = Macro()
        for label, target in TARGETS.items():
            code = macro.nearest_code(target)
            peak = macro.peak_time(code).time
            frequency = gain_peak_frequency(peak)
            amplitude = OUTPUT_PEAK / (gain_peak()[1] * macro.gain(code))
            settle = max(10 * peak, 3 / frequency)
            record = macro.tone(code, frequency, amplitude, settle, PERIODS,
                                max_step=1 / (4 * HARMONICS * frequency))
            result = thd(record.time, record.signal(), frequency, PERIODS, harmonics=HARMONICS)
            print(f"code {code} for {label}: peak time {peak * 1e6:.3f} us, tone {frequency:.1f} Hz, "
                  f"input {amplitude * 1e3:.1f} mV peak differential, "
                  f"output {result.fundamental * 1e3:.1f} mV peak")
            print(f"thd_{label}_pct = {result.thd_pct:.4f}")
            if sample:
                print(f"shape at the {label} code not run in mismatch sample {sample}: no row judges it")
            else:
                print(f"shape_{label}_pct = {macro.shape(code).error_pct:.3f}")
        print(f"step runs for the search {len(macro.peaks)}, simulations {macro.runs}")
    except (MeasurementError, SimulationError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
