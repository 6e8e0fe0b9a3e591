"""Parameter files of model/ottsar_model.sv: one `name value` a line, SI units."""

import math
from pathlib import Path

BITS = 9
CODES = 16
UNIT_FARADS = 2.65e-15
HALVES = ("ph", "pl", "nh", "nl")
GROUPS = [str(k) for k in range(BITS - 1, -1, -1)] + ["dummy"]
UNITS = {str(k): 2 ** k for k in range(BITS)} | {"dummy": 1}
# H groups whose input switches sample vcm, as in cells/dac_array.spice and the model's VCM_GROUPS
VCM_GROUPS = ("1", "0", "dummy")
INPUT_UNITS = sum(UNITS[group] for group in GROUPS if group not in VCM_GROUPS)
# 4 (vrefp - vrefn) = 3.0 Vpp at the pins, widened by the H units that sample vcm
FULL_SCALE_VPP = 3.0 * sum(UNITS.values()) / INPUT_UNITS
IDEAL_BIT_PERIOD = 15e-9
IDEAL_DRIVE_DELAY = 1e-9


class ParameterError(ValueError):
    pass


def weight_name(half, group):
    return f"{half}{group}" if group != "dummy" else f"{half}_dummy"


WEIGHT_NAMES = [weight_name(half, group) for half in HALVES for group in GROUPS]
ARRAY_NAMES = WEIGHT_NAMES + ["parasitic_p", "parasitic_n"]
COMPARATOR_NAMES = ["comparator_offset", "comparator_noise", "comparator_recovery",
                    "comparator_decision"]
HIGH_NAMES = [f"ckb_high{code}" for code in range(CODES)]
LOW_NAMES = [f"ckb_low{code}" for code in range(CODES)]
DELAY_NAMES = HIGH_NAMES + LOW_NAMES
PHASES_NAMES = ["clk_to_drive", "track_req_to_drive"]
DAC_TAU_NAMES = [f"dac_tau{k}" for k in range(BITS - 1, -1, -1)]
SETTLING_NAMES = DAC_TAU_NAMES + ["sampling_offset"]
NAMES = (ARRAY_NAMES + COMPARATOR_NAMES + DELAY_NAMES + PHASES_NAMES + SETTLING_NAMES
         + ["temperature"])

# the bounds that the model itself enforces
LIMITS = {name: (0.0, 1e-9, False) for name in WEIGHT_NAMES}
LIMITS |= {"parasitic_p": (0.0, 1e-9, True), "parasitic_n": (0.0, 1e-9, True)}
LIMITS |= {"comparator_offset": (-0.1, 0.1, True), "comparator_noise": (0.0, 0.1, True),
           "comparator_recovery": (0.0, 1e-6, True), "comparator_decision": (0.0, 1e-6, True),
           "sampling_offset": (-0.1, 0.1, True),
           "temperature": (0.0, 1000.0, True)}
LIMITS |= {name: (0.0, 1e-6, False) for name in DELAY_NAMES + PHASES_NAMES}
LIMITS |= {name: (0.0, 1e-6, True) for name in DAC_TAU_NAMES}

COMMENTS = {
    "parasitic_p": "dac_array weights and top-plate parasitics, farads",
    "comparator_offset": "comparator offset at its input (inp - inn), volts",
    "comparator_noise": "comparator noise at its input, volts rms, an estimate from .noise",
    "comparator_recovery": "comparator recovery from a 0.375 V step to 0.25 LSB, seconds",
    "comparator_decision": "comparator decision time at a 0.1 LSB input, from ckb rising, seconds",
    "ckb_high0": "ckb high time at each delay code, seconds",
    "ckb_low0": "ckb low time at each delay code, seconds",
    "clk_to_drive": "clk rising to drive rising, and track_req rising to drive falling, seconds",
    "dac_tau8": "dac settling time constant of each group's step with its driver, seconds",
    "sampling_offset": "top_p - top_n that sampling leaves at zero input, volts",
    "temperature": "array temperature for kT/C, kelvin",
}


def check(values):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    for name in NAMES:
        value = values[name]
        low, high, closed = LIMITS[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a number")
        if not (low <= value if closed else low < value) or not value < high:
            raise ParameterError(f"{name} = {value:g} is outside {low:g} to {high:g}")


def ideal(bit_period=IDEAL_BIT_PERIOD, parasitic=0.0, high_share=0.5,
          drive_delay=IDEAL_DRIVE_DELAY):
    """Binary weights of 2.65 fF units, no offset or noise, and a bit period at every code.

    Each bit is high for high_share of its period. drive follows clk and track_req after
    drive_delay.
    """
    periods = list(bit_period) if hasattr(bit_period, "__len__") else [bit_period] * CODES
    if len(periods) != CODES:
        raise ParameterError(f"{len(periods)} bit periods given, {CODES} needed")
    if not 0 < high_share < 1:
        raise ParameterError(f"high share {high_share} is not between 0 and 1")
    values = {weight_name(half, group): UNITS[group] * UNIT_FARADS
              for half in HALVES for group in GROUPS}
    values |= {"parasitic_p": parasitic, "parasitic_n": parasitic}
    values |= {"comparator_offset": 0.0, "comparator_noise": 0.0, "comparator_recovery": 0.0,
               "comparator_decision": 0.0}
    for code, period in enumerate(periods):
        values[f"ckb_high{code}"] = float(period) * high_share
        values[f"ckb_low{code}"] = float(period) * (1 - high_share)
    values |= {"clk_to_drive": drive_delay, "track_req_to_drive": drive_delay}
    values |= {name: 0.0 for name in DAC_TAU_NAMES}
    values |= {"sampling_offset": 0.0, "temperature": 0.0}
    return values


def bit_periods(values):
    """High plus low time at each code, seconds."""
    return [values[f"ckb_high{code}"] + values[f"ckb_low{code}"] for code in range(CODES)]


def write(path, values, notes=()):
    check(values)
    lines = [f"# {note}" for note in notes]
    for name in NAMES:
        if name in COMMENTS:
            lines.append(f"# {COMMENTS[name]}")
        lines.append(f"{name} {values[name]:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_ideal(path, **options):
    write(path, ideal(**options), ["ideal parameter set"])


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise ParameterError(f"{path} line {number}: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"{path} line {number}: {line!r}") from None
    check(values)
    return values
