import csv
import sys
import tomllib

CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rows_of(config):
    """Every [[spec]] row of a configuration and of the file it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: python3 doc/rows.py CONFIG RUN OUT_RST VALUES_CSV...")
    config, run, out = sys.argv[1:4]
    values_paths = sys.argv[4:]
    figures = {}
    # a later file's rows replace those of an earlier one
    for values_path in values_paths:
        found = {}
        with open(values_path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("netlist") != "layout":
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    sys.exit(f"{values_path}: '{record['value']}' of row {record['row']} is not a number")
                found.setdefault(record["row"], []).append((record["where"], value))
        figures.update(found)

    lines = [
        f".. written by python3 doc/rows.py from the values of {run}; not edited by hand",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
        "     - unit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - least margin")
    for row in rows_of(config):
        name = row["name"]
        if name not in figures:
            sys.exit(f"no values file has a figure of row {name}")
        found = figures[name]
        cells = {corner: "" for corner in CORNERS}
        worst = None
        for where, value in found:
            key = where if where in cells else CORNERS[0]
            text = f"{value:.4g}"
            cells[key] = f"{cells[key]} to {text}" if cells[key] else text
            this = margin(row, value)
            if worst is None or this < worst[0]:
                worst = (this, where)
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {label}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}"]
        lines += [f"     - {cells[corner]}" for corner in CORNERS]
        lines.append(f"     - {worst[0]:.4g} ({worst[1]})")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
