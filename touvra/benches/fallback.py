"""Operating points that ngspice reached only by its transient fallback, read from a run's log."""

import os
import sys
from pathlib import Path

from ..waveform import TRANSIENT_FALLBACK, MeasurementError

# ngspice names every analysis it begins with this line, whatever its solver
ANALYSIS = "Direct Linear Solver"


def fallbacks(text):
    """Number of analyses in an ngspice log whose operating point came from the transient fallback."""
    if ANALYSIS not in text:
        raise MeasurementError("the log holds no analysis")
    return text.count(TRANSIENT_FALLBACK)


def report(path):
    """A plain line on how the run's operating points were found."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    text = path.read_text(errors="replace")
    count = fallbacks(text)
    analyses = text.count(ANALYSIS)
    if count:
        return (f"{count} of {analyses} operating points from the transient fallback, "
                f"not found directly")
    return f"all {analyses} operating points found directly"


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        print(report(log))
    except MeasurementError as error:
        print(f"fallback: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
