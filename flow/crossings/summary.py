# -----------------------------------------------------------------------------
# summary.py : one table of the crossing runs
# -----------------------------------------------------------------------------
"""Side-by-side table of the row tables that signoff sim leaves per corner."""

import os
import sys

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = {
    "met": "met",
    "missed": "MISSED",
    "measured": "printed",
}


class SummaryError(ValueError):
    """A corner whose table cannot be read."""


def status_word(status):
    """Short form of signoff's status, or None for a row with no figure."""
    first = status.split()[0] if status.split() else ""
    if first in STATUSES:
        return STATUSES[first]
    if status.startswith("not measured"):
        return None
    raise SummaryError(f"unknown status '{status}'")


def read_table(path):
    """{row: (limit, value, unit, status)} from one spec/table.md."""
    if not os.path.exists(path):
        raise SummaryError(f"{path}: no table written")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise SummaryError(f"{path}: not a signoff row table")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise SummaryError(f"{path}: garbled line '{line}'")
        row = dict(zip(COLUMNS, cells))
        rows[row["Row"]] = (row["Limit"], row["Worst"], row["Unit"], status_word(row["Status"]))
    if not rows:
        raise SummaryError(f"{path}: no row")
    return rows


def summarize(folder, corners):
    """Markdown table lines and the list of faults (rows or corners with no figure)."""
    tables, faults = {}, []
    for corner in corners:
        try:
            tables[corner] = read_table(os.path.join(folder, corner, "spec", "table.md"))
        except SummaryError as error:
            faults.append(f"{corner}: {error}")
            tables[corner] = {}

    names = []
    for corner in corners:
        names += [name for name in tables[corner] if name not in names]

    lines = ["| row | limit | unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = []
    for name in names:
        limit = unit = ""
        cells = []
        for corner in corners:
            entry = tables[corner].get(name)
            if entry is None:
                cells.append("")
                continue
            limit, value, unit, status = entry
            if status is None:
                faults.append(f"{corner}: row {name} has no figure")
                cells.append("no figure")
                continue
            if status == "MISSED":
                misses.append(f"{name} at {corner}: {value} {unit} against {limit}")
            cells.append(value if status == "printed" else f"{value} {status}")
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + " |")
    return lines, misses, faults


def main(arguments):
    if len(arguments) < 2:
        print("usage: summary.py FOLDER CORNER [CORNER ...]", file=sys.stderr)
        return 2
    folder, corners = arguments[0], arguments[1:]
    lines, misses, faults = summarize(folder, corners)

    print("# Crossing corners, schematic\n")
    print(f"Made by `make crossings` from `signoff sim flow/crossings/crossings.toml` in {folder}/CORNER.\n")
    print("\n".join(lines))
    print("\n## Missed rows\n")
    print("\n".join(f"- {miss}" for miss in misses) if misses else "None.")
    print("\n## Runs with no figure\n")
    print("\n".join(f"- {fault}" for fault in faults) if faults else "None.")

    for fault in faults:
        print(f"crossings: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
