# lanebuf: the lane clock buffer, drawn from the kit's PCells
import pya

W = 58.0
H = 35.0
MIDDLE = W / 2

CUT = 0.19          # Via1 to Via4
PIN_WIDTH = 0.6
WIRE = 0.4          # Metal3 verticals
BUS = 0.26          # Metal2 buses and gate lines

# gate contacts sit this far outside the diffusion, their Metal2 lines beyond them
CONTACT = 0.45
LINE = 0.35
LINE_PITCH = 0.5


def _um(value):
    return f"{round(value, 3):g}u"


def cut(k, cell, layer, x, y, size=CUT):
    h = size / 2
    k.box(cell, layer, x - h, y - h, x + h, y + h)


def via12(k, cell, x, y, pads=True):
    cut(k, cell, "Via1", x, y)
    if pads:
        k.box(cell, "Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        k.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via23(k, cell, x, y):
    cut(k, cell, "Via2", x, y)


def via35(k, cell, x, y):
    # the Metal4 pad here is the only Metal4 in the cell
    cut(k, cell, "Via3", x, y)
    cut(k, cell, "Via4", x, y)
    for layer in ("Metal3", "Metal4"):
        k.box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(k, cell, x, y1, y2, width=WIRE):
    k.box(cell, "Metal3", x - width / 2, y1, x + width / 2, y2)


def hbus(k, cell, x1, x2, y):
    # short stubs still meet the Metal2 minimum area
    if x2 - x1 < 0.8:
        mid = (x1 + x2) / 2
        x1, x2 = mid - 0.4, mid + 0.4
    k.box(cell, "Metal2", x1, y - BUS / 2, x2, y + BUS / 2)


def top_metal(k, cell, layer, x1, y1, x2, y2):
    cell.shapes(k.ly.layer(*layer)).insert(
        pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


class Row:
    """A multi-finger PCell with its gate contacts and its source/drain buses on Metal2.

    gates and stripes name the net of every finger and every source/drain stripe. contacts
    lists (y, {net: line y}) for each contact row; buses maps a net to its bus y, and reach
    stretches a bus (or a gate line, keyed ("gate", net)) to a given x1 or x2.
    """

    def __init__(self, k, cell, kind, finger, length, x, y, gates, stripes, contacts, buses,
                 down=None, reach=None):
        ng = len(gates)
        self.pitch = length + 0.38
        self.x, self.length = x, length
        self.x2 = x + ng * self.pitch + 0.3
        self.top = y + finger
        k.put(cell, k.pcell(kind, w=_um(finger * ng), l=_um(length), ng=ng), x, y)
        reach = reach or {}

        # gates
        for contact_y, lines in contacts:
            edge = self.top if contact_y > self.top else y
            pad = max(length, 0.3) / 2
            for i, net in enumerate(gates):
                fx = self.finger_x(i)
                k.box(cell, "GatPoly", fx - length / 2, edge, fx + length / 2, contact_y)
                k.box(cell, "GatPoly", fx - pad, contact_y - 0.15, fx + pad, contact_y + 0.15)
                cut(k, cell, "Cont", fx, contact_y, 0.16)
                line = lines[net]
                k.box(cell, "Metal1", fx - 0.13, min(contact_y - 0.13, line - 0.145),
                      fx + 0.13, max(contact_y + 0.13, line + 0.145))
                cut(k, cell, "Via1", fx, line)
            for net, line in lines.items():
                xs = [self.finger_x(i) for i, g in enumerate(gates) if g == net]
                self._bus(k, cell, xs, line, reach.get(("gate", net)), 0.3)

        # sources and drains
        down = down or {}
        for i, net in enumerate(stripes):
            sx = self.stripe_x(i)
            if net in down:
                k.box(cell, "Metal1", sx - 0.08, down[net], sx + 0.08, y + 0.1)
            if net in buses:
                by = buses[net]
                k.box(cell, "Metal1", sx - 0.105, by - 0.145, sx + 0.105, by + 0.145)
                cut(k, cell, "Via1", sx, by)
        for net, by in buses.items():
            xs = [self.stripe_x(i) for i, s in enumerate(stripes) if s == net]
            self._bus(k, cell, xs, by, reach.get(net), 0.2)

    @staticmethod
    def _bus(k, cell, xs, y, extra, margin):
        if not xs:
            return
        x1, x2 = min(xs) - margin, max(xs) + margin
        if extra and extra[0] is not None:
            x1 = min(x1, extra[0])
        if extra and extra[1] is not None:
            x2 = max(x2, extra[1])
        hbus(k, cell, x1, x2, y)

    def finger_x(self, i):
        return self.x + 0.34 + i * self.pitch + self.length / 2

    def stripe_x(self, i):
        return self.x + 0.15 + i * self.pitch


def draw(k, labels=False):
    c = k.ly.create_cell("lanebuf")

    # rails and their ties
    for y1 in (0.0, H - 2.0):
        k.box(c, "Metal1", 0, y1, W, y1 + 2.0)
        k.box(c, "Metal2", 0, y1, W, y1 + 2.0)
        for i in range(int((W - 0.7) / 0.6) + 1):
            cut(k, c, "Via1", 0.4 + i * 0.6, y1 + 0.5)
            cut(k, c, "Via1", 0.4 + i * 0.6, y1 + 1.5)
    k.put(c, k.pcell("ptap1", w=_um(W - 2.6), l="1u"), 1.3, 0.5)
    k.put(c, k.pcell("ntap1", w=_um(W - 3.0), l="1u"), 1.5, H - 1.5)

    # tail: three rows of twelve 4 um fingers, gates contacted in the gaps between rows
    tail_x = 2.3
    tail = ["vss", "t"] * 6 + ["vss"]
    tail_y = [2.6 + i * (4.0 + CONTACT + 0.7) for i in range(3)]
    gaps = [(y + 4.0 + CONTACT, {"ibias": y + 4.0 + CONTACT + LINE}) for y in tail_y[:2]]
    pair_width = 6 * 0.64 + 0.3
    pair_x = MIDDLE - pair_width / 2
    t_x = pair_x - 2.0
    vss_left = 1.6
    Row(k, c, "nmos", 4.0, 2.0, tail_x, tail_y[0], ["ibias"] * 12, tail, gaps[:1],
        {"t": tail_y[0] + 3.0}, down={"vss": 2.0})
    Row(k, c, "nmos", 4.0, 2.0, tail_x, tail_y[1], ["ibias"] * 12, tail, gaps,
        {"vss": tail_y[1] + 1.0, "t": tail_y[1] + 3.0}, reach={"vss": (vss_left - 0.2, None)})
    top_row = Row(k, c, "nmos", 4.0, 2.0, tail_x, tail_y[2], ["ibias"] * 12, tail, gaps[1:],
                  {"vss": tail_y[2] + 1.0, "t": tail_y[2] + 3.0})

    # bias diode in the middle row, same orientation, on the tail's gate line
    bias_x = top_row.x2 + 1.0
    bias = Row(k, c, "nmos", 4.0, 2.0, bias_x, tail_y[1], ["ibias"] * 2, ["vss", "ibias", "vss"],
               gaps[:1], {"vss": tail_y[1] + 1.0, "ibias": tail_y[1] + 3.0},
               reach={"vss": (tail_x, None), ("gate", "ibias"): (tail_x, None)})
    ibias_x = bias.stripe_x(1)

    # substrate tie for the pair, off the end of the top tail row
    tie_x = top_row.x2 + 0.84
    k.put(c, k.pcell("ptap1", w="1u", l="4u"), tie_x, tail_y[2])
    via12(k, c, tie_x + 0.5, tail_y[2] + 1.0, pads=False)
    hbus(k, c, vss_left - 0.2, tie_x + 0.7, tail_y[2] + 1.0)

    vertical(k, c, vss_left, 0.5, tail_y[2] + 1.2)
    for y in (1.0, tail_y[1] + 1.0, tail_y[2] + 1.0):
        via23(k, c, vss_left, y)
    vertical(k, c, ibias_x, 0.0, tail_y[1] + 3.2, PIN_WIDTH)
    for y in (gaps[0][1]["ibias"], tail_y[1] + 3.0):
        via23(k, c, ibias_x, y)

    # input pair
    # Two rows of six 1.5 um fingers, the upper the mirror image of the lower, so both halves
    # share one centroid and the pattern is symmetric about MIDDLE with inp and inn exchanged.
    # Every source stripe serves one finger of each half, so the drop along t is common.
    x_x = pair_x - 1.0
    a_x = pair_x + pair_width + 1.0
    inn_x, inp_x = MIDDLE - 1.0, MIDDLE + 1.0
    p1 = tail_y[2] + 4.0 + 1.8     # gate pads clear of the tail stripes
    p2 = p1 + 1.5 + 0.6
    lower = ["inn", "inp", "inp", "inn", "inn", "inp"]
    p1_contact = p1 - CONTACT
    p2_contact = p2 + 1.5 + CONTACT
    p1_lines = {"inn": p1_contact - LINE, "inp": p1_contact - LINE - LINE_PITCH}
    p2_lines = {"inp": p2_contact + LINE, "inn": p2_contact + LINE + LINE_PITCH}
    reach = {"x": (x_x - 0.2, None), "t": (t_x - 0.2, None), "a": (None, a_x + 0.2)}
    Row(k, c, "nmos", 1.5, 0.26, pair_x, p1, lower, ["x", "t", "a", "t", "x", "t", "a"],
        [(p1_contact, p1_lines)], {"x": p1 + 0.25, "t": p1 + 0.75, "a": p1 + 1.25}, reach=reach)
    Row(k, c, "nmos", 1.5, 0.26, pair_x, p2, lower[::-1], ["a", "t", "x", "t", "a", "t", "x"],
        [(p2_contact, p2_lines)], {"x": p2 + 0.25, "t": p2 + 0.75, "a": p2 + 1.25}, reach=reach)

    # pair dummies, one per row end, joined across the row gap
    dummy = k.pcell("nmos", w="1.5u", l="0.26u", ng=1)
    gap = (p1 + 1.5 + p2) / 2
    left, right = pair_x - 1.24, pair_x + pair_width + 0.3
    for dx, bottom in ((left, p1_lines["inn"] - 0.15), (right, tail_y[2] + 3.4)):
        for dy in (p1, p2):
            k.put(c, dummy, dx, dy)
        k.box(c, "GatPoly", dx + 0.34, p1 + 1.5, dx + 0.6, p2)
        k.box(c, "GatPoly", dx + 0.32, gap - 0.15, dx + 0.62, gap + 0.15)
        cut(k, c, "Cont", dx + 0.47, gap, 0.16)
        k.box(c, "Metal1", dx + 0.07, bottom, dx + 0.87, p2 + 1.5)
    # right ones down to the substrate tie, left ones to the tail's vss bus
    k.box(c, "Metal1", right + 0.07, tail_y[2] + 3.4, tie_x + 0.92, tail_y[2] + 3.97)
    vss_drop = t_x - 1.0
    via12(k, c, left + 0.47, p1_lines["inn"], pads=False)
    hbus(k, c, vss_drop - 0.2, left + 0.67, p1_lines["inn"])
    vertical(k, c, vss_drop, tail_y[2] + 0.8, p1_lines["inn"] + 0.2)
    for y in (tail_y[2] + 1.0, p1_lines["inn"]):
        via23(k, c, vss_drop, y)

    # input routes, mirror images of equal length down to the lowest gate line
    low = p1_lines["inp"] - 0.2
    for net, x in (("inn", inn_x), ("inp", inp_x)):
        vertical(k, c, x, low, H, PIN_WIDTH)
        via23(k, c, x, p1_lines[net])
        via23(k, c, x, p2_lines[net])

    vertical(k, c, t_x, tail_y[0] + 2.8, p2 + 0.95)
    for y in (tail_y[0] + 3.0, tail_y[1] + 3.0, tail_y[2] + 3.0, p1 + 0.75, p2 + 0.75):
        via23(k, c, t_x, y)

    # mirror load: the pair's pattern again, every gate on x through one shared contact row
    q1 = p2_lines["inn"] + 0.5
    q_contact = q1 + 3.0 + CONTACT
    q_line = {"x": q_contact + LINE}
    q2 = q_contact + 0.7
    vdd_mid = a_x + 1.0
    reach = {"x": (x_x - 0.2, None), "a": (None, a_x + 0.2), "vdd": (None, vdd_mid + 0.2),
             ("gate", "x"): (x_x - 0.2, None)}
    Row(k, c, "pmos", 3.0, 0.26, pair_x, q1, ["x"] * 6, ["x", "vdd", "a", "vdd", "x", "vdd", "a"],
        [(q_contact, q_line)], {"x": q1 + 0.5, "vdd": q1 + 1.5, "a": q1 + 2.5}, reach=reach)
    Row(k, c, "pmos", 3.0, 0.26, pair_x, q2, ["x"] * 6, ["a", "vdd", "x", "vdd", "a", "vdd", "x"],
        [(q_contact, q_line)], {"x": q2 + 0.5, "vdd": q2 + 1.5, "a": q2 + 2.5}, reach=reach)
    k.box(c, "NWell", pair_x - 0.31, q1 - 0.31, pair_x + pair_width + 0.31, H - 0.26)

    vertical(k, c, x_x, p1 + 0.05, q2 + 0.7)
    for y in (p1 + 0.25, p2 + 0.25, q1 + 0.5, q_line["x"], q2 + 0.5):
        via23(k, c, x_x, y)
    vertical(k, c, a_x, p1 + 1.05, q2 + 2.7)
    for y in (p1 + 1.25, p2 + 1.25, q1 + 2.5, q2 + 2.5):
        via23(k, c, a_x, y)
    vertical(k, c, vdd_mid, q1 + 1.3, H - 0.5)
    for y in (q1 + 1.5, q2 + 1.5, H - 1.0):
        via23(k, c, vdd_mid, y)

    # edge path
    # The driver sits on the vss rail beside out. Its pmos row shares the driver's gate
    # contacts, and the predriver and inverter rows share theirs above it.
    x0 = bias.x2 + 1.18
    col = 0.51
    r1, r2 = 2.6, 5.0
    tie_y = r2 + 1.3 + 0.35
    r3 = tie_y + 1.35
    c12, c34 = r1 + 1.25 + CONTACT, r3 + 1.5 + CONTACT
    l12, l34 = c12 + LINE, c34 + LINE
    r4 = c34 + 0.7
    out_x, d_x, b_x = x0 + 4.2, x0 + 6.5, x0 + 8.7
    vss_right = x0 - 0.6
    vdd_right = W - 1.3
    inverter_x = x0 + 18 * col

    # driver
    Row(k, c, "nmos", 1.25, 0.13, x0, r1, ["d"] * 16, ["vss", "out"] * 8 + ["vss"],
        [(c12, {"d": l12})], {"out": r1 + 0.65}, down={"vss": 2.0})
    # two PCells of 16 fingers on one diffusion, abutted on a shared vdd stripe
    driver_p = ["vdd", "out"] * 16 + ["vdd"]
    Row(k, c, "pmos", 1.3, 0.13, x0, r2, ["d"] * 16, driver_p[:17], [(c12, {"d": l12})],
        {"vdd": r2 + 0.35, "out": r2 + 0.95})
    Row(k, c, "pmos", 1.3, 0.13, x0 + 16 * col, r2, ["d"] * 16, driver_p[16:], [(c12, {"d": l12})],
        {"vdd": r2 + 0.35, "out": r2 + 0.95},
        reach={"vdd": (None, vdd_right + 0.2), "out": (x0 + 7.6, None)})

    # predriver and self-biased inverter
    Row(k, c, "pmos", 1.5, 0.13, x0, r3, ["b"] * 16, ["vdd", "d"] * 8 + ["vdd"],
        [(c34, {"b": l34})], {"vdd": r3 + 0.35, "d": r3 + 1.15},
        reach={("gate", "b"): (None, b_x + 0.25), "vdd": (None, vdd_right + 0.2)})
    inverter_p = Row(k, c, "pmos", 1.5, 0.13, inverter_x, r3, ["xa"] * 16,
                     ["vdd", "b"] * 8 + ["vdd"], [(c34, {"xa": l34})],
                     {"vdd": r3 + 0.35, "b": r3 + 1.15},
                     reach={"b": (b_x - 0.2, None), "vdd": (None, vdd_right + 0.2)})
    Row(k, c, "nmos", 1.5, 0.13, x0, r4, ["b"] * 8, ["vss", "d"] * 4 + ["vss"],
        [(c34, {"b": l34})], {"vss": r4 + 0.35, "d": r4 + 1.15},
        reach={"vss": (vss_right - 0.2, None), "d": (None, d_x + 0.2),
               ("gate", "b"): (None, b_x + 0.25)})
    Row(k, c, "nmos", 1.5, 0.13, inverter_x, r4, ["xa"] * 8, ["vss", "b"] * 4 + ["vss"],
        [(c34, {"xa": l34})], {"vss": r4 + 0.35, "b": r4 + 1.15},
        reach={"vss": (x0, None), "b": (b_x - 0.2, None)})

    # well and its tie
    # The tie runs between the two pmos rows, so that the buried layer the deck derives
    # from this well covers the tie's own; at the well's edge NBL.a fails on the notch.
    k.box(c, "NWell", x0 - 0.31, r2 - 0.31, inverter_p.x2 + 0.31, r3 + 1.5 + 0.31)
    k.put(c, k.pcell("ntap1", w="14.5u", l="1u"), x0 + 1.0, tie_y)
    hbus(k, c, x0 + 1.2, vdd_right + 0.2, tie_y + 0.5)
    for i in range(11):
        cut(k, c, "Via1", x0 + 1.5 + i * 1.2, tie_y + 0.5)

    vertical(k, c, out_x, 0.0, r2 + 1.15, PIN_WIDTH)
    for y in (r1 + 0.65, r2 + 0.95):
        via23(k, c, out_x, y)
    vertical(k, c, d_x, l12 - 0.2, r4 + 1.35)
    for y in (l12, r3 + 1.15, r4 + 1.15):
        via23(k, c, d_x, y)
    vertical(k, c, vss_right, 0.5, r4 + 0.55)
    for y in (1.0, r4 + 0.35):
        via23(k, c, vss_right, y)
    vertical(k, c, vdd_right, r2 + 0.15, H - 0.5)
    for y in (r2 + 0.35, tie_y + 0.5, r3 + 0.35, H - 1.0):
        via23(k, c, vdd_right, y)

    # feedback resistor, b at the lower end
    xa_x = W - 2.45
    res_y = r4 + 1.5 + 0.75
    k.put(c, k.pcell("rppd", w="0.5u", l="19.3u", b=0), xa_x - 0.25, res_y)
    b_y = res_y - 0.28
    via12(k, c, xa_x, b_y, pads=False)
    hbus(k, c, b_x - 0.2, xa_x + 0.2, b_y)
    vertical(k, c, b_x, r3 + 0.95, b_y + 0.2)
    for y in (r3 + 1.15, l34, r4 + 1.15, b_y):
        via23(k, c, b_x, y)
    xa_top = res_y + 19.3 + 0.28
    via12(k, c, xa_x, xa_top)
    via23(k, c, xa_x, xa_top)
    vertical(k, c, xa_x, l34 - 0.2, xa_top + 0.2)
    via23(k, c, xa_x, l34)

    # coupling capacitor, top plate on a
    cap_x, cap_y = x0 + 0.6, res_y + 0.6
    tap_y = 20.0
    k.put(c, k.pcell("cmim", w="14u", l="14u"), cap_x, cap_y)
    k.box(c, "Metal5", cap_x + 14.6, tap_y - 0.5, cap_x + 15.6, tap_y + 0.5)
    via35(k, c, cap_x + 15.2, tap_y)
    k.box(c, "Metal3", cap_x + 15.0, tap_y - 0.2, xa_x + 0.2, tap_y + 0.2)
    # top plate out through TopVia1 to a Metal5 island left of the bottom plate
    island_x = cap_x - 1.9
    k.box(c, "Metal5", island_x - 0.5, tap_y - 0.5, island_x + 0.5, tap_y + 0.5)
    top_metal(k, c, (126, 0), island_x - 0.85, tap_y - 0.85, cap_x + 0.6, tap_y + 0.85)
    top_metal(k, c, (125, 0), island_x - 0.21, tap_y - 0.21, island_x + 0.21, tap_y + 0.21)
    via35(k, c, island_x, tap_y)
    k.box(c, "Metal3", a_x - 0.2, tap_y - 0.2, island_x + 0.2, tap_y + 0.2)

    pins = {name: (round(x, 3), round(y, 3)) for name, (x, y) in
            {"inp": (inp_x, H), "inn": (inn_x, H), "out": (out_x, 0.0), "ibias": (ibias_x, 0.0)}.items()}
    if labels:
        for name, (x, y) in pins.items():
            k.label(c, "Metal3", name, x, y + (0.3 if y == 0 else -0.3))
        k.label(c, "Metal2", "vss", 0.5, 1.0)
        k.label(c, "Metal2", "vdd", 0.5, H - 1.0)
    return c, pins
