import re
import sys
from pathlib import Path

from .checks import MeasurementError
from .post import SWEEP_CHARGES

CHARGES = tuple(charge for charge, _ in SWEEP_CHARGES)
INPUTS = (("0", "sensor"), ("1", "injection"))
COLUMNS = (("leading edge (ns)", "lead_{}fc_ns", "{:.3f}"),
           ("width (ns)", "width_{}fc_ns", "{:.3f}"),
           ("PRE peak (mV)", "pre_peak_{}fc_mv", "{:.1f}"))
GAP = "missing"

# signoff sim prints one line per run: "sweep tt inject=0: name=value, name=value, ..."
RUN_LINE = re.compile(r"^sweep (\S+) inject=(\d+):(.*)$")
FIGURE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)=(\S+)$")


def read_runs(text):
    """The sweep figures of each run printed by signoff sim, by corner and injection."""
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        corner, inject, rest = match.groups()
        figures = runs.setdefault((corner, inject), {})
        for item in filter(None, (part.strip() for part in rest.split(","))):
            figure = FIGURE.match(item)
            if not figure:
                raise MeasurementError(f"line {number}: cannot read {item!r} as name=value")
            name, value = figure.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise MeasurementError(f"line {number}: {name} is {value!r}, not a number") from None
    if not runs:
        raise MeasurementError("no sweep run found in the signoff sim output")
    return runs


def rows(runs):
    """One row for each corner, input and charge, a figure absent from its run as None."""
    corners = sorted({corner for corner, _ in runs}, key=lambda corner: corner != "tt")
    for corner in corners:
        for inject, label in INPUTS:
            figures = runs.get((corner, inject), {})
            for charge in CHARGES:
                yield corner, label, charge, [figures.get(name.format(charge)) for _, name, _ in COLUMNS]


def format_table(table_rows):
    header = ["corner", "input", "charge (fC)"] + [title for title, _, _ in COLUMNS]
    lines = []
    for corner, label, charge, values in table_rows:
        cells = [fmt.format(value) if value is not None else GAP for (_, _, fmt), value in zip(COLUMNS, values)]
        lines.append([corner, label, str(charge)] + cells)
    widths = [max(len(row[column]) for row in [header] + lines) for column in range(len(header))]
    text = ["  ".join(cell.ljust(width) if column < 2 else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(row, widths))).rstrip()
            for row in [header] + lines]
    text.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m alpd_timing.table SIGNOFF_SIM_OUTPUT", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
        table_rows = list(rows(read_runs(path.read_text())))
    except MeasurementError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(format_table(table_rows))
    gaps = sum(value is None for *_, values in table_rows for value in values)
    if gaps:
        print(f"table: {gaps} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
