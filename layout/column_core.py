# Drawn column core, from the kit's PCells
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column_core.py -rd output=build/gds/column_core.gds
# Each block is also written alone beside the output (build/gds/pixel.gds, csrc.gds, ota.gds).

import os

import pya

KIT = "SG13_dev"

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "thick_oxide": (44, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
VIA_BELOW = {"via1": "metal1", "via2": "metal2", "via3": "metal3", "via4": "metal4"}
VIA_ABOVE = {"via1": "metal2", "via2": "metal3", "via3": "metal4", "via4": "metal5"}

# geometry of the wiring, um
GAP = 0.8            # active to active inside a row
BUS_PITCH = 1.1
BUS_WIDTH = 0.3
VIA = 0.19
PAD = 0.4            # metal around a via, holds the endcap rule on both axes
GATE_OFFSET = 0.25   # active edge to the poly gate bar
GATE_BAR = 0.36
ROW_SPACE = 0.6      # between the gate lines of neighbouring rows
TAP = 1.0            # ntap1 and ptap1 narrow side; a narrower ntap1 fails NBL.a
RAIL = 0.3           # Metal3 channel wires
BESIDE = 0.4         # active edge to the first bus of a row that keeps its buses beside it
BESIDE_PITCH = 0.8

# Metal4 wires from the channel to the pixel. They run between the amplifier's filter cap and
# the source's ring, with col farthest from the cap's bottom plate (ib_ota).
PIXEL_WIRES = {"vss": 1.1, "vsfd": 1.7, "col": 2.3}


class Canvas:
    """Shapes of one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.points = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose is not None:
            datatype = purpose
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(box)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y):
        self.square(name, x, y, VIA)
        self.square(VIA_BELOW[name], x, y, PAD)
        self.square(VIA_ABOVE[name], x, y, PAD)

    def stack(self, x, y, bottom, top):
        names = ["via1", "via2", "via3", "via4"]
        for name in names[bottom - 1:top - 1]:
            self.via(name, x, y)

    def pcell(self, kind, params, x, y):
        variant = self.layout.create_cell(kind, KIT, params)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        return variant

    def label(self, metal, net, x, y, size=0.3):
        self.cell.shapes(self.layer(metal, 2)).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.cell.shapes(self.layer(metal, 25)).insert(pya.DText(net, x, y))
        self.ports[net] = (metal, x, y, size)


def shapes_of(layout, cell, name):
    boxes = []
    index = layout.layer(*LAYERS[name])
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        if iterator.shape().is_box():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


# devices and rows

class Mos:
    def __init__(self, name, kind, w, l, ng, source, drain, gate, tie=None):
        self.name = name
        self.kind = kind
        self.params = {"w": w, "l": l, "ng": str(ng)}
        self.source = source
        self.drain = drain
        self.gate = gate
        self.tie = tie
        self.dummy = tie is not None

    def measure(self, layout):
        variant = layout.create_cell(self.kind, KIT, self.params)
        actives = shapes_of(layout, variant, "activ")
        self.active = max(actives, key=lambda box: box.area())
        self.strips = sorted(shapes_of(layout, variant, "metal1"), key=lambda box: box.left)
        self.gates = sorted(shapes_of(layout, variant, "poly"), key=lambda box: box.left)
        self.finger = self.active.height()
        self.width = self.active.width()

    def strip_net(self, index):
        return self.source if index % 2 == 0 else self.drain


def dummy(kind, finger, l, rail, tie):
    """Shorted dummy; its strip on the tie side (left or right) carries the rail to the gate."""
    return Mos("dummy", kind, finger, l, 1, rail, rail, rail, tie=0 if tie == "left" else -1)


class Row:
    """Devices side by side on one centre line, with Metal2 buses over them.

    Narrow devices cannot hold their buses over the active, so a row built with beside=True
    stacks them on the side away from the gate bar instead.
    """

    def __init__(self, canvas, name, devices, buses, gate_side, left, beside=False):
        self.canvas = canvas
        self.name = name
        self.devices = devices
        self.buses = buses
        self.gate_side = gate_side
        self.left = left
        self.beside = beside
        for device in devices:
            device.measure(canvas.layout)
        self.finger = max(device.finger for device in devices)
        self.right = left + sum(device.width for device in devices) + GAP * (len(devices) - 1)

    def height(self):
        return self.finger + 2 * (GATE_OFFSET + GATE_BAR + 0.02)

    def centre_over(self, lowest):
        """Centre of a beside row, gates on top, whose farthest bus sits at lowest."""
        return lowest + BESIDE + BESIDE_PITCH * (len(self.buses) - 1) + self.finger / 2

    def gate_top(self):
        return self.poly_y[1]

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def centre_of(self, name):
        device = self.device(name)
        return device.x + device.active.center().x

    def gap_after(self, name):
        device = self.device(name)
        return device.x + device.active.right + GAP / 2

    def place(self, centre):
        self.centre = centre
        self.top = centre + self.finger / 2
        self.bottom = centre - self.finger / 2
        span = BUS_PITCH * (len(self.buses) - 1)
        self.bus_y = {net: centre + span / 2 - index * BUS_PITCH for index, net in enumerate(self.buses)}
        if self.beside:
            sign, edge = (-1, self.bottom) if self.gate_side == "top" else (1, self.top)
            self.bus_y = {net: edge + sign * (BESIDE + index * BESIDE_PITCH) for index, net in enumerate(self.buses)}
        if self.gate_side == "top":
            self.poly_y = (self.top + GATE_OFFSET, self.top + GATE_OFFSET + GATE_BAR)
        else:
            self.poly_y = (self.bottom - GATE_OFFSET - GATE_BAR, self.bottom - GATE_OFFSET)
        self.gate_y = sum(self.poly_y) / 2
        x = self.left
        for device in self.devices:
            device.x = x - device.active.left
            device.y = centre - device.finger / 2 - device.active.bottom
            self.canvas.pcell(device.kind, device.params, device.x, device.y)
            x += device.width + GAP
        self.taps = {net: [] for net in self.buses}
        for device in self.devices:
            self.wire_strips(device)
            self.wire_gate(device)
        self.gate_lines = self.draw_gate_lines()

    def strip_x(self, device, strip):
        return device.x + strip.center().x

    def wire_strips(self, device):
        draw = self.canvas
        low = self.centre - device.finger / 2
        high = self.centre + device.finger / 2
        for index, strip in enumerate(device.strips):
            net = device.strip_net(index)
            x = self.strip_x(device, strip)
            y = self.bus_y[net]
            reach_low = min(low, y - PAD / 2)
            reach_high = max(high, y + PAD / 2)
            if device.dummy and strip is device.strips[device.tie]:
                if self.gate_side == "top":
                    reach_high = self.gate_y
                else:
                    reach_low = self.gate_y
            draw.box("metal1", x - 0.08, reach_low, x + 0.08, reach_high)
            draw.square("via1", x, y, VIA)
            draw.box("metal1", x - 0.15, y - PAD / 2, x + 0.15, y + PAD / 2)
            self.taps[net].append(x)

    def wire_gate(self, device):
        draw = self.canvas
        first, last = device.gates[0], device.gates[-1]
        edge = self.centre + device.finger / 2 if self.gate_side == "top" else self.centre - device.finger / 2
        for gate in device.gates:
            draw.box("poly", device.x + gate.left, edge, device.x + gate.right, sum(self.poly_y) / 2)
        draw.box("poly", device.x + first.left, self.poly_y[0], device.x + last.right, self.poly_y[1])
        contacts = [device.x + gate.center().x for gate in device.gates]
        for x in contacts:
            draw.square("cont", x, self.gate_y, 0.16)
        left, right = contacts[0] - 0.2, contacts[-1] + 0.2
        if device.dummy:
            outer = device.strips[device.tie]
            left = min(left, self.strip_x(device, outer) - 0.08)
            right = max(right, self.strip_x(device, outer) + 0.08)
        draw.box("metal1", left, self.gate_y - PAD / 2, right, self.gate_y + PAD / 2)
        device.contacts = contacts

    def draw_gate_lines(self):
        """Metal2 over the gate bars, one piece for each run of devices on one gate net."""
        lines = []
        for device in self.devices:
            if device.dummy:
                continue
            for x in device.contacts:
                self.canvas.square("via1", x, self.gate_y, VIA)
            if lines and lines[-1][0] == device.gate:
                lines[-1][2] = device.contacts[-1] + 0.2
            else:
                lines.append([device.gate, device.contacts[0] - 0.2, device.contacts[-1] + 0.2])
        return lines

    def finish(self, reach, extend=None):
        """Buses and gate lines, stretched to the channel where a net has a wire there, and to
        the places in extend where a riser meets them."""
        draw = self.canvas
        extend = extend or {}
        for net, y in self.bus_y.items():
            xs = self.taps[net] + ([reach[net]] if net in reach else []) + extend.get(net, [])
            draw.box("metal2", min(xs) - 0.2, y - BUS_WIDTH / 2, max(xs) + 0.2, y + BUS_WIDTH / 2)
        for index, (net, left, right) in enumerate(self.gate_lines):
            if index == 0 and net in reach:
                left = reach[net] - 0.2
            for x in extend.get(net, []):
                if net not in self.bus_y:
                    left, right = min(left, x - 0.2), max(right, x + 0.2)
            draw.box("metal2", left, self.gate_y - PAD / 2, right, self.gate_y + PAD / 2)
            self.gate_lines[index] = [net, left, right]

    def points(self, net, x):
        """Heights where a Metal3 wire at x can drop onto this row's Metal2 of net."""
        found = []
        if net in self.bus_y:
            found.append(self.bus_y[net])
        for name, left, right in self.gate_lines:
            if name == net and left <= x <= right:
                found.append(self.gate_y)
        return found


def riser(canvas, net, x, rows, extra=()):
    """Metal3 from the lowest to the highest Metal2 of net in rows, with Via2 at each."""
    heights = list(extra)
    for row in rows:
        for y in row.points(net, x):
            canvas.via("via2", x, y)
            heights.append(y)
    canvas.box("metal3", x - RAIL / 2, min(heights) - PAD / 2, x + RAIL / 2, max(heights) + PAD / 2)
    return min(heights), max(heights)


def tap_ring(canvas, kind, left, bottom, right, top):
    """ntap1 or ptap1 stripes on four sides, joined in Metal1 at the corners."""
    canvas.pcell(kind, {"w": f"{right - left:.2f}u", "l": f"{TAP}u"}, left, bottom)
    canvas.pcell(kind, {"w": f"{right - left:.2f}u", "l": f"{TAP}u"}, left, top - TAP)
    side = top - bottom - 2 * TAP - 0.6
    canvas.pcell(kind, {"w": f"{TAP}u", "l": f"{side:.2f}u"}, left, bottom + TAP + 0.3)
    canvas.pcell(kind, {"w": f"{TAP}u", "l": f"{side:.2f}u"}, right - TAP, bottom + TAP + 0.3)
    for x in (left, right - TAP):
        canvas.box("metal1", x + 0.21, bottom + 0.2, x + TAP - 0.21, top - 0.2)
        if kind == "ptap1":
            # the gaps at the corners are narrower than pSD.b allows, so the implant is bridged
            canvas.box("psd", x - 0.03, bottom - 0.03, x + TAP + 0.03, top + 0.03)


# amplifier

def draw_amplifier(layout):
    """Column amplifier: load mirror, cascoded output branch, cascode bias and reset switch."""
    canvas = Canvas(layout, "ota")

    # Metal3 channel left of the rings; nets that never share a row share a column
    channel = {
        "vdda": -9.0, "vss": -9.0,
        "ib_ota": -8.2, "bias_n": -8.2,
        "stack_p": -7.4, "stack_n": -7.4,
        "casc_n": -6.6,
        "casc_p": -5.8,
        "amp": -5.0,
        "mid_n": -4.2,
        "sink_n": -3.4,
        "sum": -2.6,
        "casc_b": -1.8,
    }
    start = 2.0

    # load mirror, with the reference XMref and its copies XM5 and XM12 between the halves of XM4
    load = Row(canvas, "load", [
        dummy("pmosHV", "10u", "4u", "vdda", "left"),
        Mos("XM4", "pmosHV", "40u", "4u", 4, "vdda", "stack_p", "ib_ota"),
        Mos("XMref", "pmosHV", "8u", "4u", 1, "vdda", "ib_ota", "ib_ota"),
        Mos("XM5", "pmosHV", "8u", "4u", 1, "vdda", "casc_n", "ib_ota"),
        Mos("XM12", "pmosHV", "8u", "4u", 1, "vdda", "casc_b", "ib_ota"),
        Mos("XM4", "pmosHV", "40u", "4u", 4, "vdda", "stack_p", "ib_ota"),
        dummy("pmosHV", "10u", "4u", "vdda", "right"),
    ], ["vdda", "stack_p", "ib_ota", "casc_n", "casc_b"], "bottom", start)

    # PMOS cascodes, with the bias copy XM10 between the halves of XM3
    cascode_p = Row(canvas, "cascode_p", [
        Mos("XM3b", "pmosHV", "40u", "0.5u", 4, "mid_p", "amp", "casc_n"),
        dummy("pmosHV", "10u", "1u", "vdda", "left"),
        Mos("XM3", "pmosHV", "40u", "1u", 4, "stack_p", "mid_p", "casc_p"),
        Mos("XM10", "pmosHV", "8u", "1u", 1, "bias_p", "casc_p", "casc_p"),
        Mos("XM3", "pmosHV", "40u", "1u", 4, "stack_p", "mid_p", "casc_p"),
        dummy("pmosHV", "10u", "1u", "vdda", "right"),
        Mos("XM11", "pmosHV", "0.5u", "1u", 1, "vdda", "bias_p", "casc_p"),
    ], ["vdda", "stack_p", "mid_p", "casc_p", "bias_p", "amp"], "top", start)

    # NMOS cascode, with its bias copies XM6 and XM9 between the halves of XM2
    cascode_n = Row(canvas, "cascode_n", [
        dummy("nmosHV", "10u", "2.5u", "vss", "left"),
        Mos("XM2", "nmosHV", "50u", "2.5u", 5, "stack_n", "mid_n", "casc_n"),
        Mos("XM6", "nmosHV", "10u", "2.5u", 1, "bias_n", "casc_n", "casc_n"),
        Mos("XM9", "nmosHV", "10u", "2.5u", 1, "sink_n", "casc_p", "casc_n"),
        Mos("XM2", "nmosHV", "50u", "2.5u", 5, "mid_n", "stack_n", "casc_n"),
        dummy("nmosHV", "10u", "2.5u", "vss", "right"),
    ], ["vss", "stack_n", "mid_n", "casc_n", "bias_n", "sink_n", "casc_p"], "bottom", start)

    # input, upper NMOS cascode, reset switch, triode bias pair and upper cascode bias
    # amp and sum meet only at the reset switch, so XM2b and the switch sit on the channel side of
    # XM1 and the amp bus never crosses XM1's gate. Coupling from amp to sum adds straight to the
    # 6.3 fF feedback unit, so every 0.1 fF of it costs 1.6 % of gain 64.
    input_row = Row(canvas, "input", [
        Mos("XM2b", "nmosHV", "20u", "1u", 2, "mid_n", "amp", "casc_b"),
        Mos("XMaz", "nmosHV", "0.6u", "0.6u", 1, "sum", "amp", "az"),
        Mos("XMdummy", "nmosHV", "0.3u", "0.6u", 1, "sum", "sum", "az_b"),
        Mos("XM1", "nmosHV", "20u", "1.8u", 2, "vss", "stack_n", "sum"),
        Mos("XM7", "nmosHV", "0.3u", "2u", 1, "vss", "bias_n", "casc_n"),
        Mos("XM8", "nmosHV", "0.3u", "2u", 1, "vss", "sink_n", "casc_n"),
        Mos("XM13", "nmosHV", "0.3u", "10u", 1, "vss", "casc_b", "casc_b"),
    ], ["amp", "mid_n", "vss", "stack_n", "bias_n", "sink_n", "sum", "casc_b"], "top", start)

    # rows, top to bottom, n-well and substrate rings between them
    rows = [load, cascode_p, cascode_n, input_row]
    right = max(row.right for row in rows) + 2.0
    ring_left = start - 2.0 - TAP

    well_top = 0.0
    load.place(well_top - 2 * TAP - load.finger / 2)
    cascode_p.place(load.centre - load.height() / 2 - ROW_SPACE - cascode_p.height() / 2)
    well_bottom = cascode_p.bottom - 2 * TAP
    substrate_top = well_bottom - 0.62 - 0.7
    cascode_n.place(substrate_top - 2 * TAP - cascode_n.finger / 2)
    input_row.place(cascode_n.centre - cascode_n.height() / 2 - ROW_SPACE - input_row.height() / 2)
    substrate_bottom = input_row.bottom - 2 * TAP

    tap_ring(canvas, "ntap1", ring_left, well_bottom, right + TAP, well_top)
    tap_ring(canvas, "ptap1", ring_left, substrate_bottom, right + TAP, substrate_top)

    # wells and implants
    canvas.box("nwell", ring_left - 0.62, well_bottom - 0.62, right + TAP + 0.62, well_top + 0.62)
    canvas.box("psd", ring_left + TAP + 0.3, well_bottom + TAP + 0.3, right - 0.3, well_top - TAP - 0.3)
    canvas.box("thick_oxide", ring_left - 1.0, substrate_bottom - 1.0, right + TAP + 1.0, well_top + 1.0)

    for row in rows:
        # the sum bus reaches on to XM1's gate riser
        if row is input_row:
            row.finish(channel, {"sum": [row.centre_of("XM1")]})
        else:
            row.finish(channel)

    # supplies onto the rings where their buses cross the left side
    for row, net in ((load, "vdda"), (cascode_p, "vdda"), (cascode_n, "vss"), (input_row, "vss")):
        canvas.via("via1", ring_left + TAP / 2, row.bus_y[net])

    # channel wires
    riser(canvas, "vdda", channel["vdda"], [load, cascode_p])
    riser(canvas, "vss", channel["vss"], [cascode_n, input_row])
    riser(canvas, "ib_ota", channel["ib_ota"], [load])
    riser(canvas, "bias_n", channel["bias_n"], [cascode_n, input_row])
    riser(canvas, "stack_p", channel["stack_p"], [load, cascode_p])
    riser(canvas, "stack_n", channel["stack_n"], [cascode_n, input_row])
    riser(canvas, "casc_n", channel["casc_n"], [load, cascode_p, cascode_n])
    riser(canvas, "casc_p", channel["casc_p"], [cascode_p, cascode_n])
    riser(canvas, "amp", channel["amp"], [cascode_p, input_row])
    riser(canvas, "mid_n", channel["mid_n"], [cascode_n, input_row])
    riser(canvas, "sink_n", channel["sink_n"], [cascode_n, input_row])
    riser(canvas, "sum", channel["sum"], [input_row])
    riser(canvas, "casc_b", channel["casc_b"], [load, input_row])

    # diode connections and gates fed from the row above
    def centre_of(row, name):
        device = next(device for device in row.devices if device.name == name)
        return device.x + device.active.center().x

    riser(canvas, "casc_p", centre_of(cascode_p, "XM10"), [cascode_p])
    riser(canvas, "casc_n", centre_of(cascode_n, "XM6"), [cascode_n])
    riser(canvas, "casc_b", centre_of(input_row, "XM2b"), [input_row])
    riser(canvas, "casc_b", centre_of(input_row, "XM13"), [input_row])
    riser(canvas, "casc_n", (centre_of(input_row, "XM7") + centre_of(input_row, "XM8")) / 2, [cascode_n, input_row])
    riser(canvas, "sum", centre_of(input_row, "XM1"), [input_row])

    # switch gates down to the bottom edge
    edge = substrate_bottom - 0.5
    for name, net in (("XMaz", "az"), ("XMdummy", "az_b")):
        x = next(device.contacts[0] for device in input_row.devices if device.name == name)
        riser(canvas, net, x, [input_row], extra=[edge])
        canvas.label("metal3", net, x, edge)

    # filter capacitor over the load rows, top plate on vdda
    cap_x, cap_y = start, well_top - 36.0
    canvas.pcell("cmim", {"w": "36u", "l": "36u"}, cap_x, cap_y)
    tab_y = cap_y + 30.0
    canvas.box("metal5", channel["ib_ota"] - PAD / 2, tab_y - 0.3, cap_x, tab_y + 0.3)
    canvas.stack(channel["ib_ota"], tab_y, 3, 5)
    canvas.box("metal3", channel["ib_ota"] - RAIL / 2, tab_y, channel["ib_ota"] + RAIL / 2, load.bus_y["ib_ota"])
    plate_y = cap_y + 18.0
    canvas.box("topmetal1", channel["vdda"] - 1.0, plate_y - 1.0, cap_x + 1.0, plate_y + 1.0)
    canvas.square("topvia1", channel["vdda"], plate_y, 0.42)
    canvas.square("metal5", channel["vdda"], plate_y, 1.0)
    canvas.stack(channel["vdda"], plate_y, 3, 5)
    canvas.box("metal3", channel["vdda"] - RAIL / 2, plate_y, channel["vdda"] + RAIL / 2, load.bus_y["vdda"])

    # ports
    canvas.label("metal3", "vdda", channel["vdda"], load.bus_y["vdda"])
    canvas.label("metal3", "vss", channel["vss"], input_row.bus_y["vss"])
    canvas.label("metal3", "ib_ota", channel["ib_ota"], load.bus_y["ib_ota"])
    canvas.label("metal3", "amp", channel["amp"], input_row.bus_y["amp"])
    canvas.label("metal3", "sum", channel["sum"], input_row.bus_y["sum"])
    return canvas


# pixel

def draw_pixel(layout, left, base):
    """4T pixel: transfer and reset on one active around the floating diffusion, the follower
    in its own n-well just above the diffusion, and the select device beside that well.
    (left, base) is the lower left corner of the transfer and reset active, in the core."""
    canvas = Canvas(layout, "pixel")
    right = left + 5.3

    def box(name, x1, y1, x2, y2):
        canvas.box(name, left + x1, base + y1, left + x2, base + y2)

    def via(name, x, y):
        canvas.via(name, left + x, base + y)

    def contact(x, y):
        canvas.square("cont", left + x, base + y, 0.16)

    # transfer and reset, drawn from layers
    # nmosHV draws one gate length per cell and no shared diffusion, so this pair is drawn here.
    # The floating diffusion widens from 0.3 um at the gates to 0.54 um between them, for about
    # 0.38 um2 and 2.7 um of perimeter (gate edges included), the junction the schematic gives XTX.
    box("activ", 0.0, 0.0, 2.53, 0.3)
    box("activ", 1.04, -0.12, 1.64, 0.42)
    box("poly", 0.34, -0.37, 0.94, 0.48)
    box("poly", 1.74, -0.37, 2.19, 0.48)
    for x, y in ((0.15, 0.15), (1.34, 0.15), (2.38, 0.15), (0.64, -0.22), (1.965, -0.22)):
        contact(x, y)
    # thick oxide down into the amplifier's, so the two merge (TGO.e)
    box("thick_oxide", -0.34, -2.5, 2.8, 0.85)

    # photodiode end
    box("metal1", -0.25, 0.0, 0.23, 0.3)
    canvas.label("metal1", "pd", left, base + 0.15)

    # gate lines leave downwards, away from the sense node
    box("metal1", 0.49, -1.0, 0.79, -0.09)
    via("via1", 0.64, -0.8)
    box("metal2", 0.44, -0.95, right - left, -0.65)
    canvas.label("metal2", "tx", right - 0.15, base - 0.8)
    box("metal1", 1.815, -1.6, 2.115, -0.09)
    via("via1", 1.965, -1.4)
    box("metal2", 1.765, -1.55, right - left, -1.25)
    canvas.label("metal2", "rst", right - 0.15, base - 1.4)

    # reset drain
    box("metal1", 2.3, 0.0, 2.95, 0.3)
    via("via1", 2.75, 0.15)
    box("metal2", 2.55, 0.0, right - left, 0.3)
    canvas.label("metal2", "vrst", right - 0.15, base + 0.15)

    # sense node: diffusion contact, Metal1 strap, poly up to the follower gate
    box("metal1", 1.26, 0.02, 1.42, 0.78)
    box("poly", 1.19, 0.5, 1.49, 0.8)
    contact(1.34, 0.65)
    box("poly", 1.275, 0.8, 1.405, 1.17)
    canvas.label("metal1", "sn", left + 1.34, base + 0.4, size=0.16)

    # follower and its well tie
    # The well sits 0.62 um above the diffusion (NW.d1), which sets the length of the strap.
    canvas.pcell("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, left + 0.935, base + 1.35)
    canvas.pcell("ntap1", {"w": "1.0u", "l": "0.6u"}, left + 0.84, base + 2.0)
    box("nwell", 0.6, 1.04, 2.08, 2.84)
    box("metal1", 0.92, 2.1, 1.76, 2.5)

    # follower source to the well tie and the select device
    box("metal1", 1.515, 1.65, 1.675, 2.5)
    box("metal1", 1.515, 2.1, 2.93, 2.5)

    # follower drain out to the left
    box("metal1", 0.935, 1.3, 1.235, 1.7)
    via("via1", 1.085, 1.5)
    box("metal2", -0.8, 1.3, 1.235, 1.7)
    via("via2", -0.6, 1.5)
    canvas.box("metal3", left - 0.75, PIXEL_WIRES["vsfd"] - 0.2, left - 0.45, base + 1.7)
    canvas.points["vsfd"] = (left - 0.6, PIXEL_WIRES["vsfd"])

    # select
    canvas.pcell("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, left + 2.7, base + 1.6)
    box("poly", 3.04, 2.6, 3.49, 3.21)
    contact(3.265, 3.03)
    box("metal1", 3.065, 2.83, 3.465, 3.23)
    via("via1", 3.265, 3.03)
    box("metal2", 3.065, 2.88, right - left, 3.18)
    canvas.label("metal2", "sel", right - 0.15, base + 3.03)
    box("thick_oxide", 2.35, -2.5, 5.2, 3.5)

    # column line down to the Metal4 wires, which pass below the pair to keep off the sense node
    box("metal1", 3.53, 1.9, 3.83, 2.3)
    via("via1", 3.68, 2.1)
    via("via2", 3.68, 2.1)
    canvas.box("metal3", left + 3.53, PIXEL_WIRES["col"] - 0.2, left + 3.83, base + 2.3)
    canvas.points["col"] = (left + 3.68, PIXEL_WIRES["col"])

    # substrate tie
    canvas.pcell("ptap1", {"w": "0.6u", "l": "0.6u"}, left + 4.25, base + 1.8)
    box("metal1", 4.35, 1.9, 4.75, 2.3)
    canvas.stack(left + 4.55, base + 2.1, 1, 3)
    canvas.box("metal3", left + 4.4, PIXEL_WIRES["vss"] - 0.2, left + 4.7, base + 2.3)
    canvas.points["vss"] = (left + 4.55, PIXEL_WIRES["vss"])
    return canvas


# column source

def draw_column_source(layout):
    """Column source: mirror and boost row, cascode row and switch row in one n-well ring, the
    steering and clamp devices on the substrate below it, and the two MIM caps over the rows."""
    canvas = Canvas(layout, "csrc")

    # Metal3 channel left of the ring, in line with the amplifier's; az_b passes outside it
    channel = {
        "az_b": -10.6,
        "vdda": -9.0,
        "ib_sf": -8.2,
        "ib_cas": -7.4, "col_en_b": -7.4,
        "held": -6.6, "vsfd": -6.6,
        "out": -5.8,
        "col": -5.0,
    }
    start = 2.0
    edge = 0.2

    # XMAIN and XREF side by side, then the boost device
    mirror = Row(canvas, "mirror", [
        dummy("pmosHV", "1u", "8u", "vdda", "left"),
        Mos("XMAIN", "pmosHV", "1u", "8u", 1, "vdda", "drain", "held"),
        Mos("XREF", "pmosHV", "1u", "8u", 1, "vdda", "mid", "ib_sf"),
        Mos("XBOOST", "pmosHV", "1u", "1.6u", 1, "vdda", "boost", "ib_sf"),
        dummy("pmosHV", "1u", "1.6u", "vdda", "right"),
    ], ["vdda", "drain", "mid", "boost"], "top", start, beside=True)

    # cascodes under their mirror devices, with the weak diode XCAS at the left end
    cascode = Row(canvas, "cascode", [
        Mos("XCAS", "pmosHV", "0.5u", "12u", 1, "vdda", "ib_cas", "ib_cas"),
        dummy("pmosHV", "2u", "1u", "vdda", "left"),
        Mos("XCASO", "pmosHV", "2u", "1u", 1, "drain", "out", "ib_cas"),
        Mos("XREFC", "pmosHV", "2u", "1u", 1, "mid", "ib_sf", "ib_cas"),
        dummy("pmosHV", "2u", "1u", "vdda", "right"),
    ], ["vdda", "ib_cas", "drain", "mid", "ib_sf", "out"], "top", start, beside=True)

    # sampling switch, boost switches and enable switch
    switch = Row(canvas, "switch", [
        Mos("XAZ", "pmosHV", "0.3u", "0.5u", 1, "ib_sf", "held", "az_b"),
        Mos("XBRST", "pmosHV", "1u", "0.5u", 1, "boost", "boost_on", "rst_b"),
        Mos("XBSEL", "pmosHV", "1u", "0.5u", 1, "boost_on", "boost_sel", "sel_b"),
        Mos("XBEN", "pmosHV", "1u", "0.5u", 1, "boost_sel", "col", "col_en_b"),
        Mos("XEN", "pmosHV", "1u", "0.5u", 1, "out", "col", "col_en_b"),
    ], ["ib_sf", "held", "out", "col", "boost", "boost_on", "boost_sel"], "top", start, beside=True)

    # current steering and line clamp, on the substrate
    steering = Row(canvas, "steering", [
        Mos("XDUMP", "nmosHV", "0.3u", "0.6u", 1, "vsfd", "out", "col_en_b"),
        Mos("XCL", "nmosHV", "0.3u", "0.6u", 1, "vsfd", "col", "col_en_b"),
    ], ["vsfd", "out", "col"], "top", start, beside=True)

    # rows, bottom to top
    # The steering row keeps 1.24 um of its n+ active from both rings' buried layer (NBL.e).
    steering.place(steering.centre_over(0.45))
    well_bottom = 4.2
    switch.place(switch.centre_over(well_bottom + TAP + 0.6))
    cascode.place(cascode.centre_over(switch.top + 1.15))
    mirror.place(mirror.centre_over(cascode.top + 1.15))
    well_top = mirror.gate_top() + 0.5 + TAP
    rows = [mirror, cascode, switch]
    right = max(row.right for row in rows) + 2.0
    ring_left = start - 2.0 - TAP

    tap_ring(canvas, "ntap1", ring_left, well_bottom, right + TAP, well_top)
    canvas.box("nwell", ring_left - 0.62, well_bottom - 0.62, right + TAP + 0.62, well_top + 0.62)
    canvas.box("psd", ring_left + TAP + 0.3, well_bottom + TAP + 0.3, right - 0.3, well_top - TAP - 0.3)
    # thick oxide down into the amplifier's, so the two merge (TGO.e)
    canvas.box("thick_oxide", ring_left - 1.0, 0.5, right + TAP + 1.0, well_top + 1.0)
    canvas.points["ring_right"] = right + TAP

    # substrate tie for the steering row, out to the vss wire left of the channel
    tie_x, tie_y = -9.8, 2.6
    canvas.pcell("ptap1", {"w": "0.6u", "l": "0.6u"}, 0.8, tie_y - 0.3)
    canvas.box("metal1", tie_x - 0.2, tie_y - 0.15, 1.18, tie_y + 0.15)
    canvas.stack(tie_x, tie_y, 1, 3)
    canvas.label("metal3", "vss", tie_x, tie_y)

    # buses, with the places where the local risers land
    drain_x = mirror.gap_after("XMAIN")
    mid_x = cascode.centre_of("XREFC")
    ib_sf_x = mirror.centre_of("XREF") + 0.7
    boost_x = mirror.gap_after("XBOOST")
    col_en_b_x = switch.gap_after("XBEN")
    rst_b_x = switch.gap_after("XBRST")
    sel_b_x = switch.gap_after("XBSEL")
    mirror.finish(channel, {"drain": [drain_x], "mid": [mid_x], "boost": [boost_x]})
    cascode.finish(channel, {"drain": [drain_x], "mid": [mid_x], "ib_sf": [ib_sf_x]})
    switch.finish(channel, {"boost": [boost_x], "rst_b": [rst_b_x], "sel_b": [sel_b_x]})
    steering.finish(channel, {"col_en_b": [col_en_b_x]})

    for row in (mirror, cascode):
        canvas.via("via1", ring_left + TAP / 2, row.bus_y["vdda"])

    # caps over the rows, bottom plates on vdda and joined where their Metal5 meets
    cc_x, cc_y = start, well_bottom + 0.8
    hold_x, hold_y = cc_x + 11.2, cc_y
    canvas.pcell("cmim", {"w": "10u", "l": "10u"}, cc_x, cc_y)
    canvas.pcell("cmim", {"w": "20u", "l": "20u"}, hold_x, hold_y)
    plate_y, cc_tab_y, hold_tab_y = cc_y + 2.0, cc_y + 8.0, cc_y + 14.0
    canvas.box("metal5", channel["vdda"] - PAD / 2, plate_y - 0.3, cc_x, plate_y + 0.3)
    canvas.stack(channel["vdda"], plate_y, 3, 5)

    # top plates out to the channel: XCC on ib_cas, XHOLD on held above XCC
    for net, y, plate_right in (("ib_cas", cc_tab_y, cc_x + 1.0), ("held", hold_tab_y, hold_x + 1.0)):
        x = channel[net]
        canvas.box("topmetal1", x - 1.0, y - 1.0, plate_right, y + 1.0)
        canvas.square("topvia1", x, y, 0.42)
        canvas.square("metal5", x, y, 1.0)
        canvas.stack(x, y, 3, 5)

    # channel wires
    riser(canvas, "vdda", channel["vdda"], [mirror, cascode], extra=[edge])
    riser(canvas, "ib_sf", channel["ib_sf"], [cascode, switch])
    riser(canvas, "ib_cas", channel["ib_cas"], [cascode], extra=[cc_tab_y])
    riser(canvas, "held", channel["held"], [mirror, switch], extra=[hold_tab_y])
    riser(canvas, "out", channel["out"], [cascode, switch, steering])
    riser(canvas, "col", channel["col"], [switch, steering], extra=[PIXEL_WIRES["col"]])
    riser(canvas, "col_en_b", channel["col_en_b"], [steering])
    riser(canvas, "vsfd", channel["vsfd"], [steering], extra=[PIXEL_WIRES["vsfd"]])
    riser(canvas, "az_b", channel["az_b"], [switch], extra=[edge])

    # local risers
    riser(canvas, "drain", drain_x, [mirror, cascode])
    riser(canvas, "mid", mid_x, [mirror, cascode])
    riser(canvas, "ib_sf", ib_sf_x, [mirror, cascode])
    riser(canvas, "boost", boost_x, [mirror, switch])
    riser(canvas, "col_en_b", col_en_b_x, [switch, steering])
    riser(canvas, "rst_b", rst_b_x, [switch], extra=[edge])
    riser(canvas, "sel_b", sel_b_x, [switch], extra=[edge])

    # col_en reaches no device of the block; it is kept as a labelled stub for the port list
    canvas.box("metal3", -4.35, edge - 0.2, -4.05, edge + 0.4)

    # ports
    canvas.label("metal3", "ib_sf", channel["ib_sf"], switch.bus_y["ib_sf"])
    canvas.label("metal3", "ib_cas", channel["ib_cas"], cascode.gate_y)
    canvas.label("metal3", "col_en_b", channel["col_en_b"], steering.gate_y)
    canvas.label("metal3", "vsfd", channel["vsfd"], steering.bus_y["vsfd"])
    canvas.label("metal3", "col", channel["col"], steering.bus_y["col"])
    canvas.label("metal3", "rst_b", rst_b_x, edge)
    canvas.label("metal3", "sel_b", sel_b_x, edge)
    canvas.label("metal3", "az_b", channel["az_b"], edge)
    canvas.label("metal3", "col_en", -4.2, edge)
    canvas.label("metal3", "vdda", channel["vdda"], edge)
    canvas.points.update({
        "vdda": (channel["vdda"], edge),
        "az_b": (channel["az_b"], edge),
        "vss_tie": (tie_x, tie_y),
        "vss": (tie_x, PIXEL_WIRES["vss"]),
        "col": (channel["col"], PIXEL_WIRES["col"]),
        "vsfd": (channel["vsfd"], PIXEL_WIRES["vsfd"]),
    })
    return canvas


# core

def draw_column_core(layout):
    """Column source above the amplifier, with the pixel beside the source's ring. The blocks
    are drawn in the core's coordinates and joined on the left channel and on Metal4."""
    top = Canvas(layout, "column_core")
    source = draw_column_source(layout)
    pixel = draw_pixel(layout, source.points["ring_right"] + 3.2, 3.4)
    amplifier = draw_amplifier(layout)
    for block in (pixel, source, amplifier):
        top.cell.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(0, 0)))

    # vdda straight up the channel from the amplifier
    _, x, y, _ = amplifier.ports["vdda"]
    top.box("metal3", x - RAIL / 2, y, x + RAIL / 2, source.points["vdda"][1])

    # az_b under the amplifier and up outside its channel
    _, x, y, _ = amplifier.ports["az_b"]
    x_up, y_up = source.points["az_b"]
    low = y - 1.0
    top.box("metal3", x - RAIL / 2, low - RAIL / 2, x + RAIL / 2, y)
    top.box("metal3", x_up - RAIL / 2, low - RAIL / 2, x + RAIL / 2, low + RAIL / 2)
    top.box("metal3", x_up - RAIL / 2, low - RAIL / 2, x_up + RAIL / 2, y_up)

    # vss on Metal4, from the amplifier's channel wire up to the source's substrate tie
    # The Via3 sits 1 um above the amplifier's vss label, clear of the Via2 under it.
    _, x, y, _ = amplifier.ports["vss"]
    x_up, y_up = source.points["vss_tie"]
    y += 1.0
    top.via("via3", x, y)
    top.box("metal4", x_up - RAIL / 2, y - RAIL / 2, x, y + RAIL / 2)
    top.box("metal4", x_up - RAIL / 2, y - RAIL / 2, x_up + RAIL / 2, y_up)
    top.via("via3", x_up, y_up)

    # vss, vsfd and col on Metal4 out to the pixel, vss from the Metal4 riser drawn above
    for net in ("col", "vsfd", "vss"):
        x1, y1 = source.points[net]
        x2, _ = pixel.points[net]
        if net != "vss":
            top.via("via3", x1, y1)
        top.via("via3", x2, y1)
        top.box("metal4", x1 - RAIL / 2, y1 - RAIL / 2, x2 + RAIL / 2, y1 + RAIL / 2)

    # ports, each labelled once in the top cell
    for block in (pixel, source, amplifier):
        for net, (metal, x, y, size) in block.ports.items():
            if net not in top.ports:
                top.label(metal, net, x, y, size)
    return top.cell, [pixel.cell, source.cell, amplifier.cell]


def main():
    target = globals().get("output", "build/gds/column_core.gds")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    core, blocks = draw_column_core(layout)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_all_cells()
    layout.write(target, options)
    for block in blocks:
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(block.cell_index())
        layout.write(os.path.join(os.path.dirname(target), block.name + ".gds"), options)


main()
