import sys
from pathlib import Path

import numpy as np
import pytest

# lets plain "pytest tests" import the package without installing it
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture
def uneven_time():
    """Time axis from start to stop with steps drawn between 0.3 and 1.7 times the mean."""

    def make(start, stop, step, seed=1):
        generator = np.random.default_rng(seed)
        count = int((stop - start) / step * 1.2) + 10
        steps = step * generator.uniform(0.3, 1.7, count)
        time = start + np.concatenate(([0.0], np.cumsum(steps)))
        time = time[time < stop]
        return np.append(time, stop)

    return make


@pytest.fixture
def write_wrdata():
    """Write vectors the way ngspice's wrdata does, scale beside every value."""

    def write(path, time, *values, names=None, single_scale=False):
        columns = [time] if single_scale else []
        header = ["time"] if single_scale else []
        for index, value in enumerate(values):
            if not single_scale:
                columns.append(time)
                header.append("time")
            columns.append(value)
            header.append(names[index] if names else f"v{index}")
        lines = []
        if names:
            lines.append(" " + "".join(f"{name:<16}" for name in header))
        for row in np.column_stack(columns):
            lines.append("".join(f"{number: .8e} " for number in row))
        Path(path).write_text("\n".join(lines) + "\n")
        return path

    return write


def second_order_step(t, zeta, w0):
    """Unit step response of w0^2/(s^2 + 2 zeta w0 s + w0^2), zero before 0."""
    damped = w0 * np.sqrt(1 - zeta ** 2)
    ramp = np.maximum(t, 0.0)
    envelope = np.exp(-zeta * w0 * ramp) / np.sqrt(1 - zeta ** 2)
    y = 1 - envelope * np.sin(damped * ramp + np.arccos(zeta))
    return np.where(t >= 0, y, 0.0)


@pytest.fixture
def second_order():
    return second_order_step
