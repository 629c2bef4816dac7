# PSQ quantizer core layout

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# layers, with TopMetal1 and TopVia1 as metal 6 and via 5
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN_TEXT = (50, 25)

# rules in use
CUT, CAP = 0.19, 0.05
WIRE = 0.2
# M2 to M4 need 0.144 um2 a shape, so short wires and via pads are drawn at least this long.
MINIMUM_LENGTH = 0.5
TRACK_PITCH = 0.42
TRACK_GAP = 0.8
# Matched nets take tracks two apart between empty ones, so that both see the same stubs and neighbours.
PAIRS = {"topp": "topn", "fp": "fn", "xp": "xn", "op": "on", "il": "ir", "dl": "dr", "al": "ar"}
# The coarse input line is common-centroid rather than mirrored, so il and ir run their tracks over the
# span of both where they overlap, and each crosses the same stubs. Elsewhere the coarse pairs mirror
# each other: dl and dr, il and ir share one track, and al and ar, which cross, twist at the middle.
SAME_SPAN = {"il", "ir"}
TWINS = {"il", "dl"}
TWISTED = {"al": "ar"}
# The SAR comparator's inputs and preamplifier outputs also take a vss track either side of their empty
# neighbours, and an empty track outside each. The reset falls at the start of every decision, and on an
# unshielded neighbouring track it kicked one side only: the later fine thresholds lay 20 mV high.
SHIELDED = {"topp", "fp"}
# matched nets on tracks of their own
EVEN = {"validp": "validn", "validn": "validp"}
# The front end's reset takes its column first, from the axis of the mirrored row outwards, so that it
# does not run beside one latch source alone.
CENTRED = {"rst"}
# Clocks, the SAR loop's nets and the coarse decisions get empty neighbours too, against their
# coupling load: the decisions run the height of the core from inverters of 1 um.
SPACED = {"clkcq", "clksq", "clksb", "cmpp", "cmpn", "run", "high1b", "low1b", "high2b", "low2b",
          "c1p", "c1n", "c2p", "c2n", "c3p", "c3n"}
COLUMN_PITCH = 0.5
# c3p stands on the left with the other comparators' positive decisions, although its pins lie right of
# the middle on average.
SIDES = {"c3p": "left"}
# Inner columns run side by side through whole rows, so they stand further apart than tracks.
INNER_GAP = 1.2
SUPPLY_WIDTH = 0.8
DEVICE_GAP = 1.0
TAP_GAP = {"nmos": 0.6, "pmos": 0.9}
UNIT = 2.5
ARRAY_PITCH = (4.2, 4.0)
# TopMetal1 needs 1.64 um between nets, so the dummy ring stands 4.2 um off the active rows.
RING_PITCH = 4.2
SUPPLIES = ("vss", "vdd")


# netlist
def read_subcircuits(names):
    subcircuits = {}
    for name in names:
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "instances": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0].lower().startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    nets = nets or {port: port for port in subcircuits[name]["ports"]}
    devices = {}
    for instance, nodes, model, params in subcircuits[name]["instances"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            devices.update(flatten(subcircuits, model, f"{prefix}{instance}.", inner))
        elif model != "cparasitic":
            devices[prefix + instance] = (model, mapped, params)
    return devices


def microns(value):
    return float(value.rstrip("u"))


# device variants
@dataclass
class Library:
    variants: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def want(self, device, **params):
        text = " ".join(f"{key}={value}" for key, value in params.items())
        name = f"quantizer_{device}_" + "_".join(f"{value}" for value in params.values()).replace(".", "p")
        self.variants[name] = f"{device} {text}"
        return name

    def build(self):
        listing = OUT / "quantizer_devices.txt"
        library = OUT / "quantizer_devices.gds"
        listing.write_text("".join(f"{name} {spec}\n" for name, spec in self.variants.items()))
        print(f"quantizer: {len(self.variants)} device variants from the kit's PCells", flush=True)
        subprocess.run(["klayout", "-zz", "-rd", f"variants={listing}", "-rd", f"output={library}",
                        "-r", str(ROOT / "layout" / "pcells.py")], check=True, stdout=subprocess.DEVNULL,
                       env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)))
        self.cells = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}


def boxes(cell, layer):
    found = {tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer}
    return sorted(found)


# drawing primitives
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, level, x, y, size=CUT):
    rect(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(cell, level, x, y0, y1, width=WIRE):
    low, high = min(y0, y1), max(y0, y1)
    if high - low < MINIMUM_LENGTH:
        low, high = (low + high - MINIMUM_LENGTH) / 2, (low + high + MINIMUM_LENGTH) / 2
    rect(cell, METAL[level], x - width / 2, low - CUT / 2 - CAP, x + width / 2, high + CUT / 2 + CAP)


def horizontal(cell, level, y, x0, x1, width=WIRE):
    low, high = min(x0, x1), max(x0, x1)
    if high - low < MINIMUM_LENGTH:
        low, high = (low + high - MINIMUM_LENGTH) / 2, (low + high + MINIMUM_LENGTH) / 2
    rect(cell, METAL[level], low - CUT / 2 - CAP, y - width / 2, high + CUT / 2 + CAP, y + width / 2)


def via_stack(cell, bottom, top, x, y, pad=0.2):
    for level in range(bottom, top):
        cut(cell, level, x, y)
    for level in range(bottom + 1, top):
        rect(cell, METAL[level], x - pad, y - pad, x + pad, y + pad)


# rows
@dataclass
class Row:
    cell: gdstk.Cell
    width: float = 0
    height: float = 0
    pins: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    flipped: bool = False
    devices: bool = False
    columns: dict = field(default_factory=dict)
    tracks: int = 0
    spans: dict = field(default_factory=dict)
    by_side: bool = False
    # centre of a row with mirrored devices
    axis: float = None


@dataclass
class Band:
    """Blocks of a row drawn about their own mirror axes, so that matched rows line up across the band."""
    axes: dict
    # nets whose inner columns stand at their middle pin in the row
    columns: tuple = ()
    # where the devices outside the blocks start
    rest: float = 0.0
    # tracks that the channel on the row's pin side keeps room for
    tracks: int = 0
    # nets whose tracks in that channel run over each whole block they serve
    whole: tuple = ()


# ntap1 is drawn 1 um wide, since a narrower one fails NBL.a on its nBuLay. Its pieces stand 0.3 um apart
# so that their nBuLay merges, and ptap1 pieces 0.5 um apart for pSD.b.
TAPS = {"nmos": ("ptap1", "vss", 0.6, 0.5), "pmos": ("ntap1", "vdd", 1.0, 0.3)}
TAP_LENGTH = 2.0


def mos_entries(entries, devices, library):
    """Give the kind, variant and nets of every entry in a row table ('name', 'name/2', 'dummy name',
    'mirrored name', and 'swapped name' with source and drain exchanged).

    Every device keeps the schematic's gate count, so that the extraction holds no more transistors than
    the schematic: a half takes half of the stripes.
    """
    for entry in entries:
        *marks, path = entry.split()
        name, _, parts = path.partition("/")
        model, (drain, gate, source, _), params = devices[name]
        if "swapped" in marks:
            drain, source = source, drain
        kind = "pmos" if model.endswith("pmos") else "nmos"
        stripes, parts = int(params.get("ng", 1)), int(parts or 1)
        if stripes % parts:
            raise SystemExit(f"quantizer: {name} has {stripes} gates and cannot be drawn in {parts} parts")
        width = microns(params["w"]) / parts
        variant = library.want(kind, w=f"{width:g}u", l=f"{microns(params['l']):g}u", ng=str(stripes // parts))
        yield kind, variant, drain, gate, source, "dummy" in marks, "mirrored" in marks


def block(entry):
    path = entry.split()[-1]
    return path.partition(".")[0] if "." in path else ""


def device_row(name, kind, facing, entries, devices, library, start=0.0, ties=None, band=None):
    """Place devices left to right from start, every terminal on an M2 stub down to the row's lower edge.

    A PMOS row may hold NMOS devices, which take their substrate ties from the NMOS row next to it.
    Ties stretch over the span given, so that they can serve such a neighbour. A mirrored device has its
    gate contact at the right end and its source and drain swapped in place, and each block of a band
    is centred on its axis.
    """
    row = Row(gdstk.Cell(name), flipped=facing == "up", devices=True)
    cell, base, x = row.cell, 0.6, start + DEVICE_GAP
    runs, finger, first = [], 0.0, x
    items = list(mos_entries(entries, devices, library))
    widths = [max(box[1][0] for box in boxes(library.cells[item[1]], ACTIV)) for item in items]
    firsts = {}
    if band:
        groups = []
        for index, entry in enumerate(entries):
            if groups and block(entries[groups[-1][0]]) == block(entry):
                groups[-1].append(index)
            else:
                groups.append([index])
        for members in groups:
            axis = band.axes.get(block(entries[members[0]]))
            if axis is not None:
                span = sum(widths[index] for index in members) + (len(members) - 1) * DEVICE_GAP
                firsts[members[0]] = axis - span / 2
            elif band.rest:
                firsts[members[0]] = band.rest
    after_mirrored, owners = False, []
    for index, (device_kind, variant, drain, gate, source, dummy, mirrored) in enumerate(items):
        if device_kind != kind and kind == "nmos":
            raise SystemExit(f"quantizer: {name} is an NMOS row and cannot hold a PMOS device")
        # The gate contact of a mirrored device stands out to the right, so a plain device after it
        # keeps its own contact clear of it.
        if after_mirrored and not mirrored and not dummy:
            x += 0.6
        if index in firsts:
            if firsts[index] < x - 1e-6:
                raise SystemExit(f"quantizer: {entries[index]} in {name} overlaps the block before it")
            x = firsts[index]
        device = library.cells[variant]
        active = boxes(device, ACTIV)
        finger = max(finger, max(box[1][1] for box in active))
        right = x + widths[index]

        # The kit's MOS cells are symmetric about the middle of their active area, so a mirrored device
        # keeps the cell and mirrors only what is drawn around it.
        origin = x
        if mirrored:
            def at(offset):
                return origin + widths[index] - offset
        else:
            def at(offset):
                return origin + offset

        # A dummy is its gate alone, so that it shapes the poly like a neighbour and extracts as no device.
        if dummy:
            for (x0, y0), (x1, y1) in boxes(device, GATPOLY):
                rect(cell, GATPOLY, at(x0), base + y0, at(x1), base + y1)
            x = right + DEVICE_GAP
            after_mirrored = False
            continue
        cell.add(gdstk.Reference(device, (x, base)))

        # The PCells draw bare gate fingers, so a poly bar joins them under the device and takes one
        # contact at its left end, or at its right end when mirrored.
        last_gate = boxes(device, GATPOLY)[-1][1][0]
        rect(cell, GATPOLY, at(-0.6), base - 0.46, at(last_gate), base - 0.12)
        rect(cell, CONT, at(-0.43), base - 0.39, at(-0.27), base - 0.23)
        rect(cell, METAL[1], at(-0.6), base - 0.44, at(-0.2), base - 0.18)
        cut(cell, 1, at(-0.35), base - 0.31)
        rect(cell, METAL[2], at(-0.45), 0, at(-0.25), base - 0.31 + CUT / 2 + CAP)
        row.pins.append((at(-0.35), gate, 2, "bottom"))

        # source and drain stubs, alternating along the fingers
        for stripe, ((x0, _), (x1, _)) in enumerate(boxes(device, METAL[1])):
            centre = at((x0 + x1) / 2)
            rect(cell, METAL[1], centre - 0.105, base, centre + 0.105, base + 0.29)
            cut(cell, 1, centre, base + 0.145)
            rect(cell, METAL[2], centre - 0.1, 0, centre + 0.1, base + 0.29)
            row.pins.append((centre, drain if stripe % 2 else source, 2, "bottom"))
        if runs and runs[-1][0] == device_kind:
            runs[-1][2:] = [right, mirrored]
        else:
            runs.append([device_kind, x, right, mirrored])
        x = right + DEVICE_GAP
        after_mirrored = mirrored
        owners += [block(entries[index])] * (len(row.pins) - len(owners))

    # inner columns of the band's blocks at the middle pin of each net, and tracks over whole blocks
    if band:
        row.tracks = band.tracks
        for net in {net for _, net, _, _ in row.pins if net.rpartition(".")[2] in band.columns}:
            xs = sorted(x for x, other, _, _ in row.pins if other == net)
            row.columns[net] = xs[len(xs) // 2]
        for name in band.axes:
            xs = [x for (x, _, _, _), owner in zip(row.pins, owners) if owner == name]
            for net in {net for (_, net, _, _), owner in zip(row.pins, owners) if owner == name}:
                if net in band.whole:
                    low, high = row.spans.get(net, (min(xs), max(xs)))
                    row.spans[net] = (min(low, min(xs)), max(high, max(xs)))

    # body ties in short pieces along the far side of each run of the row's kind
    if ties:
        runs = [[kind, min(ties[0], runs[0][1]), max(ties[1], runs[-1][2]), runs[-1][3]]]
    pcell, supply, tap_width, tap_gap = TAPS[kind]
    tap = library.cells[library.want(pcell, w=f"{TAP_LENGTH:g}u", l=f"{tap_width:g}u")]
    tap_y = base + finger + TAP_GAP[kind]
    row.height = tap_y + tap_width + 0.5
    for run_kind, start, end, mirrored_end in runs:
        if run_kind != kind:
            continue
        count = int((end - start + 0.6) // (TAP_LENGTH + tap_gap))
        if count < 1:
            raise SystemExit(f"quantizer: a run in {name} is too short for a tap")
        for index in range(count):
            cell.add(gdstk.Reference(tap, (start - 0.3 + index * (TAP_LENGTH + tap_gap), tap_y)))
        if kind == "pmos":
            rect(cell, NWELL, start - 0.65, 0, end + (0.65 if mirrored_end else 0.35), row.height)
    rail = tap_y + tap_width / 2
    rect(cell, METAL[1], runs[0][1], rail - 0.13, runs[-1][2], rail + 0.13)
    row.taps.append((rail, supply, runs[0][1]))
    row.width = max(x, runs[-1][2] + DEVICE_GAP)
    if any("mirrored" in entry.split() for entry in entries):
        row.axis = (first + x - DEVICE_GAP) / 2
    return row


def beside(name, *rows):
    """Put finished rows next to each other in one band."""
    row = Row(gdstk.Cell(name))
    for part in rows:
        row.cell.add(gdstk.Reference(part.cell, (row.width, 0)))
        row.pins += [(x + row.width, net, level, side) for x, net, level, side in part.pins]
        row.taps += [(rail, net, start + row.width) for rail, net, start in part.taps]
        row.width += part.width
        row.height = max(row.height, part.height)
    return row


def cap_row(name, entries, devices, library):
    """Place large MIM capacitors left to right, both plates on M4 stubs down."""
    row = Row(gdstk.Cell(name))
    cell, x, y = row.cell, 1.0, 2.3
    for entry in entries:
        _, (top, bottom), params = devices[entry]
        width, length = microns(params["w"]), microns(params["l"])
        cell.add(gdstk.Reference(library.cells[library.want("cmim", w=params["w"], l=params["l"])], (x, y)))

        # top plate down through an M5 island under the lower edge
        island = x + 1.15
        rect(cell, METAL[6], island - 0.85, y - 1.84, island + 0.85, y + 0.5)
        rect(cell, METAL[5], island - 0.31, y - 1.52, island + 0.31, y - 0.9)
        cut(cell, 5, island, y - 1.21, 0.42)
        cut(cell, 4, island, y - 1.21)
        rect(cell, METAL[4], island - 0.1, 0, island + 0.1, y - 1.21 + CUT / 2 + CAP)
        row.pins.append((island, top, 4, "bottom"))

        # bottom plate from its margin outside the MIM
        plate = x + width - 1.0
        cut(cell, 4, plate, y - 0.355)
        rect(cell, METAL[4], plate - 0.1, 0, plate + 0.1, y - 0.355 + CUT / 2 + CAP)
        row.pins.append((plate, bottom, 4, "bottom"))
        x += width + 2.2
        row.height = max(row.height, y + length + 1.1)
    row.width = x
    return row


def array_row(name, table, devices, library):
    """Draw the unit array in two halves, topp's and topn's, inside a ring of vss dummies.

    Each half's top plates merge into one TopMetal1 plate, and a dummy column between the halves keeps
    the two plates from facing each other. A missing dummy next to that column under each half makes room
    for the island that takes its top plate down to M4, close to the comparator's inputs. Bottom plates leave
    upwards on M4 tracks under their columns.
    """
    row = Row(gdstk.Cell(name))
    cell = row.cell
    unit = library.cells[library.want("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")]
    pitch_x, pitch_y = ARRAY_PITCH
    half = len(table[0]) // 2
    columns = 2 * half + 3
    middle = half + 1
    holes = (middle - 1, middle + 1)
    xs = [1.0 + column * pitch_x for column in range(columns)]
    ring_bottom = 0.8
    ys = [ring_bottom + RING_PITCH + index * pitch_y for index in range(len(table))]
    ring_top = ys[-1] + RING_PITCH
    plates, units, placed = {}, {}, {}
    for model, nets, params in devices.values():
        if model == "cap_cmim" and microns(params["w"]) == UNIT:
            local = nets[1].split(".")[-1]
            units[local] = units.get(local, 0) + 1
            plates[local] = (nets[1], nets[0])

    # dummy ring and middle column on vss
    ring = [(column, y) for column in (0, middle, columns - 1) for y in [ring_bottom] + ys]
    ring += [(column, ring_top) for column in range(columns)]
    ring += [(column, ring_bottom) for column in range(columns) if column not in holes + (0, middle, columns - 1)]
    for column, y in ring:
        cell.add(gdstk.Reference(unit, (xs[column], y)))
    segments = [(0, holes[0] - 1, ring_bottom, ring_bottom), (holes[0] + 1, holes[1] - 1, ring_bottom, ring_bottom),
                (holes[1] + 1, columns - 1, ring_bottom, ring_bottom), (0, columns - 1, ring_top, ring_top)]
    segments += [(column, column, ring_bottom, ring_top) for column in (0, middle, columns - 1)]
    for first, last, low, high in segments:
        rect(cell, METAL[5], xs[first] - 0.6, low - 0.6, xs[last] + UNIT + 0.6, high + UNIT + 0.6)
        rect(cell, METAL[6], xs[first] - 0.01, low - 0.01, xs[last] + UNIT + 0.01, high + UNIT + 0.01)
    for column in (0, middle, columns - 1):
        cut(cell, 5, xs[column] + UNIT / 2, ys[1] + UNIT + (pitch_y - UNIT) / 2, 0.42)
    vss_x = xs[0] + UNIT / 2
    cut(cell, 4, vss_x, ring_top + UNIT + 0.3)
    rect(cell, METAL[4], vss_x - 0.1, ring_top + UNIT + 0.155, vss_x + 0.1, ring_top + UNIT + 1.1)
    row.pins.append((vss_x, "vss", 4, "top"))

    # two halves of active units, each under one top plate
    for side, first, hole in ((0, 1, holes[0]), (1, middle + 1, holes[1])):
        nets = [entry[side * half:(side + 1) * half] for entry in reversed(table)]
        top = plates[nets[0][0]][1]
        left, right = xs[first], xs[first + half - 1] + UNIT
        rect(cell, METAL[6], left - 0.01, ys[0] - 0.01, right + 0.01, ys[-1] + UNIT + 0.01)
        for offset in range(half):
            x = xs[first + offset]
            column = [entry[offset] for entry in nets]
            for index, net in enumerate(column):
                cell.add(gdstk.Reference(unit, (x, ys[index])))
                placed[net] = placed.get(net, 0) + 1

            # one M4 track a bottom-plate net, from its lowest unit up
            distinct = list(dict.fromkeys(column))
            for order, net in enumerate(distinct):
                track = x + UNIT / 2 + (order - (len(distinct) - 1) / 2) * 0.5
                indices = [index for index, other in enumerate(column) if other == net]
                for index in indices:
                    cut(cell, 4, track, ys[index] - 0.355)
                rect(cell, METAL[4], track - 0.1, ys[indices[0]] - 0.5, track + 0.1, ring_top + UNIT + 1.1)
                row.pins.append((track, plates[net][0], 4, "top"))

        # top plate down through the missing dummy
        centre, island = xs[hole] + UNIT / 2, ring_bottom + UNIT / 2
        rect(cell, METAL[6], centre - 0.82, island - 0.63, centre + 0.82, ys[0] + 0.5)
        rect(cell, METAL[5], centre - 0.31, island - 0.31, centre + 0.31, island + 0.31)
        cut(cell, 5, centre, island, 0.42)
        cut(cell, 4, centre, island)
        rect(cell, METAL[4], centre - 0.1, 0, centre + 0.1, island + CUT / 2 + CAP)
        row.pins.append((centre, top, 4, "bottom"))
    if placed != units:
        raise SystemExit(f"quantizer: array table {placed} does not match the netlist {units}")
    row.width, row.height = xs[-1] + UNIT + 1.6, ring_top + UNIT + 1.1
    return row


# channels and columns
def assemble(name, rows, ports):
    """Stack the rows with a channel of M3 tracks between neighbours, and join channels on M4 columns.

    A net's column runs inside the block where only device rows lie between its channels, else at a side.
    """
    top = gdstk.Cell(name)

    # sort the pins into the channel under each row and the one above the last
    channels = [[] for _ in range(len(rows) + 1)]
    least = [0] * (len(rows) + 1)
    extents = [{} for _ in range(len(rows) + 1)]
    feeding = [set() for _ in channels]
    for index, row in enumerate(rows):
        channel = index + 1 if row.flipped else index
        least[channel] = max(least[channel], row.tracks)
        for net, (low, high) in row.spans.items():
            known = extents[channel].get(net, (low, high))
            extents[channel][net] = (min(known[0], low), max(known[1], high))
        for x, net, level, facing in row.pins:
            if (facing == "bottom") != row.flipped:
                channels[index].append((x, net, level, "above"))
                feeding[index].add(row.by_side)
            else:
                channels[index + 1].append((x, net, level, "below"))
                feeding[index + 1].add(row.by_side)
    spans, places = {}, {}
    for index, pins in enumerate(channels):
        for x, net, _, _ in pins:
            spans.setdefault(net, set()).add(index)
            places.setdefault(net, []).append(x)
    for index, row in enumerate(rows):
        for _, net, _ in row.taps:
            spans.setdefault(net, set()).update((index, index + 1))

    # Inner columns cross device rows alone, which hold no M3 or M4. They keep clear of the M4 stubs
    # in the channels they pass and of each other.
    width = max(row.width for row in rows)
    columns = {}
    crossing = [{side for _, _, level, side in pins if level == 2} == {"above", "below"} for pins in channels]
    stubs = [[x for x, _, level, side in pins if level == 4 or (crossing[index] and side == "below")]
             for index, pins in enumerate(channels)]
    inner = sorted((net.rpartition(".")[2] not in CENTRED, max(found) - min(found), net)
                   for net, found in spans.items()
                   if len(found) > 1 and net not in ports and net not in SUPPLIES
                   and all(rows[index].devices for index in range(min(found), max(found))))
    # A band's blocks place their own columns, mirrored like their devices.
    hints = {net: x for row in rows for net, x in row.columns.items()}
    columns.update({net: (hints[net], WIRE) for *_, net in inner if net in hints})
    for *_, net in inner:
        if net in hints:
            continue
        low, high = min(spans[net]), max(spans[net])
        blocked = [(x, COLUMN_PITCH) for index in range(low, high + 1) for x in stubs[index]]
        blocked += [(x, INNER_GAP + COLUMN_PITCH * (net in SPACED or other in SPACED))
                    for other, (x, _) in columns.items() if min(spans[other]) <= high and max(spans[other]) >= low]
        xs = sorted(places[net])
        start = xs[len(xs) // 2]
        axes = [row.axis for row in rows[low:high] if row.axis is not None]
        if net.rpartition(".")[2] in CENTRED and axes:
            start = axes[0]
        for step in range(1000):
            x = round(start + (step + 1) // 2 * 0.05 * (-1) ** step, 3)
            if all(abs(x - other) >= gap for other, gap in blocked):
                columns[net] = (x, WIRE)
                break

    # The other columns stand on the side nearer each net's pins, supplies outermost on the left. They run
    # much of the core's height, so spaced nets keep two pitches to their neighbours.
    shared = [net for net in spans if (len(spans[net]) > 1 or net in ports or net in SUPPLIES) and net not in columns]
    shared += [net for net in ports if net not in shared]
    shared.sort(key=lambda net: (net in SUPPLIES, max(spans.get(net, {0})) - min(spans.get(net, {0})), net))
    edges = {"left": -1.0, "right": width + 1.0}
    for net in shared:
        xs = places.get(net, [0.0])
        side = "right" if net not in SUPPLIES and sum(xs) / len(xs) > width / 2 else "left"
        side = SIDES.get(net, side)
        column_width = SUPPLY_WIDTH if net in SUPPLIES else WIRE
        step = column_width + (0.4 if net in SUPPLIES else COLUMN_PITCH - WIRE)
        sign = -1 if side == "left" else 1
        if net.rpartition(".")[2] in SPACED:
            edges[side] += sign * 2 * COLUMN_PITCH
            step += 2 * COLUMN_PITCH
        columns[net] = (edges[side] + sign * column_width / 2, column_width)
        edges[side] += sign * step
    print(f"quantizer: {len(columns)} columns, {len(columns) - len(shared)} inside", flush=True)

    # stack rows and channels from the bottom up
    reach = {net: [] for net in columns}
    y = 0.0
    for index, row in enumerate(rows):
        y = draw_channel(top, channels[index], y, columns, reach, 1.6 if index else 0.0, least[index],
                         extents[index], feeding[index] == {True})
        origin = (0, y + row.height) if row.flipped else (0, y)
        top.add(gdstk.Reference(row.cell, origin, x_reflection=row.flipped))
        for rail, net, start in row.taps:
            rail = y + row.height - rail if row.flipped else y + rail
            column = columns[net][0]
            rect(top, METAL[1], column - CUT / 2 - CAP, rail - 0.13, start + 0.2, rail + 0.13)
            via_stack(top, 1, 4, column, rail)
            reach[net].append(rail)
        y += row.height
    y = draw_channel(top, channels[-1], y, columns, reach, by_side=feeding[-1] == {True})

    # columns and port labels
    for net, (x, column_width) in columns.items():
        if not reach[net]:
            print(f"quantizer: port {net} connects to no device and gets a bare pin", flush=True)
            reach[net] = [0.0]
        vertical(top, 4, x, min(reach[net]), max(reach[net]), column_width)
        if net in ports:
            top.add(gdstk.Label(net, (x, max(reach[net])), layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))
    return top, edges["right"] - edges["left"], y


def draw_channel(top, pins, y, columns, reach, minimum=0.0, least=0, extents=None, by_side=False):
    """Pack the channel's nets onto M3 tracks, left edge first, and draw the stubs and vias.

    Where M2 stubs come from both sides, the ones from below change to M4 at the lower edge, so that
    stubs of different nets never meet whatever the order of their tracks. With by_side, the nets
    whose pins lie mostly below are packed upwards from the lower edge, those mostly above downwards
    from the upper edge and the rest between, which shortens the stubs.
    """
    spans = {}
    for x, net, _, _ in pins:
        low, high = spans.get(net, (x, x))
        if net in columns:
            low, high = min(low, columns[net][0]), max(high, columns[net][0])
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in (extents or {}).items():
        if net in spans:
            spans[net] = (min(spans[net][0], low), max(spans[net][1], high))

    def group(net):
        if not by_side:
            return 0
        above = sum(side == "above" for _, other, _, side in pins if other == net)
        share = above / sum(other == net for _, other, _, _ in pins)
        return 0 if share < 0.35 else 2 if share > 0.65 else 1

    # Each track is free to the right of where its last net, or a matched net's empty neighbour, ends.
    stacks, assigned, placed, shields = ([], [], []), {}, {}, []

    def take(free, count, low, high):
        for first in range(len(free) + 1):
            free.extend([-1e9] * (first + count - len(free)))
            if all(free[first + offset] + TRACK_GAP < low for offset in range(count)):
                free[first:first + count] = [high] * count
                return first

    # A shield joins the channel's vss track through an M2 lane clear of every stub just beyond each end.
    stubs = [x for x, _, _, _ in pins]

    def lane(x, sign):
        x += sign * COLUMN_PITCH
        while any(abs(x - other) < COLUMN_PITCH for other in stubs):
            x += sign * 0.05
        stubs.append(round(x, 3))
        return stubs[-1]

    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        if net in placed:
            continue
        prefix, _, local = net.rpartition(".")
        partner = f"{prefix}.{PAIRS[local]}".lstrip(".") if local in PAIRS else None
        stack = group(net)
        free = stacks[stack]
        if partner in spans and local in SHIELDED:
            low, high = min(spans[net][0], spans[partner][0]), max(spans[net][1], spans[partner][1])
            low, high = lane(low, -1), lane(high, 1)
            first = take(free, 9, low, high)
            placed[net], placed[partner] = (stack, first + 3), (stack, first + 5)
            shields += [(stack, first + 1, low, high), (stack, first + 7, low, high)]
        elif partner in spans:
            low, high = min(spans[net][0], spans[partner][0]), max(spans[net][1], spans[partner][1])
            if local in TWINS and spans[net][1] + TRACK_GAP < spans[partner][0]:
                placed[net] = placed[partner] = (stack, take(free, 3, low, high) + 1)
            else:
                first = take(free, 5, low, high)
                placed[net], placed[partner] = (stack, first + 1), (stack, first + 3)
        elif local in SPACED:
            placed[net] = (stack, take(free, 3, *spans[net]) + 1)
        else:
            placed[net] = (stack, take(free, 1, *spans[net]))
    lower, middle, upper = (len(stack) for stack in stacks)
    for net, (stack, index) in placed.items():
        assigned[net] = index + (0, lower, lower + middle + upper - 1 - 2 * index)[stack]
    shields = [(index + (0, lower, lower + middle + upper - 1 - 2 * index)[stack], low, high)
               for stack, index, low, high in shields]
    tracks = [0] * (lower + middle + upper)
    crossing = {side for _, _, level, side in pins if level == 2} == {"above", "below"}
    margin = 0.9 if crossing else 0.3
    height = max(minimum, max(len(tracks), least) * TRACK_PITCH + margin + 0.3 if tracks else 0.0)
    if tracks:
        print(f"quantizer: channel at {y:.1f} um, {len(assigned)} nets on {len(tracks)} tracks", flush=True)

    def track_at(index):
        return y + margin + TRACK_PITCH / 2 + index * TRACK_PITCH

    # A twisted pair changes tracks at the middle of its span, the lower net on an M4 jog and the upper
    # one through the empty track between them, so that each half of the pair mirrors the other.
    tracks_of = {}
    for net, index in assigned.items():
        prefix, _, local = net.rpartition(".")
        partner = f"{prefix}.{TWISTED.get(local)}".lstrip(".")
        if local not in TWISTED or partner not in assigned or net in columns or partner in columns:
            continue
        low, high = min(spans[net][0], spans[partner][0]), max(spans[net][1], spans[partner][1])
        axis, upper = (low + high) / 2, assigned[partner]
        near = [x for x, other, _, _ in pins if abs(x - axis) < 0.45 and other != net]
        left = max(x for x, other, _, _ in pins if other == partner and x < axis)
        right = min(x for x, other, _, _ in pins if other == partner and x > axis)
        if near or axis - left < 0.5 or right - axis < 0.5:
            print(f"quantizer: no room to twist {net} and {partner} at {axis:.2f} um, drawn untwisted",
                  flush=True)
            continue
        tracks_of[net] = {x: index if x < axis else upper for x, other, _, _ in pins if other == net}
        tracks_of[partner] = {x: upper if x < axis else index for x, other, _, _ in pins if other == partner}
        horizontal(top, 3, track_at(index), min(tracks_of[net]), axis)
        horizontal(top, 3, track_at(upper), axis, max(tracks_of[net]))
        vertical(top, 4, axis, track_at(index), track_at(upper))
        cut(top, 3, axis, track_at(index))
        cut(top, 3, axis, track_at(upper))
        horizontal(top, 3, track_at(upper), min(tracks_of[partner]), left)
        horizontal(top, 3, track_at(index + 1), left, right)
        horizontal(top, 3, track_at(index), right, max(tracks_of[partner]))
        for x, other, layer, side in pins:
            if other == partner and x in (left, right):
                stub = 4 if layer == 4 or (crossing and side == "below") else 2
                vertical(top, stub, x, track_at(tracks_of[partner][x]), track_at(index + 1))
                cut(top, stub if stub == 2 else 3, x, track_at(index + 1))

    # Where pairs are shielded, the stubs of both nets of every matched pair run as far as those of the
    # net on the farther track, so that both see the same length of their neighbours' stubs.
    mates = {}
    if shields:
        for net in assigned:
            prefix, _, local = net.rpartition(".")
            other = PAIRS.get(local) or EVEN.get(local)
            partner = f"{prefix}.{other}".lstrip(".") if other else None
            if partner in assigned:
                mates[net], mates[partner] = partner, net

    for net, index in assigned.items():
        track = y + margin + TRACK_PITCH / 2 + index * TRACK_PITCH
        xs = [x for x, other, _, _ in pins if other == net]
        if net in columns:
            xs.append(columns[net][0])
            cut(top, 3, columns[net][0], track)
            reach[net].append(track)
        prefix, _, local = net.rpartition(".")
        if local in SAME_SPAN:
            other = PAIRS.get(local) or next(left for left, right in PAIRS.items() if right == local)
            other = f"{prefix}.{other}".lstrip(".")
            if assigned.get(other, index) != index:
                xs += spans[other]
        xs += (extents or {}).get(net, [])
        if net not in tracks_of:
            horizontal(top, 3, track, min(xs), max(xs))
        for x, other, level, side in pins:
            if other != net:
                continue
            if net in tracks_of:
                track = track_at(tracks_of[net][x])
            edge = y + height if side == "above" else y
            if crossing and side == "below" and level == 2:
                vertical(top, 2, x, y, y + 0.4)
                rect(top, METAL[3], x - 0.1, y + 0.04, x + 0.1, y + 0.76)
                cut(top, 2, x, y + 0.4)
                cut(top, 3, x, y + 0.4)
                edge, level = y + 0.4, 4
            far = track
            if net in mates:
                other = y + margin + TRACK_PITCH / 2 + assigned[mates[net]] * TRACK_PITCH
                far = min(track, other) if side == "above" else max(track, other)
            vertical(top, level, x, edge, far)
            cut(top, level if level == 2 else 3, x, track)

    # shields, joined at both ends to the vss track
    for index, low, high in shields:
        if "vss" not in assigned:
            raise SystemExit("quantizer: a channel with shields needs a vss track")
        track = y + margin + TRACK_PITCH / 2 + index * TRACK_PITCH
        ground = y + margin + TRACK_PITCH / 2 + assigned["vss"] * TRACK_PITCH
        horizontal(top, 3, track, low, high)
        for x in (low, high):
            vertical(top, 2, x, ground, track)
            cut(top, 2, x, ground)
            cut(top, 2, x, track)
    return y + height


# instance names
def within(prefix, entries):
    """Name a block's devices from the level above."""
    return [re.sub(r"(\S+)$", rf"{prefix}.\1", entry) for entry in entries]


def side_by_side(prefixes, entries):
    return [entry for prefix in prefixes for entry in within(prefix, entries)]


# row tables
BLOCKS = ["quantizer", "coarse_comparator", "sar_dac", "sar_comparator", "sar_logic"]

# A row is its kind, the side its pins face, its devices from left to right, and optionally where the first
# one starts and the span its body ties cover (um). An entry "name/2" draws half of a device, and
# "dummy name" the gates of a copy alone.
# Rows take the height of their tallest device, so devices of like width share a row.
# The coarse input pairs and reference pairs sit in one common-centroid line between dummies.
# The right half of each row is drawn mirrored, so that the latch sees the same wiring on both sides.
# The equalizer's halves take al and ar in opposite order, so that each has the clock beside one of them.
COARSE = [
    ("nmos", "down", ["dummy xinp/2", "xinp/2", "xinn/2", "xrefn/2", "xrefp/2", "mirrored xrefp/2",
                      "mirrored xrefn/2", "mirrored xinn/2", "mirrored xinp/2", "dummy xinp/2"]),
    ("nmos", "up", ["xoutpn", "xswitchl", "xlatnl", "mirrored xlatnr", "mirrored xswitchr", "mirrored xoutnn"]),
    ("pmos", "down", ["xoutpp", "xresdl", "xresal", "xlatpl", "swapped xequal/2", "mirrored xequal/2",
                      "mirrored xlatpr", "mirrored xresar", "mirrored xresdr", "mirrored xoutnp"]),
    ("caps", ["xdecp", "xdecn"]),
]

COARSE_BLOCKS = ["xcoarse1", "xcoarse2", "xcoarse3"]

# Each coarse comparator's rows share the mirror axis of its input line, drawn from 1 um in blocks
# of 21.8 um, and il and ir rise on columns at the middle sources of the drain switches. The clock
# buffer keeps 5 um from the last comparator, whose ar side it would load alone.
# The band's channels keep room for 15 and 36 tracks, so that the rows above stay where they stand.
# The decisions run their tracks in the latch channel over the whole comparator they come from: both
# rise with the latch's common mode at the strobe, and a track over one half would kick al and ar apart.
COARSE_WHOLE = ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n")
COARSE_AXES = {"xcoarse1": 11.4, "xcoarse2": 33.2, "xcoarse3": 55.0}
COARSE_INPUTS = Band(COARSE_AXES, tracks=15)
COARSE_LATCH = Band(COARSE_AXES, ("il", "ir"), 69.0, 36, COARSE_WHOLE)
COARSE_RESET = Band(COARSE_AXES, rest=69.0, tracks=36, whole=COARSE_WHOLE)

# Bottom plates of the unit array, top row first, topp's half and then topn's. Every group is
# point-symmetric about the centre of its half, and topn's half mirrors topp's.
ARRAY = [
    ["bc3p", "bc1p", "bc2p", "bc1p", "bc1n", "bc2n", "bc1n", "bc3n"],
    ["bc3p", "bf4p", "bf4p", "bc2p", "bc2n", "bf4n", "bf4n", "bc3n"],
    ["bsp", "bf2p", "bf2p", "bsp", "bsn", "bf2n", "bf2n", "bsn"],
    ["bc2p", "bf4p", "bf4p", "bc3p", "bc3n", "bf4n", "bf4n", "bc2n"],
    ["bc1p", "bc2p", "bc1p", "bc3p", "bc3n", "bc1n", "bc2n", "bc1n"],
]

# SAR comparator front end under the top-plate islands, the reset switches at its ends. The input
# devices run ABBA BAAB about the tail, so each side has one device at an end and the same centroid.
# The right half is the mirror image of the left with p and n exchanged, so that every stub sees its
# partner's neighbours. The tail and the two equalizers are drawn in halves, one on each side; the right
# half of an equalizer has its drain and source exchanged, which makes it the mirror image of the left.
FRONT_START = 0.0
FRONT = within("xarray", ["xrstp", "xequal/2"]) + within("xcomp", [
    "xmp", "xrfp", "xcfpp", "xcfpn", "xrfe/2", "dummy xinp1", "xinp1", "xinn1", "xinn2", "xinp2", "xtail/2",
    "mirrored xtail/2", "mirrored xinn3", "mirrored xinp3", "mirrored xinp4", "mirrored xinn4", "dummy xinn4",
    "mirrored swapped xrfe/2", "mirrored xcfnp", "mirrored xcfnn", "mirrored xrfn", "mirrored xmn",
]) + within("xarray", ["mirrored swapped xequal/2", "mirrored xrstn"])

# SAR latch, and the logic with its capture stacks and arms apart
CAPTURE_N = ["xrarm3", "xcaphigh3bc", "xcaphigh3bb", "xcaphigh3ba", "xcaplow3ba", "xcaplow3bb", "xcaplow3bc",
             "xrarm2", "xcaphigh2bc", "xcaphigh2bb", "xcaphigh2ba", "xcaplow2ba", "xcaplow2bb", "xcaplow2bc",
             "xcaphigh1bb", "xcaphigh1ba", "xcaplow1ba", "xcaplow1bb"]
CAPTURE_P = ["xsarm3a", "xsarm3b", "xsarm3c", "xsarm3d", "xprehigh3b", "xprelow3b",
             "xsarm2a", "xsarm2b", "xsarm2c", "xsarm2d", "xprehigh2b", "xprelow2b", "xprehigh1b", "xprelow1b"]
# The latch pair sits in the middle, and each side's devices mirror the other's about it, so that the
# precharge clock evc couples into both latch sources alike.
COMPARATOR_N = ["xiopx", "xiopn", "xevn1", "xvpn", "xlnp", "xlnn", "xvnn", "xevn2", "xionn", "xionx",
                "xrsn1", "xrsn2", "xidln"]
COMPARATOR_P = ["xiopp2", "xiopp1", "xevp1", "xvpp", "xpxp", "xpcp", "xfbp", "xlpp", "xpip", "xeqo",
                "xeqx", "xpin", "xlpn", "xfbn", "xpcn", "xpxn", "xvnp", "xevp2", "xionp1", "xionp2",
                "xrsp1", "xrsp2", "xidlp"]
LOGIC_N = ["xrunn2", "xrunn1", "xstopn1", "xstopn2", "xstopn3", "xcvin", "xcvn1", "xcvn2", "xcvn3", "xcvn4",
           "xcvn5", "xcvn6", "xof2n", "xof1n1", "xof1n2", "xof0n1", "xof0n2", "xoc1n", "xoc2n", "xoc3n"]
LOGIC_P = ["xrunp2", "xrunp1", "xstopp1", "xstopp2", "xstopp3", "xcvip", "xcvp1", "xcvp2", "xcvp3", "xcvp4",
           "xcvp5", "xcvp6", "xof2p", "xof1p1", "xof1p2", "xof0p1", "xof0p2", "xoc1p", "xoc2p", "xoc3p"]

# Drivers and switches, the fine groups first next to the flag columns, then the coarse groups
# of topp's half, the sample clock buffers and topn's half.
FINE = ["f4p", "f2p", "f4n", "f2n"]
COARSE_PLATES = (["c1p", "c2p", "c3p", "sp"], ["sn", "c3n", "c2n", "c1n"])


def drivers(kind):
    names = []
    for plate in FINE + COARSE_PLATES[0] + [None] + COARSE_PLATES[1]:
        if plate is None:
            names += [f"xsb1{kind}", f"xsb2{kind}"]
            continue
        if kind == "n":
            stack = [] if plate[0] == "s" else [f"xd{plate}na", f"xd{plate}nb"]
        else:
            stack = {"c": [f"xd{plate}pa", f"xd{plate}pb"], "f": [f"xd{plate}p"], "s": [f"xd{plate}"]}[plate[0]]
        names += within("xarray", stack + [f"xsw{plate}{kind}"])
    return names


# The SAR's rows take their channel tracks by the side of their pins, so that the loop's stubs stay short.
BY_SIDE = {"tracks": "by side"}

QUANTIZER = [
    # coarse comparators and their clock buffer
    ("nmos", "down", side_by_side(COARSE_BLOCKS, COARSE[0][2]), 0.0, None, COARSE_INPUTS),
    ("nmos", "up", side_by_side(COARSE_BLOCKS, COARSE[1][2]) + ["xcb1n", "xcb2n"], 0.0, None, COARSE_LATCH),
    ("pmos", "down", side_by_side(COARSE_BLOCKS, COARSE[2][2]) + ["xcb1p", "xcb2p"], 0.0, None, COARSE_RESET),
    ("caps", side_by_side(COARSE_BLOCKS, COARSE[3][1])),

    # SAR logic, latch and front end, each in a channel of its own, the last two under the top-plate islands
    ("pmos", "up", within("xlogic", CAPTURE_P + LOGIC_P), BY_SIDE),
    ("nmos", "down", within("xlogic", CAPTURE_N + LOGIC_N), BY_SIDE),
    ("pmos", "up", within("xcomp", COMPARATOR_P), 2.0, BY_SIDE),
    # The front end's NMOS devices have no ties of their own, so the latch's NMOS ties reach under all
    # of it: LU.b fails on the reset switches otherwise.
    ("nmos", "down", within("xcomp", COMPARATOR_N), 10.0, (FRONT_START, FRONT_START + 45.0), BY_SIDE),
    ("pmos", "up", FRONT, FRONT_START),

    # capacitor array, reference decoupling, switches, drivers and sample clock buffers
    ("array", ARRAY, within("xarray", ["xdecp", "xdecn"])),
    ("nmos", "down", drivers("n")),
    ("pmos", "down", drivers("p")),
]


def tables(top):
    plans = {"coarse_comparator": COARSE, "quantizer": QUANTIZER}
    if top not in plans:
        raise SystemExit(f"quantizer: no row tables for {top}")
    return plans[top]


def build_rows(plan, devices, library):
    rows = []

    for number, (kind, *settings) in enumerate(plan):
        name = f"quantizer_row{number}_{kind}"
        if kind in ("nmos", "pmos"):
            facing, entries, *place = settings
            options = place.pop() if place and isinstance(place[-1], dict) else {}
            rows.append(device_row(name, kind, facing, entries, devices, library, *place))
            rows[-1].by_side = options.get("tracks") == "by side"
        elif kind == "caps":
            rows.append(cap_row(name, *settings, devices, library))
        else:
            table, caps = settings
            rows.append(beside(name, array_row(f"{name}_units", table, devices, library),
                               cap_row(f"{name}_caps", caps, devices, library)))
        flipped = ", flipped" if rows[-1].flipped else ""
        print(f"quantizer: {name} {rows[-1].width:.1f} x {rows[-1].height:.1f} um{flipped}", flush=True)
    print(f"quantizer: {len(rows)} rows placed", flush=True)
    return rows


def register(plan, devices, library):
    """Name every device variant that the rows will use, so that KLayout makes them all in one run."""
    placed = set()
    for kind, *settings in plan:
        if kind in ("nmos", "pmos"):
            entries = settings[1]
            list(mos_entries(entries, devices, library))
            pcell, _, width, _ = TAPS[kind]
            library.want(pcell, w=f"{TAP_LENGTH:g}u", l=f"{width:g}u")
            placed.update(entry.split()[-1].partition("/")[0] for entry in entries if not entry.startswith("dummy"))
            continue
        if kind == "array":
            library.want("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
            placed.update(name for name, (model, _, params) in devices.items()
                          if model == "cap_cmim" and microns(params["w"]) == UNIT)
        for entry in settings[-1]:
            library.want("cmim", w=devices[entry][2]["w"], l=devices[entry][2]["l"])
            placed.add(entry)
    missing = sorted(set(devices) - placed)
    unknown = sorted(placed - set(devices))
    if missing or unknown:
        raise SystemExit(f"quantizer: row tables miss {missing} and name unknown {unknown}")


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "quantizer"
    started = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits(BLOCKS)
    devices = flatten(subcircuits, top)
    print(f"quantizer: {top} has {len(devices)} devices", flush=True)

    plan = tables(top)
    library = Library()
    register(plan, devices, library)
    library.build()
    rows = build_rows(plan, devices, library)
    cell, width, height = assemble(top, rows, subcircuits[top]["ports"])

    output = gdstk.Library(unit=1e-6, precision=1e-9)
    output.add(cell, *cell.dependencies(True))
    output.write_gds(str(OUT / f"{top}.gds"))
    print(f"quantizer: wrote {OUT / f'{top}.gds'}, {width:.1f} x {height:.1f} um, "
          f"{time.time() - started:.1f} s", flush=True)


if __name__ == "__main__":
    main()
