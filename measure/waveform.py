import io
import re

import numpy as np

from measure import MeasureError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FOREIGN = re.compile(r"[^0-9.eE+\-\s]")  # any character that no %e number holds
NOT_FINITE = {"nan", "inf", "infinity"}


class Waveform(dict):
    """Vectors of one wrdata file by name; the scale is the first entry."""

    def __init__(self, path, scale, vectors):
        super().__init__(vectors)
        self.path = path
        self.scale = scale

    def real(self, name):
        if np.iscomplexobj(self[name]):
            raise MeasureError(f"{self.path}: column '{name}' is complex where a real one is needed")
        return self[name]

    def complex(self, name):
        if not np.iscomplexobj(self[name]):
            raise MeasureError(f"{self.path}: column '{name}' is real, write it as a complex vector")
        return self[name]


def read(path, columns=None):
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None

    lines = text.splitlines()
    numbered = [(index + 1, line) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    header_line, header = numbered[0]
    names = header.split()
    if all(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: header holds no vector names (set wr_vecnames)")
    layout = _layout(path, header_line, names)

    # ROWS
    width = len(names)
    body = numbered[1:]
    data = _parse_fast(body, width)
    if data is None:
        data = _parse_rows(path, body, width)
    if len(data) < 2:
        raise MeasureError(f"{path}:{numbered[-1][0]}: {len(data)} data rows, at least 2 are needed")
    line_of = [number for number, _ in body]

    # An overflowing exponent such as 1e999 reads as infinity.
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argmax(bad.any(axis=1)))
        raise MeasureError(f"{path}:{line_of[row]}: value is not finite")

    scale = data[:, 0]
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}:{line_of[row]}: {names[0]} {scale[row]:e} does not increase past {scale[row - 1]:e}")

    # VECTORS
    wanted = [name for name, _ in layout] if columns is None else list(columns)
    vectors = {names[0]: scale}
    columns_of = dict(layout)
    for name in wanted:
        if name == names[0]:
            continue
        if name not in columns_of:
            raise MeasureError(
                f"{path}:{header_line}: no column '{name}' (header: {' '.join(dict.fromkeys(names))})")
        index = columns_of[name]
        if isinstance(index, tuple):
            vectors[name] = data[:, index[0]] + 1j * data[:, index[1]]
        else:
            vectors[name] = data[:, index].copy()
    return Waveform(path, names[0], vectors)


def _layout(path, line, names):
    layout = []
    seen = set()
    index = 1
    while index < len(names):
        name = names[index]
        if name == names[0]:
            raise MeasureError(f"{path}:{line}: scale '{name}' appears again (set wr_singlescale)")
        if name in seen:
            raise MeasureError(f"{path}:{line}: vector '{name}' appears twice apart")
        seen.add(name)
        if index + 1 < len(names) and names[index + 1] == name:
            layout.append((name, (index, index + 1)))
            index += 2
        else:
            layout.append((name, index))
            index += 1
    return layout


def _parse_fast(body, width):
    text = "\n".join(line for _, line in body)
    if not body or FOREIGN.search(text):
        return None
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError:
        return None
    return data if data.shape == (len(body), width) else None


def _parse_rows(path, body, width):
    """Read row by row to name the first bad line."""
    rows = []
    for number, line in body:
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} values where the header has {width}")
        if FOREIGN.search(line):
            _reject_token(path, number, tokens)
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            _reject_token(path, number, tokens)
    return np.array(rows).reshape(len(rows), width)


def _reject_token(path, line, tokens):
    for token in tokens:
        if token.lower().lstrip("+-") in NOT_FINITE:
            raise MeasureError(f"{path}:{line}: value '{token}' is not finite")
        if not NUMBER.fullmatch(token):
            raise MeasureError(f"{path}:{line}: '{token}' is not a number")
    raise MeasureError(f"{path}:{line}: row does not read as numbers")
