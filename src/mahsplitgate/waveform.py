"""ngspice tables and periodic waveforms"""

import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, required=(), verbose=True):
    """Read a table written by ngspice `wrdata` with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case column name to a numpy array. The first
    column is the scale (`time` after a transient run). A name written twice
    in a row is a complex vector (real part, then imaginary part), which is how
    wrdata stores the results of ac and sp analyses, and it is returned as one
    complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    # split header and rows
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header_line, names = lines[0]
    names = [name.lower() for name in names]
    if all(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: no column names (set wr_vecnames before wrdata)")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    # parse numbers
    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}"
            )
        try:
            data[index] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from error
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{rows[row][0]}: non-finite value in column {names[column]}"
        )

    table = _columns(path, names, data)

    # check required columns
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasurementError(
            f"{path}: missing column(s) {', '.join(missing)} (has {', '.join(table)})"
        )

    if verbose:
        scale = names[0]
        print(
            f"read {path.name}: {len(table) - 1} vectors, {len(rows)} rows, "
            f"{scale} {data[0, 0]:.6g} to {data[-1, 0]:.6g}"
        )
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _columns(path, names, data):
    # Pair a repeated name into one complex vector. Without wr_singlescale the
    # scale is repeated before every vector, so an identical copy of the first
    # column is dropped rather than reported.
    table = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name and index > 0:
            vector = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            vector = data[:, index]
            index += 1
        if name in table:
            if name == names[0] and np.array_equal(table[name], vector):
                continue
            raise MeasurementError(f"{path}: column {name} appears more than once")
        table[name] = vector
    return table


def _check_record(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasurementError(f"time has shape {t.shape}, signal has shape {x.shape}")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, x


def _whole_cycles(cycles):
    if isinstance(cycles, bool) or not float(cycles).is_integer() or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, got {cycles}")
    return int(cycles)


def uniform(t, x, freq, cycles, end=None, points_per_cycle=64):
    """Resample x on a uniform grid spanning exactly `cycles` periods up to `end`.

    The grid holds cycles * points_per_cycle samples, the last one at `end`,
    so the samples cover whole periods without repeating the first point.
    Linear interpolation is used, so the simulator step should stay below
    about 1/80 of a period for 0.01 dB accuracy on the fundamental.
    """
    t, x = _check_record(t, x)
    cycles = _whole_cycles(cycles)
    if not freq > 0:
        raise MeasurementError(f"frequency must be positive, got {freq}")
    if points_per_cycle < 4:
        raise MeasurementError(f"points_per_cycle must be at least 4, got {points_per_cycle}")

    # place the window
    period = 1.0 / freq
    slack = 1e-6 * period
    end = t[-1] if end is None else float(end)
    start = end - cycles * period
    if end > t[-1] + slack:
        raise MeasurementError(f"window end {end:.6g} s is after the record end {t[-1]:.6g} s")
    if start < t[0] - slack:
        have = (end - t[0]) / period
        raise MeasurementError(
            f"record holds {have:.2f} cycles before {end:.6g} s, window needs {cycles}"
        )

    # interpolate onto the grid
    count = cycles * points_per_cycle
    tu = end - period / points_per_cycle * np.arange(count - 1, -1, -1)
    tu = np.clip(tu, t[0], t[-1])
    if np.iscomplexobj(x):
        xu = np.interp(tu, t, x.real) + 1j * np.interp(tu, t, x.imag)
    else:
        xu = np.interp(tu, t, x)
    return tu, xu


def harmonic(t, x, freq, k, cycles, end=None, points_per_cycle=64):
    """Complex peak amplitude of harmonic k, with phase referred to t = 0.

    x(t) = |c| cos(2 pi k f t + arg c) gives c. k = 0 gives the mean.
    """
    if isinstance(k, bool) or not float(k).is_integer() or k < 0:
        raise MeasurementError(f"harmonic number must be a whole number >= 0, got {k}")
    k = int(k)
    if 2 * k >= points_per_cycle:
        raise MeasurementError(
            f"harmonic {k} is above Nyquist for {points_per_cycle} points per cycle"
        )
    tu, xu = uniform(t, x, freq, cycles, end, points_per_cycle)
    if k == 0:
        return complex(np.mean(xu))
    kernel = np.exp(-2j * math.pi * k * freq * tu)
    return complex(2.0 * np.mean(xu * kernel))


def phasor(t, x, freq, cycles, end=None):
    """Complex peak amplitude of the fundamental."""
    return harmonic(t, x, freq, 1, cycles, end)


def mean(t, x, freq, cycles, end=None):
    """Average of x over whole cycles."""
    tu, xu = uniform(t, x, freq, cycles, end)
    value = np.mean(xu)
    return complex(value) if np.iscomplexobj(xu) else float(value)
