#!/usr/bin/env python3
"""Draws the sampler, both bootstraps with their switches and capacitors, from its schematic."""

import argparse
import json
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

# RULES USED BY THE DRAWING (um)
VIA = 0.19
VIA_PAD = 0.38          # Metal2 or Metal3 island under a via, large enough for the minimum area
STUB = 0.24             # Metal3 and Metal5 riser width
TRACK = 0.30            # Metal4 channel track width
TRACK_PITCH = 0.66
TRACK_GAP = 1.0         # between two nets on one track
TOPVIA = 0.42
TOP_WIDTH = 1.64        # TopMetal1 minimum width
MACRO_GAP = 1.2
SUPPLY = "vdd"          # the NWell rings of isolated p-wells
WELL_GAP = 2.0          # NWell to anything of another net
ISO_HOLE = 0.45         # isolated p-well active to the NWell ring (nmosi.c, 0.39)
ISO_BURIED = 1.30       # nBuLay beyond the isolated active (nmosi.b, 1.24)
ISO_RIM = 0.30          # NWell ring beyond the nBuLay

# PLACEMENT
CENTRE_GAP = 3.0        # half of the gap between the mirrored halves
CHANNEL_CLEAR = 1.0
CAP_ROW_CLEAR = 1.5
UNIT_PITCH_EXTRA = 4.6  # room right of each capacitor for its two risers
PLATE_CLEAR = 0.6       # Metal5 beside a plate wider than 5 um
ROW_SEARCH_STEPS = 20000
TIE_REACH = 8.0         # NMOS to the nearest substrate tie
RING_CLEAR = 3.5        # room left of the MDAC ring for the summing-node riser


# NETLIST

@dataclass
class Device:
    name: str
    kind: str                   # nmos, pmos or cap
    nets: dict
    size: dict
    half: str = ""


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_subcircuits(paths):
    """Every .subckt of the files as {name: (ports, lines)}, continuation lines joined."""
    found = {}
    for path in paths:
        lines, current = [], None
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                found[current][1].append(words)
    return found


def flatten(subcircuits, top):
    """The MOS and capacitor instances of top, with nets named at the top level (x1.n inside)."""
    devices = []

    def walk(name, prefix, mapping):
        for words in subcircuits[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nodes = nodes[-1], nodes[:-1]
            nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            instance = prefix + words[0].lower()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                size = {"w": _value(params["w"]), "l": _value(params["l"]), "ng": int(params.get("ng", "1"))}
                devices.append(Device(instance, model[-4:], dict(zip("dgsb", nets)), size))
            elif model == "cap_cmim":
                size = {"w": _value(params["w"]), "l": _value(params["l"])}
                devices.append(Device(instance, "cap", {"top": nets[0], "bottom": nets[1]}, size))
            elif model == "cparasitic":
                continue
            elif model in subcircuits:
                ports = subcircuits[model][0]
                walk(model, instance + ".", dict(zip(ports, nets)))
            else:
                raise ValueError(f"{instance}: no drawing for the model {model}")

    ports = subcircuits[top][0]
    walk(top, "", {port: port for port in ports})
    return devices


# GEOMETRY

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: str                  # "metal3" rises from a Metal2 pad, "metal5" from a Metal5 shape


@dataclass
class Macro:
    cell: gdstk.Cell
    left: float                 # extent from the cell's origin, spacing included
    right: float
    pins: list = field(default_factory=list)


# PCELLS

class PcellStore:
    """GDS of the kit's PCells, made by pcells.py through the Python that has the klayout module."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}

    @staticmethod
    def key(pcell, params):
        return pcell + "_" + "_".join(f"{name}{value}".replace(".", "p") for name, value in sorted(params.items()))

    def make(self, wanted):
        requests = []
        for pcell, params in wanted:
            key = self.key(pcell, params)
            out = self.folder / f"{key}.gds"
            if key not in self.cells and not out.exists():
                requests.append({"pcell": pcell, "params": params, "out": str(out), "name": key})
        if requests:
            listing = self.folder / "requests.json"
            listing.write_text(json.dumps(requests))
            python = os.environ.get("PYTHON_EXE", "python3")
            subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(listing)], check=True)
        for pcell, params in wanted:
            key = self.key(pcell, params)
            if key not in self.cells:
                library = gdstk.read_gds(str(self.folder / f"{key}.gds"))
                cell = next(cell for cell in library.cells if cell.name == key)
                # The tap's own nBuLay patch, next to the nBuLay that the deck derives from a wide
                # NWell, leaves slivers narrower than NBL.a. The well tap needs none.
                cell.filter([NBULAY], remove=True)
                cell.remove(*cell.labels)
                self.cells[key] = cell

    def get(self, pcell, params):
        return self.cells[self.key(pcell, params)]


def mos_params(device):
    size = device.size
    return {"w": f"{size['w'] * 1e6:.4g}u", "l": f"{size['l'] * 1e6:.4g}u", "ng": str(size["ng"])}


def cap_params(device):
    return {"w": f"{device.size['w'] * 1e6:.4g}u", "l": f"{device.size['l'] * 1e6:.4g}u"}


TAP_PARAMS = {"w": "0.78u", "l": "0.78u"}


def rects(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def via_stack(cell, x, y, bottom, top):
    """Vias from Metal(bottom) to Metal(top), 1 to 4, with a landing pad on each metal between."""
    vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    if bottom == 1:
        centred(cell, METAL1, x, y, 0.30)
    for level in range(bottom, top):
        centred(cell, vias[level], x, y, VIA)
    for level in range(bottom + 1, top):
        centred(cell, metals[level], x, y, VIA_PAD)


# MOS MACRO

def pin_pad(cell, pins, net, x, y):
    """A Metal1 to Metal2 stack with its Metal2 pad, as a pin for a Metal3 riser."""
    via_stack(cell, x, y, 1, 2)
    centred(cell, METAL2, x, y, VIA_PAD)
    pins.append(Pin(net, x, y, "metal3"))


def well_tap(cell, store, pins, pcell, x, net):
    """A tap PCell with its lower left corner at (x, 0) and its pin."""
    cell.add(gdstk.Reference(store.get(pcell, TAP_PARAMS), (x, 0.0)))
    pin_pad(cell, pins, net, x + 0.39, 0.39)


def mos_macro(device, store, tap=True, ring=None):
    """The PCell with its gate bar and contact, source and drain straps, and a tap for its body.

    An NMOS may go without its tap where a neighbour's substrate tie is near enough. An NMOS given
    a ring net sits in its own p-well over nBuLay, inside an NWell ring tapped to that net.

    Sources (even strips) are strapped in Metal1 above the channel, drains (odd strips) below the
    gate bar, and the gate bar is contacted left of the channel. The pins carry Metal2 pads for the
    Metal3 risers to the channel.
    """
    pcell = store.get(device.kind, mos_params(device))
    cell = gdstk.Cell(device.name.replace(".", "_"))
    cell.add(gdstk.Reference(pcell))
    strips = [strip for strip in rects(pcell, METAL1) if strip[1] <= 0.0 and strip[3] > 0.1]
    strips = sorted({(x0, x1): (x0, y0, x1, y1) for x0, y0, x1, y1 in strips}.values())
    fingers = [finger for finger in rects(pcell, GATPOLY)]
    active = rects(pcell, ACTIV)
    height = max(y1 for _, _, _, y1 in active)
    right = max(x1 for _, _, x1, _ in active)

    # gate bar and contact
    bar_bottom, bar_top = -0.66, -0.36
    for x0, y0, x1, y1 in fingers:
        box(cell, GATPOLY, x0, bar_bottom, x1, y0)
    box(cell, GATPOLY, -0.61, bar_bottom, fingers[-1][2], bar_top)
    centred(cell, CONT, -0.46, -0.51, 0.16)
    box(cell, METAL1, -0.61, -0.70, -0.31, -0.32)
    gate = (-0.46, -0.51)

    # source strap above, drain strap below
    sources, drains = strips[0::2], strips[1::2]
    top_strap = (height + 0.30, height + 0.60)
    bottom_strap = (-1.16, -0.86)
    for x0, y0, x1, y1 in sources:
        box(cell, METAL1, x0, y1, x1, top_strap[1])
    box(cell, METAL1, sources[0][0], top_strap[0], sources[-1][2], top_strap[1])
    for x0, y0, x1, y1 in drains:
        box(cell, METAL1, x0, bottom_strap[0], x1, y0)
    box(cell, METAL1, drains[0][0], bottom_strap[0], drains[-1][2], bottom_strap[1])

    source_x = (sources[0][0] + sources[0][2]) / 2
    drain_x = (drains[-1][0] + drains[-1][2]) / 2
    pins = []
    for net, (x, y) in ((device.nets["g"], gate),
                        (device.nets["s"], (source_x, sum(top_strap) / 2)),
                        (device.nets["d"], (drain_x, sum(bottom_strap) / 2))):
        pin_pad(cell, pins, net, x, y)

    # body tap beside the channel
    if device.kind == "nmos" and not tap:
        return Macro(cell, -0.61 - MACRO_GAP / 2, right + MACRO_GAP / 2, pins)
    tap_x = right + 0.8
    well_tap(cell, store, pins, "ntap1" if device.kind == "pmos" else "ptap1", tap_x, device.nets["b"])
    if device.kind == "pmos":
        box(cell, NWELL, -0.31, -0.31, tap_x + 1.02, max(height, 0.78) + 0.31)
        left, right_edge = -0.61 - WELL_GAP / 2, tap_x + 1.02 + WELL_GAP / 2
    elif ring:
        left, right_edge = isolation(cell, store, pins, ring, tap_x + 0.78, max(height, 0.78))
    else:
        left, right_edge = -0.61 - MACRO_GAP / 2, tap_x + 0.78 + MACRO_GAP / 2
    return Macro(cell, left, right_edge, pins)


def isolation(cell, store, pins, net, active_right, active_top):
    """nBuLay under the device and its body tap, and an NWell ring round both with a tap to net
    on its right side. Returns the macro's left and right extents."""
    hole = (-ISO_HOLE, -ISO_HOLE, active_right + ISO_HOLE, active_top + ISO_HOLE)
    tap_x = hole[2] + 0.24
    buried = (-ISO_BURIED, -ISO_BURIED, tap_x + 0.78 + ISO_RIM, active_top + ISO_BURIED)
    outer = tuple(edge + ISO_RIM * sign for edge, sign in zip(buried, (-1, -1, 1, 1)))
    box(cell, NBULAY, *buried)
    box(cell, NWELL, outer[0], outer[1], hole[0], outer[3])
    box(cell, NWELL, hole[2], outer[1], outer[2], outer[3])
    box(cell, NWELL, hole[0], outer[1], hole[2], hole[1])
    box(cell, NWELL, hole[0], hole[3], hole[2], outer[3])
    well_tap(cell, store, pins, "ntap1", tap_x, net)
    return outer[0] - WELL_GAP / 2, outer[2] + WELL_GAP / 2


# CAPACITOR MACROS

def cap_macro(device, store, top_riser=True):
    """The MIM unit with a riser from its bottom plate and one from its top plate, both right of it.

    Units whose top plates are strapped together in their array take no top riser.
    """
    size = device.size["w"] * 1e6
    pcell = store.get("cmim", cap_params(device))
    cell = gdstk.Cell(device.name.replace(".", "_"))
    cell.add(gdstk.Reference(pcell))
    plate_right = size + 0.6
    plate_bottom = -0.6

    # bottom plate tab and its riser
    bottom_x = plate_right + PLATE_CLEAR + STUB / 2
    box(cell, METAL5, size, plate_bottom, bottom_x + STUB / 2, plate_bottom + 0.4)

    if not top_riser:
        return Macro(cell, -0.6, bottom_x + STUB / 2 + PLATE_CLEAR,
                     [Pin(device.nets["bottom"], bottom_x, plate_bottom, "metal5")])

    # top plate out to a Metal5 island
    island = 0.62
    island_x = bottom_x + STUB / 2 + 0.3 + island / 2
    island_y = plate_bottom + island / 2
    centred(cell, METAL5, island_x, island_y, island)
    centred(cell, TOPVIA1, island_x, island_y, TOPVIA)
    (plate_x0, plate_y0, _, plate_y1), = rects(pcell, TOPMETAL1)
    box(cell, TOPMETAL1, plate_x0, island_y - TOPVIA / 2 - 0.42, island_x + TOPVIA / 2 + 0.42, plate_y1)
    pins = [Pin(device.nets["bottom"], bottom_x, plate_bottom, "metal5"),
            Pin(device.nets["top"], island_x, island_y - island / 2, "metal5")]
    top_right = island_x + TOPVIA / 2 + 0.42
    return Macro(cell, -0.6, max(island_x + island / 2 + PLATE_CLEAR, top_right + TOP_WIDTH - 0.6 - 0.13), pins)


def dummy_macro(name, size, store):
    """A MIM unit of the array's edge with its plates shorted to each other beside it."""
    params = {"w": f"{size:.4g}u", "l": f"{size:.4g}u"}
    pcell = store.get("cmim", params)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    box(cell, METAL5, -0.6, -2.2, size + 0.6, 0.0)
    centred(cell, TOPVIA1, size / 2, -1.45, TOPVIA)
    box(cell, TOPMETAL1, size / 2 - 1.2, -1.45 - TOPVIA / 2 - 0.42, size / 2 + 1.2, 1.0)
    return cell


# FLOOR PLAN

MDAC_ORDER = ("xcs1", "xcf1", "xcf2", "xcs2")   # common centroid of Cs and Cf in one row
SUBADC_PREFIXES = ("xca", "xcb")


def half_of(device):
    head = device.name.split(".")[0]
    return head[-1] if head[-1] in "pn" else ""


def mirror(name):
    """The same device or net of the other half: xbsp.x to xbsn.x, s1p to s1n."""
    head, dot, rest = name.partition(".")
    if dot:
        return mirror(head) + dot + rest
    if name.endswith("p"):
        return name[:-1] + "n"
    if name.endswith("n"):
        return name[:-1] + "p"
    return name


# Weight of each inner node of the bootstrap in the row's order: the nodes that the boost capacitor
# charges at every boost count most.
NODE_WEIGHT = {"p": 3, "z": 3, "c": 3, "gm": 2, "q": 2}


def spread(order, width, fixed, weight):
    """Weighted sum of the x spans of the nets, with the devices side by side from the centre."""
    spans = {net: [x, x] for net, xs in fixed.items() for x in xs}
    cursor = CENTRE_GAP
    for device in order:
        x = cursor + width[device.name] / 2
        cursor += width[device.name]
        for net in set(device.nets.values()):
            if net in weight:
                low, high = spans.setdefault(net, [x, x])
                spans[net] = [min(low, x), max(high, x)]
    return sum(weight[net] * (high - low) for net, (low, high) in spans.items())


def boosted_gate(devices):
    """The net that every sampling switch of a half takes as its gate."""
    return next(device.nets["g"] for device in devices
                if device.kind != "cap" and "." not in device.name and device.nets["g"].startswith("vg"))


def row_order(mos, caps, cap_pins, width):
    """The MOS row from the centre out: the bootstrap as one compact group, the sampling switches,
    the bottom-plate switches.

    The bootstrap's order is searched (moves of one device, fixed seed) for the shortest inner
    nets, the boosted gate and the boost capacitor's plates included, because every femtofarad on
    a node that the boost capacitor charges turns into VGS that varies with VIN or a slower boost.
    """
    switches = [device for device in mos if "." not in device.name and device.nets["g"].startswith("vg")]
    bottom_plate = [device for device in mos if "." not in device.name and device not in switches]
    bootstrap = [device for device in mos if "." in device.name]
    gate = boosted_gate(switches)
    weight = {net: NODE_WEIGHT.get(net.split(".")[-1], 1)
              for device in bootstrap for net in device.nets.values() if "." in net}
    weight[gate] = 3
    group = sum(width[device.name] for device in bootstrap)
    fixed = {net: [pin.x for pin in cap_pins if pin.net == net] for net in weight}
    fixed[gate] = [CENTRE_GAP + group + 1.0]
    fixed = {net: xs for net, xs in fixed.items() if xs}

    order = list(bootstrap)
    cost = spread(order, width, fixed, weight)
    chooser = random.Random(7)
    for _ in range(ROW_SEARCH_STEPS):
        start, end = chooser.randrange(len(order)), chooser.randrange(len(order))
        trial = list(order)
        trial.insert(end, trial.pop(start))
        trial_cost = spread(trial, width, fixed, weight)
        if trial_cost <= cost:
            order, cost = trial, trial_cost
    return order + switches + bottom_plate


class Half:
    """One half of the sampler, drawn with its centre line at x = 0 and its devices at x > 0."""

    def __init__(self, name, devices, store):
        self.cell = gdstk.Cell(name)
        self.devices = devices
        self.store = store
        self.pins = []
        self.ground = next(device.nets["b"] for device in devices if device.kind == "nmos")

    def place(self, macro, x, y):
        self.cell.add(gdstk.Reference(macro.cell, (snap(x), snap(y))))
        self.pins += [Pin(pin.net, x + pin.x, y + pin.y, pin.layer) for pin in macro.pins]

    def tie_ring(self, dummy, left, bottom, pitch_x, pitch_y, columns):
        """TopMetal1 straps join the dummy units, and one riser takes the ring to ground.

        Floating dummies couple the summing node to the plates through their own plates,
        which moved the residue by about 1 mV on the extracted core.
        """
        pcell = next(reference.cell for reference in dummy.references)
        (x0, y0, x1, y1), = rects(pcell, TOPMETAL1)
        for level in (0, 2):
            for column in range(columns - 1):
                x = left + column * pitch_x
                box(self.cell, TOPMETAL1, x + x1 - 0.01, bottom + level * pitch_y + y0 + 1.0,
                    x + pitch_x + x0 + 0.01, bottom + level * pitch_y + y1 - 1.0)
        # The left column joins only the lower two rows, because the summing-node strap leaves
        # the ring between its upper two.
        for column, levels in ((0, (0,)), (columns - 1, (0, 1))):
            x = left + column * pitch_x + (x0 + x1) / 2
            for level in levels:
                box(self.cell, TOPMETAL1, x - 1.2, bottom + level * pitch_y + y1 - 0.01,
                    x + 1.2, bottom + (level + 1) * pitch_y - 1.87 + 0.01)
        self.pins.append(Pin(self.ground, left + (x0 + x1) / 2, bottom - 2.2, "metal5"))

    def ring(self, device):
        """The supply for the NWell ring of an NMOS whose body is not the substrate, else None."""
        return SUPPLY if device.kind == "nmos" and device.nets["b"] != self.ground else None

    def place_mos(self, device, cursor, top):
        """Places one MOS at the cursor. An NMOS takes a substrate tie only where the last one is
        more than TIE_REACH to its left, well within the kit's 20 um latch-up distance."""
        ring = self.ring(device)
        tap = device.kind == "pmos" or ring is not None or cursor - self.last_tie > TIE_REACH
        macro = mos_macro(device, self.store, tap, ring)
        origin = cursor - macro.left
        self.place(macro, origin, 0.0)
        if tap and device.kind == "nmos" and ring is None:
            self.last_tie = origin + macro.right
        return origin + macro.right, max(top, device.size["w"] / device.size["ng"] * 1e6 + 0.6)

    def draw_capacitors(self, caps):
        """The bootstrap units, the MDAC ring and the sub-ADC units, from the centre out."""
        by_name = {device.name: device for device in caps}
        row = 0.0
        cursor = CENTRE_GAP
        booster = [device for device in caps if "." in device.name]
        subadc = [device for device in caps if device.name.startswith(SUBADC_PREFIXES)]
        suffix = half_of(caps[0])
        mdac = [by_name[prefix + suffix] for prefix in MDAC_ORDER]
        if len(booster) + len(subadc) + len(mdac) != len(caps):
            raise ValueError("a capacitor of the sampler has no place in the floor plan")
        for device in booster:
            macro = cap_macro(device, self.store)
            self.place(macro, cursor - macro.left, row)
            cursor += macro.right - macro.left + 0.6
        size = mdac[0].size["w"] * 1e6
        pitch_x, pitch_y = size + UNIT_PITCH_EXTRA, size + 7.2
        cursor += RING_CLEAR
        dummy = dummy_macro(f"dummy_{self.cell.name}", size, self.store)
        for column in range(len(mdac) + 2):
            x = cursor + 0.6 + column * pitch_x
            for level in range(3):
                active = level == 1 and 0 < column <= len(mdac)
                if active:
                    self.place(cap_macro(mdac[column - 1], self.store, top_riser=False), x, row + pitch_y)
                else:
                    self.cell.add(gdstk.Reference(dummy, (snap(x), snap(row + level * pitch_y))))
        self.tie_ring(dummy, cursor + 0.6, row, pitch_x, pitch_y, len(mdac) + 2)
        self.strap_summing_node(dummy, mdac[0].nets["top"], cursor + 0.6, row + pitch_y, pitch_x, len(mdac))
        cursor += 0.6 + (len(mdac) + 2) * pitch_x
        for device in subadc:
            macro = cap_macro(device, self.store)
            self.place(macro, cursor - macro.left, row)
            cursor += macro.right - macro.left + 0.6

    def strap_summing_node(self, dummy, net, left, bottom, pitch_x, units):
        """The top plates of the MDAC row meet in one TopMetal1 strap above the row, and one riser
        left of the ring takes them down to the channel.

        Each unit reaches the strap through a spur as wide as its plate, and no riser or island
        of the summing node runs beside any unit, so every Cs and Cf unit sees the same wiring.
        """
        pcell = next(reference.cell for reference in dummy.references)
        (x0, y0, x1, y1), = rects(pcell, TOPMETAL1)
        strap_bottom = bottom + y1 + 1.7
        island_x = left - 0.6 - 1.8
        for unit in range(1, units + 1):
            x = left + unit * pitch_x
            box(self.cell, TOPMETAL1, x + x0, bottom + y1 - 0.01, x + x1, strap_bottom + 0.01)
        box(self.cell, TOPMETAL1, island_x - TOPVIA / 2 - 0.42, strap_bottom, left + units * pitch_x + x1,
            strap_bottom + TOP_WIDTH)
        island_y = strap_bottom + TOP_WIDTH / 2
        centred(self.cell, METAL5, island_x, island_y, 0.62)
        centred(self.cell, TOPVIA1, island_x, island_y, TOPVIA)
        self.pins.append(Pin(net, island_x, island_y - 0.31, "metal5"))

    def arrange(self):
        """Places the capacitors and the MOS row, so every pin's x is known before the tracks."""
        caps = [device for device in self.devices if device.kind == "cap"]

        # CAPACITORS, drawn first in a cell of their own with the row's bottom at y = 0
        half_cell, half_pins = self.cell, self.pins
        self.cell, self.pins = gdstk.Cell(half_cell.name + "_capacitors"), []
        self.draw_capacitors(caps)
        self.cap_cell, self.cap_pins = self.cell, self.pins
        self.cell, self.pins = half_cell, half_pins

        # MOS ROW
        width = {}
        for device in self.devices:
            if device.kind != "cap":
                ring = self.ring(device)
                macro = mos_macro(device, self.store, device.kind == "pmos" or ring is not None, ring)
                width[device.name] = macro.right - macro.left
        mos = row_order([device for device in self.devices if device.kind != "cap"], caps, self.cap_pins, width)
        # A switch whose drain is a high-impedance plate net sits under that net's riser, so the
        # net's track stays a few microns long and crosses no other riser.
        anchors = {}
        for device in mos:
            if device.nets["d"] in self.sensitive:
                anchors[device.name] = min(pin.x for pin in self.cap_pins if pin.net == device.nets["d"])
        waiting = sorted((device for device in mos if device.name in anchors), key=lambda device: anchors[device.name])
        cursor = CENTRE_GAP
        self.top = 0.0
        self.last_tie = -TIE_REACH
        for device in [device for device in mos if device.name not in anchors] + [None]:
            while waiting and (device is None or anchors[waiting[0].name] <= cursor + 2.0):
                cursor, self.top = self.place_mos(waiting.pop(0), cursor, self.top)
            if device is not None:
                cursor, self.top = self.place_mos(device, cursor, self.top)
        return self

    def extents(self, shared):
        """The x span of each net's pins, from the centre line for a net that both halves share."""
        spans = {}
        for pin in self.pins + self.cap_pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        return {net: ((0.0 if net in shared else low), high) for net, (low, high) in spans.items()}

    def wire(self, track_of, shared):
        # CHANNEL
        channel_bottom = self.top + CHANNEL_CLEAR
        channel_top = channel_bottom + TRACK_PITCH * (max(list(track_of.values()) + self.shields) + 1)
        self.channel_bottom = channel_bottom
        row = channel_top + CAP_ROW_CLEAR + 2.2
        self.cell.add(gdstk.Reference(self.cap_cell, (0.0, snap(row))))
        self.pins += [Pin(pin.net, pin.x, pin.y + snap(row), pin.layer) for pin in self.cap_pins]

        # RISERS AND TRACKS
        for pin in self.pins:
            y = channel_bottom + TRACK_PITCH * track_of[pin.net]
            if pin.layer == "metal3":
                centred(self.cell, VIA2, pin.x, pin.y, VIA)
                box(self.cell, METAL3, pin.x - STUB / 2, pin.y - VIA_PAD / 2, pin.x + STUB / 2, y + TRACK / 2)
                centred(self.cell, VIA3, pin.x, y, VIA)
            else:
                box(self.cell, METAL5, pin.x - STUB / 2, pin.y, pin.x + STUB / 2, y - TRACK / 2)
                centred(self.cell, VIA4, pin.x, y, VIA)
        self.tracks = {}
        for net, (low, high) in self.extents(shared).items():
            y = channel_bottom + TRACK_PITCH * track_of[net]
            box(self.cell, METAL4, low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
            self.tracks[net] = (low, high, y)

        # SHIELDS
        # Ground lines on both sides of each plate net that the residue or a threshold depends on,
        # joined to the ground track by a Metal5 link near the centre line, where no riser runs.
        ground_y = channel_bottom + TRACK_PITCH * track_of[self.ground]
        reach = max(self.tracks[net][1] for net in self.sensitive if net in self.tracks)
        for index in self.shields:
            y = channel_bottom + TRACK_PITCH * index
            box(self.cell, METAL4, 0.0, y - TRACK / 2, reach + TRACK / 2, y + TRACK / 2)
            centred(self.cell, VIA4, 1.0, y, VIA)
        ends = [channel_bottom + TRACK_PITCH * index for index in self.shields] + [ground_y]
        box(self.cell, METAL5, 1.0 - STUB / 2, min(ends) - TRACK / 2, 1.0 + STUB / 2, max(ends) + TRACK / 2)
        centred(self.cell, VIA4, 1.0, ground_y, VIA)
        return self


def pack_tracks(spans, first):
    """Tracks for the nets by their x spans, lowest free track first (left-edge packing).

    Nets whose spans do not overlap share a track with a gap between them, so a short inner net
    runs beside its neighbours only over its own few microns.
    """
    ends, track_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if low - end >= TRACK_GAP + TRACK:
                ends[index] = high
                break
        else:
            index = len(ends)
            ends.append(high)
        track_of[net] = first + index
    return track_of


def build(schematics, top, folder, probed):
    subcircuits = read_subcircuits(schematics)
    devices = flatten(subcircuits, top)
    ports = subcircuits[top][0]
    for device in devices:
        device.half = half_of(device)
        if not device.half:
            raise ValueError(f"{device.name}: belongs to neither half")
    halves = {side: [device for device in devices if device.half == side] for side in "pn"}
    names = {side: {device.name for device in halves[side]} for side in "pn"}
    if {mirror(name) for name in names["p"]} != names["n"]:
        raise ValueError("the halves of the sampler are not mirror images")
    nets = {side: {net for device in halves[side] for net in device.nets.values()} for side in "pn"}
    shared = nets["p"] & nets["n"]
    for net in nets["n"] - shared:
        if mirror(net) not in nets["p"]:
            raise ValueError(f"net {net} has no mirror in the p half")
    unused = [port for port in ports if port not in nets["p"] | nets["n"]]
    ground = next(device.nets["b"] for device in devices if device.kind == "nmos")
    sensitive = sorted({device.nets["top"] for device in halves["p"] if device.kind == "cap" and "." not in device.name})
    order = [ground]
    shields = []
    for net in sensitive:
        order.append(net)
        shields.append(len(order))
        order.append(None)
    # The boosted gate and the boost capacitor's top plate run next to each other and to a shield,
    # with an empty track before the rest, since an edge coupled into either moves VGS.
    gate = boosted_gate(halves["p"])
    booster = max((device for device in halves["p"] if device.kind == "cap" and "." in device.name),
                  key=lambda device: device.size["w"])
    order += [gate, booster.nets["top"], None]

    store = PcellStore(Path(folder) / "pcells")
    wanted = {(device.kind, json.dumps(mos_params(device) if device.kind != "cap" else cap_params(device)))
              for device in devices}
    mdac_size = next(device for device in devices if device.name.startswith("xcs")).size["w"] * 1e6
    wanted |= {("ptap1", json.dumps(TAP_PARAMS)), ("ntap1", json.dumps(TAP_PARAMS)),
               ("cmim", json.dumps({"w": f"{mdac_size:.4g}u", "l": f"{mdac_size:.4g}u"}))}
    store.make([(kind if kind != "cap" else "cmim", json.loads(params)) for kind, params in sorted(wanted)])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    sampler = gdstk.Cell(top)
    drawn = {}
    for side in "pn":
        ordered = sorted(halves[side], key=lambda device: [d.name for d in halves["p"]].index(
            device.name if side == "p" else mirror(device.name)))
        half = Half(f"{top}_half_{side}", ordered, store)
        half.shields = shields
        half.sensitive = sensitive if side == "p" else [mirror(net) for net in sensitive]
        drawn[side] = half.arrange()

    # TRACKS, packed from the p half and mirrored
    # The phases run the whole half, so each keeps an empty track on either side, and the
    # supply separates them from the inner nodes of the bootstraps, which they would kick.
    spans = {net: span for net, span in drawn["p"].extents(shared).items() if net not in order}
    spans.update({net: (0.0, 2.0) for net in unused})
    supply = sorted(net for net in shared if net in spans and net.startswith("vdd"))
    phases = sorted(net for net in shared if net in spans and net not in supply)
    for net in phases:
        order += [net, None]
    order += supply
    track_of = {net: index for index, net in enumerate(order) if net is not None}
    spans = {net: span for net, span in spans.items() if net not in track_of}
    track_of.update(pack_tracks(spans, len(order)))
    track_of.update({mirror(net): index for net, index in list(track_of.items()) if net not in shared})
    for side in "pn":
        drawn[side].wire(track_of, shared)
    for net in unused:
        y = drawn["p"].channel_bottom + TRACK_PITCH * track_of[net]
        box(drawn["p"].cell, METAL4, 0.0, y - TRACK / 2, 2.0 + TRACK / 2, y + TRACK / 2)
        drawn["p"].tracks[net] = (0.0, 2.0, y)
    sampler.add(gdstk.Reference(drawn["p"].cell))
    sampler.add(gdstk.Reference(drawn["n"].cell, rotation=3.141592653589793, x_reflection=True))

    # LABELS
    for net in list(ports) + list(probed):
        for side, sign in (("p", 1), ("n", -1)):
            if net in drawn[side].tracks:
                low, high, y = drawn[side].tracks[net]
                x = sign * high
                centred(sampler, METAL4_PIN, x, y, TRACK)
                sampler.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))
                break
        else:
            raise ValueError(f"{net} has no track to label")

    library.add(sampler, *sampler.dependencies(True))
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "sampler.gds"))
    parser.add_argument("--schematic", nargs="+", default=[str(ROOT / "cells" / "sampler.spice"),
                                                           str(ROOT / "cells" / "bootstrap.spice")])
    parser.add_argument("--probe", nargs="*", default=["vgp", "vgn", "wellp", "welln"])
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = build(arguments.schematic, "sampler", out.parent, arguments.probe)
    library.write_gds(str(out))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
