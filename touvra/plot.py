"""Plots for the datasheet, made from the records that a bench run leaves."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .ideal import step_response
from .measure import step_peak
from .benches.step import settled_output
from .waveform import MeasurementError, read_wrdata

CODES = (0, 16, 31)


def plot_step(folder, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in CODES:
        record = read_wrdata(Path(folder) / f"code{code}" / f"step_code{code}.txt")
        time, value, start = settled_output(record)
        peak = step_peak(time, value, start)
        after = time >= start
        measured = (value[after] - peak.baseline) * 1e3
        time = time[after] - start
        ideal = step_response(time, peak_time_s=peak.time)
        ideal = ideal / ideal.max() * peak.height * 1e3
        line, = axes.plot(time * 1e6, measured, label=f"code {code}, peak {peak.time * 1e6:.2f} us")
        axes.plot(time * 1e6, ideal, "--", color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("time after the input step (us)")
    axes.set_ylabel("OUT - baseline (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, 80)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, title="dashed: ideal H(s) at the same peak", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m touvra.plot")
    parser.add_argument("kind", choices=["step"])
    parser.add_argument("folder", help="run folder of the step bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Touvra step response at OUT, 50 mV input step, schematic")
    arguments = parser.parse_args(argv)
    try:
        return plot_step(arguments.folder, arguments.output, arguments.title)
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
