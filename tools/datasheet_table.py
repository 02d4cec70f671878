"""Results table of the datasheet from a sign-off run's values.csv"""

import argparse
import csv
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold")
SOURCES = {
    "startup": "transistors, extracted core",
    "steady": "transistors, extracted core",
    "openloop": "transistors, extracted core",
    "trim": "transistors, schematic divider and comparator",
    "kitcells": "kit cells alone, schematic",
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}


class TableError(ValueError):
    pass


def read_rows(paths):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise TableError("no [[spec]] rows found")
    return rows


def read_values(path):
    """Figures of values.csv by row name: (corner, range or None, sample or None, value)."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for row in reader:
            where = row["where"].split()
            if not where:
                raise TableError(f"{path}: empty run for row {row['row']}")
            corner = where[0]
            found = re.search(r"range_sel=([01])(\.0)?\b", row["where"])
            sample = re.search(r"sample (\d+)", row["where"])
            try:
                value = float(row["value"])
            except ValueError:
                raise TableError(f"{path}: {row['value']!r} of {row['row']} is not a number") from None
            values.setdefault(row["row"], []).append(
                (corner, int(found.group(1)) if found else None, int(sample.group(1)) if sample else None, value))
    return values


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    text = ", ".join(parts) if parts else "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def cell_text(entries):
    """One corner's figures: range 0 / range 1, or the span over mismatch samples."""
    if not entries:
        return ""
    by_range = {}
    for _, range_sel, sample, value in entries:
        by_range.setdefault(range_sel, []).append(value)
    parts = []
    for range_sel in sorted(by_range, key=lambda key: -1 if key is None else key):
        figures = by_range[range_sel]
        parts.append(number(figures[0]) if len(figures) == 1 else f"{number(min(figures))} to {number(max(figures))}")
    return " / ".join(parts)


def status(spec, entries):
    if not entries:
        return "not measured"
    figures = [value for *_, value in entries]
    met = all((("min" not in spec) or value >= spec["min"]) and (("max" not in spec) or value <= spec["max"])
              for value in figures)
    if "min" not in spec and "max" not in spec:
        return "reported"
    return "met" if met else "not met"


def table(rows, values):
    header = ["Row", "Limit", *CORNERS, "From", "Status"]
    lines = []
    for spec in rows:
        entries = values.get(spec["name"], [])
        bench = spec["figure"].split(".")[0]
        cells = [cell_text([entry for entry in entries if entry[0] == corner]) for corner in CORNERS]
        lines.append([f"{spec['name']}: {spec.get('about', '')}", limit_text(spec), *cells,
                      SOURCES.get(bench, bench), status(spec, entries)])
    return rst_table(header, lines)


def rst_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        out += [f"     - {cell or ' '}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from values.csv.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("run", help="the run, as the table's caption names it")
    parser.add_argument("configs", nargs="+", help="limits and configuration files, in order")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.configs)
        values = read_values(args.values)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet table: {error}", file=sys.stderr)
        return 1
    print(f".. Written by tools/datasheet_table.py from spec/values.csv of {args.run}.\n")
    print(f"Figures of {args.run}. Two figures in a cell are the 2.0 V and 2.6 V ranges; "
          "a span covers the mismatch samples.\n")
    print(table(rows, values), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
