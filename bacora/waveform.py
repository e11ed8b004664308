from pathlib import Path

import numpy

from bacora.errors import MeasurementError


def read_wrdata(path, names):
    path = Path(path)
    names = _checked_names(names)
    lines = _numbered_lines(path)
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    single = None
    if not _numeric(lines[0][1]):
        single = _header_layout(path, lines[0], names)
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: {len(lines)} data lines, need at least 2 points")
    if single is None:
        single = _data_layout(path, lines[0], names)
    width = len(names) + 1 if single else 2 * len(names)
    table = numpy.array([_row(path, line, width) for line in lines])
    _check_table(path, lines, table, single)
    time = table[:, 0]
    values = table[:, 1:] if single else table[:, 1::2]
    record = {"time": time}
    for column, name in enumerate(names):
        record[name] = values[:, column]
    return record


def _checked_names(names):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise MeasurementError(f"names must be non-empty strings, got {names!r}")
    folded = [name.lower() for name in names]
    if "time" in folded or len(set(folded)) != len(folded):
        raise MeasurementError(f"names must be distinct and not 'time', got {names!r}")
    return names


def _numbered_lines(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from None
    lines = enumerate(text.splitlines(), start=1)
    return [(number, line.split()) for number, line in lines if line.strip()]


def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def _header_layout(path, line, names):
    number, fields = line
    folded = [field.lower() for field in fields]
    wanted = [name.lower() for name in names]
    if folded == ["time"] + wanted:
        return True
    if folded == [word for name in wanted for word in ("time", name)]:
        return False
    raise MeasurementError(
        f"{path}:{number}: neither numbers nor a header of time and {names}: {' '.join(fields)!r}")


def _data_layout(path, line, names):
    number, fields = line
    if len(fields) == len(names) + 1:
        return True
    if len(fields) == 2 * len(names):
        return False
    raise MeasurementError(
        f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1} or {2 * len(names)}"
        f" for {len(names)} vectors")


def _row(path, line, width):
    number, fields = line
    if len(fields) != width:
        raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {width}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(
            f"{path}:{number}: does not parse as numbers: {' '.join(fields)!r}") from None


def _check_table(path, lines, table, single):
    bad = numpy.flatnonzero(~numpy.all(numpy.isfinite(table), axis=1))
    if bad.size:
        raise MeasurementError(f"{path}:{lines[bad[0]][0]}: value not finite")
    width = table.shape[1]
    if single and width >= 4 and width % 2 == 0 and numpy.all(table[:, 0::2] == table[:, [0]]):
        # pairs for fewer vectors fill the same columns as one scale for more
        raise MeasurementError(
            f"{path}: holds time and value pairs, not one time for {width - 1} vectors")
    if not single:
        # each vector carries its own scale: all must be the same time
        bad = numpy.flatnonzero(numpy.any(table[:, 0::2] != table[:, [0]], axis=1))
        if bad.size:
            raise MeasurementError(f"{path}:{lines[bad[0]][0]}: vectors disagree on time")
    bad = numpy.flatnonzero(numpy.diff(table[:, 0]) < 0)
    if bad.size:
        raise MeasurementError(f"{path}:{lines[bad[0] + 1][0]}: time goes backwards")
