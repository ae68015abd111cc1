import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIGURATION = Path("signoff/channel.toml")
LIMITS = Path("signoff/channel.limits.toml")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MODEL_ROWS = {"model_delay", "walk_residual"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
MODEL_PARAMETERS = (
    ("input_resistance_ohm", "input resistance", "ohm"),
    ("input_level_v", "IN at rest", "V"),
    ("bias_resistance_kohm", "IBIAS over its current", "kohm"),
    ("transimpedance_kohm", "transimpedance", "kohm"),
    ("loop_frequency_mhz", "FVF loop natural frequency", "MHz"),
    ("loop_damping", "FVF loop damping", ""),
    ("first_pole_ns", "I-V stage pole", "ns"),
    ("second_pole_ns", "shaper pole", "ns"),
    ("coupling_time_ns", "coupling time constant", "ns"),
    ("restorer_rate_mv_per_ns", "restorer's standing source over the capacitance at AC", "mV/ns"),
    ("restorer_knee_mv", "restorer's knee", "mV"),
    ("restorer_limit", "restorer's sink at its full tail over its standing source", ""),
    ("restorer_pole_ns", "restorer's lag behind PRE", "ns"),
    ("compression_knee_mv", "compression knee", "mV"),
    ("compressed_slope", "gain above the knee, relative", ""),
    ("knee_softness_mv", "knee softness", "mV"),
    ("reference_coupling", "share of the pair's common source on REFERENCE", ""),
    ("reference_time_ns", "REFERENCE's return time constant", "ns"),
    ("pair_range_mv", "PRE swing over which the common source follows", "mV"),
    ("offset_mv", "discriminator offset", "mV"),
    ("hysteresis_mv", "hysteresis", "mV"),
    ("input_range_mv", "linear range of stages 1, 2 and 4", "mV"),
    ("gain_pole_ps", "pole of stages 1, 2 and 4", "ps"),
    ("linear_range_mv", "latch linear range", "mV"),
    ("hysteresis_feedback_mv", "latch feedback", "mV"),
    ("stage_pole_ps", "latch pole", "ps"),
    ("output_pole_ps", "d2c delay pole", "ps"),
    ("switch_level", "latch state at which HIT switches", ""),
    ("output_edge", "latch state over HIT's swing", ""),
    ("preamp_fit_error_mv", "largest error of the fitted PRE rising edges", "mV"),
    ("baseline_fit_error_mv", "largest error of the fitted baseline after the pulses and on the lobe", "mV"),
    ("reference_fit_error_mv", "largest error of the fitted REFERENCE", "mV"),
    ("discriminator_lead_fit_error_ps", "largest error of the fitted discriminator delays, rising", "ps"),
    ("discriminator_trail_fit_error_ps", "largest error of the fitted discriminator delays, falling", "ps"),
)

# Figures that benches print beside their rows: bench, figure, words, unit, tag, and the ending of the
# run folders to read where a bench runs at more than one condition.
BENCH_FIGURES = (
    ("pileup", "shift_after_450fc_ps", "leading-edge shift of 30 fC 100 ns after 450 fC", "ps", "extracted"),
    ("pileup", "width_change_after_450fc_ps", "width change of 30 fC 100 ns after 450 fC", "ps", "extracted"),
    ("pileup", "width_change_ps", "width change of 30 fC 100 ns after 342 fC", "ps", "extracted"),
    ("model", "width_error_ps", "largest width difference, model against transistors, 30 to 342 fC", "ps",
     "model and extracted"),
    ("walk", "residual_12mv_ps", "walk residual on the model at 12 mV, 25 to 450 fC", "ps", "model"),
    ("walk", "residual_25mv_ps", "walk residual on the model at 25 mV, 25 to 450 fC", "ps", "model"),
    ("walk", "transistor_residual_ps", "largest walk residual on transistors at 25 mV, 30 to 342 fC, "
     "with the model's correction", "ps", "extracted"),
    ("walk", "transistor_residual_spread_ps", "spread of those residuals", "ps", "extracted"),
    ("count_rate", "level_before_max_mv", "PRE less REFERENCE against rest before a pulse of the 8.33 ns train, "
     "largest", "mV", "extracted"),
    ("count_rate", "level_before_settled_mv", "the same, mean over the train's last half", "mV", "extracted"),
    ("noisy", "noisy_rest_shift_mv", "rest level of PRE less REFERENCE moved by the seeded noise", "mV", "extracted"),
    ("recovery", "shortest_gap_ns", "shortest gap after 342 fC at which 30 fC fires once", "ns", "extracted",
     "_charge_342"),
    ("recovery", "baseline_20ns_mv", "PRE less REFERENCE above rest 20 ns after 342 fC", "mV", "extracted",
     "_charge_342"),
    ("recovery", "shortest_gap_ns", "shortest gap after 450 fC at which 30 fC fires once", "ns", "extracted",
     "_charge_450"),
    ("recovery", "baseline_20ns_mv", "PRE less REFERENCE above rest 20 ns after 450 fC", "mV", "extracted",
     "_charge_450"),
)
PENDING = Path("signoff/pending")
SWEEP_CHARGES = (30, 75, 150, 342)


class FigureError(Exception):
    pass


# READING
def rows_of_configuration():
    """Every row, locked and own, in the order of the files, with its limits and words."""
    rows = []
    for path in (LIMITS, CONFIGURATION):
        with path.open("rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(path):
    """{row: {condition: [(corner, value)]}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, 2):
            # A row with a statistic reads "ss_hot, sigma of 20 samples"; the statistic joins the condition.
            place, _, statistic = record["where"].partition(",")
            where = place.split()
            if not where or where[0] not in CORNERS:
                raise FigureError(f"{path}:{line}: corner {record['where']!r} is not one of {', '.join(CORNERS)}")
            try:
                value = float(record["value"])
            except ValueError:
                raise FigureError(f"{path}:{line}: {record['value']!r} is not a number") from None
            condition = " ".join([part for part in where[1:] if not part.startswith("sample")
                                  and not part.isdigit()] + statistic.split())
            values.setdefault(record["row"], {}).setdefault(condition, []).append((where[0], value))
    if not values:
        raise FigureError(f"{path}: no values")
    return values


def read_figures(path):
    """{name: value} from the `name = value` lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(folder, bench):
    """{corner folder: {name: value}} from each run's log of one bench."""
    runs = {}
    for log in sorted(Path(folder, "spec", bench).glob("*/*.log")):
        if log.name in ("post.log", "command.log"):
            runs.setdefault(log.parent.name, {}).update(read_figures(log))
    if not runs:
        raise FigureError(f"{folder}/spec/{bench}: no run logs")
    return runs


# WRITING
def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    return f"at most {number(row['max'])}"


def tag(row):
    if row["name"] in MODEL_ROWS:
        return "model"
    return "extracted"


def pending_rows():
    """Names of the rows that signoff/pending holds, from keys such as channel:spec:NAME or NAME."""
    if not PENDING.is_file():
        raise FigureError(f"{PENDING}: no such file")
    return {line.split()[0].split(":")[-1] for line in PENDING.read_text().splitlines() if line.strip()}


def figure_lines(rows, values, run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Condition", "     - Limit",
             "     - Minimum", "     - Typical", "     - Maximum", "     - Unit", "     - Tag"]
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            missing.append(row["name"])
            continue
        for condition, points in sorted(found.items()):
            low = min(points, key=lambda point: point[1])
            high = max(points, key=lambda point: point[1])
            typical = [value for corner, value in points if corner == "tt"]
            one_corner = len({corner for corner, _ in points}) == 1 or low[1] == high[1]
            words = row.get("about", row["name"]).split(";")[0]
            if row.get("stretch"):
                words += " (stretch)"
            lines += [f"   * - {row['name']}: {words}",
                      f"     - {condition or 'as the row states'}",
                      f"     - {limit_text(row)}",
                      f"     - {number(low[1])}" + ("" if one_corner else f" ({low[0]})"),
                      f"     - {number(typical[0]) if len(typical) == 1 else ''}",
                      f"     - {number(high[1])}" + ("" if one_corner else f" ({high[0]})"),
                      f"     - {row.get('unit', '')}",
                      f"     - {tag(row)}"]
    return lines, missing


def bench_lines(folder):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Minimum", "     - Typical",
             "     - Maximum", "     - Unit", "     - Tag"]
    for bench, name, words, unit, tag_text, *ending in BENCH_FIGURES:
        runs = bench_figures(folder, bench)
        if ending:
            runs = {where.removesuffix(ending[0]): figures for where, figures in runs.items()
                    if where.endswith(ending[0])}
        points = [(where.split("_inject")[0], figures[name]) for where, figures in runs.items() if name in figures]
        if not points:
            raise FigureError(f"{folder}/spec/{bench}: no {name}")
        low = min(points, key=lambda point: point[1])
        high = max(points, key=lambda point: point[1])
        typical = [value for where, value in points if where == "tt"]
        one_corner = len(points) == 1 or low[1] == high[1]
        lines += [f"   * - {words}", f"     - {number(low[1])}" + ("" if one_corner else f" ({low[0]})"),
                  f"     - {number(typical[0]) if typical else ''}",
                  f"     - {number(high[1])}" + ("" if one_corner else f" ({high[0]})"),
                  f"     - {unit}", f"     - {tag_text}"]
    return lines


def comparison_lines(figures):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Charge", "     - Leading edge, transistors",
             "     - Leading edge, model", "     - Width, transistors", "     - Width, model"]
    for charge in SWEEP_CHARGES:
        names = [f"{kind}_{charge}fc_ns" for kind in ("lead_transistors", "lead_model", "width_transistors", "width_model")]
        absent = [name for name in names if name not in figures]
        if absent:
            raise FigureError(f"the model bench's log has no {', '.join(absent)}")
        lines += [f"   * - {charge} fC"] + [f"     - {figures[name]:.3f} ns" for name in names]
    return lines


def write(values_path, model_log, run, out):
    rows = rows_of_configuration()
    values = read_values(values_path)
    figures = read_figures(model_log)
    folder = Path(values_path).parent.parent
    table, missing = figure_lines(rows, values, run)
    lines = [f".. Generated by doc/figures.py from the values and the model bench's log of {run}; do not edit.", "",
             f"Figures of {run}. Minimum and maximum run over the corners that each row names (the corner in",
             "brackets), and typical is tt. Rows tagged extracted simulate every cell from its Magic",
             "extraction (capacitance only), joined with route estimates. Rows tagged model are",
             "the Verilog-A model's, with its parameters fitted in the same run.", ""] + table + [""]
    if missing:
        lines += ["Rows with no value in this run, each held in signoff/pending: " + ", ".join(missing) + ".", ""]
    lines += [f"Figures that the benches print beside their rows, from the same run. The model and walk benches",
              "run at tt only.", ""] + bench_lines(folder) + [""]
    lines += [f"Leading edge and width from the start of the charge at tt in {run}, the Verilog-A model against",
              "the transistors (extracted cells), sensor at the 2.1 ns edge, 25 mV threshold.", ""]
    lines += comparison_lines(figures) + [""]
    lines += [f"Model parameters fitted at tt in {run}, from the preamp and discriminator block runs on",
              "transistors (extracted cells).", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Parameter", "     - Value", "     - Unit"]
    absent = []
    for name, words, unit in MODEL_PARAMETERS:
        if name not in figures:
            absent.append(name)
            continue
        lines += [f"   * - {words}", f"     - {figures[name]:.4g}", f"     - {unit}"]
    if absent:
        raise FigureError(f"{model_log}: no {', '.join(absent)}")
    Path(out).write_text("\n".join(lines) + "\n")
    return missing


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/figures.py")
    parser.add_argument("run_folder", help="signoff's folder of a channel run, build/signoff/channel")
    parser.add_argument("run", help="the run's name, such as 'the CI run of commit 1234567'")
    parser.add_argument("--out", default="doc/figures.rst")
    options = parser.parse_args(arguments)
    folder = Path(options.run_folder)
    try:
        missing = write(folder / "spec" / "values.csv", folder / "spec" / "model" / "tt" / "command.log",
                        options.run, options.out)
        pending = pending_rows()
    except (FigureError, OSError) as error:
        print(f"doc/figures.py: {error}", file=sys.stderr)
        return 1
    unexplained = [name for name in missing if name not in pending]
    if unexplained:
        print(f"doc/figures.py: no value for {', '.join(unexplained)}, which signoff/pending does not hold",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
