"""Subtractor gain A of the OTA, from its tail sinks found by their nets in the run's netlist."""

import os
import subprocess
import sys
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent / "adaptive.cir"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def tail_sinks(netlist):
    """Instance names of the OTA's devices between tail and foot.

    The extracted OTA renumbers its devices and draws some units with drain and source swapped,
    so the sinks are found by their nets. PSP gives ids along its own channel direction, so the
    sum needs no sign as long as tail stays above foot, which the deck checks.
    """
    ports, inside, sinks = None, False, []
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "piewake_ota":
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            if {words[1], words[3]} == {"tail", "foot"}:
                sinks.append(words[0])
    if ports is None:
        raise ValueError("the netlist has no piewake_ota")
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
