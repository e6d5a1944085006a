import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# volts, far above the wiggle that ngspice leaves on a steady node
FLAT_LIMIT = 1e-6


class MeasurementError(Exception):
    """Input that no figure can be taken from."""


@dataclass
class Record:
    """Columns of one wrdata file, on a single time axis."""

    path: str
    time: np.ndarray
    signals: list
    names: list | None

    def signal(self, key=None):
        """Return a value column by index or by vector name."""
        if key is None:
            if len(self.signals) != 1:
                raise MeasurementError(
                    f"{self.path}: holds {len(self.signals)} vectors, name the one to measure")
            return self.signals[0]

        if isinstance(key, str) and not key.lstrip("-").isdigit():
            if self.names is None:
                raise MeasurementError(f"{self.path}: has no vector names, select {key!r} by index")
            if key not in self.names:
                raise MeasurementError(
                    f"{self.path}: no vector {key!r} among {', '.join(self.names)}")
            return self.signals[self.names.index(key)]

        index = int(key)
        if not 0 <= index < len(self.signals):
            raise MeasurementError(f"{self.path}: no vector {index}, it holds {len(self.signals)}")
        return self.signals[index]


def parse_number(token, where, hint=""):
    """A printed figure as a finite float, or a MeasurementError that names where it stood."""
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where} is {token}{hint}")
    return value


# what ngspice prints when its operating-point search has failed and it falls back on a transient
TRANSIENT_FALLBACK = "Transient op started"


def operating_level(path, name):
    """The figure ``name = number`` that a deck echoes once after its op run, from ngspice's log.

    A log that shows the transient fallback is refused: the operating point did not come from
    ngspice's own search, and slow nodes need not have settled where the fallback stopped.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if TRANSIENT_FALLBACK in text:
        raise MeasurementError(
            f"{path}: ngspice found no operating point by its own search and fell back on a "
            "transient, so no settled level is taken from it")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines give {name}, one is needed")
    return parse_number(found[0], f"{path}: {name}")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, single_scale=None):
    """Read a file written by ngspice's wrdata from a real analysis.

    By default every vector brings its own scale column ("x value" pairs).
    With ``single_scale`` true the file holds one time column followed by
    the values (wr_singlescale). Left as None, the layout is taken from the
    column count and the scale columns.
    """
    path = str(path)
    try:
        raw = Path(path).read_bytes()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a wrdata text file (binary content)") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # a missing last line end means the file was cut, because ngspice ends every line
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated, the last line has no line end")

    lines = text.rstrip("\n").split("\n")
    rows = [line.split() for line in lines]

    # optional header from wr_vecnames
    names = None
    first = 0
    if not all(_is_number(token) for token in rows[0]):
        names = rows[0]
        first = 1
    if first == len(rows):
        raise MeasurementError(f"{path}: holds vector names but no data")

    width = len(rows[first])
    if names is not None and len(names) != width:
        raise MeasurementError(
            f"{path}: header names {len(names)} columns but line {first + 1} holds {width}")
    for number, row in enumerate(rows[first:], start=first + 1):
        if not row:
            raise MeasurementError(
                f"{path}: blank line {number}, more than one data block (a swept run?)")
        if len(row) != width:
            raise MeasurementError(
                f"{path}: line {number} holds {len(row)} columns instead of {width}, "
                "truncated or garbled")

    try:
        data = np.array(rows[first:], dtype=float)
    except ValueError:
        for number, row in enumerate(rows[first:], start=first + 1):
            for token in row:
                if not _is_number(token):
                    raise MeasurementError(
                        f"{path}: line {number} holds {token!r}, not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}: line {row + first + 1} column {column + 1} is {data[row, column]}")

    # column layout
    if width < 2:
        raise MeasurementError(f"{path}: one column only, no values beside the scale")
    paired = width % 2 == 0 and all(
        np.array_equal(data[:, 0], data[:, column]) for column in range(2, width, 2))
    if single_scale is None:
        if paired:
            single_scale = False
        elif width % 2 == 1:
            single_scale = True
        else:
            raise MeasurementError(
                f"{path}: scale columns differ, not paired wrdata columns "
                "(a wr_singlescale file must be declared as such)")
    elif not single_scale and not paired:
        raise MeasurementError(f"{path}: scale columns differ or are missing")

    if single_scale:
        columns = list(range(1, width))
    else:
        columns = list(range(1, width, 2))
    time = data[:, 0]
    values = data[:, columns]
    if names is not None:
        names = [names[column] for column in columns]

    # time order
    step = np.diff(time)
    backwards = np.flatnonzero(step < 0)
    if backwards.size:
        number = backwards[0] + first + 2
        raise MeasurementError(
            f"{path}: time steps back at line {number}, truncated, garbled or a swept run")

    # keep the later of points that print the same time, because nine digits
    # cannot separate the short steps that ngspice takes after a breakpoint
    keep = np.append(step > 0, True)
    time = time[keep]
    values = values[keep]

    return Record(path, time, [values[:, column].copy() for column in range(values.shape[1])],
                  names)


def check_trace(time, value, what="waveform"):
    """Return time and value as float arrays, or raise if no figure can be taken."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError(f"{what}: time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasurementError(f"{what}: {time.size} time points but {value.size} values")
    if time.size < 3:
        raise MeasurementError(f"{what}: {time.size} points, empty or nearly so")

    for name, array in (("time", time), ("value", value)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise MeasurementError(f"{what}: {name} at point {bad[0]} is {array[bad[0]]}")

    step = np.diff(time)
    if (step <= 0).any():
        index = np.flatnonzero(step <= 0)[0] + 1
        raise MeasurementError(f"{what}: time does not increase at point {index}")

    if np.ptp(value) < FLAT_LIMIT:
        raise MeasurementError(f"{what}: flat, it spans {np.ptp(value):.3g} V")
    return time, value
