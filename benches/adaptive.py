"""Subtractor gain A of the OTA, from its tail sinks found by their nets in the run's netlist."""

import os
import subprocess
import sys
from pathlib import Path

from netlist import subckt_mos

TEMPLATE = Path(__file__).resolve().parent / "adaptive.cir"


def tail_sinks(netlist):
    """Instance names of the OTA's devices between tail and foot.

    Some extracted units are drawn with drain and source swapped. PSP gives ids along its own
    channel direction, so the sum needs no sign as long as tail stays above foot, which the deck
    checks.
    """
    _, devices = subckt_mos(netlist, "piewake_ota")
    sinks = [name for name, drain, _, source in devices if {drain, source} == {"tail", "foot"}]
    if not sinks:
        raise ValueError("piewake_ota has no device between tail and foot")
    return sinks


def deck(template, header, netlist_path, sinks, benches):
    """The template with the run's header, the netlist and the probes of the sinks."""
    probes = [f"@n.xota.{name}.nsg13_lv_nmos[ids]" for name in sinks]
    total = " + ".join(probes)
    lines = template.splitlines()
    text = "\n".join([lines[0], header.strip(), f".include {netlist_path}"] + lines[1:]) + "\n"
    text = text.replace(".include controls.spice", f".include {benches / 'controls.spice'}")
    return text.replace("TAIL_PROBES", " ".join(probes)).replace("TAIL_SINKS", total)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    sinks = tail_sinks(netlist_path.read_text())
    path = folder / "adaptive.sp"
    path.write_text(deck(TEMPLATE.read_text(), header, netlist_path, sinks, TEMPLATE.parent))
    print(f"tail_sinks = {len(sinks)}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "adaptive.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("void:"):
            print(line)
        elif " = " in line and line.split(" = ")[0] in ("a_gain", "a_sum_low", "a_sum_high", "i_idle_ua", "i_full_ua", "tail_v"):
            print(line)
    if run.returncode != 0 or "a_gain = " not in run.stdout:
        last = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()][-3:]
        sys.exit(f"adaptive: ngspice failed or gave no A ({' | '.join(last)})")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"adaptive: {error}")
