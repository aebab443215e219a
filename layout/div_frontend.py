"""Divider front end layout"""
import os

import pya

ly = pya.Layout()
ly.dbu = 0.001

LAYERS = dict(
    ACT=(1, 0), GP=(5, 0), CO=(6, 0), NSD=(7, 0), PSD=(14, 0), NW=(31, 0),
    M1=(8, 0), M1P=(8, 2), M1T=(8, 25),
    V1=(19, 0),
    M2=(10, 0), M2P=(10, 2), M2T=(10, 25),
    V2=(29, 0),
    M3=(30, 0), M3P=(30, 2), M3T=(30, 25),
    V3=(49, 0),
    M4=(50, 0), M4P=(50, 2), M4T=(50, 25),
    V4=(66, 0),
    M5=(67, 0), M5P=(67, 2), M5T=(67, 25),
    TV1=(125, 0), TM1=(126, 0), TM1P=(126, 2), TM1T=(126, 25), MIM=(36, 0),
)
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["M1", "M2", "M3", "M4", "M5"]
VIAS = ["V1", "V2", "V3", "V4"]


def um(value):
    return int(round(value * 1000))


def dev(name, **params):
    """A kit PCell variant, parameters as strings such as '2u'."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name}: is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child at (x, y) um, rotated by a multiple of 90 degrees, mirrored about the x axis first."""
    trans = pya.Trans(rotation // 90, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), trans))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, layer, points, width):
    """A path of the given width through points (um), square ends extended by half the width."""
    path = pya.Path([pya.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
    cell.shapes(L[layer]).insert(path)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack centred at (x, y) from metal bottom to metal top (names M1..M5), with 0.19 um cuts at
    0.41 um pitch and 0.06 um of metal around them on every level."""
    low, high = METALS.index(bottom), METALS.index(top)
    pitch = 0.41
    width = (columns - 1) * pitch + 0.19
    height = (rows - 1) * pitch + 0.19
    for level in range(low, high + 1):
        box(cell, METALS[level], x - width / 2 - 0.06, y - height / 2 - 0.06, x + width / 2 + 0.06, y + height / 2 + 0.06)
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + 0.095 + column * pitch
                cy = y - height / 2 + 0.095 + row * pitch
                box(cell, VIAS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def poly_contact(cell, x, y):
    """Gate poly to Metal1 at (x, y): a 0.16 um contact in 0.32 um of poly and 0.26 um of Metal1."""
    box(cell, "GP", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "CO", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "M1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def pin(cell, layer, name, x1, y1, x2, y2):
    """A labelled port: metal, its pin shape and its text (layer M1..M5)."""
    box(cell, layer, x1, y1, x2, y2)
    box(cell, layer + "P", x1, y1, x2, y2)
    cell.shapes(L[layer + "T"]).insert(pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


def port(ports, name, layer, x1, y1, x2, y2):
    """Record where a part's port lies, for the level above to wire to (not a label)."""
    ports[name] = (layer, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# npn13G2 slot (its pSD outline) and the device centre in it
CML_SLOT_W = 6.7
CML_SLOT_H = 7.11
CML_NPN_X = 3.35
CML_NPN_Y = 3.33

# latch floorplan, heights above the latch origin
CML_LATCH_W = 32.8
CML_Y_BOTTOM = CML_NPN_Y
CML_Y_TOP = CML_SLOT_H + CML_NPN_Y
CML_LINE_Y = CML_Y_TOP + 1.7
CML_TRACKS = [13.9, 11.4, 8.9, 6.4]
CML_CLOCK_UPPER = 1.15
CML_CLOCK_LOWER = -0.45
CML_VCC_STRAP = (14.5, 16.5)


def cml_stack(cell, x, y, bottom, top, columns=1, rows=1):
    via(cell, x, y, bottom, top, columns, rows)

    # Widen the middle pads, because a bare 0.31 um square is below the Metal2-5 minimum area.
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low + 1, high):
        half_w = max(0.2, ((columns - 1) * 0.41 + 0.31) / 2)
        half_h = max(0.2, ((rows - 1) * 0.41 + 0.31) / 2)
        box(cell, METALS[level], x - half_w, y - half_h, x + half_w, y + half_h)


def cml_collector(cell, x, y, top=1.7):
    """Collector pad up to a pair of Via1 cuts at top um over the centre."""
    box(cell, "M1", x - 0.36, y + 1.01, x + 0.36, y + top + 0.155)
    via(cell, x, y + top, "M1", "M2", columns=2)


def cml_base(cell, x, y, side, top="M2", low=1.75):
    """Base pad stub on the side given (-1 or +1), with a via stack at low um under the centre."""
    bx = x + side * 0.75
    box(cell, "M1", bx - 0.25, y - low - 0.155, bx + 0.25, y - 1.02)
    cml_stack(cell, bx, y - low, "M1", top)
    return bx


def cml_resistor_head(cell, x0, y, width):
    """Via row over a resistor head whose Metal1 is centred at height y."""
    columns = max(1, int((width - 0.31) / 0.41) + 1)
    box(cell, "M2", x0 + 0.02, y - 0.155, x0 + width - 0.02, y + 0.155)
    via(cell, x0 + width / 2, y, "M1", "M2", columns=columns)


def cml_source():
    """Unit source: npn with its 1 k emitter resistor below and a substrate tap at its foot."""
    cell = ly.create_cell("cml_source")
    npn = dev("npn13G2", Nx=1)
    resistor = dev("rppd", w="1u", l="3.6u")
    tap = dev("ptap1", w="1u", l="1u")

    # place the devices
    place(cell, npn, 0, 0)
    ry = -8.01
    place(cell, resistor, -0.5, ry)
    place(cell, tap, 1.5, ry - 0.43)

    # join the emitter to the resistor
    rt = ry + 3.93
    box(cell, "M2", -0.3, rt, 0.3, -0.785)
    via(cell, 0, rt + 0.15, "M1", "M2")

    # tie the resistor foot to the tap and the tap to the vss strap
    box(cell, "M1", -0.48, ry - 0.43, 2.42, ry - 0.13)
    via(cell, 2.0, ry + 0.07, "M1", "M2", columns=2, rows=2)

    # bring the base to the vb bus and the collector to Metal2
    cml_base(cell, 0, 0, -1, top="M3")
    cml_collector(cell, 0, 0)
    return cell


def cml_latch(lr):
    """Two-level latch: loads and the data and hold pairs in the top row, the clock pair below."""
    length = float(lr.rstrip("u"))
    cell = ly.create_cell(f"cml_latch_{lr.replace('.', 'p')}")
    npn = dev("npn13G2", Nx=1)
    load = dev("rppd", w="2u", l=lr)
    tap = dev("ptap1", w="1u", l="1u")
    centre = CML_LATCH_W / 2
    yt, yb = CML_Y_TOP, CML_Y_BOTTOM

    # place Q1 Q3 | Q4 Q2 in the top row and Q5 | Q6 below
    x1, x3 = centre - 10.05, centre - 3.35
    x4, x2 = centre + 3.35, centre + 10.05
    for x in (x1, x3, x4, x2):
        place(cell, npn, x, yt)
    x5, x6 = centre - 3.35, centre + 3.35
    for x in (x5, x6):
        place(cell, npn, x, yb)

    # place the loads with their top heads under the vcc strap
    ry = 13.67 - length
    rx1, rx2 = 0.3, CML_LATCH_W - 2.3
    for rx in (rx1, rx2):
        place(cell, load, rx, ry)
        cml_resistor_head(cell, rx, ry + length + 0.28, 2.0)
        box(cell, "M2", rx + 0.7, ry + length + 0.28, rx + 1.3, CML_VCC_STRAP[0])
        cml_resistor_head(cell, rx, ry - 0.28, 2.0)

    # join the collectors to the load feet (qn left, qp right)
    for x in (x1, x3, x4, x2):
        cml_collector(cell, x, yt)
    box(cell, "M2", rx1 + 0.85, CML_LINE_Y - 0.15, centre - 1.0, CML_LINE_Y + 0.15)
    box(cell, "M2", centre + 1.0, CML_LINE_Y - 0.15, rx2 + 1.15, CML_LINE_Y + 0.15)
    for rx in (rx1, rx2):
        box(cell, "M2", rx + 0.85, ry - 0.28, rx + 1.15, CML_LINE_Y + 0.15)

    # cross-couple the hold pair
    b3 = cml_base(cell, x3, yt, +1, low=1.75)
    b4 = cml_base(cell, x4, yt, -1, low=2.4)
    via(cell, centre + 1.0, CML_LINE_Y, "M2", "M3")
    box(cell, "M3", centre + 0.85, yt - 1.75, centre + 1.15, CML_LINE_Y)
    via(cell, centre + 1.0, yt - 1.75, "M2", "M3")
    box(cell, "M2", b3, yt - 1.9, centre + 1.0, yt - 1.6)
    via(cell, centre - 1.0, CML_LINE_Y, "M2", "M3")
    box(cell, "M3", centre - 1.15, yt - 2.4, centre - 0.85, CML_LINE_Y)
    via(cell, centre - 1.0, yt - 2.4, "M2", "M3")
    box(cell, "M2", centre - 1.0, yt - 2.55, b4, yt - 2.25)

    # bring the data pair bases to Metal3
    cml_base(cell, x1, yt, -1, top="M3")
    cml_base(cell, x2, yt, +1, top="M3")

    # wire ed to the Q5 collector
    ed_y = 6.3
    for x in (x1, x2):
        box(cell, "M2", x - 0.25, ed_y, x + 0.25, yt - 0.785)
    box(cell, "M2", x1 - 0.25, ed_y - 0.15, x2 + 0.25, ed_y + 0.15)
    cml_collector(cell, x5, yb, top=ed_y - yb)

    # wire eh to the Q6 collector
    eh_y = 5.5
    box(cell, "M2", x3, yt - 0.2, x4, yt + 0.2)
    via(cell, centre, yt, "M2", "M3")
    box(cell, "M3", centre - 0.15, eh_y, centre + 0.15, yt)
    via(cell, centre, eh_y, "M2", "M3")
    box(cell, "M2", centre, eh_y - 0.15, x6, eh_y + 0.15)
    cml_collector(cell, x6, yb, top=eh_y - yb)

    # join the clock pair emitters
    box(cell, "M2", x5, yb - 0.2, x6, yb + 0.2)
    cml_stack(cell, centre, yb, "M2", "M4")

    # tap the substrate in the free lower corners
    for tx in (4.5, CML_LATCH_W - 4.5):
        place(cell, tap, tx - 0.5, 2.5)
        cml_stack(cell, tx, 3.0, "M1", "M4")

    nodes = dict(
        dp=(x1 - 0.75, yt - 1.75, "M3"), dn=(x2 + 0.75, yt - 1.75, "M3"),
        qn=(9.7, CML_LINE_Y, "M2"), qp=(CML_LATCH_W - 9.7, CML_LINE_Y, "M2"),
        cp=(x5, yb), cn=(x6, yb), tail=(centre, yb), vss=[4.5, CML_LATCH_W - 4.5],
    )
    return cell, nodes


def cml_tap(cell, x, y, layer, track_y):
    """Tap from a latch node at (x, y) on layer up to the Metal4 track at track_y."""
    if layer == "M2":
        via(cell, x, y, "M2", "M3")
    box(cell, "M3", x - 0.15, min(y, track_y), x + 0.15, max(y, track_y))
    via(cell, x, track_y, "M3", "M4")


def cml_clock_stub(cell, x, y, side, bus_y):
    """Clock pair base on the given side down to a Metal2 clock bus."""
    bx = x + side * 0.75
    box(cell, "M1", bx - 0.25, bus_y - 0.155, bx + 0.25, y - 1.02)
    via(cell, bx, bus_y, "M1", "M2")
    return bx


def cml_drop(cell, x, y_from, y_to, land):
    """Metal4 drop from a stack at y_from to a landing on layer land at y_to."""
    box(cell, "M4", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))
    if land == "M3":
        via(cell, x, y_to, "M3", "M4")
    else:
        cml_stack(cell, x, y_to, "M2", "M4")


def draw_cml():
    cell = ly.create_cell("cml_dividers")
    ports = {}
    source = cml_source()
    latch_1, nodes = cml_latch("3.8u")
    latch_2, _ = cml_latch("5.7u")
    npn = dev("npn13G2", Nx=1)
    follower_load = dev("rppd", w="2u", l="4.5u")
    tap = dev("ptap1", w="1u", l="1u")

    # set the rows: vss strap, sources, tail buses, latches, vcc strap
    vss_top = 1.6
    ys = 8.74
    vb_y = ys - 1.75
    bus_lower, bus_upper = ys + 1.9, ys + 2.45
    zone = ys + 3.78
    track = [zone + t for t in CML_TRACKS]
    clock_upper, clock_lower = zone + CML_CLOCK_UPPER, zone + CML_CLOCK_LOWER
    vcc_bottom, vcc_top = zone + CML_VCC_STRAP[0], zone + CML_VCC_STRAP[1]

    # set the regions along x
    x_stage1 = 1.2
    x_follow = x_stage1 + 12 * CML_SLOT_W
    x_stage2 = x_follow + 8 * CML_SLOT_W
    stage2_w = 2 * CML_LATCH_W + 1.0
    x_end = x_stage2 + stage2_w
    width = x_end + 2.2

    # interleave the unit sources between the two nets of each group
    def sources(x0, count, nets):
        for k in range(count):
            x = x0 + CML_NPN_X + k * CML_SLOT_W
            place(cell, source, x, ys)
            bus_y = nets[k % 2]
            box(cell, "M2", x - 0.15, ys + 1.7, x + 0.15, bus_y)
            via(cell, x, bus_y, "M2", "M3")
        return x0 + CML_NPN_X, x0 + CML_NPN_X + (count - 1) * CML_SLOT_W

    spans = [
        sources(x_stage1, 12, (bus_lower, bus_upper)),
        sources(x_follow, 8, (bus_lower, bus_upper)),
        sources(x_stage2 + (stage2_w - 8 * CML_SLOT_W) / 2, 8, (bus_lower, bus_upper)),
    ]
    for first, last in spans:
        for bus_y in (bus_lower, bus_upper):
            box(cell, "M3", first - 0.15, bus_y - 0.15, last + 0.15, bus_y + 0.15)

    # run the vb bus to its port at the lower left corner
    box(cell, "M3", 0.4 - 0.15, vb_y - 0.2, spans[-1][1] - 0.5, vb_y + 0.2)
    box(cell, "M2", 0, 0, 0.8, vb_y + 0.2)
    via(cell, 0.4, vb_y, "M2", "M3")
    port(ports, "vb", "M2", 0, 0, 0.8, 1.0)

    # draw the supply straps
    box(cell, "M2", 1.3, 0, x_end, vss_top)
    port(ports, "vss", "M2", 1.3, 0, x_end, vss_top)
    box(cell, "M2", 0, vcc_bottom, x_end, vcc_top)
    port(ports, "vcc", "M2", 0, vcc_bottom, x_end, vcc_top)

    # place the latches: (cell, x, tail bus, Q5 clock bus, Q6 clock bus, stage, nets of qp qn dp dn)
    stage1_tracks = dict(g1p=track[0], g1n=track[1], h1p=track[2], h1n=track[3])
    stage2_tracks = {"ip": track[0], "qp": track[1], "in": track[2], "qn": track[3]}
    latches = [
        (latch_1, x_stage1 + 1.0, bus_lower, clock_upper, clock_lower, 1, ("g1p", "g1n", "h1n", "h1p")),
        (latch_1, x_stage1 + 1.0 + CML_LATCH_W + 2.0, bus_upper, clock_lower, clock_upper, 1,
         ("h1p", "h1n", "g1p", "g1n")),
        (latch_2, x_stage2, bus_lower, clock_upper, clock_lower, 2, ("ip", "in", "qn", "qp")),
        (latch_2, x_stage2 + CML_LATCH_W + 1.0, bus_upper, clock_lower, clock_upper, 2, ("qp", "qn", "ip", "in")),
    ]
    all_tracks = {**stage1_tracks, **stage2_tracks}
    reach = {}
    clock_reach = {}
    for latch, x0, tail_bus, clock_q5, clock_q6, stage, nets in latches:
        place(cell, latch, x0, zone)
        for node, net in zip(("qp", "qn", "dp", "dn"), nets):
            tx, ty, layer = nodes[node]
            cml_tap(cell, x0 + tx, zone + ty, layer, all_tracks[net])
            low, high = reach.get(net, (1e9, -1e9))
            reach[net] = (min(low, x0 + tx), max(high, x0 + tx))

        # bring the clock pair bases to their buses
        for (cx, cy), side, bus_y in ((nodes["cp"], -1, clock_q5), (nodes["cn"], +1, clock_q6)):
            bx = cml_clock_stub(cell, x0 + cx, zone + cy, side, bus_y)
            low, high = clock_reach.get((stage, bus_y), (1e9, -1e9))
            clock_reach[(stage, bus_y)] = (min(low, bx), max(high, bx))

        # drop the tail and the substrate taps
        tx, ty = nodes["tail"]
        cml_drop(cell, x0 + tx, zone + ty, tail_bus, "M3")
        for vx in nodes["vss"]:
            cml_drop(cell, x0 + vx, zone + 3.0, vss_top / 2, "M2")

    # Place the followers with their 600 ohm emitter resistors right after stage 1, to keep h1p and
    # h1n short. Their sources lie further right, so the resistor feet reach them on Metal4.
    follower_left = x_stage1 + 1.0 + 2 * CML_LATCH_W + 2.5
    follower_x = (follower_left + CML_NPN_X, follower_left + 3 * CML_NPN_X)
    source_reach = x_follow + CML_NPN_X - 0.15
    yt = zone + CML_Y_TOP
    for side, fx, base_net, bus_y, source_bus in (
            (-1, follower_x[0], "h1p", clock_upper, bus_lower), (+1, follower_x[1], "h1n", clock_lower, bus_upper)):
        place(cell, npn, fx, yt)
        cml_collector(cell, fx, yt)
        box(cell, "M2", fx - 0.36, yt + 1.7, fx + 0.36, vcc_bottom)
        bx = cml_base(cell, fx, yt, side, top="M3")
        cml_tap(cell, bx, yt - 1.75, "M3", stage1_tracks[base_net])
        reach[base_net] = (reach[base_net][0], bx)

        ry = zone + 2.05
        place(cell, follower_load, fx - 1.0, ry)
        cml_resistor_head(cell, fx - 1.0, ry + 4.5 + 0.28, 2.0)
        box(cell, "M2", fx - 0.25, ry + 4.78, fx + 0.25, yt - 0.785)

        # wire the emitter to the stage 2 clock bus and the resistor foot to its sources
        ex = fx - side * 0.5
        via(cell, ex, ry + 4.78, "M2", "M3")
        box(cell, "M3", ex - 0.15, bus_y, ex + 0.15, ry + 4.78)
        via(cell, ex, bus_y, "M2", "M3")
        clock_reach[(2, bus_y)] = (ex, clock_reach[(2, bus_y)][1])
        sx = fx + side * 0.5
        box(cell, "M1", sx - 0.3, ry - 0.43, sx + 0.3, ry - 0.13)
        cml_stack(cell, sx, ry - 0.28, "M1", "M4")
        land = x_follow + (1.7 if side < 0 else 0.9)
        box(cell, "M4", sx - 0.15, source_bus - 0.15, sx + 0.15, ry - 0.28)
        box(cell, "M4", sx, source_bus - 0.15, land, source_bus + 0.15)
        via(cell, land, source_bus, "M3", "M4")
        box(cell, "M3", land - 0.15, source_bus - 0.15, source_reach, source_bus + 0.15)

        # tap the substrate beside the resistor
        px = fx + side * 4.5
        place(cell, tap, px - 0.5, zone + 2.5)
        cml_stack(cell, px, zone + 3.0, "M1", "M4")
        cml_drop(cell, px, zone + 3.0, vss_top / 2, "M2")

    # Draw every Metal4 track of a group over the span of the whole group, so both sides of a pair
    # and all four output phases carry the same track length.
    for net in stage2_tracks:
        reach[net] = (reach[net][0], x_end + 1.0)
    for group in (("g1p", "g1n"), ("h1p", "h1n"), tuple(stage2_tracks)):
        low = min(reach[net][0] for net in group)
        high = max(reach[net][1] for net in group)
        for net in group:
            ty = all_tracks[net]
            box(cell, "M4", low - 0.15, ty - 0.15, high + 0.15, ty + 0.15)

    # start the stage 1 clock buses at the left edge
    for bus_y in (clock_upper, clock_lower):
        clock_reach[(1, bus_y)] = (0.15, clock_reach[(1, bus_y)][1])

    # Extend the shorter clock bus of each stage past its last base to the length of the other,
    # so both clock phases see the same wire load.
    for stage in (1, 2):
        pair = [(bus_y, clock_reach[(stage, bus_y)]) for bus_y in (clock_upper, clock_lower)]
        length = max(high - low for _, (low, high) in pair)
        for bus_y, (low, high) in pair:
            box(cell, "M2", low - 0.15, bus_y - 0.15, low + length + 0.15, bus_y + 0.15)
    port(ports, "inp", "M2", 0, clock_upper - 0.2, 0.6, clock_upper + 0.2)
    port(ports, "inn", "M2", 0, clock_lower - 0.2, 0.6, clock_lower + 0.2)

    # bring the outputs down at one x and out to the right edge on equal Metal2 stubs
    for name, ty in stage2_tracks.items():
        cml_stack(cell, x_end + 1.0, ty, "M2", "M4")
        box(cell, "M2", x_end + 0.8, ty - 0.2, width, ty + 0.2)
        port(ports, name, "M2", width - 0.6, ty - 0.2, width, ty + 0.2)
    return cell, ports


# slice rows and tracks
CONV_SLICE_W = 13.2
CONV_PITCH = 10.0
CONV_N_Y = 2.5
CONV_P_Y = 6.4
CONV_TRACK_LOW = 3.85
CONV_TRACK_MIDDLE = 4.4
CONV_TRACK_HIGH = 5.0
CONV_INP_Y = 1.55
CONV_INN_Y = 2.16
CONV_TAP_X = 5.77

# column positions of the part
CONV_VCC_STRAP = (7.7, 8.9)
CONV_VSS_LEFT = (9.3, 10.5)
CONV_BUS = {"lip": 30.0, "lqp": 30.7, "lin": 31.4, "lqn": 32.1, "nbias": 32.8}
CONV_VSS_STRAP = (33.6, 34.8)
CONV_VDD_STRAP = (35.2, 36.4)
CONV_SLICE_X = 37.0
CONV_HEIGHT = 40.0


def conv_stack(cell, x, y, bottom, top, tall=False):
    via(cell, x, y, bottom, top)

    # Widen the middle pads, because a bare 0.31 um square is below the Metal2-5 minimum area.
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low + 1, high):
        if tall:
            box(cell, METALS[level], x - 0.155, y - 0.24, x + 0.155, y + 0.24)
        else:
            box(cell, METALS[level], x - 0.24, y - 0.155, x + 0.24, y + 0.155)


def conv_mos(cell, kind, x, y, fingers, finger_w, length):
    params = dict(w=f"{fingers * finger_w:g}u", l=f"{length:g}u", ng=str(fingers))
    place(cell, dev(kind, **params), x, y)
    pitch = length + 0.38
    columns = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + length) for i in range(fingers)]
    return columns, gates


def conv_gate_bar(cell, gates, active_y, pad_x):
    # join the fingers below the diffusion
    top = active_y - 0.18
    box(cell, "GP", pad_x - 0.16, top - 0.32, gates[-1][1], top)
    poly_contact(cell, pad_x, top - 0.16)


def conv_strip(cell, x, y1, y2):
    box(cell, "M1", x - 0.08, y1, x + 0.08, y2)


def draw_conv_slice():
    cell = ly.create_cell("conv_slice")
    n_top = CONV_N_Y + 1.0
    bar_y = CONV_N_Y - 0.34
    p_bar_y = CONV_P_Y - 0.34

    # draw the rails and taps
    box(cell, "M1", 0, 0.1, 13.0, 1.1)
    box(cell, "M1", 0, 8.1, 13.0, 9.1)
    for x in (1.8, 5.3, 8.0, 10.3):
        place(cell, dev("ptap1", w="1u", l="1u"), x, 0.1)
    box(cell, "NW", 3.9, 5.7, 12.95, 9.5)
    for x in (4.5, 7.5, 10.5):
        place(cell, dev("ntap1", w="1u", l="1u"), x, 8.1)

    # place the tail
    tail, tail_gates = conv_mos(cell, "nmos", 0.8, CONV_N_Y, 4, 1.0, 0.26)
    conv_gate_bar(cell, tail_gates, CONV_N_Y, 0.55)
    box(cell, "M1", 0, bar_y - 0.13, 0.68, bar_y + 0.13)
    for x in tail[0::2]:
        conv_strip(cell, x, 1.0, CONV_N_Y + 0.1)
    for x in tail[1::2]:
        conv_strip(cell, x, n_top - 0.1, CONV_TRACK_LOW + 0.15)
        via(cell, x, CONV_TRACK_LOW, "M1", "M2")

    # interleave the input pair ABBA
    pair, pair_gates = conv_mos(cell, "nmos", 4.6, CONV_N_Y, 4, 1.0, 0.13)
    b_left, b_right = pair_gates[1][0], pair_gates[2][1]
    box(cell, "GP", b_left, bar_y - 0.16, b_right, CONV_N_Y - 0.18)
    poly_contact(cell, CONV_TAP_X, CONV_INN_Y)
    for left, right in (pair_gates[0], pair_gates[3]):
        box(cell, "GP", left, CONV_INP_Y, right, CONV_N_Y - 0.18)
        poly_contact(cell, (left + right) / 2, CONV_INP_Y)
    a_centres = [(left + right) / 2 for left, right in (pair_gates[0], pair_gates[3])]
    box(cell, "M1", a_centres[0] - 0.13, CONV_INP_Y - 0.13, a_centres[1] + 0.13, CONV_INP_Y + 0.13)
    conv_stack(cell, CONV_TAP_X, CONV_INP_Y, "M1", "M4")
    conv_stack(cell, CONV_TAP_X, CONV_INN_Y, "M1", "M4")

    # stack the mirror on the pair columns
    mirror, mirror_gates = conv_mos(cell, "pmos", 4.6, CONV_P_Y, 4, 1.0, 0.13)
    conv_gate_bar(cell, mirror_gates, CONV_P_Y, 4.35)
    box(cell, "M1", 4.22, p_bar_y - 0.13, mirror[0] + 0.08, p_bar_y + 0.13)
    for x in pair[0::2]:
        conv_strip(cell, x, n_top - 0.1, CONV_P_Y + 0.1)
    for x in pair[1::2]:
        conv_strip(cell, x, n_top - 0.1, CONV_TRACK_LOW + 0.15)
        via(cell, x, CONV_TRACK_LOW, "M1", "M2")
    for x in mirror[1::2]:
        conv_strip(cell, x, CONV_P_Y + 0.9, 8.2)
    box(cell, "M2", tail[1] - 0.155, CONV_TRACK_LOW - 0.155, pair[3] + 0.155, CONV_TRACK_LOW + 0.155)
    for x in (pair[0], pair[4]):
        via(cell, x, CONV_TRACK_MIDDLE, "M1", "M2")
    box(cell, "M2", pair[0] - 0.155, CONV_TRACK_MIDDLE - 0.155, pair[4] + 0.155, CONV_TRACK_MIDDLE + 0.155)

    # add the first inverter
    first_n, first_n_gates = conv_mos(cell, "nmos", 7.6, CONV_N_Y, 2, 1.0, 0.13)
    first_p, first_p_gates = conv_mos(cell, "pmos", 7.6, CONV_P_Y, 2, 0.75, 0.13)
    conv_gate_bar(cell, first_n_gates, CONV_N_Y, 7.35)
    conv_gate_bar(cell, first_p_gates, CONV_P_Y, 7.35)

    for x in first_n[0::2]:
        conv_strip(cell, x, 1.0, CONV_N_Y + 0.1)
    for x in first_p[0::2]:
        conv_strip(cell, x, CONV_P_Y + 0.65, 8.2)
    conv_strip(cell, first_n[1], n_top - 0.1, CONV_P_Y + 0.1)

    # Fill the 0.30 um pSD gap to the mirror, because pSD.b asks for 0.31 um.
    box(cell, "PSD", 7.0, CONV_P_Y - 0.3, 7.5, CONV_P_Y + 1.05)

    # drive it from amp
    box(cell, "M1", 7.22, bar_y - 0.13, 7.48, p_bar_y + 0.13)
    for x in (pair[2], 7.35):
        via(cell, x, CONV_TRACK_HIGH, "M1", "M2")
    box(cell, "M2", pair[2] - 0.155, CONV_TRACK_HIGH - 0.155, 7.35 + 0.155, CONV_TRACK_HIGH + 0.155)

    # add the output inverter
    second_n, second_n_gates = conv_mos(cell, "nmos", 9.7, CONV_N_Y, 3, 1.0, 0.13)
    second_p, second_p_gates = conv_mos(cell, "pmos", 9.7, CONV_P_Y, 5, 1.0, 0.13)
    conv_gate_bar(cell, second_n_gates, CONV_N_Y, 9.45)
    conv_gate_bar(cell, second_p_gates, CONV_P_Y, 9.45)
    for x in second_n[0::2]:
        conv_strip(cell, x, 1.0, CONV_N_Y + 0.1)
    for x in second_p[0::2]:
        conv_strip(cell, x, CONV_P_Y + 0.9, 8.2)

    # drive it from mid
    box(cell, "M1", 9.32, bar_y - 0.13, 9.58, p_bar_y + 0.13)
    for x in (first_n[1], 9.45):
        via(cell, x, CONV_TRACK_LOW, "M1", "M2")
    box(cell, "M2", first_n[1] - 0.155, CONV_TRACK_LOW - 0.155, 9.45 + 0.155, CONV_TRACK_LOW + 0.155)

    # bring out the output on the right edge
    for x in second_n[1::2]:
        conv_strip(cell, x, n_top - 0.1, CONV_P_Y + 0.1)
    conv_strip(cell, second_p[5], CONV_TRACK_HIGH - 0.15, CONV_P_Y + 0.1)
    for x in second_n[1::2] + [second_p[5]]:
        via(cell, x, CONV_TRACK_HIGH, "M1", "M2")
    box(cell, "M2", second_n[1] - 0.155, CONV_TRACK_HIGH - 0.2, CONV_SLICE_W, CONV_TRACK_HIGH + 0.2)
    return cell


def draw_conv_follower():
    cell = ly.create_cell("conv_follower")

    # bring the base down to the input
    place(cell, dev("npn13G2", Nx=1), 4.0, 5.0)
    box(cell, "M1", 3.6, 3.2, 4.4, 3.98)
    via(cell, 4.0, 3.35, "M1", "M2")
    box(cell, "M2", 0, 3.15, 4.155, 3.55)

    # tie the collector to vcc
    box(cell, "M1", 4.9, 6.01, CONV_VCC_STRAP[1], 6.25)
    via(cell, 8.3, 6.13, "M1", "M2", columns=2)

    # stack the divider legs
    place(cell, dev("rppd", w="0.5u", l="16.2u"), 12.0, 1.6, 270)
    place(cell, dev("rppd", w="0.5u", l="12.2u"), 16.0, 3.2, 270)
    box(cell, "M1", 28.33, 1.12, 28.63, 3.18)
    via(cell, 28.48, 2.95, "M1", "M2")
    box(cell, "M2", 28.325, 2.95, 28.635, 5.9)
    conv_stack(cell, 15.72, 2.95, "M1", "M3", tall=True)

    # ground the lower leg
    place(cell, dev("ptap1", w="1u", l="1u"), 9.4, 0.85)
    box(cell, "M1", 9.48, 1.12, 11.87, 1.58)
    via(cell, 9.9, 1.35, "M1", "M2", rows=2)

    # lift the top plate to a Metal5 island
    place(cell, dev("cmim", w="4.6u", l="4.6u"), 22.6, 3.6)
    box(cell, "M5", 20.98, 5.59, 21.60, 6.21)
    box(cell, "TV1", 21.08, 5.69, 21.50, 6.11)
    box(cell, "TM1", 20.66, 5.08, 26.86, 6.72)
    conv_stack(cell, 21.29, 5.9, "M3", "M5", tall=True)
    box(cell, "M5", 27.7, 5.55, 28.8, 6.25)
    conv_stack(cell, 28.48, 5.9, "M2", "M5", tall=True)

    # route the emitter node
    via(cell, 4.0, 5.0, "M2", "M3", columns=2, rows=2)
    wire(cell, "M3", [(4.0, 5.0), (21.29, 5.0), (21.29, 5.9)], 0.3)
    wire(cell, "M3", [(15.72, 5.0), (15.72, 2.95)], 0.3)
    return cell


def draw_conv():
    cell = ly.create_cell("fe_conv_part")
    ports = {}
    follower = draw_conv_follower()
    slice_cell = draw_conv_slice()

    # stack the followers
    for slot, (name, line) in enumerate([("qn", "lqn"), ("in", "lin"), ("qp", "lqp"), ("ip", "lip")]):
        base = slot * CONV_PITCH
        place(cell, follower, 0, base)
        port(ports, name, "M2", 0, base + 3.15, 0.6, base + 3.55)
        box(cell, "M2", 28.325, base + 5.745, CONV_BUS[line], base + 6.055)
        via(cell, CONV_BUS[line], base + 5.9, "M2", "M3")

    # Each tap line spans only its feed and its two taps, because the tap node's capacitance sets the
    # speed-up capacitor and a full-height bus tripled it.
    spans = {line: [feed] for line, feed in zip(("lqn", "lin", "lqp", "lip"), (5.9 + slot * CONV_PITCH for slot in range(4)))}
    spans["nbias"] = [0.3, CONV_HEIGHT - 0.3]

    # place the slices, ph0 on top
    taps = [("lip", "lin"), ("lqp", "lqn"), ("lin", "lip"), ("lqn", "lqp")]
    for index, (plus, minus) in enumerate(taps):
        base = (3 - index) * CONV_PITCH
        place(cell, slice_cell, CONV_SLICE_X, base)

        # tap each line from its own column
        for line, y in ((plus, CONV_INP_Y), (minus, CONV_INN_Y)):
            box(cell, "M4", CONV_BUS[line] - 0.2, base + y - 0.15, CONV_SLICE_X + CONV_TAP_X, base + y + 0.15)
            via(cell, CONV_BUS[line], base + y, "M3", "M4")
            spans[line].append(base + y)

        # feed the bias and the rails
        conv_stack(cell, CONV_BUS["nbias"], base + CONV_INN_Y, "M1", "M3")
        box(cell, "M1", CONV_BUS["nbias"] - 0.155, base + CONV_INN_Y - 0.13, CONV_SLICE_X, base + CONV_INN_Y + 0.13)
        box(cell, "M1", CONV_VSS_STRAP[0], base + 0.1, CONV_SLICE_X, base + 1.1)
        via(cell, sum(CONV_VSS_STRAP) / 2, base + 0.6, "M1", "M2", columns=2, rows=2)
        box(cell, "M1", CONV_VDD_STRAP[0], base + 8.1, CONV_SLICE_X, base + 9.1)
        via(cell, sum(CONV_VDD_STRAP) / 2, base + 8.6, "M1", "M2", columns=2, rows=2)

        right = CONV_SLICE_X + CONV_SLICE_W
        port(ports, f"ph{index}", "M2", right - 0.6, base + 4.8, right, base + 5.2)

    for line, heights in spans.items():
        x = CONV_BUS[line]
        box(cell, "M3", x - 0.2, min(heights) - 0.3, x + 0.2, max(heights) + 0.3)

    # extend the lowest vdd rail to the bias resistor
    place(cell, dev("rppd", w="0.5u", l="12u"), 11.4, 8.85, 270)
    box(cell, "M1", 23.53, 8.3, CONV_SLICE_X, 8.9)

    # diode-connect the bias reference
    bias, bias_gates = conv_mos(cell, "nmos", 11.6, 5.6, 1, 2.0, 0.26)
    left, right = bias_gates[0]
    box(cell, "GP", left, 5.05, right, 5.42)
    poly_contact(cell, (left + right) / 2, 5.05)
    box(cell, "M1", left, 4.92, bias[1] + 0.08, 5.18)
    conv_strip(cell, bias[1], 4.92, 8.8)
    box(cell, "M1", 10.97, 8.4, bias[1] + 0.08, 8.8)
    box(cell, "M1", 9.745, 6.3, bias[0] + 0.08, 6.7)
    via(cell, 9.9, 6.5, "M1", "M2", rows=2)

    # take nbias to its bus line
    via(cell, bias[1], 7.0, "M1", "M2")
    box(cell, "M2", bias[1] - 0.155, 6.845, CONV_BUS["nbias"], 7.155)
    via(cell, CONV_BUS["nbias"], 7.0, "M2", "M3")

    # run the straps to the bottom edge
    box(cell, "M2", CONV_VCC_STRAP[0], 0, CONV_VCC_STRAP[1], 3 * CONV_PITCH + 6.5)
    box(cell, "M2", CONV_VSS_LEFT[0], 0, CONV_VSS_LEFT[1], 3 * CONV_PITCH + 2.0)
    box(cell, "M2", CONV_VSS_LEFT[0], 0, CONV_VSS_STRAP[1], 0.8)
    box(cell, "M2", CONV_VSS_STRAP[0], 0, CONV_VSS_STRAP[1], CONV_HEIGHT - 0.6)
    box(cell, "M2", CONV_VDD_STRAP[0], 0, CONV_VDD_STRAP[1], CONV_HEIGHT - 0.6)
    port(ports, "vcc", "M2", CONV_VCC_STRAP[0], 0, CONV_VCC_STRAP[1], 0.6)
    port(ports, "vss", "M2", CONV_VSS_STRAP[0], 0, CONV_VSS_STRAP[1], 0.6)
    port(ports, "vdd", "M2", CONV_VDD_STRAP[0], 0, CONV_VDD_STRAP[1], 0.6)
    return cell, ports


MUX_PITCH = 10.0
MUX_INVERTER_X = 1.2
MUX_PASS_X = 3.6
MUX_BUS_X = 5.0
MUX_TRACK_X = 6.2
MUX_VSS_X = (9.4, 10.4)
MUX_VDD_X = (10.8, 11.8)
MUX_TOP = 4 * MUX_PITCH
MUX_NBL = ly.layer(32, 0)


def mux_fet(cell, kind, x, y, w, l, fingers):
    """Place a kit MOS with its active lower left corner at (x, y); return its strips, gates and top."""
    place(cell, dev(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers)), x, y)
    pitch = l + 0.38
    strips = [(x + 0.07 + k * pitch, x + 0.23 + k * pitch) for k in range(fingers + 1)]
    polys = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(fingers)]
    return strips, polys, y + w / fingers


def mux_strip(cell, strip, y1, y2):
    box(cell, "M1", strip[0], y1, strip[1], y2)


def mux_gate_join(cell, polys, y1, y2):
    for poly in polys:
        box(cell, "GP", poly[0], y1 - 0.1, poly[1], y2 + 0.1)


def mux_buried_layer(cell, x1, y1, x2, y2):
    """The deck grows nBuLay under every well wider than 3 um, and each ntap1 draws its own square. Cover
    both with one rectangle to avoid the notches that fail NBL.a and NBL.b."""
    cell.shapes(MUX_NBL).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def mux_slice():
    cell = ly.create_cell("fe_mux_slice")
    ax, bx = MUX_INVERTER_X, MUX_PASS_X
    ab, pb = 2.0, 4.2
    low, high = 1.6, 6.65

    # draw the select inverter, drains outside
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", ax, ab, 3.0, 0.13, 2)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", ax, pb, 3.0, 0.13, 2)
    mux_gate_join(cell, n_polys, n_top, pb)
    for poly in n_polys:
        box(cell, "GP", poly[0], low - 0.16, poly[1], ab - 0.1)
    box(cell, "GP", n_polys[0][0], low - 0.16, ax + 1.6, low + 0.16)
    poly_contact(cell, ax + 1.6, low)
    via(cell, ax + 1.6, low, "M1", "M2")
    mux_strip(cell, n_strips[0], ab, p_top)
    mux_strip(cell, n_strips[2], ab, high + 0.13)
    middle = (n_top + pb) / 2
    box(cell, "M1", n_strips[0][0], middle - 0.13, n_strips[2][1], middle + 0.13)
    mux_strip(cell, n_strips[1], 0.5, ab)
    mux_strip(cell, p_strips[1], p_top, 7.5)

    # draw the pass gate
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", bx, ab, 1.0, 0.13, 1)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", bx, pb, 2.0, 0.13, 1)
    gate_x = (n_polys[0][0] + n_polys[0][1]) / 2
    box(cell, "GP", n_polys[0][0], low, n_polys[0][1], ab - 0.1)
    poly_contact(cell, gate_x, low)
    box(cell, "GP", p_polys[0][0], p_top + 0.1, p_polys[0][1], high)
    poly_contact(cell, gate_x, high)
    mux_strip(cell, n_strips[0], ab, p_top)
    mux_strip(cell, n_strips[1], ab, p_top)

    # wire both gates of the pass gate
    box(cell, "M1", ax + 1.47, low - 0.13, gate_x + 0.13, low + 0.13)
    box(cell, "M1", ax + 1.09, high - 0.13, gate_x + 0.13, high + 0.13)

    # bring the phase in and mux out
    box(cell, "M2", 0, 4.8, bx + 0.305, 5.2)
    via(cell, bx + 0.15, 5.0, "M1", "M2")
    via(cell, bx + 0.66, 5.6, "M1", "M2")
    box(cell, "M2", bx + 0.505, 5.45, MUX_BUS_X + 0.155, 5.75)
    via(cell, MUX_BUS_X, 5.6, "M2", "M3")

    # tie the substrate to vss
    for x in (ax - 0.1, bx - 0.1, 6.2, 8.6):
        place(cell, dev("ptap1", w="1u", l="1u"), x, 0.2)
    box(cell, "M1", ax - 0.4, 0.2, MUX_VSS_X[1], 1.2)
    via(cell, sum(MUX_VSS_X) / 2, 0.7, "M1", "M2", 2, 2)

    # tie the well to vdd
    for x in (ax - 0.1, bx - 0.1):
        place(cell, dev("ntap1", w="1u", l="1u"), x, 7.0)
    box(cell, "NW", ax - 0.4, 3.89, bx + 1.3, 8.3)
    mux_buried_layer(cell, ax - 0.34, 4.89, bx + 1.14, 8.24)
    box(cell, "M1", ax - 0.4, 7.0, MUX_VDD_X[1], 8.0)
    via(cell, sum(MUX_VDD_X) / 2, 7.5, "M1", "M2", 2, 2)
    return cell, (ax + 1.6, low)


def mux_filter(cell, x0, y0):
    """Draw the delay pair, Muller element, driver and keeper as one row; return where f4 leaves."""
    ab, pb = y0 + 2.0, y0 + 5.0
    gap, low = y0 + 4.5, y0 + 1.6
    vss_top, vdd_bottom = y0 + 1.2, y0 + 8.6
    x1, x2, x3, x4, x5 = x0, x0 + 1.6, x0 + 3.2, x0 + 5.3, x0 + 7.4
    f4_y = y0 + 6.5

    # draw the first delay inverter
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", x1, ab, 0.74, 0.13, 1)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", x1, pb, 1.12, 0.13, 1)
    mux_gate_join(cell, n_polys, n_top, pb)
    box(cell, "GP", n_polys[0][0], low - 0.16, n_polys[0][1], ab - 0.1)
    box(cell, "GP", n_polys[0][0], low - 0.16, x1 + 1.0, low + 0.16)
    poly_contact(cell, x1 + 1.0, low)
    via(cell, x1 + 1.0, low, "M1", "M2")
    mux_strip(cell, n_strips[0], vss_top - 0.2, ab)
    mux_strip(cell, p_strips[0], p_top, vdd_bottom + 0.2)
    mux_strip(cell, n_strips[1], ab, p_top)
    box(cell, "M1", n_strips[1][0], gap - 0.13, x2 - 0.17, gap + 0.13)

    # draw the second delay inverter
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", x2, ab, 1.0, 0.13, 1)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", x2, pb, 1.5, 0.13, 1)
    mux_gate_join(cell, n_polys, n_top, pb)
    box(cell, "GP", x2 - 0.46, gap - 0.16, n_polys[0][1], gap + 0.16)
    poly_contact(cell, x2 - 0.3, gap)
    mux_strip(cell, n_strips[0], vss_top - 0.2, ab)
    mux_strip(cell, p_strips[0], p_top, vdd_bottom + 0.2)
    mux_strip(cell, n_strips[1], ab, p_top)
    box(cell, "M1", n_strips[1][0], gap - 0.13, x3 - 0.17, gap + 0.13)

    # draw the Muller element as stacked fingers
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", x3, ab, 4.0, 0.13, 2)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", x3, pb, 6.0, 0.13, 2)
    mux_gate_join(cell, n_polys, n_top, pb)
    box(cell, "GP", x3 - 0.46, gap - 0.16, n_polys[0][1], gap + 0.16)
    poly_contact(cell, x3 - 0.3, gap)
    mux_x = (n_polys[1][0] + n_polys[1][1]) / 2
    box(cell, "GP", n_polys[1][0], low, n_polys[1][1], ab - 0.1)
    poly_contact(cell, mux_x, low)
    via(cell, mux_x, low, "M1", "M2")
    mux_strip(cell, n_strips[0], vss_top - 0.2, ab)
    mux_strip(cell, p_strips[0], p_top, vdd_bottom + 0.2)
    mux_strip(cell, n_strips[2], ab, p_top)
    box(cell, "M1", n_strips[2][0], gap - 0.13, x4 - 0.17, gap + 0.13)
    z_left = (n_strips[2][0] + n_strips[2][1]) / 2
    via(cell, z_left, gap, "M1", "M2")

    # draw the output driver, drain in the middle
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", x4, ab, 4.0, 0.13, 2)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", x4, pb, 6.0, 0.13, 2)
    mux_gate_join(cell, n_polys, n_top, pb)
    box(cell, "GP", x4 - 0.46, gap - 0.16, n_polys[1][1], gap + 0.16)
    poly_contact(cell, x4 - 0.3, gap)
    for strip in (n_strips[0], n_strips[2]):
        mux_strip(cell, strip, vss_top - 0.2, ab)
    for strip in (p_strips[0], p_strips[2]):
        mux_strip(cell, strip, p_top, vdd_bottom + 0.2)
    mux_strip(cell, n_strips[1], ab, p_top)
    box(cell, "M1", n_strips[1][0], gap - 0.13, x5 - 0.17, gap + 0.13)
    f4_x = (n_strips[1][0] + n_strips[1][1]) / 2
    via(cell, f4_x, f4_y, "M1", "M2")

    # draw the keeper
    n_strips, n_polys, n_top = mux_fet(cell, "nmos", x5, ab, 0.3, 0.5, 1)
    p_strips, p_polys, p_top = mux_fet(cell, "pmos", x5, pb, 0.3, 0.5, 1)
    mux_gate_join(cell, n_polys, n_top, pb)
    box(cell, "GP", x5 - 0.46, gap - 0.16, n_polys[0][0] + 0.16, gap + 0.16)
    poly_contact(cell, x5 - 0.3, gap)
    mux_strip(cell, n_strips[0], vss_top - 0.2, ab)
    mux_strip(cell, p_strips[0], p_top, vdd_bottom + 0.2)
    mux_strip(cell, n_strips[1], ab, p_top)
    z_right = (n_strips[1][0] + n_strips[1][1]) / 2
    via(cell, z_right, gap, "M1", "M2")
    box(cell, "M2", z_left - 0.155, gap - 0.15, z_right + 0.155, gap + 0.15)

    # carry mux over the tracks and straps
    drop = x0 - 0.6
    via(cell, MUX_BUS_X, low, "M3", "M4")
    box(cell, "M4", MUX_BUS_X - 0.155, low - 0.15, drop + 0.155, low + 0.15)
    via(cell, drop, low, "M2", "M4")
    box(cell, "M3", drop - 0.155, low - 0.25, drop + 0.155, low + 0.25)
    box(cell, "M2", drop - 0.155, low - 0.15, mux_x + 0.155, low + 0.15)

    # tie the substrate to vss
    right = x5 + 1.6
    for x in (x1 - 0.7, x2 + 0.4, x4 - 0.3, x5):
        place(cell, dev("ptap1", w="1u", l="1u"), x, y0 + 0.2)
    box(cell, "M1", MUX_VSS_X[0], y0 + 0.2, right, vss_top)
    via(cell, sum(MUX_VSS_X) / 2, y0 + 0.7, "M1", "M2", 2, 2)

    # tie the well to vdd
    for x in (x1 - 0.4, x3, x4, x5):
        place(cell, dev("ntap1", w="1u", l="1u"), x, y0 + 8.6)
    box(cell, "NW", x1 - 0.7, y0 + 4.69, right + 0.2, y0 + 9.9)
    mux_buried_layer(cell, x1 - 0.64, y0 + 5.69, x5 + 1.24, y0 + 9.84)
    box(cell, "M1", MUX_VDD_X[0], vdd_bottom, right, y0 + 9.6)
    via(cell, sum(MUX_VDD_X) / 2, y0 + 9.1, "M1", "M2", 2, 2)
    return f4_x, f4_y, right


def draw_mux():
    cell = ly.create_cell("fe_mux_block")
    ports = {}

    # stack four equal slices, ph3 at the bottom
    slice_cell, (sel_x, sel_y) = mux_slice()
    for index in range(4):
        phase = 3 - index
        y = index * MUX_PITCH
        place(cell, slice_cell, 0, y)
        port(ports, f"ph{phase}", "M2", 0, y + 4.8, 0.4, y + 5.2)

        # Run each select down its own track. Neighbouring tracks carry selects that switch together in
        # opposite directions, so they alternate between Metal3 and Metal5 to keep their coupling small.
        track = MUX_TRACK_X + 0.8 * index
        layer = "M3" if index % 2 else "M5"
        box(cell, "M2", track - 0.155, y + sel_y - 0.15, sel_x, y + sel_y + 0.15)
        box(cell, layer, track - 0.15, 0.25, track + 0.15, y + sel_y)
        for height in (y + sel_y, 0.25):
            via(cell, track, height, "M2", layer)
            if layer == "M5":
                box(cell, "M3", track - 0.2, height - 0.2, track + 0.2, height + 0.2)
                box(cell, "M4", track - 0.2, height - 0.2, track + 0.2, height + 0.2)
        box(cell, "M2", track - 0.2, 0, track + 0.2, 0.45)
        port(ports, f"sel{phase}", "M2", track - 0.2, 0, track + 0.2, 0.45)

    # join the pass gates on the mux bus
    box(cell, "M3", MUX_BUS_X - 0.15, 5.6, MUX_BUS_X + 0.15, 3 * MUX_PITCH + 5.6)

    # place the filter row at mid height
    f4_x, f4_y, right = mux_filter(cell, 13.0, 15.0)
    edge = right + 0.6
    box(cell, "M2", f4_x - 0.155, f4_y - 0.15, edge, f4_y + 0.15)
    box(cell, "M2", edge - 0.4, f4_y - 0.2, edge, f4_y + 0.2)
    port(ports, "f4", "M2", edge - 0.4, f4_y - 0.2, edge, f4_y + 0.2)

    # run the supply straps edge to edge
    box(cell, "M2", MUX_VSS_X[0], 0, MUX_VSS_X[1], MUX_TOP)
    box(cell, "M2", MUX_VDD_X[0], 0, MUX_VDD_X[1], MUX_TOP)
    port(ports, "vss", "M2", MUX_VSS_X[0], MUX_TOP - 1.0, MUX_VSS_X[1], MUX_TOP)
    port(ports, "vdd", "M2", MUX_VDD_X[0], MUX_TOP - 1.0, MUX_VDD_X[1], MUX_TOP)
    return cell, ports


# top-level straps below the parts: (layer, bottom, top)
STRAPS = {"vss": ("M3", -7.0, -5.5), "vdd": ("M4", -9.0, -7.5), "vcc": ("M5", -11.0, -9.5)}
CHANNEL = 9.5      # routing channel between the CML part and the converters
PHASE_GAP = 3.0    # converters to multiplexer


def shifted(ports, dx, dy):
    return {name: (layer, area.moved(dx, dy)) for name, (layer, area) in ports.items()}


def drop(cell, area, strap, columns=2):
    """Extend a Metal2 port at a part's bottom edge down to its strap and via onto it."""
    layer, low, high = STRAPS[strap]
    box(cell, "M2", area.left, (low + high) / 2 - 0.4, area.right, area.bottom)
    count = max(1, min(columns, int((area.width() - 0.31) / 0.41) + 1))
    via(cell, area.center().x, (low + high) / 2, "M2", layer, columns=count)


def route_pair(cell, start, end, columns, excursion=0.0):
    """Join two Metal2 ports facing each other across the channel: Metal2 runs and Metal3 columns. An
    excursion takes the wire past its end height and back, to lengthen it."""
    (_, a), (_, b) = start, end
    y0, y1 = a.center().y, b.center().y
    x0, x1 = a.right, b.left
    if excursion == 0.0:
        xc = columns[0]
        box(cell, "M2", x0, y0 - 0.2, xc + 0.2, y0 + 0.2)
        box(cell, "M3", xc - 0.2, min(y0, y1) - 0.2, xc + 0.2, max(y0, y1) + 0.2)
        box(cell, "M2", xc - 0.2, y1 - 0.2, x1, y1 + 0.2)
        via(cell, xc, y0, "M2", "M3")
        via(cell, xc, y1, "M2", "M3")
        return abs(x1 - x0) + abs(y1 - y0)
    xa, xb = columns
    turn = y1 + excursion
    box(cell, "M2", x0, y0 - 0.2, xa + 0.2, y0 + 0.2)
    box(cell, "M3", xa - 0.2, min(y0, turn) - 0.2, xa + 0.2, max(y0, turn) + 0.2)
    box(cell, "M2", xa - 0.2, turn - 0.2, xb + 0.2, turn + 0.2)
    box(cell, "M3", xb - 0.2, min(turn, y1) - 0.2, xb + 0.2, max(turn, y1) + 0.2)
    box(cell, "M2", xb - 0.2, y1 - 0.2, x1, y1 + 0.2)
    for x, y in ((xa, y0), (xa, turn), (xb, turn), (xb, y1)):
        via(cell, x, y, "M2", "M3")
    return abs(x1 - x0) + abs(turn - y0) + abs(turn - y1)


def draw_top(name):
    cml, cml_ports = draw_cml()
    conv, conv_ports = draw_conv()
    mux, mux_ports = draw_mux()
    top = ly.create_cell(name)

    # parts in signal order, the CML outputs centred on the converter inputs
    cml_box, conv_box, mux_box = cml.dbbox(), conv.dbbox(), mux.dbbox()
    outputs = [cml_ports[n][1].center().y for n in ("ip", "qp", "in", "qn")]
    inputs = [conv_ports[n][1].center().y for n in ("ip", "qp", "in", "qn")]
    cml_y = round(sum(inputs) / 4 - sum(outputs) / 4, 2)
    conv_x = round(cml_box.width() + CHANNEL, 2)
    mux_x = round(conv_x + conv_box.width() + PHASE_GAP, 2)
    place(top, cml, 0, cml_y)
    place(top, conv, conv_x, 0)
    place(top, mux, mux_x, 0)
    cml_ports = shifted(cml_ports, 0, cml_y)
    conv_ports = shifted(conv_ports, conv_x, 0)
    mux_ports = shifted(mux_ports, mux_x, 0)

    # quadrature outputs to the converters, all four of one length
    edge = cml_box.width()
    heights = [(cml_ports[n][1].center().y, conv_ports[n][1].center().y) for n in ("ip", "qp", "in", "qn")]
    longest = max(abs(y1 - y0) for y0, y1 in heights)
    lengths = {}
    column = edge + 1.0
    for signal, (y0, y1) in zip(("ip", "qp", "in", "qn"), heights):
        spare = longest - abs(y1 - y0)
        if spare < 0.01:
            lengths[signal] = route_pair(top, cml_ports[signal], conv_ports[signal], [column])
            column += 1.2
        else:
            sign = 1.0 if y1 > y0 else -1.0
            lengths[signal] = route_pair(top, cml_ports[signal], conv_ports[signal], [column, column + 1.2],
                                         excursion=sign * spare / 2)
            column += 2.4
    if column > conv_x - 0.5:
        raise RuntimeError(f"the channel is too narrow for the quadrature wires: {column:.2f} um > {conv_x - 0.5:.2f} um")

    # phases straight across to the multiplexer
    for phase in range(4):
        _, a = conv_ports[f"ph{phase}"]
        _, b = mux_ports[f"ph{phase}"]
        pin(top, "M2", f"ph{phase}", a.right, a.bottom, b.left, a.top)

    # straps under the parts
    right = mux_x + mux_box.width()
    for strap, (layer, low, high) in STRAPS.items():
        box(top, layer, -3.0, low, right, high)
        pin(top, layer, strap, right - 2.0, low, right, high)

    # supplies down to their straps
    _, vss = cml_ports["vss"]
    for x in range(6, int(vss.right) - 4, 12):
        drop(top, pya.DBox(x, vss.bottom, x + 1.2, vss.top), "vss")
    for part in (conv_ports, mux_ports):
        drop(top, part["vss"][1], "vss")
        drop(top, part["vdd"][1], "vdd")
    drop(top, conv_ports["vcc"][1], "vcc")

    # CML vcc to its strap around the input side
    _, vcc = cml_ports["vcc"]
    box(top, "M2", -3.0, vcc.bottom, vcc.left + 1.0, vcc.top)
    via(top, -1.75, vcc.center().y, "M2", "M5", columns=2, rows=2)
    box(top, "M5", -3.0, STRAPS["vcc"][1], -0.5, vcc.top)

    # label the inputs and the bias
    for signal in ("inp", "inn", "vb"):
        _, area = cml_ports[signal]
        pin(top, "M2", signal, area.left, area.bottom, area.right, area.top)
    # Label the selects where they enter the multiplexer, because four parallel runs to the edge would
    # couple selects that switch together.
    for phase in range(4):
        _, area = mux_ports[f"sel{phase}"]
        pin(top, "M2", f"sel{phase}", area.left, area.bottom, area.right, area.top)
    _, area = mux_ports["f4"]
    pin(top, "M2", "f4", area.left, area.bottom, area.right, area.top)
    print("quadrature wire lengths (um): " + ", ".join(f"{k} {v:.2f}" for k, v in lengths.items()))
    return top


def plot(gds, png):
    """Render the drawn block with the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image_with_options(png, 1600, 340, 0, 0, 0, pya.DBox(), False)


if __name__ == "__main__":
    draw_top("div_frontend")
    ly.write(out)  # noqa: F821 (out comes from -rd)
    print(f"wrote {out}")  # noqa: F821
    if "png" in globals():
        plot(out, png)  # noqa: F821
        print(f"wrote {png}")  # noqa: F821
