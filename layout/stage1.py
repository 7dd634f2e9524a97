import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
LAYER = {name: ly.layer(*number) for name, number in LAYERS.items()}
TEXT = {name: ly.layer(LAYERS[name][0], 25) for name in METALS}


def nm(value):
    return int(round(value * 1000))


# DRAWING HELPERS

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                             nm(max(x1, x2)), nm(max(y1, y2))))


def wire(cell, layer, points, width=None):
    """Manhattan path through the given points, square ends."""
    width = width or (0.16 if layer == "metal1" else 0.2)
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top):
    """Single cuts from one metal up to another. Pads between the two ends
    are grown to the minimum area of Metal2 to Metal4."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    for level in range(low, high + 1):
        width, height = (0.31, 0.31) if level == 0 else (0.29, 0.29)
        if low < level < high:
            height = 0.5
        rect(cell, METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level < high:
            rect(cell, "via%d" % (level + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, layer, name, x, y):
    cell.shapes(TEXT[layer]).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(parent, child, x, y, mirror_y=False, mirror_x=False):
    """mirror_y flips about the x axis, mirror_x about the y axis."""
    if mirror_y and mirror_x:
        trans = pya.Trans(2, False, nm(x), nm(y))
    elif mirror_y:
        trans = pya.Trans(0, True, nm(x), nm(y))
    elif mirror_x:
        trans = pya.Trans(2, True, nm(x), nm(y))
    else:
        trans = pya.Trans(0, False, nm(x), nm(y))
    parent.insert(pya.CellInstArray(child.cell_index(), trans))
    return trans


def boxes(cell, layer_number):
    index = ly.find_layer(*layer_number)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted([polygon.bbox() for polygon in region.each()], key=lambda b: (b.left, b.bottom))


def um(value):
    return value / 1000.0


# TRANSISTOR MACRO
# A kit PCell with three straps: the gate on a poly bar above the channel
# (towards the routing channel), the odd strips on Metal2 across the middle,
# the even strips on a Metal1 bar below. Each strap ends in a Metal3 pad to
# the right of the device (gate to the left), which the cell routes from.

class Device:
    def __init__(self, name, kind, w, l, ng=1):
        self.cell = ly.create_cell("%s_%s" % (kind, name))
        device = pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
        place(self.cell, device, 0, 0)
        strips = [b for b in boxes(device, LAYERS["metal1"])]
        gates = [b for b in boxes(device, LAYERS["gatpoly"])]
        active = device.bbox_per_layer(LAYER["activ"])
        self.right = um(active.right)
        self.height = um(active.top)
        c = self.cell

        # gate bar
        top = um(max(g.top for g in gates))
        bar_left = um(gates[0].left + gates[0].width() // 2) - 0.15
        bar_right = um(gates[-1].left + gates[-1].width() // 2) + 0.15
        rect(c, "gatpoly", bar_left, top, bar_right, top + 0.3)
        for gate in gates:
            xc = um(gate.left + gate.width() // 2)
            rect(c, "cont", xc - 0.08, top + 0.07, xc + 0.08, top + 0.23)
        self.gate_y = top + 0.15
        self.gate_x = -0.6
        rect(c, "metal1", self.gate_x - 0.155, top + 0.06, bar_right - 0.02, top + 0.24)
        via(c, self.gate_x, self.gate_y, "metal1", "metal3")

        # even strips on a Metal1 bar below
        self.source_y = -0.5
        self.source_x = self.right + 0.35
        even = strips[0::2]
        for strip in even:
            rect(c, "metal1", um(strip.left), self.source_y, um(strip.right), um(strip.bottom) + 0.1)
        rect(c, "metal1", um(even[0].left), self.source_y - 0.1, self.source_x + 0.155, self.source_y + 0.1)

        # odd strips on Metal2 across the middle
        self.drain_y = min(self.height / 2, top - 0.275)
        self.drain_x = self.right + 1.0
        odd = strips[1::2]
        for strip in odd:
            via(c, um(strip.left + strip.width() // 2), self.drain_y, "metal1", "metal2")
        rect(c, "metal2", um(odd[0].left), self.drain_y - 0.1, self.drain_x, self.drain_y + 0.1)
        via(c, self.drain_x, self.drain_y, "metal2", "metal3")

        self.width = self.drain_x + 0.2
        self.top = top + 0.3


# TWO-ROW CELL
# NMOS along a VSS rail at the bottom, PMOS along the top rail, mirrored so
# that both gate bars face the channel between. Every other net has its own
# Metal2 track in the channel, in the order given, and each terminal rises to
# it on Metal3.

TRACK = 0.5


class Group:
    """Devices of one row that share a body, on their own rail and tap.
    An isolated NMOS group sits in an isolbox whose ring is tied to VDD."""

    def __init__(self, body, devices, isolated=False):
        self.body = body
        self.devices = devices
        self.isolated = isolated


class TwoRows:
    def __init__(self, name, nmos, pmos, tracks, gap=0.5, pmos_x=0.0, nmos_x=0.0, spare=0):
        """nmos, pmos: groups (or one plain list) of devices given as
        (name, w, l, ng, drain, gate, source), in order from the left.
        A None in tracks leaves a track empty."""
        self.cell = ly.create_cell(name)
        self.risers = []
        self.landings = {}
        self.track_y = {}
        self.rails = []
        self.gap = gap
        nmos = [self._devices(g, "nmos", "VSS") for g in self._groups(nmos, "VSS")]
        pmos = [self._devices(g, "pmos", "VDD") for g in self._groups(pmos, "VDD")]
        every_n = [d for g in nmos for d, _ in g.devices]
        every_p = [d for g in pmos for d, _ in g.devices]

        # rows
        base_n = 1.7
        top_n = base_n + max([d.top for d in every_n] or [0]) + 0.15
        if any(g.isolated for g in nmos):
            top_n += 1.0
        channel = top_n + 0.5
        for index, net in enumerate(tracks):
            if net:
                self.track_y[net] = channel + index * TRACK
        channel_top = channel + (len(tracks) + spare - 1) * TRACK + 0.5
        base_p = channel_top + max([d.top for d in every_p] or [0]) + 0.15
        self.base_n, self.base_p = base_n, base_p
        self.vss_y = (0.0, 0.78)
        self.vdd_y = (base_p + 0.9, base_p + 1.9)
        self.low_p = base_p - max([d.height for d in every_p] or [0]) - 0.31

        right_n = self._row(nmos, nmos_x, base_n, 1)
        right_p = self._row(pmos, pmos_x, base_p, -1)
        self.width = max(right_n, right_p)
        self.height = self.vdd_y[1]

    @staticmethod
    def _groups(row, body):
        if row and not isinstance(row[0], Group):
            return [Group(body, row)]
        return row

    @staticmethod
    def _devices(group, kind, body):
        return Group(group.body, [(Device(n[0], kind, *n[1:4]), n[4:]) for n in group.devices], group.isolated)

    def _row(self, groups, x, base, sign):
        c = self.cell
        top_row = sign < 0
        rail = self.vdd_y if top_row else self.vss_y
        for index, group in enumerate(groups):
            if index:
                x += 3.0
            if group.isolated:
                x += 1.9
            start = x
            x += 1.0
            for device, (drain, gate, source) in group.devices:
                x += 0.8
                place(c, device.cell, x, base, mirror_y=top_row)
                for net, dx, dy, end in ((gate, device.gate_x, device.gate_y, "g"),
                                         (source, device.source_x, device.source_y, "s"),
                                         (drain, device.drain_x, device.drain_y, "d")):
                    px, py = x + dx, base + sign * dy
                    if end == "s" and net == group.body:
                        edge = rail[0] if top_row else rail[1]
                        rect(c, "metal1", px - 0.15, py, px + 0.15, edge - 0.1 * sign)
                        continue
                    if end == "s":
                        via(c, px, py, "metal1", "metal3")
                    self.riser(net, px, py, "metal4" if top_row else "metal3")
                x += device.width + self.gap
            end = x + 0.3

            # rail, tap and well of the group
            rect(c, "metal1", start, rail[0], end, rail[1])
            self.rails.append((group.body, start, end, rail))
            if top_row:
                place(c, pcell("ntap1", w="%gu" % (end - start - 0.4), l="1u"), start + 0.2, rail[0])
                rect(c, "nwell", start - 0.3, self.low_p, end + 0.3, rail[1] + 0.24)
            else:
                place(c, pcell("ptap1", w="%gu" % (end - start - 0.4), l="0.78u"), start + 0.2, rail[0])
            if group.body in self.track_y:
                yr = (rail[0] + rail[1]) / 2
                via(c, start + 0.3, yr, "metal1", "metal3")
                self.riser(group.body, start + 0.3, yr, "metal4" if top_row else "metal3")
            if group.isolated:
                inner = (start - 0.75, rail[0] - 0.75, end + 0.75, base + max(d.top for d, _ in group.devices) + 0.45)
                ring = pcell("isolbox", w="%gu" % (inner[3] - inner[1] + 2.1), l="%gu" % (inner[2] - inner[0] + 2.1),
                             cont_ring="O")
                place(c, ring, inner[0], inner[1])
                via(c, inner[0] - 0.54, inner[3] + 0.54, "metal1", "metal3")
                self.riser("VDD", inner[0] - 0.54, inner[3] + 0.54)
                x = end + 1.9
            x = max(x, end)
        return x + 0.5

    def free(self, net, layer, x1, x2, y1, y2):
        return not any(item[0] != net and item[1] == layer and item[2] > x1 - 0.5 and item[2] < x2 + 0.5
                       and item[3] < y2 and y1 < item[4] for item in self.risers)

    def riser(self, net, x, y, layer="metal3"):
        """From an access pad at (x, y) to the net's track. NMOS rise on
        Metal3 and PMOS on Metal4, so the two rows never cross. A Metal4
        riser lands beside any Metal3 riser that passes its track."""
        ty = self.track_y[net]
        c = self.cell
        if layer == "metal4":
            via(c, x, y, "metal3", "metal4")
            rect(c, "metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        wire(c, layer, [(x, y), (x, ty)])
        self.risers.append((net, layer, x, min(y, ty) - 0.26, max(y, ty) + 0.26))
        landings = self.landings.setdefault(net, [])
        near = [other for other in landings if abs(other - x) < 0.7]
        if near:
            wire(c, layer, [(x, ty), (near[0], ty)])
            if layer == "metal4":
                via(c, near[0], ty, "metal3", "metal4")
            return
        landing = x
        if layer == "metal4":
            for step in (0, 0.6, -0.6, 1.2, -1.2, 1.8, -1.8, 2.4, -2.4, 3.0, -3.0):
                if self.free(net, "metal3", x + step, x + step, ty - 0.36, ty + 0.36) and \
                        self.free(net, "metal4", min(x, x + step), max(x, x + step), ty - 0.26, ty + 0.26):
                    landing = x + step
                    break
            else:
                raise ValueError("%s: no landing for %s at %.2f" % (c.name, net, x))
            wire(c, layer, [(x, ty), (landing, ty)])
            self.risers.append((net, "metal4", landing, ty - 0.26, ty + 0.26))
            self.risers.append((net, "metal3", landing, ty - 0.36, ty + 0.36))
        via(c, landing, ty, "metal2", layer)
        landings.append(landing)

    def stack(self, net, x, y, top):
        """Via stack from the net's track up to a plate."""
        via(self.cell, x, y, "metal2", top)
        for layer in METALS[2:METALS.index(top)]:
            self.risers.append((net, layer, x, y - 0.36, y + 0.36))

    def finish(self, ports=(), labels=True):
        c = self.cell
        self.ports = ports
        spans = {}
        for net, _, x, _, _ in self.risers:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, ty in self.track_y.items():
            low, high = spans.get(net, (None, None))
            if net in ports:
                low, high = 0.0, max(high or 0.0, 0.5)
            if low is None:
                raise ValueError("track %s unused" % net)
            rect(c, "metal2", low - 0.145, ty - 0.1, high + 0.145, ty + 0.1)
            if net in ports and labels:
                label(c, "metal2", net, 0.1, ty)
        labelled = set()
        for net, start, end, (y1, y2) in self.rails:
            if net in ports and net not in labelled and labels:
                label(c, "metal1", net, start + 0.5, (y1 + y2) / 2)
                labelled.add(net)
        clashes = []
        for i, (net1, layer1, x1, a1, b1) in enumerate(self.risers):
            for net2, layer2, x2, a2, b2 in self.risers[i + 1:]:
                if net1 != net2 and layer1 == layer2 and abs(x1 - x2) < 0.5 and a1 < b2 and a2 < b1:
                    clashes.append("%s %s at %.2f,%.2f and %s at %.2f,%.2f" % (layer1, net1, x1, a1, net2, x2, a2))
        if clashes:
            raise ValueError("%s: risers clash: %s" % (c.name, "; ".join(clashes)))
        return self


# COMPARATOR

def comparator(name="cmp", labels=True, outputs_right=False):
    """outputs_right: OUTP and OUTN end at the right edge, for a decode
    placed beside the comparator, and are no ports on the left."""
    nmos = [
        ("mip", 12, 0.2, 4, "DN", "INP", "TAIL"),
        ("mrn", 12, 0.2, 4, "DN", "REFN", "TAIL"),
        ("mt", 8, 0.13, 4, "TAIL", "CLK", "VSS"),
        ("mrp", 12, 0.2, 4, "DP", "REFP", "TAIL"),
        ("min", 12, 0.2, 4, "DP", "INN", "TAIL"),
        ("mln1", 5, 0.2, 1, "LN", "LP", "DN"),
        ("mln2", 5, 0.2, 1, "LP", "LN", "DP"),
        ("msn2", 1, 0.13, 1, "SP", "LN", "VSS"),
        ("msn1", 1, 0.13, 1, "OUTP", "OUTN", "SP"),
        ("msn4", 1, 0.13, 1, "SN", "LP", "VSS"),
        ("msn3", 1, 0.13, 1, "OUTN", "OUTP", "SN"),
    ]
    pmos = [
        ("mr1", 0.5, 0.13, 1, "LN", "CLK", "VDD"),
        ("mlp1", 2, 0.13, 1, "LN", "LP", "VDD"),
        ("mlp2", 2, 0.13, 1, "LP", "LN", "VDD"),
        ("mr2", 0.5, 0.13, 1, "LP", "CLK", "VDD"),
        ("msp1", 1, 0.13, 1, "OUTP", "LN", "VDD"),
        ("msp2", 0.3, 0.13, 1, "OUTP", "OUTN", "VDD"),
        ("msp3", 1, 0.13, 1, "OUTN", "LP", "VDD"),
        ("msp4", 0.3, 0.13, 1, "OUTN", "OUTP", "VDD"),
    ]
    tracks = ["TAIL", "INP", "INN", "REFP", "REFN", "DN", "DP", "SP", "SN", "CLK", "LN", "LP", "OUTP", "OUTN"]
    block = TwoRows(name, nmos, pmos, tracks, pmos_x=13.0)
    ports = ["VDD", "VSS", "CLK", "INP", "INN", "REFP", "REFN", "OUTP", "OUTN"]
    if outputs_right:
        block.right_edge = um(block.cell.bbox().right)
        for net in ("OUTP", "OUTN"):
            block.risers.append((net, "end", block.right_edge, 0.0, 0.0))
        ports = ports[:-2]
    return block.finish(ports=ports, labels=labels)


# BOOTSTRAPPED SWITCH

def size(value):
    return round(value, 2)


def bootsw(name, wsw, cboot, labels=True):
    fingers = max(1, -(-int(round(wsw * 10)) // 100))
    nmos = [
        Group("VSS", [
            ("mni", 0.15, 0.13, 1, "CLKB", "CLK", "VSS"),
            ("mnb", size(max(1, wsw / 2)), 0.13, 1, "BOT", "CLKB", "VSS"),
        ]),
        Group("BOT", [
            ("mnp", size(max(0.5, wsw / 4)), 0.13, 1, "P", "CLK", "BOT"),
            ("mng", size(max(0.5, wsw / 3)), 0.13, 1, "G", "P", "BOT"),
            ("mnin", size(max(0.5, wsw / 3)), 0.13, 1, "IN", "G", "BOT"),
            ("msw", wsw, 0.4, fingers, "OUT", "G", "IN"),
        ], isolated=True),
    ]
    pmos = [
        Group("VDD", [
            ("mpi", size(max(0.5, wsw / 12)), 0.13, 1, "CLKB", "CLK", "VDD"),
            ("mpp", size(max(0.3, wsw / 12)), 0.13, 1, "P", "CLK", "VDD"),
        ]),
        Group("TOP", [
            ("mpt", size(max(0.5, wsw / 4)), 0.13, 1, "TOP", "G", "VDD"),
            ("mpg", size(max(1, wsw / 2)), 0.13, max(1, -(-int(round(wsw * 10)) // 200)), "G", "P", "TOP"),
        ]),
    ]
    # OUT has BOT on one side and an empty track on the other, because every
    # OUT is a Cf bottom plate or a sub-DAC plate.
    tracks = ["IN", "BOT", "OUT", None, "VDD", "CLK", "CLKB", "P", "G", "TOP"]
    block = TwoRows(name, nmos, pmos, tracks, nmos_x=1.0, pmos_x=1.0)
    c = block.cell

    # boot capacitor over the devices, bottom plate BOT, top plate TOP
    xc, yc = 3.0, 0.0
    place(c, pcell("cmim", w="%gu" % cboot, l="%gu" % cboot), xc, yc)
    yb = block.track_y["BOT"]
    block.stack("BOT", xc + 1.0, yb, "metal5")
    yt = block.track_y["TOP"]
    xt = xc - 2.2
    block.stack("TOP", xt, yt, "metal5")
    place(c, pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1), xt, yt)
    rect(c, "topmetal1", xt - 0.82, yt - 0.82, xc + 1.5, yt + 0.82)
    block.width = max(block.width, xc + cboot + 0.6)
    return block.finish(ports=["VDD", "VSS", "CLK", "IN", "OUT", "G"], labels=labels)


# ASSEMBLY
# Blocks are placed with their port edge (x = 0 of the block) to the left,
# and nets shared between blocks run on Metal3 verticals left of them.

class Assembly:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.blocks = []
        self.bus_x = {}
        self.bus_y = {}

    def add(self, block, x, y):
        place(self.cell, block.cell, x, y)
        self.blocks.append((block, x, y))

    def bus(self, nets, x0, pitch=0.6):
        c = self.cell
        for index, net in enumerate(nets):
            bx = x0 - index * pitch
            self.bus_x[net] = bx
            ys = []
            for block, x, y in self.blocks:
                if net in block.track_y and net in block.ports:
                    ty = y + block.track_y[net]
                    rect(c, "metal2", bx - 0.145, ty - 0.1, x, ty + 0.1)
                    via(c, bx, ty, "metal2", "metal3")
                    ys.append(ty)
                for rail_net, start, end, (y1, y2) in block.rails:
                    if rail_net == net and start == min(r[1] for r in block.rails if r[3] == (y1, y2)):
                        ym = y + (y1 + y2) / 2
                        rect(c, "metal1", bx - 0.155, y + y1, x + start + 0.5, y + y2)
                        via(c, bx, ym, "metal1", "metal3")
                        ys.append(ym)
            self.bus_y[net] = ys

    def tap(self, net, y):
        """A point on a bus for a connection from the left."""
        self.bus_y[net].append(y)
        return self.bus_x[net]

    def finish(self):
        for net, ys in self.bus_y.items():
            if ys:
                wire(self.cell, "metal3", [(self.bus_x[net], min(ys) - 0.3), (self.bus_x[net], max(ys) + 0.3)])
        return self


def capacitors(assembly, caps, x, y, pitch=0.9):
    """MIM squares in a row over the blocks, lower edges at y, from x. Each
    plate reaches its bus on Metal5 below the row, the caps further right on
    the lower levels, so that no Metal5 run crosses another. A top plate
    first comes down on TopMetal1 to a Metal5 island. A flipped cap takes its
    top plate down on the left and the upper level, so that the two plates of
    a differential pair see the same neighbours."""
    c = assembly.cell
    short = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    level = y - 3.5
    for side, top_net, bottom_net, flip in caps:
        place(c, pcell("cmim", w="%gu" % side, l="%gu" % side), x, y)
        if flip:
            xt, yt, xb, yb = x + 1.5, level, x + side - 1.0, level - pitch
        else:
            xb, yb, xt, yt = x + 1.0, level, x + side - 1.5, level - pitch
        bx = assembly.tap(bottom_net, yb)
        rect(c, "metal5", xb - 0.25, yb - 0.25, xb + 0.25, y + 1.0)
        rect(c, "metal5", bx - 0.145, yb - 0.25, xb + 0.25, yb + 0.25)
        via(c, bx, yb, "metal3", "metal5")
        tx = assembly.tap(top_net, yt)
        rect(c, "topmetal1", xt - 0.82, y - 2.2, xt + 0.82, y + 1.5)
        place(c, short, xt, y - 1.4)
        rect(c, "metal5", xt - 0.31, yt - 0.25, xt + 0.31, y - 1.4)
        rect(c, "metal5", tx - 0.145, yt - 0.25, xt + 0.31, yt + 0.25)
        via(c, tx, yt, "metal3", "metal5")
        x += side + 4.0
        level -= 2 * pitch


# RESIDUE AMPLIFIER

def ota(name="ota", labels=True):
    tail_fingers = (27, 36, 36, 49)
    a = TwoRows(name + "_a", [
        ("mn1a", 12, 2, 8, "OUTN", "CMC", "VSS"),
        ("mn2a", 12, 2, 8, "OUTP", "CMC", "VSS"),
        ("msap", 1, 0.13, 1, "AP", "GA", "VCM"),
        ("msan", 1, 0.13, 1, "AN", "GA", "VCM"),
        ("msvb", 1, 0.13, 1, "RB", "GA", "VBN"),
    ], [
        Group("TAIL", [
            ("mp1a", 30, 0.2, 6, "OUTN", "INP", "TAIL"),
            ("mp2a", 30, 0.2, 6, "OUTP", "INN", "TAIL"),
            ("mp2b", 30, 0.2, 6, "OUTP", "INN", "TAIL"),
            ("mp1b", 30, 0.2, 6, "OUTN", "INP", "TAIL"),
        ]),
        Group("VDD", [
            ("mpb", 12, 0.5, 4, "IB", "IB", "VDD"),
            ("mpr", 12, 0.5, 4, "VBN", "IB", "VDD"),
            ("mpt1", 3 * tail_fingers[0], 0.5, tail_fingers[0], "TAIL", "IB", "VDD"),
        ]),
    ], ["VCM", "GA", "AP", "RB", "AN", "VBN", "OUTP", "CMC", "OUTN", "VDD", "INP", "TAIL", "INN", "IB"])

    # INPUT DROPS
    # The top plates come straight down into the channel beside the pair,
    # not round a bus at the port edge.
    pair_end = max(end for body, _, end, _ in a.rails if body == "TAIL")
    vdd_start = min(start for body, start, _, rail in a.rails if body == "VDD" and rail == a.vdd_y)
    drops = {}
    x = pair_end + 0.5
    for net in ("INN", "INP"):
        ty = a.track_y[net]
        while not a.free(net, "metal3", x, x, ty - 0.36, a.height):
            x += 0.1
        if x > vdd_start - 0.2:
            raise ValueError("no room for the input drops")
        via(a.cell, x, ty, "metal2", "metal3")
        wire(a.cell, "metal3", [(x, ty), (x, a.height)])
        a.risers.append((net, "metal3", x, ty - 0.26, a.height))
        drops[net] = x
        x += 0.6
    a.finish(ports=["VCM", "GA", "RB", "AP", "AN", "CMC", "OUTP", "OUTN", "VBN", "TAIL", "IB", "VDD", "VSS"],
             labels=False)
    b = TwoRows(name + "_b", [
        ("mn2b", 12, 2, 8, "OUTP", "CMC", "VSS"),
        ("mn1b", 12, 2, 8, "OUTN", "CMC", "VSS"),
        ("msop", 1, 0.13, 1, "AP", "GS", "OUTP"),
        ("mson", 1, 0.13, 1, "AN", "GS", "OUTN"),
        ("mscd", 0.5, 0.13, 1, "CMC", "GA", "CMC"),
        ("mnr", 1.5, 2, 1, "VBN", "VBN", "VSS"),
    ], [
        ("mpt2", 3 * tail_fingers[1], 0.5, tail_fingers[1], "TAIL", "IB", "VDD"),
        ("mpt3", 3 * tail_fingers[2], 0.5, tail_fingers[2], "TAIL", "IB", "VDD"),
    ], ["GA", "GS", "AP", "VBN", "AN", "OUTP", "CMC", "OUTN", "TAIL", "IB"])
    b.finish(ports=["GA", "GS", "AP", "AN", "CMC", "OUTP", "OUTN", "VBN", "TAIL", "IB", "VDD", "VSS"], labels=False)
    c = TwoRows(name + "_c", [
        ("mssh", 1, 0.13, 1, "OUTP", "GS", "OUTN"),
        ("msrb", 1, 0.13, 1, "RB", "GS", "CMC"),
    ], [
        ("mpt4", 3 * tail_fingers[3], 0.5, tail_fingers[3], "TAIL", "IB", "VDD"),
    ], ["GS", "RB", "OUTP", "CMC", "OUTN", "TAIL", "IB"])
    c.finish(ports=["GS", "RB", "CMC", "OUTP", "OUTN", "TAIL", "IB", "VDD", "VSS"], labels=False)

    top = Assembly(name)
    top.add(c, 0, 0)
    top.add(b, 0, c.height + 2.5)
    top.add(a, 0, c.height + b.height + 5.0)
    nets = ["VSS", "VDD", "TAIL", "OUTP", "CMC", "OUTN", "IB", "AP", "RB", "AN", "GA", "GS", "VBN", "VCM"]
    top.bus(nets, -1.0)
    left = -1.0 - 0.6 * len(nets)

    # CAPACITORS
    # The output caps go nearest the bus, because their Metal5 runs to it
    # load the outputs. Both stay unflipped so that no OUTP run lies beside an
    # OUTN run.
    caps = [(6.3, "OUTP", "CMC", False), (6.3, "OUTN", "CMC", False), (10.9, "AP", "RB", False),
            (10.9, "AN", "RB", True), (14, "VBN", "VSS", False)]
    height = c.height + b.height + a.height + 5.0
    capacitors(top, caps, 1.0, height - 15.0)
    top.finish()
    ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IB", "GA", "GS"]

    # PORTS
    # The inputs leave at the top, towards the array's top plates.
    # OUTN leaves on the right, below the cells, so that each output reaches
    # the trunk of its own half.
    top.ports = [net for net in ports if net not in ("INP", "INN", "OUTN")]
    top.track_y = {}
    top.rails = []
    top.edge = left - 1.0
    top.right = View(top.cell, max(a.width, b.width, c.width) + 1.0)
    top.inputs = {}
    for index, net in enumerate(ports):
        if net in ("INP", "INN"):
            x, y = drops[net], height + 1.0
            wire(top.cell, "metal3", [(x, height), (x, y)])
            top.inputs[net] = (x, y)
            if labels:
                label(top.cell, "metal3", net, x, y)
            continue
        x = top.bus_x[net]
        y = -1.5 - index * 0.5
        wire(top.cell, "metal3", [(x, min(top.bus_y[net])), (x, y)])
        via(top.cell, x, y, "metal2", "metal3")
        if net == "OUTN":
            rect(top.cell, "metal2", x - 0.145, y - 0.1, top.right.edge, y + 0.1)
            top.right.track_y[net] = y
        else:
            rect(top.cell, "metal2", top.edge, y - 0.1, x + 0.145, y + 0.1)
            top.track_y[net] = y
        if labels:
            label(top.cell, "metal3", net, x, min(top.bus_y[net]))
    return top


# CAPACITOR ARRAY
# Ten by six units of 6.53 um at 8 um, the outer ring dummies shorted to
# VSS. The P side fills columns 1 to 4 and the N side is its mirror image.
# Within a side each capacitor is placed point-symmetric about the centre of
# the side, apart from Cz, which shares a pair with Cf.

UNIT = 6.53
PITCH = 8.0
AXIS = 5 * PITCH - (PITCH - UNIT) / 2
PATTERN = ["FABF",
           "BZFA",
           "AFFB",
           "FBAF"]
PLATES = {"A": "BSA", "B": "BSB", "F": "BCF", "Z": "BZ"}
BUSES = ["BCF", "BSA", "BSB", "BZ"]


def cap_array(name="caparray", labels=True):
    c = ly.create_cell(name)
    unit = pcell("cmim", w="%gu" % UNIT, l="%gu" % UNIT)
    short = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    columns, rows = 10, 6
    holes = {(4, 0), (5, 0)}
    bus_y = {bus: -5.0 - index * 0.6 for index, bus in enumerate(BUSES)}
    ends = {}

    for i in range(columns):
        for j in range(rows):
            if (i, j) in holes:
                continue
            x, y = i * PITCH, j * PITCH
            place(c, unit, x, y)
            if i in (0, columns - 1) or j in (0, rows - 1):
                continue

            # active unit: bottom plate down to its bus on Metal4
            side = "P" if i < 5 else "N"
            column = i - 1 if side == "P" else 8 - i
            kind = PATTERN[4 - j][column]
            net = PLATES[kind] + side
            track = 0.8 + (j - 1) * 1.0
            tx = x + track if side == "P" else x + UNIT - track
            via(c, tx, y + UNIT / 2, "metal4", "metal5")
            ty = bus_y[PLATES[kind]]
            wire(c, "metal4", [(tx, y + UNIT / 2), (tx, ty)])
            via(c, tx, ty, "metal3", "metal4")
            low, high = ends.get(net, (tx, tx))
            ends[net] = (min(low, tx), max(high, tx))

    # top plates of each side joined on TopMetal1
    for first, last, net in ((1, 4, "TPP"), (5, 8, "TPN")):
        for j in range(1, 5):
            y = j * PITCH
            rect(c, "topmetal1", first * PITCH + 0.115, y + 2.2, last * PITCH + UNIT - 0.115, y + 4.3)
        for i in range(first, last + 1):
            x = i * PITCH
            rect(c, "topmetal1", x + 2.2, PITCH + 0.115, x + 4.3, 4 * PITCH + UNIT - 0.115)
        exit_x = (4 * PITCH + 4.5) if net == "TPP" else (5 * PITCH + UNIT - 4.5)
        rect(c, "topmetal1", exit_x - 1.0, -3.2, exit_x + 1.0, PITCH + 1.0)
        place(c, short, exit_x, -2.4)
        via(c, exit_x, -2.4, "metal4", "metal5")
        wire(c, "metal4", [(exit_x, -2.4), (exit_x, -8.6)])
        via(c, exit_x, -8.6, "metal3", "metal4")
        rect(c, "metal3", exit_x - 0.145, -9.2, exit_x + 0.145, -8.45)
        ends[net] = (exit_x, exit_x)

    # dummies: plates shorted, joined in a ring and tied to VSS
    for i in range(columns):
        for j in range(rows):
            if (i, j) in holes or not (i in (0, columns - 1) or j in (0, rows - 1)):
                continue
            x, y = i * PITCH, j * PITCH
            dx = -1 if i == 0 else (1 if i == columns - 1 else 0)
            dy = 0 if dx else (-1 if j == 0 else 1)
            cx, cy = x + UNIT / 2 + dx * (UNIT / 2 + 1.9), y + UNIT / 2 + dy * (UNIT / 2 + 1.9)
            rect(c, "metal5", min(x - 0.6, cx - 0.31), min(y - 0.6, cy - 0.31),
                 max(x + UNIT + 0.6, cx + 0.31), max(y + UNIT + 0.6, cy + 0.31))
            rect(c, "topmetal1", min(x + 0.115, cx - 0.82), min(y + 0.115, cy - 0.82),
                 max(x + UNIT - 0.115, cx + 0.82), max(y + UNIT - 0.115, cy + 0.82))
            place(c, short, cx, cy)
            for ni, nj in ((i + 1, j), (i, j + 1)):
                if ni < columns and nj < rows and (ni, nj) not in holes and \
                        (ni in (0, columns - 1) or nj in (0, rows - 1)):
                    if ni > i:
                        rect(c, "metal5", x + UNIT, y + 1.0, ni * PITCH, y + UNIT - 1.0)
                    else:
                        rect(c, "metal5", x + 1.0, y + UNIT, x + UNIT - 1.0, nj * PITCH)
    vss_x, vss_y = -1.9, 5 * PITCH + UNIT / 2
    via(c, vss_x, vss_y, "metal3", "metal5")
    rect(c, "metal3", vss_x - 0.145, vss_y - 0.6, vss_x + 0.145, vss_y + 0.145)

    # bottom-plate buses, out to the left (P) and right (N) edges on Metal2
    left, right = -4.0, columns * PITCH + 2.5
    sides = {"P": View(c, left - 0.6), "N": View(c, right + 0.6)}
    for bus, y in bus_y.items():
        low, high = ends[bus + "P"]
        rect(c, "metal3", left, y - 0.1, high + 0.145, y + 0.1)
        low, high = ends[bus + "N"]
        rect(c, "metal3", low - 0.145, y - 0.1, right, y + 0.1)
        for side, x, edge in (("P", left + 0.3, left - 0.6), ("N", right - 0.3, right + 0.6)):
            via(c, x, y, "metal2", "metal3")
            rect(c, "metal2", min(x, edge), y - 0.1, max(x, edge), y + 0.1)
            sides[side].track_y[bus + side] = y
            if labels:
                label(c, "metal2", bus + side, edge, y)
    if labels:
        for net in ("TPP", "TPN"):
            label(c, "metal3", net, ends[net][0], -8.6)
        label(c, "metal3", "VSS", vss_x, vss_y)
    sides["TP"] = {"TPP": (ends["TPP"][0], -9.2), "TPN": (ends["TPN"][0], -9.2), "VSS": (vss_x, vss_y)}
    return sides


class View:
    """A block's port edge for a Floor, for blocks with more than one."""

    def __init__(self, cell, edge):
        self.cell = cell
        self.edge = edge
        self.track_y = {}
        self.rails = []

    @property
    def ports(self):
        return list(self.track_y)


# STANDARD-CELL ROW
# Kit cells abut in one row on VSS and VDDD rails. Each pin gets a via on
# its own Metal1 shape and rises on Metal2 to a Metal3 track above the row.

_library = pya.Layout()
_stdcells = {}


def stdcell(name):
    """A kit cell copied into the layout, its pin centres and its width."""
    if not _stdcells:
        _library.read(STDCELLS)
    if name not in _stdcells:
        source = _library.cell(name)
        target = ly.create_cell(name)
        target.copy_tree(source)
        labels = {}
        for index in _library.layer_indexes():
            info = _library.get_info(index)
            if (info.layer, info.datatype) == (8, 25):
                for shape in source.shapes(index).each():
                    labels[shape.text_string] = pya.Point(shape.text.x, shape.text.y)
        pins = {}
        for pin, point in labels.items():
            for box in boxes(target, (8, 2)):
                if box.contains(point):
                    pins[pin] = (um(box.center().x), um(box.center().y))
        _stdcells[name] = (target, pins, um(source.bbox().right) - 0.24)
    return _stdcells[name]


class StdRow:
    """A pin that shares its x with another pin of its cell steps aside
    before it rises."""
    STEP = {("sg13g2_nor2_2", "B"): 0.5}

    def __init__(self, name, cells, tracks, supply="VDDD"):
        """cells: (kind, {pin: net}) from the left."""
        self.cell = ly.create_cell(name)
        self.track_y = {}
        self.spans = {}
        c = self.cell
        for index, net in enumerate(tracks):
            self.track_y[net] = 5.0 + index * TRACK
        x = 0.6
        for kind, nets in cells:
            cell, pins, width = stdcell(kind)
            place(c, cell, x, 0)
            for pin, net in nets.items():
                px, py = round((x + pins[pin][0]) * 200) / 200, round(pins[pin][1] * 200) / 200
                ty = self.track_y[net]
                rect(c, "via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
                rect(c, "metal2", px - 0.105, py - 0.145, px + 0.105, py + 0.145)
                step = self.STEP.get((kind, pin), 0)
                if step:
                    wire(c, "metal2", [(px, py), (px + step, py)])
                    px += step
                rect(c, "metal2", px - 0.1, py, px + 0.1, ty + 0.15)
                rect(c, "via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
                low, high = self.spans.get(net, (px, px))
                self.spans[net] = (min(low, px), max(high, px))
            x += width
        self.width = x + 0.6
        rect(c, "metal1", 0, -0.22, self.width, 0.22)
        rect(c, "metal1", 0, 3.56, self.width, 4.0)
        self.rails = [("VSS", 0.0, self.width, (-0.22, 0.22)), (supply, 0.0, self.width, (3.56, 4.0))]
        self.height = 5.0 + len(tracks) * TRACK

    def finish(self, ports=(), labels=True):
        c = self.cell
        self.ports = ports
        for net, ty in self.track_y.items():
            low, high = self.spans[net]
            if net in ports:
                low = 0.4
                rect(c, "metal2", 0, ty - 0.1, 0.75, ty + 0.1)
                rect(c, "via2", 0.305, ty - 0.095, 0.495, ty + 0.095)
                if labels:
                    label(c, "metal2", net, 0.1, ty)
            rect(c, "metal3", low - 0.15, ty - 0.1, high + 0.15, ty + 0.1)
        if labels:
            for net, start, end, (y1, y2) in self.rails:
                if net in ports:
                    label(c, "metal1", net, start + 0.5, (y1 + y2) / 2)
        return self


def logic(name="logic", labels=True, decisions=True):
    """decisions: HP, HN, LP and LN are ports at the port edge."""
    cells = [
        ("sg13g2_nor2b_2", {"Y": "CKIN", "A": "CALIN", "B_N": "PS"}),
        ("sg13g2_and2_2", {"X": "CKCAL", "A": "PS", "B": "CALIN"}),
        ("sg13g2_and2_2", {"X": "CKDAC", "A": "PA", "B": "CALDAC"}),
        ("sg13g2_nor2b_2", {"Y": "EN", "A": "CALDAC", "B_N": "PA"}),
        ("sg13g2_inv_2", {"Y": "ENB", "A": "EN"}),
        ("sg13g2_nand2_2", {"Y": "XLB", "A": "EN", "B": "LP"}),
        ("sg13g2_nor2_2", {"Y": "XNL", "A": "ENB", "B": "LP"}),
        ("sg13g2_nand2_2", {"Y": "XNLB", "A": "EN", "B": "LN"}),
        ("sg13g2_nor2_2", {"Y": "XL", "A": "ENB", "B": "LN"}),
        ("sg13g2_nand2_2", {"Y": "XHB", "A": "EN", "B": "HP"}),
        ("sg13g2_nor2_2", {"Y": "XNH", "A": "ENB", "B": "HP"}),
        ("sg13g2_nand2_2", {"Y": "XNHB", "A": "EN", "B": "HN"}),
        ("sg13g2_nor2_2", {"Y": "XH", "A": "ENB", "B": "HN"}),
        ("sg13g2_buf_1", {"X": "DH", "A": "HP"}),
        ("sg13g2_buf_1", {"X": "DL", "A": "LP"}),
    ]
    tracks = ["EN", "ENB", "CALIN", "PS", "PA", "CALDAC", "CKIN", "CKCAL", "CKDAC", "HP", "HN", "LP", "LN",
              "XL", "XLB", "XNL", "XNLB", "XH", "XHB", "XNH", "XNHB", "DH", "DL"]
    row = StdRow(name, cells, tracks)
    inner = ["EN", "ENB"] if decisions else ["EN", "ENB", "HP", "HN", "LP", "LN"]
    return row.finish(ports=[t for t in tracks if t not in inner] + ["VSS", "VDDD"], labels=labels)


# SAMPLING AND SUB-DAC SWITCHES

def switches(side):
    """One side's switches, with the names of the P side turned to N."""
    p_side = side == "P"
    nmos = [
        ("si%sa" % side, 10, 0.13, 1, "BSA" + side, "GI" + side, "VIN" + side),
        ("si%sb" % side, 10, 0.13, 1, "BSB" + side, "GI" + side, "VIN" + side),
        ("si%sz" % side, 2, 0.13, 1, "BZ" + side, "GI" + side, "VIN" + side),
        ("sc%sa" % side, 5, 0.13, 1, "BSA" + side, "GC" + side, "VCAL" + side),
        ("sc%sb" % side, 5, 0.13, 1, "BSB" + side, "GC" + side, "VCAL" + side),
        ("sc%sz" % side, 1, 0.13, 1, "BZ" + side, "GC" + side, "VCAL" + side),
        ("sd%sb" % side, 8, 0.13, 1, "BSB" + side, "GD" + side, "VCAL" + side),
        ("ra%sn" % side, 16, 0.13, 4, "BSA" + side, "XNL" if p_side else "XL", "VREFN"),
        ("rb%sn" % side, 16, 0.13, 4, "BSB" + side, "XNH" if p_side else "XH", "VREFN"),
    ]
    pmos = [
        ("ra%sp" % side, 24, 0.13, 5, "BSA" + side, "XLB" if p_side else "XNLB", "VREFP"),
        ("rb%sp" % side, 24, 0.13, 5, "BSB" + side, "XHB" if p_side else "XNHB", "VREFP"),
    ]
    # The held gates lie between the input and the level, so that an input
    # step does not reach the level line.
    tracks = [net + side for net in ("VIN", "GI", "GC", "GD", "VCAL", "BSA", "BSB", "BZ")]
    tracks += ["VREFN", "VREFP"]
    tracks += ["XNL", "XNH", "XLB", "XHB"] if p_side else ["XL", "XH", "XNLB", "XNHB"]
    if p_side:
        nmos.append(("sz", 2, 0.13, 1, "BZP", "GA", "BZN"))
        tracks += ["GA", "BZN"]
    # The N cell keeps room for the two tracks of XSZ, so its rows line up with
    # those of the P cell.
    block = TwoRows("sw_" + side.lower(), nmos, pmos, tracks, pmos_x=20.0, spare=0 if p_side else 2)
    return block.finish(ports=tracks + ["VDD", "VSS"], labels=False)


# FLOOR
# The top level: blocks on both sides of vertical Metal3 trunks, joined to
# them by Metal2 stubs from their port edges, and trunks joined by Metal2
# corridors.

class Floor:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.trunks = {}
        self.taps = {}
        self.stubs = []

    def trunk(self, name, nets, x0, direction, pitch=0.5):
        self.trunks[name] = {net: x0 + direction * index * pitch for index, net in enumerate(nets) if net}

    def stub(self, net, x1, y, trunk, layer="metal2", lift=0.0):
        """From a block's port at (x1, y) to the trunk. On Metal4 the port is
        first lifted by a via stack placed lift um outside the block."""
        c = self.cell
        bx = self.trunks[trunk][net]
        if layer == "metal4":
            step = lift if bx > x1 else -lift
            rect(c, "metal2", min(x1, x1 + step), y - 0.1, max(x1, x1 + step), y + 0.1)
            via(c, x1 + step, y, "metal2", "metal4")
            x1 += step
        rect(c, layer, min(x1, bx - 0.145), y - 0.1, max(x1, bx + 0.145), y + 0.1)
        via(c, bx, y, layer, "metal3")
        self.taps.setdefault((trunk, net), []).append(y)
        self.stubs.append((layer, net, min(x1, bx) - 0.15, max(x1, bx) + 0.15, y))

    def add(self, block, x, y, trunk, mirror=False, rename=None, skip=(), edge=0.0, draw=True, layer="metal2"):
        if draw:
            place(self.cell, block.cell, x, y, mirror_x=mirror)
        rename = rename or {}
        order = sorted(block.track_y, key=lambda net: block.track_y[net])
        for net in block.ports:
            top_net = rename.get(net, net)
            if net in skip or top_net not in self.trunks[trunk]:
                continue
            if net in block.track_y:
                lift = 0.6 if order.index(net) % 2 == 0 else 1.2
                self.stub(top_net, x + edge, y + block.track_y[net], trunk, layer, lift)
                continue
            rails = [r for r in block.rails if r[0] == net]
            if rails:
                _, start, _, (y1, y2) = min(rails, key=lambda r: r[1])
                inner = x - start - 0.5 if mirror else x + start + 0.5
                ym = y + (y1 + y2) / 2
                c = self.cell
                bx = self.trunks[trunk][top_net]
                if layer == "metal4":
                    outer = x + (0.6 if mirror else -0.6)
                    rect(c, "metal1", min(inner, outer), y + y1, max(inner, outer), y + y2)
                    via(c, outer, ym, "metal1", "metal4")
                    rect(c, "metal4", min(outer, bx - 0.145), ym - 0.1, max(outer, bx + 0.145), ym + 0.1)
                    via(c, bx, ym, "metal3", "metal4")
                    self.stubs.append(("metal4", top_net, min(outer, bx) - 0.15, max(outer, bx) + 0.15, ym))
                else:
                    rect(c, "metal1", min(inner, bx - 0.155), y + y1, max(inner, bx + 0.155), y + y2)
                    via(c, bx, ym, "metal1", "metal3")
                    self.stubs.append(("metal1", top_net, min(inner, bx) - 0.2, max(inner, bx) + 0.2, ym))
                self.taps.setdefault((trunk, top_net), []).append(ym)

    def corridor(self, net, y, first, second):
        c = self.cell
        x1, x2 = self.trunks[first][net], self.trunks[second][net]
        rect(c, "metal2", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)
        for trunk, x in ((first, x1), (second, x2)):
            via(c, x, y, "metal2", "metal3")
            self.taps.setdefault((trunk, net), []).append(y)
        self.stubs.append(("metal2", net, min(x1, x2) - 0.15, max(x1, x2) + 0.15, y))

    def finish(self, ports):
        c = self.cell
        for (trunk, net), ys in self.taps.items():
            x = self.trunks[trunk][net]
            wire(c, "metal3", [(x, min(ys) - 0.3), (x, max(ys) + 0.3)])
            if net in ports:
                label(c, "metal3", net, x, min(ys))
                ports = [p for p in ports if p != net]
        clashes = []
        for i, (layer1, net1, a1, b1, y1) in enumerate(self.stubs):
            for layer2, net2, a2, b2, y2 in self.stubs[i + 1:]:
                gap = 1.2 if layer1 == "metal1" else 0.45
                if layer1 == layer2 and net1 != net2 and abs(y1 - y2) < gap and a1 < b2 and a2 < b1:
                    clashes.append("%s %s and %s at y %.2f/%.2f" % (layer1, net1, net2, y1, y2))
        if clashes:
            raise ValueError("%s: stubs clash: %s" % (c.name, "; ".join(clashes)))
        if ports:
            raise ValueError("%s: ports not on a trunk: %s" % (c.name, ", ".join(ports)))
        return c


# STAGE 1

BOOTS = {"in": (18, 35), "cal": (9, 24), "fl": (20, 31), "dac": (8, 23)}
# The outputs and the Cf bottom plates lie next to each other, inside, with an
# empty track on either side. Past it runs the input of the other half, which
# takes back the differential part of what the input switch couples onto the
# Cf bottom plate. The other inputs and the levels lie outside, past the quiet
# lines.
LEFT = ["VSS", None, "VOUTP", "BCFP", None, None, "VINN", "VDD", "BSAP", "BSBP", "BZP", "BZN", "GIP", "GCP", "GDP", "PSE", "VCMI",
        "XNL", "XNH", "XLB", "XHB", "VREFP", "VREFN", "GA", "GS", "IB", "LC", "T20", "T12", "PA", "CKIN", "CKCAL", "CKDAC", "VINP", "VCM", "VCALP"]
RIGHT = ["VSS", None, "VOUTN", "BCFN", None, None, "VINP", "VDD", "VDDD", "BSAN", "BSBN", "BZN", "GIN", "GCN", "GDN", "XL", "XH", "XNLB",
         "XNHB", "XNL", "XNH", "XLB", "XHB", "VREFP", "VREFN", "PA", "CKIN", "CKCAL", "CKDAC", "PS",
         "CALDAC", "DH", "DL", "VINN", "CALIN", "VCALN"]
# BZN crosses between two VSS lines.
CORRIDOR = ["VSS", "BZN", "VSS", "VINP", "VINN", "VDD", "VREFP", "VREFN", "PA", "CKIN", "CKCAL", "CKDAC",
            "XNL", "XNH", "XLB", "XHB"]
PORTS = ["VDD", "VDDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN", "VREFP", "VREFN", "VCM", "VCMI", "IB", "T20",
         "T12", "VCALP", "VCALN", "PS", "PSE", "PA", "LC", "GS", "GA", "CALIN", "CALDAC", "DH", "DL"]


def boot_nets(kind, side):
    return {"in": {"CLK": "CKIN", "IN": "VIN" + side, "OUT": "BCF" + side, "G": "GI" + side},
            "cal": {"CLK": "CKCAL", "IN": "VCAL" + side, "OUT": "BCF" + side, "G": "GC" + side},
            "fl": {"CLK": "PA", "IN": "VOUT" + side, "OUT": "BCF" + side, "G": "GF" + side},
            "dac": {"CLK": "CKDAC", "IN": "VCAL" + side, "OUT": "BSA" + side, "G": "GD" + side}}[kind]


def stage1():
    floor = Floor("stage1")
    c = floor.cell
    array = cap_array("s1_array", labels=False)
    amp = ota("s1_ota", labels=False)
    comparator_cell = comparator("s1_cmp", labels=False, outputs_right=True)
    gates = logic("s1_logic", labels=False, decisions=False)
    sides = {side: switches(side) for side in ("P", "N")}
    boots = {kind: bootsw("s1_boot_" + kind, *size, labels=False) for kind, size in BOOTS.items()}

    def bottom(block):
        return um(block.cell.bbox().bottom)

    def top(block):
        return um(block.cell.bbox().top)

    # CENTRE COLUMN
    # The gates sit beside the lower comparator, turned to face the right trunk.
    edge = -AXIS - 6.0
    floor.trunk("left", LEFT, edge - 1.0, -1)
    floor.trunk("right", RIGHT, -edge + 1.0, 1)
    low = {"CLK": "LC", "INP": "VINP", "INN": "VINN", "REFP": "T12", "REFN": "T20"}
    high = {"CLK": "LC", "INP": "VINP", "INN": "VINN", "REFP": "T20", "REFN": "T12"}
    low_y, gates_y = -bottom(comparator_cell), -bottom(gates)
    floor.add(comparator_cell, edge, low_y, "left", rename=low)
    floor.add(gates, -edge, gates_y, "right", mirror=True)
    y = max(top(comparator_cell) - bottom(comparator_cell), top(gates) - bottom(gates)) + 3.0
    high_y = y - bottom(comparator_cell)
    floor.add(comparator_cell, edge, high_y, "left", rename=high)

    # DECISIONS
    # The latch outputs are 1 um devices, so they run straight into the gates
    # and never onto a trunk. The lower comparator drops in the gap beside the
    # gates, the upper one on Metal4 over them.
    right = edge + comparator_cell.right_edge
    ends = {net: -edge - high for net, (_, high) in gates.spans.items()}
    drop_hp = ends["HP"] + 0.25
    routes = ((low_y, "OUTP", "LP", right + 0.55), (low_y, "OUTN", "LN", right + 1.15),
              (high_y, "OUTP", "HP", drop_hp), (high_y, "OUTN", "HN", max(ends["HN"] + 0.25, drop_hp + 0.8)))
    for cy, output, net, x in routes:
        y1, y2 = cy + comparator_cell.track_y[output], gates_y + gates.track_y[net]
        wire(c, "metal2", [(right, y1), (x, y1)])
        via(c, x, y1, "metal2", "metal4")
        wire(c, "metal4", [(x, y1), (x, y2)])
        via(c, x, y2, "metal3", "metal4")
        if x < ends[net]:
            wire(c, "metal3", [(x, y2), (ends[net], y2)])

    y += top(comparator_cell) - bottom(comparator_cell) + 3.0
    y -= bottom(amp)
    ox, oy = edge - amp.edge, y
    floor.add(amp, ox, oy, "left", edge=amp.edge, rename={"OUTP": "VOUTP"})
    floor.add(amp.right, ox, oy, "right", edge=amp.right.edge, draw=False, rename={"OUTN": "VOUTN"})
    y += top(amp) + 2.0
    corridor = y
    y += len(CORRIDOR) * 0.6 + 7.5
    ax, ay = -AXIS, y
    floor.add(array["P"], ax, ay, "left", edge=array["P"].edge)
    floor.add(array["N"], ax, ay, "right", edge=array["N"].edge, draw=False)

    # TOP-PLATE SWITCHES
    # In the open ring places between the top-plate exits, so that the top
    # plates reach nothing but these drains and the amplifier inputs. Gate,
    # source and tap come from the left trunk below the array.
    switch = Device("tp", "nmos", 10, 0.13, 2)
    base = ay - 1.5
    for side, sign in (("P", -1), ("N", 1)):
        exit_x = ax + array["TP"]["TP" + side][0]
        x = exit_x + sign * switch.drain_x
        place(c, switch.cell, x, base, mirror_x=sign > 0)
        wire(c, "metal3", [(exit_x, base + switch.drain_y), (exit_x, ay - 8.6)])
        via(c, x - sign * switch.source_x, base + switch.source_y, "metal1", "metal2")
        gate_x = x - sign * switch.gate_x
        rect(c, "metal3", gate_x - 0.145, base + switch.gate_y - 0.26, gate_x + 0.145, base + switch.gate_y + 0.26)
    tap_width = 2 * switch.drain_x + 6.0
    place(c, pcell("ptap1", w="%gu" % tap_width, l="0.78u"), -tap_width / 2, base - 2.4)
    via(c, 0.0, base - 2.01, "metal1", "metal2")
    floor.stub("VSS", 0.0, base - 2.01, "left")
    floor.stub("VCMI", ax + array["TP"]["TPN"][0] + switch.drain_x - switch.source_x, base + switch.source_y, "left")
    floor.stub("PSE", ax + array["TP"]["TPN"][0] + switch.drain_x - switch.gate_x, base + switch.gate_y, "left")

    for index, (net, port) in enumerate((("TPP", "INN"), ("TPN", "INP"))):
        px, py = ax + array["TP"][net][0], ay + array["TP"][net][1]
        qx, qy = ox + amp.inputs[port][0], oy + amp.inputs[port][1]
        wire(c, "metal3", [(px, py + 0.2), (px, qy + 1.0 - index * 0.6)])
        ym = qy + 1.0 - index * 0.6
        via(c, px, ym, "metal2", "metal3")
        wire(c, "metal2", [(px, ym), (qx, ym)])
        via(c, qx, ym, "metal2", "metal3")
        wire(c, "metal3", [(qx, ym), (qx, qy)])
    px, py = array["TP"]["VSS"]
    via(c, ax + px, ay + py, "metal2", "metal3")
    floor.stub("VSS", ax + px, ay + py, "left")
    for index, net in enumerate(CORRIDOR):
        floor.corridor(net, corridor + 0.5 + index * 0.6, "left", "right")

    # HALVES
    # The N half is the mirror image of the P half about the array's axis.
    # The switches sit at the top, level with the array, to keep the top
    # plates and the sub-DAC plates short.
    x_left = edge - 1.0 - 0.5 * (max(len(LEFT), len(RIGHT)) - 1) - 2.0
    y = 0.0
    rows = []
    for kind in ("in", "cal", "fl", "dac"):
        rows.append((kind, y - bottom(boots[kind])))
        y += top(boots[kind]) - bottom(boots[kind]) + 3.0
    for side, x, trunk, mirror in (("P", x_left, "left", True), ("N", -x_left, "right", False)):
        for kind, yb in rows:
            floor.add(boots[kind], x, yb, trunk, mirror=mirror, rename=boot_nets(kind, side),
                      skip=("G",) if kind == "fl" else (), layer="metal4")
        block = sides[side]
        floor.add(block, x, y - bottom(block), trunk, mirror=mirror, layer="metal4")
    # The right trunk's VINP runs as far down as the left trunk's VINN, so that
    # both Cf bottom plates see the same length of the other input.
    floor.taps[("right", "VINP")].append(min(floor.taps[("left", "VINN")]))
    return floor.finish(PORTS)


def write(cell, path):
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    ly.write(path, options)


if __name__ == "__main__":
    os.makedirs(BUILD, exist_ok=True)
    cells = {"cmp": comparator().cell, "boot_in": bootsw("boot_in", 18, 35).cell, "ota": ota().cell,
             "caparray": cap_array()["P"].cell, "logic": logic().cell, "stage1": stage1()}
    for name, cell in cells.items():
        write(cell, os.path.join(BUILD, name + ".gds"))

