"""Wake-up bench: power-down released at the code nearest 4 us, OUT to within 5 mV of its settled level.

The settled level is OUT at the operating point of the running macro at the same code and
corner, never the end of the wake-up record, where the held V_CM can still drift slowly.
"""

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
        level = macro.settled_level(code)
        record = macro.wake(code, RELEASE, RECORD)
        out = record.signal()
        result = wake_up_time(record.time, out, RELEASE + EDGE / 2, level, tolerance=TOLERANCE)
        print(f"code {code}, peak time {macro.peak_time(code).time * 1e6:.3f} us, "
              f"settled level {level:.4f} V at the operating point, "
              f"OUT {(out[-1] - level) * 1e3:+.2f} mV from it at the end of the record")
        print(f"t_wake_us = {result.time * 1e6:.3f}")
    except (MeasurementError, SimulationError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
