"""Reader for ngspice wrdata text files.

Every written vector takes two columns, its scale and its value. With
`set wr_vecnames` the first line holds the column names.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.errors import MeasureError


@dataclass(frozen=True, eq=False)
class WrData:
    path: Path
    x: np.ndarray
    y: np.ndarray
    names: tuple[str, ...] | None = None

    def __len__(self):
        return self.y.shape[1]

    def index(self, key):
        if isinstance(key, (int, np.integer)):
            if not 0 <= key < len(self):
                raise MeasureError(f"{self.path}: vector {key} out of range, file has {len(self)}")
            return int(key)
        if self.names is None:
            raise MeasureError(f"{self.path}: no header line, vectors can only be taken by index")
        for candidate in (key, key.lower()):
            if candidate in self.names:
                return self.names.index(candidate)
        raise MeasureError(f"{self.path}: no vector {key!r}, file has {', '.join(self.names)}")

    def vector(self, key):
        column = self.index(key)
        return self.x[:, column].copy(), self.y[:, column].copy()

    @property
    def scale(self):
        first = self.x[:, 0]
        if not np.all(self.x == first[:, None]):
            raise MeasureError(f"{self.path}: vectors do not share one scale")
        return first.copy()


def _numbers(tokens):
    values = []
    for token in tokens:
        try:
            values.append(float(token))
        except ValueError:
            values.append(None)
    return values


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = None
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        values = _numbers(tokens)

        # a header is a first line with no number in it at all
        if number == 1 and all(value is None for value in values):
            names = tokens
            continue

        if None in values:
            cell = tokens[values.index(None)]
            raise MeasureError(f"{path}:{number}: non-numeric cell {cell!r}")
        if width is None:
            width = len(values)
            if width % 2:
                raise MeasureError(f"{path}:{number}: {width} columns, expected x and y pairs")
        elif len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    if names is not None and len(names) != width:
        raise MeasureError(f"{path}: header has {len(names)} names for {width} columns")

    table = np.array(rows, dtype=float)
    return WrData(
        path=path,
        x=table[:, 0::2],
        y=table[:, 1::2],
        names=None if names is None else tuple(names[1::2]),
    )
