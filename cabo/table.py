"""Reading ngspice wrdata tables."""
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured from what the simulation wrote."""


def read(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns, real then imaginary, under the same name; ask for it
    once and it comes back complex when `columns` maps it to complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(rows[-1])} values under {len(names)} names")
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows")
    data = np.array(rows)
    found = {}
    for name, kind in columns.items():
        places = [index for index, word in enumerate(names) if word.lower() == name.lower()]
        if not places:
            raise MeasureError(f"{path.name}: no column {name} (has {' '.join(names)})")
        if kind is complex:
            if len(places) != 2:
                raise MeasureError(f"{path.name}: {name} is not complex")
            found[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            found[name] = data[:, places[0]]
    return found
