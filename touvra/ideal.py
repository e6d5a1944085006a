from functools import cached_property

import numpy as np
from scipy import optimize

# H(s) of the specification, section 1, in normalised frequency
NUMERATOR = (38.45, -76.52, 1513.6, 0.0)
DENOMINATOR = (1.0, 16.4, 128.6, 581.9, 1484.5, 1681.8)


class RationalFilter:
    """A stable, strictly proper H(s) with simple poles, given by its polynomials."""

    def __init__(self, numerator, denominator):
        self.numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "f")
        self.denominator = np.trim_zeros(np.asarray(denominator, dtype=float), "f")
        if self.numerator.size >= self.denominator.size:
            raise ValueError("H(s) must be strictly proper")

        self.poles = np.roots(self.denominator)
        if (self.poles.real >= 0).any():
            raise ValueError("H(s) has a pole in the right half-plane or on the axis")

        # step response from the partial fractions of H(s)/s
        if self.numerator[-1] == 0.0:
            step_numerator = self.numerator[:-1]
            step_denominator = self.denominator
        else:
            step_numerator = self.numerator
            step_denominator = np.append(self.denominator, 0.0)
        poles = np.roots(step_denominator)
        gaps = np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size)
        if gaps.min() < 1e-6 * np.abs(poles).max():
            raise ValueError("repeated poles are not supported")
        self._step_poles = poles
        self._step_residues = (np.polyval(step_numerator, poles)
                               / np.polyval(np.polyder(step_denominator), poles))

    def _expand(self, t, residues):
        t = np.asarray(t, dtype=float)
        ramp = np.maximum(t, 0.0)
        y = np.real(np.exp(np.multiply.outer(ramp, self._step_poles)) @ residues)
        return np.where(t >= 0.0, y, 0.0)

    def step(self, t):
        """Unit step response at normalised time t (zero before 0)."""
        return self._expand(t, self._step_residues)

    def impulse(self, t):
        return self._expand(t, self._step_residues * self._step_poles)

    def response(self, w):
        """H(jw) at normalised angular frequency w."""
        s = 1j * np.asarray(w, dtype=float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    @cached_property
    def _step_peak(self):
        horizon = 40.0 / np.abs(self.poles.real).min()
        t = np.linspace(0.0, horizon, 40001)
        y = self.step(t)
        index = int(np.argmax(np.abs(y)))
        if index in (0, t.size - 1) or self.impulse(t[index - 1]) * self.impulse(t[index + 1]) > 0:
            raise ValueError("the step response has no peak")
        time = optimize.brentq(self.impulse, t[index - 1], t[index + 1], xtol=1e-12)
        return time, float(self.step(time))

    @property
    def peak_time(self):
        """Normalised time of the largest step-response excursion."""
        return self._step_peak[0]

    @property
    def peak_value(self):
        return self._step_peak[1]

    @cached_property
    def gain_peak(self):
        """(w, |H(jw)|) at the largest gain."""
        magnitude = np.abs(self.poles)
        w = np.logspace(np.log10(magnitude.min()) - 3, np.log10(magnitude.max()) + 3, 20001)
        gain = np.abs(self.response(w))
        index = int(np.argmax(gain))
        if index in (0, w.size - 1):
            raise ValueError("the gain has no peak")
        best = optimize.minimize_scalar(lambda x: -abs(self.response(x)),
                                        bounds=(w[index - 1], w[index + 1]), method="bounded",
                                        options={"xatol": 1e-10})
        return float(best.x), float(abs(self.response(best.x)))


TOUVRA = RationalFilter(NUMERATOR, DENOMINATOR)


def peak_time():
    return TOUVRA.peak_time


def peak_value():
    return TOUVRA.peak_value


def gain_peak():
    return TOUVRA.gain_peak


def frequency_scale(peak_time_s):
    """Angular frequency scale W (rad/s) that puts the step peak at peak_time_s."""
    if not peak_time_s > 0:
        raise ValueError("peak time must be positive")
    return TOUVRA.peak_time / peak_time_s


def gain_peak_frequency(peak_time_s):
    """Frequency of the gain peak in Hz for a filter whose step peaks at peak_time_s."""
    return frequency_scale(peak_time_s) * TOUVRA.gain_peak[0] / (2 * np.pi)


def step_response(t, peak_time_s=None, model=TOUVRA):
    """Unit step response of H(s), t in seconds after the step.

    Without peak_time_s the time is normalised. With it the response is
    scaled in time so that it peaks at peak_time_s.
    """
    t = np.asarray(t, dtype=float)
    if peak_time_s is None:
        return model.step(t)
    if not peak_time_s > 0:
        raise ValueError("peak time must be positive")
    return model.step(t * model.peak_time / peak_time_s)
