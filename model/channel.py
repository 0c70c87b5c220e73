"""Behavioural model of the anode-mux channels, with parameters taken from block simulations."""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

CHANNELS = 8
LINES = ("VL", "VH")


class ModelError(ValueError):
    """A parameter set that cannot be used."""


@dataclass(frozen=True)
class Channel:
    """One channel from its differential input x (V) to the sampled differential output (V).

    The static transfer is y = G (x - Vos) + a3 x^3. A sample starts from the output held before
    and approaches the static value with the settling constant tau, so after the time t from the
    enable edge to the ADC's hold the error left is (previous - static) exp(-t / tau). The noise
    referred to the input has the density noise_white sqrt(1 + noise_corner / f).
    """

    gain: float            # G, V/V
    offset: float          # Vos, V at the input
    cubic: float           # a3, V/V^3
    tau: float             # settling constant, s
    noise_white: float     # white floor at the input, V/sqrt(Hz)
    noise_corner: float    # 1/f corner, Hz

    def static(self, x):
        x = np.asarray(x, float)
        return self.gain * (x - self.offset) + self.cubic * x ** 3

    def residue(self, hold_time):
        """Share of the previous output still left at the hold, exp(-t / tau)."""
        return 0.0 if self.tau == 0 else math.exp(-hold_time / self.tau)

    def settle(self, previous, x, hold_time):
        target = self.static(x)
        return target + (np.asarray(previous, float) - target) * self.residue(hold_time)

    def noise_bandwidth(self):
        """Noise bandwidth of a single pole with the settling constant, in Hz."""
        return 1 / (4 * self.tau)


@dataclass(frozen=True)
class BiasLine:
    """A tail gate line of the array (VL or VH), as its deviation v from the level it holds at idle.

    Every channel change kicks the line, and it returns as v exp(-t / tau). In a running scan the
    change into channel c (the previous enable falling and channel c's rising 40 ns later) adds
    change[c], and the first channel after idle adds start. The line sets the tail currents of
    every channel, so a channel held while its line stands at v has the gain G (1 + sensitivity v).
    """

    name: str
    tau: float                  # s
    sensitivity: float          # relative gain per volt on the line, 1/V
    start: float                # kick of the first channel after idle, V
    change: tuple               # kick of the change into channel 0 to 7, V

    def decay(self, time):
        return math.exp(-time / self.tau)


UNITS = {
    "gain": "V/V",
    "offset": "V",
    "cubic": "V/V^3",
    "tau": "s",
    "noise_white": "V/sqrt(Hz)",
    "noise_corner": "Hz",
}
NON_NEGATIVE = ("tau", "noise_white", "noise_corner")
LINE_UNITS = {
    "tau": "s",
    "sensitivity": "1/V",
    "start": "V",
    "change": "V",
}


def channel_to_dict(channel):
    return {name: {"value": getattr(channel, name), "unit": unit} for name, unit in UNITS.items()}


def channel_from_dict(entry, index):
    if not isinstance(entry, dict):
        raise ModelError(f"channel {index}: not a table of quantities")
    unknown = set(entry) - set(UNITS)
    if unknown:
        raise ModelError(f"channel {index}: unknown quantity {sorted(unknown)[0]}")
    values = {}
    for field in fields(Channel):
        quantity = entry.get(field.name)
        if not isinstance(quantity, dict) or set(quantity) != {"value", "unit"}:
            raise ModelError(f"channel {index}: {field.name} must have exactly a value and a unit")
        if quantity["unit"] != UNITS[field.name]:
            raise ModelError(f"channel {index}: {field.name} is in {quantity['unit']!r}, "
                             f"not {UNITS[field.name]!r}")
        value = quantity["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"channel {index}: {field.name} is not a finite number")
        if field.name in NON_NEGATIVE and value < 0:
            raise ModelError(f"channel {index}: {field.name} is negative")
        values[field.name] = float(value)
    if values["gain"] == 0:
        raise ModelError(f"channel {index}: zero gain")
    return Channel(**values)


def line_to_dict(line):
    entry = {"name": line.name}
    for name, unit in LINE_UNITS.items():
        value = getattr(line, name)
        entry[name] = {"value": list(value) if name == "change" else value, "unit": unit}
    return entry


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def line_from_dict(entry):
    if not isinstance(entry, dict) or entry.get("name") not in LINES:
        raise ModelError(f"bias line: the name must be one of {', '.join(LINES)}")
    name = entry["name"]
    unknown = set(entry) - set(LINE_UNITS) - {"name"}
    if unknown:
        raise ModelError(f"bias line {name}: unknown quantity {sorted(unknown)[0]}")
    values = {}
    for quantity_name, unit in LINE_UNITS.items():
        quantity = entry.get(quantity_name)
        if not isinstance(quantity, dict) or set(quantity) != {"value", "unit"}:
            raise ModelError(f"bias line {name}: {quantity_name} must have exactly a value and a unit")
        if quantity["unit"] != unit:
            raise ModelError(f"bias line {name}: {quantity_name} is in {quantity['unit']!r}, not {unit!r}")
        value = quantity["value"]
        if quantity_name == "change":
            if not isinstance(value, list) or len(value) != CHANNELS or not all(map(_finite, value)):
                raise ModelError(f"bias line {name}: change must be {CHANNELS} finite numbers")
            value = tuple(float(kick) for kick in value)
        elif not _finite(value):
            raise ModelError(f"bias line {name}: {quantity_name} is not a finite number")
        else:
            value = float(value)
        values[quantity_name] = value
    if values["tau"] <= 0:
        raise ModelError(f"bias line {name}: tau must be positive")
    return BiasLine(name=name, **values)


def save_parameters(path, channels, lines, corner, source):
    if len(channels) != CHANNELS:
        raise ModelError(f"{CHANNELS} channels are needed, got {len(channels)}")
    if sorted(line.name for line in lines) != sorted(LINES):
        raise ModelError(f"the bias lines must be {', '.join(LINES)}")
    document = {
        "generated_by": source,
        "corner": corner,
        "channels": [channel_to_dict(channel) for channel in channels],
        "bias_lines": [line_to_dict(line) for line in lines],
    }
    with open(path, "w") as handle:
        json.dump(document, handle, indent=2)
        handle.write("\n")


def load_parameters(path):
    """The corner, the eight channels and the bias lines of a parameter file."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    if not isinstance(document, dict) or not isinstance(document.get("channels"), list):
        raise ModelError(f"{path}: no list of channels")
    if not isinstance(document.get("corner"), str):
        raise ModelError(f"{path}: no corner")
    channels = document["channels"]
    if len(channels) != CHANNELS:
        raise ModelError(f"{path}: {CHANNELS} channels are needed, got {len(channels)}")
    lines = document.get("bias_lines")
    if not isinstance(lines, list):
        raise ModelError(f"{path}: no list of bias lines")
    try:
        channels = [channel_from_dict(entry, index) for index, entry in enumerate(channels)]
        lines = [line_from_dict(entry) for entry in lines]
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    if sorted(line.name for line in lines) != sorted(LINES):
        raise ModelError(f"{path}: the bias lines must be {', '.join(LINES)}, each once")
    return document["corner"], channels, lines
