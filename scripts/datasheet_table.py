"""Electrical table of the datasheet from a signoff run's spec/values.csv.

    python3 scripts/datasheet_table.py VALUES_CSV LABEL [CONFIG.toml ...] > table.md

One line per row of the configurations (limits and words from the .toml files, included files
followed): least, typical and greatest value over every corner, sample and condition of the run,
with the corner of each extreme. Typical is the value at tt with no mismatch sample, else the median
of the tt values. LABEL (the run and what it simulated) goes into the last column of every line
whose bench simulates the circuit; the logic's and the model's benches are named as such.
A row of the configurations that the run did not measure is printed as not measured.
"""
import csv
import statistics
import sys
import tomllib
from pathlib import Path


OWN_SOURCE = {"seq": "RTL in Icarus", "flow": "routed sequencer (OpenROAD)", "model_blocks": "model",
              "model": "model against the transistors"}


class TableError(Exception):
    pass


def read_rows(configs):
    rows = {}
    for config in configs:
        path = Path(config)
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            rows.update(read_rows([path.parent.parent / inc if not Path(inc).is_absolute() else inc]))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: not found")
    values = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where, value, unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']}: value {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def typical(points):
    nominal = [v for w, v in points if w.split()[0] == "tt" and "sample" not in w]
    if nominal:
        return nominal[0]
    at_tt = [v for w, v in points if w.split()[0] == "tt"]
    return statistics.median(at_tt) if at_tt else None


def limit_words(spec):
    words = []
    if "min" in spec:
        words.append(f">= {spec['min']:g}")
    if "max" in spec:
        words.append(f"<= {spec['max']:g}")
    return ", ".join(words)


def fmt(x):
    return "" if x is None else f"{x:.5g}"


def table(values, rows, label):
    lines = ["| parameter | min | typ | max | unit | limit | source |", "|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        about = spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
        unit = spec.get("unit", "")
        points = values.get(name)
        if not points:
            lines.append(f"| {about} | | | | {unit} | {limit_words(spec)} | not measured |")
            continue
        least = min(points, key=lambda p: p[1])
        greatest = max(points, key=lambda p: p[1])
        source = OWN_SOURCE.get(spec.get("figure", "").split(".")[0], label)
        lines.append(f"| {about} | {fmt(least[1])} ({least[0]}) | {fmt(typical(points))} | "
                     f"{fmt(greatest[1])} ({greatest[0]}) | {unit} | {limit_words(spec)} | {source} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    try:
        values = read_values(argv[1])
        rows = read_rows(argv[3:] or ["signoff/commuta.toml"])
        print(table(values, rows, argv[2]))
    except TableError as e:
        sys.exit(f"datasheet_table: {e}")


if __name__ == "__main__":
    main(sys.argv)
