import math
import os
import re

import pya

# klayout -zz -rd ip=FOLDER -rd gds=FILE -r layout/core.py, with KLAYOUT_PATH
# set to the kit's klayout folder so that the SG13_dev library is registered
ip_folder = globals().get("ip", "ip")
gds_file = globals().get("gds", "build/layout/core.gds")

GRID = 0.005
LIBRARY = "SG13_dev"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
VIA_LAYER = {"poly": "GatPoly", "m1": "Metal1", "m2": "Metal2", "m3": "Metal3",
             "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# every row of transistors shares these heights: NMOS tops at YN, PMOS
# bottoms at YP, gate contacts and stage nodes at YG, RUN and the ring
# output track at YR
YN = 0.0
YP = 2.6
YG = 1.3
YR = 0.6
PITCH = 6.0
PITCH_NAND = 8.4
AXIS_GAP = 1.0


def snap(value):
    return round(value / GRID) * GRID


# schematic

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
KIT = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh",
       "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}


def number(text, scope):
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(\d)(meg|[tgkmunpf])\b",
                            lambda m: "%se%d" % (m.group(1), round(math.log10(SUFFIX[m.group(2)]))),
                            text[1:-1])
        return float(eval(expression, {"__builtins__": {}}, scope))
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if match:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    if text in scope:
        return scope[text]
    raise ValueError("not a number: " + text)


class Element:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.kind = KIT.get(model, "subckt")

    def __getattr__(self, key):
        try:
            return self.params[key]
        except KeyError:
            raise AttributeError(key)

    @property
    def fingers(self):
        return int(round(self.params.get("ng", 1)))

    @property
    def finger_um(self):
        return self.w * 1e6 / self.fingers


class Subckt:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.lines = []


def read_spice(paths):
    subckts = {}
    current = None
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                defaults = dict(t.lower().split("=", 1) for t in tokens[2:] if "=" in t)
                current = Subckt(tokens[1], ports, defaults)
                subckts[tokens[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                current.lines.append(tokens)
    return subckts


def elements(subckts, name, overrides=None):
    sub = subckts[name]
    scope = {}
    for key, value in sub.defaults.items():
        scope[key] = number(value, scope)
    scope.update(overrides or {})
    result = []
    for tokens in sub.lines:
        words = [t for t in tokens[1:] if "=" not in t]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = number(value, scope)
        result.append(Element(tokens[0], words[:-1], words[-1], params))
    return result


# drawing

def micron(metres):
    return ("%.4f" % (metres * 1e6)).rstrip("0").rstrip(".") + "u"


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.vias = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(shape)
        return shape

    def hwire(self, layer, x1, x2, y, width=0.2):
        return self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.2):
        return self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        for target in (TEXT[layer], LAYER[layer]):
            self.cell.shapes(self.layout.layer(*target)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, child, trans):
        self.cell.insert(pya.DCellInstArray(child.cell.cell_index(), trans))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError("no PCell %s in %s" % (name, LIBRARY))
        trans = pya.DTrans(rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*LAYER[layer]))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbbox().transformed(iterator.dtrans()).transformed(trans)
                if box not in found:
                    found.append(box)
            iterator.next()
        return found

    def via(self, x, y, bottom, top, patch="h"):
        key = (bottom, top)
        if key not in self.vias:
            self.vias[key] = self.layout.create_cell(
                "via_stack", LIBRARY,
                {"b_layer": VIA_LAYER[bottom], "t_layer": VIA_LAYER[top],
                 "vn_columns": 1, "vn_rows": 1})
        self.cell.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(snap(x), snap(y))))
        # the stack's own pads on Metal2 to Metal4 are under the minimum area
        start = METALS.index(bottom) + 1 if bottom in METALS else 0
        for layer in METALS[start:METALS.index(top)]:
            if layer in ("m2", "m3", "m4"):
                if patch == "h":
                    self.box(layer, x - 0.3, y - 0.13, x + 0.3, y + 0.13)
                else:
                    self.box(layer, x - 0.13, y - 0.3, x + 0.13, y + 0.3)

    def contact(self, x, y):
        self.via(x, y, "poly", "m1")
        self.box("m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)


class Mos:
    def __init__(self, sheet, element, x, y, rotation=0):
        self.element = element
        self.fingers = element.fingers
        params = {"w": micron(element.w), "l": micron(element.l), "ng": str(self.fingers)}
        cell, trans = sheet.pcell(element.kind, params, x, y, rotation)
        along = (lambda b: b.left) if rotation % 2 == 0 else (lambda b: b.bottom)
        self.strips = sorted(sheet.shapes(cell, trans, "m1"), key=along)
        self.gates = sorted(sheet.shapes(cell, trans, "poly"), key=along)
        if len(self.strips) != self.fingers + 1 or len(self.gates) != self.fingers:
            raise RuntimeError("%s: unexpected PCell geometry" % element.name)
        self.box = pya.DBox()
        for active in sheet.shapes(cell, trans, "activ"):
            self.box += active
        self.swapped = False

    @property
    def drains(self):
        return self.strips[0::2] if self.swapped else self.strips[1::2]

    @property
    def sources(self):
        return self.strips[1::2] if self.swapped else self.strips[0::2]


def place_n(sheet, element, x, top=YN):
    return Mos(sheet, element, x, top - element.finger_um)


def place_p(sheet, element, x, bottom=YP):
    return Mos(sheet, element, x, bottom)


def upright(sheet, element, right, bottom):
    return Mos(sheet, element, right, bottom, rotation=1)


def gate_to(sheet, mos, y, contact_x=None):
    first = mos.gates[0]
    if mos.box.top <= YN + 1e-6:
        end = first.top
        bar = (end, end + 0.3)
    else:
        end = first.bottom
        bar = (end - 0.3, end)
    if mos.fingers > 1:
        sheet.box("poly", first.left, bar[0], mos.gates[-1].right, bar[1])
    sheet.box("poly", first.left, min(end, y), first.left + 0.13, max(end, y))
    if contact_x is None:
        contact_x = first.left - 0.4
    sheet.box("poly", min(contact_x - 0.15, first.left), y - 0.15,
              max(contact_x + 0.15, first.left + 0.13), y + 0.15)
    sheet.contact(contact_x, y)
    return contact_x


def side_contact(sheet, mos, y):
    gate = mos.gates[0]
    if not gate.bottom + 0.15 <= y <= gate.top - 0.15:
        raise RuntimeError("%s: gate contact off the gate" % mos.element.name)
    x = gate.right + 0.35
    sheet.box("poly", gate.right - 0.1, y - 0.15, gate.right + 0.5, y + 0.15)
    sheet.contact(x, y)
    sheet.via(x, y, "m1", "m2")
    return x, y


def drains_to(sheet, mos, y):
    for strip in mos.drains:
        sheet.box("m1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
    sheet.box("m1", mos.drains[0].left, y - 0.1, mos.drains[-1].right, y + 0.1)


def sources_to(sheet, mos, y):
    for strip in mos.sources:
        sheet.box("m1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def inverter(sheet, up, down, dx, y=YG):
    p = place_p(sheet, up, dx)
    n = place_n(sheet, down, dx)
    contact = gate_to(sheet, n, y)
    gate_to(sheet, p, y)
    drains_to(sheet, n, 0.76)
    drains_to(sheet, p, 1.84)
    right = max(n.drains[-1].right, p.drains[-1].right)
    output = pya.DBox(right - 0.16, 0.66, right, 1.94)
    sheet.box("m1", n.drains[-1].left, 0.66, right, 0.86)
    sheet.box("m1", p.drains[-1].left, 1.74, right, 1.94)
    sheet.box("m1", output.left, output.bottom, output.right, output.top)
    return contact, output, n, p


def ptap_row(sheet, x1, x2, y):
    sheet.pcell("ptap1", {"w": micron((x2 - x1) * 1e-6), "l": "0.78u"}, x1, y - 0.39)
    sheet.box("m1", x1 + 0.2, y - 0.3, x2 - 0.2, y + 0.3)


def ntap_row(sheet, x1, x2, y):
    # 1 um across, the least width of the nBuLay that ntap1 draws (NBL.a)
    sheet.pcell("ntap1", {"w": micron((x2 - x1) * 1e-6), "l": "1u"}, x1, y - 0.5)
    sheet.box("m1", x1 + 0.2, y - 0.47, x2 - 0.2, y + 0.47)


def mim(sheet, element, x, y):
    sheet.pcell("cmim", {"w": micron(element.w), "l": micron(element.l)}, x, y)
    return pya.DBox(snap(x), snap(y), snap(x + element.w * 1e6), snap(y + element.l * 1e6))


# ring and its buffer

class Stage:
    pass


def ring_stages(subckts, name):
    devices = elements(subckts, name)
    vin, run, out, vddr, vss = subckts[name].ports[:5]
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]

    def find(kind, terminal, net):
        return [d for d in mos if d.kind == kind and d.nets[terminal] == net]

    # walk the loop from the ring output, one inverting stage per node
    stages = []
    node = out
    while not stages or node != out:
        pairs = [(up, down) for up in find("pmos", 1, node) for down in find("nmos", 1, node)
                 if up.nets[0] == down.nets[0]]
        if len(pairs) != 1 or len(stages) > 20:
            raise RuntimeError("%s: no single stage driven by %s" % (name, node))
        stage = Stage()
        stage.up, stage.down = pairs[0]
        stage.input = node
        stage.node = stage.up.nets[0]
        stage.run_up = ([d for d in find("pmos", 1, run) if d.nets[0] == stage.node] or [None])[0]
        stage.run_down = None
        if stage.run_up is not None:
            stage.run_down = [d for d in find("nmos", 1, run) if d.nets[0] == stage.down.nets[2]][0]
        bottom = stage.run_down or stage.down
        feet = [d for d in find("nmos", 0, bottom.nets[2]) if bottom.nets[2] != vss]
        heads = [d for d in find("pmos", 0, stage.up.nets[2]) if stage.up.nets[2] != vddr]
        if len(feet) + len(heads) != 1:
            raise RuntimeError("%s: stage %s has no single starving device" % (name, stage.node))
        stage.starve = (feet or heads)[0]
        stage.load = [d for d in devices if d.kind == "cmim" and d.nets[0] == stage.node][0]
        stages.append(stage)
        node = stage.node
    if stages[0].run_up is None or any(s.run_up is not None for s in stages[1:]):
        raise RuntimeError("%s: stage 1 must be the only NAND on %s" % (name, run))
    for s in stages:
        for d, most in ((s.up, 2), (s.down, 2), (s.run_up, 1), (s.run_down, 1)):
            if d is not None and d.fingers > most:
                raise RuntimeError("%s: drawn with at most %d finger(s)" % (d.name, most))
    gate = {s.starve.nets[1] for s in stages}
    if len(gate) != 1:
        raise RuntimeError("%s: the starving devices must share one gate net" % name)
    used = {d.name for s in stages
            for d in (s.up, s.down, s.run_up, s.run_down, s.starve, s.load) if d is not None}
    bias = [d for d in devices if d.name not in used]
    return stages, bias, (vin, run, out, vddr, vss), stages[0].starve.kind == "nmos"


def buffer_chain(subckts, overrides):
    devices = elements(subckts, "buf", overrides)
    net, out = subckts["buf"].ports[:2]
    chain = []
    while net != out:
        up = [d for d in devices if d.kind == "pmos" and d.nets[1] == net]
        down = [d for d in devices if d.kind == "nmos" and d.nets[1] == net]
        if len(up) != 1 or len(down) != 1 or up[0].nets[0] != down[0].nets[0]:
            raise RuntimeError("buf: %s does not drive one inverter" % net)
        if up[0].nets[2] != up[0].nets[3]:
            raise RuntimeError("buf: %s must have its body on its source" % up[0].name)
        chain.append((up[0], down[0]))
        net = up[0].nets[0]
    if 2 * len(chain) != len(devices):
        raise RuntimeError("buf: devices outside the inverter chain")
    return chain


# bias section: rows of items on either side of a channel of Metal2 tracks.
# Every item is its own cell, drawn with its terminals along y = 0, and each
# terminal drops to its net's track on a Metal3 stub of its own column.

ITEM_GAP = 1.8          # NW.b1 between wells of different nets
COLUMN = 0.85           # least distance between stubs of different nets
TRACK = 0.9
ACTIVE_Y = 1.0


class Item:
    def __init__(self, layout, name):
        self.sheet = Sheet(layout, name)
        self.terminals = []
        self.width = 0.0
        self.height = 0.0

    def terminal(self, net, x, y, layer="m1"):
        if layer == "m1":
            self.sheet.via(x, y, "m1", "m3")
        else:
            self.sheet.via(x, y, "m3", layer)
        self.terminals.append((net, x, y))


def mos_item(layout, name, devices, body, kind):
    item = Item(layout, name)
    sheet = item.sheet
    widest = max(d.finger_um for d in devices)
    contact_y = ACTIVE_Y + widest + 0.63
    tap_y = contact_y + 1.3
    x = 1.8
    for d in devices:
        if d.l * 1e6 < 1.5:
            raise RuntimeError("%s: too short for the bias rows" % d.name)
        mos = Mos(sheet, d, x, ACTIVE_Y)
        middle = ACTIVE_Y + d.finger_um / 2
        for strip in mos.sources:
            item.terminal(d.nets[2], strip.center().x, middle)
        for strip in mos.drains:
            item.terminal(d.nets[0], strip.center().x, middle)
        # a narrow neck to the contact, since poly over field loads the gate net
        for gate in mos.gates:
            middle = gate.center().x
            sheet.box("poly", middle - 0.25, gate.top - 0.1, middle + 0.25, contact_y + 0.15)
            sheet.contact(middle, contact_y)
            item.terminal(d.nets[1], middle, contact_y)
        x = mos.box.right + 1.2
    item.width = x - 0.2
    if kind == "pmos":
        ntap_row(sheet, 0.3, item.width - 0.3, tap_y)
        sheet.box("nwell", 0.0, ACTIVE_Y - 0.5, item.width, tap_y + 0.9)
    else:
        ptap_row(sheet, 0.3, item.width - 0.3, tap_y)
    item.terminal(body, 0.8, tap_y)
    item.height = tap_y + 0.9
    return item


def resistor_item(layout, name, element):
    # one PCell with the schematic's bends (l is the length of one stripe),
    # so that each resistor is a single device of the extraction
    item = Item(layout, name)
    bends = int(round(element.params.get("b", 0)))
    params = {"w": micron(element.w), "l": micron(element.l), "b": str(bends)}
    # The kit's rppd PCell fails for a poly space of 0.36 to 0.67 um, and for
    # an odd count of stripes at 0.4 um and more, so the schematics keep its
    # 0.18 um.
    if "ps" in element.params:
        params["ps"] = micron(element.ps)
    cell = layout.create_cell(element.kind, LIBRARY, params)
    if cell is None:
        raise RuntimeError("no PCell %s in %s" % (element.kind, LIBRARY))

    # An odd b puts both ends at the bottom, the last one a few tens of nm
    # lower, since the PCell lengthens its last stripe. At least three bends
    # keep the two stubs a column apart.
    ends = sorted(item.sheet.shapes(cell, pya.DTrans(), "m1"), key=lambda box: box.left)
    if bends % 2 == 0 or len(ends) != 2 or abs(ends[0].center().y - ends[1].center().y) > 0.5:
        raise RuntimeError("%s: b must be odd, so that both ends are at the bottom" % element.name)
    if ends[1].center().x - ends[0].center().x < COLUMN:
        raise RuntimeError("%s: too few bends for two stubs" % element.name)
    body = cell.dbbox()
    x0 = snap(0.3 - body.left)
    y0 = snap(1.0 - ends[0].center().y)
    item.sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y0)))
    for net, end in zip(element.nets[:2], ends):
        item.terminal(net, x0 + end.center().x, y0 + end.center().y)
    item.width = x0 + body.right + 0.3
    item.height = y0 + body.top + 0.3
    return item


def mim_item(layout, name, element):
    item = Item(layout, name)
    sheet = item.sheet
    x0, y0 = 0.6, 2.4
    box = mim(sheet, element, x0, y0)
    via_y = 0.7

    # top plate through a TopMetal1 tab, bottom plate through a Metal5 tab;
    # the tab covers the whole plate, since the PCell insets its own
    # TopMetal1 on small sizes
    top_x = x0 + 0.82
    sheet.box("tm1", box.left - 0.02, via_y, max(top_x + 0.82, box.right + 0.02), box.top + 0.02)
    item.terminal(element.nets[0], top_x, via_y, "tm1")
    bottom_x = box.right + 0.3
    sheet.box("m5", bottom_x - 0.15, via_y - 0.15, bottom_x + 0.15, box.bottom - 0.3)
    item.terminal(element.nets[1], bottom_x, via_y, "m5")
    item.width = box.right + 0.9
    item.height = box.top + 0.6
    return item


def clashes(a, b):
    # two stubs (net, x, y1, y2) that would touch
    return (a[0] != b[0] and abs(a[1] - b[1]) < COLUMN - 1e-6
            and min(a[3], b[3]) > max(a[2], b[2]) - 0.5)


# wiring load of the starving gate net, from the kit's Magic extraction rules
# (area and perimeter capacitance to substrate, aF/um2 and aF/um); the two
# rings differ in the devices on that net, so their wire is evened out by it
LOAD = {"poly": (87.43, 44.54), "m1": (35.02, 39.59), "m2": (18.18, 34.80), "m3": (11.99, 31.35)}

# With equal counts the extraction still finds about 0.65 fF more on pring's
# net than on nring's (aF here), in part because nring's bias line runs a few
# microns from its own ring wiring, and the coupling between the two stays
# within the net. The figure comes from the wiring bench and must be measured
# again after a change to either net's wiring or to the bias rows.
STARVING_TRIM = {"pring": 650.0}


def wire_load(layer, length, width):
    area, perimeter = LOAD[layer]
    return length * (area * width + 2 * perimeter)


def device_load(d, net):
    load = 0.0
    if d.nets[1] == net:
        # the PCell's end caps over field
        load += d.fingers * (LOAD["poly"][0] * 0.36 * d.l * 1e6 + LOAD["poly"][1] * (2 * d.l * 1e6 + 0.72))
    strips = ((d.fingers + 1) // 2 if d.nets[0] == net else 0) + (d.fingers // 2 + 1 if d.nets[2] == net else 0)
    return load + strips * wire_load("m1", d.finger_um, 0.16)


def place_row(items, start, taken):
    x = start
    placed = []
    for item in items:
        def free(x0):
            return not any(net != other and abs(x0 + tx - ox) < COLUMN - 1e-6
                           for net, tx, _ in item.terminals for other, ox in taken)
        while not free(x):
            x += 0.1
        x = snap(x)
        placed.append((item, x))
        taken.extend((net, x + tx) for net, tx, _ in item.terminals)
        x += item.width + ITEM_GAP
    return placed


def plan_tracks(above, below, columns, fixed):
    # stubs from above and below the channel as (track key, x); a key from
    # above that shares a column with a key from below needs the upper track
    spans = {}

    def reach(key, x):
        left, right = spans.get(key, (x, x))
        spans[key] = (min(left, x), max(right, x))

    # a supply with nothing above the channel gets no upper track, since the
    # strap alone would leave a piece of Metal2 under the minimum area
    power = {net for net, _ in columns}
    upper = [(net, x) for net, x in columns
             if any(key == net for key, _ in above) or all(key != net + "/below" for key, _ in below)]
    for key, x in above + upper + below:
        reach(key, x)
    reach(*fixed)

    # a supply strap from above goes on to the supply's lower track
    for net, x in columns:
        if net + "/below" in spans:
            reach(net + "/below", x)
    under = {key: set() for key in spans}
    for a, xa in above + upper:
        for b, xb in below:
            if a != b and abs(xa - xb) < COLUMN:
                under[a].add(b)
    # the supplies take the outer tracks, so they never close a cycle
    for key in spans:
        for net in power:
            if key not in power and key in spans and net in spans:
                under[net].add(key)
            if not key.endswith("/below") and net + "/below" in spans:
                under[key].add(net + "/below")
    over = {key: {a for a in spans if key in under[a]} for key in spans}
    assigned = {}
    track = 0
    while len(assigned) < len(spans):
        end = None
        ready = [k for k in spans if k not in assigned and all(assigned.get(a, track) < track for a in over[k])]
        if not ready:
            raise ValueError("no track order")
        for key in sorted(ready, key=lambda k: spans[k][0]):
            if end is None or end + 1.2 < spans[key][0]:
                assigned[key] = track
                end = spans[key][1]
        track += 1
    return assigned, track, spans


def draw_bias(layout, sheet, prefix, bias, ports, top, vin, starving, width, extra):
    # ports: (net, x, y) where a Metal3 strap comes down from above; the
    # starving gate net (net, x, y) has a line of its own under the ring
    gate_net, gate_x, gate_y = starving
    groups = {}
    resistors = []
    caps = []
    for d in bias:
        if d.kind in ("nmos", "pmos"):
            near = gate_net in d.nets[:3]
            groups.setdefault((not near, d.kind, d.nets[3]), []).append(d)
        elif d.kind in ("rppd", "rhigh", "rsil"):
            resistors.append(d)
        elif d.kind == "cmim":
            caps.append(d)
        else:
            raise RuntimeError("%s: %s cannot be drawn in the bias section" % (prefix, d.name))
    resistor_row = [resistor_item(layout, "%s_%s" % (prefix, r.name), r) for r in resistors]
    width = max(width, sum(i.width + ITEM_GAP for i in resistor_row) - ITEM_GAP + 1.5)

    # the items on the starving gate net first, in the row next to its line;
    # the rest above and below the channel, the resistors further below
    items = []
    for c in sorted(caps, key=lambda c: gate_net not in c.nets):
        items.append((gate_net not in c.nets, mim_item(layout, "%s_%s" % (prefix, c.name), c)))
    for (away, kind, body), devices in sorted(groups.items(), key=lambda g: (g[0][0], g[0][1] != "nmos")):
        chunk = []
        for d in devices + [None]:
            size = sum(m.fingers * (m.l * 1e6 + 0.38) + 1.2 for m in chunk)
            if d is None or (chunk and size + d.fingers * (d.l * 1e6 + 0.38) > width / 2 - 3.0):
                items.append((away, mos_item(layout, "%s_%s" % (prefix, chunk[0].name), chunk, body, kind)))
                chunk = []
            if d is not None:
                chunk.append(d)
    items.sort(key=lambda pair: pair[0])

    # rows of about equal length, whatever the width of the resistor row
    fill = max(width, sum(item.width + ITEM_GAP for _, item in items) / 2)
    row_a = []
    row_b = []
    for away, item in items:
        if not away or sum(i.width + ITEM_GAP for i in row_a) + item.width <= fill:
            row_a.append(item)
        else:
            row_b.append(item)

    # the resistors' stubs cross the row below the channel, which keeps clear of them
    columns = [(net, x) for net, x, _ in ports]
    placed_a = place_row(row_a, 1.5, list(columns))
    above = [(net, x + tx) for item, x in placed_a for net, tx, _ in item.terminals if net != gate_net]
    if any(net == gate_net for item in row_b for net, _, _ in item.terminals):
        raise RuntimeError("%s: the devices on %s do not fit in one row" % (prefix, gate_net))
    power = {net for net, _, _ in ports}
    for attempt in range(40):
        placed_c = place_row(resistor_row, 1.5 + 0.3 * attempt, list(columns))
        placed_b = place_row(row_b, 1.5 + 0.3 * attempt,
                             columns + [(net, x + tx) for item, x in placed_c for net, tx, _ in item.terminals])
        below = [(net + "/below" if net in power else net, x + tx)
                 for item, x in placed_b + placed_c for net, tx, _ in item.terminals]
        try:
            assigned, count, spans = plan_tracks(above, below, columns, (vin, -AXIS_GAP))
            break
        except ValueError:
            continue
    else:
        raise RuntimeError("%s: no order of the channel tracks" % prefix)
    line_end = max(x + tx for item, x in placed_a for net, tx, _ in item.terminals if net == gate_net) + extra

    # heights, from the starving line down
    line_y = top
    y_a = line_y - 1.0 - max(i.height for i in row_a)
    track_y = {key: y_a - 0.6 - TRACK * k for key, k in assigned.items()}
    track_y[gate_net] = line_y
    y_b = y_a - 0.6 - TRACK * (count - 1) - 0.6
    y_c = y_b - max([i.height + 2.0 for i in row_b] or [0.0])
    stubs = [(gate_net, gate_x, line_y, gate_y, [gate_net])]
    for item, x in placed_a:
        sheet.place(item.sheet, pya.DTrans(x, y_a))
        for net, tx, ty in item.terminals:
            if net == gate_net:
                stubs.append((net, x + tx, y_a + ty, line_y, [net]))
            else:
                stubs.append((net, x + tx, track_y[net], y_a + ty, [net]))
    for placed, y in ((placed_b, y_b), (placed_c, y_c)):
        for item, x in placed:
            sheet.place(item.sheet, pya.DTrans(pya.DTrans.M0, x, y))
            for net, tx, ty in item.terminals:
                key = net + "/below" if net in power else net
                stubs.append((net, x + tx, y - ty, track_y[key], [key]))
    for net, x, y in ports:
        keys = [k for k in (net, net + "/below") if k in track_y]
        stubs.append((net, x, min(track_y[k] for k in keys), y, keys))
    for a in stubs:
        for b in stubs:
            if clashes(a, b):
                raise RuntimeError("%s: stubs of %s and %s clash at x = %.2f" % (prefix, a[0], b[0], a[1]))

    # tracks, stubs, and one via where stubs of a net stand closer than a column
    sheet.hwire("m2", gate_x - 0.15, line_end + 0.15, line_y, width=0.3)
    for key, (left, right) in spans.items():
        sheet.hwire("m2", left - 0.15, right + 0.15, track_y[key], width=0.3)
    vias = []
    for net, x, y1, y2, keys in stubs:
        sheet.vwire("m3", x, y1 - 0.1, y2 + 0.1)
        for key in keys:
            if not any(abs(x - vx) < 0.45 and abs(track_y[key] - vy) < 1e-6 for vx, vy in vias):
                sheet.via(x, track_y[key], "m2", "m3")
                vias.append((x, track_y[key]))
    for a in stubs:
        for b in stubs:
            if a[0] == b[0] and 1e-6 < b[1] - a[1] < COLUMN:
                low, high = max(a[2], b[2]) - 0.1, min(a[3], b[3]) + 0.1
                if high > low:
                    sheet.box("m3", a[1], low, b[1], high)

    # drawn length of the starving net's wiring, for matching the two rings
    starving_load = (wire_load("m2", line_end - gate_x + 0.3, 0.3)
                     + sum(wire_load("m3", b[3] - b[2], 0.2) for b in stubs if b[0] == gate_net)
                     + sum(device_load(d, gate_net) for d in bias if d.kind in ("nmos", "pmos")))
    bottom = y_c - max([i.height for i in resistor_row] or [0.0])
    return {"vin": (-AXIS_GAP, track_y[vin]), "bottom": bottom, "starving": starving_load}


# one ring with its bias section and buffer, stage 1 next to the axis at x = 0
def draw_half(layout, subckts, ring_name, buffer_overrides, extra=0.0):
    sheet = Sheet(layout, ring_name)
    stages, bias, ports, feet = ring_stages(subckts, ring_name)
    vin, run, out, vddr, vss = ports
    chain = buffer_chain(subckts, buffer_overrides)
    buffer_in, buffer_out, buffer_vdd, buffer_vddb = subckts["buf"].ports[:4]

    ring_ups = [s.up for s in stages] + [s.run_up for s in stages if s.run_up is not None]
    ring_downs = [s.down for s in stages] + [s.run_down for s in stages if s.run_down is not None]
    p_top = YP + max(d.finger_um for d in ring_ups + [p for p, _ in chain])
    ring_bottom = -max(d.finger_um for d in ring_downs)
    buffer_bottom = -max(n.finger_um for _, n in chain)

    columns = []
    x = 1.0
    for k in range(len(stages)):
        columns.append(x)
        x += PITCH_NAND if k == 0 else PITCH
    ring_end = x
    strap_vss = ring_end + 0.5
    strap_vdd = ring_end + 1.5

    # stage devices, the RUN pair left of the inverter pair
    outputs = []
    contacts = []
    pull_ups = []
    pull_downs = []
    for k, stage in enumerate(stages):
        x0 = columns[k]
        dx = x0 + 1.0 if stage.run_up is None else x0 + 3.4
        p = place_p(sheet, stage.up, dx)
        n = place_n(sheet, stage.down, dx)
        contacts.append(gate_to(sheet, n, YG))
        gate_to(sheet, p, YG)
        node = n.drains[0]
        sheet.box("m1", node.left, node.bottom, node.right, p.drains[0].top)
        outputs.append((node.left + node.right) / 2)
        ups = [p]
        bottom = n
        if stage.run_up is not None:
            p_run = place_p(sheet, stage.run_up, x0 + 1.0)
            # drain on the left, so that its source meets the other PMOS without passing the node
            p_run.swapped = True
            n_run = place_n(sheet, stage.run_down, x0 + 1.0)
            run_contact = gate_to(sheet, n_run, YR)
            gate_to(sheet, p_run, YR)
            sheet.box("m1", p_run.drains[0].left, 1.9, p_run.drains[0].right, p_run.drains[0].top)
            sheet.box("m1", p_run.drains[0].left, 1.9, node.right, 2.1)
            series_y = -min(stage.down.finger_um, stage.run_down.finger_um) / 2
            sheet.box("m1", n_run.drains[0].left, series_y - 0.1, n.sources[0].right, series_y + 0.1)
            ups.append(p_run)
            bottom = n_run
        pull_ups.append(ups)
        pull_downs.append(bottom)

    # stage nodes and their MIM loads above the P band
    loads = []
    load_top = 2.9 + max(s.load.l * 1e6 for s in stages)
    for k, stage in enumerate(stages):
        x_cap = outputs[k] + 1.5
        x_end = contacts[k + 1] + 0.13 if k + 1 < len(stages) else x_cap + 0.145
        sheet.hwire("m1", outputs[k] - 0.08, x_end, YG)
        sheet.via(x_cap, YG, "m1", "tm1")
        box = mim(sheet, stage.load, x_cap - stage.load.w * 1e6 / 2, load_top - stage.load.l * 1e6)
        loads.append(box)
        sheet.box("tm1", x_cap - 0.82, YG, x_cap + 0.82, box.top + 0.02)
    plate_top = load_top + 0.6
    sheet.box("m5", loads[0].left - 0.6, plate_top - 0.5, strap_vss + 0.5, plate_top)
    sheet.via(strap_vss, plate_top - 0.25, "m3", "m5")

    # ring output to stage 1 and the buffer
    sheet.via(outputs[-1], YR, "m1", "m2")
    sheet.hwire("m2", contacts[0] - 0.1, outputs[-1], YR)
    sheet.vwire("m2", contacts[0], YR - 0.1, YG + 0.1)
    sheet.via(contacts[0], YG, "m1", "m2", patch="v")

    sheet.hwire("m1", -AXIS_GAP, run_contact, YR)

    # starving devices
    # the gate contacts sit 1 um into the channel from the aligned end, so that
    # one M2 track reaches them all whatever the lengths
    starve_pins = []
    if feet:
        foot_top = ring_bottom - 0.6
        feet_bottom = foot_top - max(s.starve.l * 1e6 for s in stages) - 0.68
        for k, stage in enumerate(stages):
            for p in pull_ups[k]:
                sources_to(sheet, p, p_top + 1.0)
            source = pull_downs[k].sources[0]
            length = stage.starve.l * 1e6 + 0.68
            foot = upright(sheet, stage.starve, source.left - 0.32 + stage.starve.w * 1e6, foot_top - length)
            sheet.box("m1", source.left, foot.strips[-1].bottom, source.right, source.top)
            starve_pins.append(side_contact(sheet, foot, foot_top - 1.34))
            low = foot.strips[0]
            sheet.box("m1", low.left, feet_bottom - 1.2, low.right, low.top)
        vss_row = feet_bottom - 1.4
        buffer_vss_row = buffer_bottom - 1.4
        ntap_y = p_top + 1.4
        ptap_row(sheet, 1.0, strap_vss + 0.6, vss_row)
    else:
        head_bottom = p_top + 0.6
        heads_top = head_bottom + max(s.starve.l * 1e6 for s in stages) + 0.68
        for k, stage in enumerate(stages):
            ups = pull_ups[k]
            sources_to(sheet, pull_downs[k], buffer_bottom - 1.2)
            if len(ups) > 1:
                sheet.box("m1", ups[1].sources[0].left, p_top + 0.2, ups[0].sources[0].right, p_top + 0.4)
                sources_to(sheet, ups[0], p_top + 0.4)
            source = ups[-1].sources[0]
            head = upright(sheet, stage.starve, source.left - 0.87 + stage.starve.w * 1e6, head_bottom)
            sheet.box("m1", source.left, source.bottom, source.right, head.strips[0].top)
            starve_pins.append(side_contact(sheet, head, head_bottom + 1.34))
            high = head.strips[-1]
            sheet.box("m1", high.left, high.bottom, high.right, heads_top + 1.2)
        # one implant over the P band and the heads, so that no narrow pSD gap is left
        sheet.box("psd", columns[0], YP - 0.3, ring_end - 0.5, heads_top + 0.3)
        vss_row = buffer_bottom - 1.4
        buffer_vss_row = vss_row
        ntap_y = heads_top + 1.4

    # gate net along the starving devices
    gate_y = starve_pins[0][1]
    sheet.hwire("m2", 0.3, starve_pins[-1][0] + 0.15, gate_y)
    gate_load = (wire_load("m2", starve_pins[-1][0] + 0.15 - 0.3, 0.2)
                 + sum(device_load(s.starve, s.starve.nets[1]) for s in stages))
    sheet.via(0.3, gate_y, "m2", "m3")

    # buffer, the stages on the ring's rail in the ring's well and the rest
    # in a well of their own rail
    dx = strap_vdd + 2.0
    previous = None
    wells = []
    for up, down in chain:
        rail = up.nets[2]
        if wells and wells[-1][0] != rail:
            dx += 2.0
        contact, output, n, p = inverter(sheet, up, down, dx)
        if previous is None:
            sheet.hwire("m2", outputs[-1], contact, YR)
            sheet.vwire("m2", contact, YR - 0.1, YG + 0.1)
            sheet.via(contact, YG, "m1", "m2", patch="v")
        else:
            sheet.hwire("m1", previous.left, contact + 0.13, YG)
        sources_to(sheet, n, buffer_vss_row)
        sources_to(sheet, p, ntap_y)
        if wells and wells[-1][0] == rail:
            wells[-1][2] = p.box.right
        else:
            wells.append([rail, p.box.left, p.box.right])
        previous = output
        dx = max(n.box.right, p.box.right) + 1.6
    buffer_end = dx - 0.8
    if wells[0][0] != buffer_vdd or len(wells) != 2 or wells[1][0] != buffer_vddb:
        raise RuntimeError("buf: the first stages must run from %s and the rest from %s"
                           % (buffer_vdd, buffer_vddb))

    # taps, wells and straps
    if feet:
        ptap_row(sheet, strap_vss - 0.6, buffer_end, buffer_vss_row)
        sheet.via(strap_vss, buffer_vss_row, "m1", "m3")
    else:
        ptap_row(sheet, 1.0, buffer_end, vss_row)
    ring_well = (0.5, wells[0][2] + 0.8)
    buffer_well = (wells[1][1] - 0.8, buffer_end + 0.5)
    for left, right, start in ((ring_well[0], ring_well[1], 1.5), (buffer_well[0], buffer_well[1], buffer_well[0] + 0.3)):
        ntap_row(sheet, start, right - 0.3, ntap_y)
        sheet.box("nwell", left, 1.9, right, ntap_y + 1.0)
    vddb_x = buffer_well[0] + 1.0
    sheet.via(vddb_x, ntap_y, "m1", "m3")
    sheet.via(strap_vss, vss_row, "m1", "m3")
    sheet.via(strap_vdd, ntap_y, "m1", "m3")

    straps = [(vss, strap_vss, plate_top), (vddr, strap_vdd, ntap_y)]
    pins = draw_bias(layout, sheet, ring_name, bias, straps, min(vss_row, buffer_vss_row) - 1.5,
                     vin, (stages[0].starve.nets[1], 0.3, gate_y), buffer_end, extra)

    return sheet, {
        "top": ntap_y + 1.0, "vin": pins["vin"], "clock": ((previous.left + previous.right) / 2, YG),
        "vss": (strap_vss, plate_top), "vdd": (strap_vdd, ntap_y), "vddb": (vddb_x, ntap_y),
        "bottom": pins["bottom"], "starving": pins["starving"] + gate_load,
    }


# header, clamps and decoupling

def free_x(x, net, taken, step):
    while any(t[0] != net and abs(x - t[1]) < COLUMN for t in taken):
        x += step
    return snap(x)


def draw_hdr(layout, subckts, name, left, right):
    sheet = Sheet(layout, name)
    devices = elements(subckts, name)
    vdda, vss, enable = subckts[name].ports[:3]
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]
    drivers = [(p, n) for p in mos for n in mos if p.kind == "pmos" and n.kind == "nmos"
               and p.nets[1] == n.nets[1] == enable and p.nets[0] == n.nets[0]]
    if len(drivers) != 1:
        raise RuntimeError("hdr: expected one gate driver on " + enable)
    driver_p, driver_n = drivers[0]
    off = driver_p.nets[0]
    switches = [d for d in mos if d is not driver_p and d is not driver_n]
    rails = {d.nets[0] for d in switches if d.kind == "pmos"}
    for d in switches:
        if d.nets[0] not in left | right or d.nets[2] != (vdda if d.kind == "pmos" else vss):
            raise RuntimeError("hdr: %s switches an unexpected net" % d.name)

    # each ring's clamps and header on its own side, the shared rail beside the driver
    def place(d):
        if d is None:
            return 0
        rank = 2 if d.kind == "pmos" else 1 if d.nets[0] in rails else 0
        if d.nets[0] not in right:
            return rank - 10
        if d.nets[0] not in left:
            return 10 - rank
        return -1 if d.kind == "pmos" else 1
    row = sorted(switches + [None], key=place)

    # one Metal2 line per gate net between the bands
    gate_nets = [off] + sorted({d.nets[1] for d in switches} - {off})
    line_y = {net: YG + TRACK * k for k, net in enumerate(gate_nets)}
    p_bottom = YG + TRACK * (len(gate_nets) - 1) + 1.3
    p_bar = p_bottom - 0.76

    widths = []
    for d in row:
        group = [driver_p, driver_n] if d is None else [d]
        widths.append(max(g.fingers * (g.l * 1e6 + 0.38) + 0.3 for g in group) + 2.6)
    vss_row = -max(d.finger_um for d in mos if d.kind == "nmos") - 1.4
    ntap_y = p_bottom + max(d.finger_um for d in mos if d.kind == "pmos") + 1.4

    terminals = []
    line_points = {net: [] for net in gate_nets}
    dx = -sum(widths) / 2 + 1.0
    for d, width in zip(row, widths):
        if d is None:
            p = place_p(sheet, driver_p, dx, p_bottom)
            n = place_n(sheet, driver_n, dx)
            input_y = line_y.get(enable, YR)
            contact = gate_to(sheet, n, input_y)
            gate_to(sheet, p, input_y)
            drains_to(sheet, n, 0.76)
            drains_to(sheet, p, p_bar)
            right_edge = max(n.drains[-1].right, p.drains[-1].right)
            sheet.box("m1", n.drains[-1].left, 0.66, right_edge, 0.86)
            sheet.box("m1", p.drains[-1].left, p_bar - 0.1, right_edge, p_bar + 0.1)
            sheet.box("m1", right_edge - 0.16, 0.66, right_edge, p_bar + 0.1)
            line_points[off].append(right_edge - 0.08)
            if enable in line_y:
                line_points[enable].append(contact)
            sheet.via(contact, input_y, "m1", "m3")
            sheet.vwire("m3", contact, vss_row - 1.0, input_y)
            enable_pin = (contact, vss_row - 1.0)
            terminals.append((enable, contact, input_y))
            sources_to(sheet, n, vss_row)
            sources_to(sheet, p, ntap_y)
        elif d.kind == "nmos":
            n = place_n(sheet, d, dx)
            line_points[d.nets[1]].append(gate_to(sheet, n, line_y[d.nets[1]]))
            drains_to(sheet, n, 0.76)
            middle = (n.drains[0].left + n.drains[-1].right) / 2
            sheet.via(middle, 0.76, "m1", "m3")
            terminals.append((d.nets[0], middle, 0.76))
            sources_to(sheet, n, vss_row)
        else:
            p = place_p(sheet, d, dx, p_bottom)
            line_points[d.nets[1]].append(gate_to(sheet, p, line_y[d.nets[1]]))
            drains_to(sheet, p, p_bar)
            middle = (p.drains[0].left + p.drains[-1].right) / 2
            sheet.via(middle, p_bar, "m1", "m3")
            terminals.append((d.nets[0], middle, p_bar))
            sources_to(sheet, p, ntap_y)
        dx += width
    for net, xs in line_points.items():
        for x in xs:
            sheet.via(x, line_y[net], "m1", "m2", patch="v")
        sheet.hwire("m2", min(xs), max(xs), line_y[net])

    row_left = -sum(widths) / 2 - 1.0
    row_right = sum(widths) / 2 + 1.0
    ptap_row(sheet, row_left, row_right, vss_row)
    vss_x = free_x(row_right - 1.0, vss, terminals, -0.1)
    sheet.via(vss_x, vss_row, "m1", "m3")
    terminals.append((vss, vss_x, vss_row))
    ntap_row(sheet, row_left, row_right, ntap_y)
    sheet.box("nwell", row_left - 0.5, p_bottom - 0.7, row_right + 0.5, ntap_y + 1.0)

    # decoupling above the row, each ring's rail on its own side
    caps = sorted((d for d in devices if d.kind == "cmim"), key=lambda c: place(
        [s for s in switches if s.kind == "pmos" and s.nets[0] == c.nets[0]][0]))
    if len(caps) != len(rails) or {c.nets[0] for c in caps} != rails or any(c.nets[1] != vss for c in caps):
        raise RuntimeError("hdr: expected one decoupling MIM from each rail to " + vss)
    plate_bottom = ntap_y + 3.5
    x0 = -(sum(c.w * 1e6 for c in caps) + 1.0 * (len(caps) - 1)) / 2
    for cap in caps:
        box = mim(sheet, cap, x0, plate_bottom + 0.6)
        x0 = box.right + 1.0
        # stacks near the outer edge of the side caps, clear of the row's own terminals
        side = -1 if box.center().x < -1.0 else 1
        start = box.left + 4.0 if side < 0 else box.right - 4.0
        outer = free_x(start, cap.nets[0], terminals, -side * 0.1)
        terminals.append((cap.nets[0], outer, plate_bottom - 1.2))
        inner = free_x(outer - side * 4.0, vss, terminals, -side * 0.1)
        terminals.append((vss, inner, plate_bottom + 0.3))
        via_y = plate_bottom - 1.2
        sheet.via(outer, via_y, "m3", "tm1")
        sheet.box("tm1", outer - 0.82, via_y, outer + 0.82, box.bottom + 1.5)
        sheet.via(inner, plate_bottom + 0.3, "m3", "m5")

    terminals = [t for t in terminals if t[0] != enable]
    return sheet, {"terminals": terminals, "bottom": vss_row - 1.0, "enable": enable_pin,
                   "vdda": (0.0, ntap_y)}


def main():
    files = [os.path.join(ip_folder, name + ".sp") for name in ("core", "nring", "pring", "buf", "hdr")]
    subckts = read_spice(files)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "core")
    core = elements(subckts, "core")
    vdda, vss, vin, enable, run, clock_n, clock_p = subckts["core"].ports[:7]
    hdr = [d for d in core if d.model == "hdr"][0]
    rename = dict(zip(subckts["hdr"].ports, hdr.nets))

    halves = {}
    for ring in ("nring", "pring"):
        instance = [d for d in core if d.model == ring][0]
        buf = [b for b in core if b.model == "buf" and b.nets[0] == instance.nets[2]][0]
        if buf.nets[2] != instance.nets[3] or buf.nets[4] != instance.nets[4]:
            raise RuntimeError("core: %s's buffer must share the ring's rail and ground" % ring)
        halves[ring] = (instance, buf)

    # the starving gate net of the lighter ring gets a longer line, so a first
    # drawing of both estimates their loads
    loads = {}
    for ring, (instance, buf) in halves.items():
        scratch = pya.Layout()
        scratch.dbu = layout.dbu
        loads[ring] = draw_half(scratch, subckts, ring, buf.params)[1]["starving"] + STARVING_TRIM.get(ring, 0.0)

    # halves, nring mirrored about x = 0
    terminals = []
    tops = []
    vin_points = []
    sides = {}
    for ring, sign in (("nring", -1), ("pring", 1)):
        instance, buf = halves[ring]
        extra = (max(loads.values()) - loads[ring]) / wire_load("m2", 1.0, 0.3)
        sheet, pins = draw_half(layout, subckts, ring, buf.params, extra)
        print("%s: starving net %.2f fF estimated, line %.1f um longer" % (ring, loads[ring] * 1e-3, extra))
        if sign > 0:
            top.place(sheet, pya.DTrans(AXIS_GAP, 0.0))
        else:
            top.place(sheet, pya.DTrans(pya.DTrans.M90, -AXIS_GAP, 0.0))

        def across(x):
            return sign * (x + AXIS_GAP)
        terminals.append((instance.nets[4], across(pins["vss"][0]), pins["vss"][1]))
        terminals.append((instance.nets[3], across(pins["vdd"][0]), pins["vdd"][1]))
        terminals.append((buf.nets[3], across(pins["vddb"][0]), pins["vddb"][1]))
        terminals.append((buf.nets[1], across(pins["clock"][0]), pins["clock"][1]))
        top.via(across(pins["clock"][0]), pins["clock"][1], "m1", "m3")
        tops.append(pins["top"])
        vin_points.append(pins["vin"][1])
        sides[ring] = {instance.nets[3], buf.nets[1], buf.nets[3]}

    # input and RUN meet on the axis
    for y in vin_points:
        top.via(0.0, y, "m2", "m3")
    top.vwire("m3", 0.0, min(vin_points) - 0.1, max(vin_points) + 0.1)
    top.label("m3", vin, 0.0, min(vin_points))
    top.label("m1", run, 0.0, YR)

    # header above a channel of M4 tracks
    rails = sorted({net for net, _, _ in terminals} - {vss, clock_n, clock_p})
    nets = [vss] + rails + [clock_n, clock_p]
    channel = max(tops) + 1.5
    track = {net: channel + 0.6 + 1.5 * i for i, net in enumerate(nets)}
    back = {net: port for port, net in rename.items()}
    sheet, pins = draw_hdr(layout, subckts, "hdr", {back[n] for n in sides["nring"]},
                           {back[n] for n in sides["pring"]})
    hdr_y = channel + 1.5 * len(nets) + 0.5 - pins["bottom"]
    top.place(sheet, pya.DTrans(0.0, hdr_y))
    for net, x, y in pins["terminals"]:
        terminals.append((rename[net], x, y + hdr_y))
    top.label("m3", rename[subckts["hdr"].ports[2]], pins["enable"][0], pins["enable"][1] + hdr_y)
    top.label("m1", vdda, pins["vdda"][0], pins["vdda"][1] + hdr_y)

    risers = []
    for net, x, y in terminals:
        if net not in track:
            raise RuntimeError("no track for " + net)
        risers.append((net, x, min(y, track[net]), max(y, track[net])))
    for a in risers:
        for b in risers:
            if clashes(a, b):
                raise RuntimeError("terminals of %s and %s too close at x = %.2f" % (a[0], b[0], a[1]))
    for net in nets:
        xs = [x for n, x, _ in terminals if n == net]
        if not xs:
            raise RuntimeError("no terminal on " + net)
        top.hwire("m4", min(xs) - 0.3, max(xs) + 0.3, track[net], width=0.6)
        for n, x, y in terminals:
            if n == net:
                top.vwire("m3", x, min(y, track[net]) - 0.1, max(y, track[net]) + 0.1)
                top.via(x, track[net], "m3", "m4")
    top.label("m4", vss, min(x for n, x, _ in terminals if n == vss), track[vss])
    top.label("m4", clock_n, min(x for n, x, _ in terminals if n == clock_n), track[clock_n])
    top.label("m4", clock_p, max(x for n, x, _ in terminals if n == clock_p), track[clock_p])

    os.makedirs(os.path.dirname(os.path.abspath(gds_file)), exist_ok=True)
    layout.write(gds_file)


main()
