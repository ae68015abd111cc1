import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from alpd_timing.checks import MeasurementError  # noqa: E402
from alpd_timing.wrdata import read_wrdata  # noqa: E402

SIZE = (6.4, 4.6)
DPI = 100
LIMIT = 0.1
BAND = (1e6, 200e6)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TRANSFERS = (("supply_transfer.txt", "from VDD", "-"), ("reference_transfer.txt", "from VTHP and VTHN together", "--"))


def corner_runs(folder):
    """The corners that the supply bench ran under folder, in the configuration's order."""
    found = [corner for corner in CORNERS if (Path(folder) / "spec" / "supply" / corner).is_dir()]
    if not found:
        raise SystemExit(f"{folder}: no supply run under spec/supply")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the supply and reference transfers of the supply bench.")
    parser.add_argument("folder", help="the --out folder of signoff sim ... supply")
    parser.add_argument("output")
    parser.add_argument("--note", required=True, help="the run's command, commit and netlist, for the caption")
    options = parser.parse_args(arguments)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corner_runs(options.folder)):
        for name, label, style in TRANSFERS:
            path = Path(options.folder) / "spec" / "supply" / corner / name
            try:
                data = read_wrdata(path)
            except MeasurementError as error:
                raise SystemExit(str(error)) from None
            frequency, magnitude = data["frequency"], np.abs(data["transfer"])
            axes.loglog(frequency / 1e6, magnitude, style, color=colours[index % len(colours)],
                        label=f"{corner}, {label}")
    axes.axhline(LIMIT, color="black", linewidth=0.8)
    axes.text(BAND[0] / 1e6 * 1.1, LIMIT * 1.1, "limit 0.1", fontsize=8)
    axes.set_xlim(BAND[0] / 1e6, BAND[1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|PRE less REFERENCE| per volt")
    axes.set_title("Supply and reference rejection, no charge", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    figure.text(0.01, 0.01, textwrap.fill(options.note, 130), fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
