"""Layout of integrator1_core (make gds)."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

# GDS layers
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, MIM, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (31, 0), (36, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
LABEL = 25

PCELLS = {
    "pair": ("pmos", {"w": "10u", "l": "1.5u", "ng": "2"}),
    "source": ("pmos", {"w": "1.5u", "l": "6u", "ng": "1"}),
    "pcascode": ("pmos", {"w": "5u", "l": "1u", "ng": "3"}),
    "ncascode": ("nmos", {"w": "20u", "l": "5u", "ng": "3"}),
    "sink": ("nmos", {"w": "7.5u", "l": "4u", "ng": "3"}),
    "nswitch": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "pswitch": ("pmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "unit": ("cmim", {"w": "7u", "l": "7u"}),
}

# Unit array, row 5 at the top, column -6 at the left. Each cell names the group and the side
# (F feedback, I input, 0 to 6 the DAC units, p and n the halves, . a dummy). The n half is the
# p half turned by 180 degrees about the centre, and every group's p units sum to (0, 0), so
# each group's centroid is the array's centre. A ring of dummies is added around it.
ARRAY = [
    "Fn Fn Fp Fn Fp Fn Fp Fn Fp .  Fp Fn Fn",
    "Fp Ip Fp Fn In Fn 0p Fn In Fn Fp Ip Fp",
    "Fp Fn 6p Fn Fp 3n Fp 4n Fp Fn 1p Fn Fp",
    "Fp 2n Fp Fn Fp Fn In Fn Fp Fn Fp 5n Fp",
    "Fp Fn Fp Ip Fp Fn Fp Fn Fp Ip Fp Fn Fp",
    "Fp Fn Fp Fn Fp Fn .  Fp Fn Fp Fn Fp Fn",
    "Fn Fp Fn In Fn Fp Fn Fp Fn In Fn Fp Fn",
    "Fn 5p Fn Fp Fn Fp Ip Fp Fn Fp Fn 2p Fn",
    "Fn Fp 1n Fp Fn 4p Fn 3p Fn Fp 6n Fp Fn",
    "Fn In Fn Fp Ip Fp 0n Fp Ip Fp Fn In Fn",
    "Fp Fp Fn .  Fn Fp Fn Fp Fn Fp Fn Fp Fp",
]
COLUMNS, ROWS = 6, 5
PITCH_X, PITCH_Y = 8.9, 10.1
SLOT = 0.5


def plates(code):
    """(top net, bottom net) of a unit."""
    side = code[1:].strip().upper()
    if code.startswith("."):
        return "VSS", "VSS"
    if code[0] == "F":
        return f"SUM{side}", f"OUT{side}"
    if code[0] == "I":
        return f"INTOP{side}", f"INBOT{side}"
    return f"DACTOP{side}", f"DACBOT{side}{code[0]}"


def grid(value):
    """value on the 5 nm drawing grid"""
    return round(round(value / 0.005) * 0.005, 4)


def unit_map():
    """{(column, row): code}, ring included."""
    units = {}
    for row_index, line in enumerate(ARRAY):
        for column_index, code in enumerate(line.split()):
            units[(column_index - COLUMNS, ROWS - row_index)] = code
    for column in range(-COLUMNS - 1, COLUMNS + 2):
        for row in range(-ROWS - 1, ROWS + 2):
            units.setdefault((column, row), ".")
    return units


class Drawing:
    """A gdstk cell with rectangles, vias and the kit's PCells as sub-cells."""

    def __init__(self, name, pcells):
        self.cell = gdstk.Cell(name)
        self.pcells = pcells
        self.vias = set()

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        if layer in VIAS:
            key = (layer, round(x, 3), round(y, 3))
            if key in self.vias:
                return
            self.vias.add(key)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper, pads=True):
        """Vias stacked from metal index lower to upper (1 = Metal1), with square pads."""
        for index in range(lower, upper):
            self.square(VIAS[index - 1], x, y, 0.19)
        if pads:
            for index in range(lower, upper + 1):
                self.square(METALS[index - 1], x, y, 0.3 if index == 1 else 0.4)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL))

    def place(self, name, x, y, mirror=False):
        """A PCell with its origin at (x, y); mirror flips it left to right about its own extent."""
        cell = self.pcells[name].cell
        x, y = grid(x), grid(y)
        if mirror:
            width = self.pcells[name].active[2]
            self.cell.add(gdstk.Reference(cell, (x + width, y), rotation=3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (x, y)))


class PCell:
    """A kit PCell read back, with the geometry that the wiring needs (in its own coordinates)."""

    def __init__(self, cell):
        self.cell = cell

        def boxes(layer):
            found = []
            for polygon in cell.polygons:
                if (polygon.layer, polygon.datatype) == layer:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
            return sorted(set(found))

        actives = boxes(ACTIV)
        self.active = (min(b[0] for b in actives), min(b[1] for b in actives), max(b[2] for b in actives), max(b[3] for b in actives)) if actives else None
        self.fingers = boxes(GATPOLY)
        self.strips = boxes(METAL1)


def make_pcells():
    """Each PCell variant, drawn by the kit through KLayout's module and read back."""
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = BUILD / "pcells"
    spec = [{"name": name, "pcell": pcell, "params": params} for name, (pcell, params) in PCELLS.items()]
    listing = BUILD / "pcells.json"
    listing.write_text(json.dumps(spec, indent=1))
    script = ROOT / "layout" / "pcells.py"
    if os.environ.get("PYTHON_EXE"):
        command = [os.environ["PYTHON_EXE"], str(script), str(listing), str(folder)]
    else:
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"listing={listing}", "-rd", f"folder={folder}"]
    subprocess.run(command, check=True)
    found = {}
    for name in PCELLS:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cell = next(cell for cell in library.cells if cell.name == name)
        cell.name = f"pcell_{name}"
        found[name] = PCell(cell)
    return found


# Unit capacitor array

TRACK = 0.2
SPINE = 0.3
BANK = (COLUMNS + 1) * PITCH_X + 4.1 + 0.9   # innermost spine, beside the dummy ring
SPINE_PITCH = 0.7
ISLAND_DY = -4.65       # island of the top-plate contact, below the unit centre
TOP_DX, BOTTOM_DX = -2.0, 1.5


def unit_centre(column, row):
    return column * PITCH_X, row * PITCH_Y


def draw_unit(d, column, row, turned, dummy):
    """One unit: the PCell and a TopMetal1 strap from its top plate down to an island of Metal5
    beside it. Returns the island's centre, or None for a dummy."""
    x, y = unit_centre(column, row)
    d.place("unit", x - 3.5, y - 3.5)
    s = -1 if turned else 1
    top_x, island_y = x + s * TOP_DX, y + s * ISLAND_DY
    d.box(TOPMETAL1, top_x - 0.82, y + s * -3.15, top_x + 0.82, island_y - s * 0.63)
    d.square(TOPVIA1, top_x, island_y, 0.42)
    d.square(METAL5, top_x, island_y, 0.62)
    if dummy:
        # dummies short their top plate to their bottom plate
        d.box(METAL5, top_x - 0.31, island_y, top_x + 0.31, y + s * -3.9)
        return None
    return (top_x, island_y)


def slot_y(row, slot):
    return row * PITCH_Y + (slot - 9) * SLOT


def draw_array(d):
    """The array with its tracks (Metal3, one slot a net in each row) and spines (Metal4) at both
    sides. Returns {(net, spine x): (lowest, highest track)}."""
    units = unit_map()
    # Screens of VSS keep the top plates of the input and DAC arrays apart from their bottom plates
    # and from the summing node and the output, in every row and in the bank. A top net's coupling
    # to a bottom plate moves charge just as a unit does, and a DAC top plate, which floats at the
    # end of phase 2 and follows its bottom plate, would kick the output through its coupling.
    fixed = {"SUMP": 0, "OUTP": 1, "INTOPP": 3, "DACTOPP": 4, "INBOTP": 6}
    bank = ["SUMP", "OUTP", "VSS", "INTOPP", "DACTOPP", "VSS", "INBOTP"] + [f"DACBOTP{k}" for k in range(7)] + ["VSS"]
    spine_x = {}
    for index, net in enumerate(bank):
        spine_x.setdefault(net, []).append(-(BANK + SPINE_PITCH * index))
    for net in list(spine_x):
        spine_x[net] = spine_x[net] + [-x for x in spine_x[net]] if net == "VSS" else spine_x[net]
        if net != "VSS":
            spine_x[flip(net)] = [-x for x in spine_x[net]]
    slots = {}
    for row in range(-ROWS, ROWS + 1):
        dac = sorted(net for (column, r), code in units.items() if r == row and code[0].isdigit() and code.endswith("p")
                     for net in plates(code)[1:])
        if len(dac) > 2:
            raise SystemExit(f"row {row} holds {len(dac)} DAC units of one half")
        for net, slot in list(fixed.items()) + [(net, 7 + k) for k, net in enumerate(dac)]:
            slots[(row, net)] = slot
            slots[(-row, flip(net))] = 18 - slot
    for row in range(-ROWS - 1, ROWS + 2):
        slots[(row, "VSS")] = 9

    contacts = {}   # (row, net): [x of each Via3]
    for (column, row), code in sorted(units.items()):
        turned = code.endswith("n")
        dummy = code.startswith(".")
        top_net, bottom_net = plates(code)
        island = draw_unit(d, column, row, turned, dummy)
        x, y = unit_centre(column, row)
        s = -1 if turned else 1
        bottom_x = x + s * BOTTOM_DX
        track = slot_y(row, slots[(row, bottom_net)])
        d.square(VIA3, bottom_x, track, 0.19)
        d.square(VIA4, bottom_x, track, 0.19)
        d.square(METAL4, bottom_x, track, 0.4)
        contacts.setdefault((row, bottom_net), []).append(bottom_x)
        if island:
            top_x, island_y = island
            track = slot_y(row, slots[(row, top_net)])
            d.square(VIA4, top_x, island_y, 0.19)
            d.box(METAL4, top_x - 0.15, island_y - s * 0.2, top_x + 0.15, track + s * 0.2)
            d.square(VIA3, top_x, track, 0.19)
            contacts.setdefault((row, top_net), []).append(top_x)

    # Metal5 screens of VSS between the columns: side by side, two bottom plates couple about
    # 1.2 fF, and a DAC unit between two feedback units of the other half kicked the output at
    # the end of phase 2
    top = (ROWS + 1) * PITCH_Y + 4.1
    for column in range(-COLUMNS - 1, COLUMNS + 1):
        x = (column + 0.5) * PITCH_X
        d.box(METAL5, x - 0.1, -top, x + 0.1, top)
        for row in range(-ROWS - 1, ROWS + 2):
            y = slot_y(row, 9)
            d.square(VIA4, x, y, 0.19)
            d.square(VIA3, x, y, 0.19)
            d.square(METAL4, x, y, 0.4)

    # each screen runs as far as both groups beside it do
    for row in range(-ROWS, ROWS + 1):
        for side in "PN":
            s = 1 if side == "P" else -1
            tops = [s * x for net in (f"INTOP{side}", f"DACTOP{side}") for x in contacts.get((row, net), [])]
            bottoms = [s * x for (r, net), xs in contacts.items() if r == row and net in (f"INBOT{side}",) + tuple(f"DACBOT{side}{k}" for k in range(7)) for x in xs]
            if tops:
                contacts[(row, (s, slots[(row, f"OUT{side}")] + s))] = [s * max(tops)]
            if tops and bottoms:
                contacts[(row, (s, slots[(row, f"DACTOP{side}")] + s))] = [s * min(max(tops), max(bottoms))]

    extent = {}
    for (row, net), xs in contacts.items():
        if isinstance(net, tuple):
            side, slot = net
            y, net = slot_y(row, slot), "VSS"
            spines = [x for x in spine_x["VSS"] if x * side < 0]
        else:
            y = slot_y(row, slots[(row, net)])
            spines = spine_x[net]
            if net == "VSS":
                xs = xs + spines
        left, right = min(xs + spines) - 0.2, max(xs + spines) + 0.2
        d.box(METAL3, left, y - TRACK / 2, right, y + TRACK / 2)
        for x in spines:
            d.square(VIA3, x, y, 0.19)
            low, high = extent.get((net, x), (y, y))
            extent[(net, x)] = (min(low, y), max(high, y))
    return extent


def flip(net):
    """The other half's net."""
    for a, b in (("P", "N"), ("N", "P")):
        for stem in ("SUM", "OUT", "INTOP", "INBOT", "DACTOP", "DACBOT", "FOLD", "CTOP", "CBOT", "TOP"):
            if net.upper().startswith(stem + a):
                return stem + b + net[len(stem) + 1:]
    return net


# Device rows of OTA1 and the CMFB

BUS = 0.26
BUS_PITCH = 0.5
GAP = 0.6


def device(name, gate, nets, mirror=False):
    return {"device": name, "gate": gate, "nets": nets, "mirror": mirror}


def dummy(name):
    """A gate of the device's length and height over field oxide, next to the row's end."""
    return {"dummy": name}


def hole(name):
    """An empty place in a grid of devices, with a dummy gate where the finger would be."""
    return {"hole": name}


def slot_width(pcells, slot):
    if "dummy" in slot:
        finger = pcells[slot["dummy"]].fingers[0]
        return (finger[2] - finger[0]) + 0.68
    return pcells[slot.get("device") or slot.get("hole")].active[2]


def device_row(d, pcells, y_top, slots, gate_nets, sd_nets, tap=None, pmos=False):
    """A row of devices with their gate buses above and their source and drain buses below
    (Metal2). tap is "n" or "p" for a tap under the last bus. Returns (buses, bottom, left, right)."""
    widths = [slot_width(pcells, slot) for slot in slots]
    total = sum(widths) + GAP * (len(slots) - 1)
    gate_y = [y_top - 0.25 - BUS_PITCH * k for k in range(len(gate_nets))]
    height = max(pcells[slot["device"]].active[3] for slot in slots if "device" in slot)
    active_top = gate_y[-1] - 1.0
    active_bottom = active_top - height
    sd_y = [active_bottom - 0.65 - BUS_PITCH * k for k in range(len(sd_nets))]
    # A net may have more than one bus (a screen); its devices use the one nearest to them.
    rails = [(net, y) for nets, y in zip(gate_nets + sd_nets, gate_y + sd_y) for net in nets.split("|")]
    bus_y = {}
    for net, y in rails:
        bus_y.setdefault(net, y)
    reach = {}

    def touch(net, x):
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    x = -total / 2
    left = x
    for slot, width in zip(slots, widths):
        if "device" in slot:
            pcell = pcells[slot["device"]]
            mirror = slot["mirror"]
            d.place(slot["device"], x, active_bottom, mirror)

            def at(local):
                return x + (pcell.active[2] - local if mirror else local)

            # gate: a poly bar over the fingers' ends, contacts and a Metal1 riser to its bus
            centres = sorted(at((f[0] + f[2]) / 2) for f in pcell.fingers)
            edges = sorted(at(f[0]) for f in pcell.fingers) + sorted(at(f[2]) for f in pcell.fingers)
            middle = (centres[0] + centres[-1]) / 2
            bar_left, bar_right = min(min(edges), middle - 0.2), max(max(edges), middle + 0.2)
            d.box(GATPOLY, bar_left, active_top + 0.10, bar_right, active_top + 0.55)
            for centre in centres:
                d.square(CONT, centre, active_top + 0.35, 0.16)
            d.box(METAL1, min(centres[0] - 0.13, middle - 0.2), active_top + 0.22, max(centres[-1] + 0.13, middle + 0.2), active_top + 0.48)
            gate_bus = bus_y[slot["gate"]]
            d.box(METAL1, middle - 0.13, active_top + 0.22, middle + 0.13, gate_bus + 0.15)
            d.square(VIA1, middle, gate_bus, 0.19)
            d.box(METAL1, middle - 0.15, gate_bus - 0.15, middle + 0.15, gate_bus + 0.15)
            touch(slot["gate"], middle)

            # sources and drains: each strip runs down to its net's bus
            strips = sorted(pcell.strips, key=lambda b: b[0])
            if len(strips) != len(slot["nets"]):
                raise SystemExit(f"{slot['device']} has {len(strips)} strips, not {len(slot['nets'])}")
            for strip, net in zip(strips, slot["nets"]):
                centre = at((strip[0] + strip[2]) / 2)
                y = bus_y[net]
                d.box(METAL1, centre - 0.08, y - 0.15, centre + 0.08, active_bottom + 0.1)
                d.box(METAL1, centre - 0.13, y - 0.15, centre + 0.13, y + 0.15)
                d.square(VIA1, centre, y, 0.19)
                touch(net, centre)
        else:
            name = slot.get("dummy") or slot.get("hole")
            finger = pcells[name].fingers[0]
            offset = 0.34 if "dummy" in slot else finger[0]
            d.box(GATPOLY, x + offset, active_bottom + finger[1], x + offset + finger[2] - finger[0], active_bottom + finger[3] - (pcells[name].active[3] - height))
        x += width + GAP
    right = x - GAP

    if pmos:
        d.box(PSD, left - 0.18, active_bottom - 0.3, right + 0.18, active_top + 0.3)
    bottom = sd_y[-1] - 0.3
    if tap:
        y = sd_y[-1]
        d.box(ACTIV, left - 0.5, y - 0.2, right + 0.5, y + 0.2)
        d.box(METAL1, left - 0.5, y - 0.15, right + 0.5, y + 0.15)
        for k in range(int((right - left + 0.6) / 0.5) + 1):
            d.square(CONT, left - 0.3 + k * 0.5, y, 0.16)
        taken = [key[1] for key in d.vias if key[0] == VIA1 and abs(key[2] - grid(y)) < 0.01]
        for k in range(int((right - left) / 1.0) + 1):
            x = left + k * 1.0
            if all(abs(x - other) > 0.45 for other in taken):
                d.square(VIA1, x, y, 0.19)
        touch(sd_nets[-1], left - 0.4)
        touch(sd_nets[-1], right + 0.4)
        if tap == "p":
            d.box(PSD, left - 0.53, y - 0.23, right + 0.53, y + 0.23)
        bottom = y - 0.5
    if pmos:
        d.box(NWELL, left - 0.9, bottom, right + 0.9, active_top + 0.7)
    buses = [(net, y, *(reach[net] if y == bus_y[net] else (left, right))) for net, y in rails if net in reach]
    return buses, bottom, left, right


def cap_row(d, y_top, caps, sd_nets):
    """CMFB capacitors in a row, each contact dropping on Metal3 to its net's bus below the row."""
    y = y_top - 4.1
    total = PITCH_X * len(caps)
    bus_y = {net: y - 5.6 - BUS_PITCH * k for k, nets in enumerate(sd_nets) for net in nets.split("|")}
    reach = {}

    def drop(net, x, y_from):
        d.box(METAL3, x - 0.15, bus_y[net] - 0.2, x + 0.15, y_from + 0.2)
        d.square(VIA2, x, bus_y[net], 0.19)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    for k, (top_net, bottom_net, mirror) in enumerate(caps):
        x = -total / 2 + PITCH_X * (k + 0.5)
        s = -1 if mirror else 1
        d.place("unit", x - 3.5, y - 3.5)
        top_x, island_y = x + s * TOP_DX, y + ISLAND_DY
        d.box(TOPMETAL1, top_x - 0.82, y - 3.15, top_x + 0.82, island_y - 0.63)
        d.square(TOPVIA1, top_x, island_y, 0.42)
        d.square(METAL5, top_x, island_y, 0.62)
        d.via(top_x, island_y, 3, 4)
        d.square(VIA4, top_x, island_y, 0.19)
        drop(top_net, top_x, island_y)
        bottom_x, bottom_y = x + s * BOTTOM_DX, y - 3.6
        d.via(bottom_x, bottom_y, 3, 5)
        drop(bottom_net, bottom_x, bottom_y)
    buses = [(net, bus_y[net], *reach[net]) for net in bus_y if net in reach]
    return buses, min(bus_y.values()) - 0.5, -total / 2, total / 2


def draw_ota(d, pcells, y_top):
    """OTA1 and its CMFB, rows from the top. Returns every bus."""
    buses = []

    def add(result, space=1.2):
        found, bottom, *_ = result
        buses.extend(found)
        return bottom - space

    # input pair: M1 (A, gate SUMN) and M2 (B, gate SUMP) as ABBA ABBA in units of two fingers
    a = device("pair", "SUMN", ["TAIL", "FOLDN", "TAIL"])
    b = device("pair", "SUMP", ["TAIL", "FOLDP", "TAIL"])
    y = add(device_row(d, pcells, y_top, [dummy("pair"), a, b, b, a, a, b, b, a, dummy("pair")],
                       ["SUMN", "SUMP"], ["TAIL", "FOLDN", "TAIL", "FOLDP", "TAIL"], tap="n", pmos=True), space=2.4)

    # tail (T) and sources (A for MPS1, B for MPS2) as single fingers in a 3 by 7 grid
    grid = ["TTBTATT", ".AT.TB.", "TTBTATT"]
    drains = {"T": "TAIL", "A": "TOPN", "B": "TOPP"}
    for line in grid:
        slots = []
        for k, code in enumerate(line):
            if code == ".":
                slots.append(hole("source"))
            else:
                slots.append(device("source", "VBP", ["VDD", drains[code]], mirror=k > 3))
        y = add(device_row(d, pcells, y, slots, ["VBP"], ["VDD", "TOPN", "TAIL", "TOPP", "VDD"], tap="n", pmos=True), space=0.6)

    # pmos cascodes
    y = add(device_row(d, pcells, y, [device("pcascode", "VBPC", ["TOPP", "OUTP", "TOPP", "OUTP"]),
                                      device("pcascode", "VBPC", ["TOPN", "OUTN", "TOPN", "OUTN"], mirror=True)],
                       ["VBPC"], ["TOPP|TOPN", "OUTP|OUTN", "VDD"], tap="n", pmos=True))

    # nmos cascodes
    y = add(device_row(d, pcells, y, [device("ncascode", "VBNC", ["FOLDP", "OUTP", "FOLDP", "OUTP"]),
                                      device("ncascode", "VBNC", ["FOLDN", "OUTN", "FOLDN", "OUTN"], mirror=True)],
                       ["VBNC"], ["FOLDP|FOLDN", "OUTP|OUTN", "VSS"], tap="p"))

    # sinks: MS1 (A) and MS2 (B) as ABBA in units of three fingers, the second pair mirrored
    a = device("sink", "CMC", ["VSS", "FOLDN", "VSS", "FOLDN"])
    b = device("sink", "CMC", ["VSS", "FOLDP", "VSS", "FOLDP"])
    y = add(device_row(d, pcells, y, [dummy("sink"), a, b, dict(b, mirror=True), dict(a, mirror=True), dummy("sink")],
                       ["CMC"], ["VSS", "FOLDN", "VSS", "FOLDP", "VSS"], tap="p"))

    # CMFB switches
    y = add(device_row(d, pcells, y, [
        device("nswitch", "PHR", ["VCM", "CBOTP"]), device("nswitch", "PHR", ["VBN", "CTOPP"]),
        device("nswitch", "PHS", ["OUTP", "CBOTP"]), device("nswitch", "PHS", ["CMC", "CTOPP"]),
        device("nswitch", "PHS", ["CMC", "CTOPN"], mirror=True), device("nswitch", "PHS", ["OUTN", "CBOTN"], mirror=True),
        device("nswitch", "PHR", ["VBN", "CTOPN"], mirror=True), device("nswitch", "PHR", ["VCM", "CBOTN"], mirror=True)],
        ["PHR", "PHS"], ["CBOTP|CBOTN", "CTOPP|CTOPN", "VCM", "VBN", "OUTP|OUTN", "CMC", "VSS"], tap="p"))
    y = add(device_row(d, pcells, y, [
        device("pswitch", "PHRB", ["VCM", "CBOTP"]), device("pswitch", "PHSB", ["OUTP", "CBOTP"]),
        device("pswitch", "PHSB", ["OUTN", "CBOTN"], mirror=True), device("pswitch", "PHRB", ["VCM", "CBOTN"], mirror=True)],
        ["PHRB", "PHSB"], ["CBOTP|CBOTN", "VCM", "OUTP|OUTN", "VDD"], tap="n", pmos=True), space=1.5)

    # CMFB capacitors: sense (CMC to an output) and refresh (two units a side)
    y = add(cap_row(d, y, [("CTOPP", "CBOTP", False), ("CTOPP", "CBOTP", False), ("CMC", "OUTP", False),
                           ("CMC", "OUTN", True), ("CTOPN", "CBOTN", True), ("CTOPN", "CBOTN", True)],
                    ["CMC", "CTOPP|CTOPN", "CBOTP|CBOTN", "OUTP|OUTN"]))
    return buses, y


LEFT = ["SUMP", "OUTP", "FOLDP", "TOPP", "CTOPP", "CBOTP"]
SHARED = ["TAIL", "CMC", "VBP", "VBPC", "VBNC", "VBN", "VCM", "PHR", "PHRB", "PHS", "PHSB", "VDD"]
LANE_ORDER = ["FOLDP", "TOPP", "CTOPP", "CBOTP"] + SHARED + ["SUMP", "OUTP", "VSS"]
LANE_START, LANE_PITCH = 31.0, 0.8


def lanes():
    """{net: [x of its Metal3 lanes]}: the p half's nets on the left, the n half's on the right."""
    found = {}
    for k, net in enumerate(LANE_ORDER):
        x = -(LANE_START + LANE_PITCH * k)
        if net in LEFT:
            found[net] = [x]
            found[flip(net)] = [-x]
        else:
            found[net] = [x, -x]
    return found


def route(d, buses, lane_x, tops):
    """Extend each bus to its net's lanes and draw the lanes. tops gives a lane's upper end where a
    spine comes down to it."""
    spans = {}
    for net, y, left, right in buses:
        xs = lane_x[net]
        d.box(METAL2, min([left] + xs) - 0.2, y - BUS / 2, max([right] + xs) + 0.2, y + BUS / 2)
        for x in xs:
            d.square(VIA2, x, y, 0.19)
            low, high = spans.get((net, x), (y, y))
            spans[(net, x)] = (min(low, y), max(high, y, tops.get(net, y)))
    for (net, x), (low, high) in spans.items():
        d.box(METAL3, x - 0.15, min(low - 0.2, high - 0.6), x + 0.15, high + 0.2)
    return spans


PORTS = ["SUMP", "SUMN", "OUTP", "OUTN", "INTOPP", "INTOPN", "INBOTP", "INBOTN", "DACTOPP", "DACTOPN"] + \
    [f"DACBOTP{k}" for k in range(7)] + [f"DACBOTN{k}" for k in range(7)] + \
    ["VCM", "VBP", "VBPC", "VBNC", "VBN", "PHR", "PHRB", "PHS", "PHSB", "VDD", "VSS"]


def build():
    pcells = make_pcells()
    d = Drawing("integrator1_core", pcells)
    labelled = set()
    extent = draw_array(d)

    # spines of the array; SUMP, OUTP and VSS turn in below the array to their lanes
    lane_x = lanes()
    bottom = -(ROWS + 1) * PITCH_Y - 5.3
    jogs = {"SUMP": bottom - 1.0, "OUTP": bottom - 1.8, "VSS": bottom - 2.6}
    for net in list(jogs):
        jogs[flip(net)] = jogs[net]
    for (net, x), (low, high) in sorted(extent.items()):
        if net in jogs:
            target = lane_x[net][0] if x < 0 else lane_x[net][-1]
            y = jogs[net]
            d.box(METAL4, x - SPINE / 2, y - SPINE / 2, x + SPINE / 2, high + 0.2)
            d.box(METAL4, min(x, target) - SPINE / 2, y - SPINE / 2, max(x, target) + SPINE / 2, y + SPINE / 2)
            d.square(VIA3, target, y, 0.19)
        else:
            d.box(METAL4, x - SPINE / 2, min(low - 0.2, high - 0.6), x + SPINE / 2, high + 0.2)
        if net in PORTS and net not in labelled:
            d.label(METAL4, net, x, high)
            labelled.add(net)

    buses, _ = draw_ota(d, pcells, bottom - 4.0)
    spans = route(d, buses, lane_x, {net: y for net, y in jogs.items()})
    for net in ["VCM", "VBP", "VBPC", "VBNC", "VBN", "PHR", "PHRB", "PHS", "PHSB", "VDD"]:
        x = lane_x[net][0]
        d.label(METAL3, net, x, spans[(net, x)][0])
    return d


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "integrator1_core.gds"
    d = build()
    library = gdstk.Library("junrot", unit=1e-6, precision=1e-9)
    library.add(d.cell, *d.cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
