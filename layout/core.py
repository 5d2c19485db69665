# Gilbert core layout: klayout -zz -r layout/core.py (KLAYOUT_PATH set to the kit's klayout folder)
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
TERM_W = 4.0                 # 50 ohm rppd a side
TERM_L = 0.5
CM_SIDE = 12.0               # centre-tap MIM, square
QUAD_UNITS = 2               # npn13G2 Nx=1 units a switch, even
LOAD_W = 8.0                 # R_L a side
LOAD_L = 7.23
LOAD_SEGMENTS = 4            # parallel rppd segments a side
LOAD_PATTERN = "NPPNPNNP"    # one row of segments, P and N sides
BLEED_W = 28.0               # one bleed unit
BLEED_L = 0.3
BLEED_FINGERS = 8
BLEED_COUNT = 4              # units a side
PAIR_DRAIN_CONTACTS = 3      # contacts kept at the drain end of each stripe
BLEED_DRAIN_CONTACTS = 2
BLEED_SOURCE_CONTACTS = 3    # contacts kept at the gate end of each source stripe
TRACK_SPACE = 1.0            # between the two signal tracks of a channel

OUT = os.environ.get("CORE_GDS", "build/gds/core.gds")
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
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
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, low, high):
    # metal on every level from low to high, cut arrays between them
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(VIAS[level - 1], x1, y1, x2, y2, 0.19, 0.29, 0.06)


def tap_stack(x, span, low, high):
    # via stack onto a 0.3 um bus, grown so every metal meets the minimum area
    stack(x - 0.2, span[0] - 0.05, x + 0.2, span[1] + 0.05, low, high)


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


def mos_row(kind, width, length, fingers, units, x_center, y_edge, flip, drain_contacts=None, source_contacts=None):
    assert fingers % 2 == 0, "abutted units need an even finger count"
    full = pcell(kind, w="%gu" % width, l="%gu" % length, ng=fingers)
    active = max(shapes_of(full, "Activ"), key=lambda b: b.area())
    stripes = sorted({(b.left, b.right): b for b in shapes_of(full, "Metal1")}.values(), key=lambda b: b.left)
    polys = sorted({(b.left, b.right): b for b in shapes_of(full, "GatPoly")}.values(), key=lambda b: b.left)
    pitch = um(active.width() - (stripes[0].right + stripes[0].left))
    height = um(active.height())
    cell, reach = full, {"source": height, "drain": 0.0}
    if drain_contacts:
        cell, reach = split_contacts(full, drain_contacts, source_contacts)
    count = len(units)
    x_start = x_center - (count * pitch + um(stripes[0].right + stripes[0].left)) / 2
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


def band(row, net, y1, y2, nets=None):
    # Metal2 over the active, with Via1 on the named stripes
    rect("Metal2", row["x1"], y1, row["x2"], y2)
    for entry in row["sources"] if nets is None else row["drains"]:
        rect("Metal1", entry["x"] - 0.105, y1, entry["x"] + 0.105, y2)
        cuts("Via1", entry["x"] - 0.095, y1, entry["x"] + 0.095, y2, 0.19, 0.29, 0.05)


def taps(points, y_from, buses, half=STUB, level=2):
    # Metal1 stubs from terminals to their bus, with a via stack up to the bus at its end; level is
    # the bus metal, one for all nets or by net
    for point in points:
        if point["net"] not in buses:
            continue
        y1, y2 = buses[point["net"]]
        far = y2 if y1 > y_from else y1
        x = point["x"]
        rect("Metal1", x - half, y_from, x + half, far)
        metal = level[point["net"]] if isinstance(level, dict) else level
        if metal == 2:
            cuts("Via1", x - half, y1, x + half, y2, 0.19, 0.29, 0.03)
        else:
            stack(x - max(half, 0.2), y1 - 0.05, x + max(half, 0.2), y2 + 0.05, 1, metal)


def drain_bars(row, tracks, levels):
    # each unit's drains joined by Metal2 over their contacts, then one Metal2 stub to its track;
    # returns the stubs' x
    span = local(row, row["reach"]["drain"] + 0.1, row["reach"]["drain"] + 0.5)
    stubs = []
    for unit in sorted({d["unit"] for d in row["drains"]}):
        drains = [d for d in row["drains"] if d["unit"] == unit]
        xs = [d["x"] for d in drains]
        rect("Metal2", min(xs) - 0.1, span[0], max(xs) + 0.1, span[1])
        for x in xs:
            rect("Metal1", x - 0.105, span[0], x + 0.105, span[1])
            cuts("Via1", x - 0.095, span[0], x + 0.095, span[1], 0.19, 0.29, 0.05)
        x = (min(xs) + max(xs)) / 2
        y1, y2 = tracks[drains[0]["net"]]
        far = y1 if y1 < span[0] else y2
        near = span[1] if y1 < span[0] else span[0]
        rect("Metal2", x - 0.15, near, x + 0.15, far)
        tap_stack(x, (y1, y2), 2, levels[drains[0]["net"]])
        stubs.append(x)
    return stubs


def bus(net_buses, net, x1, x2, metal="Metal2"):
    y1, y2 = net_buses[net]
    rect(metal, x1, y1, x2, y2)


def checkerboard(per_side, first, second):
    row = [first if k % 2 == 0 else second for k in range(per_side)]
    return row, [second if name == first else first for name in row]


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
STRAP_OFFSET = 2.0            # straps that pass a device run this far from its centre

# quad plan: the upper row's emitters pass the lower device on its outer side and the lower row's
# collectors pass the upper device on its inner side, so no emitter strap runs under a collector strap
switches = {"q1": ("CP", "QBP", "EP"), "q2": ("CN", "QBN", "EP"),
            "q3": ("CP", "QBN", "EN"), "q4": ("CN", "QBP", "EN")}
quad_row0 = ["q1", "q2", "q3", "q4"] * (QUAD_UNITS // 2)
quad_rows = [quad_row0, quad_row0[::-1]]
columns = len(quad_row0)
quad_half = columns * QUAD_PITCH[0] / 2
quad_units = []
for r, row in enumerate(quad_rows):
    for c, name in enumerate(row):
        cx = (c + 0.5) * QUAD_PITCH[0] - quad_half
        outward = STRAP_OFFSET if cx > 0 else -STRAP_OFFSET
        collector, base, emitter = switches[name]
        quad_units.append({"row": r, "x": cx, "collector": collector, "base": base, "emitter": emitter,
                           "emitter_x": cx + outward * r, "collector_x": cx - outward * (1 - r)})

y = 0.0
ring_bottom = y
y += RING + 1.2

# centre-tap MIM with the termination beside it
mim = pcell("cmim", w="%gu" % CM_SIDE, l="%gu" % CM_SIDE)
mim_plate = um(max(shapes_of(mim, "Metal5"), key=lambda b: b.area()).width())
mim_y = y + 1.6
place(mim, -CM_SIDE / 2, mim_y)
rect("Metal5", -mim_plate / 2, mim_y - 0.6, mim_plate / 2, mim_y - 2.0)
for x in (-mim_plate / 2 + 0.3, mim_plate / 2 - 2.3):
    stack(x, mim_y - 2.0, x + 2.0, mim_y - 0.9, 1, 5)
rect("Metal1", -mim_plate / 2 + 0.3, ring_bottom, mim_plate / 2 - 0.3, mim_y - 1.4)
mim_top = mim_y + CM_SIDE

term_x = mim_plate / 2 + 0.8 + TERM_W / 2
term = pcell("rppd", w="%gu" % TERM_W, l="%gu" % TERM_L, b=0)
term_y = mim_top - TERM_L - 0.5
for side in (-1, 1):
    place(term, side * term_x - TERM_W / 2, term_y)
vcm = (mim_top + 1.2, mim_top + 1.6)
for side in (-1, 1):
    x = side * term_x
    rect("Metal1", x - 1.0, term_y + TERM_L + 0.13, x + 1.0, vcm[1])
    stack(x - 1.0, vcm[0], x + 1.0, vcm[1], 1, 2)
rect("Metal2", -term_x - 1.0, vcm[0], term_x + 1.0, vcm[1])
rect("TopMetal1", -1.0, mim_top - 3.0, 1.0, vcm[1] + 1.0)
stack(-1.0, vcm[0], 1.0, vcm[1] + 1.0, 2, 5)
cuts("TopVia1", -1.0, mim_top + 0.4, 1.0, vcm[1] + 1.0, 0.42, 0.42, 0.42)
label("Metal2", "VCM_RF", 0.0, (vcm[0] + vcm[1]) / 2)
rf_jog = vcm[1] + 1.0
y = rf_jog + 1.0

# tail: two rows of units, all sources on VSS and drains on X
tail_per_row = TAIL_COUNT // 2
tail_rows = []
for r in range(2):
    gate_bus = {"VTAIL": (y, y + 0.4)}
    edge = y + 0.4 + 0.5 + GATE_BAR[1]
    row = mos_row("nmos", TAIL_W, TAIL_L, TAIL_FINGERS, ["VTAIL"] * tail_per_row, 0.0, edge, False)
    taps(row["gates"], row["gates"][0]["y"], gate_bus)
    bus(gate_bus, "VTAIL", row["x1"] - 1.6, row["x2"])
    h = row["y_drain"] - edge
    band(row, "VSS", edge + 0.2, edge + h / 2 - 0.3)
    band(row, "X", edge + h / 2 + 0.3, row["y_drain"] - 0.2, nets="drains")
    row["vss_band"] = (edge + 0.2, edge + h / 2 - 0.3)
    row["x_band"] = (edge + h / 2 + 0.3, row["y_drain"] - 0.2)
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
x_tap = pair_x2 / 2

g = pair["y_gate"] - (GATE_BAR[1] + 0.3)
rf_bus = {"RFP": (g - 0.4, g), "RFN": (g - 1.3, g - 0.9)}
for gate in pair["gates"]:
    gate["net"] = {"P": "RFP", "N": "RFN"}[gate["net"]]
taps(pair["gates"], pair["gates"][0]["y"], rf_bus)
bus(rf_bus, "RFP", -rf_x - 0.3, pair_x2)
bus(rf_bus, "RFN", pair_x1, rf_x + 0.3)

pair["x_band"] = local(pair, 0.35, pair["reach"]["source"] - 0.2)
band(pair, "X", *pair["x_band"])

for drain in pair["drains"]:
    drain["net"] = {"P": "DP", "N": "DN"}[drain["net"]]
# The DN stubs cross the DP track, and the DP emitter straps cross the DN track, so the two tracks
# lie on different metals to keep the crossings and the parallel run small.
d_track = {"DP": (pair["y_drain"] + 0.4, pair["y_drain"] + 0.7)}
d_track["DN"] = (d_track["DP"][1] + TRACK_SPACE, d_track["DP"][1] + TRACK_SPACE + 0.3)
d_level = {"DP": 3, "DN": 2}
taps(pair["drains"], pair["y_drain"], d_track, level=d_level)

# X: Metal3 from the tail drains up to the pair's sources
for side in (-1, 1):
    x = side * x_tap
    rect("Metal3", x - 0.3, tail_rows[0]["x_band"][0], x + 0.3, pair["x_band"][1])
    for row in tail_rows + [pair]:
        stack(x - 0.3, row["x_band"][0], x + 0.3, row["x_band"][1], 2, 3)

# RF: Metal3 from the pins at the bottom, over the termination, to the gate buses
for side, net in ((-1, "RFP"), (1, "RFN")):
    x = side * rf_x
    rect("Metal3", side * term_x - 0.3, ring_bottom, side * term_x + 0.3, rf_jog + 0.3)
    rect("Metal3", side * term_x, rf_jog - 0.3, x, rf_jog + 0.3)
    rect("Metal3", x - 0.3, rf_jog - 0.3, x + 0.3, rf_bus[net][1])
    stack(side * term_x - 0.3, term_y - 0.43, side * term_x + 0.3, term_y - 0.13, 1, 3)
    stack(x - 0.3, rf_bus[net][0], x + 0.3, rf_bus[net][1], 2, 3)
    label("Metal3", net, side * term_x, ring_bottom + 0.3)

# quad: cross-coupled rows, each switch's units on a diagonal
npn_library = pya.Layout()
npn_library.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(npn_library.cell("npn13G2"))
quad_y = [d_track["DN"][1] + 1.0 + 3.13]
quad_y.append(quad_y[0] + QUAD_PITCH[1])
# CP/CN channels: in each, the near and far tracks lie on Metal2 and Metal4, swapped between the
# two channels so that CP and CN get the same mix
c_track = {"CP": (quad_y[1] + 3.58 + 0.4, quad_y[1] + 3.58 + 0.7)}
c_track["CN"] = (c_track["CP"][1] + TRACK_SPACE, c_track["CP"][1] + TRACK_SPACE + 0.3)
c_level = {"CP": 2, "CN": 4}
emitter_track = {"EP": d_track["DP"], "EN": d_track["DN"]}
emitter_net = {"EP": "DP", "EN": "DN"}
base_track = [{"QBP": (-1.75, -1.45), "QBN": (-2.4, -2.1)}, {"QBN": (-1.75, -1.45), "QBP": (-2.4, -2.1)}]
for unit in quad_units:
    cx, yc, r = unit["x"], quad_y[unit["row"]], unit["row"]
    place(npn, cx, yc)

    # emitter: down to the DP or DN track. The upper row's long straps run on Metal4, one metal
    # further from the lower row's base tracks and emitter straps.
    stack(cx - 0.7, yc - 0.7, cx + 0.7, yc + 0.7, 2, 3)
    metal = 3 + r
    if r:
        stack(cx - 0.45, yc - 0.45, cx + 0.45, yc + 0.45, 3, 4)
    ex = unit["emitter_x"]
    rect(METALS[metal - 1], min(cx, ex) - 0.15, yc - 0.15, max(cx, ex) + 0.15, yc + 0.15)
    track = emitter_track[unit["emitter"]]
    rect(METALS[metal - 1], ex - 0.15, track[0], ex + 0.15, yc + 0.15)
    tap_stack(ex, track, d_level[emitter_net[unit["emitter"]]], metal)

    # collector: Metal4 up to the CP or CN track above the quad
    rect("Metal1", cx - 0.5, yc + 1.0, cx + 0.5, yc + 2.35)
    stack(cx - 0.45, yc + 1.75, cx + 0.45, yc + 2.35, 1, 4)
    kx = unit["collector_x"]
    rect("Metal4", min(cx, kx) - 0.15, yc + 1.9, max(cx, kx) + 0.15, yc + 2.2)
    track = c_track[unit["collector"]]
    rect("Metal4", kx - 0.15, yc + 1.9, kx + 0.15, track[1])
    tap_stack(kx, track, c_level[unit["collector"]], 4)

    # base: down to the row's track
    t1, t2 = base_track[r][unit["base"]]
    rect("Metal1", cx - 0.5, yc + t1, cx + 0.5, yc - 1.0)
    stack(cx - 0.45, yc + t1, cx + 0.45, yc + t2, 1, 2)

# substrate ring contacts, drawn once over the rings the cells share
ring_x = [c * QUAD_PITCH[0] - quad_half for c in range(columns + 1)]
ring_y = [quad_y[0] - 3.13 + r * QUAD_PITCH[1] for r in range(3)]
for x in ring_x:
    rect("Metal1", x - 0.25, ring_y[0], x + 0.25, ring_y[-1] + 0.5)
    cuts("Cont", x - 0.25, ring_y[0], x + 0.25, ring_y[-1] + 0.5, 0.16, 0.34, 0.17)
for yr in ring_y:
    rect("Metal1", ring_x[0], yr, ring_x[-1], yr + 0.5)
    for x1, x2 in zip(ring_x, ring_x[1:]):
        cuts("Cont", x1 + 0.25, yr, x2 - 0.25, yr + 0.5, 0.16, 0.34, 0.17)

for emitter, net in (("EP", "DP"), ("EN", "DN")):
    xs = [u["emitter_x"] for u in quad_units if u["emitter"] == emitter]
    xs += [d["x"] for d in pair["drains"] if d["net"] == net]
    bus(d_track, net, min(xs) - 0.3, max(xs) + 0.3, METALS[d_level[net] - 1])

qb_x = quad_half + 0.9
for r, yc in enumerate(quad_y):
    for net, side in (("QBP", -1), ("QBN", 1)):
        t1, t2 = base_track[r][net]
        lo, hi = (-qb_x - 0.3, quad_half - 1.0) if side < 0 else (-quad_half + 1.0, qb_x + 0.3)
        rect("Metal2", lo, yc + t1, hi, yc + t2)
        stack(side * qb_x - 0.3, yc + t1, side * qb_x + 0.3, yc + t2, 2, 3)
for net, side in (("QBP", -1), ("QBN", 1)):
    track = [quad_y[r] + base_track[r][net][0] for r in range(2)]
    rect("Metal3", side * qb_x - 0.3, track[0], side * qb_x + 0.3, track[1] + 0.3)
    label("Metal3", net, side * qb_x, track[0] + 0.3)

# bleed: PMOS units in one n-well, gates facing on a shared VBP bus, drains out to the CP/CN tracks
bleed_a, bleed_b = checkerboard(BLEED_COUNT, "CP", "CN")
finger = BLEED_W / BLEED_FINGERS
edge = c_track["CN"][1] + 0.5 + finger
bleed_row0 = mos_row("pmos", BLEED_W, BLEED_L, BLEED_FINGERS, bleed_a, 0.0, edge, True, BLEED_DRAIN_CONTACTS,
                     BLEED_SOURCE_CONTACTS)
vbp = (edge + GATE_BAR[1] + 0.3, edge + GATE_BAR[1] + 0.7)
bleed_row1 = mos_row("pmos", BLEED_W, BLEED_L, BLEED_FINGERS, bleed_b, 0.0, vbp[1] + 0.3 + GATE_BAR[1], False,
                     BLEED_DRAIN_CONTACTS, BLEED_SOURCE_CONTACTS)
bleed_rows = [bleed_row0, bleed_row1]
bleed_x = bleed_row0["x2"]
c2_track = {"CP": (bleed_row1["y_drain"] + 0.5, bleed_row1["y_drain"] + 0.8)}
c2_track["CN"] = (c2_track["CP"][1] + TRACK_SPACE, c2_track["CP"][1] + TRACK_SPACE + 0.3)
c2_level = {"CP": 4, "CN": 2}
for row, tracks, levels in ((bleed_row0, c_track, c_level), (bleed_row1, c2_track, c2_level)):
    for gate in row["gates"]:
        gate["net"] = "VBP"
    taps(row["gates"], row["gates"][0]["y"], {"VBP": vbp})
    row["stubs"] = drain_bars(row, tracks, levels)
    row["vdd_band"] = local(row, 0.3, row["reach"]["source"] - 0.2)
    band(row, "VDD", *row["vdd_band"])
rect("Metal2", -bleed_x, vbp[0], bleed_x, vbp[1])
label("Metal2", "VBP", 0.0, (vbp[0] + vbp[1]) / 2)

# n-well with a tap strip at each side; the VDD bands run out to them on Metal2
tap_x = (bleed_x + 1.6, bleed_x + 2.6)
well = (bleed_row0["y_drain"] - 0.5, bleed_row1["y_drain"] + 0.5)
rect("NWell", -tap_x[1] - 0.4, well[0], tap_x[1] + 0.4, well[1])
for side in (-1, 1):
    strip(side * tap_x[0], well[0] + 0.4, side * tap_x[1], well[1] - 0.4)
    for row in bleed_rows:
        rect("Metal2", side * bleed_x, row["vdd_band"][0], side * tap_x[1], row["vdd_band"][1])
        stack(side * tap_x[0], row["vdd_band"][0], side * tap_x[1], row["vdd_band"][1], 1, 2)
label("Metal1", "VDD", tap_x[1] - 0.5, well[0] + 0.9)

# R_L: one row of segments with dummy ends, CP/CN ends down to the channel above the bleed and
# TP/TN ends up to their buses
seg_w = LOAD_W / LOAD_SEGMENTS
load = pcell("rppd", w="%gu" % seg_w, l="%gu" % LOAD_L, b=0)
load_row = ["dummy"] + centroid_row(LOAD_PATTERN, "P", "N") + ["dummy"]
seg_pitch = seg_w + 1.2
load_half = len(load_row) * seg_pitch / 2
load_y = c2_track["CN"][1] + 0.5 + 0.43
t_bus = {"TP": (load_y + LOAD_L + 0.8, load_y + LOAD_L + 1.2)}
t_bus["TN"] = (t_bus["TP"][1] + 0.8, t_bus["TP"][1] + 1.2)
load_dummies = []
load_ends = []
for k, side in enumerate(load_row):
    x = k * seg_pitch - load_half + 0.6
    place(load, x, load_y)
    bottom, top_end = load_y - 0.28, load_y + LOAD_L + 0.28
    if side == "dummy":
        edge = x if k == 0 else x + seg_w - 0.3
        rect("Metal1", edge, bottom, edge + 0.3, top_end)
        load_dummies.append((edge + 0.15, load_y + LOAD_L / 2))
        continue
    taps([{"x": x + seg_w / 2, "net": "T" + side}], top_end, t_bus, half=0.15)

    # the CP/CN stub reaches its track through a Metal2 pad, which must clear the bleed's Metal2 stubs
    spots = [x + seg_w / 2 + sign * step * 0.05 for step in range(int(seg_w * 10)) for sign in (-1, 1)]
    spot = next(v for v in spots if x + 0.27 <= v <= x + seg_w - 0.27
                and all(abs(v - other) >= 0.75 for other in bleed_row1["stubs"]))
    load_ends.append({"y": bottom, "net": "C" + side, "x": spot})
taps(load_ends, load_y - 0.28, c2_track, half=0.15, level=c2_level)
y_top = t_bus["TN"][1] + 1.0

# TP/TN leave at the top from the ends of their buses
xs = [k * seg_pitch - load_half + 0.6 + seg_w / 2 for k in range(len(load_row))]
for net, side in (("TP", -1), ("TN", 1)):
    bus(t_bus, net, xs[1] - 0.3, xs[-2] + 0.3)
    x = side * (xs[-2] + 0.3 - 0.2)
    stack(x - 0.2, t_bus[net][0], x + 0.2, t_bus[net][1], 2, 3)
    rect("Metal3", x - 0.2, t_bus[net][0], x + 0.2, y_top)
    label("Metal3", net, x, y_top - 0.3)

# CP/CN: one Metal5 riser a side, in a gap of the load row, joins the two channels and leaves at
# the top
riser = load_half - 1.2 - seg_pitch - seg_w
for net, side in (("CP", -1), ("CN", 1)):
    x = side * riser
    rect("Metal5", x - 0.2, c_track[net][0] - 0.05, x + 0.2, y_top)
    for tracks, levels in ((c_track, c_level), (c2_track, c2_level)):
        tap_stack(x, tracks[net], levels[net], 5)
    label("Metal5", net, x, y_top - 0.3)
for tracks, levels, row in ((c_track, c_level, bleed_row0), (c2_track, c2_level, bleed_row1)):
    for net, side in (("CP", -1), ("CN", 1)):
        xs = [d["x"] for d in row["drains"] if d["net"] == net] + [side * riser]
        if tracks is c_track:
            xs += [u["collector_x"] for u in quad_units if u["collector"] == net]
        else:
            xs += [e["x"] for e in load_ends if e["net"] == net]
        bus(tracks, net, min(xs) - 0.3, max(xs) + 0.3, METALS[levels[net] - 1])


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
half = max(qb_x + 1.5, tail_rows[0]["x2"] + 4.0, term_x + TERM_W / 2 + 1.5, tap_x[1] + 2.0, load_half + 1.2)
for x1, y1, x2, y2, skip in ring(-half, ring_bottom, half, y_top + RING, RING):
    rect("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
for row in tail_rows:
    y1, y2 = row["vss_band"]
    rect("Metal2", -half, y1, half, y2)
    for side in (-1, 1):
        stack(side * (half - RING / 2) - 0.3, y1, side * (half - RING / 2) + 0.3, y2, 1, 2)
for yc in quad_y:
    rect("Metal1", -half, yc - 0.2, -quad_half, yc + 0.2)
    rect("Metal1", quad_half, yc - 0.2, half, yc + 0.2)

# load dummies to VSS, so their ends are not left floating
for x, yc in load_dummies:
    side = 1 if x > 0 else -1
    rect("Metal1", x, yc - 0.3, side * (half - RING / 2), yc + 0.3)
label("Metal1", "VSS", 0.0, ring_bottom + RING / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("core: %.1f x %.1f um" % (2 * half, y_top + RING - ring_bottom))
