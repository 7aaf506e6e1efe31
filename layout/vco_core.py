import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

from schematic import MOS, SchematicError, read_subcircuit

# fingers of each bent resistor, by block and device, and straight where a resistor is not listed
BENDS = {
    "tail": {"r_dly": 6, "r_flt": 56, "r_flc": 48, "r_hta": 16, "r_htb": 16},
    "bank": {"r_h1": 16, "r_h2": 16, "r_h3": 16, "r_h4": 16, "r_h5": 16, "r_h6": 16,
             "r_u0p": 4, "r_u0n": 4, "r_u1p": 4, "r_u1n": 4, "r_u2p": 4, "r_u2n": 4},
}

# the pair is drawn as units of equal fingers in a checkerboard
PAIR_UNITS = 4
PAIR_FINGERS = 4

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005
RESISTORS = ("res", "xres")


class Block(dict):
    """Devices of one schematic, by name, as the drawing uses them."""

    def __init__(self, name, path):
        super().__init__()
        self.name, self.path = name, path

    def __missing__(self, key):
        sys.exit(f"the layout places {key} of {self.name}, and {self.path.relative_to(ROOT)} has no such device")


def block(name, subcircuit):
    """A block's devices, where count is the fingers of a transistor, the bends of a resistor or the units of a
    capacitor. Lower-case nets are local to the block and get its name, upper-case ones are ports of vco_core."""
    path = ROOT / "circuits" / f"{subcircuit}.spice"
    try:
        found = read_subcircuit(path, subcircuit)
    except SchematicError as error:
        sys.exit(f"cannot read the schematic: {error}")
    bends = BENDS.get(name, {})
    for key in bends:
        if key not in found or found[key].kind not in RESISTORS:
            sys.exit(f"BENDS names {key} of {name}, and {path.relative_to(ROOT)} has no such resistor")

    devices = Block(name, path)
    for device in found.values():
        if device.units > 1 and device.kind != "mim":
            sys.exit(f"{', '.join(device.instances)} in {path.relative_to(ROOT)} are parallel units, and only "
                     "capacitors are drawn as units")
        count = device.fingers
        if device.kind == "mim":
            count = device.units
        elif device.kind in RESISTORS:
            count = bends.get(device.name, 1)
        nets = [net if net.isupper() else f"{name}.{net}" for net in device.nets]
        devices[device.name] = dict(name=f"{name}_{device.name}", kind=device.kind, w=device.w, l=device.l,
                                    count=count, nets=nets, instances=device.instances)
    return devices


core, tail, bank = block("core", "colpitts_core"), block("tail", "tail_mirror"), block("bank", "cap_bank")


def check_shared():
    """P and N halves that the drawing builds from one generated cell."""
    for devices, first, second in ((core, "p", "n"), (core, "c1_p", "c1_n"), (core, "c2_p", "c2_n"),
                                   (tail, "mnp", "mnn"), (tail, "mbp", "mbn")):
        one, other = devices[first], devices[second]
        if [one[key] for key in ("kind", "w", "l", "count")] != [other[key] for key in ("kind", "w", "l", "count")]:
            sys.exit(f"{first} and {second} of {devices.name} are drawn from one cell, and the schematic sizes them "
                     "differently")


check_shared()


# device cells from Magic's generators

KIT = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
       "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
       "mim": "sky130_fd_pr__cap_mim_m3_1", "res": "sky130_fd_pr__res_high_po_{:.2f}",
       "xres": "sky130_fd_pr__res_xhigh_po_{:.2f}"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def generator(device, **options):
    """(kit generator, parameters) of one drawn cell."""
    kind = device["kind"]
    if kind in MOS:
        fingers = options.pop("fingers", device["count"])
        params = dict(w=snap(device["w"] / device["count"]), l=device["l"], nf=fingers)
        return KIT[kind], params | options
    if kind == "mim":
        # the generator clips a side to 30 um unless its limit is raised, and both DRC decks take the larger plate
        side = max(30.0, device["w"], device["l"])
        return KIT[kind], dict(w=device["w"], l=device["l"], wmax=side, lmax=side) | options
    legs = device["count"]
    name = KIT[kind].format(device["w"]).replace(".", "p")
    if legs == 1:
        return name, dict(l=device["l"]) | options

    # Magic extracts a bent 0.35 um resistor 4.29 um shorter than its fingers and 0.13 um longer for each
    # finger, and a finger off the 0.01 um grid moves its bends, so the fingers are sized for the schematic's length
    finger = round((device["l"] + 4.29 - 0.13 * legs) / legs, 2)
    if kind == "xres":
        # the x-high poly extracts 3.15 um longer than its fingers, measured on the 16-finger holds alone
        if legs != 16:
            sys.exit(f"{device['name']} is bent {legs} times, and an x-high resistor is sized for 16 fingers only")
        finger = round((device["l"] - 3.15) / legs, 2)
    return name, dict(l=finger, nx=legs, snake=1) | options


def generate(cells):
    """Write every cell with Magic in one batch run and read them back."""
    folder = BUILD / "cells"
    folder.mkdir(parents=True, exist_ok=True)

    # equal cells are generated once, because Magic writes a bent resistor's rpm wrong when it writes the
    # same generated cell a second time
    first = {}
    for name, (kit, params) in cells.items():
        first.setdefault((kit, tuple(params.items())), name)
    lines = ["load warmup", "box 0 0 0 0"]
    for name in first.values():
        kit, params = cells[name]
        values = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [f"load {name}", "box 0 0 0 0", f"set p [sky130::{kit}_defaults]",
                  f"foreach {{key value}} {{{values}}} {{dict set p $key $value}}",
                  f"magic::gencell sky130::{kit} device {{*}}$p", f"gds write {folder / name}.gds"]
    script = BUILD / "cells.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    rc = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=BUILD,
                         capture_output=True, text=True, timeout=600)
    library = {}
    for name in first.values():
        path = folder / f"{name}.gds"
        if run.returncode or not path.exists():
            sys.exit(f"magic did not write {path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        for cell in gdstk.read_gds(path).cells:
            library.setdefault(cell.name, cell)
    for name, (kit, params) in cells.items():
        library[name] = library[first[(kit, tuple(params.items()))]]
    return library


# shapes tagged with nets; a via goes wherever two shapes of one net cross on adjacent metals

LAYER = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "m1": (68, 20),
         "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "m5": (72, 20), "capm": (89, 44), "nwell": (64, 20),
         "boundary": (235, 4)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut layer, cut size, cut space, enclosure (short, long) below and above
CUTS = {"li": ((67, 44), 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
        "m1": ((68, 44), 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
        "m2": ((69, 44), 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
        "m3": ((70, 44), 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
        "m4": ((71, 44), 0.8, 0.8, (0.19, 0.19), (0.31, 0.31))}


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def __and__(self, other):
        x0, y0, x1, y1 = max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1)
        return Box(x0, y0, x1, y1) if x0 < x1 - 1e-6 and y0 < y1 - 1e-6 else None

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = []      # (layer, net, Box) drawn here
        self.terminals = []  # (layer, net, Box) inside device cells
        self.labels = []
        self.placed = set()

    def place(self, device):
        self.placed.add(device["name"])
        return device

    def box(self, layer, net, x0, y0, x1, y1):
        shape = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        self.wires.append((layer, net, shape))
        return shape

    def hline(self, layer, net, y, x0, x1, width=0.4):
        return self.box(layer, net, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, net, x, y0, y1, width=0.4):
        return self.box(layer, net, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, net, x, y):
        self.labels.append((layer, net, snap(x), snap(y)))

    def vias(self):
        """A via array wherever a drawn shape crosses a shape of the same net one metal below or above."""
        by_layer = {}
        for layer, net, shape in self.wires + self.terminals:
            by_layer.setdefault(layer, []).append((net, shape, (layer, net, shape) in self.terminals))
        made, cuts = set(), {}
        for lower, upper in zip(METALS, METALS[1:]):
            for net, top, top_fixed in by_layer.get(upper, []):
                for other, bottom, bottom_fixed in by_layer.get(lower, []):
                    if other != net or (top_fixed and bottom_fixed):
                        continue
                    overlap = top & bottom
                    key = (lower, overlap and (overlap.x0, overlap.y0, overlap.x1, overlap.y1))
                    if overlap and key not in made and not any(overlap & done for done in cuts.get(lower, [])):
                        made.add(key)
                        cuts.setdefault(lower, []).append(overlap.grown(0.2))
                        self.via(lower, overlap)

    def via(self, lower, area):
        layer, size, space, below, above = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        wide = area.width >= area.height
        margin = below[0] if min(area.width, area.height) >= size + 2 * below[0] else 0
        columns = max(1, int((area.width - 2 * margin + space) // (size + space) + 1e-6))
        rows = max(1, int((area.height - 2 * margin + space) // (size + space) + 1e-6))
        x0 = snap(area.cx - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(area.cy - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), *layer))
        cuts = Box(x0, y0, x0 + columns * size + (columns - 1) * space, y0 + rows * size + (rows - 1) * space)
        for metal, (short, long) in ((lower, below), (upper, above)):
            pad = cuts.grown(long, short) if wide else cuts.grown(short, long)
            self.cell.add(gdstk.rectangle((snap(pad.x0), snap(pad.y0)), (snap(pad.x1), snap(pad.y1)), *LAYER[metal]))

    def write(self, path):
        self.vias()
        for layer, net, shape in self.wires:
            self.cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), *LAYER[layer]))
        for layer, net, x, y in self.labels:
            number = LAYER[layer][0]
            self.cell.add(gdstk.Label(net, (x, y), layer=number, texttype=5))
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


# placed device cells and their terminals

class Device:
    """A generated cell, mirrored about its own y axis if asked, with its shapes; put() moves it into place."""

    def __init__(self, layout, cell, mirror=False):
        self.layout, self.cell, self.mirror, self.dx, self.dy = layout, cell, mirror, 0.0, 0.0
        self.shapes = {}
        for polygon in cell.copy(cell.name + "_flat").flatten().polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = Box(-x1, y0, -x0, y1) if mirror else Box(x0, y0, x1, y1)
            self.shapes.setdefault((polygon.layer, polygon.datatype), []).append(box)
        everything = [box for boxes in self.shapes.values() for box in boxes]
        self.box = Box(min(b.x0 for b in everything), min(b.y0 for b in everything),
                       max(b.x1 for b in everything), max(b.y1 for b in everything))

    def layer(self, name):
        return self.shapes.get(LAYER[name], [])

    def boxes(self):
        yield self.box
        for boxes in self.shapes.values():
            yield from boxes

    def put(self, x, y):
        dx, dy = snap(x - self.box.x0), snap(y - self.box.y0)
        moved = {id(box): box for box in self.boxes()}
        for box in moved.values():
            box.x0, box.x1, box.y0, box.y1 = box.x0 + dx, box.x1 + dx, box.y0 + dy, box.y1 + dy
        self.dx, self.dy = self.dx + dx, self.dy + dy
        return self

    def draw(self):
        self.layout.cell.add(gdstk.Reference(self.cell, (self.dx, self.dy), rotation=math.pi if self.mirror else 0,
                                             x_reflection=self.mirror))

    def terminal(self, layer, net, box):
        self.layout.terminals.append((layer, net, box))


class Mos(Device):
    """Columns of source and drain (m1), gate contacts (m1) and the guard ring's metal, found in the generated cell."""

    def __init__(self, layout, cell, mirror=False):
        super().__init__(layout, cell, mirror)
        taps = self.layer("tap")
        self.ring = Box(min(b.x0 for b in taps), min(b.y0 for b in taps), max(b.x1 for b in taps), max(b.y1 for b in taps))
        self.shapes["ring"] = [self.ring]
        inner = self.ring.grown(-0.2)
        self.rows = sorted((b for b in self.layer("diff") if b & inner), key=lambda b: b.y0)
        self.columns, self.pads, self.ring_metal = [[] for _ in self.rows], [], []
        for metal in self.layer("m1"):
            if not metal & inner or any(metal & tap for tap in taps):
                self.ring_metal.append(metal)
                continue
            row = min(range(len(self.rows)), key=lambda n: abs(self.rows[n].cy - metal.cy))
            if self.rows[row].y0 - 0.05 <= metal.cy <= self.rows[row].y1 + 0.05:
                if not any(abs(metal.cx - other.cx) < 0.01 for other in self.columns[row]):
                    self.columns[row].append(metal)
            elif not any(abs(metal.cx - other.cx) < 0.01 and abs(metal.cy - other.cy) < 0.01 for other in self.pads):
                self.pads.append(metal)
        for row in self.columns:
            row.sort(key=lambda b: b.cx)


class Mim(Device):
    def __init__(self, layout, cell, mirror=False):
        super().__init__(layout, cell, mirror)
        self.plate = self.layer("capm")[0]
        self.top = [b for b in self.layer("m4") if b & self.plate][0]
        self.strip = [b for b in self.layer("m4") if not b & self.plate][0]
        self.bottom = self.layer("m3")[0]

    def connect(self, top, bottom):
        self.terminal("m4", top, self.top)
        self.terminal("m4", bottom, self.strip)


class Resistor(Device):
    """A generated resistor, straight or bent, and its two end contacts."""

    def __init__(self, layout, cell, mirror=False):
        super().__init__(layout, cell, mirror)
        pads, self.metal = self.layer("m1"), "m1"
        if not pads:
            # the bent cell stops at li, so the macro draws m1 over its end contacts
            taps = self.layer("tap")
            pads, self.metal = [b for b in self.layer("li") if not any(b & tap for tap in taps)], "li"
        self.ends = sorted(pads, key=lambda b: (round(b.cx, 2), b.cy))

    def connect(self, first, last):
        self.terminal(self.metal, first, self.ends[0])
        self.terminal(self.metal, last, self.ends[1])


# a device with its m2 straps, and m3 stubs up to the m4 tracks of the channel above its row

STRAP = 0.34
STEP = 0.74
PITCH = 0.7


class Macro:
    """A device, the m2 straps of its nets and the m1 that reaches them; put() places it by its footprint."""

    def __init__(self, layout, device):
        self.layout, self.device = layout, device

    def plan(self):
        return [], []

    def footprint(self, straps):
        nets = list(dict.fromkeys(net for net, _ in straps))
        box = self.device.box
        below = min([y - STRAP / 2 for _, y in straps] + [box.y0])
        width = max(box.width, len(nets) * PITCH + 0.2)
        return Box(box.cx - width / 2, below - 0.1, box.cx + width / 2, box.y1)

    def width(self):
        self.device.put(0, 0)
        return self.footprint(self.plan()[0]).width

    def put(self, x, y):
        self.device.put(0, 0)
        area = self.footprint(self.plan()[0])
        self.device.put(x - area.x0, y - area.y0)
        self.device.draw()
        straps, extensions = self.plan()
        self.area = area = self.footprint(straps)
        for net, level in straps:
            self.layout.box("m2", net, area.x0 + 0.1, level - STRAP / 2, area.x1 - 0.1, level + STRAP / 2)
        for net, box in extensions:
            self.layout.box("m1", net, box.x0, box.y0, box.x1, box.y1)
        nets = list(dict.fromkeys(net for net, _ in sorted(straps, key=lambda strap: strap[1])))
        sign = -1 if self.device.mirror else 1
        return [(net, snap(area.cx + sign * (index - (len(nets) - 1) / 2) * PITCH), min(y for n, y in straps if n == net) - STRAP / 2)
                for index, net in enumerate(nets)]


class MosMacro(Macro):
    """Bands of m2 over the diffusion, or straps below the ring where the device is too narrow for them."""

    def __init__(self, layout, cell, columns, gate, body=None, mirror=False):
        super().__init__(layout, Mos(layout, cell, mirror))
        device = self.device
        self.gate, self.body, self.nets = gate, body, []
        for number, row in enumerate(device.columns):
            nets = [columns(number, index) if callable(columns) else columns[index % len(columns)] for index in range(len(row))]
            self.nets.append(nets)
            for column, net in zip(row, nets):
                device.terminal("m1", net, column)
        for pad in device.pads:
            device.terminal("m1", gate, pad)
        self.side = min((metal for metal in device.ring_metal if metal.height > metal.width), key=lambda b: b.x0, default=None)
        if body:
            device.terminal("m1", body, self.side)
        self.well = device.layer("nwell") and device.layer("nwell")[0]

    def plan(self):
        device, straps, extensions = self.device, [], []
        below = device.ring.y0 - 0.45
        for row, columns, nets in zip(device.rows, device.columns, self.nets):
            distinct = list(dict.fromkeys(nets))
            if row.height >= 0.9:
                wanted = 2 if row.height < 3 else 3 if row.height < 7 else 4
                bands = distinct * max(1, round(wanted / len(distinct)))
                step = row.height / len(bands)
                straps += [(net, row.y0 + (index + 0.5) * step) for index, net in enumerate(bands)]
                continue
            for net in distinct:
                straps.append((net, below))
                for column in (c for c, n in zip(columns, nets) if n == net):
                    extensions.append((net, Box(column.x0, below - STRAP / 2, column.x1, column.y1)))
                below -= STEP
        straps += [(self.gate, level) for level in sorted({round(pad.cy, 3) for pad in device.pads})]
        if self.body:
            straps.append((self.body, below))
            extensions.append((self.body, Box(self.side.x0, below - STRAP / 2, self.side.x1, self.side.y1)))
        return straps, extensions


class ResistorMacro(Macro):
    def __init__(self, layout, cell, first, last, mirror=False):
        super().__init__(layout, Resistor(layout, cell, mirror))
        self.device.connect(first, last)
        self.first, self.last = first, last

    def plan(self):
        low, high = self.device.ends
        pads = [(self.first, low), (self.last, high)] if self.device.metal == "li" else []
        return [(self.first, low.cy - 0.5), (self.last, high.cy + 0.5)], pads


class MimMacro(Macro):
    """A capacitor in a row: its top plate rises on m4 to the lowest track above, its bottom plate on an m3 stub."""

    def __init__(self, layout, cell, top, bottom, mirror=False):
        super().__init__(layout, Mim(layout, cell, mirror))
        self.device.terminal("m4", top, self.device.top)
        self.top, self.bottom = top, bottom

    def put(self, x, y):
        self.device.put(x, y)
        self.device.draw()
        self.area = self.device.box
        strip = self.device.strip
        return [(self.bottom, strip.cx, strip.y0 + 1, "m3"), (self.top, self.device.top.cx, self.device.top.cy, "m4")]


class Stack:
    """Rows of macros from the bottom up. Each row's stubs end on m4 tracks in the channel above it, and m3 spines
    in the margins join the tracks of a net that has several, or that leaves the stack."""

    def __init__(self, layout, x, y, width):
        self.layout, self.x, self.y, self.width = layout, x, y, width
        self.channels = []

    def row(self, macros, gap=0.8, first=(), center=False, risers=()):
        """macros may hold numbers, empty widths. risers: (net, x, y) stubs that come up from below the row."""
        x, stubs, placed = self.x, list(risers), []
        if center:
            widths = [macro if isinstance(macro, float) else macro.width() for macro in macros]
            x = self.x + (self.width - sum(widths) - gap * (len(macros) - 1)) / 2
        for macro in macros:
            if isinstance(macro, float):
                x += macro + gap
                continue
            stubs += macro.put(x, self.y)
            placed.append(macro)
            x = macro.area.x1 + gap
        if x - gap > self.x + self.width + 0.01:
            sys.exit(f"a row is {x - gap - self.x:.1f} um wide, more than {self.width}")
        wells = [macro for macro in placed if getattr(macro, "well", None)]
        for one, other in zip(wells, wells[1:]):
            if placed.index(other) == placed.index(one) + 1 and one.body == other.body:
                self.layout.box("nwell", one.body, one.well.x1 - 0.5, max(one.well.y0, other.well.y0),
                                other.well.x0 + 0.5, min(one.well.y1, other.well.y1))
        stubs = [stub if len(stub) == 4 else (*stub, "m3") for stub in stubs]
        top = max(macro.area.y1 for macro in placed)
        nets = list(dict.fromkeys([n for n in first if any(s[0] == n for s in stubs)] + [s[0] for s in stubs]))
        level = {net: snap(top + 0.6 + index * PITCH) for index, net in enumerate(nets)}
        for net, x, y, layer in stubs:
            if layer == "m4" and nets[0] != net:
                sys.exit(f"{net} rises on m4 and must be the first track of its channel")
            self.layout.vline(layer, net, x, y, level[net] + 0.2)
        self.channels.append((level, stubs))
        self.y = snap(top + 0.6 + len(nets) * PITCH + 0.6)

    def close(self, fixed, ports=(), exits=(), reach=None):
        """Tracks and spines. fixed: {net: [x]} spines shared with other blocks; other nets with tracks in several
        channels, or named in ports, get spines outside them. exits: (net, x, level) leaves the top channel at x,
        where the top row has no stub, up to level; reach: {net: level} extends a net's spines beyond the stack."""
        reach = reach or {}
        count = {}
        for level, _ in self.channels:
            for net in level:
                count[net] = count.get(net, 0) + 1
        self.spines = {net: list(xs) for net, xs in fixed.items() if net in count}
        used = [x for xs in fixed.values() for x in xs]
        outer = {True: min(used + [self.x]) - 1.0, False: max(used + [self.x + self.width]) + 1.0}
        for net in sorted(net for net in count if (count[net] > 1 or net in ports) and net not in fixed):
            xs = [x for _, stubs in self.channels for n, x, _, _ in stubs if n == net]
            left = sum(xs) / len(xs) < self.x + self.width / 2
            self.spines[net] = [snap(outer[left])]
            outer[left] += -PITCH if left else PITCH
        top_level = self.channels[-1][0]
        for number, (level, stubs) in enumerate(self.channels):
            for net, y in level.items():
                xs = [x for n, x, _, _ in stubs if n == net] + self.spines.get(net, [])
                xs += [x for n, x, _ in exits if n == net and number == len(self.channels) - 1]
                self.layout.hline("m4", net, y, min(xs) - 0.3, max(xs) + 0.3)
        for net, x, target in exits:
            self.layout.vline("m3", net, x, top_level[net] - 0.2, self.y)
            self.layout.vline("m3", net, x, self.y - 0.5, target, 1.0)
        self.exits = {net: x for net, x, _ in exits}
        for net, xs in self.spines.items():
            levels = [level[net] for level, _ in self.channels if net in level] + list(reach.get(net, []))
            for x in xs:
                self.layout.vline("m3", net, x, min(levels) - 0.5, max(levels) + 0.5)
        return self.spines


def opposite(net):
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]] if net[-2:] in ("_P", "_N") else net


def colpitts(layout, cells, y):
    """The pair in a checkerboard of units with a dummy finger at each end of a row, between the Colpitts capacitors."""
    boundary = Mos(layout, cells["pair_unit"]).layer("boundary")[0]
    pitch_x, pitch_y = boundary.width, boundary.height
    end = Mos(layout, cells["pair_dummy"]).layer("boundary")[0].width
    edges = [-2 * pitch_x - end] + [(index - 2) * pitch_x for index in range(5)] + [2 * pitch_x + end]
    left = edges[0]
    kinds = {(1, 1): "A", (2, 1): "B", (3, 1): "A", (4, 1): "B", (1, 0): "B", (2, 0): "A", (3, 0): "B", (4, 0): "A"}
    nets = {"A": layout.place(core["p"])["nets"][:3], "B": layout.place(core["n"])["nets"][:3], "D": ("VSS", "VSS", "VSS")}
    straps = {}
    for column in range(6):
        for row in range(2):
            kind = kinds.get((column, row), "D")
            drain, gate, source = nets[kind]
            unit = Mos(layout, cells["pair_dummy" if kind == "D" else "pair_unit"])
            own = unit.layer("boundary")[0]
            unit.put(edges[column] + unit.box.x0 - own.x0, y + row * pitch_y + unit.box.y0 - own.y0)
            unit.draw()
            for index, metal in enumerate(unit.columns[0]):
                unit.terminal("m1", source if index % 2 == 0 else drain, metal)
            for pad in unit.pads:
                unit.terminal("m1", gate, pad)
            for metal in unit.ring_metal:
                unit.terminal("m1", "VSS", metal)
            x0, x1 = edges[column] + 0.25, edges[column + 1] - 0.25
            if kind == "D":
                x0, x1 = (x0 - 0.5, x1) if column == 0 else (x0, x1 + 0.5)
                layout.vline("m3", "VSS", (x0 + x1) / 2, y - 4.4, y + 2 * pitch_y - 0.3, 0.6)
            band = unit.rows[0]
            levels = [(gate, pad.cy) for pad in unit.pads[:1] + unit.pads[-1:]]
            levels += [(net, band.y0 + (index + 0.5) * band.height / 3) for index, net in enumerate((source, drain, source))]
            for net, level in levels:
                straps.setdefault((column, net), []).append(layout.hline("m2", net, level, x0, x1, STRAP))
    for x in edges:
        layout.vline("m1", "VSS", x, y + 0.025, y + 2 * pitch_y - 0.025, 0.23)

    # drains up to the tank tracks, sources down to the source tracks, on four m3 buses a column
    bottom, top = y, y + 2 * pitch_y
    source_level = {"SRC_P": snap(bottom - 1.2), "SRC_N": snap(bottom - 2.8)}
    tank_level = {"TANK_P": snap(top + 1.2), "TANK_N": snap(top + 2.8)}
    order = ["TANK_P", "TANK_N", "SRC_P", "SRC_N"]
    reach = {}
    for column in range(1, 5):
        names = order if column < 3 else [opposite(net) for net in reversed(order)]
        for index, net in enumerate(names):
            x = edges[column] + pitch_x / 2 + (index - 1.5) * 0.7
            ys = [strap.cy for strap in straps[(column, net)]]
            if net in tank_level:
                layout.vline("m3", net, x, min(ys) - 0.2, tank_level[net] + 0.5, 0.36)
            else:
                layout.vline("m3", net, x, source_level[net] - 0.5, max(ys) + 0.2, 0.36)
            reach.setdefault(net, []).append(x)

    # colpitts capacitors, strips on the outer side
    edge = left - 3.5
    found = {}
    for side in (1, -1):
        suffix = "P" if side == 1 else "N"
        first, second = layout.place(core[f"c1_{suffix.lower()}"]), layout.place(core[f"c2_{suffix.lower()}"])
        tank, source = first["nets"]
        c1 = Mim(layout, cells["c1"], mirror=side == 1)
        c2 = [Mim(layout, cells["c2"], mirror=side == 1) for _ in range(second["count"])]
        c2_top = source_level["SRC_P"] + 2.2
        x = edge - c2[0].box.width if side == 1 else -edge
        c2[0].put(x, c2_top - c2[0].box.height)
        for lower, upper in zip(c2[1:], c2):
            lower.put(x, upper.box.y0 - 1.6 - lower.box.height)
        c1.put(c2[0].box.x0 + 4 if side == 1 else c2[0].box.x1 - 4 - c1.box.width, c2_top + 1.6)
        for device in [c1] + c2:
            device.draw()
        c1.connect(tank, source)
        for device in c2:
            device.connect(*second["nets"])
        layout.box("m4", source, c1.strip.x0, c2[0].top.y1 - 0.5, c1.strip.x1, c1.strip.y0 + 0.5)
        for lower, upper in zip(c2[1:], c2):
            layout.box("m4", source, upper.top.cx - 2, lower.top.y1 - 0.5, upper.top.cx + 2, upper.top.y0 + 0.5)
        far = reach[tank]
        layout.hline("m4", tank, tank_level[tank], *sorted([c1.top.cx, max(far) + 0.3 if side == 1 else min(far) - 0.3]), 1.0)
        far = reach[source]
        layout.hline("m4", source, source_level[source], *sorted([c2[0].top.cx, max(far) + 0.3 if side == 1 else min(far) - 0.3]), 1.0)
        for device in c2:
            layout.hline("m4", "VSS", device.strip.cy, *sorted([device.strip.cx, -side * (SPINES["VSS"] + 0.4)]), 1.0)
        found[suffix] = c1
    layout.hline("m4", "VSS", y - 4.4, left + 0.6, -left - 0.6, 0.6)
    found["levels"] = dict(source_level, VSS=snap(y - 4.4))
    found["bottom"] = c2[-1].box.y0
    found["lane"] = snap(-(left + edge) / 2)
    return found


# cells to generate, and macros from the schematics

def body_of(device):
    return device["nets"][3] if device["kind"].startswith("pfet") or device["count"] >= 2 else None


def options(device):
    found = {"viagl": 100} if body_of(device) else {}
    if device["w"] / device["count"] < 0.9:
        found["botc"] = 0
    return found


def wanted_cells():
    unit = dict(core["p"], w=core["p"]["w"] / PAIR_UNITS, count=PAIR_FINGERS)
    cells = {"pair_unit": generator(unit, viagl=100, viagr=100),
             "pair_dummy": generator(dict(unit, w=unit["w"] / PAIR_FINGERS, count=1), viagl=100, viagr=100),
             "c1": generator(core["c1_p"]), "c2": generator(core["c2_p"]),
             "tail_mn": generator(tail["mnp"], fingers=2 * tail["mnp"]["count"], viagl=100),
             "tail_mb": generator(tail["mbp"], m=2, viagl=100)}
    for devices in (tail, bank):
        for name, device in devices.items():
            if name not in ("mnp", "mnn", "mbp", "mbn"):
                cells[device["name"]] = generator(device, **(options(device) if device["kind"] in MOS else {}))
    return cells


def macro(layout, cells, device, mirror=False):
    nets, cell = layout.place(device)["nets"], cells[device["name"]]
    if device["kind"] in RESISTORS:
        return ResistorMacro(layout, cell, nets[0], nets[1], mirror)
    if device["kind"] == "mim":
        return MimMacro(layout, cell, nets[0], nets[1], mirror)
    drain, gate, source, _ = nets
    return MosMacro(layout, cell, [source, drain], gate, body_of(device), mirror)


def interleaved(first, second):
    """Drain columns of two devices that share source and gate, in the order ABBA, swapped on the second row."""
    def nets(row, index):
        if index % 2 == 0:
            return "VSS"
        return first if ((index // 2) % 4 in (0, 3)) != (row == 1) else second
    return nets


# a number is an empty width, which keeps the small capacitors' plates clear of their neighbours' m3
TAIL_ROWS = [
    "pbn pbp bbn bbs bbp bbq bon bop ybn ybp yln ylp ymn ymp pin pip dlr d1n d1p d2n d2p dl2r e1n e1p e2n e2p d3n d3p w1n w1p w2p w2n pdoff paoff ndoff dsw rs",
    "gnn gnp gno gbn gbp gbo gps gpf r_dly c_dly dummy ref pres pre pa pds hn",
    "nd ne pb pd bc bcs cap r_dl2 1.5 c_dl2 1.5 ysn ydn1 ydn2 csn cdn1 cdn2 ysp ydp1 ydp2 csp cdp1 cdp2",
    "pn pns pc pcs bns 1.5 c_pdk 1.5 r_hta r_htb",
]


def tail_stack(layout, cells, x, y, width):
    """The bias rows, the two interleaved mirrors and the cascodes, P half left and N half right."""
    stack = Stack(layout, x, y, width)
    for names in TAIL_ROWS:
        parts = [float(name) if name[0].isdigit() else macro(layout, cells, tail[name]) for name in names.split()]
        # a capacitor's top plate rises on m4, so its net takes the first track of the channel
        stack.row(parts, gap=0.6, first=["tail.dly", "tail.dl2", "tail.pd"])
    mirrors = {}
    for name, first, second in (("tail_mb", "mbp", "mbn"), ("tail_mn", "mnp", "mnn")):
        one, other = layout.place(tail[first]), layout.place(tail[second])
        mirrors[name] = MosMacro(layout, cells[name], interleaved(one["nets"][0], other["nets"][0]), one["nets"][1], "VSS")

    # boost mirror on the centre line, so dbp and dbn take spines on their own sides
    boost, filters = mirrors["tail_mb"], [macro(layout, cells, tail[name]) for name in ("r_flt", "r_flc")]
    empty = max(0.0, width / 2 - filters[0].width() - 2 * 0.8 - boost.width() / 2)
    stack.row([filters[0], empty, boost, filters[1]])

    # the vbn diode beside the legs it sets, and an empty width as wide on the other side keeps the legs centred
    diode = [macro(layout, cells, tail["bn"]), macro(layout, cells, tail["bnc"])]
    spare = sum(part.width() for part in diode) + 0.8
    stack.row(diode + [macro(layout, cells, tail["cbp"]), macro(layout, cells, tail["cnp"]), mirrors["tail_mn"],
                       macro(layout, cells, tail["cnn"], mirror=True), macro(layout, cells, tail["cbn"], mirror=True), spare],
              center=True)
    return stack


# bank: unit capacitors in rows beside the switches, tank plates joined on m5

WIDTH = 108.0
SPINES = {"VSS": WIDTH / 2 + 1.0, "VDD": WIDTH / 2 + 1.7, "PWR": WIDTH / 2 + 2.4}
CORRIDOR = 6.5
RISERS = ["gp", "s2p", "s1p", "s0p", "on2", "on1", "VSS", "on0", "s0n", "s1n", "s2n", "gn"]


def riser_x(net):
    return snap((RISERS.index(net) - (len(RISERS) - 1) / 2) * PITCH)


def tab(layout, net, mim, x=None):
    """An m4 tab below the top plate, where a via to m5 clears the plate's own cuts."""
    x = mim.top.cx if x is None else x
    return layout.box("m4", net, x - 0.6, mim.top.y0 - 1.6, x + 0.6, mim.top.y0)


def jumper(layout, net, lower, upper):
    """m4 between the top plates of two capacitors, one above the other."""
    x0, x1 = max(lower.top.x0, upper.top.x0), min(lower.top.x1, upper.top.x1)
    if x1 - x0 < 1.6:
        sys.exit(f"the plates of {lower.cell.name} and {upper.cell.name} overlap by {x1 - x0:.2f} um only")
    middle = (x0 + x1) / 2
    layout.box("m4", net, middle - 0.6, lower.top.y1 - 0.3, middle + 0.6, upper.top.y0 + 0.3)


def bank_array(layout, cells, y):
    """Returns the risers for the stack above, the tabs of the lowest capacitors and the top of the array.
    Capacitors above the lowest row reach it through m4 jumpers."""
    risers, slots, below, columns = [], {}, {}, {-1: [], 1: []}
    unit_box = Mim(layout, cells[bank["c_u0p"]["name"]]).box
    slot, rise = unit_box.width + 1.82, unit_box.height + 2.08
    for level, (switch, unit) in enumerate((("s2", "c_u2"), ("s1", "c_u1"), ("s0", "c_u0"))):
        center = y + rise * level + rise / 2
        device = layout.place(bank[switch])
        drain, gate, source, body = device["nets"]
        part = MosMacro(layout, cells[device["name"]], [source, drain], gate, body)
        part.device.put(0, 0)
        part.device.put(-part.device.box.width / 2, center - part.device.box.height / 2)
        part.device.draw()
        straps, extensions = part.plan()
        for net, level_y in straps:
            layout.hline("m2", net, level_y, -CORRIDOR + 0.1, CORRIDOR - 0.1, STRAP)
        for net, box in extensions:
            layout.box("m1", net, box.x0, box.y0, box.x1, box.y1)
        for net in dict.fromkeys(net for net, _ in straps):
            lowest = min(level_y for n, level_y in straps if n == net)
            if net != "VSS" or level == 0:
                risers.append((net, riser_x(net.split(".")[-1]), lowest - STRAP / 2))
        for side, suffix in ((-1, "p"), (1, "n")):
            capacitor = layout.place(bank[f"{unit}{suffix}"])
            tank, node = capacitor["nets"]
            count = capacitor["count"]
            if columns[side] and count > columns[side][-1]:
                sys.exit(f"{unit}{suffix} has {count} capacitors over a row of {columns[side][-1]}, and every row of "
                         "the bank must be as wide as the one above it")
            columns[side].append(count)
            band = min((level_y for net, level_y in straps if net == node), key=lambda level_y: abs(level_y - center))
            mims = []
            for index in range(count):
                mim = Mim(layout, cells[capacitor["name"]], mirror=side == 1)
                edge = side * (CORRIDOR + index * slot)
                mim.put(edge - mim.box.width if side < 0 else edge, center - mim.box.height / 2)
                mim.draw()
                mims.append(mim)
                if level == 0:
                    slots[(side, index)] = [tab(layout, tank, mim)]
                else:
                    jumper(layout, tank, below[(side, index)], mim)
                below[(side, index)] = mim
            inner = mims[0].bottom
            near = inner.x1 - 0.8 if side < 0 else inner.x0 + 0.8
            layout.box("m3", node, near, band - 1, side * (abs(riser_x(RISERS[0])) + 0.55), band + 1)
            for outer, nearer in zip(mims[1:], mims):
                a, b = sorted([outer.bottom.x1 - 0.5, nearer.bottom.x0 + 0.5]) if side < 0 else sorted([nearer.bottom.x1 - 0.5, outer.bottom.x0 + 0.5])
                layout.box("m3", node, a, band - 1, b, band + 1)
    top = y + 3 * rise

    for side, suffix in ((-1, "p"), (1, "n")):
        trim_cap, coupling_cap = layout.place(bank[f"c_t{suffix}"]), layout.place(bank[f"c_v{suffix}"])
        tank = trim_cap["nets"][0]

        # trim flush with the outer column, so that a smaller trim keeps its jumper from that column
        outer, inner = below[(side, columns[side][0] - 1)], below[(side, columns[side][1] - 1)]
        trim = Mim(layout, cells[trim_cap["name"]], mirror=side < 0)
        edge = max(abs(outer.box.x0), abs(outer.box.x1))
        room = edge - max(abs(inner.box.x0), abs(inner.box.x1)) - 1.82
        if trim.box.width > room:
            sys.exit(f"the trim capacitor is {trim.box.width:.2f} um wide, and the bank has {room:.2f} um for it")
        trim.put(-edge if side < 0 else edge - trim.box.width, y + rise + 1.0)
        trim.draw()
        jumper(layout, tank, outer, trim)
        layout.hline("m4", "VSS", trim.strip.cy, *sorted([trim.strip.cx, side * (SPINES["VSS"] + 0.4)]), 1.0)
        coupling = Mim(layout, cells[coupling_cap["name"]], mirror=side > 0)
        coupling.put(-CORRIDOR - coupling.box.width if side < 0 else CORRIDOR, max(top, trim.box.y1) + 1.5)
        coupling.draw()
        jumper(layout, coupling_cap["nets"][0], below[(side, 0)], coupling)
        gate = coupling_cap["nets"][1]
        level_y = coupling.bottom.cy
        near = coupling.bottom.x1 - 0.8 if side < 0 else coupling.bottom.x0 + 0.8
        riser = riser_x(gate.split(".")[-1])
        layout.box("m3", gate, near, level_y - 1, riser - side * 0.2, level_y + 1)
        risers.append((gate, riser, level_y - 1))
    return risers, slots, coupling.box.y1


def tank_bus(layout, slots, level):
    """m5 from each column of tabs down to one bus a side, at level."""
    for (side, _), tabs in slots.items():
        net = "TANK_P" if side < 0 else "TANK_N"
        layout.vline("m5", net, tabs[0].cx, level - 0.8, max(tab.y1 for tab in tabs), 1.6)
    for net, sign in (("TANK_P", -1), ("TANK_N", 1)):
        xs = [tabs[0].cx for (side, _), tabs in slots.items() if side == sign]
        layout.hline("m5", net, level, min(xs) - 0.8, max(xs) + 0.8, 1.6)


BANK_ROWS = [
    "r_h1 r_h2 r_h3 r_h4 r_h5 r_h6",
    "pbn pbp pdn pdp grt r_grf grb c12 d09t r_d09a r_d09b d09b",
    "grd",
    "i0n i0p i1n i1p i2n i2p b0n b0p b1n b1p b2n b2p",
]


def bank_stack(layout, cells, x, y, width, risers):
    """Varactors and the switch bias resistors beside the risers, then the hold divider and the logic."""
    stack = Stack(layout, x, y, width)
    half = ["vp", "r_gp", "r_u2p", "r_u1p", "r_u0p"]
    left = [macro(layout, cells, bank[name]) for name in half]
    right = [macro(layout, cells, bank[name.replace("p", "n")], mirror=True) for name in reversed(half)]
    stack.row(left + [2 * abs(riser_x(RISERS[0])) + 1.2] + right, center=True, risers=risers)
    for names in BANK_ROWS:
        stack.row([macro(layout, cells, bank[name]) for name in names.split()], gap=0.6)
    return stack


# the whole core

FIXED = {"VSS": [-SPINES["VSS"], SPINES["VSS"]], "VDD": [-SPINES["VDD"], SPINES["VDD"]], "PWR": [-SPINES["PWR"]]}


def lowest(stack, net):
    return min(level[net] for level, _ in stack.channels if net in level)


def highest(stack, net):
    return max(level[net] for level, _ in stack.channels if net in level)


def draw(cells):
    layout = Layout("vco_core")
    middle = colpitts(layout, cells, 0.0)

    # bank above the colpitts capacitors, its tank bus level with their tabs
    c1 = [middle["P"], middle["N"]]
    bus = snap(c1[0].top.y1 + 0.8)
    risers, slots, top = bank_array(layout, cells, max(mim.box.y1 for mim in c1) + 2.5)

    # each tab of C1 sits under the nearest m5 column of the bank, because a via4 on a column that only
    # grazes the tab would notch its m4
    tabs = []
    for side, net, mim in zip((-1, 1), ("TANK_P", "TANK_N"), c1):
        columns = [found[0].cx for (where, _), found in slots.items() if where == side]
        columns = [x for x in columns if mim.top.x0 + 0.6 <= x <= mim.top.x1 - 0.6] or [mim.top.cx]
        x = min(columns, key=lambda column: abs(column - mim.top.cx))
        tabs.append(layout.box("m4", net, x - 0.6, mim.top.y1, x + 0.6, mim.top.y1 + 1.6))
        slots[(side, "c1")] = [tabs[-1]]
    tank_bus(layout, slots, bus)
    bank_part = bank_stack(layout, cells, -WIDTH / 2, top + 2, WIDTH, risers)

    # tail below, built once to find its height
    trial = tail_stack(Layout("trial"), cells, -WIDTH / 2, 0, WIDTH)
    tail_part = tail_stack(layout, cells, -WIDTH / 2, middle["bottom"] - 3 - trial.y, WIDTH)

    levels = middle["levels"]
    strips = [shape.cy for layer, net, shape in layout.wires if layer == "m4" and net == "VSS"]
    reach = {net: [lowest(bank_part, net)] for net in FIXED}
    reach["VSS"] += strips
    tail_ports = ["IREF", "PWR", "BOOST", "BYPASS", "VBN", "VBC", "VDD", "VSS"]
    bank_ports = ["CODE0", "CODE1", "CODE2", "VTUNE", "PWR", "VDD", "VSS"]
    # the sources rise midway between the pair and the C2 stacks, VSS beside the pair
    lane = middle["lane"]
    exits = [("SRC_P", -lane, levels["SRC_P"] + 0.5), ("SRC_N", lane, levels["SRC_N"] + 0.5), ("VSS", 6, levels["VSS"] + 0.3)]
    for net, x, _ in exits:
        if any(abs(stub - x) < 0.7 and name != net for name, stub, _, _ in tail_part.channels[-1][1]):
            sys.exit(f"{net} leaves the tail at {x} um, on a stub of its top row")
    spines = tail_part.close(FIXED, tail_ports, exits, reach)
    bank_spines = bank_part.close(FIXED, bank_ports)

    # ports
    for net in tail_ports:
        layout.label("m3", net, spines[net][0], lowest(tail_part, net))
    for net in bank_ports[:4]:
        layout.label("m3", net, bank_spines[net][0], highest(bank_part, net))
    for net, x in (("SRC_P", tail_part.exits["SRC_P"]), ("SRC_N", tail_part.exits["SRC_N"])):
        layout.label("m3", net, x, levels[net])
    layout.label("m5", "TANK_P", tabs[0].cx, bus)
    layout.label("m5", "TANK_N", tabs[1].cx, bus)

    for devices in (core, tail, bank):
        unplaced = [instance for device in devices.values() if device["name"] not in layout.placed
                    for instance in device["instances"]]
        if unplaced:
            sys.exit(f"{devices.path.relative_to(ROOT)} holds {', '.join(unplaced)}, which the layout places nowhere")
    return layout


def main():
    cells = generate(wanted_cells())
    layout = draw(cells)
    layout.write(ROOT / "build" / "gds" / "vco_core.gds")


if __name__ == "__main__":
    main()
