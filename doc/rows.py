"""Markdown table of every row of a signoff configuration at every corner, from a run's values.csv.

usage: python3 doc/rows.py signoff/dhow_lane.toml build/signoff/dhow_lane/spec/values.csv
"""
import csv
import sys
import tomllib
from pathlib import Path

# benches whose figures are not one netlist's
SOURCES = {
    "offset": "model and extracted",
    "model_check": "model and extracted",
    "eye_long": "model",
    "logic": "model and RTL, Icarus",
    "flow": "routed logic",
}


class RowsError(Exception):
    pass


def configuration(path):
    """Corners and spec rows of a configuration, the included files' first."""
    data = tomllib.loads(Path(path).read_text())
    corners, rows = [], []
    if "include" in data:
        corners, rows = configuration(data["include"])
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def values(path):
    """Every value of a run by row and corner, mismatch samples under their corner."""
    found = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                name, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise RowsError(f"{path}: unreadable record {record}") from None
            corner = where.split("_sample_")[0]
            found.setdefault(name, {}).setdefault(corner, []).append((value, record.get("netlist", "")))
    if not found:
        raise RowsError(f"{path}: no values")
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row.get("samples"):
        text += f", {row.get('statistic', 'every one')} of {row['samples']} samples"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, found):
    """The corner's value, or the worst sample against the row's limit."""
    numbers = [value for value, _ in found]
    if len(numbers) == 1:
        return numbers[0]
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def table(config, path):
    corners, rows = configuration(config)
    found = values(path)
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        judged = row.get("corners", corners)
        if row["name"] not in found:
            raise RowsError(f"{path}: no values of row {row['name']}")
        cells = []
        for corner in corners:
            if corner not in judged:
                cells.append("")
            elif corner not in found[row["name"]]:
                raise RowsError(f"{path}: row {row['name']} has no value at {corner}")
            else:
                cells.append(f"{worst(row, found[row['name']][corner]):.4g}")
        bench = row["figure"].split(".")[0]
        netlists = {netlist for entries in found[row["name"]].values() for _, netlist in entries if netlist}
        source = SOURCES.get(bench, " and ".join(sorted(netlists)))
        lines.append(f"| {row['about']} (`{row['name']}`) | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        print(table(*argv))
    except (RowsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
