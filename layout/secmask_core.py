import os

import klayout.db as db

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4.pin": (50, 2), "metal4.text": (50, 25),
}

# grid (um)
DEVICE_GAP = 0.24
TAP_GAP = 0.6
TRACK_PITCH = 0.42
SPINE_PITCH = 0.42
SD_CLEARANCE = 0.45
GATE_TRACK = 0.8
CHANNEL_GAP = 0.6
TRACK_SPACE = 0.25
VIA_REACH = 0.145
MIN_RUN = 0.72
WELL_BREAK = 2.6

SWAP = {}
for first, second in [("INP", "INN"), ("fia_left", "fia_right"), ("integrate_left", "integrate_right"),
                      ("latch_left", "latch_right"), ("OUTL", "OUTR"), ("track_left", "track_right"),
                      ("reference_high", "reference_low")]:
    SWAP[first] = second
    SWAP[second] = first


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                               snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.box("metal4.pin", x - 0.1, y - 0.2, x + 0.1, y + 0.2)
        for name in ("metal4.pin", "metal4.text"):
            index = self.layout.layer(*LAYER[name])
            self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


# kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"library SG13_dev has no PCell {name}, check KLAYOUT_PATH")
            self.cells[key] = cell
        return self.cells[key]

    def mos(self, kind, w, l, ng=1):
        # the PCell leaves out the contacts of a finger that is off the 10 nm grid
        finger = w / ng
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{kind} finger width {finger} um is off the 10 nm grid")
        cell = self.cell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        return cell, terminals(self.layout, cell)


def terminals(layout, cell):
    def boxes(layer):
        index = layout.layer(*LAYER[layer])
        found = set()
        for shape in cell.shapes(index).each():
            if shape.is_box():
                box = shape.dbox
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        return sorted(found)

    active = boxes("activ")
    return {
        "strips": boxes("metal1"),
        "gates": boxes("gatpoly"),
        "width": max(box[2] for box in active),
        "height": max(box[3] for box in active),
    }


# contacts

def gate_contact(sheet, gate, x, y, via=True):
    """Poly pad, contact and via1 under a gate."""
    x0, bottom, x1 = x + gate[0], y + gate[1], x + gate[2]
    centre = (x0 + x1) / 2
    half = max(0.15, (x1 - x0) / 2)
    sheet.box("gatpoly", x0, y - 0.5, x1, bottom + 0.01)
    sheet.box("gatpoly", centre - half, y - 0.5, centre + half, y - 0.2)
    sheet.square("cont", centre, y - 0.35, 0.08)
    sheet.box("metal1", centre - 0.16, y - 0.5, centre + 0.16, y - 0.2)
    if via:
        sheet.square("via1", centre, y - 0.35, 0.095)


def strip_height(strip):
    x0, y0, x1, y1 = strip
    return y0 + 0.165 if y1 - y0 < 0.6 else y1 - 0.3


def strip_via(sheet, strip, x, y):
    """Via1 on a source or drain strip, with Metal1 enough for the area rule."""
    centre = x + (strip[0] + strip[2]) / 2
    height = y + strip_height(strip)
    sheet.box("metal1", centre - 0.105, height - 0.145, centre + 0.105, height + 0.285)
    sheet.square("via1", centre, height, 0.095)


def stub(sheet, x, y_from, y_to):
    low, high = min(y_from, y_to), max(y_from, y_to)
    if high - low + 2 * VIA_REACH < MIN_RUN:
        low = high + 2 * VIA_REACH - MIN_RUN
    sheet.box("metal2", x - 0.1, low - VIA_REACH, x + 0.1, high + VIA_REACH)
    sheet.square("via2", x, y_to, 0.095)


def contact_row(low, high, pitch=0.5):
    """Contact centres spread evenly over a strip, 0.07 um inside its ends."""
    count = int((high - low - 0.3) / pitch) + 1
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def field_poly(sheet, term, x, y):
    """A dummy's gates and Metal1 strips without its diffusion. It keeps the poly
    neighbourhood of the device beside it but extracts to no device."""
    for gate in term["gates"]:
        sheet.box("gatpoly", x + gate[0], y + gate[1], x + gate[2], y + gate[3])
    for strip in term["strips"]:
        sheet.box("metal1", x + strip[0], y + strip[1], x + strip[2], y + strip[3])


def draw_tap(sheet, x, y, kind):
    sheet.box("activ", x, y, x + 0.3, y + 0.5)
    sheet.box("metal1", x, y, x + 0.3, y + 0.5)
    sheet.square("cont", x + 0.15, y + 0.25, 0.08)
    sheet.square("via1", x + 0.15, y + 0.165, 0.095)
    if kind == "nmos":
        sheet.box("psd", x - 0.1, y - 0.1, x + 0.4, y + 0.6)


# device rows

class Device:
    """One PCell in a row; strips and gates name the nets of its diffusion strips and gates,
    left to right. Fingers of one PCell keep separate gates and share their diffusion."""

    def __init__(self, name, kind, w, l, strips, gates):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.strips, self.gates = strips, gates
        self.tied = len(set(strips + gates)) == 1

    def mirrored(self):
        return Device(self.name + "_mirror", self.kind, self.w, self.l,
                      [SWAP.get(net, net) for net in reversed(self.strips)],
                      [SWAP.get(net, net) for net in reversed(self.gates)])


class Tap:
    def __init__(self, net):
        self.net = net

    def mirrored(self):
        return Tap(self.net)


class Resistor:
    """A serpentine rppd drawn by the PCell, its two terminals at the bottom ends."""

    segments = 6
    pitch = 0.8

    def __init__(self, name, w, l, nets):
        self.name, self.w, self.l, self.nets = name, w, l, nets
        self.width = (self.segments - 1) * self.pitch + w + 0.4
        self.height = l / self.segments + 0.61

    def cell(self, kit):
        return kit.cell("rppd", w=f"{self.w:g}u", l=f"{self.l / self.segments:g}u",
                        NumberOfSegments=self.segments, SegmentConnection="Serial",
                        SegmentSpacing=f"{self.pitch:g}u")

    def heads(self):
        return [self.w / 2, (self.segments - 1) * self.pitch + self.w / 2]

    def mirrored(self):
        return Resistor(self.name + "_mirror", self.w, self.l, [SWAP.get(net, net) for net in reversed(self.nets)])


class Break:
    """Space in a row that also ends its NWell, so the next devices can sit in a well of another net."""

    def __init__(self, width):
        self.width = width

    def mirrored(self):
        return Break(self.width)


def symmetric(half):
    """Row items whose right half mirrors the left half, with the nets swapped."""
    return half + [item.mirrored() for item in reversed(half)]


class Row:
    def __init__(self, name, kind, items):
        self.name, self.kind, self.items = name, kind, items
        self.places = []
        self.sd_pins = []
        self.gate_pins = []
        self.lonely = set()
        self.y = None

    def lay_out(self, kit):
        x = 0.0
        previous = None
        self.wells = [[0.0, 0.0]]
        for item in self.items:
            if isinstance(item, Break):
                self.wells[-1][1] = x
                x += item.width
                self.wells.append([x, x])
                previous = None
                continue
            if previous is not None:
                wide = (Tap, Resistor)
                x += TAP_GAP if isinstance(item, wide) or isinstance(previous, wide) else DEVICE_GAP
            if isinstance(item, Tap):
                self.places.append((item, x, None))
                x += 0.3
            elif isinstance(item, Resistor):
                self.places.append((item, x + 0.2, item.cell(kit)))
                x += item.width
            else:
                cell, term = kit.mos(item.kind, item.w * len(item.gates), item.l, ng=len(item.gates))
                self.places.append((item, x, (cell, term)))
                x += term["width"]
            previous = item
        self.wells[-1][1] = x
        offset = snap(-x / 2)
        self.places = [(item, px + offset, extra) for item, px, extra in self.places]
        self.wells = [(start + offset, end + offset) for start, end in self.wells]
        self.left_edge = offset
        self.right_edge = offset + x
        self.height = 0.5 if any(isinstance(item, Tap) for item in self.items) else 0.3
        for item, px, extra in self.places:
            if isinstance(item, Tap):
                self.sd_pins.append((item.net, px + 0.15, 0.165))
                continue
            if isinstance(item, Resistor):
                self.height = max(self.height, item.height)
                for net, offset in zip(item.nets, item.heads()):
                    self.gate_pins.append((net, px + offset, -0.28))
                continue
            term = extra[1]
            self.height = max(self.height, term["height"])
            for strip, net in zip(term["strips"], item.strips):
                self.sd_pins.append((net, px + (strip[0] + strip[2]) / 2, strip_height(strip)))
            if item.tied:
                continue
            for gate, net in zip(term["gates"], item.gates):
                self.gate_pins.append((net, px + (gate[0] + gate[2]) / 2, -0.35))

    def draw(self, sheet):
        for item, px, extra in self.places:
            if isinstance(item, Tap):
                draw_tap(sheet, px, self.y, self.kind)
                continue
            if isinstance(item, Resistor):
                sheet.place(extra, px, self.y)
                for offset in item.heads():
                    sheet.square("via1", px + offset, self.y - 0.28, 0.095)
                continue
            cell, term = extra
            # a dummy with every terminal on one net keeps only its poly
            if item.tied:
                field_poly(sheet, term, px, self.y)
            else:
                sheet.place(cell, px, self.y)
            for gate in term["gates"]:
                gate_contact(sheet, gate, px, self.y, via=not item.tied)

            # a dummy has its gate tied to its own left strip in Metal1, so it adds no gate track
            if item.tied:
                strip, gate = term["strips"][0], term["gates"][0]
                sheet.box("metal1", px + strip[0], self.y - 0.5, px + (gate[0] + gate[2]) / 2, self.y + strip[3])
            for strip, net in zip(term["strips"], item.strips):
                if net not in self.lonely:
                    strip_via(sheet, strip, px, self.y)
        if self.kind == "pmos":
            for start, end in self.wells:
                sheet.box("nwell", start - 0.4, self.y - 0.31, end + 0.4, self.y + self.height + 0.31)

    def feol_top(self):
        return self.y + self.height + 0.31

    def balance(self, first, second):
        """Shift the row so that two named devices sit mirrored about x = 0."""
        centres = {}
        for item, px, extra in self.places:
            if isinstance(item, Device) and item.name in (first, second):
                centres[item.name] = px + extra[1]["width"] / 2
        shift = snap(-(centres[first] + centres[second]) / 2)
        self.places = [(item, px + shift, extra) for item, px, extra in self.places]
        self.sd_pins = [(net, x + shift, y) for net, x, y in self.sd_pins]
        self.gate_pins = [(net, x + shift, y) for net, x, y in self.gate_pins]
        self.wells = [(start + shift, end + shift) for start, end in self.wells]
        self.left_edge += shift
        self.right_edge += shift


# trim array

UNIT_PITCH = 2.14
UNIT_ROW_PITCH = 3.9
CENTRE_ORIGIN = -2.25
LINE_OFFSET = 0.35


class TrimArray:
    """Trim units in rows, each a switch pair on the integrating nodes under a PMOS gate load,
    between dummy units at both ends of each row. A unit shares its integrate line with the next
    unit, which is drawn mirrored, so integrate_left and integrate_right lines alternate across
    the array. The rows of taps below and above the array hold no units.
    """

    def __init__(self, kit, bits):
        self.kit = kit
        self.bits = bits
        half = len(bits[0]) // 2
        self.origins = [CENTRE_ORIGIN - (half - 1 - column) * UNIT_PITCH for column in range(half)]
        self.flipped = [(half - 1 - column) % 2 == 0 for column in range(half)]
        self.origins += [-origin - 1.44 for origin in reversed(self.origins)]
        self.flipped += list(reversed(self.flipped))
        self.dummy_origins = [self.origins[0] - UNIT_PITCH, self.origins[-1] + UNIT_PITCH]
        self.segments = []

    def gate_nets(self, bit):
        if bit == "c":
            return "centre_left", "VSS"
        return f"trim_left{bit}", f"trim_bar{bit}"

    def draw(self, sheet, y0):
        nmos, nmos_terms = self.kit.mos("nmos", 0.3, 0.13, ng=2)
        pmos, pmos_terms = self.kit.mos("pmos", 0.15, 0.13)
        edge = self.dummy_origins[0]
        right = self.dummy_origins[1] + 1.44
        vss_x = edge - 0.4
        vdda_x = edge - 0.85
        rows = len(self.bits) + 2
        lines = {}

        for row in range(rows):
            y = y0 + row * UNIT_ROW_PITCH
            real = 0 < row < rows - 1

            # taps and well
            sheet.box("activ", edge - 0.6, y - 1.0, right + 0.6, y - 0.7)
            sheet.box("psd", edge - 0.7, y - 1.1, right + 0.7, y - 0.6)
            sheet.box("metal1", edge - 0.6, y - 1.0, right + 0.6, y - 0.7)
            sheet.box("activ", edge - 1.05, y + 2.0, right + 1.05, y + 2.3)
            sheet.box("metal1", edge - 1.05, y + 2.0, right + 1.05, y + 2.3)
            sheet.box("nwell", edge - 1.35, y + 0.89, right + 1.35, y + 2.54)
            for x in contact_row(edge - 0.6, right + 0.6):
                sheet.square("cont", x, y - 0.85, 0.08)
            for x in contact_row(edge - 1.05, right + 1.05):
                sheet.square("cont", x, y + 2.15, 0.08)
            for x in (vss_x, -vss_x):
                sheet.square("via1", x, y - 0.85, 0.095)
            for x in (vdda_x, -vdda_x):
                sheet.square("via1", x, y + 2.15, 0.095)

            # gate tracks of this row
            tracks = []
            if real:
                for bit in self.bits[row - 1]:
                    for net in self.gate_nets(bit):
                        if net != "VSS" and net not in tracks:
                            tracks.append(net)
            track_y = {net: y - GATE_TRACK - index * TRACK_PITCH for index, net in enumerate(tracks)}
            for net, height in track_y.items():
                sheet.box("metal3", edge - 2.5, height - 0.1, right + 2.5, height + 0.1)
                self.segments.append((net, height, edge - 2.5, right + 2.5))

            # no units in the tap rows, where a dummy would sit about 2 um and two tap strips
            # from the nearest real gate, too far to shape it
            if not real:
                continue
            columns = [(self.dummy_origins[0], False, None)]
            columns += [(origin, flipped, bit) for origin, flipped, bit in
                        zip(self.origins, self.flipped, self.bits[row - 1])]
            columns.append((self.dummy_origins[1], False, None))

            for origin, flipped, bit in columns:
                self.draw_unit(sheet, nmos, nmos_terms, pmos, pmos_terms, origin, y, flipped, bit, track_y, lines)

        # integrate buses above the array, each between VSS tracks so both see the same neighbours
        top = y0 + (rows - 1) * UNIT_ROW_PITCH + 2.9
        shields = [top, top + 2 * TRACK_PITCH, top + 4 * TRACK_PITCH]
        bus_y = {"integrate_right": top + TRACK_PITCH, "integrate_left": top + 3 * TRACK_PITCH,
                 "VDDA": top + 6 * TRACK_PITCH}
        first = y0 + UNIT_ROW_PITCH + 0.16
        for x, net in lines.items():
            stub(sheet, x, first, bus_y[net])
        reach = max(abs(x) for x in lines) + VIA_REACH
        for net in ("integrate_left", "integrate_right"):
            sheet.box("metal3", -reach, bus_y[net] - 0.1, reach, bus_y[net] + 0.1)
            self.segments.append((net, bus_y[net], -reach, reach))
        bottom = y0 - 1.8
        for height in [bottom] + shields:
            sheet.box("metal3", vss_x - VIA_REACH, height - 0.1, -vss_x + VIA_REACH, height + 0.1)
            self.segments.append(("VSS", height, vss_x - VIA_REACH, -vss_x + VIA_REACH))

        # VSS at both edges and down the centre line, between the two centre integrate lines
        for x in (vss_x, 0.0, -vss_x):
            sheet.box("metal2", x - 0.1, bottom - VIA_REACH, x + 0.1, shields[-1] + VIA_REACH)
            for height in [bottom] + shields:
                sheet.square("via2", x, height, 0.095)
        for row in range(rows):
            sheet.square("via1", 0.0, y0 + row * UNIT_ROW_PITCH - 0.85, 0.095)
        for x in (vdda_x, -vdda_x):
            stub(sheet, x, y0 + 2.15, bus_y["VDDA"])
        sheet.box("metal3", vdda_x - VIA_REACH, bus_y["VDDA"] - 0.1, -vdda_x + VIA_REACH, bus_y["VDDA"] + 0.1)
        self.segments.append(("VDDA", bus_y["VDDA"], vdda_x - VIA_REACH, -vdda_x + VIA_REACH))
        self.track_top = bus_y["VDDA"]
        self.feol_top = y0 + (rows - 1) * UNIT_ROW_PITCH + 2.54

    def draw_unit(self, sheet, nmos, nmos_terms, pmos, pmos_terms, x, y, flipped, bit, track_y, lines):
        # a dummy is poly over field oxide, which shapes the end unit's gates and extracts to no device
        if bit is None:
            field_poly(sheet, nmos_terms, x, y)
            field_poly(sheet, pmos_terms, x + 0.285, y + 1.2)
        else:
            sheet.place(nmos, x, y)
            sheet.place(pmos, x + 0.285, y + 1.2)
        left_gate, right_gate = nmos_terms["gates"][0], nmos_terms["gates"][-1]
        pmos_gate = pmos_terms["gates"][0]

        # pmos load, source and drain on VDDA
        x0, bottom, x1 = x + 0.285 + pmos_gate[0], y + 1.2 + pmos_gate[1], x + 0.285 + pmos_gate[2]
        centre = (x0 + x1) / 2
        sheet.box("gatpoly", x0, y + 0.7, x1, bottom + 0.01)
        sheet.box("gatpoly", centre - 0.15, y + 0.7, centre + 0.15, y + 1.0)
        sheet.square("cont", centre, y + 0.85, 0.08)
        sheet.box("metal1", centre - 0.16, y + 0.7, centre + 0.16, y + 1.0)
        for strip in (pmos_terms["strips"][0], pmos_terms["strips"][-1]):
            sheet.box("metal1", x + 0.285 + strip[0], y + 1.2 + strip[1], x + 0.285 + strip[2], y + 2.0)

        # nmos gate pads
        for gate in (left_gate, right_gate):
            gx0, gbottom, gx1 = x + gate[0], y + gate[1], x + gate[2]
            gcentre = (gx0 + gx1) / 2
            sheet.box("gatpoly", gx0, y - 0.5, gx1, gbottom + 0.01)
            sheet.box("gatpoly", gcentre - 0.15, y - 0.5, gcentre + 0.15, y - 0.2)
            sheet.square("cont", gcentre, y - 0.35, 0.08)
            sheet.box("metal1", gcentre - 0.16, y - 0.5, gcentre + 0.16, y - 0.2)

        if bit is None:
            # dummy: nmos poly on VSS, pmos poly on VDDA
            sheet.box("metal1", x + 0.07, y - 0.7, x + 1.37, y + 0.28)
            sheet.box("metal1", x + 0.355, y + 0.7, x + 1.085, y + 1.48)
            return

        # unit node up to the pmos gate
        sheet.box("metal1", x + 0.64, y + 0.02, x + 0.8, y + 1.0)

        # drains out to the integrate lines
        near, far = ("integrate_right", "integrate_left") if flipped else ("integrate_left", "integrate_right")
        sheet.box("metal1", x - 0.5, y + 0.02, x + 0.23, y + 0.3)
        sheet.square("via1", x - LINE_OFFSET, y + 0.16, 0.095)
        lines[round(x - LINE_OFFSET, 3)] = near
        sheet.box("metal1", x + 1.21, y + 0.02, x + 1.94, y + 0.3)
        sheet.square("via1", x + 1.44 + LINE_OFFSET, y + 0.16, 0.095)
        lines[round(x + 1.44 + LINE_OFFSET, 3)] = far

        # gates down to the bit tracks
        to_left, to_right = self.gate_nets(bit)
        gate_nets = (to_right, to_left) if flipped else (to_left, to_right)
        for gate, net in zip((left_gate, right_gate), gate_nets):
            gcentre = x + (gate[0] + gate[2]) / 2
            if net == "VSS":
                sheet.box("metal1", gcentre - 0.16, y - 0.7, gcentre + 0.16, y - 0.2)
                continue
            sheet.square("via1", gcentre, y - 0.35, 0.095)
            stub(sheet, gcentre, y - 0.35, track_y[net])


# wiring

class Channel:
    def __init__(self, row, side, pins):
        self.row, self.side, self.pins = row, side, pins
        self.intervals = {}
        self.tracks = {}
        self.count = 0

    def track_y(self, net):
        index = self.tracks[net]
        if self.side == "gate":
            return self.row.y - GATE_TRACK - index * TRACK_PITCH
        return self.row.y + self.row.height + SD_CLEARANCE + index * TRACK_PITCH


def slot_x(slot):
    return (slot + 0.5) * SPINE_PITCH


def mirror_slot(slot):
    return -slot - 1


class Wiring:
    """Every net runs on Metal3 tracks in the channel above (drains and sources) or below
    (gates) each row, and the tracks of one net are joined by vertical Metal4 spines."""

    def __init__(self, ports, doubles):
        self.ports = ports
        self.doubles = doubles
        self.channels = []
        self.fixed = []
        self.spines = {}
        self.taken = set()
        self.extra_points = {}
        self.lonely = set()

    def add_row(self, row):
        self.channels.append(Channel(row, "gate", [(net, x) for net, x, _ in row.gate_pins]))
        self.channels.append(Channel(row, "sd", [(net, x) for net, x, _ in row.sd_pins]))

    def reserve(self, net, slot):
        self.spines.setdefault(net, []).append(slot_x(slot))
        self.taken.add(slot)

    def plan(self):
        counts = {}
        for channel in self.channels:
            for net, x in channel.pins:
                counts[net] = counts.get(net, 0) + 1
        self.lonely = {net for net, count in counts.items() if count == 1 and net not in self.ports}
        for channel in self.channels:
            channel.pins = [(net, x) for net, x in channel.pins if net not in self.lonely]
            channel.row.lonely = self.lonely

        pins = {}
        places = {}
        for channel in self.channels:
            for net, x in channel.pins:
                pins.setdefault(net, []).append(x)
                places.setdefault(net, set()).add(id(channel))
        ranges = {}
        for net, y, x0, x1 in self.fixed:
            places.setdefault(net, set()).add((y, x0))
            low, high = ranges.get(net, (-1e9, 1e9))
            ranges[net] = (max(low, x0 + VIA_REACH), min(high, x1 - VIA_REACH))
        needed = [net for net in places if len(places[net]) > 1 or net in self.ports]
        needed = [net for net in needed if net not in self.spines]

        def fits(slot, net):
            low, high = ranges.get(net, (-1e9, 1e9))
            return slot not in self.taken and low <= slot_x(slot) <= high

        def nearest(x, test, net):
            start = round(x / SPINE_PITCH - 0.5)
            for distance in range(2000):
                for slot in (start - distance, start + distance):
                    if test(slot):
                        return slot
            raise RuntimeError(f"no free spine slot for {net}")

        def mean(values):
            return sum(values) / len(values) if values else 0.0

        done = set()
        for net in needed:
            partner = SWAP.get(net)
            if net in done or partner not in needed:
                continue
            target = (mean(pins.get(net, [])) - mean(pins.get(partner, []))) / 2
            slot = nearest(target, lambda s: fits(s, net) and fits(mirror_slot(s), partner)
                           and s != mirror_slot(s), net)
            self.reserve(net, slot)
            self.reserve(partner, mirror_slot(slot))
            done.update((net, partner))

            # the slots beside a pair's spines stay empty, so that both see the same neighbours
            for side in (slot - 1, slot + 1):
                self.taken.update((side, mirror_slot(side)))
        for net in needed:
            if net in done or net not in self.doubles:
                continue
            target = abs(mean([abs(x) for x in pins.get(net, [])]))
            slot = nearest(target, lambda s: s >= 0 and fits(s, net) and fits(mirror_slot(s), net), net)
            self.reserve(net, slot)
            self.reserve(net, mirror_slot(slot))
            done.add(net)
        for net in sorted(needed, key=lambda name: (name not in ranges, -len(pins.get(name, [])))):
            if net in done:
                continue
            slot = nearest(mean(pins.get(net, [])), lambda s: fits(s, net), net)
            self.reserve(net, slot)
            done.add(net)

        for channel in self.channels:
            spans = {}
            for net, x in channel.pins:
                spans.setdefault(net, []).append(x)
            for net, xs in spans.items():
                xs = xs + self.spines.get(net, [])
                low, high = min(xs) - VIA_REACH, max(xs) + VIA_REACH
                if high - low < MIN_RUN:
                    middle = (low + high) / 2
                    low, high = middle - MIN_RUN / 2, middle + MIN_RUN / 2
                channel.intervals[net] = (snap(low), snap(high))

            # a left and a right net get mirror images of one span, so both carry equal wire
            for net, (low, high) in list(channel.intervals.items()):
                partner = SWAP.get(net)
                if partner in channel.intervals:
                    other_low, other_high = channel.intervals[partner]
                    channel.intervals[net] = (min(low, -other_high), max(high, -other_low))
            self.assign(channel)

    def assign(self, channel):
        tracks = []

        def free(index, interval):
            return all(interval[0] >= other[1] + TRACK_SPACE or interval[1] <= other[0] - TRACK_SPACE
                       for other in tracks[index])

        def grow(count):
            while len(tracks) < count:
                tracks.append([])

        # a left and a right net whose spans overlap go on adjacent tracks, with the span kept
        # clear on the tracks either side, so that neither has a neighbour the other lacks
        for net in sorted(channel.intervals):
            partner = SWAP.get(net)
            if net in channel.tracks or partner not in channel.intervals or net > partner:
                continue
            first, second = channel.intervals[net], channel.intervals[partner]
            if first[1] + TRACK_SPACE <= second[0] or second[1] + TRACK_SPACE <= first[0]:
                continue
            span = (min(first[0], second[0]), max(first[1], second[1]))
            index = 0
            while True:
                grow(index + 3)
                if all(free(track, span) for track in range(max(index - 1, 0), index + 3)):
                    break
                index += 1
            for track in (index - 1, index + 2):
                if track >= 0:
                    tracks[track].append(span)
            tracks[index].append(first)
            tracks[index + 1].append(second)
            channel.tracks[net], channel.tracks[partner] = index, index + 1

        order = sorted(channel.intervals, key=lambda net: channel.intervals[net][0])
        for net in order:
            if net in channel.tracks:
                continue
            group = [net]
            partner = SWAP.get(net)
            if partner in channel.intervals and partner not in channel.tracks:
                group.append(partner)
            for index in range(len(tracks) + 1):
                grow(index + 1)
                if all(free(index, channel.intervals[member]) for member in group):
                    for member in group:
                        tracks[index].append(channel.intervals[member])
                        channel.tracks[member] = index
                    break
        while tracks and not tracks[-1]:
            tracks.pop()
        channel.count = len(tracks)

    def stack(self, rows, track_top, feol_top, well_top):
        by_row = {}
        for channel in self.channels:
            by_row.setdefault(id(channel.row), {})[channel.side] = channel
        for row in rows:
            gate, sd = by_row[id(row)]["gate"], by_row[id(row)]["sd"]
            y = feol_top + 1.0
            if gate.count:
                y = max(y, track_top + CHANNEL_GAP + GATE_TRACK + (gate.count - 1) * TRACK_PITCH)
            if row.kind == "pmos" and well_top is not None:
                y = max(y, well_top + 1.8 + 0.31)
            row.y = snap(y)
            track_top = row.y + row.height + SD_CLEARANCE + max(sd.count - 1, 0) * TRACK_PITCH
            feol_top = row.feol_top()
            if row.kind == "pmos":
                well_top = feol_top
        return track_top

    def draw(self, sheet):
        points = {}
        for channel in self.channels:
            for net, (low, high) in channel.intervals.items():
                height = channel.track_y(net)
                sheet.box("metal3", low, height - 0.1, high, height + 0.1)
                points.setdefault(net, []).append(height)
            row = channel.row
            if channel.side == "gate":
                for net, x, height in row.gate_pins:
                    if net not in self.lonely:
                        stub(sheet, x, row.y + height, channel.track_y(net))
            else:
                for net, x, height in row.sd_pins:
                    if net not in self.lonely:
                        stub(sheet, x, row.y + height, channel.track_y(net))
        for net, height, low, high in self.fixed:
            points.setdefault(net, []).append(height)
        middles = {}
        for net, xs in self.spines.items():
            heights = points.get(net, []) + self.extra_points.get(net, [])
            low, high = min(heights) - VIA_REACH, max(heights) + VIA_REACH
            if high - low < MIN_RUN:
                high = low + MIN_RUN
            middles[net] = (low + high) / 2
            for x in xs:
                sheet.box("metal4", x - 0.1, low, x + 0.1, high)
                for height in points.get(net, []):
                    sheet.square("via3", x, height, 0.095)
        for net in self.ports:
            sheet.label(net, self.spines[net][0], middles[net])


# reservoir capacitor

class Reservoir:
    """The MIM capacitor, its bottom plate reached from a spine under its Metal5 margin and its top
    plate through TopMetal1 to a Metal5 island on the left, over the spine of the top net."""

    def __init__(self, kit, bottom_slot):
        self.cell = kit.cell("cmim", w="3u", l="3u")
        self.bottom_slot = bottom_slot
        self.top_slot = bottom_slot - 8
        self.x = slot_x(bottom_slot) - 1.5

    def draw(self, sheet, wiring, y):
        x = self.x
        sheet.place(self.cell, x, y)
        sheet.square("via4", slot_x(self.bottom_slot), y - 0.3, 0.095)
        wiring.extra_points.setdefault("reservoir_bottom", []).append(y - 0.3)
        sheet.box("topmetal1", x - 2.3, y + 0.68, x + 2.76, y + 2.32)
        sheet.box("metal5", x - 2.2, y + 0.8, x - 1.0, y + 2.2)
        sheet.box("topvia1", x - 1.81, y + 1.29, x - 1.39, y + 1.71)
        sheet.square("via4", slot_x(self.top_slot), y + 1.0, 0.095)
        wiring.extra_points.setdefault("reservoir_top", []).append(y + 1.0)


class Dilution:
    """The step dilution MIMs, mirror images on the two integrating nodes. Each bottom plate takes
    the VSS spine under its outer Metal5 margin, each top plate reaches through TopMetal1 a Metal5
    island over the spine of its node. Drawn for the left side and mirrored."""

    def __init__(self, kit):
        self.cell = kit.cell("cmim", w="1.3u", l="1.3u")

    def draw(self, sheet, wiring, y):
        line = wiring.spines["integrate_left"][0]
        vss = -max(abs(x) for x in wiring.spines["VSS"])
        if not vss < line < 0 or wiring.spines["integrate_right"] != [-line]:
            raise RuntimeError("integrate spines are not a mirrored pair inside the VSS spines")
        x0 = vss + 0.3
        if line - 0.5 - (x0 + 1.9) < 0.4:
            raise RuntimeError("no room for the dilution capacitors between the VSS and integrate spines")
        for net, side in (("integrate_left", 1), ("integrate_right", -1)):
            def box(layer, left, bottom, right, top):
                sheet.box(layer, side * left, bottom, side * right, top)
            sheet.place(self.cell, x0 if side == 1 else -x0 - 1.3, y - 0.65)
            box("via4", vss - 0.095, y - 0.095, vss + 0.095, y + 0.095)
            # 1.64 um minimum width, wider than the plate
            box("topmetal1", x0 + 0.02, y - 0.82, line + 0.63, y + 0.82)
            box("metal5", line - 0.5, y - 0.7, line + 0.5, y + 0.4)
            box("topvia1", line - 0.21, y - 0.21, line + 0.21, y + 0.21)
            box("via4", line - 0.095, y - 0.595, line + 0.095, y - 0.405)
            wiring.extra_points.setdefault(net, []).append(y - 0.5)
        wiring.extra_points.setdefault("VSS", []).append(y)


# comparator

def nmos(name, w, left, gate, right, l=0.13):
    return Device(name, "nmos", w, l, [left, right], [gate])


def pmos(name, w, left, gate, right, l=0.13):
    return Device(name, "pmos", w, l, [left, right], [gate])


TRIM_BITS = [
    [5] * 8,
    [5] * 8,
    [4] * 8,
    [3, 2, 1, 3, 3, 0, 2, 3],
    [3, 2, "c", 3, 3, 1, 2, 3],
    [4] * 8,
    [5] * 8,
    [5] * 8,
]

COMPARATOR_PORTS = ["INP", "INN", "CLK", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
                    "CENTRE", "DEC", "VDDA", "VSS"]


def comparator_rows():
    latch_n = Row("latch_n", "nmos", symmetric([
        Tap("VSS"),
        nmos("fia_reset_left", 0.3, "VSS", "idle", "fia_left"),
        nmos("reset_integrate_left", 0.3, "VSS", "fire_bar", "integrate_left"),
        nmos("reset_latch_left", 0.3, "VSS", "fire_bar", "latch_left"),
        nmos("latch_cross_n_left", 0.5, "VSS", "latch_right", "latch_left"),
    ]))

    # the 2 um tail is drawn as two 1 um halves so that it mirrors too
    latch_p = Row("latch_p", "pmos", symmetric([
        Tap("VDDA"),
        pmos("latch_cross_p_left", 1.0, "latch_left", "latch_right", "integrate_left"),
        pmos("latch_input_left", 2.0, "integrate_left", "fia_left", "latch_tail"),
        pmos("latch_tail_half", 1.0, "latch_tail", "fire_bar", "VDDA"),
    ]))

    # input pair: every device in four 0.25 um fingers, two groups of A B B A on shared diffusion,
    # the right group the mirror image of the left one, so the pair is common-centroid and also
    # mirrors into itself with left and right swapped
    quad = ["fia_left", "fia_bottom", "fia_right", "fia_bottom", "fia_left"], ["INP", "INN", "INN", "INP"]
    pair_n = Device("fia_pair_n", "nmos", 0.25, 0.2, *quad)
    neutral = Device("neutral_left", "nmos", 0.5, 0.13, ["fia_right"] * 4, ["INP"] * 3)
    fia_n = Row("fia_n", "nmos", [
        Tap("VSS"),
        nmos("charge_bottom", 0.3, "VSS", "idle", "reservoir_bottom"),
        nmos("connect_bottom", 0.5, "reservoir_bottom", "evaluate", "fia_bottom"),
        nmos("fia_dummy_n", 0.25, "VSS", "VSS", "VSS", l=0.2),
        neutral, pair_n, pair_n.mirrored(), neutral.mirrored(),
        nmos("fia_dummy_n", 0.25, "VSS", "VSS", "VSS", l=0.2),
        Tap("VSS"),
    ])

    # the pair sits in its own well on fia_top, beside a VDDA well for the reservoir switches
    quad = [net.replace("bottom", "top") for net in quad[0]], quad[1]
    pair_p = Device("fia_pair_p", "pmos", 0.25, 0.2, *quad)
    fia_p = Row("fia_p", "pmos", [
        Tap("VDDA"),
        pmos("charge_top", 0.6, "VDDA", "evaluate", "reservoir_top"),
        pmos("connect_top", 1.0, "reservoir_top", "idle", "fia_top"),
        Break(WELL_BREAK),
        Tap("fia_top"),
        pmos("fia_dummy_p", 0.25, "fia_top", "fia_top", "fia_top", l=0.2),
        pair_p, pair_p.mirrored(),
        pmos("fia_dummy_p", 0.25, "fia_top", "fia_top", "fia_top", l=0.2),
        Tap("fia_top"),
    ])

    # bit i drives 2^i units through inverters scaled with it, folded into fingers of at most
    # 1.2 um (pmos) and 0.6 um (nmos) on shared diffusion
    trim_p_items, trim_n_items = [Tap("VDDA")], [Tap("VSS")]
    for bit in ["5", "4", "3", "2", "1", "0", "c"]:
        control, bar, left = (("CENTRE", "centre_bar", "centre_left") if bit == "c"
                              else (f"TRIM{bit}", f"trim_bar{bit}", f"trim_left{bit}"))
        scale = 1 if bit == "c" else 2 ** int(bit)
        fingers = max(1, scale // 4)
        for kind, width, supply, items in (("pmos", 0.3, "VDDA", trim_p_items), ("nmos", 0.15, "VSS", trim_n_items)):
            finger = width * scale / fingers
            for name, gate, output in ((f"invert{bit}", control, bar), (f"buffer{bit}", bar, left)):
                strips = [output if index % 2 == 0 else supply for index in range(fingers + 1)]
                items.append(Device(f"{name}_{kind}", kind, finger, 0.13, strips, [gate] * fingers))
    trim_p_items.append(Tap("VDDA"))
    trim_n_items.append(Tap("VSS"))

    trim_n = Row("trim_n", "nmos", trim_n_items)
    trim_p = Row("trim_p", "pmos", trim_p_items)

    logic_n = Row("logic_n", "nmos", [
        Tap("VSS"),
        nmos("clock_delay1_n", 0.15, "clock_bar", "CLK", "VSS", l=0.5),
        nmos("clock_delay2_n", 0.15, "VSS", "clock_bar", "clock_late", l=0.5),
        nmos("enable_invert_n", 0.15, "enable_bar", "EN", "VSS"),
        nmos("evaluate_gate_na", 0.15, "VSS", "clock_late", "evaluate"),
        nmos("evaluate_gate_nb", 0.15, "evaluate", "enable_bar", "VSS"),
        nmos("idle_invert_n", 0.3, "idle", "evaluate", "VSS"),
        nmos("delay1_n", 0.15, "VSS", "evaluate", "delay1", l=0.5),
        nmos("delay2_n", 0.15, "delay2", "delay1", "VSS", l=0.5),
        nmos("delay3_n", 0.3, "VSS", "delay2", "fire_bar"),
        nmos("set_invert_n", 0.15, "set_bar", "latch_left", "VSS"),
        nmos("reset_invert_n", 0.15, "VSS", "latch_right", "reset_bar"),
        nmos("hold_set_na", 0.3, "hold", "set_bar", "hold_set_mid"),
        nmos("hold_set_nb", 0.3, "hold_set_mid", "hold_bar", "VSS"),
        nmos("hold_reset_na", 0.3, "hold_bar", "reset_bar", "hold_reset_mid"),
        nmos("hold_reset_nb", 0.3, "hold_reset_mid", "hold", "VSS"),
        nmos("output_n", 0.3, "VSS", "hold_bar", "DEC"),
        Tap("VSS"),
    ])
    logic_p = Row("logic_p", "pmos", [
        Tap("VDDA"),
        pmos("clock_delay1_p", 0.3, "clock_bar", "CLK", "VDDA", l=0.5),
        pmos("clock_delay2_p", 0.3, "VDDA", "clock_bar", "clock_late", l=0.5),
        pmos("enable_invert_p", 0.3, "enable_bar", "EN", "VDDA"),
        pmos("evaluate_gate_pa", 0.6, "VDDA", "clock_late", "evaluate_gate_mid"),
        pmos("evaluate_gate_pb", 0.6, "evaluate_gate_mid", "enable_bar", "evaluate"),
        pmos("idle_invert_p", 0.6, "idle", "evaluate", "VDDA"),
        pmos("delay1_p", 0.3, "VDDA", "evaluate", "delay1", l=0.5),
        pmos("delay2_p", 0.3, "delay2", "delay1", "VDDA", l=0.5),
        pmos("delay3_p", 0.6, "VDDA", "delay2", "fire_bar"),
        pmos("set_invert_p", 0.3, "set_bar", "latch_left", "VDDA"),
        pmos("reset_invert_p", 0.3, "VDDA", "latch_right", "reset_bar"),
        pmos("hold_set_pa", 0.3, "VDDA", "set_bar", "hold"),
        pmos("hold_set_pb", 0.3, "hold", "hold_bar", "VDDA"),
        pmos("hold_reset_pa", 0.3, "VDDA", "reset_bar", "hold_bar"),
        pmos("hold_reset_pb", 0.3, "hold_bar", "hold", "VDDA"),
        pmos("output_p", 0.6, "VDDA", "hold_bar", "DEC"),
        Tap("VDDA"),
    ])
    return [latch_n, latch_p, fia_n, fia_p, trim_n, trim_p, logic_n, logic_p]


def build_comparator(layout, kit):
    top = layout.create_cell("secmask_comparator")
    sheet = Sheet(layout, top)

    array = TrimArray(kit, TRIM_BITS)
    array.draw(sheet, 0.0)

    rows = comparator_rows()
    for row in rows:
        row.lay_out(kit)
    rows[2].balance("fia_pair_n", "fia_pair_n_mirror")
    rows[3].balance("fia_pair_p", "fia_pair_p_mirror")
    rows[-2].balance("set_invert_n", "reset_invert_n")
    rows[-1].balance("set_invert_p", "reset_invert_p")

    wiring = Wiring(COMPARATOR_PORTS, {"VSS", "VDDA", "fire_bar"})
    for row in rows:
        wiring.add_row(row)
    wiring.fixed = array.segments

    # reservoir capacitor over the reservoir switches
    switches = [x for net, x, _ in rows[2].sd_pins + rows[3].sd_pins if net.startswith("reservoir")]
    reservoir = Reservoir(kit, round((sum(switches) / len(switches) + 1.68) / SPINE_PITCH - 0.5))
    wiring.reserve("reservoir_bottom", reservoir.bottom_slot)
    wiring.reserve("reservoir_top", reservoir.top_slot)

    wiring.plan()
    wiring.stack(rows, array.track_top, array.feol_top, array.feol_top)
    for row in rows:
        row.draw(sheet)
    reservoir.draw(sheet, wiring, rows[2].y)
    # between the latch rows
    Dilution(kit).draw(sheet, wiring, snap((rows[0].y + rows[1].y) / 2))
    wiring.draw(sheet)
    return top


# switch block

SWITCH_PORTS = ["OUTL", "OUTR", "INP", "INN", "READ", "EQ", "REF", "SIGN", "CLK", "EN", "IBIAS", "VDDA", "VSS"]


def string(name, top, middle, bottom):
    """Five 1/4 um nmos of the reference copies in series on shared diffusion."""
    return Device(name, "nmos", 1.0, 4.0, [top] + [f"{middle}{index}" for index in range(1, 5)] + [bottom],
                  ["IBIAS"] * 5)


def switch_rows():
    # the input, read, tie and sense switches mirror about the centre line
    half = [
        Tap("VSS"),
        nmos("sense_minus_left", 0.15, "reference_low", "minus", "track_left"),
        nmos("sense_plus_left", 0.15, "reference_high", "plus", "track_left"),
        nmos("midpoint_left", 0.15, "OUTL", "tie", "reference_mid"),
        nmos("read_left", 0.15, "OUTL", "pass", "track_left"),
        nmos("hold_left", 0.15, "INP", "track", "track_left"),
    ]
    centre = [nmos("tie_outputs", 0.15, "OUTL", "tie", "OUTR"),
              nmos("tie_inputs", 0.15, "track_left", "EQ", "track_right")]
    paths = Row("paths", "nmos", half + centre + [item.mirrored() for item in reversed(half)])

    upper = Resistor("reference_upper", 0.5, 69.0, ["reference_high", "reference_mid"])
    resistors = Row("resistors", "nmos", [upper, upper.mirrored()])

    logic_n = Row("logic_n", "nmos", [
        Tap("VSS"),
        nmos("clock_invert_n", 0.6, "clock_bar", "CLK", "VSS"),
        nmos("track_na", 1.2, "track", "clock_bar", "track_mid"),
        nmos("track_nb", 1.2, "track_mid", "EN", "VSS"),
        nmos("pass_na", 0.15, "pass_bar", "READ", "VSS"),
        nmos("pass_nb", 0.15, "VSS", "EQ", "pass_bar"),
        nmos("pass_invert_n", 0.15, "pass", "pass_bar", "VSS"),
        nmos("tie_na", 0.15, "tie_bar", "EQ", "VSS"),
        nmos("tie_nb", 0.15, "VSS", "REF", "tie_bar"),
        nmos("tie_invert_n", 0.15, "tie", "tie_bar", "VSS"),
        nmos("sign_invert_n", 0.15, "sign_bar", "SIGN", "VSS"),
        nmos("plus_na", 0.3, "plus_bar", "REF", "plus_mid"),
        nmos("plus_nb", 0.3, "plus_mid", "SIGN", "VSS"),
        nmos("plus_invert_n", 0.15, "plus", "plus_bar", "VSS"),
        nmos("minus_na", 0.3, "minus_bar", "REF", "minus_mid"),
        nmos("minus_nb", 0.3, "minus_mid", "sign_bar", "VSS"),
        nmos("minus_invert_n", 0.15, "minus", "minus_bar", "VSS"),
        nmos("ref_invert_n", 0.15, "ref_bar", "REF", "VSS"),
        nmos("sink_enable", 0.15, "reference_low", "REF", "sink_top"),
        nmos("sink_dump", 0.15, "sink_top", "EQ", "VDDA"),
        nmos("feed_enable", 0.15, "feed_top", "tie", "feed_drain"),
        nmos("source_enable", 0.15, "reference_high", "REF", "source_drain"),
        nmos("source_dump", 0.15, "source_drain", "ref_bar", "VSS"),
        Tap("VSS"),
    ])
    logic_p = Row("logic_p", "pmos", [
        Tap("VDDA"),
        pmos("clock_invert_p", 1.2, "clock_bar", "CLK", "VDDA"),
        pmos("track_pa", 1.2, "track", "clock_bar", "VDDA"),
        pmos("track_pb", 1.2, "VDDA", "EN", "track"),
        pmos("pass_pa", 0.6, "pass_mid", "READ", "VDDA"),
        pmos("pass_pb", 0.6, "pass_bar", "EQ", "pass_mid"),
        pmos("pass_invert_p", 0.3, "pass", "pass_bar", "VDDA"),
        pmos("tie_pa", 0.6, "tie_mid", "EQ", "VDDA"),
        pmos("tie_pb", 0.6, "tie_bar", "REF", "tie_mid"),
        pmos("tie_invert_p", 0.3, "tie", "tie_bar", "VDDA"),
        pmos("sign_invert_p", 0.3, "sign_bar", "SIGN", "VDDA"),
        pmos("plus_pa", 0.3, "plus_bar", "REF", "VDDA"),
        pmos("plus_pb", 0.3, "VDDA", "SIGN", "plus_bar"),
        pmos("plus_invert_p", 0.3, "plus", "plus_bar", "VDDA"),
        pmos("minus_pa", 0.3, "minus_bar", "REF", "VDDA"),
        pmos("minus_pb", 0.3, "VDDA", "sign_bar", "minus_bar"),
        pmos("minus_invert_p", 0.3, "minus", "minus_bar", "VDDA"),
        pmos("ref_invert_p", 0.3, "ref_bar", "REF", "VDDA"),
        Tap("VDDA"),
    ])

    # pmos mirror, each side two 1/4 um units in series on shared diffusion
    mirror = Row("mirror", "pmos", [
        Tap("VDDA"),
        Device("diode", "pmos", 1.0, 4.0, ["VDDA", "diode_series", "feed_top"], ["feed_top"] * 2),
        Device("source", "pmos", 1.0, 4.0, ["source_drain", "source_series", "VDDA"], ["feed_top"] * 2),
        Tap("VDDA"),
    ])

    # reference copies in the order sink, feed, feed, sink, so both have one centroid
    strings = [Row(name, "nmos", [Tap("VSS"), string(name, top, name + "_", "VSS"), Tap("VSS")])
               for name, top in (("sink_a", "sink_top"), ("feed_a", "feed_drain"),
                                 ("feed_b", "feed_drain"), ("sink_b", "sink_top"))]
    return [paths, resistors, logic_n, logic_p, mirror] + strings


def build_switches(layout, kit):
    top = layout.create_cell("secmask_switches")
    sheet = Sheet(layout, top)
    rows = switch_rows()
    for row in rows:
        row.lay_out(kit)
    # the nets that switch while the hold still conducts get a spine on each side, so that they
    # couple into both halves of the reference network alike
    wiring = Wiring(SWITCH_PORTS, {"VSS", "VDDA", "track", "clock_bar"})
    for row in rows:
        wiring.add_row(row)
    wiring.plan()
    wiring.stack(rows, 0.0, 0.0, None)
    for row in rows:
        row.draw(sheet)
    wiring.draw(sheet)
    return top


BUILDERS = {"secmask_comparator": build_comparator, "secmask_switches": build_switches}


def render(layout, tops, png):
    import klayout.lay as lay
    preview = layout.create_cell("preview")
    x = 0.0
    for top in tops:
        box = top.dbbox()
        preview.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 5.0
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = preview
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 800)
    layout.delete_cell(preview.cell_index())


def main():
    folder = globals().get("out", "build/layout")
    names = globals().get("cells", "secmask_comparator,secmask_switches").split(",")
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    tops = []
    for name in names:
        top = BUILDERS[name](layout, kit)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(top.cell_index())
        layout.write(os.path.join(folder, f"{name}.gds"), options)
        box = top.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
        tops.append(top)
    if "png" in globals():
        render(layout, tops, globals()["png"])


main()
