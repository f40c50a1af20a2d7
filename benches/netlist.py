"""MOS devices of one subcircuit in a run's netlist, for benches that find devices by their nets."""

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subckt_mos(netlist, name):
    """Ports of the subcircuit and its MOS devices as (instance, drain, gate, source), all lower case.

    The extracted OTA renumbers its devices, so benches find them by their nets, not their names.
    """
    ports, devices, inside = None, [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            devices.append(tuple(words[:4]))
    if ports is None:
        raise ValueError(f"the netlist has no {name}")
    return ports, devices
