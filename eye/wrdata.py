import numpy as np


class EyeError(Exception):
    pass


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    with open(path) as stream:
        lines = [(number, line.split()) for number, line in enumerate(stream, 1) if line.strip()]
    if len(lines) < 2:
        raise EyeError(f"{path}: no header and data rows")

    names = [name.lower() for name in lines[0][1]]
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise EyeError(f"{path}:{number}: {len(fields)} entries, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EyeError(f"{path}:{number}: entry is not a number") from None
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise EyeError(f"{path}: holds nan or inf")
    return {name: table[:, column] for column, name in enumerate(names)}
