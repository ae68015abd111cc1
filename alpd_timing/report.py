import re

import numpy as np

from .checks import MeasurementError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
UNITS = ("s", "V", "A", "W", "Hz", "C", "F", "ohm")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def report(name, value, unit=None):
    """Print `name = value` for the sign-off and return the printed number.

    value is in SI units; unit ("ps", "mV", "mW") converts it to that unit for
    printing. Counts print as integers.
    """
    if not NAME.fullmatch(name):
        raise MeasurementError(f"{name!r} is not a figure name")
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)) and unit is None:
        print(f"{name} = {int(value)}", flush=True)
        return int(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}, not a number to report")
    printed = float(value) / _scale(unit)
    print(f"{name} = {printed:.6g}", flush=True)
    return printed


def _scale(unit):
    if unit is None or unit in UNITS:
        return 1.0
    prefix, base = unit[:1], unit[1:]
    if prefix in PREFIXES and base in UNITS:
        return PREFIXES[prefix]
    raise MeasurementError(f"unknown unit {unit!r}")
