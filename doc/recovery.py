import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from alpd_timing.curve_table import TableError, figures as read_figures  # noqa: E402

SIZE = (6.4, 4.8)
DPI = 100
CORNERS = ("tt", "ss_hot")
CHARGES = (342, 450)
GAP = re.compile(r"^baseline_(\d+)ns_mv$")


def figures(path):
    """The figures a recovery run printed, read from its post log."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing, run make recovery")
    try:
        found = read_figures(path)
    except TableError as error:
        raise SystemExit(str(error)) from None
    if not any(GAP.match(name) for name in found):
        raise SystemExit(f"{path}: no baseline figure; the post-processing did not finish")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the recovery bench's level and shift against the gap.")
    parser.add_argument("folder", help="the --out folder of signoff sim ... recovery")
    parser.add_argument("output")
    parser.add_argument("--note", required=True, help="the run's command, commit and netlist, for the caption")
    options = parser.parse_args(arguments)

    figure, (level, shift) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    index = 0
    for corner in CORNERS:
        for charge in CHARGES:
            found = figures(Path(options.folder) / "spec" / "recovery" / f"{corner}_charge_{charge}" / "post.log")
            gaps = sorted(int(GAP.match(name).group(1)) for name in found if GAP.match(name))
            colour = colours[index % len(colours)]
            label = f"{corner}, after {charge} fC"
            level.plot(gaps, [found[f"baseline_{gap}ns_mv"] for gap in gaps], "-", color=colour, label=label)
            fired = [gap for gap in gaps if found.get(f"fired_{gap}ns") == 1]
            level.plot(fired, [found[f"baseline_{gap}ns_mv"] for gap in fired], "o", color=colour)
            measured = [gap for gap in gaps if f"shift_{gap}ns_ps" in found]
            shift.plot(measured, [found[f"shift_{gap}ns_ps"] for gap in measured], "o-", color=colour, label=label)
            index += 1
    # At 7 and 10 ns the large charge's own pulse is still below rest, far off this scale.
    level.set_ylim(-20, 100)
    level.text(7, -15, "below: the large pulse itself", fontsize=7)
    level.set_ylabel("PRE less REFERENCE above rest\nwhen 30 fC arrives (mV)", fontsize=8)
    level.set_title("Recovery after a large charge: dots mark a 30 fC pulse that fired once", fontsize=10)
    level.legend(fontsize=7)
    level.grid(True, linewidth=0.3)
    shift.axhline(500, color="black", linewidth=0.8)
    shift.text(22, 520, "limit 500 ps at 20 ns", fontsize=8)
    shift.set_xlabel("gap from the large charge to 30 fC (ns)")
    shift.set_ylabel("leading-edge shift of 30 fC (ps)", fontsize=8)
    shift.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, textwrap.fill(options.note, 130), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
