from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or measurement input that cannot be trusted."""


def read_wrdata(path, required=(), t_stop=None):
    """Read a wrdata table written under wr_singlescale and wr_vecnames.

    Returns the time array and a dict of arrays keyed by the header names
    (for example "v(outp)" or "i(vdd)").  Every name in required must be
    present, and when t_stop is given the table must reach it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # trailing blank lines are harmless, others mean a second table
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: header must start with 'time' (wr_vecnames and wr_singlescale set?), got {lines[0][:60]!r}")
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header (wr_singlescale not set?)")
    lower = {name.lower(): name for name in names}
    missing = [name for name in required if name.lower() not in lower]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; file has {', '.join(names[1:])}")

    # ROWS
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric field {field!r}") from None
        raise
    bad = ~np.isfinite(table)
    if bad.any():
        number = int(np.argwhere(bad)[0][0]) + 2
        raise MeasureError(f"{path}:{number}: NaN or infinite value")

    # TIME AXIS
    # Steps shorter than the printed resolution, taken at a source's breakpoint, print as equal
    # times. The last row of each such run is kept.
    t = table[:, 0]
    step = np.diff(t)
    if (step < 0).any():
        number = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase")
    keep = np.append(step > 0, True)
    if keep.sum() < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
    table = table[keep]
    t = table[:, 0]
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-9) - 1e-18:
        raise MeasureError(f"{path}: ends at {t[-1]:.6g} s, before t_stop {t_stop:.6g} s (run cut short?)")

    columns = {name: table[:, index] for index, name in enumerate(names) if index > 0}
    for name in required:
        columns.setdefault(name, columns[lower[name.lower()]])
    return t, columns
