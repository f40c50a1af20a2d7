"""Block simulations that give the model its parameters, and the reading of their results."""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "piewake_channel.spice"
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import noise_blocks  # noqa: E402

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# Netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist as {name: (ports, lines)}."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 3:
                raise ValueError(f"garbled subcircuit line: {line}")
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w and w != "params:"], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def instance(line):
    """(name, nets, model) of an X line. Parameters are left out."""
    words = [w for w in line.split() if "=" not in w and w != "params:"]
    if len(words) < 3 or not words[0].startswith("x"):
        raise ValueError(f"not a subcircuit instance: {line}")
    return words[0], words[1:-1], words[-1]


def devices(cells, cell, model):
    """(name, nets) of every instance of model inside cell."""
    if cell not in cells:
        raise ValueError(f"the netlist has no {cell}")
    found = []
    for line in cells[cell][1]:
        if line.startswith("x"):
            name, nets, kind = instance(line)
            if kind == model:
                found.append((name, nets))
    return found


def capacitors_between(cells, cell, first, second):
    """cap_cmim instances of cell between two of its nets, in either direction."""
    found = [name for name, nets in devices(cells, cell, "cap_cmim") if set(nets[:2]) == {first, second}]
    if not found:
        raise ValueError(f"{cell} has no cap_cmim between {first} and {second}")
    return found


def input_capacitors(cells):
    """The Cin plates: those from sum to bufout, and those that the plate switch, closed in audio
    with average_n high, joins to bufout."""
    joined = {"bufout"}
    for model in MOS_MODELS:
        for name, nets in devices(cells, "piewake_feedback", model):
            if nets[1] == "average_n" and "bufout" in (nets[0], nets[2]):
                joined.add(nets[2] if nets[0] == "bufout" else nets[0])
    found = [name for name, nets in devices(cells, "piewake_feedback", "cap_cmim")
             if "sum" in nets[:2] and (set(nets[:2]) - {"sum"}) & joined]
    if not found:
        raise ValueError("piewake_feedback has no cap_cmim from sum to bufout or to a plate that a switch joins to it")
    return found


def feedback_capacitors(cells, high):
    """The Cf units in use: those from sum to out, and in the 20 dB range those that a switch gated
    by range_n joins to out."""
    units = capacitors_between(cells, "piewake_feedback", "sum", "out")
    if high:
        return units
    joined = set()
    for model in MOS_MODELS:
        for name, nets in devices(cells, "piewake_feedback", model):
            if nets[1] == "range_n" and "out" in (nets[0], nets[2]):
                joined.add(nets[2] if nets[0] == "out" else nets[0])
    for net in sorted(joined):
        units += [name for name, nets in devices(cells, "piewake_feedback", "cap_cmim") if set(nets[:2]) == {"sum", net}]
    return units


def gated_by(cells, cell, net):
    """(name, model) of the MOS devices of cell whose gate is on net."""
    found = []
    for model in MOS_MODELS:
        found += [(name, model) for name, nets in devices(cells, cell, model) if nets[1] == net]
    if not found:
        raise ValueError(f"{cell} has no MOS device gated by {net}")
    return found


class Channel:
    """The channel top as written in spice/, with the nets that its blocks' ports land on."""

    BLOCKS = ("piewake_bias", "piewake_buffer", "piewake_feedback", "piewake_ota")

    def __init__(self, channel_text, cells):
        tops = subcircuits(channel_text)
        if "piewake_channel" not in tops:
            raise ValueError("the channel top has no piewake_channel")
        self.ports, self.lines = tops["piewake_channel"]
        self.blocks = {}
        for line in self.lines:
            if not line.startswith("x"):
                continue
            name, nets, model = instance(line)
            if model in self.BLOCKS:
                if model not in cells:
                    raise ValueError(f"the netlist has no {model}")
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise ValueError(f"{name} gives {len(nets)} nets to the {len(ports)} ports of {model}")
                self.blocks[model] = (name, dict(zip(ports, nets)))
        missing = [block for block in self.BLOCKS if block not in self.blocks]
        if missing:
            raise ValueError(f"the channel top has no {', '.join(missing)}")

    def net(self, block, port):
        return self.blocks[block][1][port]

    def path(self, block):
        return self.blocks[block][0]

    def variant(self, name, removed, exposed):
        """The channel without the instance of removed, with the named nets brought out as ports after its own."""
        kept = [line for line in self.lines if not (line.startswith("x") and instance(line)[2] == removed)]
        extra = [net for net in exposed if net not in self.ports]
        header = " ".join([".subckt", name] + self.ports + extra)
        return "\n".join([header] + kept + [".ends"]) + "\n"


# ngspice results

def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot, {name: array}, names in lower case.
    Missing, short or garbled fails."""
    names, table = noise_blocks.read_raw(path, min_points=1)
    return {name.strip().lower(): table[:, column] for column, name in enumerate(names)}


def vector(results, name):
    if name.lower() not in results:
        raise ValueError(f"the simulation gave no {name}")
    return results[name.lower()]


ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|unable to open|too (few|many) parameters|undefined parameter|"
                   r"is not a valid .* line|no simulations run|unknown subckt|could not find", re.I)


def run_ngspice(deck, log, fallback=False):
    """Run a deck in its own folder. A non-zero exit, an error line or a "void:" line fails, and so does
    an operating point that only ngspice's transient fallback found, unless fallback allows it."""
    deck = Path(deck)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = run.stdout + run.stderr
    Path(log).write_text(text)
    voids = [line.strip() for line in text.splitlines() if line.strip().startswith("void:")]
    if voids:
        raise DeadBlock(voids[0][len("void:"):].strip())
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if not fallback:
        errors += [f"operating point by transient fallback: {line.strip()}" for line in text.splitlines()
                   if "transient op started" in line.lower()][:1]
    if run.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {run.returncode}): {' | '.join(errors[:3]) or text.strip()[-300:]}")
    return text


class DeadBlock(Exception):
    """A block whose operating point makes its figures meaningless."""


# Decks

def header_lines(header_text, netlist_path):
    return [header_text.strip(), f".include {netlist_path}",
            f".include {BENCHES / 'mic.spice'}", f".include {BENCHES / 'controls.spice'}"]


def supply(prefix):
    return [f"v{prefix}_supply {prefix}_supply 0 {{vdd}}", f"r{prefix}_supply {prefix}_supply {prefix}_vdd 1",
            f"v{prefix}_digital {prefix}_vdd_dig 0 {{vdd}}"]


# Range of every block deck: 0 for 20 dB, 1 for 26 dB. The bench sets it once, from the run.
GAIN_HIGH = 0


def gain_high_from(environment):
    """The run's range from signoff's SIGNOFF_GAIN_HIGH, 0 where the run sets none."""
    text = environment.get("SIGNOFF_GAIN_HIGH", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_GAIN_HIGH is {text!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_GAIN_HIGH is {text!r}, not 0 or 1")
    return int(value)


def controls(prefix, timed=None, high=None):
    high = GAIN_HIGH if high is None else high
    nets = (f"{prefix}_vdd_dig 0 {prefix}_en {prefix}_settle {prefix}_settle_n {prefix}_range {prefix}_range_n"
            f" {prefix}_average")
    if timed is None:
        return [f"x{prefix}_controls {nets} static_controls settling=0 high={high}"]
    enable, release = timed
    return [f"x{prefix}_controls {nets} timed_controls enable_time={enable} settle_end={release} high={high}"]


def block_subcircuits(channel):
    """Channel minus its OTA (the buffer block) and channel minus its buffer (the OTA block)."""
    bufout = channel.net("piewake_buffer", "out")
    summing = channel.net("piewake_ota", "inn")
    return (channel.variant("model_buffer_block", "piewake_ota", [summing, bufout])
            + channel.variant("model_ota_block", "piewake_buffer", [summing, bufout]))


def block_instance(prefix, cell, channel, nets):
    """An instance of a block variant; nets maps the channel's port and net names to the bench's."""
    ports = channel.ports + [channel.net("piewake_ota", "inn"), channel.net("piewake_buffer", "out")]
    return f"x{prefix} " + " ".join(nets.get(port, f"{prefix}_{port}") for port in ports) + f" {cell}"


LOAD = "cap_cmim w=81.6u l=81.6u"
# current probes of ref and sum, at the decades of the signal run up to 1 kHz
PROBE_SWEEP = "dec 1 1 1k"


def small_signal_decks(header_text, netlist_path, channel, probes):
    """The transistor channel, the buffer block and the OTA block, each in its own deck.

    Together in one deck their operating point was found only by ngspice's transient fallback.
    """
    summing = channel.net("piewake_ota", "inn")
    bufout = channel.net("piewake_buffer", "out")
    start = header_lines(header_text, netlist_path)
    decks = {}

    lines = ["* Piewake model: the transistor channel's gain"] + start
    lines += [f".include {BENCHES / 'audio_channel.spice'}", f".param gain_high={GAIN_HIGH}",
              "vpressure pressure 0 dc 0 ac 1"]
    lines += [".control", "set filetype=ascii", "op", f"write op_channel.raw {' '.join(probes.of('channel'))}",
              "ac dec 10 1 1meg", "write ac_channel.raw v(out) v(voc)", ".endc", ".end"]
    decks["channel"] = lines

    lines = ["* Piewake model: buffer block, summing node and out held at ref's level"] + start
    lines += [f".include {CHANNEL}", block_subcircuits(channel)]
    lines += supply("a") + controls("a")
    lines += ["va_pressure a_pressure 0 dc 0 ac 1", "xa_mic a_pressure a_voc a_in 0 mic_mems",
              "va_hold a_hold 0 {0.6*vdd}"]
    lines += [block_instance("a", "model_buffer_block", channel,
                             {"vdd": "a_vdd", "vss": "0", "out": "a_hold", summing: "a_hold", bufout: "a_bufout"})]
    lines += [".control", "set filetype=ascii", "op", f"write op_buffer.raw {' '.join(probes.of('buffer'))}",
              "ac dec 10 1 1meg", "write ac_buffer.raw v(a_voc) v(a_in) v(a_bufout)",
              "alter va_pressure ac = 0", "alter va_supply ac = 1",
              "ac dec 10 1 1meg", "write ac_buffer_supply.raw v(a_vdd) v(a_bufout)",
              "alter va_supply ac = 0", "alter va_pressure ac = 1",
              "noise v(a_bufout) va_pressure dec 10 20 20k 1", "setplot previous", "write noise_buffer.raw all",
              ".endc", ".end"]
    decks["buffer"] = lines

    lines = ["* Piewake model: OTA block, bufout driven through about the buffer's output resistance"] + start
    lines += [f".include {CHANNEL}", block_subcircuits(channel)]
    lines += supply("b") + controls("b")
    lines += ["vb_drive b_drive 0 dc {0.5*vdd} ac 1", "xb_source b_drive b_bufout 0 rppd w=2u l=7.7u b=0"]
    lines += [block_instance("b", "model_ota_block", channel,
                             {"vdd": "b_vdd", "vss": "0", "in": "0", summing: "b_sum", bufout: "b_bufout"}),
              f"xb_load b_out 0 {LOAD}",
              "ib_ref 0 b_ref dc 0 ac 0", "ib_sum 0 b_sum dc 0 ac 0",
              # Without a hint on ref the op at ss_1v08_m20 fell back to a transient solution with ref
              # at 14 mV, once the stack's bias drew its current from divref.
              ".nodeset v(b_out)={0.6*vdd} v(b_sum)={0.6*vdd} v(b_ref)={0.6*vdd}"]
    nodes = "v(b_bufout) v(b_sum) v(b_out) v(b_ref)"
    lines += [".control", "set filetype=ascii", "op", f"write op_ota.raw {' '.join(probes.of('ota'))}",
              "ac dec 10 1 1meg", f"write ac_ota.raw {nodes}",
              "alter vb_drive ac = 0", "alter vb_supply ac = 1",
              "ac dec 10 1 1meg", f"write ac_ota_supply.raw v(b_vdd) {nodes}",
              "alter vb_supply ac = 0", "alter ib_ref ac = 1",
              f"ac {PROBE_SWEEP}", f"write ac_ota_ref.raw {nodes}",
              "alter ib_ref ac = 0", "alter ib_sum ac = 1",
              f"ac {PROBE_SWEEP}", f"write ac_ota_sum.raw {nodes}",
              "alter ib_sum ac = 0", "alter vb_drive ac = 1",
              "noise v(b_out) vb_drive dec 10 20 20k 1", "setplot previous", "write noise_ota.raw all",
              ".endc", ".end"]
    decks["ota"] = lines
    return {name: "\n".join(lines) + "\n" for name, lines in decks.items()}


# release of fast settle in the wake run, and its enable edge
ENABLE_US = 2.0
RELEASE_US = 62.0
WAKE_END_US = 82.0
# DC sweeps
FOLLOWER_SWEEP = (-0.15, 0.2, 0.001)
# ref ramp either side of its rest, its time step in us
OTA_SWEEP = (-0.0015, 0.0015, 4)
RAMP_START_MS = 0.1
RAMP_END_MS = 2.1
# stack drive at 1 kHz, its last periods read as the thd bench reads out
STACK_END_MS = 10.0
STACK_STEP_US = 2
STACK_PERIODS = 2
STACK_POINTS = 1000
# gate node drive at 1 kHz, read as the stack drive is
GATE_END_MS = 4.0
GATE_STEP_US = 2


def own_instance(name, cells, cell, nets, prefix):
    """An instance of one block, each port on the named net or on prefix_port."""
    if cell not in cells:
        raise ValueError(f"the netlist has no {cell}")
    return f"x{name} " + " ".join(nets.get(port, f"{prefix}_{port}") for port in cells[cell][0]) + f" {cell}"


def transfer_deck(header_text, netlist_path, channel, rest, cells):
    """Follower and OTA DC transfers, each from its block variant.

    The OTA is ramped open loop on its own bias with sum held at its rest level. A DC sweep fell back
    to a transient operating point at every step and took minutes, with or without the feedback
    network. The ramp is slow against the OTA's pole, so out lags the curve by about a millivolt.
    """
    summing = channel.net("piewake_ota", "inn")
    bufout = channel.net("piewake_buffer", "out")
    low, high, step = FOLLOWER_SWEEP
    ota_low, ota_high, ota_step = OTA_SWEEP
    lines = ["* Piewake model: DC transfers of the follower and the OTA"]
    lines += header_lines(header_text, netlist_path)
    lines += [f".include {CHANNEL}", block_subcircuits(channel)]

    lines += ["", "* follower, gate driven"]
    lines += supply("d") + controls("d")
    lines += ["vd_in d_in 0 dc 0", "vd_hold d_hold 0 {0.6*vdd}"]
    lines += [block_instance("d", "model_buffer_block", channel,
                             {"vdd": "d_vdd", "vss": "0", "out": "d_hold", summing: "d_hold", bufout: "d_bufout"})]

    lines += ["", "* OTA open loop on its own bias, sum held at its rest level, ref driven"]
    lines += supply("e") + controls("e")
    ramp = f"pwl(0 {rest['ref'] + ota_low:.6f} {RAMP_START_MS}m {rest['ref'] + ota_low:.6f} {RAMP_END_MS}m {rest['ref'] + ota_high:.6f})"
    lines += [f"ve_ref e_ref 0 {ramp}", f"ve_sum e_sum 0 dc {rest['sum']:.6f}"]
    lines += [own_instance("e_bias", cells, "piewake_bias", {"vdd": "e_vdd", "vss": "0"}, "e"),
              own_instance("e_ota", cells, "piewake_ota",
                           {"vdd": "e_vdd", "vss": "0", "inp": "e_ref", "inn": "e_sum", "out": "e_out"}, "e"),
              f"xe_load e_out 0 {LOAD}", ""]

    lines += [".control", "set filetype=ascii",
              f"dc vd_in {low} {high} {step}", "write follower_dc.raw v(d_in) v(d_bufout)",
              f"tran {ota_step}u {RAMP_END_MS}m", "write ota_ramp.raw v(e_ref) v(e_sum) v(e_out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stack_deck(header_text, netlist_path, cells, rest, amplitude):
    """The feedback network on its own bias, bufout and sum held at their rest, out driven by a 1 kHz sine.

    A DC sweep would miss the gate bootstrap, which only acts at audio frequencies, and at 1 kHz the
    stack's distortion is mostly a charge, its harmonics in quadrature with those of a resistor. The
    gates' response to out is not linear in its amplitude, so the drive is the output swing of the
    level that is judged. The hold current of sum is the current through Cf and the stack.
    """
    lines = ["* Piewake model: feedback stack driven at 1 kHz"]
    lines += header_lines(header_text, netlist_path)
    lines += supply("f") + controls("f")
    lines += [f"vf_bufout f_bufout 0 dc {rest['bufout']:.6f}", f"vf_sum f_sum 0 dc {rest['sum']:.6f}",
              f"vf_out f_out 0 dc {rest['out']:.6f} sin({rest['out']:.6f} {amplitude:.6f} 1k)",
              own_instance("f_bias", cells, "piewake_bias", {"vdd": "f_vdd", "vss": "0"}, "f"),
              own_instance("f_feedback", cells, "piewake_feedback",
                           {"vdd": "f_vdd", "vss": "0", "bufout": "f_bufout", "sum": "f_sum", "out": "f_out"}, "f"),
              ""]
    lines += [".control", "set filetype=ascii", f"tran {STACK_STEP_US}u {STACK_END_MS}m 0 {STACK_STEP_US}u",
              "write stack_drive.raw v(f_out) i(vf_sum)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_deck(header_text, netlist_path, channel, rest, amplitude):
    """The buffer block with in driven by a 1 kHz sine about its rest, sum and out held at ref's level.

    The follower's DC sweep drives in from a source, so it sees none of the current that the gate
    element and the follower's gate draw. At 1 kHz the source capacitance has to carry that current,
    and in itself distorts (0.12% of HD2 at tt_1v20_27 and 0.57% at ff_1v32_85 in signoff sim model,
    against 0.006% from the follower's DC curve). The drive's current is that of everything on in.
    """
    summing = channel.net("piewake_ota", "inn")
    bufout = channel.net("piewake_buffer", "out")
    lines = ["* Piewake model: gate node driven at 1 kHz"]
    lines += header_lines(header_text, netlist_path)
    lines += [f".include {CHANNEL}", block_subcircuits(channel)]
    lines += supply("g") + controls("g")
    lines += [f"vg_in g_in 0 dc {rest['in']:.6f} sin({rest['in']:.6f} {amplitude:.6f} 1k)", "vg_hold g_hold 0 {0.6*vdd}"]
    lines += [block_instance("g", "model_buffer_block", channel,
                             {"vdd": "g_vdd", "vss": "0", "out": "g_hold", summing: "g_hold", bufout: "g_bufout"}), ""]
    lines += [".control", "set filetype=ascii", "save v(g_in) i(vg_in)",
              f"tran {GATE_STEP_US}u {GATE_END_MS}m 0 {GATE_STEP_US}u",
              "write gate_drive.raw v(g_in) i(vg_in)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_drive(path, end_ms, node, source, rest):
    """A drive's last periods on an even grid: the node's change from rest and the current into it."""
    run = read_raw(path)
    time = vector(run, "time")
    start = end_ms * 1e-3 - STACK_PERIODS * 1e-3
    if time[0] > start or time[-1] < end_ms * 1e-3 * (1 - 1e-9):
        raise ValueError(f"{Path(path).name} does not cover its window")
    grid = start + np.arange(STACK_PERIODS * STACK_POINTS) * 1e-3 / STACK_POINTS
    return {"time": list(map(float, grid - start)),
            "voltage": list(map(float, np.interp(grid, time, vector(run, f"v({node})")) - rest)),
            "current": list(map(float, np.interp(grid, time, vector(run, f"i({source})"))))}


def read_stack(path, rest_out):
    """The stack drive: voltage across the stack and the current into sum."""
    return read_drive(path, STACK_END_MS, "f_out", "vf_sum", rest_out)


def read_gate(path, rest_in):
    """The gate node drive: in's change from rest and the current into in.

    ngspice gives a source's current into its positive pin, so the current into in is its negative."""
    drive = read_drive(path, GATE_END_MS, "g_in", "vg_in", rest_in)
    drive["current"] = [-value for value in drive["current"]]
    return drive


def wake_deck(header_text, netlist_path, bias_nets):
    """The whole channel woken from power-down, fast settle released at its own time."""
    lines = ["* Piewake model: wake of the channel from power-down"]
    lines += header_lines(header_text, netlist_path)
    lines += [f".include {CHANNEL}"]
    lines += supply("w") + controls("w", (f"{ENABLE_US}u", f"{RELEASE_US}u"))
    lines += ["vw_pressure w_pressure 0 dc 0", "xw_mic w_pressure w_voc w_in 0 mic_mems",
              "xw w_vdd 0 w_in w_out w_ref w_en w_settle w_settle_n w_range w_range_n w_average piewake_channel",
              f"xw_load w_out 0 {LOAD}", ""]
    wake = " ".join(f"v(xw.{net})" for net in bias_nets)
    lines += [".control", "set filetype=ascii", f"save v(w_out) v(w_ref) {wake}",
              f"tran 20n {WAKE_END_US}u", f"write wake.raw v(w_out) v(w_ref) {wake}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(header_text, netlist_path, channel, seed):
    """The OTA block with mismatch drawn from seed, at its operating point.

    Several copies in one deck left the operating point to ngspice's transient fallback, so every
    sample is a deck of its own."""
    summing = channel.net("piewake_ota", "inn")
    bufout = channel.net("piewake_buffer", "out")
    header = re.sub(r"^(\.lib\s+\S+cornerMOS[lh]v\.lib\s+mos_\w+?)(_mismatch)?$", r"\1_mismatch", header_text, flags=re.M)
    header = re.sub(r"^(\.lib\s+\S+cornerRES\.lib\s+res_\w+?)(_mismatch)?$", r"\1_mismatch", header, flags=re.M)
    header = re.sub(r"^(\.lib\s+\S+cornerCAP\.lib\s+cap_\w+?)(_mismatch)?$", r"\1_mismatch", header, flags=re.M)
    header, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", header, flags=re.M)
    if count != 1 or header.count("_mismatch") < 3:
        raise ValueError("the run's header has no seed option or no corner libraries to draw mismatch from")
    lines = ["* Piewake model: OTA block output offset under mismatch"]
    lines += header_lines(header, netlist_path)
    lines += [f".include {CHANNEL}", block_subcircuits(channel)]
    probes = []
    for prefix in ["m0"]:
        lines += supply(prefix) + controls(prefix)
        lines += [f"v{prefix}_drive {prefix}_drive 0 dc {{0.5*vdd}}",
                  f"x{prefix}_source {prefix}_drive {prefix}_bufout 0 rppd w=2u l=7.7u b=0",
                  block_instance(prefix, "model_ota_block", channel,
                                 {"vdd": f"{prefix}_vdd", "vss": "0", "in": "0", summing: f"{prefix}_sum",
                                  bufout: f"{prefix}_bufout"}),
                  f"x{prefix}_load {prefix}_out 0 {LOAD}",
                  f".nodeset v({prefix}_out)={{0.6*vdd}} v({prefix}_sum)={{0.6*vdd}} v({prefix}_ref)={{0.6*vdd}}"]
        probes += [f"v({prefix}_out)", f"v({prefix}_ref)"]
    lines += [".control", "set filetype=ascii", "op", f"write offset.raw {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Probes of the operating point

class Probes:
    """Node voltages, capacitances and gate currents that the model reads from the operating point."""

    def __init__(self, channel, cells):
        self.channel = channel
        feedback = channel.path("piewake_feedback")
        buffer = channel.path("piewake_buffer")
        ota = channel.path("piewake_ota")
        summing = channel.net("piewake_ota", "inn")
        self.c_in = [f"@c.xb.{feedback}.{name}.c1[capacitance]"
                     for name in input_capacitors(cells)]
        self.c_f = [f"@c.xb.{feedback}.{name}.c1[capacitance]"
                    for name in feedback_capacitors(cells, GAIN_HIGH)]
        follower = gated_by(cells, "piewake_buffer", "in")
        pair = gated_by(cells, "piewake_ota", "inn")
        self.gate_in = [f"@n.xa.{buffer}.{name}.n{kind}[{part}]" for name, kind in follower for part in ("igs", "igd", "igb")]
        self.gate_sum = [f"@n.xb.{ota}.{name}.n{kind}[{part}]" for name, kind in pair for part in ("igs", "igd", "igb")]
        self.nbias = channel.net("piewake_bias", "nbias")
        self.pbias = channel.net("piewake_bias", "pbias")
        if summing != "sum":
            raise ValueError(f"the OTA's inn lands on {summing}, not on the feedback network's sum")

    def of(self, deck):
        if deck == "channel":
            return ["v(out)", "v(ref)", "v(in)", f"v(xchannel.{self.nbias})", f"v(xchannel.{self.pbias})"]
        if deck == "buffer":
            return ["v(a_in)", "v(a_bufout)", f"v(xa.{self.pbias})"] + self.gate_in
        return ["v(b_out)", "v(b_ref)", "v(b_sum)", f"v(xb.{self.nbias})"] + self.c_in + self.c_f + self.gate_sum

    def bias_nets(self):
        return [self.nbias, self.pbias]


def series_path(cells, cell, start, end):
    """Two or more MOS devices of cell in series from net start to net end through nets that are not its ports.

    A single device between the two nets is a switch, not the element."""
    ports = set(cells[cell][0])
    elements = [(name, nets[0], nets[2]) for model in MOS_MODELS for name, nets in devices(cells, cell, model)]

    def walk(net, used):
        for name, drain, source in elements:
            if name in used or net not in (drain, source):
                continue
            other = source if net == drain else drain
            if other == end:
                if used:
                    return used + [name]
                continue
            if other not in ports:
                found = walk(other, used + [name])
                if found:
                    return found
        return None

    path = walk(start, [])
    if not path:
        raise ValueError(f"{cell} has no MOS path from {start} to {end}")
    return path


# Reading the runs

AT_1K = 1e3


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] / target - 1) > 1e-3:
        raise ValueError(f"the ac run has no point at {target:g} Hz")
    return values[index]


def noise_devices(results, prefix):
    """Output noise density (V^2/Hz) of each device under prefix, and of each of its parts."""
    names = [name[len("onoise_"):] for name in results if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals, parts = {}, {}
    for name in names:
        cut = [i for i, char in enumerate(name) if char == "_" and name[:i] in known]
        density = np.abs(results["onoise_" + name]) ** 2
        if cut:
            parts[(name[:cut[-1]], name[cut[-1] + 1:])] = density
        elif name.startswith(prefix):
            totals[name] = density
    if not totals:
        raise ValueError(f"the noise run lists no device under {prefix}")
    return totals, parts


def device_path(circuit, *instances):
    return ".".join([circuit] + list(instances)) + "."


def group_noise(totals, parts, groups, dropped_parts):
    """Densities summed by group. groups is a list of (name, path prefixes); dropped_parts a set of
    (device prefix, part) whose density is taken out, because the model adds it from its own figures."""
    sums = {name: 0.0 for name, _ in groups}
    for device, density in totals.items():
        for name, prefixes in groups:
            if any(device.startswith(prefix) for prefix in prefixes):
                removed = sum(value for (owner, part), value in parts.items()
                              if owner == device and any(owner.startswith(p) and part == q for p, q in dropped_parts))
                sums[name] = sums[name] + np.clip(density - removed, 0, None)
                break
    return {name: np.asarray(value) * np.ones(1) for name, value in sums.items()}


def read_results(folder, probes, corner, cells):
    """Model parameters, transfer curves and noise spectra from the block runs, as plain numbers."""
    folder = Path(folder)
    channel = probes.channel
    vdd = corner["vdd"]
    op = {}
    for deck in ("channel", "buffer", "ota"):
        op.update({name: float(value[0]) for name, value in read_raw(folder / f"op_{deck}.raw").items()})
    level = lambda name: op[name] if name in op else vector(op, name)  # noqa: E731

    # dead blocks
    checks = [
        (abs(level("v(out)") - level("v(ref)")) > 0.1, "the transistor channel's out rests more than 0.1 V from ref"),
        (abs(level("v(b_out)") - level("v(b_ref)")) > 0.1, "the OTA block's out rests more than 0.1 V from ref"),
        (level(f"v(xb.{probes.nbias})") < 0.05, "nbias of the OTA block is below 50 mV"),
        (level(f"v(xa.{probes.pbias})") > vdd - 0.1, "pbias of the buffer block is within 0.1 V of vdd"),
        (level("v(a_bufout)") - level("v(a_in)") < 0.15, "the follower's source rests less than 0.15 V above its gate"),
        (vdd - level("v(a_bufout)") < 0.2, "the buffer's current source has less than 0.2 V across it"),
        (abs(level("v(a_in)")) > 0.15, "the gate node rests more than 0.15 V from vss"),
    ]
    for dead, reason in checks:
        if dead:
            raise DeadBlock(reason)

    signal, supply = {}, {}
    for name in ("channel", "buffer", "ota"):
        run = read_raw(folder / f"ac_{name}.raw")
        if signal and not np.allclose(run["frequency"], signal["frequency"]):
            raise ValueError("the ac runs have different frequencies")
        signal.update(run)
    for name in ("buffer", "ota"):
        supply.update(read_raw(folder / f"ac_{name}_supply.raw"))
    probed = {name: read_raw(folder / f"ac_ota_{name}.raw") for name in ("ref", "sum")}
    frequency = np.real(vector(signal, "frequency"))
    if not np.allclose(np.real(vector(supply, "frequency")), frequency):
        raise ValueError("the ac runs have different frequencies")
    probe_frequency = np.real(vector(probed["ref"], "frequency"))
    if not np.allclose(np.real(vector(probed["sum"], "frequency")), probe_frequency):
        raise ValueError("the probe runs have different frequencies")
    probe_points = [int(np.argmin(np.abs(frequency - f))) for f in probe_frequency]
    if not np.allclose(frequency[probe_points], probe_frequency, rtol=1e-6):
        raise ValueError("the probe runs' frequencies are not among the signal run's")
    omega = 2 * np.pi * frequency
    mic = mic_source_capacitance()

    # gate node: its admittance from the current through the source capacitance
    voc, vin, bufout = vector(signal, "v(a_voc)"), vector(signal, "v(a_in)"), vector(signal, "v(a_bufout)")
    admittance = 1j * omega * mic * (voc - vin) / vin
    c_node = float(np.imag(at_frequency(frequency, admittance, AT_1K)) / (2 * np.pi * AT_1K))
    g_node = float(np.real(admittance[0]))
    buffer_gain = at_frequency(frequency, bufout / vin, AT_1K)

    # summing node: Cin, the feedback admittance and the node's own, from three runs of the OTA block
    nodes = ("v(b_bufout)", "v(b_sum)", "v(b_out)", "v(b_ref)")
    vb, vs, vo, vr = (vector(signal, name) for name in nodes)
    runs = [[vector(signal, name)[probe_points] for name in nodes[:3]]]
    runs += [[vector(probed[run], name) for name in nodes[:3]] for run in ("ref", "sum")]
    y_in, y_feedback, y_node = solve_sum_node(*runs)
    s_probe = 2j * np.pi * probe_frequency
    c_in = float(np.real(at_frequency(probe_frequency, y_in / s_probe, AT_1K)))
    c_f = float(np.real(at_frequency(probe_frequency, y_feedback / s_probe, AT_1K)))
    c_sum = float(np.real(at_frequency(probe_frequency, y_node / s_probe, AT_1K)))
    g_stack = float(np.real(y_feedback[0]))
    loop = vo / (vr - vs)
    a0, pole, fit_error = fit_single_pole(frequency, loop, 100.0, 100e3)

    # supply: each input's charge from the supply, ref's impedance, the OTA's own term and the buffer
    a_vdd, b_vdd = vector(supply, "v(a_vdd)"), vector(supply, "v(b_vdd)")
    to_bufout = at_frequency(frequency, vector(supply, "v(a_bufout)") / a_vdd, AT_1K)
    rippled = [at_frequency(frequency, vector(supply, name) / b_vdd, AT_1K) for name in nodes]
    y_in, y_feedback, y_node = (at_frequency(probe_frequency, value, AT_1K) for value in (y_in, y_feedback, y_node))
    injected_sum = -(y_in * (rippled[0] - rippled[1]) + y_feedback * (rippled[2] - rippled[1]) - y_node * rippled[1])
    c_supply_sum = injected_sum / (2j * np.pi * AT_1K)
    ref_impedance = at_frequency(probe_frequency, vector(probed["ref"], "v(b_ref)"), AT_1K)
    c_supply_ref = rippled[3] / (ref_impedance * 2j * np.pi * AT_1K)
    y_ref = 1 / ref_impedance
    loop_1k = at_frequency(frequency, loop, AT_1K)
    to_ota = rippled[2] - loop_1k * (rippled[3] - rippled[1])

    transistor = at_frequency(frequency, vector(signal, "v(out)") / vector(signal, "v(voc)"), AT_1K)
    gate_in = sum(abs(level(name)) for name in probes.gate_in)
    gate_sum = sum(abs(level(name)) for name in probes.gate_sum)

    wake = read_wake(folder / "wake.raw", probes, level(f"v(xchannel.{probes.nbias})"),
                     level(f"v(xchannel.{probes.pbias})"), vdd)
    parameters = {
        "temp_c": corner["temp_c"], "vdd": vdd,
        "c_source": mic, "c_node": c_node, "g_node": g_node, "buffer_gain": pair(buffer_gain),
        "gate_current_in": gate_in, "c_in": c_in, "c_f": c_f, "c_sum": c_sum, "g_stack": g_stack,
        "open_loop_dc": a0, "open_loop_pole": pole, "gate_current_sum": gate_sum,
        "supply_to_bufout": pair(to_bufout), "supply_to_ota": pair(to_ota),
        "c_supply_sum": pair(c_supply_sum), "c_supply_ref": pair(c_supply_ref),
        "g_ref": float(np.real(y_ref)), "c_ref": float(np.imag(y_ref) / (2 * np.pi * AT_1K)),
        "sync_us": SYNC_US, "bias_us": wake["bias_us"], "follow_us": wake["follow_us"], "release_before": wake["before"],
        "release_after": wake["after"], "out_final": level("v(out)"),
    }
    follower = read_raw(folder / "follower_dc.raw")
    ota = read_raw(folder / "ota_ramp.raw")
    ramping = vector(ota, "time") > RAMP_START_MS * 1e-3 * 1.01
    ota = {name: values[ramping] for name, values in ota.items()}
    return {
        "corner": corner["corner"], "parameters": parameters,
        "transistor_gain_db": float(20 * np.log10(abs(transistor))),
        "open_loop_fit_error": fit_error,
        "drawn": {"c_in": sum(level(name) for name in probes.c_in), "c_f": sum(level(name) for name in probes.c_f)},
        "rest": {"in": level("v(a_in)"), "bufout": level("v(a_bufout)"), "out": level("v(b_out)"),
                 "ref": level("v(b_ref)"), "sum": level("v(b_sum)")},
        "follower_dc": {"in": list(map(float, vector(follower, "v(d_in)"))),
                        "bufout": list(map(float, vector(follower, "v(d_bufout)")))},
        "ota_dc": {"differential": list(map(float, vector(ota, "v(e_ref)") - vector(ota, "v(e_sum)"))),
                   "out": list(map(float, vector(ota, "v(e_out)")))},
        "noise": read_noise(folder, channel, cells),
        "wake_trace": wake["trace"],
    }


SYNC_US = 3.0
FOLLOW_TOLERANCE = 0.005


def pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def ota_rest(folder):
    """Rest levels of ref and sum in the OTA block, from its operating point."""
    op = read_raw(Path(folder) / "op_ota.raw")
    return {"ref": float(vector(op, "v(b_ref)")[0]), "sum": float(vector(op, "v(b_sum)")[0])}


def mic_source_capacitance():
    """The microphone model's source capacitance, from its bench model."""
    cells = subcircuits((BENCHES / "mic.spice").read_text())
    if "mic_mems" not in cells:
        raise ValueError("the microphone model has no mic_mems")
    ports, lines = cells["mic_mems"]
    found = [line.split() for line in lines if line.startswith("c") and set(line.split()[1:3]) == {ports[1], ports[2]}]
    if len(found) != 1:
        raise ValueError("the microphone model has no single capacitor between voc and out")
    return spice_number(found[0][3])


def solve_sum_node(signal, probed_ref, probed_sum):
    """Admittances of the summing node (to bufout, to out and to ground) at every frequency.

    Each run is (vb, vs, vo), the responses of bufout, sum and out. In the signal run and the run with a
    unit current into ref no current enters sum from outside, in the third a unit current does. Their
    charge balances, Yin (vb - vs) + Yf (vo - vs) - Yn vs + i = 0, fix the three admittances. One run
    alone cannot tell a node capacitance from a coupling to a node that follows out, such as the stack's
    gates, and gave about -1 pF at ff_1v32_85.
    """
    runs = [[np.asarray(value, dtype=complex) for value in run] for run in (signal, probed_ref, probed_sum)]
    size = runs[0][0].size
    admittances = np.empty((3, size), dtype=complex)
    for index in range(size):
        matrix = np.array([[vb[index] - vs[index], vo[index] - vs[index], -vs[index]] for vb, vs, vo in runs])
        if abs(np.linalg.det(matrix)) == 0 or np.linalg.cond(matrix) > 1e12:
            raise ValueError("the three ac runs of the OTA block do not fix the summing node")
        admittances[:, index] = np.linalg.solve(matrix, [0.0, 0.0, -1.0])
    return admittances[0], admittances[1], admittances[2]


def fit_single_pole(frequency, gain, low, high):
    """A0 and the pole of A0 / (1 + j f / fp), fitted to 1/A = a + j b f by least squares over low to high."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few ac points to fit the open-loop gain")
    inverse = 1 / gain[inside]
    f = frequency[inside]
    matrix = np.vstack([np.concatenate([np.ones_like(f), np.zeros_like(f)]), np.concatenate([np.zeros_like(f), f])]).T
    (a, b), *_ = np.linalg.lstsq(matrix, np.concatenate([inverse.real, inverse.imag]), rcond=None)
    if a <= 0 or b <= 0:
        raise ValueError(f"the open-loop gain does not fit one pole (1/A0 = {a:g}, 1/(A0 fp) = {b:g})")
    fitted = 1 / (a + 1j * b * f)
    error = float(np.max(np.abs(fitted / gain[inside] - 1)))
    return float(1 / a), float(a / b), error


def read_wake(path, probes, nbias_target, pbias_target, vdd):
    """Bias start after enable and the output around the release of fast settle."""
    run = read_raw(path)
    time = vector(run, "time") * 1e6
    out = vector(run, "v(w_out)")
    deviation = np.maximum(np.abs(vector(run, f"v(xw.{probes.nbias})") / nbias_target - 1),
                           np.abs((vdd - vector(run, f"v(xw.{probes.pbias})")) / (vdd - pbias_target) - 1))
    outside = np.flatnonzero(deviation > 0.05)
    if outside.size == 0 or time[outside[-1]] >= RELEASE_US or outside[-1] + 1 >= time.size:
        raise DeadBlock("the bias of the woken channel is not within 5% of its operating point before release")
    bias_us = float(time[outside[-1] + 1] - ENABLE_US)
    before = (time >= RELEASE_US - 2) & (time < RELEASE_US)
    after = (time >= WAKE_END_US - 2)
    if not before.any() or not after.any():
        raise ValueError("the wake run does not cover the release of fast settle")
    # the output's own settling in fast settle, against its level just before release
    level = float(np.mean(out[before]))
    waking = (time >= ENABLE_US) & (time < RELEASE_US)
    away = np.flatnonzero(waking & (np.abs(out - level) > FOLLOW_TOLERANCE))
    follow_us = float(time[away[-1] + 1] - ENABLE_US) if away.size else 0.0
    keep = np.linspace(0, time.size - 1, min(time.size, 2000)).astype(int)
    return {"bias_us": bias_us, "follow_us": follow_us, "before": float(np.mean(out[before])), "after": float(np.mean(out[after])),
            "trace": {"time_us": list(map(float, time[keep])), "out": list(map(float, out[keep]))}}


def read_noise(folder, channel, cells):
    """Block output noise by group: the buffer block's at bufout, the OTA block's at out."""
    buffer, ota, feedback, bias = (channel.path(block) for block in
                                   ("piewake_buffer", "piewake_ota", "piewake_feedback", "piewake_bias"))
    follower = [name for name, _ in gated_by(cells, "piewake_buffer", "in")]
    element = series_path(cells, "piewake_buffer", "in", "vss")
    stack = series_path(cells, "piewake_feedback", "sum", "out")
    pair_names = [name for name, _ in gated_by(cells, "piewake_ota", "inn")]
    gate_parts = ("igs", "igd", "igb")

    run = read_raw(folder / "noise_buffer.raw")
    frequency = np.real(vector(run, "frequency"))
    totals, parts = noise_devices(run, "")
    at_bufout = group_noise(totals, parts, [
        ("follower", [f"n.xa.{buffer}.{name}." for name in follower]),
        ("gate_element_spice", [f"n.xa.{buffer}.{name}." for name in element]),
        ("buffer_source", [f"n.xa.{buffer}.", f"r.xa.{buffer}."]),
        ("bias_buffer", [f"n.xa.{bias}.", f"r.xa.{bias}."]),
    ], {(f"n.xa.{buffer}.{name}.", part) for name in follower for part in gate_parts})
    spice_only = {"gate_element_spice": at_bufout.pop("gate_element_spice")}

    run = read_raw(folder / "noise_ota.raw")
    if not np.allclose(np.real(vector(run, "frequency")), frequency):
        raise ValueError("the two noise runs have different frequencies")
    totals, parts = noise_devices(run, "")
    at_out = group_noise(totals, parts, [
        ("feedback_stack_spice", [f"n.xb.{feedback}.{name}." for name in stack]),
        ("ota", [f"n.xb.{ota}.", f"r.xb.{ota}."]),
        ("divider_holds", [f"n.xb.{feedback}.", f"r.xb.{feedback}."]),
        ("bias_ota", [f"n.xb.{bias}.", f"r.xb.{bias}."]),
    ], {(f"n.xb.{ota}.{name}.", part) for name in pair_names for part in gate_parts})
    spice_only["feedback_stack_spice"] = at_out.pop("feedback_stack_spice")
    listed = lambda groups: {name: list(map(float, np.broadcast_to(value, frequency.shape))) for name, value in groups.items()}  # noqa: E731
    return {"frequency": list(map(float, frequency)), "at_bufout": listed(at_bufout), "at_out": listed(at_out),
            "spice_only_at_bufout": listed({"gate_element_spice": spice_only["gate_element_spice"]}),
            "spice_only_at_out": listed({"feedback_stack_spice": spice_only["feedback_stack_spice"]})}


def transfer_curves(results):
    """Follower and OTA DC transfers as polynomials of the change from their rest points."""
    from piewake_model import fit_curve
    rest = results["rest"]
    follower = fit_curve(results["follower_dc"]["in"], results["follower_dc"]["bufout"], rest["in"], 0.06)
    ota_curve = results["ota_dc"]
    out = np.asarray(ota_curve["out"])
    differential = np.asarray(ota_curve["differential"])
    inside = np.abs(out - rest["out"]) <= 0.3
    if np.count_nonzero(inside) < 30 or np.any(np.diff(out[inside]) < -1e-6):
        raise ValueError("the OTA's DC output does not rise with ref over 0.3 V either side of its rest")
    vd_rest = float(np.interp(rest["out"], out[inside], differential[inside]))
    ota = fit_curve(differential[inside], out[inside], vd_rest, np.ptp(differential[inside]))
    return follower, ota


def read_params(path):
    """The model bench's params.json. A missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is garbled: {error}") from None


def stack_curves(results):
    """The feedback stack's charge and current against the voltage across it, from its 1 kHz drive."""
    from piewake_model import fit_charge_current
    drive = results["stack_drive"]
    return fit_charge_current(drive["time"], drive["voltage"], drive["current"])


def gate_curves(results):
    """Charge and current of everything on in against in's change from rest, from its 1 kHz drive."""
    from piewake_model import fit_charge_current
    drive = results["gate_drive"]
    return fit_charge_current(drive["time"], drive["voltage"], drive["current"])


def read_offset(paths):
    """Output offset from ref of the OTA block in each mismatch sample, and their spread."""
    runs = [read_raw(path) for path in paths]
    offsets = np.array([float(vector(run, "v(m0_out)")[0] - vector(run, "v(m0_ref)")[0]) for run in runs])
    refs = np.array([float(vector(run, "v(m0_ref)")[0]) for run in runs])
    if len(runs) < 2:
        raise ValueError("an offset spread needs at least two samples")
    return {"out_minus_ref_mv": list(1e3 * offsets), "ref_v": list(refs),
            "out_mean_mv": float(1e3 * offsets.mean()), "out_sigma_mv": float(1e3 * offsets.std(ddof=1)),
            "ref_sigma_mv": float(1e3 * refs.std(ddof=1))}
