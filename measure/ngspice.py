"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np

from measure import MeasureError, checks


def _columns(header):
    """Group header names into (name, first column, width); a complex vector takes two columns."""
    groups = []
    for index, name in enumerate(header):
        if groups and groups[-1][0].lower() == name.lower() and groups[-1][2] == 1 and index > 1:
            groups[-1] = (groups[-1][0], groups[-1][1], 2)
        else:
            groups.append((name, index, 1))
    return groups


def read_table(path, names):
    """Read a table written by wrdata under wr_singlescale and wr_vecnames.

    Returns (scale, {name: array}); a name with two columns becomes a complex array.
    Names match without regard to case, as ngspice's own do.
    """
    if isinstance(names, str) or not names:
        raise MeasureError("read_table: give a non-empty list of vector names")
    path = Path(path)
    text = checks.text(path, "table")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")

    # read header
    header = lines[0][1]
    for token in header:
        try:
            float(token)
        except ValueError:
            continue
        raise MeasureError(f"{path}: first line is not a header of names (set wr_vecnames)")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names no vector besides the scale")
    groups = _columns(header)
    scale_name = header[0]
    if any(name.lower() == scale_name.lower() for name, _, _ in groups[1:]):
        raise MeasureError(f"{path}: the scale '{scale_name}' repeats (set wr_singlescale)")

    # read rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.empty((len(rows), len(header)))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != len(header):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, header has {len(header)}")
        try:
            data[row] = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value in '{' '.join(tokens)}'") from None
        if not np.all(np.isfinite(data[row])):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale '{scale_name}' is not strictly increasing")

    # pick requested vectors
    vectors = {}
    for name in names:
        found = [group for group in groups if group[0].lower() == str(name).lower()]
        if not found:
            raise MeasureError(f"{path}: no vector '{name}' (has {', '.join(g[0] for g in groups)})")
        if len(found) > 1:
            raise MeasureError(f"{path}: vector '{name}' appears {len(found)} times")
        _, first, width = found[0]
        if width == 2:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first].copy()
    return scale, vectors


def read_printed(path, names):
    """Values that ngspice's print wrote as 'name = value'."""
    path = Path(path)
    values = {}
    for line in checks.text(path, "printed values").splitlines():
        if "=" in line:
            key, _, value = line.partition("=")
            try:
                values[key.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: unparsed line '{line.strip()}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


# ngspice's words for an operating point that did not converge
# It falls back to a transient operating point, and the deck goes on from it. A singular matrix
# that gmin stepping then gets past, as KLU reports on the first try, is a converged point.
OPERATING_POINT_FAILURES = ("transient op", "stepping failed", "simulation(s) aborted")


def check_operating_point(path):
    """Fail unless the simulator log at path exists and shows no operating point that failed."""
    for line in checks.text(path, "simulator log").splitlines():
        lowered = line.lower()
        if any(words in lowered for words in OPERATING_POINT_FAILURES):
            raise MeasureError(f"{path}: the operating point did not converge ('{line.strip()}'): run void")
