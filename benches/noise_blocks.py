"""Input-referred noise of the channel by block, from ngspice's per-device noise spectra."""

import math
import re
from pathlib import Path

import numpy as np

from netlist import subckt_mos

# Each device of the run lands in exactly one group, matched on its instance path.
GROUPS = [
    ("follower", r"xchannel\.xbuffer\.xmf\."),
    ("gate_element", r"xchannel\.xbuffer\.x(mr\w*|clift)\."),
    ("buffer_source", r"xchannel\.xbuffer\.x(mcs|rcs)\."),
    ("bias", r"xchannel\.xbias\."),
    ("ota", r"xchannel\.xota\."),
    ("feedback_stack", r"xchannel\.xfeedback\.xstack\d+\."),
    ("divider_holds", r"xchannel\.xfeedback\.(?!xstack\d+\.)"),
    ("supply_controls", r"(x(controls|load)\.|rsupply$)"),
]

GROUP_NAMES = [
    "follower", "gate_element", "buffer_source", "bias", "ota_pair", "ota_loads",
    "feedback_stack", "divider_holds", "supply_controls",
]

PREFIX = "onoise_"
TOTAL = "onoise_spectrum"


def read_raw(path, min_points=2):
    """Names and values (points by variables) of an ngspice ASCII raw file, complex where its flags say so.
    A missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    values_at = None
    for index, line in enumerate(lines):
        if line.startswith("Values:"):
            values_at = index + 1
            break
        if line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) < 4 or not fields[1].strip().isdigit() or int(fields[1]) != len(names):
                raise ValueError(f"{path}: garbled variable line {index + 1}")
            names.append(fields[2])
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in its header") from None
    if values_at is None or count != len(names) or count < 2 or points < min_points:
        raise ValueError(f"{path}: {len(names)} variables listed against {header.get('No. Variables')}, or no values")
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        index = rows[:, 0].astype(float)
        if "complex" in header.get("Flags", ""):
            pairs = [token.split(",") for token in rows[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            table = np.array([complex(float(real), float(imag)) for real, imag in pairs]).reshape(points, count)
        else:
            table = rows[:, 1:].astype(float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(index, np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: point indices out of order or values not finite")
    return names, table


def device_spectra(names, values):
    """Output noise density of each device, leaving out its parts (flicker, thermal and so on)."""
    devices = {}
    vectors = [name for name in names if name.startswith(PREFIX) and name != TOTAL]
    known = set(vectors)
    for name in vectors:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len(PREFIX)]
        if any(name[:cut] in known for cut in cuts):
            continue
        devices[name[len(PREFIX):]] = values[:, names.index(name)]
    if not devices:
        raise ValueError("the run lists no device noise")
    return devices


def pair_devices(netlist):
    """Instance names of the OTA's devices whose gate is its inp or inn port."""
    ports, devices = subckt_mos(netlist, "piewake_ota")
    pair = {name for name, _, gate, _ in devices if len(ports) >= 4 and gate in (ports[2], ports[3])}
    if len(pair) < 2:
        raise ValueError(f"piewake_ota has no input pair ({len(pair)} devices on inp or inn)")
    return pair


def group_of(device, pair):
    """The one group whose pattern the device's instance path matches; OTA devices split into pair and loads."""
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    found = [name for name, pattern in GROUPS if re.match(pattern, path)]
    if len(found) != 1:
        raise ValueError(f"device {device} matches {len(found)} groups ({', '.join(found) or 'none'})")
    if found[0] == "ota":
        return "ota_pair" if path.split(".")[2] in pair else "ota_loads"
    return found[0]


def band_power(frequency, density, gain, low, high):
    """Integral of (density / gain) squared from low to high, by trapezoids."""
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise")
    if np.any(gain <= 0):
        raise ValueError("the gain is zero somewhere in the sweep")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    power = (density[inside] / gain[inside]) ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[inside])))


def breakdown(names, values, low, high, pair):
    """Input-referred uVrms of each group, and of the run's own total, over low to high."""
    for needed in ("frequency", "gain", TOTAL):
        if needed not in names:
            raise ValueError(f"the run has no vector {needed}")
    frequency = values[:, names.index("frequency")]
    gain = values[:, names.index("gain")]
    total = values[:, names.index(TOTAL)]
    spectra = device_spectra(names, values)

    # The devices must add back to the run's total at every frequency.
    summed = np.sqrt(sum(density ** 2 for density in spectra.values()))
    if np.any(np.abs(summed / total - 1) > 1e-3):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise ValueError(f"the devices add up to the total only within {100 * worst:.3g}%")

    power = {name: 0.0 for name in GROUP_NAMES}
    for device, density in spectra.items():
        power[group_of(device, pair)] += band_power(frequency, density, gain, low, high)
    groups = {name: 1e6 * math.sqrt(value) for name, value in power.items()}
    return groups, 1e6 * math.sqrt(band_power(frequency, total, gain, low, high))


def breakdown_file(path, netlist_path, low, high):
    names, values = read_raw(path)
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise ValueError(f"{netlist_path} is missing")
    return breakdown(names, values, low, high, pair_devices(netlist_path.read_text(errors="replace")))
