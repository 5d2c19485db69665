# Gilbert core layout: klayout -zz -r layout/core.py (KLAYOUT_PATH set to the kit's klayout folder)
import math
import os
import pya

# device sizes, as in cells/gm_stage.sp, quad.sp and if_load.sp
PAIR_W = 40.0                # a side, um
PAIR_L = 0.13
PAIR_FINGERS = 20            # a side
PAIR_UNIT_FINGERS = 2        # fingers in one interleaved unit
PAIR_PATTERN = "PNPNPNNPNNPPNPPNPNPN"   # one row of units, P and N sides
TAIL_W = 20.0                # one tail device
TAIL_L = 0.5
TAIL_FINGERS = 4
TAIL_COUNT = 16
QUAD_UNITS = 4               # npn13G2 Nx=1 units a switch, even: one quad row each
LOAD_W = 8.0                 # R_L a side
LOAD_L = 7.23
LOAD_SEGMENTS = 4            # parallel rppd segments a side
LOAD_PATTERN = "NPPNPNNP"    # one row of segments, P and N sides
BLEED_W = 28.0               # one bleed unit
BLEED_L = 0.3
BLEED_FINGERS = 4
BLEED_PATTERN = "NPPNPNNP"   # one row of units, P on CP and N on CN
PAIR_DRAIN_CONTACTS = 3      # contacts kept at the drain end of each stripe
BLEED_DRAIN_CONTACTS = 3
BLEED_SOURCE_CONTACTS = 5    # contacts kept at the gate end of each source stripe
TRACK_SPACE = 1.0            # between the DP and DN tracks
STUB_SHIFT = 0.6             # a bleed slot's stub moves this far from a neighbour of the other side
CHANNEL_SPACE = 0.9          # between the CP and CN tracks, room for the CN stacks that grow down
X_RISERS = 4                 # Metal3 feeds from the tail to the pair sources

# DC currents the wiring is sized for, in mA: about 10% over the largest of the schematic's operating
# points at the four corners (the tail gives 8.2 mA at ff_hot)
TAIL_MA = 9.0
BLEED_UNIT_MA = 0.6
LOAD_SEGMENT_MA = 0.6
PAIR_UNIT_MA = TAIL_MA * PAIR_UNIT_FINGERS / PAIR_FINGERS / 2
QUAD_UNIT_MA = TAIL_MA / QUAD_UNITS / 4
TAIL_UNIT_MA = TAIL_MA / TAIL_COUNT

# electromigration limits of the SG13G2 Process Specification, section "Maximum Current Densities"
# (11 years at 105 C): mA for a line up to a width, mA/um beyond it, and mA a cut
NARROW_LINE = {"Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6), "Metal4": (0.3, 0.6),
               "Metal5": (0.3, 0.6)}
LINE_DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
CUT_CURRENT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4}

OUT = os.environ.get("CORE_GDS", "build/gds/core.gds")
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "SalBlock": (28, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    # database units, on the kit's 5 nm drawing grid
    return 5 * int(round(value * 200))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, size, space, margin):
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = nm((x1 + x2 - nx * pitch + space) / 2) / 1000.0
    y0 = nm((y1 + y2 - ny * pitch + space) / 2) / 1000.0
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def stack(x1, y1, x2, y2, low, high, ma=0.0):
    # metal on every level from low to high, cut arrays between them, enough for ma
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        count = cuts(VIAS[level - 1], x1, y1, x2, y2, 0.19, 0.29, 0.06)
        assert count * CUT_CURRENT[VIAS[level - 1]] >= ma - 1e-9, "too few cuts for %.2f mA" % ma


def stack_cuts(width, height):
    return int((width - 0.12 + 0.29) / 0.48 + 1e-6) * int((height - 0.12 + 0.29) / 0.48 + 1e-6)


def landing(x, half, span, low, high, ma, up=True):
    # via stack of a strap's width onto a bus, grown up (or down) from the bus until its cuts carry ma;
    # a strap narrower than one cut gets a stack 0.4 um wide
    half = max(half, 0.2)
    y1, y2 = span[0] - 0.05, span[1] + 0.05
    while stack_cuts(2 * half, y2 - y1) * 0.4 < ma:
        y1, y2 = (y1, y2 + 0.05) if up else (y1 - 0.05, y2)
    stack(x - half, y1, x + half, y2, low, high, ma)
    return y1, y2


def line_width(metal, ma, least=0.3):
    # narrowest line of this metal that carries ma, on the 10 nm grid
    narrow, limit = NARROW_LINE[metal]
    if least <= narrow and ma <= limit:
        return least
    return max(least, narrow + 0.01, math.ceil(100 * ma / LINE_DENSITY[metal] - 1e-6) / 100)


class Track:
    # a bus fed and drained at points (x, mA into it), stepped so each stretch is as wide as the
    # current along it; the point at balance_x takes whatever the others leave. Its lower edge is
    # straight at y.
    def __init__(self, metal, y, points, balance_x=None):
        if balance_x is not None:
            points = points + [(balance_x, -sum(ma for x, ma in points))]
        merged = {}
        for x, ma in points:
            merged[round(x, 4)] = merged.get(round(x, 4), 0.0) + ma
        points = sorted(merged.items())
        total, self.steps = 0.0, []
        for (xa, ma), (xb, _) in zip(points, points[1:]):
            total += ma
            self.steps.append((xa, xb, line_width(metal, abs(total))))
        assert abs(total + points[-1][1]) < 1e-6, "the currents into a track must add up to zero"
        self.metal, self.y = metal, y
        self.top = y + max(w for xa, xb, w in self.steps)
        x1, x2 = points[0][0] - 0.6, points[-1][0] + 0.6
        for xa, xb, w in [(x1, points[0][0], self.steps[0][2])] + self.steps + [(points[-1][0], x2, self.steps[-1][2])]:
            rect(metal, xa, y, xb, y + w)

    def at(self, x):
        # the span a landing at x covers: the widest stretch that touches x
        widths = [w for xa, xb, w in self.steps if xa - 1e-6 <= x <= xb + 1e-6]
        return self.y, self.y + max(widths or [max(w for xa, xb, w in self.steps)])


def span_at(bus, x):
    return bus.at(x) if isinstance(bus, Track) else bus


def label(metal, text, x, y, half=0.2):
    pin = layout.layer(LAYERS[metal][0], 2)
    top.shapes(pin).insert(pya.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    top.shapes(pin).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError("PCell %s of SG13_dev did not load; is KLAYOUT_PATH set?" % name)
    return cell


def shapes_of(cell, name):
    return sorted((pya.Box(s.box) for s in cell.shapes(layer[name]).each() if s.is_box()),
                  key=lambda b: (b.left, b.bottom))


def place(cell, x, y, flip=False):
    rotation = pya.Trans.M0 if flip else pya.Trans.R0
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, nm(x), nm(y))))


def um(value):
    return value / 1000.0


# MOS rows: abutted units sharing their outer source columns. The PCell draws no gate contact, so
# every unit gets a poly bar off the active, one contact and a Metal1 stub. A flipped row has its
# gates above the active. Returns the terminals for the buses.
GATE_BAR = (0.30, 0.62)      # poly bar, distance from the active edge
STUB = 0.13                  # half width of Metal1 stubs


def split_contacts(device, drain_contacts, source_contacts=None):
    # Copy of a MOS PCell whose drain stripes keep only the contacts at the far end of the finger
    # and whose source stripes keep those at the gate end, so no drain stripe runs beside a source
    # stripe. The active, poly and implants are the PCell's own.
    cell = layout.create_cell(device.name + "_split")
    skipped = {layer["Metal1"], layer["Cont"], layout.layer(LAYERS["Metal1"][0], 2)}
    for index in layout.layer_indexes():
        if index not in skipped:
            cell.shapes(index).insert(device.shapes(index))
    active = max(shapes_of(device, "Activ"), key=lambda b: b.area())
    stripes = sorted({(b.left, b.right): b for b in shapes_of(device, "Metal1")}.values(), key=lambda b: b.left)
    contacts = shapes_of(device, "Cont")
    rows = sorted({c.bottom for c in contacts})
    split = rows[-drain_contacts]
    source_end = rows[source_contacts] if source_contacts else split
    reach = {}
    for k, stripe in enumerate(stripes):
        kept = [c for c in contacts if stripe.left <= c.left and c.right <= stripe.right
                and (c.bottom >= split if k % 2 else c.bottom < source_end)]
        for c in kept:
            cell.shapes(layer["Cont"]).insert(c)
        y1 = active.bottom if k % 2 == 0 else min(c.bottom for c in kept) - 50
        y2 = active.top if k % 2 else max(c.top for c in kept) + 50
        cell.shapes(layer["Metal1"]).insert(pya.Box(stripe.left, y1, stripe.right, y2))
        reach["drain" if k % 2 else "source"] = um(y1 - active.bottom if k % 2 else y2 - active.bottom)
    return cell, reach


def row_frame(kind, width, length, fingers, count, x_center):
    # the PCell of one unit, its stripes and poly, and the x where each unit of a row starts
    full = pcell(kind, w="%gu" % width, l="%gu" % length, ng=fingers)
    active = max(shapes_of(full, "Activ"), key=lambda b: b.area())
    stripes = sorted({(b.left, b.right): b for b in shapes_of(full, "Metal1")}.values(), key=lambda b: b.left)
    polys = sorted({(b.left, b.right): b for b in shapes_of(full, "GatPoly")}.values(), key=lambda b: b.left)
    pitch = um(active.width() - (stripes[0].right + stripes[0].left))
    x_start = x_center - (count * pitch + um(stripes[0].right + stripes[0].left)) / 2
    drain_x = sum(um(b.left + b.right) / 2 for b in stripes[1::2]) / len(stripes[1::2])
    return full, active, stripes, polys, pitch, [x_start + k * pitch for k in range(count)], drain_x


def unit_drains(kind, width, length, fingers, units, x_center):
    # (x, net) of each unit's drains, as mos_row will place them
    starts, drain_x = row_frame(kind, width, length, fingers, len(units), x_center)[5:]
    return [(x0 + drain_x, net) for x0, net in zip(starts, units)]


def mos_row(kind, width, length, fingers, units, x_center, y_edge, flip, drain_contacts=None, source_contacts=None):
    assert fingers % 2 == 0, "abutted units need an even finger count"
    full, active, stripes, polys, pitch, starts, _ = row_frame(kind, width, length, fingers, len(units), x_center)
    height = um(active.height())
    cell, reach = full, {"source": height, "drain": 0.0}
    if drain_contacts:
        cell, reach = split_contacts(full, drain_contacts, source_contacts)
    count = len(units)
    x_start = starts[0]
    sign = -1 if flip else 1
    y_far = y_edge + sign * height

    def ly(local):
        return y_edge + sign * local

    row = {"gates": [], "drains": [], "sources": [], "y_gate": y_edge, "y_drain": y_far, "sign": sign,
           "reach": reach, "x1": x_start, "x2": x_start + count * pitch + um(stripes[0].right + stripes[0].left)}
    for index, net in enumerate(units):
        x0 = x_start + index * pitch
        place(full if net == "dummy" else cell, x0, y_edge, flip)
        first, last = um(polys[0].left), um(polys[-1].right)
        for poly in polys:
            rect("GatPoly", x0 + um(poly.left), ly(-0.18), x0 + um(poly.right), ly(-GATE_BAR[0]))
        rect("GatPoly", x0 + first, ly(-GATE_BAR[0]), x0 + last, ly(-GATE_BAR[1]))
        xc = x0 + (first + last) / 2
        cy = -(GATE_BAR[0] + GATE_BAR[1]) / 2
        rect("Cont", xc - 0.08, ly(cy - 0.08), xc + 0.08, ly(cy + 0.08))
        rect("Metal1", xc - STUB, ly(cy - 0.13), xc + STUB, ly(cy + 0.13))
        gate = {"x": xc, "y": ly(cy), "net": net}
        for k, stripe in enumerate(stripes):
            sx = x0 + um(stripe.left + stripe.right) / 2
            entry = {"x": sx, "net": net, "unit": index}
            if k % 2 and net != "dummy":
                row["drains"].append(entry)
            elif (index == 0 and k == 0) or k > 0:
                row["sources"].append(entry)
        if net == "dummy":
            # dummy: gate tied to its own drain, so every terminal sits on the source net
            rect("Metal1", xc - 0.08, ly(cy), xc + 0.08, ly(0.0))
        else:
            row["gates"].append(gate)
    return row


def local(row, y1, y2):
    # a span given from the row's gate edge into its active
    return tuple(sorted((row["y_gate"] + row["sign"] * y1, row["y_gate"] + row["sign"] * y2)))


def band(row, net, y1, y2, nets=None, ma=0.0, along=0.0):
    # Metal2 over the active, with Via1 on the named stripes; ma is a stripe's current and along the
    # largest current the band carries
    assert y2 - y1 >= line_width("Metal2", along), "band too narrow for %.2f mA" % along
    rect("Metal2", row["x1"], y1, row["x2"], y2)
    for entry in row["sources"] if nets is None else row["drains"]:
        rect("Metal1", entry["x"] - 0.105, y1, entry["x"] + 0.105, y2)
        count = cuts("Via1", entry["x"] - 0.095, y1, entry["x"] + 0.095, y2, 0.19, 0.29, 0.05)
        assert count * CUT_CURRENT["Via1"] >= ma, "too few cuts on a stripe for %.2f mA" % ma


def taps(points, y_from, buses, half=STUB, level=2, ma=0.0):
    # Metal1 stubs from terminals to their bus, with a via stack up to the bus at its end; level is
    # the bus metal, one for all nets or by net
    for point in points:
        if point["net"] not in buses:
            continue
        x = point["x"]
        y1, y2 = span_at(buses[point["net"]], x)
        far = y2 if y1 > y_from else y1
        assert 2 * half >= line_width("Metal1", ma, 0.0), "stub too narrow for %.2f mA" % ma
        rect("Metal1", x - half, y_from, x + half, far)
        metal = level[point["net"]] if isinstance(level, dict) else level
        landing(x, max(half, 0.2), (y1, y2), 1, metal, ma, up=y_from > y1)


def drain_bars(row, tracks, ma, shifts):
    # each unit's drains joined by Metal2 over their contacts, then one Metal2 stub to its track,
    # moved along the bar by its unit's shift; the via stacks onto the tracks are the caller's.
    # Returns the stubs' x
    span = local(row, row["reach"]["drain"] + 0.1, row["reach"]["drain"] + 0.5)
    stubs = []
    for unit in sorted({d["unit"] for d in row["drains"]}):
        drains = [d for d in row["drains"] if d["unit"] == unit]
        xs = [d["x"] for d in drains]
        rect("Metal2", min(xs) - 0.1, span[0], max(xs) + 0.1, span[1])
        for x in xs:
            rect("Metal1", x - 0.105, span[0], x + 0.105, span[1])
            cuts("Via1", x - 0.095, span[0], x + 0.095, span[1], 0.19, 0.29, 0.05)
        x = (min(xs) + max(xs)) / 2 + shifts[len(stubs)]
        assert min(xs) <= x <= max(xs), "a stub must leave its bar between the drains"
        y1, y2 = span_at(tracks[drains[0]["net"]], x)
        far = y1 if y1 < span[0] else y2
        near = span[1] if y1 < span[0] else span[0]
        assert ma <= NARROW_LINE["Metal2"][1], "drain stub too narrow"
        rect("Metal2", x - 0.15, near, x + 0.15, far)
        stubs.append(x)
    return stubs


def bus(net_buses, net, x1, x2, metal="Metal2"):
    y1, y2 = net_buses[net]
    rect(metal, x1, y1, x2, y2)


def centroid_row(pattern, first, second):
    # one row whose mirror exchanges the sides and whose sides share their centroid
    row = [first if c == "P" else second for c in pattern]
    n = len(row)
    assert all(row[k] != row[n - 1 - k] for k in range(n)), "the mirror must exchange the two sides"
    assert 4 * sum(k for k, name in enumerate(row) if name == first) == n * (n - 1), "sides off centre"
    return row


def strip(x1, y1, x2, y2):
    # contacted Activ with Metal1, a well or substrate tap
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1, x2, y2)
    cuts("Cont", x1, y1, x2, y2, 0.16, 0.34, 0.2)


assert QUAD_UNITS % 2 == 0, "the quad rows need an even unit count a switch"
assert len(PAIR_PATTERN) == 2 * PAIR_FINGERS // PAIR_UNIT_FINGERS, "PAIR_PATTERN needs one letter a unit"
assert len(LOAD_PATTERN) == 2 * LOAD_SEGMENTS, "LOAD_PATTERN needs one letter a segment"
assert LOAD_W / LOAD_SEGMENTS >= 0.5 and abs(LOAD_W / LOAD_SEGMENTS * 100 - round(LOAD_W / LOAD_SEGMENTS * 100)) < 1e-6, \
    "R_L segments must be at least 0.5 um wide and on the 10 nm grid"

# floorplan, bottom up
RING = 0.6
QUAD_PITCH = (5.8, 6.21)      # npn13G2 cells share their substrate rings at this pitch
STRAP_OFFSET = QUAD_PITCH[0] / 2   # a lower unit's collector passes the upper devices on its column's edge
STRAP_PULL = 1.6             # how far into its column a strap moves from an edge shared with the other net

# quad plan: four columns, one row for each unit of a switch. The units of a column share their
# emitter net, so the upper emitters drop straight onto the lowest one, and each switching pair is
# cross-coupled over two columns, with the rows in the order ABBA so each column is balanced too. A
# unit under the top row takes its collector past the devices above it at the edge of its column, on
# the side that puts the collectors in the order of the bleed units and R_L segments above them, so
# each one's current is drawn right below it. Collectors of one side that meet on a column edge share
# one strap. The centre edge would take both nets, so there each strap moves into its own column.
switches = {"q1": ("CP", "QBP", "EP"), "q2": ("CN", "QBN", "EP"),
            "q3": ("CP", "QBN", "EN"), "q4": ("CN", "QBP", "EN")}
mirror = {"q1": "q4", "q2": "q3", "q3": "q2", "q4": "q1"}
row_a, row_b = ["q1", "q3", "q2", "q4"], ["q2", "q4", "q1", "q3"]
quad_rows = [[row_a, row_b, row_b, row_a][r % 4] for r in range(QUAD_UNITS)]
columns = len(quad_rows[0])
for row in quad_rows:
    assert all(mirror[row[c]] == row[columns - 1 - c] for c in range(columns)), "the mirror must swap the switches"
for c in range(columns):
    assert len({switches[row[c]][2] for row in quad_rows}) == 1, "a column shares one emitter net"
for first, second in (("q1", "q2"), ("q3", "q4")):
    places = [[(c, r) for r, row in enumerate(quad_rows) for c, name in enumerate(row) if name == q] for q in (first, second)]
    assert sorted(map(sum, zip(*places[0]))) == sorted(map(sum, zip(*places[1]))), "a switching pair shares its centroid"
assert len(BLEED_PATTERN) == 2 * columns, "one bleed unit and one R_L segment a quad unit"
quad_half = columns * QUAD_PITCH[0] / 2
quad_units = []
top_row = len(quad_rows) - 1
for r, row in enumerate(quad_rows):
    for c, name in enumerate(row):
        cx = (c + 0.5) * QUAD_PITCH[0] - quad_half
        collector, base, emitter = switches[name]
        slots = BLEED_PATTERN[2 * c:2 * c + 2]
        assert sorted(slots) == ["N", "P"], "each quad column has one collector on each side"
        side = -1 if slots[0] == collector[1] else 1
        quad_units.append({"row": r, "column": c, "side": side, "x": cx, "collector": collector, "base": base,
                           "emitter": emitter, "collector_x": cx})
edge_nets = {}
for unit in quad_units:
    if unit["row"] < top_row:
        edge_nets.setdefault(unit["column"] + (unit["side"] + 1) // 2, set()).add(unit["collector"])
for unit in quad_units:
    if unit["row"] < top_row:
        edge = unit["column"] + (unit["side"] + 1) // 2
        pull = STRAP_PULL if len(edge_nets[edge]) > 1 else 0.0
        unit["collector_x"] = unit["x"] + unit["side"] * (STRAP_OFFSET - pull)

y = 0.0
ring_bottom = y
y += RING + 1.2

# tail: two rows of units, all sources on VSS and drains on X. The VSS bands leave at both sides
# and the X bands feed the risers up to the pair.
tail_per_row = TAIL_COUNT // 2
tail_rows = []
for r in range(2):
    gate_bus = {"VTAIL": (y, y + 0.4)}
    edge = y + 0.4 + 0.5 + GATE_BAR[1]
    row = mos_row("nmos", TAIL_W, TAIL_L, TAIL_FINGERS, ["VTAIL"] * tail_per_row, 0.0, edge, False)
    taps(row["gates"], row["gates"][0]["y"], gate_bus)
    bus(gate_bus, "VTAIL", row["x1"] - 1.6, row["x2"])
    h = row["y_drain"] - edge
    row["vss_band"] = (edge + 0.2, edge + h / 2 - 0.3)
    row["x_band"] = (edge + h / 2 + 0.3, row["y_drain"] - 0.2)
    band(row, "VSS", *row["vss_band"], ma=TAIL_UNIT_MA, along=tail_per_row * TAIL_UNIT_MA / 2)
    band(row, "X", *row["x_band"], nets="drains", ma=TAIL_UNIT_MA, along=tail_per_row * TAIL_UNIT_MA / X_RISERS)
    row["gate_bus"] = gate_bus["VTAIL"]
    tail_rows.append(row)
    y = row["y_drain"] + 0.8
vtail_x = tail_rows[0]["x1"] - 1.2
rect("Metal3", vtail_x - 0.2, tail_rows[0]["gate_bus"][0], vtail_x + 0.2, tail_rows[1]["gate_bus"][1])
for row in tail_rows:
    stack(vtail_x - 0.2, row["gate_bus"][0], vtail_x + 0.2, row["gate_bus"][1], 2, 3)
label("Metal3", "VTAIL", vtail_x, tail_rows[0]["gate_bus"][0] + 0.2)

# RF pair: one row with dummy ends, gates down to the RF buses and drains up to the DP/DN tracks
unit_w = PAIR_W * PAIR_UNIT_FINGERS / PAIR_FINGERS
pair = mos_row("nmos", unit_w, PAIR_L, PAIR_UNIT_FINGERS, ["dummy"] + centroid_row(PAIR_PATTERN, "P", "N") + ["dummy"],
               0.0, y + 1.4 + GATE_BAR[1] + 0.3, False, PAIR_DRAIN_CONTACTS)
pair_x1, pair_x2 = pair["x1"], pair["x2"]
rf_x = pair_x2 + 1.0

g = pair["y_gate"] - (GATE_BAR[1] + 0.3)
rf_bus = {"RFP": (g - 0.4, g), "RFN": (g - 1.3, g - 0.9)}
for gate in pair["gates"]:
    gate["net"] = {"P": "RFP", "N": "RFN"}[gate["net"]]
taps(pair["gates"], pair["gates"][0]["y"], rf_bus)
bus(rf_bus, "RFP", -rf_x - 0.3, pair_x2)
bus(rf_bus, "RFN", pair_x1, rf_x + 0.3)

# X: the pair's sources on one band, fed by Metal3 risers from the tail, each in the middle of its share
x_taps = [nm(pair_x1 + (k + 0.5) * (pair_x2 - pair_x1) / X_RISERS) / 1000.0 for k in range(X_RISERS)]
x_share = TAIL_MA / X_RISERS
pair["x_band"] = local(pair, 0.05, pair["reach"]["source"] - 0.1)
band(pair, "X", *pair["x_band"], ma=PAIR_UNIT_MA, along=x_share / 2)
x_width = line_width("Metal3", x_share)
for x in x_taps:
    rect("Metal3", x - x_width / 2, tail_rows[0]["x_band"][0], x + x_width / 2, pair["x_band"][1])
    for row in tail_rows + [pair]:
        y1, y2 = row["x_band"]
        half = x_width / 2
        while stack_cuts(2 * half, y2 - y1) * CUT_CURRENT["Via2"] < x_share:
            half += 0.24
        stack(x - half, y1, x + half, y2, 2, 3, x_share)

# RF: Metal3 from the pins at the bottom, past the tail, to the gate buses
for side, net in ((-1, "RFP"), (1, "RFN")):
    x = side * rf_x
    rect("Metal3", x - 0.3, ring_bottom, x + 0.3, rf_bus[net][1])
    stack(x - 0.3, rf_bus[net][0], x + 0.3, rf_bus[net][1], 2, 3)
    label("Metal3", net, x, ring_bottom + 0.3)

# DP/DN tracks, each as wide as the largest current along it. The DP track lies over the drain
# contacts, so a DP drain needs no stub. The DN stubs pass under it and the DP emitter straps over
# the DN track, so the two lie on different metals.
for drain in pair["drains"]:
    drain["net"] = {"P": "DP", "N": "DN"}[drain["net"]]
emitter_net = {"EP": "DP", "EN": "DN"}
column_x = [(c + 0.5) * QUAD_PITCH[0] - quad_half for c in range(columns)]
d_points = {net: [(d["x"], PAIR_UNIT_MA) for d in pair["drains"] if d["net"] == net] for net in ("DP", "DN")}
for c, name in enumerate(quad_rows[0]):
    d_points[emitter_net[switches[name][2]]].append((column_x[c], -len(quad_rows) * QUAD_UNIT_MA))
d_level = {"DP": 3, "DN": 2}
d_track = {"DP": Track("Metal3", pair["y_gate"] + pair["reach"]["drain"] + 0.4, d_points["DP"])}
d_track["DN"] = Track("Metal2", d_track["DP"].top + TRACK_SPACE, d_points["DN"])

# each drain: Metal1 widened over its contacts, where the sources carry none. A DP drain goes
# straight up to its track over it, and a DN drain runs on up to its own.
drain_half = line_width("Metal1", PAIR_UNIT_MA) / 2
drain_from = pair["y_gate"] + pair["reach"]["drain"] + 0.05
drain_pads = {"DP": [], "DN": []}
for drain in pair["drains"]:
    x, net = drain["x"], drain["net"]
    span = d_track[net].at(x)
    rect("Metal1", x - drain_half, drain_from, x + drain_half, span[1] if net == "DP" else span[0])
    pad = landing(x, drain_half, span, 1, d_level[net], PAIR_UNIT_MA, up=net == "DP")
    drain_pads[net].append((x,) + pad)

# quad: each switching pair cross-coupled over two columns, units of a column on one emitter net
npn_library = pya.Layout()
npn_library.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(npn_library.cell("npn13G2"))
quad_y = [d_track["DN"].top + 1.0 + 3.13 + r * QUAD_PITCH[1] for r in range(len(quad_rows))]

# the bleed and R_L rows above the quad, one unit of each over each collector
bleed_units = centroid_row(BLEED_PATTERN, "CP", "CN")
bleed_at = unit_drains("pmos", BLEED_W, BLEED_L, BLEED_FINGERS, bleed_units, 0.0)

# a slot's stub and strap move away from a neighbour of the other side when the slot has one on one
# hand only
shifts = []
for k, net in enumerate(bleed_units):
    left = bleed_units[k - 1] if k > 0 else None
    right = bleed_units[k + 1] if k + 1 < len(bleed_units) else None
    shifts.append(STUB_SHIFT * (-1 if right not in (None, net) and left in (None, net) else
                                1 if left not in (None, net) and right in (None, net) else 0))
bleed_at = [(x + shift, net) for (x, net), shift in zip(bleed_at, shifts)]
for x, net in bleed_at:
    under = [u["collector_x"] for u in quad_units if u["collector"] == net]
    assert min(abs(x - k) for k in under) < QUAD_PITCH[0] / 2, "a bleed unit far from the collectors of its side"

# CP/CN channel between the quad and the bleed, over the top row's cells: CP on Metal2 next to the
# quad, CN on Metal3 next to the bleed, and the R_L straps on Metal4. Each slot's bleed and R_L
# currents come down close to a collector, so little current runs along a track.
c_level = {"CP": 2, "CN": 3}
STRAP = 4
slot_ma = QUAD_UNIT_MA * len(quad_units) / len(bleed_at)
# two adjacent slots of one side share one R_L strap halfway between them, so a slot's bleed stub
# and R_L strap may come down apart
strap_x = [x for x, net in bleed_at]
for k in range(len(bleed_at) - 1):
    if bleed_at[k][1] == bleed_at[k + 1][1] and (k == 0 or bleed_at[k - 1][1] != bleed_at[k][1]):
        strap_x[k] = strap_x[k + 1] = (bleed_at[k][0] + bleed_at[k + 1][0]) / 2
c_points = {net: [(u["collector_x"], -QUAD_UNIT_MA) for u in quad_units if u["collector"] == net]
            + [(x, slot_ma / 2) for x, other in bleed_at if other == net]
            + [(x, slot_ma / 2) for x, (_, other) in zip(strap_x, bleed_at) if other == net] for net in c_level}
c_track = {"CP": Track(METALS[c_level["CP"] - 1], quad_y[-1] + 2.8, c_points["CP"])}
c_track["CN"] = Track(METALS[c_level["CN"] - 1], c_track["CP"].top + CHANNEL_SPACE, c_points["CN"])

# The emitters of a column run down on Metal3 over the units' own Metal2 pads, so a unit needs one
# cut level for its emitter. A collector rises from its bar on Metal1, runs along to its strap on
# Metal2 and goes up on Metal4; the bases keep their Metal2 tracks.
channel_landings = []
base_track = [{"QBP": (-1.75, -1.45), "QBN": (-2.4, -2.1)}, {"QBN": (-1.75, -1.45), "QBP": (-2.4, -2.1)}]
column_ma = len(quad_rows) * QUAD_UNIT_MA
emitter_width = line_width("Metal3", column_ma)
collector_width = line_width("Metal2", QUAD_UNIT_MA)
riser_half = line_width("Metal1", QUAD_UNIT_MA) / 2
BAR = 1.01                   # the npn13G2 cell's collector bar starts this far above the emitter centre
JOG = 1.6                    # a collector's Metal2 run to its strap, above the emitter centre
RISE = 4                     # metal of the collector straps past the rows above
for unit in quad_units:
    cx, yc, r = unit["x"], quad_y[unit["row"]], unit["row"]
    place(npn, cx, yc)

    # emitter: a Metal3 strap from this unit down to the one below, as wide as the units from here
    # up carry, with the unit's own cuts onto its pad; the lowest takes the column to its track
    width = line_width("Metal3", (len(quad_rows) - r) * QUAD_UNIT_MA)
    if r:
        rect("Metal3", cx - width / 2, quad_y[r - 1], cx + width / 2, yc)
    else:
        net = emitter_net[unit["emitter"]]
        track = d_track[net].at(cx)
        rect("Metal3", cx - emitter_width / 2, track[0], cx + emitter_width / 2, yc)
        if d_level[net] != 3:
            landing(cx, emitter_width / 2, track, d_level[net], 3, column_ma)
        for x, y1, y2 in drain_pads[net]:
            if abs(x - cx) < emitter_width / 2 + drain_half + 0.21:
                # a drain's pad close beside the strap is joined to it on the track's metal, leaving no notch
                rect(METALS[d_level[net] - 1], min(x, cx), y1, max(x, cx), y2)
    rect("Metal3", cx - width / 2, yc - 0.7, cx + width / 2, yc + 0.7)
    count = cuts("Via2", cx - width / 2, yc - 0.7, cx + width / 2, yc + 0.7, 0.19, 0.29, 0.055)
    assert count * CUT_CURRENT["Via2"] >= QUAD_UNIT_MA, "too few cuts on an emitter pad"

    # collector: up from the bar on Metal1, then along on Metal2 to its strap. A top-row collector
    # rises on Metal1 straight into its track, so its run is a piece of that riser.
    kx = unit["collector_x"]
    jog = yc + JOG
    run = "Metal2" if r < top_row else "Metal1"
    rect("Metal1", cx - riser_half, yc + BAR, cx + riser_half, jog + collector_width / 2)
    if r < top_row:
        landing(cx, riser_half, (jog - collector_width / 2, jog + collector_width / 2), 1, 2, QUAD_UNIT_MA)
    rect(run, min(cx, kx) - collector_width / 2, jog - collector_width / 2,
         max(cx, kx) + collector_width / 2, jog + collector_width / 2)
    net = unit["collector"]
    track = c_track[net].at(kx)
    if r == top_row:
        rect("Metal1", cx - riser_half, jog, cx + riser_half, track[1])
        channel_landings.append({"net": net, "x": (cx - riser_half, cx + riser_half), "metals": (1, c_level[net]),
                                 "ma": [-QUAD_UNIT_MA]})

    # a strap that several collectors join is stepped, each stretch as wide as the units below it.
    # One edge worked out from two columns differs in its last bits, so positions match within 1 fm.
    shared = sorted((u for u in quad_units if u["row"] < top_row and abs(u["collector_x"] - kx) < 1e-6),
                    key=lambda u: u["row"])
    if r < top_row and unit is shared[0]:
        rows = sorted({u["row"] for u in shared})
        for k, row in enumerate(rows):
            y1 = quad_y[row] + JOG - collector_width / 2
            y2 = quad_y[rows[k + 1]] + JOG + collector_width / 2 if k + 1 < len(rows) else track[1]
            width = line_width(METALS[RISE - 1], sum(u["row"] <= row for u in shared) * QUAD_UNIT_MA)
            rect(METALS[RISE - 1], kx - width / 2, y1, kx + width / 2, y2)
            landing(kx, width / 2, (y1, y1 + collector_width), 2, RISE, QUAD_UNIT_MA)
        ma = len(shared) * QUAD_UNIT_MA
        if c_level[net] != RISE:
            channel_landings.append({"net": net, "x": (kx - width / 2, kx + width / 2),
                                     "metals": (RISE, c_level[net]), "ma": [-ma]})

    # base: down to the row's track
    t1, t2 = base_track[r % 2][unit["base"]]
    rect("Metal1", cx - 0.5, yc + t1, cx + 0.5, yc - 1.0)
    stack(cx - 0.45, yc + t1, cx + 0.45, yc + t2, 1, 2)

# substrate ring contacts, drawn once over the rings the cells share: on every ring between rows and
# on the two outer sides. The rings between columns, under the collector straps, and the top ring,
# under the CP/CN channel, are left without Metal1, which would only add to those nets' capacitance.
ring_x = [c * QUAD_PITCH[0] - quad_half for c in range(columns + 1)]
ring_y = [yc - 3.13 for yc in quad_y]
for x in ring_x[::len(ring_x) - 1]:
    rect("Metal1", x - 0.25, ring_y[0], x + 0.25, ring_y[-1] + QUAD_PITCH[1] - 0.3)
    cuts("Cont", x - 0.25, ring_y[0], x + 0.25, ring_y[-1] + QUAD_PITCH[1] - 0.3, 0.16, 0.34, 0.17)
for yr in ring_y:
    rect("Metal1", ring_x[0], yr, ring_x[-1], yr + 0.5)
    for x1, x2 in zip(ring_x, ring_x[1:]):
        cuts("Cont", x1 + 0.25, yr, x2 - 0.25, yr + 0.5, 0.16, 0.34, 0.17)

qb_x = quad_half + 0.9
for r, yc in enumerate(quad_y):
    for net, side in (("QBP", -1), ("QBN", 1)):
        t1, t2 = base_track[r % 2][net]
        lo, hi = (-qb_x - 0.3, quad_half - 1.0) if side < 0 else (-quad_half + 1.0, qb_x + 0.3)
        rect("Metal2", lo, yc + t1, hi, yc + t2)
        stack(side * qb_x - 0.3, yc + t1, side * qb_x + 0.3, yc + t2, 2, 3)
for net, side in (("QBP", -1), ("QBN", 1)):
    track = [quad_y[r] + base_track[r % 2][net][0] for r in range(len(quad_y))]
    rect("Metal3", side * qb_x - 0.3, track[0], side * qb_x + 0.3, track[-1] + 0.3)
    label("Metal3", net, side * qb_x, track[0] + 0.3)

# bleed: one row of PMOS units in one n-well, drains down to the channel, gates up on the VBP bus
finger = BLEED_W / BLEED_FINGERS
edge = c_track["CN"].top + 0.3 + finger
bleed = mos_row("pmos", BLEED_W, BLEED_L, BLEED_FINGERS, bleed_units, 0.0, edge, True, BLEED_DRAIN_CONTACTS,
                BLEED_SOURCE_CONTACTS)
bleed_x = bleed["x2"]
vbp = (edge + GATE_BAR[1] + 0.3, edge + GATE_BAR[1] + 0.7)
for gate in bleed["gates"]:
    gate["net"] = "VBP"
taps(bleed["gates"], bleed["gates"][0]["y"], {"VBP": vbp})
rect("Metal2", -bleed_x, vbp[0], bleed_x, vbp[1])
label("Metal2", "VBP", 0.0, (vbp[0] + vbp[1]) / 2)
bleed["vdd_band"] = local(bleed, 0.05, bleed["reach"]["source"] - 0.1)
band(bleed, "VDD", *bleed["vdd_band"], ma=BLEED_UNIT_MA / 2, along=len(bleed_units) * BLEED_UNIT_MA / 2)
slots = drain_bars(bleed, c_track, BLEED_UNIT_MA, shifts)
assert all(abs(a - b[0]) < 1e-6 for a, b in zip(slots, bleed_at)), "the channel currents assumed other bleed stubs"

# n-well with a tap strip at each side; the VDD band runs out to them and leaves at both sides
tap_x = (bleed_x + 1.6, bleed_x + 2.6)
well = (bleed["y_drain"] - 0.5, edge + 0.5)
rect("NWell", -tap_x[1] - 0.4, well[0], tap_x[1] + 0.4, well[1])
for side in (-1, 1):
    strip(side * tap_x[0], well[0] + 0.4, side * tap_x[1], well[1] - 0.4)
    rect("Metal2", side * bleed_x, bleed["vdd_band"][0], side * tap_x[1], bleed["vdd_band"][1])
    stack(side * tap_x[0], bleed["vdd_band"][0], side * tap_x[1], bleed["vdd_band"][1], 1, 2)
    label("Metal2", "VDD", side * (tap_x[1] - 0.5), sum(bleed["vdd_band"]) / 2)

# R_L: one row of segments over the bleed units, with a dummy at each end. Each CP/CN end drops on
# Metal4 over the bleed to the channel, near its bleed unit's own stub; the TP/TN ends go up to their
# buses.
seg_w = LOAD_W / LOAD_SEGMENTS
seg_pitch = (slots[-1] - shifts[-1] - slots[0] + shifts[0]) / (len(slots) - 1)
assert LOAD_PATTERN == BLEED_PATTERN, "each R_L segment sits over a bleed unit of its side"
load = pcell("rppd", w="%gu" % seg_w, l="%gu" % LOAD_L, b=0)
load_row = ["dummy"] + centroid_row(LOAD_PATTERN, "P", "N") + ["dummy"]
load_x = [slots[0] - shifts[0] + (k - 1) * seg_pitch - seg_w / 2 for k in range(len(load_row))]
load_y = vbp[1] + 1.8
end_half = line_width("Metal1", LOAD_SEGMENT_MA) / 2
strap_half = line_width(METALS[STRAP - 1], LOAD_SEGMENT_MA) / 2
t_width = line_width("Metal2", LOAD_SEGMENTS * LOAD_SEGMENT_MA)
t_bus = {"TP": (load_y + LOAD_L + 0.8, load_y + LOAD_L + 0.8 + t_width)}
t_bus["TN"] = (t_bus["TP"][1] + 0.8, t_bus["TP"][1] + 0.8 + t_width)
y_top = t_bus["TN"][1] + 1.0
load_dummies = []
for k, side in enumerate(load_row):
    x = load_x[k]
    place(load, x, load_y)
    bottom, top_end = load_y - 0.43, load_y + LOAD_L + 0.28
    if k + 1 < len(load_row):
        # the segments stand closer than the kit's silicide-block spacing, so their blocks are joined
        rect("SalBlock", x + seg_w, load_y, load_x[k + 1], load_y + LOAD_L)
    if side == "dummy":
        edge = x if k == 0 else x + seg_w - 0.3
        rect("Metal1", edge, bottom, edge + 0.3, top_end)
        load_dummies.append((edge + 0.15, load_y + LOAD_L / 2))
        continue
    xc = slots[k - 1]
    net = "C" + side
    taps([{"x": xc, "net": "T" + side}], top_end, t_bus, half=end_half, ma=LOAD_SEGMENT_MA)

    # CP/CN end: a pad under the contact head, just tall enough for its cuts, and a strap down to the
    # channel. Two segments of one side side by side join on the strap metal and share one strap.
    head = (bottom - 0.6, load_y - 0.13)
    rect("Metal1", xc - 0.2, head[0], xc + 0.2, head[1])
    stack(xc - 0.2, head[0], xc + 0.2, head[1], 1, STRAP, LOAD_SEGMENT_MA)
    sx = strap_x[k - 1]
    track = c_track[net].at(sx)
    if sx != xc:
        rect(METALS[STRAP - 1], min(xc, sx) - strap_half, head[1] - 2 * strap_half, max(xc, sx) + strap_half, head[1])
    shared = strap_x.count(sx)
    width = line_width(METALS[STRAP - 1], shared * LOAD_SEGMENT_MA)
    if strap_x.index(sx) == k - 1:
        rect(METALS[STRAP - 1], sx - width / 2, track[0], sx + width / 2, head[1])
        half = max(width / 2, 0.3)
        channel_landings.append({"net": net, "x": (sx - half, sx + half), "metals": (STRAP, c_level[net]),
                                 "ma": [shared * LOAD_SEGMENT_MA]})
    if c_level[net] != 2:
        channel_landings.append({"net": net, "x": (xc - 0.3, xc + 0.3), "metals": (2, c_level[net]),
                                 "ma": [BLEED_UNIT_MA]})

# the channel's via stacks: those of one side that meet are drawn as one, so no two cut arrays
# overlap. Such a stack carries at most what its feeds (+) or its drains (-) add up to. CP's grow
# up from its track and CN's down, away from the bleed's drain bars.
for net in c_level:
    merged = []
    for item in sorted((i for i in channel_landings if i["net"] == net), key=lambda i: i["x"]):
        if merged and item["x"][0] < merged[-1]["x"][1] + 0.3:
            last = merged[-1]
            last["x"] = (last["x"][0], max(last["x"][1], item["x"][1]))
            last["metals"] += item["metals"]
            last["ma"] += item["ma"]
        else:
            merged.append(dict(item))
    for item in merged:
        x1, x2 = item["x"]
        span = [c_track[net].at(x) for x in (x1, (x1 + x2) / 2, x2)]
        span = (span[0][0], max(top for bottom, top in span))
        ma = max(sum(m for m in item["ma"] if m > 0), -sum(m for m in item["ma"] if m < 0))
        landing((x1 + x2) / 2, (x2 - x1) / 2, span, min(item["metals"]), max(item["metals"]), ma, up=net == "CP")

# TP/TN leave at the top from the ends of their buses
xs = [x + seg_w / 2 for x in load_x]
t_pin = line_width("Metal3", LOAD_SEGMENTS * LOAD_SEGMENT_MA)
for net, side in (("TP", -1), ("TN", 1)):
    bus(t_bus, net, xs[1] - end_half, xs[-2] + end_half)
    x = side * (xs[-2] + end_half - t_pin / 2)
    landing(x, t_pin / 2, t_bus[net], 2, 3, LOAD_SEGMENTS * LOAD_SEGMENT_MA)
    rect("Metal3", x - t_pin / 2, t_bus[net][0], x + t_pin / 2, y_top)
    label("Metal3", net, x, y_top - 0.3)
load_half = len(load_row) * seg_pitch / 2


def ring(x1, y1, x2, y2, width):
    # four sides; cuts on the short sides stop short of the corners so no two contacts overlap
    sides = [(x1, y1, x2, y1 + width, 0), (x1, y2 - width, x2, y2, 0),
             (x1, y1, x1 + width, y2, width), (x2 - width, y1, x2, y2, width)]
    for a, b, c, d, skip in sides:
        rect("Activ", a, b, c, d)
        rect("Metal1", a, b, c, d)
        cuts("Cont", a, b + skip, c, d - skip, 0.16, 0.34, 0.2)
    return sides


# substrate ring
half = max(qb_x + 1.5, tail_rows[0]["x2"] + 4.0, rf_x + 1.5, tap_x[1] + 2.0, load_half + 1.2)
for x1, y1, x2, y2, skip in ring(-half, ring_bottom, half, y_top + RING, RING):
    rect("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
for row in tail_rows:
    y1, y2 = row["vss_band"]
    rect("Metal2", -half, y1, half, y2)
    for side in (-1, 1):
        stack(side * (half - RING / 2) - 0.3, y1, side * (half - RING / 2) + 0.3, y2, 1, 2)
        label("Metal2", "VSS", side * (half - RING / 2), (y1 + y2) / 2)
for yc in quad_y:
    rect("Metal1", -half, yc - 0.2, -quad_half, yc + 0.2)
    rect("Metal1", quad_half, yc - 0.2, half, yc + 0.2)

# load dummies to VSS, so their ends are not left floating
for x, yc in load_dummies:
    side = 1 if x > 0 else -1
    rect("Metal1", x, yc - 0.3, side * (half - RING / 2), yc + 0.3)

# CP and CN leave at the sides from the far end of their tracks, CP to the right and CN to the
# left, which is shorter than a riser over the load to the top edge
for net, side in (("CP", 1), ("CN", -1)):
    track = c_track[net]
    end = side * (half - RING - 0.4)
    start = max(a for a, b, w in track.steps) if side > 0 else min(a for a, b, w in track.steps)
    rect(track.metal, min(start, end), track.y, max(start, end), track.y + 0.3)
    label(track.metal, net, end - side * 0.2, track.y + 0.15, 0.1)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("core: %.1f x %.1f um" % (2 * half, y_top + RING - ring_bottom))
