import csv
import re
import sys
from pathlib import Path

from .post import CURVE_CHARGES

COLUMNS = (("lead_ns", "lead_{}fc_ns"), ("width_ns", "width_{}fc_ns"), ("pre_peak_mv", "pre_peak_{}fc_mv"),
           ("jitter_ps", "jitter_{}fc_ps"))
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class TableError(Exception):
    pass


def figures(log):
    """Every `name = value` the post-processing printed; a name printed twice keeps its last value."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    return found


def table(log):
    """One row per charge, or a list of the figures the run did not print."""
    found = figures(log)
    rows, missing = [], []
    for charge, _ in CURVE_CHARGES:
        row = {"charge_fc": charge}
        for column, name in COLUMNS:
            name = name.format(charge)
            if name in found:
                row[column] = found[name]
            else:
                missing.append(name)
        rows.append(row)
    return rows, missing


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m alpd_timing.curve_table POST_LOG CSV", file=sys.stderr)
        return 2
    log, out = arguments
    if not Path(log).is_file():
        print(f"{log}: no such log", file=sys.stderr)
        return 1
    try:
        rows, missing = table(log)
    except TableError as error:
        print(error, file=sys.stderr)
        return 1
    if missing:
        print(f"{log}: {len(missing)} figures missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["charge_fc"] + [column for column, _ in COLUMNS])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if key == "charge_fc" else f"{value:.6g}" for key, value in row.items()})
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
