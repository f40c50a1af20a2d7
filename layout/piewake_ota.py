# Piewake OTA layout from the kit's PCells: klayout -zz -r layout/piewake_ota.py -rd out=build/layout/piewake_ota.gds
#
# Four device rows and two Metal3 net buses. Row n0 lies under bus a and reaches it on Metal2,
# row n1 lies over bus a, mirrored, and reaches it on Metal4. Rows p1 and p2 lie over bus b,
# mirrored, in one n-well; p1 reaches the bus on Metal2 and p2 on Metal4 across p1. Nets on
# both buses are joined by Metal4 links at the left end.
# Device sizes and nets come from the schematic, so the two cannot drift apart; placement,
# splits and the bus order are drawn here.

import re
import pya

SCHEMATIC = "spice/piewake_ota.spice"
CELL = "piewake_ota"
PORTS = ["vdd", "vss", "inp", "inn", "out", "nbias"]

# rows, left to right: (device, part, parts); "dummy" takes the size of the device it names
ROW_N0 = [
    ("dummy", "XM1"), ("XM1", 0, 2), ("XM2", 0, 2), ("dummy", "XM2"),
    ("XM5", 0, 1), ("XN1I", 0, 1), ("XN2I", 0, 1), ("XSW", 0, 1),
    ("XMB0", 0, 1), ("XMCB", 0, 1), ("XDET", 0, 1), ("XREF", 0, 1), ("XINVN", 0, 1),
    ("XPULL1", 0, 1),
]
ROW_N1 = [
    ("dummy", "XM2"), ("XM2", 1, 2), ("XM1", 1, 2), ("dummy", "XM1"),
    ("XMC8", 0, 1), ("XMC9", 0, 1),
    ("XM8", 0, 3), ("XM9", 0, 3), ("XM8", 1, 3), ("XM9", 1, 3), ("XM8", 2, 3), ("XM9", 2, 3),
    ("XN1X", 0, 1), ("XN1D", 0, 1), ("XN1C", 0, 1), ("XN2X", 0, 1), ("XN2D", 0, 1),
    ("XPULL2", 0, 1),
]
ROW_P1 = [
    ("XM6", 0, 4), ("XM3", 0, 2), ("XM6", 1, 4), ("XM6", 2, 4), ("XM3", 1, 2), ("XM6", 3, 4),
    ("XP1A", 0, 1), ("XP1B", 0, 1), ("XPB0", 0, 1), ("XPB1", 0, 1),
]
ROW_P2 = [
    ("XM7", 0, 4), ("XM4", 0, 2), ("XM7", 1, 4), ("XM7", 2, 4), ("XM4", 1, 2), ("XM7", 3, 4),
    ("XP2A", 0, 1), ("XLKD", 0, 1), ("XPU", 0, 1), ("XINVP", 0, 1),
]

# geometry in um
GRID = 0.005
WIRE = 0.30          # Metal2 to Metal4 verticals, bus tracks and via pads
VIA = 0.19
PAD_HEIGHT = 0.50    # 0.3 um square pads miss the 0.144 um2 area of Metal2 and Metal3
TRACK_PITCH = 0.70
DEVICE_GAP = 1.40    # between units, room for the gate vertical
ROW_TO_BUS = 1.20
TAP_WIDTH = 1.0      # ntap1 narrower than 1 um breaks NBL.a
TAP_GAP = 1.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def snap(value):
    return round(value / GRID) * GRID


def read_devices(path):
    """Name to (kind, drain, gate, source, w, l, ng) for every MOS of the subcircuit."""
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.]+)", line))
        scale = {"u": 1.0, "n": 1e-3}
        width = float(values["w"][:-1]) * scale[values["w"][-1]]
        length = float(values["l"][:-1]) * scale[values["l"][-1]]
        devices[words[0].upper()] = (words[5][-4:], words[1], words[2], words[3], width, length, int(values.get("ng", 1)))
    return devices


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def pcell(self, name, params):
        declaration = self.library.layout().pcell_declaration(name)
        return self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), params))

    def shapes_of(self, cell, name):
        index = self.layout.find_layer(*LAYERS[name])
        region = pya.Region(cell.begin_shapes_rec(index))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]

    def pad(self, x, y, levels, cell=None):
        """A via stack from Metal1 up through `levels` vias."""
        half, via = WIRE / 2, VIA / 2
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        vias = ["Via1", "Via2", "Via3"]
        for k in range(levels):
            self.box(metals[k], x - half, y - PAD_HEIGHT / 2, x + half, y + PAD_HEIGHT / 2, cell)
            self.box(vias[k], x - via, y - via, x + via, y + via, cell)
        self.box(metals[levels], x - half, y - PAD_HEIGHT / 2, x + half, y + PAD_HEIGHT / 2, cell)


def draw_unit(drawing, name, kind, width, length, fingers, levels):
    """One PCell with its gate strap on the far side; pins on the bus side, as (x, y, terminal)."""
    cell = drawing.layout.create_cell(name)
    device = drawing.pcell(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    active = drawing.shapes_of(device, "Activ")
    bottom = min(b.bottom for b in active)
    right = max(b.right for b in active)
    strips = sorted({(round(b.center().x, 3), b.bottom, b.top) for b in drawing.shapes_of(device, "Metal1")})
    gates = sorted({round(b.center().x, 3) for b in drawing.shapes_of(device, "GatPoly")})
    pins = []

    # source and drain strips alternate from the left
    top = max(strip[2] for strip in strips)
    for k, (x, _, _) in enumerate(strips):
        y = top + 0.20
        drawing.box("Metal1", x - 0.08, top - 0.2, x + 0.08, y, cell)
        drawing.pad(x, y, levels, cell)
        pins.append((x, y, "source" if k % 2 == 0 else "drain"))

    # gate strap below the active
    gate_x = right + DEVICE_GAP / 2
    overhang = max(length / 2, 0.15)
    drawing.box("GatPoly", gates[0] - overhang, bottom - 0.48, gates[-1] + overhang, bottom - 0.10, cell)
    for x in gates:
        drawing.box("Cont", x - 0.08, bottom - 0.41, x + 0.08, bottom - 0.25, cell)
    drawing.box("Metal1", gates[0] - 0.13, bottom - 0.46, gate_x + WIRE / 2, bottom - 0.20, cell)
    gate_y = bottom - 0.33
    drawing.pad(gate_x, gate_y - 0.02, levels, cell)
    pins.append((gate_x, gate_y - 0.02, "gate"))
    return cell, pins, right + DEVICE_GAP


def make_units(drawing, devices, row, name, levels):
    """The row's unit cells, each with its pins as (x, y, net) and its advance."""
    units = []
    for index, entry in enumerate(row):
        if entry[0] == "dummy":
            kind, _, _, _, width, length, fingers = devices[entry[1]]
            width, fingers = width / fingers, 1
            nets = {"drain": "vss", "gate": "vss", "source": "vss"}
            unit_name = f"{name}_dummy_{index}"
        else:
            device, part, parts = entry
            kind, drain, gate, source, width, length, fingers = devices[device]
            if fingers % parts:
                raise ValueError(f"{device}: {fingers} fingers do not split into {parts}")
            width, fingers = width / parts, fingers // parts
            nets = {"drain": drain, "gate": gate, "source": source}
            unit_name = f"{device}_{part}"
        cell, pins, advance = draw_unit(drawing, unit_name, kind, width, length, fingers, levels)
        units.append((cell, [(x, y, nets[terminal]) for x, y, terminal in pins], advance))
    return units


def place_row(drawing, units, mirrored, origin_y):
    """Units left to right from x = 0; returns the pins in top coordinates, the length and the y extent."""
    x = 0.0
    pins = []
    boxes = []
    for cell, unit_pins, advance in units:
        trans = pya.DTrans(pya.DTrans.M0 if mirrored else pya.DTrans.R0, pya.DVector(x, origin_y))
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pins += [((trans * pya.DPoint(px, py)).x, (trans * pya.DPoint(px, py)).y, net) for px, py, net in unit_pins]
        boxes.append(trans * cell.dbbox())
        x += advance
    return pins, x, (min(b.bottom for b in boxes), max(b.top for b in boxes))


def highest_pin(units):
    return max(y for _, pins, _ in units for _, y, _ in pins)


def draw_bus(drawing, nets, base_y, start_x, pins):
    """Metal3 tracks, one a net, upward from base_y; each runs from start_x to its net's last pin."""
    tracks = {}
    for k, net in enumerate(nets):
        y = base_y + k * TRACK_PITCH
        end = max([x for x, _, pin_net in pins if pin_net == net] + [start_x + 1.0])
        drawing.box("Metal3", start_x - WIRE / 2, y - WIRE / 2, end + WIRE / 2, y + WIRE / 2)
        tracks[net] = y
    return tracks


def connect(drawing, pins, tracks, metal):
    """A vertical on `metal` from each pin to its net's track, with the via down to Metal3."""
    for x, y, net in pins:
        if net not in tracks:
            raise ValueError(f"net {net} has no track on this bus")
        track = tracks[net]
        drawing.box(metal, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, track + WIRE / 2 if track > y else track - WIRE / 2)
        via = "Via2" if metal == "Metal2" else "Via3"
        drawing.box(via, x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2)
        drawing.box(metal, x - WIRE / 2, track - WIRE / 2, x + WIRE / 2, track + WIRE / 2)


def main():
    out = globals().get("out", "build/layout/piewake_ota.gds")
    devices = read_devices(SCHEMATIC)
    drawing = Drawing()

    def nets_of(row):
        found = []
        for entry in row:
            if entry[0] == "dummy":
                names = ["vss"]
            else:
                _, drain, gate, source, *_ = devices[entry[0]]
                names = [drain, gate, source]
            found += [net for net in names if net not in found]
        return found

    # bus a between n0 and n1, bus b between n1 and p
    nets_a = sorted(set(nets_of(ROW_N0) + nets_of(ROW_N1)) | {"vss"}, key=lambda net: (net not in PORTS, net))
    nets_b = sorted(set(nets_of(ROW_P1) + nets_of(ROW_P2)) | {"vdd"}, key=lambda net: (net not in PORTS, net))
    links = [net for net in nets_a if net in nets_b]
    link_x = [-2.0 - k * 1.0 for k in range(len(links))]
    start_x = min(link_x + [-2.0]) - 1.0

    n0_units = make_units(drawing, devices, ROW_N0, "n0", 1)
    n1_units = make_units(drawing, devices, ROW_N1, "n1", 3)
    p1_units = make_units(drawing, devices, ROW_P1, "p1", 1)
    p2_units = make_units(drawing, devices, ROW_P2, "p2", 3)

    n0_pins, n0_length, n0_extent = place_row(drawing, n0_units, False, 0.0)
    bus_a_y = highest_pin(n0_units) + WIRE / 2 + ROW_TO_BUS
    n1_base = bus_a_y + (len(nets_a) - 1) * TRACK_PITCH + ROW_TO_BUS
    n1_pins, n1_length, n1_extent = place_row(drawing, n1_units, True, n1_base + highest_pin(n1_units) + WIRE / 2)

    bus_b_y = n1_extent[1] + TAP_GAP + TAP_WIDTH + ROW_TO_BUS
    p_base = bus_b_y + (len(nets_b) - 1) * TRACK_PITCH + ROW_TO_BUS
    p1_pins, p1_length, p1_extent = place_row(drawing, p1_units, True, p_base + highest_pin(p1_units) + WIRE / 2)
    p2_base = p1_extent[1] + ROW_TO_BUS
    p2_pins, p2_length, p2_extent = place_row(drawing, p2_units, True, p2_base + highest_pin(p2_units) + WIRE / 2)
    p_extent = (p1_extent[0], p2_extent[1])
    p_length = max(p1_length, p2_length)
    length = max(n0_length, n1_length, p_length)

    # buses and the verticals onto them
    tracks_a = draw_bus(drawing, nets_a, bus_a_y, start_x, n0_pins + n1_pins)
    tracks_b = draw_bus(drawing, nets_b, bus_b_y, start_x, p1_pins + p2_pins)
    connect(drawing, n0_pins, tracks_a, "Metal2")
    connect(drawing, n1_pins, tracks_a, "Metal4")
    connect(drawing, p1_pins, tracks_b, "Metal2")
    connect(drawing, p2_pins, tracks_b, "Metal4")
    for x, net in zip(link_x, links):
        drawing.box("Via3", x - VIA / 2, tracks_a[net] - VIA / 2, x + VIA / 2, tracks_a[net] + VIA / 2)
        drawing.box("Via3", x - VIA / 2, tracks_b[net] - VIA / 2, x + VIA / 2, tracks_b[net] + VIA / 2)
        drawing.box("Metal4", x - WIRE / 2, tracks_a[net] - WIRE / 2, x + WIRE / 2, tracks_b[net] + WIRE / 2)

    # substrate ties under n0 and over n1, well tie over p
    ties = [
        ("ptap1", n0_extent[0] - TAP_GAP - TAP_WIDTH, length, "vss", tracks_a, "Metal2", 1),
        ("ptap1", n1_extent[1] + TAP_GAP, length, "vss", tracks_a, "Metal4", 3),
        ("ntap1", p_extent[1] + TAP_GAP, p_length, "vdd", tracks_b, "Metal4", 3),
    ]
    for kind, y, tap_length, net, tracks, metal, levels in ties:
        tap = drawing.pcell(kind, {"w": f"{tap_length:.3f}u", "l": f"{TAP_WIDTH:.3f}u"})
        drawing.top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(0, y))))
        x = -1.0
        drawing.box("Metal1", x, y + 0.1, 0.5, y + TAP_WIDTH - 0.1)
        drawing.pad(x, y + TAP_WIDTH / 2, levels)
        connect(drawing, [(x, y + TAP_WIDTH / 2, net)], tracks, metal)

    # one well and one implant over both p rows
    drawing.box("NWell", -0.6, p_extent[0] - 0.5, p_length + 0.5, p_extent[1] + TAP_GAP + TAP_WIDTH + 0.5)
    drawing.box("pSD", -0.3, p_extent[0] - 0.3, p_length - DEVICE_GAP + 0.3, p_extent[1] + 0.3)

    # ports on their Metal3 tracks
    for net in PORTS:
        tracks = tracks_a if net in tracks_a else tracks_b
        y = tracks[net]
        drawing.box("Metal3.pin", start_x - WIRE / 2, y - WIRE / 2, start_x + 1.0, y + WIRE / 2)
        drawing.top.shapes(drawing.layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(start_x + 0.2, y))))
        drawing.top.shapes(drawing.layer["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(start_x + 0.2, y))))

    drawing.layout.write(out)
    print(f"wrote {out}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")


main()
