import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .checks import MeasurementError
from .model import DiscriminatorRun, PreampRun, ReferenceRun, fit_discriminator, fit_preamp, fit_reference
from .post import SWEEP_CHARGES, Record, charge_windows, edge_and_width, output_pulses, spaced_charges
from .report import report
from .walk import WalkPoint, fit_walk, residuals
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "channel.osdi"

# The board's 10 pF sensor, its 0.1 pF route and its 20 uA bias source.
SENSOR_CAPACITANCE = 10.1e-12
BIAS_CURRENT = 20e-6

# HIT drives 5 fF of route and the buffer's input, so 500 ohm keeps its RC under 10 ps.
OUTPUT_RESISTANCE = 500.0

# The last draws charge out of the sensor, for the restorer's lobe.
PREAMP_PULSES = ((10, 30e-9), (30, 130e-9), (75, 230e-9), (150, 330e-9), (342, 430e-9), (400, 530e-9), (450, 630e-9),
                 (-30, 730e-9))
DISCRIMINATOR_PULSES_END = 570e-9
THRESHOLD = 0.025
WALK_THRESHOLDS = (0.012, 0.025)
WALK_CHARGES = spaced_charges((25, 30, 35, 40, 50, 60, 75, 90, 110, 130, 150, 175, 200, 225, 250, 275, 300, 342,
                               375, 400, 425, 450), 200e-9)
FAILED = re.compile(r"(^Error|^ERROR|simulation\(s\) aborted|Timestep too small|doAnalyses: )", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class Bench:
    """One run of a command bench as signoff starts it: its folder, header, cells and supply."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environment.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set; the bench runs under signoff")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.corner = environment["SIGNOFF_CORNER"]

    def deck(self, name, fragment, parameters=(), model_card=None):
        """Write a deck that takes signoff's header and cells, then the fragment under benches/model."""
        lines = [f"{name} at {self.corner}"]
        if model_card is not None:
            if not OSDI.is_file():
                raise MeasurementError(f"{OSDI} is missing; run make model")
            lines += [".control", f"pre_osdi {OSDI}", ".endc"]
        lines += [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value}" for key, value in parameters]
        if model_card is not None:
            lines.append(model_card)
        lines += [f".include {DECKS / fragment}", ".end", ""]
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        return path

    def simulate(self, decks):
        """Run the decks side by side, each in its own folder on one ngspice thread, and fail if any run failed."""
        running = []
        for deck in decks:
            log = deck.with_suffix(".log")
            with open(log, "w") as handle:
                running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                            stdout=handle, stderr=subprocess.STDOUT)))
        failed = []
        for deck, log, process in running:
            code = process.wait()
            text = log.read_text(errors="replace")
            found = FAILED.search(text)
            if code != 0 or found:
                failed.append(f"{deck.name} ({'exit ' + str(code) if code else found.group(0).strip()}, see {log})")
        if failed:
            raise SimulationError("simulation failed: " + "; ".join(failed))

    def record(self, run, name):
        return Record(f"{run}/{name}", read_wrdata(self.folder / run / name))


# BLOCK RUNS AND FITS
def block_decks(bench):
    return [bench.deck("preamp", "preamp.cir"),
            bench.deck("discriminator", "discriminator.cir"),
            bench.deck("channel_transistors", "channel_transistors.cir", [("threshold", THRESHOLD)])]


def fit_blocks(bench):
    """Fit the model's parameters from the preamp and discriminator runs, and print them."""
    data = bench.record("preamp", "preamp.txt")
    # REFERENCE follows PRE through the first pair's gates, so PRE and REFERENCE are fitted apart.
    signal = data["v(vthp)"] - data["v(pre)"]
    preamp_run = PreampRun(data["time"], data["i(vsource)"], data["i(vprobe)"], data["v(in)"], signal,
                           SENSOR_CAPACITANCE, list(PREAMP_PULSES))
    reference_run = ReferenceRun(data["time"], signal, data["v(vthn)"] - data["v(reference)"], list(PREAMP_PULSES))
    preamp, preamp_error, baseline_error = fit_preamp(preamp_run)
    reference, reference_error = fit_reference(reference_run)
    rest = data["time"] < PREAMP_PULSES[0][1]
    bias_resistance = float(np.mean(data["v(ibias)"][rest])) / BIAS_CURRENT

    data = bench.record("discriminator", "discriminator.txt")
    discriminator, lead_error, trail_error = fit_discriminator(DiscriminatorRun(
        data["time"], data["v(vthn)"] - data["v(pre)"], data["v(hit)"], bench.vdd, DISCRIMINATOR_PULSES_END))

    report("input_resistance_ohm", preamp.input_resistance)
    report("input_level_v", preamp.input_level)
    report("bias_resistance_kohm", bias_resistance / 1e3)
    report("transimpedance_kohm", preamp.transimpedance / 1e3)
    report("loop_frequency_mhz", preamp.loop_frequency / 1e6)
    report("loop_damping", preamp.loop_damping)
    report("first_pole_ns", preamp.first_pole, "ns")
    report("second_pole_ns", preamp.second_pole, "ns")
    report("coupling_time_ns", preamp.coupling_time, "ns")
    report("compression_knee_mv", preamp.compression_knee, "mV")
    report("compressed_slope", preamp.compressed_slope)
    report("knee_softness_mv", preamp.knee_softness, "mV")
    report("restorer_rate_mv_per_ns", preamp.restorer_rate / 1e6)
    report("restorer_knee_mv", preamp.restorer_knee, "mV")
    report("restorer_limit", preamp.restorer_limit)
    report("restorer_pole_ns", preamp.restorer_pole, "ns")
    report("preamp_fit_error_mv", preamp_error, "mV")
    report("baseline_fit_error_mv", baseline_error, "mV")
    report("reference_coupling", reference.reference_coupling)
    report("reference_time_ns", reference.reference_time, "ns")
    report("pair_range_mv", reference.pair_range, "mV")
    report("reference_fit_error_mv", reference_error, "mV")
    report("offset_mv", discriminator.offset, "mV")
    report("hysteresis_mv", discriminator.hysteresis, "mV")
    report("input_range_mv", discriminator.input_range, "mV")
    report("gain_pole_ps", discriminator.gain_pole, "ps")
    report("linear_range_mv", discriminator.linear_range, "mV")
    report("hysteresis_feedback_mv", discriminator.hysteresis_feedback, "mV")
    report("stage_pole_ps", discriminator.stage_pole, "ps")
    report("output_pole_ps", discriminator.output_pole, "ps")
    report("switch_level", discriminator.switch_level)
    report("output_edge", discriminator.output_edge)
    report("discriminator_lead_fit_error_ps", lead_error, "ps")
    report("discriminator_trail_fit_error_ps", trail_error, "ps")
    return model_card(preamp, reference, discriminator, bias_resistance)


def model_card(preamp, reference, discriminator, bias_resistance, name="channel_fit"):
    """The .model line of the Verilog-A channel with these parameters."""
    values = dict(preamp._asdict())
    values.update(reference._asdict())
    values.update(discriminator._asdict())
    del values["hysteresis"]
    values["bias_resistance"] = bias_resistance
    values["output_resistance"] = OUTPUT_RESISTANCE
    return f".model {name} channel " + " ".join(f"{key}={float(value):.9g}" for key, value in values.items())


# SWEEPS
def sweep_pulses(time, output, vdd, charges):
    """Leading edge and width of the one pulse after each (charge, start), or None for either."""
    found = {}
    for charge, start, window_start, window_stop in charge_windows(charges, time[-1]):
        found[charge] = edge_and_width(output_pulses(time, output, vdd, window_start, window_stop), start)
    return found


def walk_run(threshold):
    return f"walk_{round(threshold * 1e3)}mv"


# MODEL BENCH
def model(bench):
    bench.simulate(block_decks(bench))
    card = fit_blocks(bench)
    bench.simulate([bench.deck("channel_model", "channel_model.cir", [("threshold", THRESHOLD)], card)])

    transistors = bench.record("channel_transistors", "channel_transistors.txt")
    models = bench.record("channel_model", "channel_model.txt")
    measured = sweep_pulses(transistors["time"], transistors["v(out)"], bench.vdd, SWEEP_CHARGES)
    modelled = sweep_pulses(models["time"], models["v(out)"], bench.vdd, SWEEP_CHARGES)
    delay_errors, width_errors, missing = [], [], []
    for charge, _ in SWEEP_CHARGES:
        (lead, width), (model_lead, model_width) = measured[charge], modelled[charge]
        for name, value in (("lead_transistors", lead), ("lead_model", model_lead),
                            ("width_transistors", width), ("width_model", model_width)):
            if value is None:
                missing.append(f"{name}_{charge}fc")
            else:
                report(f"{name}_{charge}fc_ns", value, "ns")
        if lead is not None and model_lead is not None:
            delay_errors.append(model_lead - lead)
        if width is not None and model_width is not None:
            width_errors.append(model_width - width)
    if missing:
        raise MeasurementError(f"no single ended pulse for {', '.join(missing)}")
    report("delay_error_ps", float(np.max(np.abs(delay_errors))), "ps")
    report("width_error_ps", float(np.max(np.abs(width_errors))), "ps")


# WALK BENCH
def walk(bench):
    bench.simulate(block_decks(bench))
    card = fit_blocks(bench)
    decks = [bench.deck(walk_run(threshold), "walk_model.cir", [("threshold", threshold)], card)
             for threshold in WALK_THRESHOLDS]
    bench.simulate(decks)

    points = []
    for threshold in WALK_THRESHOLDS:
        data = bench.record(walk_run(threshold), "walk_model.txt")
        found = sweep_pulses(data["time"], data["v(out)"], bench.vdd, WALK_CHARGES)
        points += [WalkPoint(threshold, charge, width, lead) for charge, (lead, width) in found.items()]
    correction = fit_walk(points)

    rows = []
    largest = 0.0
    for threshold in WALK_THRESHOLDS:
        chosen = [point for point in points if point.threshold == threshold]
        error = residuals(correction, chosen)
        rows += [(point.charge, threshold, value, "model") for point, value in zip(chosen, error)]
        report(f"residual_{round(threshold * 1e3)}mv_ps", float(np.max(np.abs(error))), "ps")
        largest = max(largest, float(np.max(np.abs(error))))
    report("residual_ps", largest, "ps")

    print("The transistor points below are not used in the fit; the model's fit is applied to them.")
    data = bench.record("channel_transistors", "channel_transistors.txt")
    found = sweep_pulses(data["time"], data["v(out)"], bench.vdd, SWEEP_CHARGES)
    measured = [WalkPoint(THRESHOLD, charge, width, lead) for charge, (lead, width) in found.items()]
    error = residuals(correction, measured)
    rows += [(point.charge, THRESHOLD, value, "transistors") for point, value in zip(measured, error)]
    for point, value in zip(measured, error):
        report(f"transistor_residual_{point.charge}fc_ps", value, "ps")
    report("transistor_residual_ps", float(np.max(np.abs(error))), "ps")
    report("transistor_residual_spread_ps", float(np.max(error) - np.min(error)), "ps")

    with open(bench.folder / "walk_residuals.csv", "w") as table:
        table.write("charge,threshold,residual_ps,source\n")
        for charge, threshold, value, source in rows:
            table.write(f"{charge:g},{threshold * 1e3:g},{value * 1e12:.3f},{source}\n")


BENCHES = {"model": model, "walk": walk}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m alpd_timing.model_bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Bench())
    except (MeasurementError, SimulationError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
