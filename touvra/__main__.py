import argparse
import sys

from . import ideal
from .measure import pick_worst, shape_error, step_peak, thd, wake_up_time
from .waveform import MeasurementError, read_wrdata


def _figure(name, value):
    print(f"{name} = {value:.4g}")


def _trace(arguments):
    record = read_wrdata(arguments.file, single_scale=arguments.single_scale)
    value = record.signal(arguments.signal)
    if arguments.minus is not None:
        value = value - record.signal(arguments.minus)
    return record.time, value


def _step(arguments):
    time, value = _trace(arguments)
    if arguments.command == "peak":
        peak = step_peak(time, value, arguments.t0, arguments.baseline, arguments.sign,
                         arguments.stop)
    else:
        shape = shape_error(time, value, arguments.t0, arguments.baseline, arguments.sign,
                            arguments.stop, span=arguments.span)
        peak = shape.peak
    _figure("tpk_us", peak.time * 1e6)
    _figure("peak_v", peak.height)
    if arguments.command == "step":
        _figure("shape_err_pct", shape.error_pct)


def _thd(arguments):
    time, value = _trace(arguments)
    result = thd(time, value, arguments.frequency, arguments.periods, arguments.harmonics)
    _figure("thd_pct", result.thd_pct)
    _figure("fundamental_v", result.fundamental)


def _wakeup(arguments):
    time, value = _trace(arguments)
    result = wake_up_time(time, value, arguments.release, arguments.baseline, arguments.tolerance)
    _figure("t_wake_us", result.time * 1e6)
    _figure("baseline_v", result.baseline)


def _worst(arguments):
    labels = []
    values = []
    for index, item in enumerate(arguments.figures):
        label, _, text = item.rpartition("=")
        try:
            values.append(float(text))
        except ValueError:
            raise MeasurementError(f"worst: {item!r} is not a figure") from None
        labels.append(label or str(index))
    worst = pick_worst(values, labels, arguments.kind)
    _figure(arguments.name, worst.value)
    print(f"{arguments.name}_at = {worst.label}")


def _ideal(arguments):
    w, gain = ideal.gain_peak()
    _figure("tpk_norm", ideal.peak_time())
    _figure("peak", ideal.peak_value())
    _figure("w_peak_norm", w)
    _figure("gain_peak", gain)
    if arguments.tpk is not None:
        _figure("scale_rad_s", ideal.frequency_scale(arguments.tpk))
        _figure("f_peak_hz", ideal.gain_peak_frequency(arguments.tpk))


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m touvra",
        description="Figures from ngspice wrdata files of the Touvra testbenches.")
    commands = parser.add_subparsers(dest="command", required=True)

    waveform = argparse.ArgumentParser(add_help=False)
    waveform.add_argument("file", help="wrdata file")
    waveform.add_argument("--signal",
                          help="vector to measure, by index or name (default: the only one)")
    waveform.add_argument("--minus", help="vector to subtract, for a differential output")
    waveform.add_argument("--single-scale", action="store_true", default=None,
                          help="the file was written with wr_singlescale")

    step = argparse.ArgumentParser(add_help=False)
    step.add_argument("--t0", type=float, required=True, help="step time in s")
    step.add_argument("--baseline", type=float,
                      help="output before the step in V (default: last sample at or before t0)")
    step.add_argument("--sign", type=int, choices=(1, -1), default=1,
                      help="direction of the expected response (default: 1)")
    step.add_argument("--stop", type=float, help="end of the part used in s, ahead of a later edge")

    for name, about in (("step", "peak time and shape error of a step response"),
                        ("peak", "peak time of a step response")):
        command = commands.add_parser(name, parents=[waveform, step], help=about)
        command.set_defaults(run=_step)
        if name == "step":
            command.add_argument("--span", type=float, default=5.0,
                                 help="comparison window in peak times (default: 5)")

    command = commands.add_parser("thd", parents=[waveform], help="THD of a tone")
    command.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    command.add_argument("--periods", type=int, required=True, help="whole periods at the end used")
    command.add_argument("--harmonics", type=int, default=9, help="highest harmonic (default: 9)")
    command.set_defaults(run=_thd)

    command = commands.add_parser("wakeup", parents=[waveform], help="wake-up time")
    command.add_argument("--release", type=float, required=True, help="power-down release in s")
    command.add_argument("--baseline", type=float, required=True,
                         help="settled output in V, from the running circuit's operating point")
    command.add_argument("--tolerance", type=float, default=5e-3, help="band in V (default: 5e-3)")
    command.set_defaults(run=_wakeup)

    command = commands.add_parser("worst", help="worst of several figures")
    command.add_argument("kind", choices=("max", "min"),
                         help="limit kind: the worst is the largest against a max")
    command.add_argument("figures", nargs="+", metavar="[LABEL=]FIGURE")
    command.add_argument("--name", default="worst", help="name printed for the figure")
    command.set_defaults(run=_worst)

    command = commands.add_parser("ideal", help="figures of the ideal H(s)")
    command.add_argument("--tpk", type=float, help="peak time in s to scale to")
    command.set_defaults(run=_ideal)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasurementError, ValueError) as error:
        print(f"touvra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
