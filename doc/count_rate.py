import argparse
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
NEEDED = ("period_ns", "train_pulses", "fired_once", "shift_max_ps")
SEED_RATE = 1.2e8
SHIFT_LIMIT_PS = 500


def figures(path):
    """The figures a count-rate run printed, read from its post log."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing, run make count-rate")
    text = path.read_text()
    # The post prints its error under the bench's name when a figure can't be measured.
    if "Traceback" in text or any(line.startswith("count_rate:") for line in text.splitlines()):
        raise SystemExit(f"{path}: the post-processing failed")
    try:
        found = read_figures(path)
    except TableError as error:
        raise SystemExit(str(error)) from None
    if missing := [name for name in NEEDED if name not in found]:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the count-rate bench's shift and pulses fired against the rate.")
    parser.add_argument("folder", help="the --out folder of signoff sim ... count_rate")
    parser.add_argument("output")
    parser.add_argument("--corners", required=True, help="the runs' corners, with commas between them")
    parser.add_argument("--periods", required=True, help="the runs' periods as given to --at, with commas between them")
    parser.add_argument("--note", required=True, help="the run's command, commit and netlist, for the caption")
    options = parser.parse_args(arguments)

    figure, (fired, shift) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    lowest = None
    for corner in options.corners.split(","):
        points = []
        for period in options.periods.split(","):
            found = figures(Path(options.folder) / "spec" / "count_rate" / f"{corner}_period_{period}" / "post.log")
            points.append((1e9 / found["period_ns"], found["fired_once"] / found["train_pulses"], found["shift_max_ps"]))
        points.sort()
        rates = [rate for rate, _, _ in points]
        lowest = min(rates + [lowest or rates[0]])
        line, = fired.plot(rates, [share for _, share, _ in points], "o-", label=corner)
        shift.plot(rates, [value for _, _, value in points], "o-", color=line.get_color(), label=corner)
    for axis in (fired, shift):
        axis.axvline(SEED_RATE, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xscale("log")
        axis.grid(True, which="both", linewidth=0.3)
    fired.set_ylim(-0.05, 1.05)
    fired.set_ylabel("train pulses that fired\nonce (fraction)", fontsize=8)
    fired.set_title("30 fC every period for 1 us: dashed at 1.2e8 per second", fontsize=10)
    fired.legend(fontsize=7)
    shift.axhline(SHIFT_LIMIT_PS, color="black", linewidth=0.8)
    shift.text(lowest, SHIFT_LIMIT_PS * 1.05, "limit 500 ps at 1.2e8 per second", fontsize=8)
    shift.set_xlabel("rate (pulses per second)")
    shift.set_ylabel("largest leading-edge shift\nof a pulse fired once (ps)", fontsize=8)
    figure.text(0.01, 0.01, textwrap.fill(options.note, 130), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
