#!/usr/bin/env python3
"""Piewake datasheet and its plots, written from a signoff run of the channel and from the model."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
AUDIO = (20.0, 20e3)
THD_LEVELS_MV = [1, 2, 3, 5, 7, 10, 14, 20]
PARASITICS = {"c": "C only", "rc": "RC"}
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")

# Benches whose figures come from the sequencer rather than from a simulation of the channel
LOGIC_SOURCES = {
    "seq_bench": ("RTL", "in the sequencer's RTL simulation"),
    "seq_flow": ("flow", "in the sequencer's OpenROAD flow"),
}

# Rows that the model predicts too, with the model bench's figure
MODEL_FIGURES = {"gain": "gain_db", "thd": "thd_pct", "noise": "noise_uvrms", "supply_rejection": "psr_db"}

CHANNEL_PINS = {
    "vdd": ("supply", "analog supply"),
    "vss": ("supply", "analog ground"),
    "in": ("in", "microphone node, the buffer's gate, behind the 5 pF source"),
    "out": ("out", "audio output, rests near `ref`, drives the next stage (10 pF)"),
    "ref": ("out", "0.6 of `vdd`, the rest level of `out`"),
    "en": ("in", "from `bias_en`: high runs the bias and every block, low powers them down"),
    "settle": ("in", "fast-settle switch, closed while high"),
    "settle_n": ("in", "complement of `settle`"),
    "range": ("in", "from the sequencer's `range`: high selects the 26 dB range"),
    "range_n": ("in", "complement of `range`"),
    "average": ("in", "from the sequencer's `average`: high puts Cin's plate on its averaging element"),
}

SEQUENCER_PINS = {
    "clk": "hub clock, 1 MHz",
    "rst_n": "asynchronous reset, active low",
    "enable": "wake request, asynchronous to `clk`",
    "gain_high": "1 selects the 26 dB range at the next wake, static while enabled",
    "settle_count": "fast-settle length in cycles, static while enabled",
    "bias_en": "to the channel's `en`",
    "settle": "to the channel's `settle`",
    "settle_n": "to the channel's `settle_n`",
    "range": "to the channel's `range`, taken from `gain_high` at the wake",
    "range_n": "to the channel's `range_n`",
    "ready": "audio is valid",
    "average": "to the channel's `average`, from 16 cycles into fast settle to one cycle after it",
}


NOISE_LABELS = {
    "follower": "buffer follower",
    "gate_element": "gate element at in",
    "buffer_source": "buffer current source",
    "bias": "bias block",
    "ota_pair": "OTA input pair",
    "ota_loads": "OTA loads and mirrors",
    "feedback_stack": "feedback stack",
    "divider_holds": "divider and holds",
    "supply_controls": "bench supply and control buffers",
}


class Figure:
    """One line of values.csv."""

    def __init__(self, row, corner, sample, statistic, value, unit, netlist, at=None):
        self.row, self.corner, self.sample, self.statistic = row, corner, sample, statistic
        self.value, self.unit, self.netlist = value, unit, netlist
        self.at = at or {}


# Run tables

AT_PARAMETER = re.compile(r" ([a-z_]+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=$| |,)")


def split_at(where):
    """The where column without the parameters that a row's at sets, and those parameters."""
    parameters = {name: float(value) for name, value in AT_PARAMETER.findall(where)}
    return AT_PARAMETER.sub("", where), parameters


def parse_where(where):
    """(corner, sample, statistic) from the where column: a corner, then a sample or a statistic."""
    match = re.fullmatch(r"([a-z]{2}_[0-9a-z]+_[0-9a-z]+)(?: sample (\d+)|, (\S+ of \d+ samples))?", where.strip())
    if not match:
        raise ValueError(f"unknown place {where!r}")
    corner, sample, statistic = match.groups()
    return corner, int(sample) if sample else None, statistic


def read_values(path):
    """Every figure of values.csv. A missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADER:
        raise ValueError(f"{path}: its header is not {','.join(VALUE_HEADER)}")
    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_HEADER):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, not {len(VALUE_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: the value is not finite")
        where, at = split_at(fields[1])
        try:
            corner, sample, statistic = parse_where(where)
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from None
        figures.append(Figure(fields[0], corner, sample, statistic, value, fields[3], fields[4], at))
    if not figures:
        raise ValueError(f"{path} holds no figure")
    return figures


def read_status(path):
    """Row text to (least, greatest, status) from table.md. A missing or garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"}:
        raise ValueError(f"{path} does not begin with the table's header")
    rows = {}
    for number, fields in enumerate(cells[2:], start=3):
        if not lines[number - 1].startswith("|") or len(fields) != len(TABLE_HEADER):
            raise ValueError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        rows[fields[0]] = {"least": fields[5], "greatest": fields[6], "status": fields[7]}
    return rows


def read_config(config):
    """[[spec]], [[corner]], [[bench]] and [[cell]] entries of a configuration and its includes, included
    entries first."""
    config = Path(config)
    if not config.is_file():
        raise ValueError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{config} is garbled: {error}") from None
    entries = {"spec": [], "corner": [], "bench": [], "cell": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, more in read_config(ROOT / include).items():
            entries[key] += more
    for key in entries:
        entries[key] += data.get(key, [])
    return entries


def read_specs(config):
    """[[spec]] rows of a configuration and its includes, included rows first, and its corners."""
    entries = read_config(config)
    return entries["spec"], entries["corner"]


def parse_status(text):
    """(verdict, stretch) from a status of the sign-off command's table."""
    match = STATUS.fullmatch(text.strip())
    if not match:
        raise ValueError(f"unknown status {text!r}")
    return match.group(1), bool(match.group(3))


def status_text(text, source):
    """The sign-off command's status with the netlists that made the figure in place of its own words."""
    verdict, stretch = parse_status(text)
    words = verdict if verdict == "not measured" else f"{verdict} {source}"
    return words + (" (stretch)" if stretch else "")


def transistor_netlists(extracted, cells):
    """How a channel bench simulates the blocks: the extracted ones with their parasitics, the rest as
    schematics."""
    parts = []
    for name in extracted:
        kinds = [cell.get("parasitics") for cell in cells if cell.get("name") == name]
        if len(kinds) != 1 or kinds[0] not in PARASITICS:
            raise ValueError(f"the run extracted {name}, and the configuration gives it no known parasitics")
        parts.append(f"{name} extracted ({PARASITICS[kinds[0]]})")
    if not parts:
        return "the transistors with every block as a schematic"
    return f"the transistors with {' and '.join(parts)} and the other blocks as schematics"


def row_source(spec, benches, transistors):
    """(short, long) names of what made a row's figure, the long one to follow a verdict."""
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model", "on the model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    known = {entry.get("name"): entry for entry in benches}
    if bench not in known:
        raise ValueError(f"row {spec['name']} takes its figure from {bench}, which is no bench of the configuration")
    if known[bench].get("no_corners"):
        raise ValueError(f"row {spec['name']} takes its figure from {bench}, a bench of no known netlist")
    return "transistors", f"on {transistors}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ValueError(f"row {spec.get('name')} has no limit")


def worst(values, spec, row):
    """The figure nearest a one-sided row's limit, for a row judged at several places of one corner."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    raise ValueError(f"row {row} has several figures at one corner and no one-sided limit to pick the worst")


def at_one_corner(figures, row, spec):
    """The row's figure at one corner: the only one, or the worst of several places (an at of the row).
    The same place twice fails."""
    if len(figures) > 1:
        places = {tuple(sorted(figure.at.items())) for figure in figures}
        if len(places) < len(figures):
            raise ValueError(f"row {row} has {len(figures)} figures at {figures[0].corner}")
        return worst([figure.value for figure in figures], spec, row)
    return figures[0].value if figures else None


def summarise(figures, row, typical, spec=None):
    """Least, typical and greatest of a row's corner figures, and its mismatch spread. Where the row
    runs at several places of a corner, its typical figure is the worst of them."""
    mine = [figure for figure in figures if figure.row == row]
    corners = [figure for figure in mine if figure.sample is None and figure.statistic is None]
    samples = [figure.value for figure in mine if figure.sample is not None]
    statistics = [figure for figure in mine if figure.statistic is not None]
    result = {"count": len(mine), "netlists": sorted({figure.netlist for figure in mine}),
              "corners": sorted({figure.corner for figure in mine})}
    values = [figure.value for figure in corners] or [figure.value for figure in statistics] or samples
    if values:
        result["least"], result["greatest"] = min(values), max(values)
    result["typical"] = at_one_corner([figure for figure in corners if figure.corner == typical], row, spec or {})
    if len(samples) >= 2:
        result["spread"] = (len(samples), min(samples), max(samples), float(np.std(samples, ddof=1)))
    if statistics:
        result["statistic"] = statistics[0].statistic
    return result


def number(value):
    return "" if value is None else f"{value:.4g}"


# Run folders

def bench_folders(run, bench, corners):
    """The run folder of a bench at each corner. A corner without one fails."""
    folders = {}
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        if not folder.is_dir():
            raise ValueError(f"{folder} is missing: the {bench} bench has no run at {corner}")
        folders[corner] = folder
    return folders


def printed_figure(path, name):
    """The value printed as 'name = number' in a log. None or several fail."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {found[0]!r} is not a number") from None


def offset_samples(run, corner):
    """vos_mv of every mismatch sample of the offset bench at a corner."""
    folders = sorted((Path(run) / "spec" / "offset").glob(f"{corner}_sample_*"))
    if len(folders) < 2:
        raise ValueError(f"the offset bench has {len(folders)} mismatch samples at {corner} in {run}")
    return np.array([printed_figure(folder / "run.log", "vos_mv") for folder in folders])


def band_edges(run, corners):
    """Band figures at each corner from the band bench's logs, or None when the run has no band bench.

    Each corner gives the high-pass and low-pass corners of the channel, the corners of the gate node and
    of the stack alone, and the rest level and element current of the gate node, all as printed.
    """
    if not (Path(run) / "spec" / "band").is_dir():
        return None
    names = ("hp_hz", "lp_hz", "in_hp_hz", "stack_hp_hz", "in_rest_mv", "in_element_pa",
             "hp_high_hz", "lp_high_hz", "stack_hp_high_hz")
    edges = {}
    for corner, folder in bench_folders(run, "band", corners).items():
        figures = {name: printed_figure(folder / "run.log", name) for name in names}
        for low, high in (("hp_hz", "lp_hz"), ("hp_high_hz", "lp_high_hz")):
            if not 0 < figures[low] < 1e3 < figures[high]:
                raise ValueError(f"{folder / 'run.log'}: the band edges {figures[low]:g} and {figures[high]:g} Hz "
                                 "do not enclose 1 kHz")
        edges[corner] = figures
    return edges


# The conditions of the wake tone rows
TONE_CONDITIONS = ("worst of a tone starting at a zero crossing at `enable`, rising or falling, against its steady "
                   "peak-to-peak at the audio operating point")

# The wake tone rows of each settle count that the run holds, 20 dB then 26 dB
WAKE_COUNT_ROWS = [("wake_tone", "wake_tone_high"), ("wake_tone_longest", "wake_tone_longest_high")]

# Rows of the 20 dB range beside those of the 26 dB range
RANGE_ROWS = [
    ("gain", "gain_high", "gain at 1 kHz"),
    ("function", "function_high", "gain after a wake through the sequencer"),
    ("thd", "thd_high", "THD at 1 kHz, 20 mV peak (20 dB) and 10 mV peak (26 dB)"),
    ("wake_settle", "wake_settle_high", "output settling from 200 us after enable"),
    ("wake_tone", "wake_tone_high",
     f"10 kHz tone error from 200 us, 10 mV (20 dB) and 5 mV (26 dB), at settle count 100, {TONE_CONDITIONS}"),
    ("wake_tone_longest", "wake_tone_longest_high", "the same at settle count 176"),
    ("wake_drift", "wake_drift_high", "output drift to 0.5 s"),
    ("supply_rejection", "supply_rejection_high", "supply rejection at 1 kHz"),
    ("supply_rejection_band", "supply_rejection_band_high", "lowest supply rejection, 100 Hz to 20 kHz"),
    ("model_gain_window", "model_gain_window_high", "model's gain at 1 kHz"),
]


def range_rows(specs, figures, corners, pairs=RANGE_ROWS):
    """One line a figure, its corner values in the 20 dB range, then in the 26 dB range, and its unit.
    A row missing from the configuration fails; a corner that the run lacks is left blank."""
    names = {spec["name"]: spec for spec in specs}
    rows = []
    for low, high, text in pairs:
        for name in (low, high):
            if name not in names:
                raise ValueError(f"the configuration has no row {name}")
        cells = [text]
        for name in (low, high):
            mine = [figure for figure in figures
                    if figure.row == name and figure.sample is None and figure.statistic is None]
            cells += [number(at_one_corner([figure for figure in mine if figure.corner == corner], name,
                                           names[name]))
                      for corner in corners]
        rows.append(cells + [names[low].get("unit", "")])
    return rows


def wake_count_rows(figures, folders, ran, pairs, default_count):
    """The worst tone error of both tones at each settle count, in both ranges: the run's wake tone rows at
    the counts they name, and the `make wake-counts` folders at theirs, over all the folders' corners. Each
    row is (count, (value, corner) at 20 dB, (value, corner) at 26 dB, corners, whether the run made it).
    A folder that lacks a range at one of its counts fails, and so does no folder."""
    if not folders:
        raise ValueError("the Wake section needs a make wake-counts run: give its folder with --wake-counts")

    rows = []
    for low, high in pairs:
        cells, counts = [], set()
        for name in (low, high):
            mine = [figure for figure in figures if figure.row == name
                    and figure.sample is None and figure.statistic is None]
            if not mine:
                raise ValueError(f"values.csv has no figure of {name}")
            counts |= {figure.at.get("settle_count", default_count) for figure in mine}
            cells.append(max((figure.value, figure.corner) for figure in mine))
        if len(counts) != 1:
            raise ValueError(f"the rows {low} and {high} run at settle counts {sorted(counts)}, not at one")
        rows.append((counts.pop(), *cells, list(ran), True))
    found = {}
    for folder in folders:
        mine = [figure for figure in read_values(Path(folder) / "spec" / "values.csv")
                if figure.row == "wake_tone" and figure.sample is None and figure.statistic is None
                and "settle_count" in figure.at]
        if not mine:
            raise ValueError(f"{folder} holds no wake_tone figure at a settle count")
        keys = {(figure.at["settle_count"], figure.at.get("gain_high")) for figure in mine}
        for count in {count for count, _ in keys}:
            for gain_high in (0.0, 1.0):
                if (count, gain_high) not in keys:
                    raise ValueError(f"{folder} has no wake_tone figure at settle_count={count:g} "
                                     f"gain_high={gain_high:g}")
        for figure in mine:
            found.setdefault((figure.at["settle_count"], figure.at["gain_high"]), []).append(
                (figure.value, figure.corner))
    for count in sorted({count for count, _ in found}):
        corners = {corner for gain_high in (0.0, 1.0) for _, corner in found[(count, gain_high)]}
        corners = [corner for corner in ran if corner in corners] + sorted(corners - set(ran))
        rows.append((count, max(found[(count, 0.0)]), max(found[(count, 1.0)]), corners, False))
    return sorted(rows, key=lambda row: row[0])


def noise_by_range(run, corners):
    """Input-referred noise in both ranges at each corner, as the noise bench's script printed it."""
    return {corner: (printed_figure(folder / "post.log", "vn_in_uvrms"),
                     printed_figure(folder / "post.log", "vn_in_high_uvrms"))
            for corner, folder in bench_folders(run, "noise", corners).items()}


def model_results(run, corners, high=False):
    """params.json of the model bench at each corner, in the 20 dB range or in the 26 dB one."""
    import blocks

    places = [range_place(run, "model", corner) for corner in corners] if high else corners
    return {corner: blocks.read_params(folder / "params.json")
            for corner, folder in zip(corners, bench_folders(run, "model", places).values())}


def range_place(run, bench, corner):
    """The folder name of a bench's run at a corner in the 26 dB range. signoff run writes
    CORNER_gain_high_1 and signoff sim CORNER_gain_high_1.0; exactly one of them must be there."""
    found = [name for name in (f"{corner}_gain_high_1", f"{corner}_gain_high_1.0")
             if (Path(run) / "spec" / bench / name).is_dir()]
    if len(found) != 1:
        raise ValueError(f"the {bench} bench has {len(found)} runs in the 26 dB range at {corner} in {run}")
    return found[0]


def noise_groups(folder):
    """Input-referred density (V/rtHz) of each block and of the total, from a noise run's folder."""
    import noise_blocks

    names, values = noise_blocks.read_raw(folder / "noise_devices.raw")
    for needed in ("frequency", "gain", noise_blocks.TOTAL):
        if needed not in names:
            raise ValueError(f"{folder / 'noise_devices.raw'} has no vector {needed}")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise ValueError(f"{netlist} is missing")
    pair = noise_blocks.pair_devices(netlist.read_text(errors="replace"))
    frequency = values[:, names.index("frequency")]
    gain = values[:, names.index("gain")]
    power = {}
    for device, density in noise_blocks.device_spectra(names, values).items():
        group = noise_blocks.group_of(device, pair)
        power[group] = power.get(group, 0) + (density / gain) ** 2
    total = values[:, names.index(noise_blocks.TOTAL)] / gain
    return frequency, {name: np.sqrt(value) for name, value in power.items()}, total


def band_uvrms(frequency, density, low, high):
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999 or np.count_nonzero(inside) < 2:
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    power = density[inside] ** 2
    return 1e6 * math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[inside]))))


# Design sources

def subckt_ports(path, name):
    words = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            words = fields[2:]
    if not words:
        raise ValueError(f"{path} has no subcircuit {name}")
    return words


def module_ports(path):
    """(direction, width, name) of every port of a SystemVerilog module header."""
    text = Path(path).read_text()
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise ValueError(f"{path} has no module header")
    ports = []
    for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports.append((match.group(1), int(match.group(2)) + 1 if match.group(2) else 1, match.group(3)))
    if not ports:
        raise ValueError(f"{path}: no ports found")
    return ports


def local_parameter(path, name):
    match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)", Path(path).read_text())
    if not match:
        raise ValueError(f"{path} has no {name}")
    return int(match.group(1))


def deck_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{path} has no .param {name}")
    return float(match.group(1).rstrip("u")) * (1e-6 if match.group(1).endswith("u") else 1)


# Plots

def plot_gain(path, gains, model_gains, caption):
    """Gain curves of each range at each corner; gains and model_gains map (range, corner) to a curve."""
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    colours = dict(zip(sorted({corner for _, corner in gains}), ("C0", "C1", "C2", "C3")))
    for (label, corner), (frequency, gain) in gains.items():
        axes.semilogx(frequency, 20 * np.log10(gain), color=colours[corner], label=f"{corner}, {label}")
        if (label, corner) in model_gains:
            axes.semilogx(frequency, model_gains[(label, corner)], color=colours[corner], linestyle="--",
                          label=f"{corner}, {label}, model")
    axes.axhspan(19.5, 20.5, color="0.9", zorder=0)
    axes.axhspan(25.5, 26.5, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the open-circuit voltage (dB)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, path, caption)


def plot_noise(path, corner, frequency, groups, totals, caption, largest=4):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for name, (total_frequency, total) in totals.items():
        axes.loglog(total_frequency, 1e9 * total, linewidth=2 if name == corner else 1, label=f"total, {name}")
    ranked = sorted(groups, key=lambda name: band_uvrms(frequency, groups[name], *AUDIO), reverse=True)
    for name in ranked[:largest]:
        axes.loglog(frequency, 1e9 * groups[name], linestyle="--", label=f"{NOISE_LABELS.get(name, name)}, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, path, caption)


def plot_wake(path, traces, enable, caption):
    import matplotlib.pyplot as plt

    figure, (tone_axes, silent_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner, (times, silent, tone) in traces.items():
        # an even grid of 0.5 us keeps the picture small
        grid = np.arange(times[0], times[-1], 0.5e-6)
        after = 1e6 * (grid - enable[corner])
        tone_axes.plot(after, np.interp(grid, times, tone), linewidth=0.6, label=corner)
        level = np.interp(enable[corner] + 1e-3, times, silent)
        silent_axes.plot(after, 1e3 * (np.interp(grid, times, silent) - level), label=corner)
    for axes in (tone_axes, silent_axes):
        axes.axvline(200, color="0.5", linestyle=":")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    silent_axes.axhspan(-20, 20, color="0.9", zorder=0)
    silent_axes.set_ylim(-60, 60)
    tone_axes.set_ylabel("out, 10 kHz tone (V)")
    silent_axes.set_ylabel("silent out from its 1 ms level (mV)")
    silent_axes.set_xlabel("time after enable (us)")
    finish(figure, tone_axes, path, caption)


def plot_thd(path, model_thd, transistor_thd, caption):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for (corner, values), colour in zip(model_thd.items(), ("C0", "C1", "C2")):
        axes.loglog(THD_LEVELS_MV, values, color=colour, marker=".", label=f"{corner}, model")
        if corner in transistor_thd:
            axes.loglog([20], [transistor_thd[corner]], color=colour, marker="s", linestyle="none",
                        label=f"{corner}, transistors")
    axes.axhline(1, color="0.5", linestyle=":")
    axes.set_xlabel("input, peak at the open-circuit voltage (mV)")
    axes.set_ylabel("THD at 1 kHz (%)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, path, caption)


def plot_offset(path, offsets, limit, caption):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    edges = np.linspace(limit[0], limit[1], 61)
    for corner, values in offsets.items():
        axes.hist(values, bins=edges, alpha=0.6, label=f"{corner}, {len(values)} samples")
    for edge in limit:
        axes.axvline(edge, color="0.5", linestyle=":")
    axes.legend(fontsize=7)
    axes.set_xlabel("output offset from the divider's tap (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, alpha=0.3)
    finish(figure, axes, path, caption)


def finish(figure, axes, path, caption):
    axes.set_title(caption, fontsize=7, loc="left")
    figure.tight_layout()
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    # A palette of 64 colours keeps each picture well under 60 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


# Document

ROW_LABELS = {
    "adaptive_gain": "adaptive gain, A = 1 - I_idle / I_full of the tail current at full differential input; "
                     "the loop latches at A = 1",
    "adaptive_gain_mismatch": "adaptive gain mismatch, A as above",
    "wake_tone": f"wake tone at settle count 100, {TONE_CONDITIONS}",
    "wake_tone_high": "wake tone high, at settle count 100 in the 26 dB range, conditions as wake tone",
    "wake_tone_longest": "wake tone longest, at settle count 176, conditions as wake tone",
    "wake_tone_longest_high": "wake tone longest high, at settle count 176 in the 26 dB range, conditions as wake "
                              "tone",
}


def results_table(specs, figures, status, model_figures, typical, sources):
    lines = ["| row | from | least | typical | greatest | unit | limit | mismatch | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        summary = summarise(figures, name, typical, spec)
        judged = status.get(spec.get("about", ""))
        short, long = sources(spec)
        label = ROW_LABELS.get(name, name.replace("_", " ")) + (" (stretch)" if spec.get("stretch") else "")
        if summary["count"]:
            spread = ""
            if "spread" in summary:
                count, low, high, sigma = summary["spread"]
                spread = f"{count} samples, {low:.4g} to {high:.4g}, sigma {sigma:.3g}"
            elif "statistic" in summary:
                spread = summary["statistic"]
            # a row stated at one corner alone has no least or greatest
            single = len(spec.get("corners", [])) == 1
            cells = [label, short, "" if single else number(summary["least"]),
                     number(summary["typical"]), "" if single else number(summary["greatest"])]
        elif judged:
            # A row that signoff judged but wrote no figure for keeps the table's own range.
            spread = spec.get("statistic", "")
            if "samples" in spec:
                spread = f"{spread} of the samples".strip()
            cells = [label, short, judged["least"], "", judged["greatest"]]
        else:
            lines.append(f"| {label} | | | | | {unit} | {limit_text(spec)} | | no figure in this run |")
            continue
        state = status_text(judged["status"], long) if judged else "not judged in this run"
        lines.append("| " + " | ".join(cells + [unit, limit_text(spec), spread, state]) + " |")
        if name in model_figures:
            values = model_figures[name]
            model_cells = [label + ", model", "model", number(min(values.values())),
                           number(values.get(typical)), number(max(values.values())), unit, limit_text(spec),
                           "", "not judged, for comparison"]
            lines.append("| " + " | ".join(model_cells) + " |")
    return lines


def pending_rows(path):
    """Rows of the configuration that signoff/pending lists as open."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return re.findall(r"^piewake:spec:(\w+)\s", path.read_text(), re.MULTILINE)


def open_rows(specs, figures, status, corners, pending, sources):
    """Each pending row with its figure at every corner of the run."""
    lines = ["| row | limit | " + " | ".join(corners) + " | unit | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in specs:
        if spec["name"] not in pending:
            continue
        cells = []
        for corner in corners:
            found = [figure.value for figure in figures if figure.row == spec["name"] and figure.corner == corner
                     and figure.sample is None and figure.statistic is None]
            cells.append(", ".join(f"{value:.4g}" for value in found))
        judged = status.get(spec.get("about", ""), {}).get("status")
        judged = status_text(judged, sources(spec)[1]) if judged else "no figure in this run"
        lines.append(f"| {spec['name'].replace('_', ' ')} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {spec.get('unit', '')} | {judged} |")
    return lines


def checkout_commit():
    """The checkout's commit, for naming the run. Local changes outside doc/, which the run would have
    seen, are said."""
    import subprocess

    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", ":!doc"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if changed else "")


def run_name(run):
    run = Path(run)
    if (run / "report.json").is_file():
        report = json.loads((run / "report.json").read_text())
        return (f"signoff run of {report.get('name', run.name)} in {run} on {checkout_commit()} "
                f"(verdict {report.get('verdict', 'unknown')})")
    return f"signoff sim in {run} on {checkout_commit()}"


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Piewake datasheet and its plots")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "piewake"),
                        help="folder of the signoff run (default build/signoff/piewake)")
    parser.add_argument("--model-run", help="folder of a run that holds the model bench (default: the run)")
    parser.add_argument("--wake-counts", action="append", default=[],
                        help="folder of a make wake-counts run, once for each corner run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "piewake.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        raise ValueError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import bench as model_bench
    import blocks
    import piewake_model as model

    run = Path(arguments.run)
    out = Path(arguments.out)
    plots = out / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    name = run_name(run)
    config = read_config(arguments.config)
    specs, corner_specs = config["spec"], config["corner"]
    corners = [corner["name"] for corner in corner_specs]
    typical = next(corner["name"] for corner in corner_specs if corner.get("process") == "tt")
    figures = read_values(run / "spec" / "values.csv")
    status = read_status(run / "spec" / "table.md")
    unknown = sorted({figure.corner for figure in figures} - set(corners))
    if unknown:
        raise ValueError(f"values.csv holds corners that the configuration lacks: {', '.join(unknown)}")
    ran = [corner for corner in corners if any(figure.corner == corner for figure in figures)]
    extracted = sorted(folder.name for folder in (run / "cells").glob("*") if folder.is_dir())
    transistors = transistor_netlists(extracted, config["cell"])
    for spec in specs:
        row_source(spec, config["bench"], transistors)

    # Model at every corner of the run
    model_run = Path(arguments.model_run) if arguments.model_run else run
    results = model_results(model_run, ran)
    if model_run != run:
        name += f", with the model bench from the signoff sim in {relative(model_run)}"
        model_rows = {spec["name"]: spec.get("about", "") for spec in specs if spec["figure"].startswith("model.")}
        figures = [figure for figure in figures if figure.row not in model_rows]
        figures += [figure for figure in read_values(model_run / "spec" / "values.csv") if figure.row in model_rows]
        model_status = read_status(model_run / "spec" / "table.md")
        status.update({about: model_status[about] for about in model_rows.values() if about in model_status})
    model_figures = {row: {} for row in MODEL_FIGURES}
    params = {}
    for corner, result in results.items():
        evaluated = model_bench.evaluate(result)
        params[corner] = model.check_parameters(result["parameters"])
        for row, key in MODEL_FIGURES.items():
            model_figures[row][corner] = evaluated[key]

    # Gain against frequency
    gains, model_gains = {}, {}
    import figures as bench_figures

    high_results = model_results(model_run, ran, high=True)
    for corner, folder in bench_folders(run, "noise", ran).items():
        frequency, (_, gain) = bench_figures.read_table(folder / "noise.txt", 2)
        gains[("20 dB", corner)] = (frequency, gain)
        model_gains[("20 dB", corner)] = model.db(model.channel_gain(frequency, params[corner]))
        frequency, (_, gain) = bench_figures.read_table(folder / "noise_high.txt", 2)
        gains[("26 dB", corner)] = (frequency, gain)
        high = model.check_parameters(high_results[corner]["parameters"])
        model_gains[("26 dB", corner)] = model.db(model.channel_gain(frequency, high))
    plot_gain(plots / "gain.png", gains, model_gains,
              f"Generated by make datasheet: noise bench's ac sweep and the model, {relative(run)}")

    # Noise spectrum
    totals, blocks_at_typical = {}, None
    for corner, folder in bench_folders(run, "noise", ran).items():
        frequency, groups, total = noise_groups(folder)
        totals[corner] = (frequency, total)
        if corner == typical:
            blocks_at_typical = (frequency, groups)
    if blocks_at_typical is None:
        raise ValueError(f"the noise bench has no run at {typical}")
    plot_noise(plots / "noise.png", typical, *blocks_at_typical, totals,
               f"Generated by make datasheet: noise bench, per-device spectra, {relative(run)}")
    noise_ranked = sorted(blocks_at_typical[1].items(),
                          key=lambda item: -band_uvrms(blocks_at_typical[0], item[1], *AUDIO))

    # Wake transient
    traces, enable = {}, {}
    for corner, folder in bench_folders(run, "wake", ran).items():
        enable[corner] = float((folder / "enable_time.txt").read_text().split()[-1])
        times, (silent, _) = bench_figures.read_table(folder / "silent.txt", 2)
        tone_times, (tone, _, _, _, _) = bench_figures.read_table(folder / "tones.txt", 5)
        traces[corner] = (times, silent, np.interp(times, tone_times, tone))
    plot_wake(plots / "wake.png", traces, enable,
              f"Generated by make datasheet: wake bench through the sequencer, {relative(run)}")

    # THD against level
    model_thd, transistor_thd = {}, {}
    for corner, result in results.items():
        follower, ota = blocks.transfer_curves(result)
        stack = blocks.stack_curves(result)
        gate = blocks.gate_curves(result)
        model_thd[corner] = [model.thd_pct(model.channel_period(level * 1e-3, params[corner], follower, ota, stack,
                                                                gate))
                             for level in THD_LEVELS_MV]
    for figure in figures:
        if figure.row == "thd" and figure.sample is None:
            transistor_thd[figure.corner] = figure.value
    if not transistor_thd:
        raise ValueError("values.csv has no thd figure")
    plot_thd(plots / "thd.png", model_thd, transistor_thd,
             f"Generated by make datasheet: model and thd bench at 20 mV, {relative(run)}")

    # Offset histogram
    offset_spec = next(spec for spec in specs if spec["name"] == "output_offset")
    offsets = {corner: offset_samples(run, corner) for corner in ran
               if any((run / "spec" / "offset").glob(f"{corner}_sample_*"))}
    if typical not in offsets:
        raise ValueError(f"the offset bench has no mismatch samples at {typical} in {run}")
    plot_offset(plots / "offset.png", offsets, (offset_spec["min"], offset_spec["max"]),
                f"Generated by make datasheet: offset bench, mismatch samples, {relative(run)}")

    for plot in plots.glob("*.png"):
        if plot.stat().st_size > 60e3:
            raise ValueError(f"{plot} is {plot.stat().st_size / 1e3:.0f} kB, over 60 kB")

    context = {
        "run": relative(run), "name": name, "corners": corners, "ran": ran, "typical": typical,
        "corner_specs": corner_specs, "specs": specs, "figures": figures, "status": status,
        "model_figures": model_figures, "params": params, "transistors": transistors, "offsets": offsets,
        "noise_ranked": noise_ranked, "band": blocks_at_typical[0], "band_edges": band_edges(run, ran),
        "ranges": range_rows(specs, figures, ran), "noise_ranges": noise_by_range(run, ran),
        "count_runs": [relative(folder) for folder in arguments.wake_counts],
        "counts": wake_count_rows(figures, arguments.wake_counts, ran, WAKE_COUNT_ROWS,
                                  float(deck_parameter(ROOT / "benches" / "wake.sp", "settle_count"))),
        "sources": lambda spec: row_source(spec, config["bench"], transistors),
    }
    (out / "datasheet.md").write_text(document(context, results_table) + "\n")


def document(context, table):
    run, typical = context["run"], context["typical"]
    corner_specs = context["corner_specs"]
    supplies = [corner["vdd"] for corner in corner_specs]
    temperatures = [corner["temp"] for corner in corner_specs]
    rtl = ROOT / "rtl" / "wake_sequencer.sv"
    count_low, count_high = local_parameter(rtl, "COUNT_MIN"), local_parameter(rtl, "COUNT_MAX")
    default_count = int(deck_parameter(ROOT / "benches" / "wake.sp", "settle_count"))
    p = context["params"][typical]
    figures = context["figures"]

    def at(row, corner=typical):
        found = [figure.value for figure in figures if figure.row == row and figure.corner == corner
                 and figure.sample is None and figure.statistic is None]
        if len(found) != 1:
            raise ValueError(f"values.csv has {len(found)} figures of {row} at {corner}")
        return found[0]

    def largest(rows, count=None):
        """The largest corner figure of some rows, at one settle count or at any."""
        found = [figure for figure in figures if figure.row in rows and figure.sample is None
                 and figure.statistic is None and (count is None or figure.at.get("settle_count") == count)]
        if not found:
            raise ValueError(f"values.csv has no figure of {', '.join(rows)}")
        return max(found, key=lambda figure: figure.value)

    def place(figure):
        count = figure.at.get("settle_count", default_count)
        return f"{figure.corner}, count {count:g}"

    tone_low = largest(["wake_tone", "wake_tone_longest"])
    tone_high = largest(["wake_tone_high", "wake_tone_longest_high"])
    longest_settle = largest(["wake_settle_longest", "wake_settle_longest_high"], count_high)
    longest_low = largest(["wake_tone_longest"], count_high)
    longest_high = largest(["wake_tone_longest_high"], count_high)

    channel_ports = subckt_ports(ROOT / "spice" / "piewake_channel.spice", "piewake_channel")
    missing = [port for port in channel_ports if port not in CHANNEL_PINS]
    sequencer_ports = module_ports(rtl)
    missing += [port for _, _, port in sequencer_ports if port not in SEQUENCER_PINS]
    if missing:
        raise ValueError(f"no description for the ports {', '.join(missing)}")

    counts = context["counts"]
    other_counts = [f"{count:g}" for count in sorted({row[0] for row in counts if not row[4]})]
    # the count of the largest figure in either range
    least = max(counts, key=lambda row: max(row[1][0], row[2][0]))[0]
    least_margin = f"Count {least:g} leaves the least margin."
    if least == count_low:
        least_margin += (f" The average then lasts {count_low - 16 + 1} cycles, less than its element's time "
                         "constant of about 85 us, so Cin keeps part of the buffer's level at the 16th cycle.")
    release = p["sync_us"] + default_count
    lines = [
        f"Generated by `make datasheet` from the {context['name']}.",
        "",
        "# Piewake",
        "",
        "Piewake is a duty-cycled readout for a capacitive MEMS microphone on the always-on voice-wake input of "
        "a sensor hub, in IHP SG13G2 at 1.2 V. The hub wakes it for each audio frame, and it must give a settled "
        "20 dB gain within 200 us of `enable`, so the hub can sleep between frames. A PMOS source follower "
        "buffers the microphone node, and an OTA with adaptive biasing amplifies it through a capacitive "
        "feedback network. A wake sequencer on the hub's 1 MHz clock starts the bias, holds the amplifier in a "
        "fast-settle phase and then hands over to audio. A second gain range of 26 dB, for quiet and distant "
        "speech, is chosen at the wake with `gain_high`.",
        "",
        "```",
        " microphone       buffer                        feedback network",
        " voc --||--+-- in [PMOS follower] --> bufout --||-- Cin --+-- sum --+--||-- Cf1 -----+",
        "                                                          |         +--||-- Cf2 --[range]",
        "      5 pF |                                              |         +--[Rp stack]---+",
        "   [Rp gate] to vss                                       |         +--[settle TG]--+",
        "                                                          +-(-) OTA (+)-- ref       |",
        "                         bias --> nbias, pbias (filtered), rbias |  [rppd 0.6 vdd, filtered]",
        "                         sequencer --> bias_en, settle, settle_n, range, range_n   |",
        "                                                          out <--------------------+--- 10 pF",
        "```",
        "",
        "The gain is -Cin/Cf from the microphone's open-circuit voltage, with the capacitor ratio set so that it "
        "absorbs the buffer's attenuation. The biased pseudo-resistors at `in` and across Cf set the high-pass "
        "corner, and the OTA's closed-loop pole with its load is the low-pass. The OTA's current subtractor adds "
        "A times the difference of its branch currents to the tail while a differential input is present, so "
        "the idle current stays low and the slew rate is there when it is needed. At 85 C the injectors also "
        "conduct at balance, so the idle current at the hot corners is well above the typical figure.",
        "",
        "Cf is two units. The 20 dB range uses both, and the 26 dB range uses one, with the idle unit's plate "
        "switched from `out` to `vss`, so `sum` keeps its capacitance and no switch touches `sum` or `in`.",
        "",
        "## Pins",
        "",
        "The channel (`piewake_channel`):",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
    ]
    lines += [f"| {port} | {CHANNEL_PINS[port][0]} | {CHANNEL_PINS[port][1]} |" for port in channel_ports]
    lines += [
        "",
        "The wake sequencer (`wake_sequencer`), on the digital supply:",
        "",
        "| pin | direction | width | function |",
        "|---|---|---|---|",
    ]
    lines += [f"| {port} | {direction} | {width} | {SEQUENCER_PINS[port]} |"
              for direction, width, port in sequencer_ports]
    lines += [
        "",
        "## Operating range and supplies",
        "",
        f"The channel works from {min(supplies):g} to {max(supplies):g} V and from {min(temperatures):g} to "
        f"{max(temperatures):g} C. The analog blocks run from `vdd` and `vss`. The sequencer and the kit's buffer "
        "cells that drive `en`, `settle`, `settle_n`, `range`, `range_n` and `average` run from a separate digital "
        "supply at "
        "the same voltage, "
        "so the analog supply current is the channel's alone. With `en` low every analog block is off.",
        "",
        "## Wake",
        "",
        f"The sequencer passes `enable` through two flip-flops, then raises `bias_en` and `settle` on the same "
        f"edge, and on that edge it takes `gain_high` as the range, which stays until the next wake. "
        f"`settle` closes a transmission gate across Cf, so the OTA follows `ref` while Cin charges to the "
        f"buffer's level. Sixteen cycles later `average` rises, and Cin's plate then reaches `bufout` through "
        f"8 Mohm alone, so Cin ends the phase holding the buffer's level averaged with a time constant of about "
        f"85 us rather than "
        f"its value at the hand-over. After `settle_count` cycles `settle` falls and `ready` rises, and a cycle "
        f"later `average` falls and joins the plate to `bufout` again. The count is clamped to {count_low} to "
        f"{count_high} cycles, so a count of 0 gives {count_low}. The figures here use {default_count}. The lower "
        f"end keeps the settle phase longer than the 50 us that the bias may take to start. At the upper end a "
        f"silent output stays within {longest_settle.value:.3g} mV of its 1 ms level from 200 us "
        f"({place(longest_settle)}), and a 10 kHz tone at its trough or peak when `settle` falls meets the tone "
        f"row within {longest_low.value:.3g}% in the 20 dB range and {longest_high.value:.3g}% in the 26 dB "
        f"range (wake bench).",
        "",
        f"The wake tone rows take the peak-to-peak of each cycle from 200 us to 1 ms against the tone's steady "
        f"peak-to-peak at the audio operating point, for a tone that starts at a zero crossing at `enable`, "
        f"rising or falling. A tone switched on elsewhere in its cycle also steps the source. The input's "
        f"high-pass drains that step over milliseconds, and this moves each cycle's peak-to-peak even in a "
        f"channel that is already awake. At {default_count} cycles `settle` falls about 17 degrees before a "
        f"zero crossing of the tone, where the averaged level is near its largest, and at {count_high} near the "
        f"tone's trough and peak, where the instantaneous value was. The rows run those two counts at the "
        f"corners of the run, and over both tones the worst is {tone_low.value:.3g}% in the 20 dB range "
        f"({place(tone_low)}) and {tone_high.value:.3g}% in the 26 dB range ({place(tone_high)}). "
        f"`make wake-counts` runs counts {sentence_list(other_counts)} ({', '.join(context['count_runs'])}). "
        f"{least_margin} The worst of both tones "
        f"at each count that was run:",
        "",
    ]
    lines += markdown_table(["settle count", "20 dB (%)", "26 dB (%)", "corners", "run"],
                            [[f"{count:g}", f"{low[0]:.3g} at {low[1]}", f"{high[0]:.3g} at {high[1]}",
                              ", ".join(corners), "the run on the first line" if from_run else "`make wake-counts`"]
                             for count, low, high, corners, from_run in counts])
    lines += [
        "",
        f"| wake at the default count ({typical}) | figure | from |",
        "|---|---|---|",
        f"| `bias_en` and `settle` rise | {p['sync_us']:.3g} us after `enable` | model parameter |",
        f"| bias within 5% of its final value | {at('bias_startup'):.3g} us after `bias_en` (row limit 50 us) "
        "| startup bench |",
        f"| `settle` falls, `ready` rises | {release:.4g} us after `enable` | model parameter and count |",
        "| wake rows start | 200 us after `enable` | specification |",
        f"| largest distance of `out` from its 1 ms level after 200 us | {at('wake_settle'):.3g} mV | wake bench |",
        "",
        "## Results",
        "",
        f"Each figure comes from the run named on the first line (`{run}`), at the corners "
        f"{', '.join(context['ran'])}. The least and greatest are over those corners and the typical figure is "
        f"at {typical}. The status gives the sign-off command's verdict and the netlists that made the figure. "
        f"The channel's rows come from {context['transistors']}. The model's rows come from the model, and "
        "the sequencer's rows from its RTL simulation and its OpenROAD flow. Model figures beside a channel row come "
        "from the model bench's parameters at the same corner and are shown for comparison. The noise figure is "
        "an estimate from `.noise` at the audio operating point, because ngspice has no periodic noise analysis.",
        "",
    ]
    lines += table(context["specs"], figures, context["status"], context["model_figures"], typical,
                   context["sources"])
    lines += [
        "",
        "## Gain ranges",
        "",
        f"The rows of the two ranges side by side, from the same run (`{run}`). The 26 dB range halves the THD "
        "and tone inputs, because its output swing is the 20 dB range's at half the input.",
        "",
    ]
    corners = context["ran"]
    lines += markdown_table(["figure"] + [f"20 dB, {corner}" for corner in corners]
                            + [f"26 dB, {corner}" for corner in corners] + ["unit"], context["ranges"])
    noise = context["noise_ranges"]
    lines += [
        "",
        "The input-referred noise (noise bench, 20 Hz to 20 kHz, an estimate) is the same in both ranges, "
        "because `sum` keeps its capacitance:",
        "",
    ]
    lines += markdown_table(["range"] + corners + ["unit"],
                            [["20 dB"] + [f"{noise[corner][0]:.3g}" for corner in corners] + ["uVrms"],
                             ["26 dB"] + [f"{noise[corner][1]:.3g}" for corner in corners] + ["uVrms"]])
    lines += [""] + band_lines(context["band_edges"], run)
    offsets = context["offsets"]
    lines += [
        "",
        "The output offset from the divider's tap (`divref`, the level that `ref` filters) over the mismatch samples of the offset bench is below. Most of the mean "
        "is the drop of the input pair's gate current across the feedback stack, which lifts the rest level "
        "of `out`.",
        "",
        "| corner | samples | mean (mV) | sigma (mV) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {corner} | {len(values)} | {np.mean(values):.3g} | {np.std(values, ddof=1):.3g} |"
              for corner, values in offsets.items()]
    lines += [
        "",
        f"The largest noise contributors at {typical}, in uVrms at the input from 20 Hz to 20 kHz (noise bench):",
        "",
        "| block | uVrms |",
        "|---|---|",
    ]
    lines += [f"| {NOISE_LABELS.get(name, name.replace('_', ' '))} | {band_uvrms(context['band'], density, *AUDIO):.3g} |"
              for name, density in context["noise_ranked"]]
    lines += [
        "",
        "## Plots",
        "",
        f"![Gain against frequency](plots/gain.png)",
        "",
        f"Gain from the open-circuit voltage to `out` in both ranges at every corner, from the ac sweeps of the "
        f"noise bench ({context['transistors']}) and from the model in each range (`{run}`).",
        "",
        f"![Input-referred noise](plots/noise.png)",
        "",
        f"Input-referred noise density at every corner, and the four largest blocks at {typical}, from the "
        f"noise bench's per-device spectra (`{run}`).",
        "",
        f"![Wake](plots/wake.png)",
        "",
        "The wake through the sequencer at the default count in the 20 dB range: the 10 kHz, 10 mV tone channel "
        f"and the silent channel against its 1 ms level, with the 20 mV band (wake bench, `{run}`).",
        "",
        f"![THD against input level](plots/thd.png)",
        "",
        f"THD at 1 kHz against the input's peak, from the model, with the thd bench's transistor figure at 20 mV "
        f"(`{run}`).",
        "",
        f"![Offset histogram](plots/offset.png)",
        "",
        f"Output offset from the divider's tap over the mismatch samples at {typical} (offset bench, `{run}`).",
        "",
        "![OTA layout](piewake_ota_layout.png)",
        "",
        "The OTA's layout, drawn from the kit's PCells with a common-centroid input pair (OTA layout).",
        "",
    ]
    lines += CHANGES
    # the model's largest distance from the transistors at the corners of the run
    gain_distance = max(figure.value for figure in figures if figure.row in ("model_gain", "model_gain_high")
                        and figure.sample is None and figure.statistic is None)
    psr_distance = max(abs(value - at("supply_rejection", corner))
                       for corner, value in context["model_figures"]["supply_rejection"].items())
    lines += [
        f"The model predicts the gain within {gain_distance:.2g} dB in both ranges and the supply rejection at "
        f"1 kHz within {psr_distance:.2g} dB at the corners of the run. Its distortion stands beside the "
        "transistors' in the results table. Its curves for the feedback stack and the gate node hold at the "
        "20 mV swing that they were taken at, so it is closest where the stack's distortion dominates, at the "
        "slow and fast corners (Design notes, Model).",
        "",
        "The rows below stand open in the project's list of pending items. Their figures are from the run on "
        "the first line. The noise row is expected to stay out of reach, because the follower and the element "
        "that holds its gate sit at a floor set by the kit's flicker noise and gate current (Design notes, "
        "the three noise attempts).",
        "",
    ]
    lines += open_rows(context["specs"], figures, context["status"], context["ran"],
                       pending_rows(ROOT / "signoff" / "pending"), context["sources"])
    return "\n".join(lines)


def sentence_list(words):
    """Words joined with commas and a last 'and'."""
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def markdown_table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |" for row in rows]


def band_lines(edges, run):
    """The band edges at every corner of the run, or a sentence saying that the run has none."""
    if edges is None:
        return [f"The run (`{run}`) holds no band bench, so the band edges are not given."]
    lines = [
        "The band edges are where the gain from the open-circuit voltage falls 3 dB below its value at 1 kHz, "
        f"from the ac sweep of the band bench at the audio operating point (`{run}`). The low edge has two "
        "parts, the gate node `in` (v(in)/v(voc)) and the stack across Cf (v(out)/v(bufout)).",
        "",
    ]
    lines += markdown_table(
        ["corner", "high-pass (Hz)", "`in` alone (Hz)", "stack alone (Hz)", "low-pass (kHz)"],
        [[corner, f"{band['hp_hz']:.3g}", f"{band['in_hp_hz']:.3g}", f"{band['stack_hp_hz']:.3g}",
          f"{band['lp_hz'] / 1e3:.3g}"] for corner, band in edges.items()])
    lines += [
        "",
        "In the 26 dB range the stack works against one Cf unit, so its corner is about twice as high, and the "
        "higher noise gain brings the low-pass down.",
        "",
    ]
    lines += markdown_table(
        ["corner", "high-pass, 26 dB (Hz)", "stack alone (Hz)", "low-pass, 26 dB (kHz)"],
        [[corner, f"{band['hp_high_hz']:.3g}", f"{band['stack_hp_high_hz']:.3g}", f"{band['lp_high_hz'] / 1e3:.3g}"]
         for corner, band in edges.items()])
    lines += [
        "",
        "Each pseudo-resistor carries a gate current, and for a node of capacitance C that carries Ig its corner "
        "times its DC drop is about Ig / (2 pi C). The drop becomes output drift after each wake, so the corner "
        "cannot come down further than the drift allows. At `in` the bound is the following.",
        "",
    ]
    lines += markdown_table(
        ["corner", "gate current (pA)", "drop at `in` (mV)", "corner of `in` (Hz)", "corner x drop (V.Hz)"],
        [[corner, f"{band['in_element_pa']:.3g}", f"{band['in_rest_mv']:.3g}", f"{band['in_hp_hz']:.3g}",
          f"{band['in_hp_hz'] * band['in_rest_mv'] / 1e3:.2g}"] for corner, band in edges.items()])
    lines += [
        "",
        "A lower corner at `in` at the fast corner needs a larger drop there. `in` rests at `vss` in power-down, "
        "and a 6u square capacitor from `bufout` lifts it by 6 to 8 mV at wake, so a larger drop would leave the "
        "rest of its climb to the gate current, and that climb after the wake becomes output drift.",
    ]
    return lines


CHANGES = [
    "## Changes from the 3 V original",
    "",
    "The design carries a 3 V preamplifier (A low-power self-biased rail-to-rail preamplifier as a readout "
    "circuit for a capacitor-type microphone, sections 3.1 to 3.3) to 1.2 V. Two parts changed.",
    "",
    "The complementary input pair became one NMOS stage. At 1.08 V there is no room for a PMOS and an NMOS "
    "pair to share the input range, and the input does not need to be rail to rail, because the amplifier "
    "works around a virtual ground. The rppd divider holds `ref` and the summing node near 0.6 of the supply, "
    "which keeps the NMOS tail in saturation at 1.08 V and -20 C.",
    "",
    "The off-chip input high-pass and output low-pass became on-chip elements. The high-pass comes from "
    "the two pseudo-resistors, the gate element at `in` and the stack across Cf, and the low-pass is the "
    "OTA's closed-loop pole with its load. A "
    "pseudo-resistor's time constant is far too long for a 200 us wake, so a fast-settle phase shorts Cf "
    "while the bias starts and Cin charges, and the sequencer opens it after the programmed count.",
    "",
    "## Limits",
    "",
    "Cin stores the buffer's level averaged, with a time constant of about 85 us, over the last part of fast "
    "settle. A 10 kHz tone then "
    "leaves a small level at `out`, which the wake tone rows measure at settle counts 100 and 176 and "
    "`make wake-counts` at 64, 80, 130 and 150 (section Wake). A "
    "loud signal well below the average's corner keeps most of its value: a 1 kHz tone of 20 mV peak at "
    "its peak when `settle` falls leaves a DC step at `out` of eight to ten times that value, which decays "
    "with the feedback stack's time constant, and the output clips until it does (`make handover`). The "
    "case is kept as a listed wake case (Design review, R5 and L8).",
    "",
    "`ref` and `pbias` are filtered below the audio band for supply rejection, so both rest on pA after "
    "`settle` falls. An overload recovers on the feedback stack's time constant, not on those filters: a 1 kHz "
    "tone five times the loudest input moves `ref` by under 1 mV, and `out` needs tens of ms to return to its "
    "rest (`make overload`, Design notes, Supply rejection).",
    "",
]


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError, StopIteration) as error:
        sys.exit(f"datasheet: {error}")
