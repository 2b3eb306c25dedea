"""Markdown table of every row of a signoff configuration at every corner, from a run's values.csv.

usage: python3 doc/rows.py signoff/dhow_lane.toml build/signoff/dhow_lane/spec/values.csv
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

# signoff labels every row of kind models "schematic", so the source is each bench's own: the
# benches that include the drawn core simulate its extraction
SOURCES = {
    "ac": "extracted",
    "noise": "extracted",
    "loop": "extracted",
    "core_loop": "extracted",
    "dc": "extracted",
    "startup": "extracted",
    "lane": "extracted",
    "drift": "extracted",
    "headroom": "extracted",
    "current": "schematic",
    "comp_timing": "schematic",
    "dac_check": "schematic",
    "offset": "model and extracted",
    "model_check": "model and extracted",
    "eye_long": "model",
    "logic": "model and RTL, Icarus",
    "flow": "routed logic",
    "array_bias": "schematic",
    "array_wake": "schematic",
    "array_xtalk": "extracted",
    "lane_off": "extracted",
    "array_wake_time": "model and RTL, Icarus",
}
# the q figure is the model's alone, where a reader could take it for the transistor lane's
FIGURE_SOURCES = {
    "offset.comp_offset_mv": "extracted",
    "eye_long.q": "model alone; the transistor lane fails at 1 uA peak-to-peak at ss_cold "
                  "(bit errors with no noise)",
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
            # "tt", "tt sample 3" or "tt, sigma of 30 samples"
            corner = re.split(r"[ ,]", where)[0]
            found.setdefault(name, {}).setdefault(corner, []).append(value)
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
    return min(found) if "min" in row and "max" not in row else max(found)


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
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench))
        if source is None:
            raise RowsError(f"no source known for bench {bench}")
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {about} (`{row['name']}`) | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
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
