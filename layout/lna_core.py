# LNA core layout
import os

import pya

OUTPUT = os.environ.get("LNA_CORE_GDS", "build/layout/lna_core.gds")

# Devices as in circuits/lna_core.sp: kind, w and l in um, then fingers (bends for the resistor)
DEVICES = {
    # input device and cascode
    "xcblock": ("cmim", 14.1, 14.1, 1),
    "xcex": ("cmim", 7.0, 7.0, 1),
    "xm1": ("nmos", 40.0, 0.13, 10),
    "xm2": ("nmos", 40.0, 0.13, 10),
    # input bias replica
    "xmb": ("nmos", 32.0, 0.13, 8),
    "xcb": ("cmim", 14.1, 14.1, 1),
    "xrb": ("rhigh", 0.5, 4.0, 0),
    # sinker
    "xcc": ("cmim", 36.5, 36.5, 1),
    "xm3": ("pmos", 40.0, 0.13, 10),
    # sinker gate reference
    "xmref": ("pmos", 656.0, 0.13, 164),
    "xcgp": ("cmim", 12.9, 12.9, 1),
    # sinker dac
    "xmdn": ("nmos", 80.0, 1.0, 40),
    "xmu0": ("nmos", 2.0, 1.0, 1),
    "xms0": ("nmos", 1.0, 0.13, 1),
    "xmu1": ("nmos", 4.0, 1.0, 2),
    "xms1": ("nmos", 1.0, 0.13, 1),
    "xmu2": ("nmos", 8.0, 1.0, 4),
    "xms2": ("nmos", 1.0, 0.13, 1),
    "xmuo": ("nmos", 16.0, 1.0, 8),
    "xmso0": ("nmos", 2.0, 0.13, 1),
    "xmso1": ("nmos", 2.0, 0.13, 1),
    "xmso2": ("nmos", 2.0, 0.13, 1),
    # code 000 pull-up
    "xmp0": ("pmos", 1.0, 0.13, 1),
    "xmp1": ("pmos", 1.0, 0.13, 1),
    "xmp2": ("pmos", 1.0, 0.13, 1),
}

# Dac units by drain net, switches by source and gate net, pull-up gates from the vdd end
UNITS = {"xmu0": "d0", "xmu1": "d1", "xmu2": "d2", "xmuo": "doff"}
SWITCHES = {"xms1": ("d1", "sink1"), "xmso0": ("doff", "sink0"), "xms0": ("d0", "sink0"),
            "xmso1": ("doff", "sink1"), "xms2": ("d2", "sink2"), "xmso2": ("doff", "sink2")}
PULL_UP = {"xmp2": "sink2", "xmp1": "sink1", "xmp0": "sink0"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GAP = 0.6              # between the active areas of neighbouring devices
DAC_GAP = 0.3          # between dac fingers
GROUP_GAP = 2.0        # between groups
RAIL = 2.0             # vss and vdd rails on Metal4
BAR_PAD = (0.2, 0.13)  # half sizes of a Metal1 via pad that stays inside a gate bar

# remove the last build, so that a failed run leaves no GDS behind
if os.path.exists(OUTPUT):
    os.remove(OUTPUT)

layout = pya.Layout()
layout.technology_name = "sg13g2"
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("lna_core")
cell = top


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(index[layer]).insert(shape)
    return shape


def cuts(layer, x, y, size, space, columns, rows):
    pitch = size + space
    x0, y0 = snap(x - (columns * pitch - space) / 2), snap(y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            box(layer, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)


def via(x, y, lower, upper, columns=1, rows=1, pad=None):
    """Cuts from metal lower to metal upper with a pad on each metal; pad sets the lowest pad's half sizes."""
    x, y = snap(x), snap(y)
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        if CUTS[level] == "TopVia1":
            cuts("TopVia1", x, y, 0.42, 0.42, 1, 1)
        else:
            cuts(CUTS[level], x, y, 0.19, 0.22, columns, rows)
    for level in range(first, last + 1):
        half_x, half_y = max(columns * 0.205 - 0.06, 0.2), max(rows * 0.205 - 0.06, 0.2)
        if pad and level == first:
            half_x, half_y = pad
        if METALS[level] == "TopMetal1":
            half_x = half_y = 0.82
        elif METALS[level] == "Metal5" and upper == "TopMetal1":
            half_x, half_y = max(half_x, 0.31), max(half_y, 0.31)
        box(METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)


def strip_via(strip, y):
    """Via1 on a device strip, with pads no wider than the strip pitch allows."""
    x, y = snap(strip.center().x), snap(y)
    cuts("Via1", x, y, 0.19, 0.22, 1, 1)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Metal2", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    return x


def kit_cell(kind, parameters):
    variant = layout.create_cell(kind, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"lna_core: no {kind} in SG13_dev; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return variant


def shapes_of(pcell, layer):
    found = []
    shapes = pcell.begin_shapes_rec(index[layer])
    while not shapes.at_end():
        if shapes.shape().is_box():
            found.append(shapes.shape().dbox.transformed(shapes.dtrans()))
        shapes.next()
    return found


class Device:
    """A placed MOS PCell: its Metal1 strips left to right, gate fingers and active area."""

    def __init__(self, kind, w, l, fingers, x, y, mirror=False):
        pcell = kit_cell(kind, {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)})
        x, y = snap(x), snap(y)
        width = max(each.right for each in shapes_of(pcell, "Activ"))
        trans = pya.DCplxTrans(1, 180, True, x + width, y) if mirror else pya.DCplxTrans(1, 0, False, x, y)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        self.strips = self.unique(each.transformed(trans) for each in shapes_of(pcell, "Metal1"))
        self.gates = self.unique(each.transformed(trans) for each in shapes_of(pcell, "GatPoly"))
        self.active = pya.DBox(x, y, x + width, y + w / fingers)
        self.drain_first = mirror and fingers % 2 == 1

    @staticmethod
    def unique(boxes):
        return [pya.DBox(*corners) for corners in sorted({(b.left, b.bottom, b.right, b.top) for b in boxes})]

    def source(self):
        return self.strips[1 if self.drain_first else 0::2]

    def drain(self):
        return self.strips[0 if self.drain_first else 1::2]


def device(name, x, y, mirror=False, fingers=None):
    """Place name's device, or the share of it with the given number of fingers."""
    kind, w, l, ng = DEVICES[name]
    fingers = fingers or ng
    return Device(kind, w * fingers / ng, l, fingers, x, y, mirror)


def tap(kind, x, y, height, width=1.0):
    """Place a ptap1 or ntap1 and return its Metal1."""
    pcell = kit_cell(kind, {"w": f"{width:.3f}u", "l": f"{height:.3f}u"})
    x, y = snap(x), snap(y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    return pya.DBox(x + 0.08, y + 0.22, x + width - 0.08, y + height - 0.22)


def capacitor(name, x, y):
    """Place a cmim by the corner of its Metal5 plate and return its MIM and top plate."""
    _, w, l, _ = DEVICES[name]
    pcell = kit_cell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    x, y = snap(x) + 0.6, snap(y) + 0.6
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    return pya.DBox(x, y, x + w, y + l), shapes_of(pcell, "TopMetal1")[0].moved(x, y)


def gate_bar(devices, side, reach=()):
    """Strap the gate fingers of devices at one side, and contact the strap to a Metal1 bar.
    The bar also takes the strips in reach (diodes and shorted dummies)."""
    gates = [gate for each in devices for gate in each.gates]
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    if right - left < 0.34:
        middle = (left + right) / 2
        left, right = middle - 0.17, middle + 0.17
    if side == "top":
        edge = max(each.active.top for each in devices)
        y1, y2 = edge + 0.18, edge + 0.52
    else:
        edge = min(each.active.bottom for each in devices)
        y1, y2 = edge - 0.52, edge - 0.18
    box("GatPoly", left, y1, right, y2)
    for gate in gates:
        box("GatPoly", gate.left, min(gate.top, y1), gate.right, max(gate.bottom, y2))
    cuts("Cont", (left + right) / 2, (y1 + y2) / 2, 0.16, 0.18, int((right - left + 0.04) // 0.34), 1)
    for strip in reach:
        box("Metal1", strip.left, strip.top if side == "top" else y1 + 0.04,
            strip.right, y2 - 0.04 if side == "top" else strip.bottom)
    return box("Metal1", min([left] + [s.left for s in reach]), y1 + 0.04,
               max([right] + [s.right for s in reach]), y2 - 0.04)


def side_gate(device):
    """Contact a single finger's gate left of the device, clear of its drain; return the via."""
    gate = device.gates[0]
    box("GatPoly", gate.left - 0.6, gate.top, gate.right, gate.top + 0.34)
    cuts("Cont", gate.left - 0.3, gate.top + 0.17, 0.16, 0.18, 1, 1)
    box("Metal1", gate.left - 0.6, gate.top + 0.04, gate.left, gate.top + 0.3)
    via(gate.left - 0.3, gate.top + 0.17, "Metal1", "Metal2", pad=BAR_PAD)
    return gate.left - 0.3, gate.top + 0.17


def strap(strips, y1, y2, left=None, right=None):
    """Join strips with a Metal2 band between y1 and y2."""
    rows = max(1, int((y2 - y1 + 0.12) // 0.41))
    for strip in strips:
        via(strip.center().x, (y1 + y2) / 2, "Metal1", "Metal2", 1, rows, pad=(0.105, rows * 0.205 - 0.06))
    left = min([s.left - 0.03 for s in strips] + ([left] if left is not None else []))
    right = max([s.right + 0.03 for s in strips] + ([right] if right is not None else []))
    return box("Metal2", left, y1, right, y2)


def well(items, margin=0.31):
    box("NWell", min(i.left for i in items) - margin, min(i.bottom for i in items) - margin,
        max(i.right for i in items) + margin, max(i.top for i in items) + margin)


def half(name):
    """Fingers in each half of a device split about its neighbour."""
    fingers = DEVICES[name][3]
    if fingers % 2:
        raise RuntimeError(f"lna_core: {name} has {fingers} fingers, which do not split into two halves")
    return fingers // 2


def centroid(counts):
    """Finger order for one row, mirrored about its centre, each device's pairs spread from centre to ends."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise RuntimeError(f"lna_core: {', '.join(odd)} have odd finger counts, and one row centres only one")
    pairs = sorted(((pair + 0.5) / (count // 2), order, name)
                   for order, (name, count) in enumerate(counts.items()) for pair in range(count // 2))
    outward = [name for _, _, name in pairs]
    return outward[::-1] + odd + outward


class Group:
    """One group of the floorplan in a cell of its own, with labels and the points the top cell wires to."""

    def __init__(self, name):
        global cell
        self.cell = cell = layout.create_cell(name)
        self.points = []
        self.labels = []

    def point(self, net, x, y, layer="Metal3"):
        self.points.append((net, pya.DPoint(x, y), layer))

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, pya.DPoint(x, y)))


def lna():
    group = Group("lna")
    m1_w, m1_l, m1_ng = DEVICES["xm1"][1:]
    finger = m1_w / m1_ng
    if DEVICES["xm2"] != DEVICES["xm1"]:
        raise RuntimeError("lna_core: row B runs M2's sources on M1's drain strips, so M2 must be drawn like M1")

    # place row A
    taps = [tap("ptap1", 0, 0, finger)]
    dummies = [device("xm1", 1.0 + GAP, 0, fingers=1)]
    m1a = device("xm1", dummies[0].active.right + GAP, 0, fingers=half("xm1"))
    replica = device("xmb", m1a.active.right + GAP, 0)
    m1b = device("xm1", replica.active.right + GAP, 0, mirror=True, fingers=half("xm1"))
    dummies.append(device("xm1", m1b.active.right + GAP, 0, fingers=1))
    taps.append(tap("ptap1", dummies[1].active.right + GAP, 0, finger))
    row_right = taps[1].right + 0.08

    # place row B one strip over, so that M2's sources sit on M1's drains
    yb = finger + 0.9
    m2a = device("xm2", m1a.active.left + m1_l + 0.38, yb, fingers=half("xm2"))
    m2b = device("xm2", m1b.active.left - m1_l - 0.38, yb, mirror=True, fingers=half("xm2"))

    # strap the gates
    g1_bars = [gate_bar([each], "bottom") for each in (m1a, m1b)]
    ib_bar = gate_bar([replica], "bottom", reach=replica.drain())
    for dummy in dummies:
        gate_bar([dummy], "bottom", reach=dummy.strips)
    vdd_bar = gate_bar([m2a, m2b], "top")

    # join node x between the rows
    for lower, upper in zip(m1a.drain() + m1b.drain(), m2a.source() + m2b.source()):
        box("Metal1", lower.left, lower.top, lower.right, upper.bottom)
    x_y = (finger + yb) / 2
    source_x, vss_x, x_x = row_right + 0.6, row_right + 1.8, row_right + 3.4
    box("Metal1", m1a.drain()[0].left, x_y - 0.2, x_x, x_y + 0.2)
    via(x_x, x_y, "Metal1", "TopMetal1", 2, 2)
    group.label("x", "Metal1", m1a.drain()[0].center().x, x_y)

    # strap source, vss and out
    band = finger / 4
    source = strap(m1a.source() + m1b.source(), 0.3, band + 0.3, right=source_x + 0.2)
    group.label("source", "Metal2", source.center().x, source.center().y)
    vss = strap(replica.source() + [s for d in dummies for s in d.strips] + taps,
                finger - band - 0.3, finger - 0.3, right=vss_x + 0.2)
    via(vss_x, vss.center().y, "Metal2", "Metal3")
    group.point("vss", vss_x, vss.center().y)
    out = strap(m2a.drain() + m2b.drain(), yb + finger - band - 0.3, yb + finger - 0.3)
    group.label("out", "Metal2", out.center().x, out.center().y)
    via(vdd_bar.right - 0.3, vdd_bar.center().y, "Metal1", "Metal3", pad=BAR_PAD)
    group.point("vdd", vdd_bar.right - 0.3, vdd_bar.center().y)

    # place the gate resistor
    r_w, r_l, bends = DEVICES["xrb"][1:]
    ib_x = replica.drain()[0].center().x
    r_x, r_y = snap(ib_x + 0.28), -1.02
    pcell = kit_cell("rhigh", {"w": f"{r_w:.3f}u", "l": f"{r_l:.3f}u", "b": str(bends)})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DTrans.R270, r_x, r_y)))
    box("Metal1", r_x - 0.41, r_y - 0.48, r_x - 0.15, ib_bar.top)
    resistor_g1 = (r_x + r_l + 0.28, r_y - 0.25)
    group.label("ib_lna", "Metal1", r_x - 0.28, r_y - 0.25)

    # place Cblock and Cex
    plate_top = r_y - 0.9
    block_l, cex_l = DEVICES["xcblock"][2], DEVICES["xcex"][2]
    middle = replica.active.center().x
    _, block_plate = capacitor("xcblock", middle - 0.75 - block_l - 1.2, plate_top - block_l - 1.2)
    group.label("gate", "TopMetal1", block_plate.center().x, block_plate.center().y)
    cex, cex_plate = capacitor("xcex", middle + 0.75, plate_top - 2.8 - cex_l - 1.2)

    # join g1 on Metal5
    # Cex's bottom plate stays 2 um below the strip, because their coupling loads g1.
    landing = (cex_plate.center().x, plate_top)
    g1_points = [(bar.center().x, bar.center().y) for bar in g1_bars] + [resistor_g1]
    for point in g1_points:
        via(*point, "Metal1", "Metal5", pad=None if point == resistor_g1 else BAR_PAD)
    xs = [p[0] for p in g1_points] + [landing[0]]
    strip = box("Metal5", min(xs) - 0.31, plate_top - 0.3, max(xs) + 0.31, max(p[1] for p in g1_points) + 0.31)
    group.label("g1", "Metal5", strip.center().x, strip.center().y)
    via(*landing, "Metal5", "TopMetal1")
    box("TopMetal1", landing[0] - 0.82, cex_plate.top - 1.0, landing[0] + 0.82, landing[1])

    # take source to Cex
    via(source_x, source.center().y, "Metal2", "Metal5")
    box("Metal5", source_x - 0.3, cex.top + 0.3, source_x + 0.3, source.center().y)

    # place Cb above row B
    riser_top = vdd_bar.top + 1.0
    via(ib_x, ib_bar.center().y, "Metal1", "Metal3", pad=BAR_PAD)
    box("Metal3", ib_x - 0.2, ib_bar.center().y, ib_x + 0.2, riser_top)
    via(ib_x, riser_top, "Metal3", "TopMetal1")
    cb, cb_plate = capacitor("xcb", ib_x - (DEVICES["xcb"][1] + 1.2) / 2, riser_top + 0.9)
    box("TopMetal1", ib_x - 0.82, riser_top, ib_x + 0.82, cb_plate.bottom + 1.0)

    # tie Cb to vss
    box("Metal5", cb.right, cb.bottom - 0.6, vss_x + 0.3, cb.bottom)
    via(vss_x, cb.bottom - 0.3, "Metal3", "Metal5")
    box("Metal3", vss_x - 0.2, vss.center().y, vss_x + 0.2, cb.bottom - 0.3)

    # place Cc beside the x stack, its bottom plate on the sinker side
    cc, cc_plate = capacitor("xcc", x_x + 1.4, block_plate.bottom - 0.72)
    box("TopMetal1", x_x - 0.82, x_y - 0.82, cc_plate.left + 1.0, x_y + 0.82)
    group.label("sink", "Metal5", cc.right + 0.3, cc.center().y)
    return group


def sinker():
    group = Group("sinker")
    order = centroid({name: DEVICES[name][3] for name in ["xmdn"] + list(UNITS)})
    height = max(DEVICES[name][1] / DEVICES[name][3] for name in order)

    # place the unit row
    taps = [tap("ptap1", 0, 0, height)]
    x = 1.0 + DAC_GAP
    fingers = []
    for position, name in enumerate(order):
        finger = DEVICES[name][1] / DEVICES[name][3]
        fingers.append((name, device(name, x, height - finger, mirror=position < len(order) // 2, fingers=1)))
        x = fingers[-1][1].active.right + DAC_GAP
    taps.append(tap("ptap1", x, 0, height))

    # strap gates, sources to vss
    diodes = [strip for name, finger in fingers if name == "xmdn" for strip in finger.drain()]
    ib_bar = gate_bar([finger for _, finger in fingers], "top", reach=diodes)
    group.label("ib_sink", "Metal1", ib_bar.center().x, ib_bar.center().y)
    for strip in [finger.source()[0] for _, finger in fingers] + taps:
        box("Metal1", strip.left, -0.7, strip.right, strip.bottom)
    tap("ptap1", 0, -1.3, 0.8, taps[1].right + 0.08)
    vss_bar = box("Metal1", taps[0].left, -1.1, taps[1].right, -0.7)
    for end in (vss_bar.left + 0.3, vss_bar.right - 0.3):
        via(end, vss_bar.center().y, "Metal1", "Metal3")
        group.point("vss", end, vss_bar.center().y)

    # take unit drains up
    bus_y = {net: ib_bar.top + 0.7 + 0.6 * level for level, net in enumerate(["d1", "d2", "doff"])}
    drops = {}
    for name, finger in fingers:
        if name in UNITS:
            strip = finger.drain()[0]
            drops.setdefault(UNITS[name], []).append((strip_via(strip, strip.top - 0.35), strip.top - 0.35))
    d0_x, d0_y = drops.pop("d0")[0]

    # place the switches
    # xms0 sits over the d0 unit. The others shift until their source drops miss every unit drain.
    ys = max(bus_y.values()) + 1.0
    names = list(SWITCHES)
    centre = names.index("xms0")
    taken = [p[0] for points in drops.values() for p in points]
    switches = {"xms0": device("xms0", d0_x - 0.15, ys)}
    for step, side in ((1, names[centre + 1:]), (-1, names[:centre][::-1])):
        source_x = d0_x
        for name in side:
            source_x += 2.0 * step
            while any(abs(source_x - other) < 0.65 for other in taken):
                source_x += 0.1 * step
            switches[name] = device(name, source_x - 0.15, ys)
    switch_top = max(each.active.top for each in switches.values())
    top_bus = {net: switch_top + 1.2 + 0.6 * level for level, net in enumerate(["sink0", "sink1", "sink2", "vgp"])}

    # place the pull-up
    well_tap = tap("ntap1", max(each.active.right for each in switches.values()) + 2.0, ys,
                   DEVICES["xmp2"][1] / DEVICES["xmp2"][3])
    pull = []
    for name in PULL_UP:
        pull.append(device(name, (pull[-1].active.right if pull else well_tap.right + 0.08) + 1.8, ys))
    well([each.active for each in pull] + [well_tap])
    middle = pull[0].active.center().y
    for left, right in zip([well_tap] + [each.strips[-1] for each in pull], [each.strips[0] for each in pull]):
        box("Metal1", left.right - 0.1, middle - 0.15, right.left + 0.1, middle + 0.15)

    # take gates and drains up
    ups = [(SWITCHES[name][1], *side_gate(each)) for name, each in switches.items()]
    ups += [(net, *side_gate(each)) for net, each in zip(PULL_UP.values(), pull)]
    for name, each in switches.items():
        net = SWITCHES[name][0]
        source = (strip_via(each.source()[0], each.active.bottom + 0.3), each.active.bottom + 0.3)
        if net == "d0":
            box("Metal2", d0_x - 0.105, d0_y, d0_x + 0.105, source[1])
        else:
            drops[net].append(source)
        ups.append(("vgp", strip_via(each.drain()[0], each.active.top - 0.3), each.active.top - 0.3))
    ups.append(("vgp", strip_via(pull[-1].strips[-1], pull[-1].active.top - 0.3), pull[-1].active.top - 0.3))

    # place the reference row, M3 over the d0 unit
    ref_l, ref_ng = DEVICES["xmref"][2:]
    finger = DEVICES["xmref"][1] / ref_ng
    pitch = ref_l + 0.38
    width = (ref_ng + DEVICES["xm3"][3] + 2) * pitch + 5 * 0.3 + 4 * GAP
    yr = top_bus["vgp"] + 1.3
    dummies = [device("xmref", d0_x - width / 2, yr, fingers=1)]
    ref_a = device("xmref", dummies[0].active.right + GAP, yr, fingers=half("xmref"))
    m3 = device("xm3", ref_a.active.right + GAP, yr)
    ref_b = device("xmref", m3.active.right + GAP, yr, mirror=True, fingers=half("xmref"))
    dummies.append(device("xmref", ref_b.active.right + GAP, yr, fingers=1))
    row = [dummies[0], ref_a, m3, ref_b, dummies[1]]
    row_left, row_right = dummies[0].active.left, dummies[1].active.right
    box("pSD", row_left - 0.18, yr - 0.3, row_right + 0.18, yr + finger + 0.3)

    # tie sources and dummies up to a well tap strip
    vdd_strip = tap("ntap1", row_left, yr + finger + 0.6, 1.0, row_right - row_left)
    well([each.active for each in row] + [vdd_strip])
    for strip in ref_a.source() + ref_b.source() + dummies[0].strips + dummies[1].strips:
        box("Metal1", strip.left, strip.top, strip.right, vdd_strip.bottom)
    for end in (vdd_strip.left + 0.3, vdd_strip.right - 0.3):
        via(end, vdd_strip.center().y, "Metal1", "Metal3")
        group.point("vdd", end, vdd_strip.center().y)
    via(well_tap.center().x, well_tap.top - 0.3, "Metal1", "Metal2")
    box("Metal2", well_tap.center().x - 0.2, well_tap.top - 0.3, well_tap.center().x + 0.2, vdd_strip.center().y)
    via(well_tap.center().x, vdd_strip.center().y, "Metal1", "Metal2")

    # strap the gates below the row, onto the vgp bus
    vgp_bar = gate_bar([ref_a, m3, ref_b], "bottom", reach=ref_a.drain() + ref_b.drain())
    for dummy in dummies:
        gate_bar([dummy], "bottom", reach=dummy.strips)
    group.label("vgp", "Metal1", vgp_bar.center().x, vgp_bar.center().y)
    via(vgp_bar.left + 0.3, vgp_bar.center().y, "Metal1", "Metal3", pad=BAR_PAD)
    box("Metal3", vgp_bar.left + 0.1, top_bus["vgp"], vgp_bar.left + 0.5, vgp_bar.center().y)

    # strap tap and vss over M3, vss out to the left on Metal4
    band = (finger - 1.2) / 2
    tap_band = strap(m3.source(), yr + 0.3, yr + 0.3 + band)
    group.label("tap", "Metal2", tap_band.center().x, tap_band.center().y)
    vss_x = row_left - 1.0
    vss = strap(m3.drain(), yr + 0.9 + band, yr + 0.9 + 2 * band, left=vss_x - 0.2)
    via(vss_x, vss.center().y, "Metal2", "Metal4")
    group.point("vss", vss_x, vss.center().y, "Metal4")

    # place Cgp above the row, its top plate stacked from the vgp bus
    cgp, cgp_plate = capacitor("xcgp", d0_x - DEVICES["xcgp"][1] / 2 - 0.6, vdd_strip.top + 1.5)
    stack_x = cgp.left - 1.52
    via(stack_x, top_bus["vgp"], "Metal3", "TopMetal1")
    box("TopMetal1", stack_x - 0.82, top_bus["vgp"], stack_x + 0.82, cgp_plate.bottom + 1.64)
    box("TopMetal1", stack_x - 0.82, cgp_plate.bottom, cgp_plate.left + 1.64, cgp_plate.bottom + 1.64)
    group.point("vdd_plate", cgp.center().x, cgp.top + 0.6)

    # draw the code buses
    for net, points in drops.items():
        for x_p, y_p in points:
            box("Metal2", x_p - 0.105, min(y_p, bus_y[net]), x_p + 0.105, max(y_p, bus_y[net]))
            via(x_p, bus_y[net], "Metal2", "Metal3")
        box("Metal3", min(p[0] for p in points) - 0.2, bus_y[net] - 0.15,
            max(p[0] for p in points) + 0.2, bus_y[net] + 0.15)
    for net, x_p, y_p in ups:
        box("Metal2", x_p - 0.105, y_p, x_p + 0.105, top_bus[net])
        via(x_p, top_bus[net], "Metal2", "Metal3")
    for net, y_b in top_bus.items():
        xs = [x_p for n, x_p, _ in ups if n == net] + [stack_x, vgp_bar.left + 0.3] * (net == "vgp")
        box("Metal3", min(xs) - 0.2, y_b - 0.15, max(xs) + 0.2, y_b + 0.15)
        if net != "vgp":
            group.label(net, "Metal3", max(xs), y_b)
    return group


# place the groups
groups = [lna(), sinker()]
x, y = 0.0, RAIL + 1.0
for group in groups:
    bounds = group.cell.dbbox()
    trans = pya.DTrans(snap(x - bounds.left), snap(y - bounds.bottom))
    top.insert(pya.DCellInstArray(group.cell.cell_index(), trans))
    for net, layer, where in group.labels:
        where = trans * where
        top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, where.x, where.y))
    group.points = [(net, trans * where, layer) for net, where, layer in group.points]
    x += bounds.width() + GROUP_GAP
cell = top

# draw the rails
width = x - GROUP_GAP
height = max(group.cell.dbbox().height() for group in groups) + y + 1.0
box("Metal4", 0, 0, width, RAIL)
box("Metal4", 0, height, width, height + RAIL)
top.shapes(layout.layer(50, 25)).insert(pya.DText("vss", 1.0, RAIL / 2))
top.shapes(layout.layer(50, 25)).insert(pya.DText("vdd", 1.0, height + RAIL / 2))

# drop supplies to the rails
for group in groups:
    for net, where, layer in group.points:
        rail_y = RAIL / 2 if net.startswith("vss") else height + RAIL / 2
        if net.endswith("_plate"):
            box("Metal5", where.x - 1.0, where.y, where.x + 1.0, rail_y)
            via(where.x, rail_y, "Metal4", "Metal5", 3, 3)
        else:
            box(layer, where.x - 0.2, where.y, where.x + 0.2, rail_y)
            if layer == "Metal3":
                via(where.x, rail_y, "Metal3", "Metal4", 1, 3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"lna_core: wrote {OUTPUT}, {width:.1f} x {height + RAIL:.1f} um")
