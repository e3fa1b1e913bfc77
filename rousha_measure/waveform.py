# ---------------------------------------------------------------
# waveform.py  ngspice wrdata reader
# ---------------------------------------------------------------

import math
import os

import numpy as np

from .errors import WaveformError

TIME_COLUMN = "time"


def read_waveform(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    path = os.fspath(path)
    lines = _read_lines(path)

    names, header_number = _header(path, lines)
    rows = []
    previous_time = None
    for number, text in lines:
        if number <= header_number:
            continue
        row = _row(path, number, text, names)
        if previous_time is not None and not row[0] > previous_time:
            raise WaveformError(
                f"{path}:{number}: time {row[0]!r} is not after the previous "
                f"time {previous_time!r}"
            )
        previous_time = row[0]
        rows.append(row)

    if not rows:
        raise WaveformError(f"{path}:{header_number}: header but no data rows")

    table = np.array(rows, dtype=float)
    return {name: table[:, index] for index, name in enumerate(names)}


def pick_column(columns, name, source="waveform"):
    """Return a column by name, also trying the ngspice branch alias."""
    for candidate in (name, *_aliases(name)):
        if candidate in columns:
            return columns[candidate]
    available = ", ".join(columns)
    raise WaveformError(f"{source}: no column {name!r} (columns: {available})")


# ---------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------

def _read_lines(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform ({error})") from None

    # Comment lines are accepted so that test inputs can name their origin
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            lines.append((number, stripped))
    return lines


def _header(path, lines):
    if not lines:
        raise WaveformError(f"{path}: empty waveform file, no header line")

    number, text = lines[0]
    names = text.split()
    if names[0] != TIME_COLUMN:
        raise WaveformError(
            f"{path}:{number}: header must start with {TIME_COLUMN!r}, "
            f"found {names[0]!r}"
        )
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise WaveformError(
            f"{path}:{number}: repeated column names {', '.join(duplicates)}"
        )
    return names, number


def _row(path, number, text, names):
    fields = text.split()
    if len(fields) != len(names):
        raise WaveformError(
            f"{path}:{number}: {len(fields)} fields, expected {len(names)}"
        )

    values = []
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WaveformError(
                f"{path}:{number}: field {field!r} of column {name!r} "
                f"is not a finite number"
            )
        values.append(value)
    return values


def _aliases(name):
    # ngspice names a source current either i(vdd) or vdd#branch
    lowered = name.lower()
    if lowered.startswith("i(") and lowered.endswith(")"):
        return (f"{name[2:-1]}#branch",)
    if lowered.endswith("#branch"):
        return (f"i({name[:-len('#branch')]})",)
    return ()
