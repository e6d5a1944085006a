"""Minutes of each bench run in a signoff output folder, as a table by corner and mismatch sample.

A run's time is taken from its folder: signoff writes the .cmd file of a run's log (run.log for a
deck, command.log for a command bench) when it starts the run, the run writes that log until it
ends, and a deck's post script writes post.log after it.
"""

import argparse
import re
import sys
from pathlib import Path

from touvra.waveform import MeasurementError

CORNERS = ("typical", "slow_cold", "fast_hot")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
LOGS = ("run.log", "command.log")


def run_minutes(folder):
    """Minutes from the start of one run to the last write of its log or its post script's."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise MeasurementError(f"{folder}: not one of {' or '.join(LOGS)}")
    log, = logs
    start = log.with_name(log.name + ".cmd")
    if not start.is_file():
        raise MeasurementError(f"{folder}: no {start.name}")
    end = log.stat().st_mtime
    post = folder / "post.log"
    if post.is_file():
        end = max(end, post.stat().st_mtime)
    minutes = (end - start.stat().st_mtime) / 60
    if minutes < 0:
        raise MeasurementError(f"{folder}: {log.name} is older than {start.name}")
    return minutes


def bench_times(spec):
    """{bench: {corner: minutes, "samples": [minutes, ...]}} for every run folder under spec/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasurementError(f"no folder {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {}
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            minutes = run_minutes(point)
            sample = SAMPLE.match(point.name)
            if sample:
                runs.setdefault("samples", []).append(minutes)
            elif point.name in CORNERS:
                runs[point.name] = minutes
            else:
                raise MeasurementError(f"{point}: not a corner or a mismatch sample")
        if not runs:
            raise MeasurementError(f"{bench}: no runs")
        table[bench.name] = runs
    if not table:
        raise MeasurementError(f"{spec}: no bench folders")
    return table


def markdown(table):
    lines = ["| bench | " + " | ".join(CORNERS) + " | mismatch samples | total |",
             "|---|" + "---|" * (len(CORNERS) + 2)]
    grand = 0.0
    for bench, runs in table.items():
        cells = [f"{runs[corner]:.1f}" if corner in runs else "" for corner in CORNERS]
        samples = runs.get("samples", [])
        if samples:
            cells.append(f"{len(samples)} runs, {min(samples):.1f} to {max(samples):.1f}, "
                         f"{sum(samples):.1f} in all")
        else:
            cells.append("")
        total = sum(runs.get(corner, 0.0) for corner in CORNERS) + sum(samples)
        grand += total
        cells.append(f"{total:.1f}")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("| all | " + " | ".join([""] * (len(CORNERS) + 1)) + f" | {grand:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/touvra/spec")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(bench_times(arguments.spec)))
    except MeasurementError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
