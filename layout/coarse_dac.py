# ------------------------------------------------------------------------------
# coarse_dac.py  layout of the coarse DAC array and op-amp
# ------------------------------------------------------------------------------
# klayout -zz -r layout/coarse_dac.py, with KLAYOUT_PATH set to the kit's klayout
# folder. OUT (default build/layout) receives coarse_array.gds and coarse_opamp.gds.
import os

import pya

OUT = os.environ.get("OUT", "build/layout")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tm1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m5": (67, 25), "tm1": (126, 25)}

PITCH = 0.6        # bus pitch
BUS   = 0.3        # bus width
VIA   = 0.19


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    """One cell with its buses, so that strips and gates can find them."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.buses = []            # (net, y, x0, x1)
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(pya.DText(text, x, y))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # --------------------------------------------------------------------------
    # kit PCells
    # --------------------------------------------------------------------------
    def device(self, kind, w, l, ng=1):
        key = (kind, w, l, ng)
        if key not in self.pcells:
            params = {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
        layer = lambda name: self.layout.layer(*LAYERS[name])
        strips = sorted({(round(s.dbbox().center().x, 3), round(s.dbbox().bottom, 3), round(s.dbbox().top, 3))
                         for s in pcell.each_shape(layer("m1"))})
        fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                          for s in pcell.each_shape(layer("poly"))})
        active = pcell.dbbox_per_layer(layer("activ"))
        return ([(x + cx, y + b, y + t) for cx, b, t in strips],
                [(x + a, x + b) for a, b in fingers],
                active.moved(x, y))

    # --------------------------------------------------------------------------
    # wiring
    # --------------------------------------------------------------------------
    def bus(self, net, y, x0, x1):
        self.box("m2", x0, y - BUS / 2, x1, y + BUS / 2)
        self.buses.append((net, y, x0, x1))

    def bus_y(self, net, low, high):
        found = [y for n, y, _, _ in self.buses if n == net and low <= y <= high]
        if len(found) != 1:
            raise ValueError(f"{net}: {len(found)} buses between {low} and {high}")
        return found[0]

    def strip_to(self, x, end, y):
        """A source or drain strip, ending at y = end, carried on Metal1 to the bus at y."""
        self.box("m1", x - 0.08, end, x + 0.08, y)
        self.box("m1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
        self.via("via1", x, y)

    def gate_head(self, x0, x1, edge, side, contacts=None):
        """Poly head with contacts beyond the active edge, side -1 below and +1 above.
        Returns the head's centre, the contacts' height and their places."""
        centre = snap((x0 + x1) / 2)
        half = max((x1 - x0) / 2, 0.15)
        self.box("poly", x0, edge, x1, edge + side * 0.25)
        self.box("poly", centre - half, edge + side * 0.25, centre + half, edge + side * 0.55)
        count = contacts or max(1, min(4, int((2 * half - 0.14 + 0.18) / 0.34)))
        span = 0 if count == 1 else 2 * half - 0.3
        xs = [snap(centre - span / 2 + span * k / max(count - 1, 1)) for k in range(count)]
        y = edge + side * 0.40
        for cx in xs:
            self.box("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        self.box("m1", xs[0] - 0.08 - 0.05 * (count > 1), y - 0.13, xs[-1] + 0.08 + 0.05 * (count > 1), y + 0.13)
        return centre, y, xs

    def gate_to(self, x0, x1, edge, side, bus):
        centre, y, _ = self.gate_head(x0, x1, edge, side)
        self.box("m1", centre - 0.08, y, centre + 0.08, bus)
        self.box("m1", centre - 0.11, bus - 0.15, centre + 0.11, bus + 0.15)
        self.via("via1", centre, bus)

    def tap(self, kind, x0, x1, y):
        """Well or substrate tie under a bus at y, tied to it by Via1."""
        self.box("activ", x0, y - 0.21, x1, y + 0.21)
        self.box("m1", x0, y - 0.13, x1, y + 0.13)
        if kind == "p":
            self.box("psd", x0 - 0.18, y - 0.39, x1 + 0.18, y + 0.39)
        count = int((x1 - x0 - 0.3) / 0.8) + 1
        step = (x1 - x0 - 0.3) / max(count - 1, 1)
        for k in range(count):
            cx = snap(x0 + 0.15 + k * step)
            self.box("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
            if k < count - 1:
                self.via("via1", snap(cx + step / 2), y)

    def columns(self, nets, edge, side, low, high):
        """Metal3 columns (net, width) outward from edge, side -1 to the left and +1 to the right,
        for each net with more than one bus. Every bus of the net reaches its column by Via2."""
        placed, x = {}, edge
        for net, width in nets:
            if sum(n == net for n, *_ in self.buses) < 2:
                continue
            centre = snap(x + side * width / 2)
            placed[net] = (centre, width)
            x += side * (width + 0.4)
            self.box("m3", centre - width / 2, low, centre + width / 2, high)
        for net, y, x0, x1 in self.buses:
            if net in placed:
                centre, width = placed[net]
                self.box("m2", centre + side * width / 2, y - BUS / 2, x0 if side < 0 else x1, y + BUS / 2)
                count = max(1, int((width - 0.1 + 0.22) / 0.41))
                for k in range(count):
                    self.via("via2", snap(centre + (k - (count - 1) / 2) * 0.41), y)
        return placed

    def check_joined(self, *placed):
        """A net with several buses and no column would stay split."""
        counts = {}
        for net, *_ in self.buses:
            counts[net] = counts.get(net, 0) + 1
        split = [net for net, count in counts.items() if count > 1 and not any(net in one for one in placed)]
        if split:
            raise ValueError(f"nets in several buses without a column: {split}")

    def ports(self, names, placed, middle):
        """Labels on the port's column, or else on its only bus."""
        for port in names:
            if port in placed:
                self.label("m3", port, placed[port][0], middle)
            else:
                net, y, x0, x1 = next(bus for bus in self.buses if bus[0] == port)
                self.label("m2", port, (x0 + x1) / 2, y)


# ------------------------------------------------------------------------------
# rows of devices with a source-drain channel on one side, gates on the other
# ------------------------------------------------------------------------------
def mos_row(canvas, kind, y, x, devices, sd_side, sd_buses, gate_buses, gap=0.6):
    """Places devices (w a finger, l, ng, strip nets, gate nets) with active bottoms at y.
    Each strip goes to its net's bus on sd_side (+1 above, -1 below), each gate to the other side."""
    for w, l, ng, strip_nets, gate_nets in devices:
        strips, fingers, active = canvas.place(canvas.device(kind, w, l, ng), x, y)
        for (cx, bottom, high), net in zip(strips, strip_nets):
            canvas.strip_to(cx, high if sd_side > 0 else bottom, canvas.bus_y(net, *sd_buses))
        edge = active.bottom if sd_side > 0 else active.top
        for (x0, x1), net in zip(fingers, gate_nets):
            canvas.gate_to(x0, x1, edge, -sd_side, canvas.bus_y(net, *gate_buses))
        x = active.right + gap
    return x


def channel(canvas, nets, start, step, x0, x1):
    """Buses from start, a step apart. Returns their span."""
    ys = [round(start + step * k, 3) for k in range(len(nets))]
    for net, y in zip(nets, ys):
        canvas.bus(net, y, x0, x1)
    return min(ys) - 0.01, max(ys) + 0.01


# ------------------------------------------------------------------------------
# coarse array
# ------------------------------------------------------------------------------
# The core keeps an even number of rows: rows pair up on their source-drain
# channels, and a site's mirror must fall in a row of the other parity so that
# the half-site shift of the odd rows cancels in every pair.
CORE_ROWS    = 20
CORE_COLUMNS = 21
ROWS         = CORE_ROWS + 2
COLUMNS      = CORE_COLUMNS + 2
SITE_X       = 4.4
UNIT_W       = 10.0
UNIT_L       = 3.0
UNITS        = [("d1", 2), ("d2", 4), ("d3", 8), ("d4", 16), ("d5", 32), ("d6", 64), ("dref", 64), ("dfeed", 96),
                ("d7", 128)]
SD_NETS      = ["vdd", "dref", "dfeed", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
SD_GAP       = PITCH * (len(SD_NETS) + 1)
GATE_GAP     = 2.32


def centroid_plan():
    """Net of each core site. Every bit, the reference and the feed sit on pairs of sites mirrored through the
    centre, and each picks its pairs as far as it can from its own."""
    assert CORE_ROWS % 2 == 0, "the core needs an even number of rows"
    mirror = lambda site: (CORE_ROWS - 1 - site[0], CORE_COLUMNS - 1 - site[1])
    middle = ((CORE_ROWS - 1) / 2, (CORE_COLUMNS - 1) / 2)
    row_pitch = UNIT_W + (SD_GAP + GATE_GAP) / 2
    free = {(r, c) for r in range(CORE_ROWS // 2, CORE_ROWS) for c in range(CORE_COLUMNS)}

    # The LSB has no partner, so it takes the site nearest the centre and a dummy its mirror.
    centre = min(sorted(free), key=lambda s: (s[0] - middle[0]) ** 2 + (s[1] - middle[1]) ** 2)
    free.remove(centre)
    plan = {centre: "d0", mirror(centre): "dummy"}

    # spare pairs go in as dummies ahead of the large groups
    spare = len(free) - sum(count for _, count in UNITS) // 2
    assert spare >= 0, "the core is too small for its units"
    order = [(net, count // 2) for net, count in UNITS]
    order.insert([net for net, _ in order].index("d6"), ("dummy", spare))
    for net, count in order[:-1]:
        taken = []
        for _ in range(count):
            def room(site):
                y, x = site[0] * row_pitch, site[1] * SITE_X
                near = min(((y - r * row_pitch) ** 2 + (x - c * SITE_X) ** 2 for r, c in taken), default=0.0)
                return (near, -abs(site[0] - middle[0]) - abs(site[1] - middle[1]), site)
            site = max(free, key=room)
            free.remove(site)
            taken += [site, mirror(site)]
            plan[site] = plan[mirror(site)] = net
    for site in free:
        plan[site] = plan[mirror(site)] = order[-1][0]
    return plan


def draw_array(layout):
    canvas = Canvas(layout, "coarse_array")
    plan = centroid_plan()
    unit = canvas.device("pmos", UNIT_W, UNIT_L)
    width = COLUMNS * SITE_X + SITE_X / 2
    left, right = -1.0, width

    # pairs of rows share a source-drain channel, and neighbouring pairs
    # a gate channel with its well tie
    rows, y = [], 1.6
    for r in range(ROWS):
        rows.append(y)
        y += UNIT_W + (SD_GAP if r % 2 == 0 else GATE_GAP)
    bottom_tie = rows[0] - 1.16
    top_tie = rows[-1] + UNIT_W + 1.16

    spans = {}
    for r in range(0, ROWS, 2):
        spans[r] = spans[r + 1] = channel(canvas, SD_NETS, rows[r] + UNIT_W + PITCH, PITCH, left, right)
    for r in range(-1, ROWS, 2):
        below = rows[r] + UNIT_W if r >= 0 else None
        above = rows[r + 1] if r + 1 < ROWS else None
        if below is not None and r < ROWS - 1:
            canvas.bus("gate", below + 0.40, left, right)
        tie = below + 1.16 if below is not None else above - 1.16
        canvas.bus("vdd", tie, left, right)
        canvas.tap("n", 0.0, width - 0.3, tie)
        if above is not None and r >= 0:
            canvas.bus("gate", above - 0.40, left, right)

    # Odd rows sit half a site to the right, so that their strips pass between those
    # of the row that shares their channel. A site and its mirror still average to the centre.
    for r, y in enumerate(rows):
        shift = SITE_X / 2 if r % 2 else 0.0
        sd_side = 1 if r % 2 == 0 else -1
        canvas.box("psd", shift - 0.18, y - 0.3, shift + (COLUMNS - 1) * SITE_X + 3.86, y + UNIT_W + 0.3)
        for c in range(COLUMNS):
            inner = 0 < r < ROWS - 1 and 0 < c < COLUMNS - 1
            net = plan[(r - 1, c - 1)] if inner else "dummy"
            strips, fingers, active = canvas.place(unit, c * SITE_X + shift, y)
            nets = ["vdd", "vdd"] if net == "dummy" else ["vdd", net]
            for (cx, bottom, top), strip_net in zip(strips, nets):
                canvas.strip_to(cx, top if sd_side > 0 else bottom, canvas.bus_y(strip_net, *spans[r]))
            (x0, x1), = fingers
            edge = active.bottom if sd_side > 0 else active.top
            centre, pad, xs = canvas.gate_head(x0, x1, edge, -sd_side, contacts=4)
            if net == "dummy":
                # gate to the well tie
                canvas.box("m1", centre - 0.3, pad, centre + 0.3, edge - sd_side * 1.16)
            else:
                for vx in ((xs[0] + xs[1]) / 2, (xs[2] + xs[3]) / 2):
                    canvas.via("via1", snap(vx), pad)

    canvas.box("nwell", -0.6, bottom_tie - 0.45, width + 0.3, top_tie + 0.45)

    # ------------------------------------------------------------------------------
    # steering switches below the array, in rows no wider than it
    # ------------------------------------------------------------------------------
    def pairs(bit, count):
        strips = ["vs" if k % 4 == 0 else f"d{bit}" if k % 2 else "vss" for k in range(2 * count + 1)]
        gates = [f"bn{bit}" if k % 4 in (0, 3) else f"b{bit}" for k in range(2 * count)]
        return (2.0, 0.13, 2 * count, strips, gates)

    def replica(drain, output, count):
        return (2.0, 0.13, count, [drain if k % 2 == 0 else output for k in range(count + 1)], ["vss"] * count)

    switch_rows = [
        [pairs(7, 64), pairs(4, 16)],
        [pairs(7, 64), pairs(3, 8), pairs(2, 4), pairs(1, 2), pairs(0, 1)],
        [pairs(6, 64), pairs(5, 32)],
        [replica("dref", "vr", 64), replica("dfeed", "feed", 96)],
    ]
    top = bottom_tie - 1.6
    for devices in switch_rows:
        sd_nets = list(dict.fromkeys(net for *_, strips, _ in devices for net in strips))
        gate_nets = list(dict.fromkeys(net for *_, gates in devices for net in gates))
        tie = top - 0.3
        sd_span = channel(canvas, sd_nets, tie - PITCH * len(sd_nets), PITCH, left, right)
        canvas.bus("vdd", tie, left, right)
        canvas.tap("n", 0.0, width - 0.3, tie)
        y = sd_span[0] - 0.6 - 2.0
        gate_span = channel(canvas, gate_nets, y - 1.0, -PITCH, left, right)
        end = mos_row(canvas, "pmos", y, 0.3, devices, +1, sd_span, gate_span, gap=0.9)
        assert end - 0.9 < width - 0.3, "switch row wider than the array"
        canvas.box("nwell", -0.6, y - 0.31, width + 0.3, tie + 0.45)
        canvas.box("psd", 0.3 - 0.18, y - 0.3, end - 0.9 + 0.18, y + 2.3)
        top = gate_span[0] - 0.6

    # substrate tie along the bottom edge
    canvas.bus("vss", top - 0.3, left, right)
    canvas.tap("p", 0.0, width - 0.3, top - 0.3)
    top -= 0.9

    ports = ["vdd", "vss", "gate", "vr", "vs", "feed"] + [f"b{k}" for k in range(8)] + [f"bn{k}" for k in range(8)]
    # columns on both sides, sized for their currents
    shared = [("vdd", 2.0), ("gate", 0.6), ("dref", 1.0), ("dfeed", 1.0), ("d7", 1.0), ("d6", 1.0), ("d5", 0.6),
              ("d4", 0.3), ("d3", 0.3), ("d2", 0.3), ("d1", 0.3), ("d0", 0.3)]
    placed = canvas.columns(shared + [("vs", 1.0), ("vss", 0.6), ("b7", 0.3), ("bn7", 0.3)], left - 0.4, -1, top, top_tie + 0.3)
    right_side = canvas.columns(shared, right + 0.4, +1, top, top_tie + 0.3)
    canvas.check_joined(placed, right_side)
    canvas.ports(ports, placed, (top + top_tie) / 2)

    # Metal4 supply straps over the source-drain channels
    for r in range(0, ROWS, 2):
        low, high = spans[r]
        vdd_y = canvas.bus_y("vdd", *spans[r])
        x0 = placed["vdd"][0] - 1.0
        x1 = right_side["vdd"][0] + 1.0
        canvas.box("m4", x0, low - 0.14, x1, high + 0.14)
        for c in range(COLUMNS):
            x = c * SITE_X + 1.25
            canvas.box("m3", x - 0.15, vdd_y - 0.15, x + 0.6, vdd_y + 0.15)
            canvas.via("via2", x, vdd_y)
            canvas.via("via3", x + 0.45, vdd_y)
        for centre, _ in (placed["vdd"], right_side["vdd"]):
            for k in range(4):
                for y in [low + 0.1 + 0.5 * n for n in range(int((high - low - 0.2) / 0.5) + 1)]:
                    canvas.via("via3", snap(centre - 0.75 + 0.5 * k), snap(y))
    return canvas


# ------------------------------------------------------------------------------
# coarse op-amp
# ------------------------------------------------------------------------------
def draw_opamp(layout):
    canvas = Canvas(layout, "coarse_opamp")
    left, right = -1.0, 46.0

    # NMOS row: bias, tail, input pair, output mirror, pull-down, sense switches
    nmos = [
        (4.0, 1.0, 8, ["vss" if k % 2 == 0 else "ibias" for k in range(9)], ["ibias"] * 8),
        (4.0, 1.0, 1, ["vss", "tail"], ["ibias"]),
        (8.0, 1.0, 1, ["tail", "dp"], ["vr"]),
        (8.0, 1.0, 1, ["dn", "tail"], ["sense"]),
        (1.0, 2.0, 1, ["vss", "nd"], ["nd"]),
        (1.0, 2.0, 1, ["out", "vss"], ["nd"]),
        (0.15, 10.0, 1, ["out", "vss"], ["ibias"]),
        (1.0, 0.13, 1, ["vs", "sense"], ["track"]),
        (1.0, 0.13, 1, ["sense", "vref"], ["track_n"]),
    ]
    n_gates = ["ibias", "vr", "sense", "nd", "track", "track_n"]
    n_sd = ["tail", "dp", "dn", "nd", "out", "ibias", "sense", "vs", "vref", "vss"]
    gate_n = channel(canvas, n_gates, -1.0, -PITCH, left, right)
    sd_n = channel(canvas, n_sd, 8.0 + PITCH, PITCH, left, right)
    mos_row(canvas, "nmos", 0.0, 0.3, nmos, +1, sd_n, gate_n)
    substrate_tie = sd_n[1] - 0.01 + PITCH
    canvas.bus("vss", substrate_tie, left, right)
    canvas.tap("p", 0.0, right - 0.5, substrate_tie)

    # PMOS row above, sources below it: diode loads, output mirrors, sense switches
    pmos = [
        (4.0, 0.5, 6, ["vdd" if k % 2 == 0 else "dp" for k in range(7)], ["dp"] * 6),
        (4.0, 0.5, 1, ["vdd", "out"], ["dp"]),
        (4.0, 0.5, 1, ["nd", "vdd"], ["dn"]),
        (4.0, 0.5, 6, ["vdd" if k % 2 == 0 else "dn" for k in range(7)], ["dn"] * 6),
        (1.0, 0.13, 1, ["vs", "sense"], ["track_n"]),
        (1.0, 0.13, 1, ["sense", "vref"], ["track"]),
    ]
    p_sd = ["vdd", "dp", "dn", "out", "nd", "sense", "vs", "vref"]
    p_gates = ["dp", "dn", "track", "track_n"]
    tie = substrate_tie + 1.6
    canvas.bus("vdd", tie, left, 24.0)
    sd_p = channel(canvas, p_sd, tie + PITCH, PITCH, left, 24.0)
    y_p = sd_p[1] - 0.01 + PITCH
    gate_p = channel(canvas, p_gates, y_p + 4.0 + 1.0, PITCH, left, 24.0)
    end_p = mos_row(canvas, "pmos", y_p, 0.3, pmos, -1, sd_p, gate_p)
    canvas.tap("n", 0.0, 23.5, tie)
    canvas.box("nwell", -0.6, tie - 0.45, max(end_p + 0.1, 24.0), y_p + 4.0 + 0.31)
    canvas.box("psd", 0.3 - 0.18, y_p - 0.3, end_p - 0.6 + 0.18, y_p + 4.3)

    # Miller capacitor, top plate on gate, bottom plate on vr
    side = 40.0
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    cx, cy = 28.0, tie
    canvas.cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(cx, cy)))
    canvas.label("tm1", "gate", cx + side / 2, cy + side / 2)
    vr_y = canvas.bus_y("vr", *gate_n)
    x = cx - 1.5
    canvas.box("m3", x - 0.3, vr_y - 0.3, x + 0.3, cy + 1.0)
    canvas.box("m4", x - 0.3, cy - 0.3, x + 0.3, cy + 1.0)
    canvas.box("m5", x - 0.3, cy - 0.3, cx, cy + 1.0)
    canvas.via("via2", x, vr_y)
    for dy in (0.0, 0.6):
        canvas.via("via3", x, cy + dy)
        canvas.via("via4", x, cy + dy)

    ports = ["vdd", "vss", "vr", "vs", "vref", "track", "track_n", "out", "ibias"]
    nets = dict.fromkeys(["dp", "dn", "nd", "out", "sense", "vs", "vref", "track", "track_n", "ibias"] + ports)
    placed = canvas.columns([(net, BUS) for net in nets], left - 0.4, -1, gate_n[0] - 0.3, gate_p[1] + 0.3)
    canvas.check_joined(placed)
    canvas.ports(ports, placed, (gate_n[0] + gate_p[1]) / 2)
    return canvas


def main():
    os.makedirs(OUT, exist_ok=True)
    for draw in (draw_array, draw_opamp):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        canvas = draw(layout)
        box = canvas.cell.dbbox()
        print(f"{canvas.cell.name}: {box.width():.2f} x {box.height():.2f} um")
        for other in [c for c in layout.top_cells() if c.cell_index() != canvas.cell.cell_index()]:
            other.delete()
        layout.write(os.path.join(OUT, canvas.cell.name + ".gds"))


main()
