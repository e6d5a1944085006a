"""Wake-up bench: power-down released at the code nearest 4 us, OUT to within 5 mV of its baseline."""

import sys

from ..measure import wake_up_time
from ..waveform import MeasurementError
from .macro import EDGE, Macro, SimulationError

RELEASE = 10e-6
RECORD = 90e-6
TOLERANCE = 5e-3


def main():
    try:
        macro = Macro()
        code = macro.nearest_code(4e-6)
        record = macro.wake(code, RELEASE, RECORD)
        result = wake_up_time(record.time, record.signal(), RELEASE + EDGE / 2, tolerance=TOLERANCE)
        print(f"code {code}, peak time {macro.peak_time(code).time * 1e6:.3f} us, "
              f"settled baseline {result.baseline:.4f} V")
        print(f"t_wake_us = {result.time * 1e6:.3f}")
    except (MeasurementError, SimulationError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
