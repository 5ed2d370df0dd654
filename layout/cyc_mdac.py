# Layout of cyc_mdac: writes build/layout/cyc_mdac.gds
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "cyc_mdac.gds"

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

GRID = 0.005
SLOT = 0.45  # pitch of the Metal4 drops into the channel
TRACK = 0.6  # pitch of the Metal3 tracks in the channel
FINGER_GAP = 0.3
GROUP_GAP = 1.5
WELL_GAP = 3.0  # between groups whose wells or taps differ
VIA = 0.19

# unit capacitor array
UNIT = 5.83
COLUMN_PITCH = 18 * SLOT
ROW_PITCH = 9.6
LINE_OFFSETS = {"cs": 2 * SLOT, "cf": 4 * SLOT, "sum": 8 * SLOT}
ARRAY_SIDES = "pnnpnppn"  # each side's columns centred on the array, and the N columns the P columns' mirror

PORTS = ("VDD VSS VIP VIN VOP VON VREFP VREFN VCM IBIAS SR SRB SI SIB AM AMB RP RPB RN RNB RM RMB "
         "ota_p ota_n sum_p sum_n cmc").split()
PROBED = ["cs_p", "cf_p", "cs_n", "cf_n", "vb", "reset_cm"]


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    value = float(match[1])
    return value * scale.get(match[2][:1], 1.0)


# netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {"ports": words[2:], "elements": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return found


def flat_devices(top="cyc_mdac"):
    subcircuits = read_subcircuits([ROOT / "spice" / f"{name}.spice" for name in ("cyc_mdac", "cyc_ota", "cyc_cmfb")])
    devices = {}

    def walk(name, prefix, mapping):
        for element, nodes, model, params in subcircuits[name]["elements"]:
            nets = [mapping.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                walk(model, prefix + element + ".", dict(zip(subcircuits[model]["ports"], nets)))
            elif model != "cparasitic":
                devices[prefix + element] = Device(prefix + element, model, nets, params)

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return devices


# kit cells

class Kit:
    """The kit's PCells, made one at a time in KLayout and copied into gdstk cells."""

    def __init__(self, library):
        root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path += [str(root), str(root / "pycell4klayout-api" / "source" / "python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = klayout.db
        self.layout = klayout.db.Layout()
        self.library = library
        self.cells = {}

    def cell(self, kind, **params):
        key = (kind, *sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        made = self.layout.create_cell(kind, "SG13_dev", params)
        name = "_".join([kind, *(f"{k}{v}" for k, v in sorted(params.items()))]).replace(".", "p")
        cell = gdstk.Cell(name)
        boxes = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = made.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text():
                    polygon = shape.dpolygon.transformed(shapes.dtrans()) if shape.is_polygon() or shape.is_box() or shape.is_path() else None
                    if polygon is not None:
                        points = [(point.x, point.y) for point in polygon.each_point_hull()]
                        cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                        boxes.setdefault((info.layer, info.datatype), []).append(polygon.bbox())
                shapes.next()
        self.library.add(cell)
        self.cells[key] = (cell, boxes)
        return cell, boxes


# drawing primitives

class Drawing:
    def __init__(self):
        self.rects = []  # (layer, x0, y0, x1, y1)
        self.refs = []  # (cell, x, y)

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def moved(self, dx, dy):
        other = Drawing()
        other.rects = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.rects]
        other.refs = [(cell, x + dx, y + dy) for cell, x, y in self.refs]
        return other

    def extend(self, other):
        self.rects += other.rects
        self.refs += other.refs


def via_stack(drawing, x, y, start):
    """Vias from the named layer up to Metal4 at one point, with pads."""
    if start == "m1":
        drawing.square(VIA1, x, y, VIA)
        drawing.square(METAL1, x, y, 0.29)
        drawing.square(METAL2, x, y, 0.4)
    if start in ("m1", "m2"):
        drawing.square(VIA2, x, y, VIA)
        drawing.square(METAL3, x, y, 0.4)
        drawing.square(VIA3, x, y, VIA)
    if start == "m5":
        drawing.square(VIA4, x, y, VIA)
    drawing.rect(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


@dataclass
class Terminal:
    net: str
    start: str  # m1, m2 or m5, the layer the drop starts from
    y: float
    low: float  # where along x the drop may stand
    high: float
    fixed: bool = False
    x: float = None


@dataclass
class Group:
    name: str
    drawing: Drawing
    terminals: list
    x0: float
    x1: float
    y0: float
    y1: float
    body: str = None  # net of the well or substrate tie, None for passives
    well: bool = False
    x: float = 0.0
    y: float = 0.0


# transistors

def fingers_of(device):
    width, length = number(device.params["w"]) * 1e6, number(device.params["l"]) * 1e6
    count = int(device.params.get("ng", "1"))
    return snap(width / count), snap(length), count


def mos_group(kit, name, units, body, pmos, spare):
    """PCells side by side. units: (finger w, l, fingers, nets of the stripes from the left, gate net)."""
    drawing = Drawing()
    kind = "pmos" if pmos else "nmos"
    height = max(w for w, *_ in units)
    stripes = []  # (x, net, w)
    gates = []  # (x centre, l, net)
    cursor = 0.0
    for w, l, count, nets, gate in units:
        cell, boxes = kit.cell(kind, w=f"{w * count:g}u", l=f"{l:g}u", ng=str(count))
        drawing.refs.append((cell, cursor, 0.0))
        centres = sorted({round(box.center().x, 4) for box in boxes[METAL1]})
        assert len(centres) == count + 1, (name, centres)
        stripes += [(cursor + x, net, w) for x, net in zip(centres, nets)]
        polys = sorted({(round(box.center().x, 4), round(box.width(), 4)) for box in boxes[GATPOLY] if box.height() > w})
        gates += [(cursor + x, width, gate) for x, width in polys]
        active = max(boxes[ACTIV], key=lambda box: box.width())
        cursor = snap(cursor + active.right + FINGER_GAP)
    right_edge = cursor - FINGER_GAP

    sd_nets = list(dict.fromkeys(net for _, net, _ in stripes))
    gate_nets = list(dict.fromkeys(net for _, _, net in gates))
    count = len(sd_nets) + len(gate_nets)
    x0, x1 = -0.3, max(right_edge + 0.3, 0.3 + 2 * SLOT * (count + spare + 1))

    inside = 0.3 + TRACK * (len(sd_nets) - 1) + 0.15 <= min(w for w, *_ in units)
    levels = {net: snap((0.3 if inside else height + 0.5) + TRACK * k) for k, net in enumerate(sd_nets)}
    for x, net, w in stripes:
        y = levels[net]
        if y + 0.145 > w:
            drawing.rect(METAL1, x - 0.08, w - 0.1, x + 0.08, y)
        drawing.square(METAL1, x, y, 0.29)
        drawing.square(VIA1, x, y, VIA)
    for net, y in levels.items():
        drawing.rect(METAL2, x0, y - 0.15, x1, y + 0.15)

    gate_levels = {net: snap(-0.6 - TRACK * k) for k, net in enumerate(gate_nets)}
    for x, l, net in gates:
        y = gate_levels[net]
        half = max(0.15, l / 2)
        drawing.rect(GATPOLY, x - l / 2, y, x + l / 2, -0.1)
        drawing.rect(GATPOLY, x - half, y - 0.15, x + half, y + 0.15)
        drawing.square(CONT, x, y, 0.16)
    for net, y in gate_levels.items():
        drawing.rect(METAL1, x0, y - 0.15, x1, y + 0.15)

    if pmos:
        drawing.rect(PSD, -0.18, -0.3, right_edge + 0.18, height + 0.3)
    terminals = [Terminal(net, "m2", y, x0 + 0.3, x1 - 0.3) for net, y in levels.items()]
    terminals += [Terminal(net, "m1", y, x0 + 0.3, x1 - 0.3) for net, y in gate_levels.items()]
    top = max(max(levels.values()) + 0.2, height)
    bottom = min(gate_levels.values()) - 0.2
    return Group(name, drawing, terminals, x0, x1, bottom, top, body, pmos)


def single(kit, devices, name, spare):
    device = devices[name]
    drain, gate, source, body = device.nets
    w, l, count = fingers_of(device)
    nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
    return mos_group(kit, name, [(w, l, count, nets, gate)], body, device.model.endswith("pmos"), spare)


def pair(kit, devices, first, second, spare):
    """Two matched devices in ABBA order, in units of two fingers where each device has an even number of them."""
    a, b = devices[first], devices[second]
    w, l, count = fingers_of(a)
    assert (w, l, count) == fingers_of(b), (first, second)
    size = 2 if count % 4 == 0 else 1
    units = count // size
    order = "ABBA" * (units // 2) + "AB" * (units % 2)
    chosen = []
    for k, which in enumerate(order):
        drain, gate, source, _ = (a if which == "A" else b).nets
        ends = (source, drain) if k % 2 == 0 or size == 2 else (drain, source)
        nets = [ends[j % 2] for j in range(size + 1)]
        chosen.append((w, l, size, nets, gate))
    return mos_group(kit, f"{first}+{second}", chosen, a.nets[3], a.model.endswith("pmos"), spare)


# passives

def capacitor(kit, devices, name):
    """A MIM capacitor with both plates brought to Metal4 under its lower edge."""
    device = devices[name]
    top, bottom = device.nets
    w, l = snap(number(device.params["w"]) * 1e6), snap(number(device.params["l"]) * 1e6)
    cell, _ = kit.cell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    drawing = Drawing()
    drawing.refs.append((cell, 0.0, 0.0))
    island = -1.61
    terminals = [Terminal(bottom, "m5", -0.3, 0.3, w / 2 - 1.0),
                 Terminal(top, "tm1", island, w / 2, w - 1.3)]
    return Group(name, drawing, terminals, -0.6, w + 0.6, island - 0.9, l + 0.6)


def top_plate_drop(drawing, x, y, plate_top):
    """Top plate down to a Metal5 island and Metal4."""
    drawing.rect(TOPMETAL1, x - 0.82, y - 0.63, x + 0.82, plate_top)
    drawing.square(TOPVIA1, x, y, 0.42)
    drawing.square(METAL5, x, y, 0.62)
    drawing.square(VIA4, x, y, VIA)
    drawing.rect(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def resistor(kit, devices, name):
    device = devices[name]
    first, second = device.nets[:2]
    w, l = snap(number(device.params["w"]) * 1e6), snap(number(device.params["l"]) * 1e6)
    cell, boxes = kit.cell("rppd", w=f"{w:g}u", l=f"{l:g}u")
    drawing = Drawing()
    drawing.refs.append((cell, 0.0, 0.0))
    pads = sorted(boxes[METAL1], key=lambda box: box.bottom)
    low, high = pads[0], pads[-1]
    reach = 2.6
    drawing.rect(METAL1, -reach, low.bottom, low.right, low.top)
    drawing.rect(METAL1, high.left, high.bottom, w + reach, high.top)
    terminals = [Terminal(first, "m1", low.center().y, -reach + 0.3, -0.4),
                 Terminal(second, "m1", high.center().y, w + 0.4, w + reach - 0.3)]
    return Group(name, drawing, terminals, -reach, w + reach, low.bottom - 0.3, high.top + 0.3)


# capacitor array

def column_plan(sides):
    """Unit kinds of each column, bottom row first: cs, cf or dummy."""
    alternate = ["cf", "cs"] * 5
    plans = {
        "first": alternate,
        "second": alternate[::-1],
        "third": ["cf", "cs", "cf", "cs", "cf", "cf", "cs", "cf", "cs", "cf"],
        "fourth": ["dummy", "cf", "cs", "cf", "cs", "cs", "cf", "cs", "cf", "dummy"],
    }
    # each P column has the mirror image of its plan in an N column
    kinds = {0: "first", 7: "first", 6: "second", 1: "second", 5: "third", 2: "third", 3: "fourth", 4: "fourth"}
    return [(side, plans[kinds[index]]) for index, side in enumerate(sides)]


def unit_array(kit, origin_x):
    """Common-centroid array of both sides' units in a ring of dummies. origin_x is an odd slot."""
    cell, _ = kit.cell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    drawing = Drawing()
    terminals = []
    columns = column_plan(ARRAY_SIDES)
    rows = len(columns[0][1])
    dummies = []

    def unit_at(column, row):
        return origin_x + column * COLUMN_PITCH, 0.6 + row * ROW_PITCH

    for column in range(len(columns) + 2):
        for row in range(rows + 2):
            x, y = unit_at(column, row)
            drawing.refs.append((cell, x, y))
            inner = 0 < column <= len(columns) and 0 < row <= rows
            if not inner or columns[column - 1][1][row - 1] == "dummy":
                dummies.append((column, row))

    # dummies: top plate shorted to the bottom plate, all joined and tied to VSS
    dummy_set = set(dummies)
    for column, row in dummies:
        x, y = unit_at(column, row)
        centre = x + UNIT / 2
        drawing.rect(METAL5, centre - 0.41, y - 1.12, centre + 0.41, y)
        drawing.square(TOPVIA1, centre, y - 0.81, 0.42)
        drawing.rect(TOPMETAL1, centre - 0.82, y - 1.44, centre + 0.82, y + 1.0)
        if (column + 1, row) in dummy_set:
            drawing.rect(METAL5, x + UNIT, y + 3.5, x + COLUMN_PITCH, y + 5.5)
        if (column, row + 1) in dummy_set:
            drawing.rect(METAL5, x + 4.4, y + UNIT, x + 5.5, y + ROW_PITCH)
    x, y = unit_at(0, 0)
    drawing.square(VIA4, x + LINE_OFFSETS["cs"], y - 0.3, VIA)
    terminals.append(Terminal("VSS", "m5", y - 0.3, x + LINE_OFFSETS["cs"], x + LINE_OFFSETS["cs"], True))

    # active columns: top plates joined on TopMetal1, bottom plates on Metal4 lines
    for index, (side, plan) in enumerate(columns):
        column = index + 1
        x, _ = unit_at(column, 0)
        active_rows = [row for row, kind in enumerate(plan, start=1) if kind != "dummy"]
        low_y = unit_at(column, active_rows[0])[1]
        high_y = unit_at(column, active_rows[-1])[1]
        drawing.rect(TOPMETAL1, x + 0.395, low_y + 0.395, x + UNIT - 0.395, high_y + UNIT - 0.395)
        sum_x = x + LINE_OFFSETS["sum"]
        top_plate_drop(drawing, sum_x, low_y - 1.41, low_y + 1.0)
        terminals.append(Terminal(f"sum_{side}", "m5", low_y - 1.41, sum_x, sum_x, True))
        for kind in ("cs", "cf"):
            line_x = x + LINE_OFFSETS[kind]
            rows_of_kind = [row for row, each in enumerate(plan, start=1) if each == kind]
            top_y = unit_at(column, rows_of_kind[-1])[1] - 0.3
            for row in rows_of_kind:
                drawing.square(VIA4, line_x, unit_at(column, row)[1] - 0.3, VIA)
            terminals.append(Terminal(f"{kind}_{side}", "m5", top_y, line_x, line_x, True))
            drawing.rect(METAL4, line_x - 0.1, unit_at(column, rows_of_kind[0])[1] - 0.5, line_x + 0.1, top_y + 0.2)
    width = (len(columns) + 2) * COLUMN_PITCH
    height = 0.6 + (rows + 2) * ROW_PITCH
    return Group("array", drawing, terminals, origin_x - 1.0, origin_x + width, -1.0, height)


# taps

def tap_strip(drawing, x0, x1, y, nwell):
    """Substrate or well tie: Activ, contacts and Metal1, 0.6 um high from y."""
    drawing.rect(ACTIV, x0, y, x1, y + 0.6)
    drawing.rect(METAL1, x0, y + 0.15, x1, y + 0.45)
    count = int((x1 - x0 - 0.3) / 0.5)
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for k in range(count):
        drawing.square(CONT, snap(start + 0.5 * k), y + 0.3, 0.16)
    if not nwell:
        drawing.rect(PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.7)


# floorplan

def mirrored(names):
    """The N half's names for the P half's, in mirror order."""
    result = []
    for name in reversed(names):
        head, _, tail = name.rpartition(".")
        tail = re.sub(r"_p(_|$)", r"_n\1", tail)
        result.append(f"{head}.{tail}" if head else tail)
    return result


SWITCHES = ["xsample_cs_p", "xsample_cf_p", "xflip_p", "xrefp_p", "xrefn_p", "xrefm_p", "xreset_p",
            "xcmfb.xa_out_p", "xcmfb.xb_out_p", "xcmfb.xa_vcm_p", "xcmfb.xb_vcm_p",
            "xcmfb.xa_cmc_p", "xcmfb.xb_cmc_p", "xcmfb.xa_vb_p", "xcmfb.xb_vb_p"]
NMOS_SIDE = [name + "_n" for name in SWITCHES] + ["xota.xab_set_p", "xota.xab_hold_p"]
PMOS_SIDE = [name + "_p" for name in SWITCHES]
# centre of the lower row, under the array: the OTA's matched devices
NMOS_CENTRE_LEFT = ["xprecharge_feed", "xprecharge", "xreset_sink", "xota.xbias_in", "xota.xbias_n", "xota.xcas_bias",
                    "xota.xvb", "xota.xcm_ctl", "xota.xbias_t", "xota.xsink_bias"]
PAIRS_LOW = [("xota.xsink_p", "xota.xsink_n"), ("xota.xcas_p", "xota.xcas_n"), ("xota.xload_p", "xota.xload_n"),
             ("xota.xin_p", "xota.xin_n"), ("xota.xtop_p", "xota.xtop_n"), ("xota.xdrv_p", "xota.xdrv_n")]
PMOS_CENTRE = ["xota.xtail", "xota.xbias_p", "xota.xtop_bias", "xota.xsink_feed", "xota.xcas_feed", "xota.xvb_feed",
               "xota.xcm_mirror"]
NMOS_CENTRE_RIGHT = ["xequal_n", "xshort_n", "xota.xequal_first_n"]
PMOS_UPPER = ["xequal_p", "xshort_p", "xota.xequal_first_p", "xreset_diode"]
CAPS_SIDE = ["xota.xcc_p", "xota.xrz_p", "xota.xab_p", "xcmfb.xsense_p", "xcmfb.xa_cap_p", "xcmfb.xb_cap_p"]
CAPS_LEFT_EXTRA = ["xcmfb.xdivide", "xota.xvb_hold"]
CAPS_RIGHT_EXTRA = ["xreset_hold"]
# the cascode bias resistor, outside the left Miller capacitor, where nothing stands above it
RESISTOR_LEFT = ["xota.xcas_res"]
# the 40 um devices, above the plates
LONG_LEFT = ["xprecharge_feed", "xota.xab_hold_p"]
LONG_RIGHT = ["xota.xab_hold_n"]


def build_group(kit, devices, item, spare=0):
    if isinstance(item, tuple):
        return pair(kit, devices, *item, spare)
    model = devices[item].model
    if model == "cap_cmim":
        return capacitor(kit, devices, item)
    if model == "rppd":
        return resistor(kit, devices, item)
    return single(kit, devices, item, spare)


def key_of(group):
    return (group.body, group.well)


def line_up(groups, start, leftward=False):
    """Places groups side by side from start; returns the far end."""
    cursor = start
    previous = None
    for group in (reversed(groups) if leftward else groups):
        gap = 0.0 if previous is None else (GROUP_GAP if key_of(previous) == key_of(group) else WELL_GAP)
        if leftward:
            cursor -= gap
            group.x = snap(cursor - group.x1)
            cursor = group.x + group.x0
        else:
            cursor += gap
            group.x = snap(cursor - group.x0)
            cursor = group.x + group.x1
        previous = group
    return cursor


def runs(groups):
    """Neighbouring transistor groups that share a tie."""
    found = []
    for group in sorted(groups, key=lambda g: g.x):
        if group.body is None:
            continue
        last = found[-1][-1] if found else None
        if last and key_of(last) == key_of(group) and group.x + group.x0 - last.x - last.x1 < WELL_GAP + 0.1:
            found[-1].append(group)
        else:
            found.append([group])
    return found


def tie_runs(row):
    """Tap strips of one row, each with one or two drops, their heights still open."""
    found = []
    for run in runs(row):
        x0, x1 = run[0].x + run[0].x0, run[-1].x + run[-1].x1
        pieces = 1 if x1 - x0 < 12 else 2
        step = (x1 - x0) / pieces
        drops = [Terminal(run[0].body, "m1", 0.0, x0 + k * step + 0.4, x0 + (k + 1) * step - 0.4) for k in range(pieces)]
        found.append((run, x0, x1, drops))
    return found


def draw_ties(drawing, found, lower):
    for run, x0, x1, drops in found:
        well = run[0].well
        if lower:
            y = min(g.y + g.y0 for g in run) - 1.2
            well_box = (x0 - 0.5, y - 0.4, x1 + 0.5, max(g.y + g.y1 for g in run) + 0.4)
        else:
            y = max(g.y + g.y1 for g in run) + 0.6
            well_box = (x0 - 0.5, min(g.y + g.y0 for g in run) - 0.4, x1 + 0.5, y + 1.0)
        tap_strip(drawing, x0, x1, y, well)
        if well:
            drawing.rect(NWELL, *well_box)
        for drop in drops:
            drop.y = y + 0.3


def allocate(requests):
    """Gives every drop its own slot; requests: (terminal, parity)."""
    taken = set()
    for terminal, parity in requests:
        if terminal.fixed:
            slot = round(terminal.low / SLOT)
            assert abs(slot * SLOT - terminal.low) < 1e-6 and slot % 2 == parity, terminal
            assert slot not in taken, terminal
            taken.add(slot)
            terminal.x = slot * SLOT
    for terminal, parity in sorted((r for r in requests if not r[0].fixed), key=lambda r: r[0].high - r[0].low):
        first, last = int(-(-terminal.low // SLOT)), int(terminal.high // SLOT)
        centre = (terminal.low + terminal.high) / 2 / SLOT
        free = [slot for slot in range(first, last + 1) if slot % 2 == parity and slot not in taken]
        if not free:
            raise SystemExit(f"no slot for {terminal.net} between {terminal.low:.2f} and {terminal.high:.2f}")
        slot = min(free, key=lambda s: abs(s - centre))
        taken.add(slot)
        terminal.x = snap(slot * SLOT)


PARTNERS = {"VIP": "VIN", "VOP": "VON", "VREFP": "VREFN"}
SHIELD = "VSS"
# high-impedance nets of the CMFB, each between shields so that no clock track runs beside them
QUIET = ("vb", "cmc")


def partner(net, nets):
    """The other half of a differential net, if both are in the channel."""
    if net in PARTNERS:
        other = PARTNERS[net]
    elif net.endswith("_p"):
        other = net[:-2] + "_n"
    else:
        return None
    return other if other in nets else None


def pack(nets, spans):
    """Left-edge packing of single nets onto tracks."""
    ends, packed = [], []
    for net in sorted(nets, key=lambda net: spans[net][0]):
        low, high = spans[net]
        for index, end in enumerate(ends):
            if end + 1.0 < low:
                ends[index] = high
                packed[index].append(net)
                break
        else:
            ends.append(high)
            packed.append([net])
    return packed


def plan_channel(drops):
    """Tracks from the bottom of the channel. Each P and N pair runs side by side with equal spans and VSS
    shields on both sides, so that both halves see the same wiring. Nets that are mostly reached from
    below lie low and those reached from above lie high, so that few drops from the two sides run
    beside each other. drops: (net, x, from above)."""
    spans, above = {}, {}
    for net, x, upper in drops:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        above.setdefault(net, []).append(upper)
    share = {net: sum(flags) / len(flags) for net, flags in above.items()}
    pairs = []
    for net in sorted(spans):
        other = partner(net, spans)
        if other:
            pairs.append((net, other))
            low, high = min(spans[net][0], spans[other][0]), max(spans[net][1], spans[other][1])
            spans[net] = spans[other] = (low, high)
    paired = {net for pair in pairs for net in pair}
    singles = [net for net in spans if net not in paired and net != SHIELD]
    items = [((share[a] + share[b]) / 2, [[SHIELD], [a], [b], [SHIELD]]) for a, b in pairs]
    items += [(share[net], [[SHIELD], [net], [SHIELD]]) for net in QUIET if net in singles]
    singles = [net for net in singles if net not in QUIET]
    for low_side in (True, False):
        for nets in pack([net for net in singles if (share[net] < 0.5) == low_side], spans):
            items.append((sum(share[net] for net in nets) / len(nets), [nets]))
    order = [[SHIELD]]
    for _, rows in sorted(items, key=lambda item: item[0]):
        for row in rows:
            if not (row == [SHIELD] and order[-1] == [SHIELD]):
                order.append(row)
    if order[-1] != [SHIELD]:
        order.append([SHIELD])
    tracks = {net: index for index, nets in enumerate(order) for net in nets if net != SHIELD}
    shields = [index for index, nets in enumerate(order) if nets == [SHIELD]]
    low = min(low for low, _ in spans.values()) - 1.0
    high = max(high for _, high in spans.values()) + 1.0
    spans[SHIELD] = (low, high)
    return tracks, shields, spans, len(order)


def drop(drawing, terminal, y, track):
    """Stack at the terminal and a Metal4 drop to the net's track."""
    x = terminal.x
    if terminal.start in ("m1", "m2"):
        via_stack(drawing, x, y, terminal.start)
    elif terminal.start == "m5":
        via_stack(drawing, x, y, "m5")
    drawing.rect(METAL4, x - 0.1, min(y, track) - 0.2, x + 0.1, max(y, track) + 0.2)
    drawing.square(VIA3, x, track, VIA)


def main():
    devices = flat_devices()
    library = gdstk.Library("cyc_mdac", unit=1e-6, precision=1e-9)
    kit = Kit(library)

    # groups, made one at a time
    long = LONG_LEFT + LONG_RIGHT
    outer_left = [build_group(kit, devices, name, 1) for name in NMOS_SIDE + NMOS_CENTRE_LEFT if name not in long]
    outer_right = [build_group(kit, devices, name, 1) for name in NMOS_CENTRE_RIGHT + mirrored(NMOS_SIDE) if name not in long]
    long_left = [build_group(kit, devices, name) for name in LONG_LEFT]
    long_right = [build_group(kit, devices, name) for name in LONG_RIGHT]
    # The sinks, cascodes and second-stage loads stand over the switches' drops, so they get a third
    # spare slot; bias_c found no free drop above the cascodes with two.
    inner = ([build_group(kit, devices, item, 3) for item in PAIRS_LOW[:3]] + [build_group(kit, devices, PAIRS_LOW[3], 2)]
             + [build_group(kit, devices, PMOS_CENTRE[0], 2)] + [build_group(kit, devices, item, 2) for item in PAIRS_LOW[4:]]
             + [build_group(kit, devices, name, 2) for name in PMOS_CENTRE[1:]])
    upper_left = [build_group(kit, devices, name, 1) for name in PMOS_SIDE + PMOS_UPPER[:2]]
    upper_right = [build_group(kit, devices, name, 1) for name in PMOS_UPPER[2:] + mirrored(PMOS_SIDE)]
    caps_left = [build_group(kit, devices, name) for name in RESISTOR_LEFT + CAPS_SIDE + CAPS_LEFT_EXTRA]
    caps_right = [build_group(kit, devices, name) for name in CAPS_RIGHT_EXTRA + mirrored(CAPS_SIDE)]
    array = unit_array(kit, SLOT)

    # the array's plan holds the schematic's units
    for side in "pn":
        for kind in ("cs", "cf"):
            names = [name for name in devices if re.fullmatch(rf"x{kind}_{side}\d+", name)]
            planned = sum(plan.count(kind) for each, plan in column_plan(ARRAY_SIDES) if each == side)
            assert len(names) == planned, (kind, side, len(names), planned)
            assert all(abs(number(devices[name].params[key]) * 1e6 - UNIT) < 1e-6 for name in names for key in "wl"), names

    # every device drawn once
    groups = outer_left + outer_right + inner + upper_left + upper_right + caps_left + caps_right + long_left + long_right
    drawn = [name for group in groups for name in group.name.split("+")]
    units = {name for name, device in devices.items() if device.model == "cap_cmim" and re.match(r"(xcs|xcf)_", name)}
    missing = set(devices) - set(drawn) - units
    assert not missing and len(drawn) == len(set(drawn)), (missing, drawn)

    # x placement: the OTA's matched devices under the array, the switches below them
    centre = (array.x0 + array.x1) / 2

    def centred(row):
        width = sum(g.x1 - g.x0 for g in row) + WELL_GAP * (len(row) - 1)
        line_up(row, snap(centre - width / 2))

    centred(inner)
    outer = outer_left + outer_right
    centred(outer)
    line_up(upper_left, array.x0 - WELL_GAP, leftward=True)
    line_up(upper_right, array.x1 + WELL_GAP)
    line_up(caps_left, array.x0 - WELL_GAP, leftward=True)
    line_up(caps_right, array.x1 + WELL_GAP)
    line_up(long_left, array.x0 - WELL_GAP, leftward=True)
    line_up(long_right, array.x1 + WELL_GAP)
    lower = inner + outer
    upper = upper_left + upper_right
    caps = caps_left + caps_right
    highest = long_left + long_right

    # slots and tracks
    lower_ties, upper_ties = tie_runs(inner) + tie_runs(outer), tie_runs(upper) + tie_runs(highest)
    requests = []
    for group in lower + upper + caps + highest + [array]:
        parity = 0 if group in lower else 1
        for terminal in group.terminals:
            if not terminal.fixed:
                terminal.low += group.x
                terminal.high += group.x
            requests.append((terminal, parity))
    requests += [(t, 0) for *_, drops in lower_ties for t in drops] + [(t, 1) for *_, drops in upper_ties for t in drops]
    allocate(requests)
    tracks, shields, spans, count = plan_channel([(terminal.net, terminal.x, parity == 1) for terminal, parity in requests])
    height = TRACK * (count + 1)

    def track_y(terminal, lower):
        if terminal.net == SHIELD:
            index = shields[0] if lower else shields[-1]
        else:
            index = tracks[terminal.net]
        return snap(TRACK * (index + 1))

    # y placement about the channel
    for group in inner:
        group.y = snap(-1.0 - group.y1)
    outer_top = min(g.y + g.y0 for g in inner) - 3.0
    for group in outer:
        group.y = snap(outer_top - group.y1)
    for group in upper:
        group.y = snap(height + 1.0 - group.y0)
    array.y = snap(height + 1.0 - array.y0)
    top_of_upper = max(g.y + g.y1 for g in upper) + 2.2
    for group in caps:
        group.y = snap(top_of_upper - group.y0)
    top_of_caps = max(g.y + g.y1 for g in caps) + 1.0
    for group in highest:
        group.y = snap(top_of_caps - group.y0)

    # drawing
    top = gdstk.Cell("cyc_mdac")
    library.add(top)
    drawing = Drawing()
    draw_ties(drawing, lower_ties, lower=True)
    draw_ties(drawing, upper_ties, lower=False)
    for group in lower + upper + caps + highest + [array]:
        drawing.extend(group.drawing.moved(group.x, group.y))
        for terminal in group.terminals:
            y = snap(terminal.y + group.y)
            if terminal.start == "tm1":
                top_plate_drop(drawing, terminal.x, y, group.y + 1.0)
            drop(drawing, terminal, y, track_y(terminal, group in lower))
    for *_, drops in lower_ties:
        for terminal in drops:
            drop(drawing, terminal, terminal.y, track_y(terminal, True))
    for *_, drops in upper_ties:
        for terminal in drops:
            drop(drawing, terminal, terminal.y, track_y(terminal, False))

    # tracks, and the shields joined at both ends of the channel
    rows = {net: [index] for net, index in tracks.items()} | {SHIELD: shields}
    for net, indices in rows.items():
        low, high = spans[net]
        for index in indices:
            y = TRACK * (index + 1)
            drawing.rect(METAL3, low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    for x in spans[SHIELD]:
        drawing.rect(METAL4, x - 0.1, TRACK * (shields[0] + 1) - 0.2, x + 0.1, TRACK * (shields[-1] + 1) + 0.2)
        for index in shields:
            drawing.square(VIA3, x, TRACK * (index + 1), VIA)

    for layer, x0, y0, x1, y1 in drawing.rects:
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    for cell, x, y in drawing.refs:
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
    for net in PORTS + PROBED:
        low, _ = spans[net]
        y = TRACK * ((shields[0] if net == SHIELD else tracks[net]) + 1)
        top.add(gdstk.Label(net, (snap(low), snap(y)), layer=METAL3_LABEL[0], texttype=METAL3_LABEL[1]))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    box = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {count} tracks")


if __name__ == "__main__":
    main()
