# lanebuf: the lane clock buffer, drawn from the kit's PCells
W = 58.0
H = 35.0
MIDDLE = W / 2

CUT = 0.19          # Via1 to Via4
PIN_WIDTH = 0.6
WIRE = 0.4          # Metal3 verticals
BUS = 0.26          # Metal2 buses and gate lines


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


def via23(k, cell, x, y, pads=False):
    cut(k, cell, "Via2", x, y)
    if pads:
        k.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        k.box(cell, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via35(k, cell, x, y):
    """Metal3 up to a Metal5 plate; the Metal4 pad is the only Metal4 the cell draws."""
    cut(k, cell, "Via3", x, y)
    cut(k, cell, "Via4", x, y)
    for layer in ("Metal3", "Metal4"):
        k.box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(k, cell, x, y1, y2, width=WIRE):
    k.box(cell, "Metal3", x - width / 2, y1, x + width / 2, y2)


def hbus(k, cell, x1, x2, y, layer="Metal2"):
    # short stubs still meet the Metal2 minimum area
    if x2 - x1 < 0.8:
        mid = (x1 + x2) / 2
        x1, x2 = mid - 0.4, mid + 0.4
    k.box(cell, layer, x1, y - BUS / 2, x2, y + BUS / 2)


class Row:
    """One multi-finger PCell with its gate contacts and source/drain buses.

    gates names the net of each finger, stripes the net of each source/drain stripe.
    Every finger is contacted at contact_y (outside the diffusion) and joined by Via1 to
    the Metal2 gate line of its net at lines[net]. Stripes join Metal2 buses at buses[net];
    nets in down run their stripes straight down on Metal1 to that y.
    """

    def __init__(self, k, cell, kind, finger, length, x, y, gates, stripes, contacts, buses,
                 down=None, reach=None):
        ng = len(gates)
        self.pitch = length + 0.38
        self.x, self.y, self.finger, self.length = x, y, finger, length
        self.top = y + finger
        device = k.pcell(kind, w=_um(finger * ng), l=_um(length), ng=ng)
        k.put(cell, device, x, y)
        reach = reach or {}

        # gates
        for contact_y, lines in contacts:
            for i, net in enumerate(gates):
                fx = self.finger_x(i)
                px1 = x + 0.34 + i * self.pitch
                edge = self.top if contact_y > self.top else y
                k.box(cell, "GatPoly", px1, edge, px1 + length, contact_y)
                pad = max(length, 0.3) / 2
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
        lo, hi = min(xs) - margin, max(xs) + margin
        if extra:
            lo = min(lo, extra[0]) if extra[0] is not None else lo
            hi = max(hi, extra[1]) if extra[1] is not None else hi
        hbus(k, cell, lo, hi, y)

    def finger_x(self, i):
        return self.x + 0.34 + i * self.pitch + self.length / 2

    def stripe_x(self, i):
        return self.x + 0.15 + i * self.pitch


def draw(k, labels=False):
    c = k.ly.create_cell("lanebuf")

    # rails, substrate and well ties
    for y1, y2 in ((0.0, 2.0), (H - 2.0, H)):
        k.box(c, "Metal1", 0, y1, W, y2)
        k.box(c, "Metal2", 0, y1, W, y2)
        x = 0.4
        while x < W - 0.3:
            for y in (y1 + 0.5, y1 + 1.5):
                cut(k, c, "Via1", x, y)
            x += 0.6
    k.put(c, k.pcell("ptap1", w=_um(W - 2.6), l="1u"), 1.3, 0.5)
    k.put(c, k.pcell("ntap1", w=_um(W - 3.0), l="1u"), 1.5, H - 1.5)

    # tail and bias, three rows of twelve 4 um fingers with the bias in the middle row
    tail_x = 2.3
    tail = ["vss", "t"] * 6 + ["vss"]
    row_y = [2.6, 7.75, 12.9]
    gaps = [(7.05, {"ibias": 7.4}), (12.2, {"ibias": 12.55})]
    ibias_x = 34.69
    bias_x = 32.16
    vss_left = 1.6
    t_x = MIDDLE - 2.07 - 2.0
    Row(k, c, "nmos", 4.0, 2.0, tail_x, row_y[0], ["ibias"] * 12, tail, gaps[:1],
        {"t": row_y[0] + 3.0}, down={"vss": 2.0})
    Row(k, c, "nmos", 4.0, 2.0, tail_x, row_y[1], ["ibias"] * 12, tail, gaps,
        {"vss": row_y[1] + 1.0, "t": row_y[1] + 3.0}, reach={"vss": (vss_left - 0.2, None)})
    Row(k, c, "nmos", 4.0, 2.0, tail_x, row_y[2], ["ibias"] * 12, tail, gaps[1:],
        {"vss": row_y[2] + 1.0, "t": row_y[2] + 3.0}, reach={"vss": (vss_left - 0.2, 32.7)})
    # the bias diode shares the middle row and its gate line, same orientation as the tail
    Row(k, c, "nmos", 4.0, 2.0, bias_x, row_y[1], ["ibias"] * 2, ["vss", "ibias", "vss"],
        gaps[:1], {"vss": row_y[1] + 1.0, "ibias": row_y[1] + 3.0},
        reach={"vss": (tail_x, None), ("gate", "ibias"): (tail_x, None)})
    # substrate tie for the pair, off the end of the top tail row
    k.put(c, k.pcell("ptap1", w="1u", l="4u"), 32.0, row_y[2])
    via12(k, c, 32.5, row_y[2] + 1.0, pads=False)

    vertical(k, c, vss_left, 0.5, row_y[2] + 1.2)
    for y in (1.0, row_y[1] + 1.0, row_y[2] + 1.0):
        via23(k, c, vss_left, y)
    vertical(k, c, ibias_x, 0.0, row_y[1] + 3.2, PIN_WIDTH)
    for y in (gaps[0][1]["ibias"], row_y[1] + 3.0):
        via23(k, c, ibias_x, y)

    # input pair: two rows of six 1.5 um fingers, the upper row the mirror image of the
    # lower, so both halves share one centroid and the layout is symmetric about MIDDLE
    pair_x = MIDDLE - 2.07
    x_x = pair_x - 1.0
    a_x = pair_x + 4.14 + 1.0
    inn_x, inp_x = MIDDLE - 1.0, MIDDLE + 1.0
    p1, p2 = 18.7, 20.8
    lower = ["inn", "inp", "inp", "inn", "inn", "inp"]
    upper = lower[::-1]
    p1_lines = {"inn": p1 - 0.8, "inp": p1 - 1.3}
    p2_lines = {"inp": p2 + 1.5 + 0.8, "inn": p2 + 1.5 + 1.3}
    reach = {"x": (x_x - 0.2, None), "t": (t_x - 0.2, None), "a": (None, a_x + 0.2)}
    Row(k, c, "nmos", 1.5, 0.26, pair_x, p1, lower, ["x", "t", "a", "t", "x", "t", "a"],
        [(p1 - 0.45, p1_lines)], {"x": p1 + 0.25, "t": p1 + 0.75, "a": p1 + 1.25}, reach=reach)
    Row(k, c, "nmos", 1.5, 0.26, pair_x, p2, upper, ["a", "t", "x", "t", "a", "t", "x"],
        [(p2 + 1.5 + 0.45, p2_lines)], {"x": p2 + 0.25, "t": p2 + 0.75, "a": p2 + 1.25}, reach=reach)

    # dummies at the row ends, gate, source and drain on vss; the left pair reaches the tail's
    # vss bus through a Metal3 drop, the right pair the substrate tie below it
    dummy = k.pcell("nmos", w="1.5u", l="0.26u", ng=1)
    gap = (p1 + 1.5 + p2) / 2
    vss_drop = t_x - 1.0
    for dx, bottom in ((pair_x - 1.24, p1 - 0.95), (pair_x + 4.44, row_y[2] + 3.4)):
        for dy in (p1, p2):
            k.put(c, dummy, dx, dy)
        k.box(c, "GatPoly", dx + 0.34, p1 + 1.5, dx + 0.6, p2)
        k.box(c, "GatPoly", dx + 0.32, gap - 0.15, dx + 0.62, gap + 0.15)
        cut(k, c, "Cont", dx + 0.47, gap, 0.16)
        k.box(c, "Metal1", dx + 0.07, bottom, dx + 0.87, p2 + 1.5)
    k.box(c, "Metal1", pair_x + 4.51, row_y[2] + 3.4, 32.92, row_y[2] + 3.97)
    via12(k, c, pair_x - 0.77, p1 - 0.8, pads=False)
    hbus(k, c, vss_drop - 0.2, pair_x - 0.57, p1 - 0.8)
    vertical(k, c, vss_drop, row_y[2] + 0.8, p1 - 0.6)
    for y in (row_y[2] + 1.0, p1 - 0.8):
        via23(k, c, vss_drop, y)

    # equal, mirrored input routes: both run down to the lowest gate line
    low = p1_lines["inp"] - 0.2
    vertical(k, c, inn_x, low, H, PIN_WIDTH)
    vertical(k, c, inp_x, low, H, PIN_WIDTH)
    for net, x in (("inn", inn_x), ("inp", inp_x)):
        via23(k, c, x, p1_lines[net])
        via23(k, c, x, p2_lines[net])

    vertical(k, c, t_x, row_y[0] + 2.8, p2 + 0.95)
    for y in (row_y[0] + 3.0, row_y[1] + 3.0, row_y[2] + 3.0, p1 + 0.75, p2 + 0.75):
        via23(k, c, t_x, y)

    # mirror load: the same two-row pattern, all gates on x through one shared contact row
    q1 = p2 + 1.5 + 1.8
    q2 = q1 + 3.0 + 1.15
    q_contact = q1 + 3.0 + 0.45
    q_line = {"x": q_contact + 0.35}
    vdd_mid = a_x + 1.0
    reach = {"x": (x_x - 0.2, None), "a": (None, a_x + 0.2), "vdd": (None, vdd_mid + 0.2),
             ("gate", "x"): (x_x - 0.2, None)}
    Row(k, c, "pmos", 3.0, 0.26, pair_x, q1, ["x"] * 6,
        ["x", "vdd", "a", "vdd", "x", "vdd", "a"], [(q_contact, q_line)],
        {"x": q1 + 0.5, "vdd": q1 + 1.5, "a": q1 + 2.5}, reach=reach)
    Row(k, c, "pmos", 3.0, 0.26, pair_x, q2, ["x"] * 6,
        ["a", "vdd", "x", "vdd", "a", "vdd", "x"], [(q_contact, q_line)],
        {"x": q2 + 0.5, "vdd": q2 + 1.5, "a": q2 + 2.5}, reach=reach)
    k.box(c, "NWell", pair_x - 0.31, q1 - 0.31, pair_x + 4.14 + 0.31, H - 0.26)

    vertical(k, c, x_x, p1 + 0.05, q2 + 0.7)
    for y in (p1 + 0.25, p2 + 0.25, q1 + 0.5, q_line["x"], q2 + 0.5):
        via23(k, c, x_x, y)
    vertical(k, c, a_x, p1 + 1.05, q2 + 2.7)
    for y in (p1 + 1.25, p2 + 1.25, q1 + 2.5, q2 + 2.5):
        via23(k, c, a_x, y)
    vertical(k, c, vdd_mid, q1 + 1.3, H - 0.5)
    for y in (q1 + 1.5, q2 + 1.5, H - 1.0):
        via23(k, c, vdd_mid, y)

    # edge path: driver on the vss rail next to out, predriver and inverter above it
    x0 = 38.4
    col = 0.51
    r1, r2, r3, r4 = 2.6, 5.0, 8.0, 10.65
    tie_y = 6.65
    out_x, d_x, b_x = x0 + 4.2, x0 + 6.5, x0 + 8.7
    xa_x, vdd_right, vss_right = 55.55, 56.7, 37.8
    c12, c34 = 4.3, 9.95
    l12, l34 = 4.65, 10.3
    driver_n = ["vss", "out"] * 8 + ["vss"]
    driver_p = ["vdd", "out"] * 16 + ["vdd"]
    Row(k, c, "nmos", 1.25, 0.13, x0, r1, ["d"] * 16, driver_n, [(c12, {"d": l12})],
        {"out": r1 + 0.65}, down={"vss": 2.0})
    # two PCells of 16 fingers, abutted on a shared vdd stripe
    Row(k, c, "pmos", 1.3, 0.13, x0, r2, ["d"] * 16, driver_p[:17], [(c12, {"d": l12})],
        {"vdd": r2 + 0.35, "out": r2 + 0.95})
    Row(k, c, "pmos", 1.3, 0.13, x0 + 16 * col, r2, ["d"] * 16, driver_p[16:], [(c12, {"d": l12})],
        {"vdd": r2 + 0.35, "out": r2 + 0.95}, reach={"vdd": (None, vdd_right + 0.2), "out": (x0 + 7.6, None)})
    inverter = ["vdd", "D"] * 8 + ["vdd"]
    Row(k, c, "pmos", 1.5, 0.13, x0, r3, ["b"] * 16, [s.replace("D", "d") for s in inverter],
        [(c34, {"b": l34})], {"vdd": r3 + 0.35, "d": r3 + 1.15},
        reach={("gate", "b"): (None, b_x + 0.25), "vdd": (None, vdd_right + 0.2)})
    Row(k, c, "pmos", 1.5, 0.13, x0 + 18 * col, r3, ["xa"] * 16,
        [s.replace("D", "b") for s in inverter], [(c34, {"xa": l34})],
        {"vdd": r3 + 0.35, "b": r3 + 1.15}, reach={"b": (b_x - 0.2, None), "vdd": (None, vdd_right + 0.2)})
    Row(k, c, "nmos", 1.5, 0.13, x0, r4, ["b"] * 8, ["vss", "d"] * 4 + ["vss"], [(c34, {"b": l34})],
        {"vss": r4 + 0.35, "d": r4 + 1.15}, reach={"vss": (vss_right - 0.2, None), "d": (None, d_x + 0.2),
                                                   ("gate", "b"): (None, b_x + 0.25)})
    Row(k, c, "nmos", 1.5, 0.13, x0 + 18 * col, r4, ["xa"] * 8, ["vss", "b"] * 4 + ["vss"], [(c34, {"xa": l34})],
        {"vss": r4 + 0.35, "b": r4 + 1.15}, reach={"vss": (x0, None), "b": (b_x - 0.2, None)})
    k.box(c, "NWell", x0 - 0.31, r2 - 0.31, 56.64, r3 + 1.5 + 0.31)
    # The well tie sits between the two pmos rows: the buried layer that the deck derives
    # from this well must cover the tie's own, or NBL.a fails on the notch between them.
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

    # feedback resistor, b at its lower end
    res_x, res_y = 55.3, 12.9
    k.put(c, k.pcell("rppd", w="0.5u", l="19.3u", b=0), res_x, res_y)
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

    # coupling capacitor: top plate on a, bottom plate on xa
    cap_x, cap_y = 39.0, 13.5
    tap_y = 20.0
    k.put(c, k.pcell("cmim", w="14u", l="14u"), cap_x, cap_y)
    k.box(c, "Metal5", cap_x + 14.6, tap_y - 0.5, cap_x + 15.6, tap_y + 0.5)
    via35(k, c, cap_x + 15.2, tap_y)
    k.box(c, "Metal3", cap_x + 15.0, tap_y - 0.2, xa_x + 0.2, tap_y + 0.2)
    island_x = cap_x - 1.9
    k.box(c, "Metal5", island_x - 0.5, tap_y - 0.5, island_x + 0.5, tap_y + 0.5)
    top_metal, top_via = k.ly.layer(126, 0), k.ly.layer(125, 0)
    c.shapes(top_metal).insert(k_box(island_x - 0.85, tap_y - 0.85, cap_x + 0.6, tap_y + 0.85))
    c.shapes(top_via).insert(k_box(island_x - 0.21, tap_y - 0.21, island_x + 0.21, tap_y + 0.21))
    via35(k, c, island_x, tap_y)
    k.box(c, "Metal3", a_x - 0.2, tap_y - 0.2, island_x + 0.2, tap_y + 0.2)

    pins = {
        "inp": (inp_x, H),
        "inn": (inn_x, H),
        "out": (out_x, 0.0),
        "ibias": (ibias_x, 0.0),
    }
    if labels:
        for name, (x, y) in pins.items():
            k.label(c, "Metal3", name, x, y + (0.3 if y == 0 else -0.3))
        k.label(c, "Metal2", "vss", 0.5, 1.0)
        k.label(c, "Metal2", "vdd", 0.5, H - 1.0)
    return c, pins


def k_box(x1, y1, x2, y2):
    import pya
    return pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
