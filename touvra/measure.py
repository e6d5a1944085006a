from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from .ideal import TOUVRA
from .waveform import FLAT_LIMIT, MeasurementError, check_trace


@dataclass(frozen=True)
class StepPeak:
    time: float
    height: float
    baseline: float


@dataclass(frozen=True)
class StepShape:
    error_pct: float
    peak: StepPeak
    window: float


@dataclass(frozen=True)
class Distortion:
    thd_pct: float
    fundamental: float
    harmonics: np.ndarray
    residual_pct: float


@dataclass(frozen=True)
class WakeUp:
    time: float
    baseline: float


@dataclass(frozen=True)
class NodeLevels:
    common_mode: float
    room: float


@dataclass(frozen=True)
class Worst:
    value: float
    index: int
    label: object


def _check_sign(sign):
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign!r}")


def _trapezoid_weights(time):
    step = np.diff(time)
    weights = np.empty_like(time)
    weights[0] = step[0] / 2
    weights[-1] = step[-1] / 2
    weights[1:-1] = (step[:-1] + step[1:]) / 2
    return weights


def _step_trace(time, value, t0, stop):
    time, value = check_trace(time, value, "step response")
    if not time[0] <= t0 < time[-1]:
        raise MeasurementError(
            f"step response: step at {t0:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    if stop is not None:
        if not stop > t0:
            raise ValueError("stop must come after the step")
        kept = time <= stop
        time, value = check_trace(time[kept], value[kept], "step response")
    return time, value


def step_peak(time, value, t0, baseline=None, sign=1, stop=None, min_drop=0.01):
    """Peak of a step response, timed from the step at t0.

    The excursion is sign * (value - baseline), so a response that goes the
    other way than ``sign`` says is refused. The baseline defaults to the
    last sample at or before t0. Only the record up to ``stop`` is used, to
    leave out a later edge. The output must fall from its peak by
    ``min_drop`` of the peak height before that, otherwise the step is
    taken as unfinished.
    """
    _check_sign(sign)
    time, value = _step_trace(time, value, t0, stop)
    if baseline is None:
        baseline = float(value[time <= t0][-1])

    excursion = sign * (value - baseline)
    after = np.flatnonzero(time > t0)
    if after.size < 3:
        raise MeasurementError("step response: fewer than three points after the step")
    index = int(after[np.argmax(excursion[after])])
    height = excursion[index]
    opposite = -excursion[after].min()

    # polarity and completeness
    if height < FLAT_LIMIT:
        raise MeasurementError(
            f"step response: no excursion in the {'positive' if sign > 0 else 'negative'} "
            "direction, inverted output or wrong sign")
    if opposite > height:
        raise MeasurementError(
            f"step response: the largest excursion ({opposite:.4g} V) goes against the given "
            f"sign {sign:+d}, inverted output or wrong sign")
    if excursion[index:].min() > height * (1 - min_drop):
        raise MeasurementError(
            "step response: the output does not fall from its peak before the record ends, "
            "unfinished step")
    if index == after[0]:
        raise MeasurementError("step response: peak at the first point after the step")

    # parabola through the three samples around the peak
    x = time[index - 1:index + 2] - time[index]
    unit = x[2] - x[0]
    a, b, c = np.polyfit(x / unit, excursion[index - 1:index + 2], 2)
    shift = 0.0
    if a < 0:
        shift = float(np.clip(-b / (2 * a), x[0] / unit, x[2] / unit))
    peak = float(np.polyval((a, b, c), shift))
    return StepPeak(float(time[index] + shift * unit - t0), peak, float(baseline))


def shape_error(time, value, t0, baseline=None, sign=1, stop=None, span=5.0, min_span=3.0,
                model=TOUVRA):
    """Largest deviation from the ideal step response, in percent of the peak.

    The ideal response is scaled in time to the measured peak time and in
    height to the measured peak. The comparison runs from t0 over ``span``
    peak times, or to the end of the record (or ``stop``) if that comes
    first, which must then lie at least ``min_span`` peak times after the
    step.
    """
    peak = step_peak(time, value, t0, baseline, sign, stop)
    time, value = _step_trace(time, value, t0, stop)

    available = (time[-1] - t0) / peak.time
    if available < min_span:
        raise MeasurementError(
            f"step response: the record ends {available:.2f} peak times after the step, "
            f"{min_span:g} are needed")
    window = min(span, available) * peak.time

    inside = (time >= t0) & (time <= t0 + window)
    measured = sign * (value[inside] - peak.baseline)
    ideal = (peak.height / model.peak_value
             * model.step((time[inside] - t0) * model.peak_time / peak.time))
    error = np.abs(measured - ideal).max() / peak.height * 100
    return StepShape(float(error), peak, float(window))


def thd(time, value, frequency, periods, harmonics=9, max_residual=0.01):
    """THD of a tone from harmonics 2 to ``harmonics``, over its last whole periods.

    Sines and cosines at every harmonic are fitted by least squares to the
    samples themselves, each weighted by its share of the time axis, so
    uneven transient steps need no resampling. The fit fails when it leaves
    more than ``max_residual`` of the AC signal unexplained, which is the
    case for a wrong frequency or a record that has not settled.
    """
    time, value = check_trace(time, value, "tone")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number of at least one")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError("harmonics must be a whole number of at least two")
    harmonics = int(harmonics)

    # last whole periods
    duration = periods / frequency
    start = time[-1] - duration
    held = (time[-1] - time[0]) * frequency
    if start < time[0] - 1e-9 * duration:
        raise MeasurementError(f"tone: the record holds {held:.3g} periods, {periods} are needed")
    start = max(start, time[0])
    later = time > start
    t = np.concatenate(([start], time[later])) - start
    v = np.concatenate(([np.interp(start, time, value)], value[later]))

    longest = np.diff(t).max()
    if longest > 1 / (2 * harmonics * frequency):
        raise MeasurementError(
            f"tone: time steps of up to {longest:.3g} s are too coarse for harmonic {harmonics} "
            f"of {frequency:.4g} Hz, limit the step to {1 / (2 * harmonics * frequency):.3g} s")

    # fit
    phase = 2 * np.pi * frequency * t
    orders = np.arange(1, harmonics + 1)
    # a linear term takes up slow baseline drift, which would otherwise leak into the sines
    basis = np.column_stack([np.ones_like(t), t / duration - 0.5,
                             np.cos(np.outer(phase, orders)), np.sin(np.outer(phase, orders))])
    weights = _trapezoid_weights(t)
    root = np.sqrt(weights)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("tone: the samples cannot resolve every harmonic")

    amplitudes = np.hypot(coefficients[2:2 + harmonics], coefficients[2 + harmonics:])
    mean = np.sum(weights * v) / np.sum(weights)
    signal_rms = np.sqrt(np.sum(weights * (v - mean) ** 2) / np.sum(weights))
    residual_rms = np.sqrt(np.sum(weights * (v - basis @ coefficients) ** 2) / np.sum(weights))
    if signal_rms * 2 * np.sqrt(2) < FLAT_LIMIT:
        raise MeasurementError("tone: flat over the periods used")

    fundamental = amplitudes[0]
    if fundamental < 1e-3 * signal_rms:
        raise MeasurementError(f"tone: no fundamental at {frequency:.4g} Hz")
    residual = residual_rms / signal_rms
    if residual > max_residual:
        raise MeasurementError(
            f"tone: the fit at {frequency:.4g} Hz leaves {residual * 100:.3g} % of the signal, "
            "wrong frequency or an unsettled record")

    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental * 100
    return Distortion(float(distortion), float(fundamental), amplitudes[1:], float(residual * 100))


def node_levels(time, positive, negative, reference, cascode_source, start):
    """Common mode of a node pair against its reference, and the node's lowest room over a cascode.

    The common mode is the time-weighted mean of (positive + negative) / 2 minus the reference
    from ``start`` on. The room is the smallest positive - cascode_source over the same part, the
    drain-source voltage of the output copy's cascode that writes the positive node.
    """
    time, positive = check_trace(time, positive, "node")
    traces = [positive]
    for trace, name in ((negative, "negative node"), (reference, "reference"),
                        (cascode_source, "cascode source")):
        # a steady reference is expected, so only the size and the values are checked here
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise MeasurementError(f"node: {name} has {trace.size} values for {time.size} times")
        if not np.isfinite(trace).all():
            raise MeasurementError(f"node: {name} holds a value that is not finite")
        traces.append(trace)
    positive, negative, reference, source = traces
    if not time[0] <= start < time[-1]:
        raise MeasurementError(
            f"node: the window from {start:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    window = time >= start
    if window.sum() < 2:
        raise MeasurementError("node: too few points in the window")
    weights = _trapezoid_weights(time[window])
    offset = (positive + negative) / 2 - reference
    common_mode = float(np.sum(weights * offset[window]) / np.sum(weights))
    room = float(np.min((positive - source)[window]))
    return NodeLevels(common_mode, room)


def wake_up_time(time, value, release, baseline, tolerance=5e-3):
    """Time from release until the output enters and stays within tolerance of its settled level.

    The settled level is given, never taken from the record, because an output that
    drifts slowly towards it looks still over the end of a short record.
    """
    time, value = check_trace(time, value, "wake-up")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    if baseline is None or not np.isfinite(baseline):
        raise ValueError(f"settled level {baseline!r} is not a number")
    baseline = float(baseline)
    if not time[0] <= release < time[-1]:
        raise MeasurementError(
            f"wake-up: release at {release:.4g} s lies outside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")

    deviation = value - baseline
    after = np.flatnonzero(time >= release)
    outside = after[np.abs(deviation[after]) > tolerance]
    if outside.size == 0:
        return WakeUp(0.0, baseline)
    last = int(outside[-1])
    if last == time.size - 1:
        raise MeasurementError(
            f"wake-up: the output is still {deviation[last] * 1e3:+.3g} mV from its settled level at "
            "the end of the record, it never settles")

    # crossing of the band edge, interpolated
    edge = np.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    settle = time[last] + fraction * (time[last + 1] - time[last])
    return WakeUp(float(settle - release), baseline)


def pick_worst(figures, labels=None, kind="max"):
    """Worst of several figures: the largest against a maximum, the smallest against a minimum.

    ``figures`` is a sequence, with optional labels, or a mapping from label
    to figure. Ties go to the first.
    """
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    if isinstance(figures, Mapping):
        if labels is not None:
            raise ValueError("a mapping brings its own labels")
        labels = list(figures)
        figures = list(figures.values())

    values = np.asarray(figures, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("worst: no figures to pick from")
    if labels is None:
        labels = list(range(values.size))
    elif len(labels) != values.size:
        raise ValueError(f"{len(labels)} labels for {values.size} figures")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise MeasurementError(f"worst: figure {labels[bad[0]]} is {values[bad[0]]}")

    index = int(np.argmax(values) if kind == "max" else np.argmin(values))
    return Worst(float(values[index]), index, labels[index])
