"""Reader for ngspice wrdata files and the window arithmetic shared by the post steps."""

import numpy as np
from scipy import integrate


class MeasureError(Exception):
    """Input that must stop a post step before it prints any figure."""


def read_lines(path):
    """Lines of a text file, with a MeasureError for a missing or unreadable one."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_waveform(path, scale, names, min_rows=2):
    """Return {name: array} for the scale and the named vectors of a wrdata file.

    The file must come from wrdata with wr_singlescale and wr_vecnames set: one
    header line of vector names, the scale first, then rows of floats.
    """
    lines = read_lines(path)

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")
    header_number, header = numbered[0]
    if _is_number(header[0]):
        raise MeasureError(
            f"{path}: line {header_number} holds numbers, expected a header of vector names (set wr_vecnames)"
        )
    header = [name.lower() for name in header]
    if header[0] != scale.lower():
        raise MeasureError(f"{path}: first column is '{header[0]}', expected the scale '{scale}'")
    wanted = [scale.lower()] + [name.lower() for name in names]
    for name in wanted:
        count = header.count(name)
        if count == 0:
            raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        if count > 1:
            raise MeasureError(f"{path}: column '{name}' appears {count} times")

    # rows
    rows = numbered[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, expected at least {min_rows}")
    width = len(header)
    data = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, the header has {width}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is garbled: {' '.join(fields)[:60]!r}") from None

    # values
    columns = {}
    for name in wanted:
        column = data[:, header.index(name)]
        bad = ~np.isfinite(column)
        if bad.any():
            number = rows[int(np.argmax(bad))][0]
            raise MeasureError(f"{path}: column '{name}' is not finite at line {number}")
        columns[name] = column
    steps = np.diff(columns[wanted[0]])
    if (steps < 0).any():
        number = rows[int(np.argmax(steps < 0)) + 1][0]
        raise MeasureError(f"{path}: scale '{scale}' goes backwards at line {number}")
    if columns[wanted[0]][-1] <= columns[wanted[0]][0]:
        raise MeasureError(f"{path}: scale '{scale}' does not advance")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def require_span(t, start, stop, purpose):
    """Fail unless the record covers [start, stop]."""
    if t[0] > start or t[-1] < stop:
        raise MeasureError(
            f"record covers {t[0]:.6g} to {t[-1]:.6g} s, but the {purpose} needs {start:.6g} to {stop:.6g} s"
        )


def require_time_step(t, start, stop, max_step, purpose):
    """Fail if any raw time step touching [start, stop] is longer than max_step."""
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), len(t) - 1)
    steps = np.diff(t[first:last + 1])
    # A transient run with tmax equal to the limit takes steps that exceed it in the last digits.
    if len(steps) and steps.max() > max_step * (1 + 1e-6):
        where = first + int(np.argmax(steps))
        raise MeasureError(
            f"time step of {steps.max() * 1e12:.4g} ps at {t[where]:.6g} s is longer than the "
            f"{max_step * 1e12:.4g} ps that the {purpose} allows (lower the transient's tmax)"
        )


def window_integral(t, v, start, stop):
    """Trapezoid integral of v over [start, stop] on the raw points, edges interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    first = int(np.searchsorted(t, start, side="right"))
    last = int(np.searchsorted(t, stop, side="left"))
    times = np.concatenate(([start], t[first:last], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[first:last], [np.interp(stop, t, v)]))
    return float(integrate.trapezoid(values, times))


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    return window_integral(t, v, start, stop) / (stop - start)


def interval_means(t, v, bounds):
    """Time average of v over each interval between consecutive bounds.

    As window_integral, v is taken as straight between the raw points, so each
    mean equals window_mean over the same interval.
    """
    bounds = np.asarray(bounds, dtype=float)
    if len(bounds) < 2 or (np.diff(bounds) <= 0).any():
        raise MeasureError("interval bounds must rise")
    if not (t[0] <= bounds[0] and bounds[-1] <= t[-1]):
        raise MeasureError(f"intervals {bounds[0]:.6g} to {bounds[-1]:.6g} s lie outside the record")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))

    # area from t[0] to each bound, on the segment that holds it
    segment = np.clip(np.searchsorted(t, bounds, side="right") - 1, 0, len(t) - 2)
    left, right = t[segment], t[segment + 1]
    width = right - left
    into = bounds - left
    slope = np.divide(v[segment + 1] - v[segment], width, out=np.zeros_like(width), where=width > 0)
    at_bounds = area[segment] + into * (v[segment] + slope * into / 2)
    return np.diff(at_bounds) / np.diff(bounds)


def drift_mv(v):
    """Distance of the last sample from the first, in mV."""
    return abs(float(v[-1] - v[0])) * 1e3
