"""rst list-table of chosen rows per corner from signoff's spec/values.csv"""
import csv
import sys

CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(path, rows):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = record["value"]
    missing = [(row, corner) for row in rows for corner in CORNERS if (row, corner) not in values]
    if missing:
        sys.exit("no value for " + ", ".join(f"{row} at {corner}" for row, corner in missing))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {row}" for row in rows]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        lines += [f"     - {float(values[(row, corner)]):.4g}" for row in rows]
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: corner_table.py VALUES_CSV ROW ...")
    main(sys.argv[1], sys.argv[2:])
