import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

SIZE = (6.4, 4.0)
DPI = 100
SOURCE = "transistors, extracted preamp core (C only), other cells from schematics"
JITTER_LIMIT = (100, 30)
CHARGE_TICKS = (25, 50, 100, 200, 450)
TABLE_NAME = re.compile(r"curves_(?P<corner>[a-z_]+)_(?P<edge>[0-9.]+n)\.csv$")


class PlotError(Exception):
    pass


# READING
def read_table(path, columns):
    """The rows of a CSV as floats; a missing file, column or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        absent = [column for column in columns if column not in (reader.fieldnames or [])]
        if absent:
            raise PlotError(f"{path}: no column {', '.join(absent)}")
        try:
            rows = [{column: float(row[column]) for column in columns} for row in reader]
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def read_run(path):
    """One edge's curves table, its corner and edge from the name and its commit from the file beside it."""
    path = Path(path)
    match = TABLE_NAME.search(path.name)
    if not match:
        raise PlotError(f"{path}: not named curves_CORNER_EDGE.csv")
    commit_file = path.with_suffix(".commit")
    if not commit_file.is_file():
        raise PlotError(f"{commit_file}: no such file, so the run's commit is unknown")
    commit = commit_file.read_text().strip()
    rows = read_table(path, ("charge_fc", "lead_ns", "width_ns", "pre_peak_mv", "jitter_ps"))
    return {"corner": match["corner"], "edge": match["edge"], "commit": commit, "rows": rows}


# PLOTTING
def figure(title, ylabel, note):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.set_xscale("log")
    axes.set_xticks(CHARGE_TICKS)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.3")
    fig.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.19)
    return fig, axes


def run_note(runs, extra=""):
    corners = sorted({run["corner"] for run in runs})
    commits = sorted({run["commit"] for run in runs})
    return (f"make curves, {', '.join(corners)}, commit {', '.join(commits)}{extra}\n"
            f"from {SOURCE}")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def charge_plot(runs, column, title, ylabel, path, limit=None, extra=""):
    fig, axes = figure(title, ylabel, run_note(runs, extra))
    for run in runs:
        charges = [row["charge_fc"] for row in run["rows"]]
        axes.plot(charges, [row[column] for row in run["rows"]], marker="o", markersize=3,
                  label=f"sensor edge {run['edge'][:-1]} ns")
    if limit is not None:
        charge, value = limit
        axes.plot([charge], [value], marker="v", markersize=8, color="red", linestyle="none",
                  label=f"limit, {value} ps rms at {charge} fC")
    axes.legend(fontsize=8)
    save(fig, path)


def walk_plot(table, note, path):
    """Walk residual against charge from a CSV of charge (fC), threshold (mV), residual_ps and source:
    a line for each threshold on the model, and markers for the transistor points."""
    rows = read_table(table, ("charge", "threshold", "residual_ps"))
    with Path(table).open(newline="") as handle:
        sources = [row.get("source") or "model" for row in csv.DictReader(handle)]
    fig, axes = figure("Walk residual after correction", "residual (ps)", note)
    for source in sorted(set(sources)):
        chosen_rows = [row for row, row_source in zip(rows, sources) if row_source == source]
        for threshold in sorted({row["threshold"] for row in chosen_rows}):
            chosen = sorted((row for row in chosen_rows if row["threshold"] == threshold), key=lambda row: row["charge"])
            axes.plot([row["charge"] for row in chosen], [row["residual_ps"] for row in chosen],
                      marker="o" if source == "model" else "s", markersize=3 if source == "model" else 5,
                      linestyle="-" if source == "model" else "none",
                      label=f"{source}, threshold {threshold:g} mV")
    axes.legend(fontsize=8)
    save(fig, path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/curves.py")
    parser.add_argument("tables", nargs="+", help="curves_CORNER_EDGE.csv from make curves")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--walk", help="CSV of charge (fC), threshold (mV), residual_ps; adds walk_charge.png")
    parser.add_argument("--walk-note", help="the run and source of the walk CSV, printed under its plot")
    options = parser.parse_args(arguments)
    if options.walk and not options.walk_note:
        parser.error("--walk needs --walk-note naming its run and source")

    out = Path(options.out)
    try:
        runs = [read_run(table) for table in options.tables]
        charge_plot(runs, "width_ns", "Output width against charge", "width at VDD/2 (ns)",
                    out / "width_charge.png")
        charge_plot(runs, "lead_ns", "Leading edge against charge", "leading edge from charge start (ns)",
                    out / "lead_charge.png")
        charge_plot(runs, "jitter_ps", "Jitter estimate against charge", "jitter (ps rms)",
                    out / "jitter_charge.png", limit=JITTER_LIMIT,
                    extra=", estimate: rms .noise at PRE less REFERENCE over its slope at the threshold")
        if options.walk:
            walk_plot(options.walk, options.walk_note, out / "walk_charge.png")
    except PlotError as error:
        print(f"doc/curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
