# div2, the quadgen divide-by-2, drawn from the kit's PCells
import pya

# cell outline
WIDTH = 53.0
HEIGHT = 46.5
MIDDLE = WIDTH / 2
RAIL = 2.0

# latch axes and output pins, evenly spaced
LATCH_OFFSET = 13.4
PIN_STEP = 6.7

# rows (y of the device's diffusion or body)
TAIL_Y = 3.0
CLOCK_Y = 5.6
PAIR_Y = 14.2
LOAD_Y = 24.0
CAP_Y = 27.5

# clock tracks, ckp left of the middle on the lower one
CLOCK_LOW = 9.6
CLOCK_CROSS = 10.4
CLOCK_HIGH = 11.2
CROSS_HALF = 1.0

# latch common sources
SENSE_LINE = 12.0
HOLD_LINE = 12.8

# output bus, bottom up, every track between two vss shields
BUS = {"i": 18.1, "ib": 19.5, "q": 20.9, "qb": 22.3}
SHIELDS = [17.4, 18.8, 20.2, 21.6, 23.0]
BUS_TOP = 22.5

# pair geometry
PAIR_WIDTH = 4.38
CLOCK_WIDTH = 7.26
GAP = 1.0

WIRE = 0.3
PIN = 0.6

TOP_METAL = (126, 0)
TOP_VIA = (125, 0)

LEVELS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4"]


def stack(k, cell, bottom, top, x, y):
    """Cuts from bottom to top at (x, y), each level on a pad large enough for its area rule."""
    lo, hi = LEVELS.index(bottom), LEVELS.index(top)
    for n in range(lo, hi + 1):
        half = 0.15 if LEVELS[n] == "GatPoly" else 0.2
        k.box(cell, LEVELS[n], x - half, y - half, x + half, y + half)
    for n in range(lo, hi):
        half = 0.08 if CUTS[n] == "Cont" else 0.095
        k.box(cell, CUTS[n], x - half, y - half, x + half, y + half)


def hwire(k, cell, layer, x1, x2, y, width=WIRE):
    k.box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(k, cell, layer, x, y1, y2, width=WIRE):
    k.box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


class Mos:
    """One nmos PCell and the places of its stripes and fingers."""

    def __init__(self, k, cell, x0, y0, w, l, ng):
        self.k, self.cell, self.x0, self.y0 = k, cell, x0, y0
        self.pitch = l + 0.38
        self.l = l
        self.ng = ng
        self.width = 0.3 + ng * self.pitch
        self.top = y0 + w / ng
        k.put(cell, k.pcell("nmos", w=f"{w}u", l=f"{l}u", ng=ng), x0, y0)

    def stripe(self, n):
        return self.x0 + 0.15 + n * self.pitch

    def centre(self):
        return self.x0 + self.width / 2

    def sources(self, y):
        """Even stripes joined by a Metal1 bar below the device, its top at y."""
        k = self.k
        for n in range(0, self.ng + 1, 2):
            k.box(self.cell, "Metal1", self.stripe(n) - 0.08, y, self.stripe(n) + 0.08, self.y0)
        k.box(self.cell, "Metal1", self.x0 + 0.07, y - 0.3, self.x0 + self.width - 0.07, y)

    def drains(self, y):
        """Odd stripes up to a Metal2 bar across the device at y."""
        k = self.k
        for n in range(1, self.ng + 1, 2):
            stack(k, self.cell, "Metal1", "Metal2", self.stripe(n), y)
        k.box(self.cell, "Metal2", self.x0 + 0.07, y - 0.2, self.x0 + self.width - 0.07, y + 0.2)

    def gates(self):
        """Strap the fingers above the diffusion and contact them along a Metal1 bar at the returned y."""
        k = self.k
        left, right = self.x0 + 0.34, self.x0 + 0.34 + (self.ng - 1) * self.pitch + self.l
        k.box(self.cell, "GatPoly", left, self.top + 0.12, right, self.top + 0.62)
        y = self.top + 0.4
        n = 0
        while left + 0.2 + n * 0.5 + 0.16 <= right - 0.2:
            x = left + 0.2 + n * 0.5
            k.box(self.cell, "Cont", x, y - 0.08, x + 0.16, y + 0.08)
            n += 1
        k.box(self.cell, "Metal1", left, y - 0.1, right, y + 0.1)
        return y


def rppd(k, cell, x0, y0, w, l):
    """A vertical rppd; returns the centres of its bottom and top terminals."""
    k.put(cell, k.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), x0, y0)
    return (x0 + w / 2, y0 - 0.28), (x0 + w / 2, y0 + l + 0.28)


def draw_latch(k):
    """One latch, axis at x = 0. Side B (x < 0) drains the inverted output, side A the other."""
    c = k.ly.create_cell("div2_latch")
    sense_x = PAIR_WIDTH + GAP + PAIR_WIDTH / 2 + GAP / 2
    hold_x = PAIR_WIDTH / 2 + GAP / 2
    drain_x = PAIR_WIDTH + GAP
    clock_x = CLOCK_WIDTH / 2 + GAP / 2

    for side in (-1, 1):
        # sense and hold devices, one drain bar per side
        sense = Mos(k, c, side * sense_x - PAIR_WIDTH / 2, PAIR_Y, 16, 0.13, 8)
        hold = Mos(k, c, side * hold_x - PAIR_WIDTH / 2, PAIR_Y, 16, 0.13, 8)
        drain_y = PAIR_Y + 1.0
        sense.drains(drain_y)
        hold.drains(drain_y)
        hwire(k, c, "Metal2", side * (GAP / 2 + 0.07), side * (sense_x + PAIR_WIDTH / 2 - 0.07), drain_y, 0.4)

        # gate stubs up through the bus
        for device in (sense, hold):
            y = device.gates()
            stack(k, c, "Metal1", "Metal3", device.centre(), y)
            vwire(k, c, "Metal3", device.centre(), y, BUS_TOP - WIRE / 2)

        # drain stub through the bus to the load, load to vdd
        bottom, top = rppd(k, c, side * drain_x - 1.0, LOAD_Y, 2, 3.1)
        stack(k, c, "Metal2", "Metal3", side * drain_x, drain_y)
        vwire(k, c, "Metal3", side * drain_x, drain_y, bottom[1])
        stack(k, c, "Metal1", "Metal3", side * drain_x, bottom[1])
        stack(k, c, "Metal1", "Metal2", side * drain_x, top[1])
        vwire(k, c, "Metal2", side * drain_x, top[1], HEIGHT - RAIL / 2)

        # common sources down to their lines
        for device, line in ((sense, SENSE_LINE), (hold, HOLD_LINE)):
            device.sources(PAIR_Y - 0.4)
            vwire(k, c, "Metal1", device.centre(), PAIR_Y - 0.55, line)
            stack(k, c, "Metal1", "Metal2", device.centre(), line)

        # clock device, drain up to its line, gate to its clock track
        clock = Mos(k, c, side * clock_x - CLOCK_WIDTH / 2, CLOCK_Y, 36, 0.2, 12)
        clock.drains(CLOCK_Y + 1.5)
        clock.sources(CLOCK_Y - 0.5)
        line = SENSE_LINE if side < 0 else HOLD_LINE
        stack(k, c, "Metal2", "Metal3", clock.centre(), CLOCK_Y + 1.5)
        vwire(k, c, "Metal3", clock.centre(), CLOCK_Y + 1.5, line)
        stack(k, c, "Metal2", "Metal3", clock.centre(), line)
        y = clock.gates()
        track = CLOCK_LOW if side < 0 else CLOCK_HIGH
        vwire(k, c, "Metal1", clock.centre(), y, track)
        stack(k, c, "Metal1", "Metal2", clock.centre(), track)

    # sense and hold source lines
    hwire(k, c, "Metal2", -sense_x, sense_x, SENSE_LINE)
    hwire(k, c, "Metal2", -hold_x, clock_x, HOLD_LINE)

    # clock sources to the tail resistor, and it to the vss rail
    k.box(c, "Metal1", -clock_x - CLOCK_WIDTH / 2 + 0.07, CLOCK_Y - 0.8, clock_x + CLOCK_WIDTH / 2 - 0.07, CLOCK_Y - 0.5)
    bottom, top = rppd(k, c, -2.0, TAIL_Y, 4, 1.2)
    k.box(c, "Metal1", -1.98, top[1] - 0.15, 1.98, CLOCK_Y - 0.5)
    k.box(c, "Metal1", -1.98, RAIL - 0.1, 1.98, bottom[1] + 0.15)

    # stubs reaching the bus: the net's role in the latch and the stub's x
    stubs = [("B", -drain_x), ("A", drain_x), ("X1", -sense_x), ("X2", sense_x), ("A", -hold_x), ("B", hold_x)]
    return c, stubs


def top_box(k, cell, layer, x1, y1, x2, y2):
    box = pya.Box(round(x1 / 0.001), round(y1 / 0.001), round(x2 / 0.001), round(y2 / 0.001))
    cell.shapes(k.ly.layer(*layer)).insert(box)


def cap(k, cell, x0, y0, size, plate_x, pin_x, tab_x):
    """A cmim with both plates brought down to Metal3, the top plate at pin_x above the cap and the
    bottom plate at tab_x below it. Returns the y of the two Metal3 landings."""
    k.put(cell, k.pcell("cmim", w=f"{size}u", l=f"{size}u"), x0, y0)

    # top plate out through an island clear of the bottom plate
    island_y = y0 + size + 0.6 + 0.5
    lo, hi = min(plate_x, pin_x) - 0.5, max(plate_x, pin_x) + 0.5
    k.box(cell, "Metal5", lo, island_y, hi, island_y + 1.0)
    via_y = island_y + 0.5
    top_box(k, cell, TOP_VIA, plate_x - 0.21, via_y - 0.21, plate_x + 0.21, via_y + 0.21)
    top_box(k, cell, TOP_METAL, plate_x - 0.9, y0 + size - 0.5, plate_x + 0.9, via_y + 0.7)
    stack(k, cell, "Metal3", "Metal5", pin_x, via_y)

    # bottom plate tab
    tab_y = y0 - 1.1
    k.box(cell, "Metal5", tab_x - 0.4, tab_y - 0.4, tab_x + 0.4, y0 - 0.3)
    stack(k, cell, "Metal3", "Metal5", tab_x, tab_y)
    return via_y, tab_y


def draw(k, labels=False):
    c = k.ly.create_cell("div2")
    latch, stubs = draw_latch(k)
    master_x = MIDDLE - LATCH_OFFSET
    slave_x = MIDDLE + LATCH_OFFSET
    k.put(c, latch, master_x, 0)
    # The slave is the master mirrored, so ckp and ckn reach mirror-image gates.
    k.put(c, latch, slave_x, 0, rot=180, mirror=True)

    # rails, with substrate taps under vss
    for y1 in (0.0, HEIGHT - RAIL):
        k.box(c, "Metal1", 0, y1, WIDTH, y1 + RAIL)
        k.box(c, "Metal2", 0, y1, WIDTH, y1 + RAIL)
        x = 0.6
        while x < WIDTH - 0.6:
            for y in (y1 + 0.5, y1 + 1.5):
                k.box(c, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            x += 0.8
    tap = k.pcell("ptap1", w="1u", l="1u")
    x = 2.0
    while x < WIDTH - 3.0:
        k.put(c, tap, x, 0.5)
        x += 4.0

    # output bus and pins
    # Every output net has one drain stub, two gate stubs and a pin, each crossing the whole bus,
    # and one track of the common length, so i, ib, q and qb carry the same wire.
    nets = {"master": {"A": "i", "B": "ib", "X1": "qb", "X2": "q"},
            "slave": {"A": "q", "B": "qb", "X1": "i", "X2": "ib"}}
    for name, axis, sign in (("master", master_x, 1), ("slave", slave_x, -1)):
        for role, x in stubs:
            stack(k, c, "Metal2", "Metal3", axis + sign * x, BUS[nets[name][role]])
    reach = max(abs(x) for role, x in stubs) + LATCH_OFFSET + 0.25
    pins = {}
    for n, net in enumerate(["ib", "i", "q", "qb"]):
        x = MIDDLE + (2 * n - 3) * PIN_STEP
        stack(k, c, "Metal2", "Metal3", x, BUS[net])
        k.box(c, "Metal3", x - PIN / 2, 0, x + PIN / 2, BUS_TOP)
        pins[net] = (round(x, 3), 0.0)
    for y in list(BUS.values()) + SHIELDS:
        k.box(c, "Metal2", MIDDLE - reach, y - WIRE / 2, MIDDLE + reach, y + WIRE / 2)

    # clock coupling caps and their drops to the clock tracks
    cap_size = 14
    cap_x = 2.4
    tab_x = 2.2
    for side in (-1, 1):
        x0 = cap_x if side < 0 else WIDTH - cap_x - cap_size
        plate = x0 + cap_size / 2
        pin_x = plate - side * 1.1
        via_y, tab_y = cap(k, c, x0, CAP_Y, cap_size, plate, pin_x, MIDDLE + side * (MIDDLE - tab_x))
        k.box(c, "Metal3", pin_x - PIN / 2, via_y - 0.3, pin_x + PIN / 2, HEIGHT)
        pins["inp" if side < 0 else "inn"] = (round(pin_x, 3), HEIGHT)
        drop_x = MIDDLE + side * (MIDDLE - tab_x)
        vwire(k, c, "Metal3", drop_x, tab_y, CLOCK_LOW)
        stack(k, c, "Metal2", "Metal3", drop_x, CLOCK_LOW)

    # clock tracks, each net on the low track on its own cap's side
    clock_reach = LATCH_OFFSET - CLOCK_WIDTH / 2 - GAP / 2
    hwire(k, c, "Metal2", tab_x, MIDDLE - CROSS_HALF, CLOCK_LOW)
    hwire(k, c, "Metal2", WIDTH - tab_x, MIDDLE + CROSS_HALF, CLOCK_LOW)
    hwire(k, c, "Metal2", MIDDLE - clock_reach, MIDDLE - CROSS_HALF, CLOCK_HIGH)
    hwire(k, c, "Metal2", MIDDLE + clock_reach, MIDDLE + CROSS_HALF, CLOCK_HIGH)

    # clock crossing
    # Both nets take one path through the middle, ckp on Metal1 and ckn on Metal2, because a
    # mirror-image crossing cannot use one layer for both.
    for layer in ("Metal1", "Metal2"):
        first, last = (CLOCK_LOW, CLOCK_HIGH) if layer == "Metal1" else (CLOCK_HIGH, CLOCK_LOW)
        vwire(k, c, layer, MIDDLE - CROSS_HALF, first, CLOCK_CROSS)
        hwire(k, c, layer, MIDDLE - CROSS_HALF, MIDDLE + CROSS_HALF, CLOCK_CROSS)
        vwire(k, c, layer, MIDDLE + CROSS_HALF, CLOCK_CROSS, last)
    stack(k, c, "Metal1", "Metal2", MIDDLE - CROSS_HALF, CLOCK_LOW)
    stack(k, c, "Metal1", "Metal2", MIDDLE + CROSS_HALF, CLOCK_HIGH)

    # clock bias resistors from ibias up to the low track
    bias_y = 2.72
    for side in (-1, 1):
        x0 = MIDDLE - 3.0 if side < 0 else MIDDLE + 2.5
        bottom, top = rppd(k, c, x0, TAIL_Y, 0.5, 5)
        vwire(k, c, "Metal1", top[0], top[1], CLOCK_LOW)
        stack(k, c, "Metal1", "Metal2", top[0], CLOCK_LOW)
        stack(k, c, "Metal1", "Metal2", bottom[0], bottom[1])
    hwire(k, c, "Metal2", MIDDLE - 2.75, MIDDLE + 2.75, bias_y)

    # replica and its resistor
    bottom, top = rppd(k, c, MIDDLE - 1.5, TAIL_Y, 0.5, 4.6)
    k.box(c, "Metal1", bottom[0] - 0.23, RAIL - 0.1, bottom[0] + 0.23, bottom[1] + 0.15)
    replica = Mos(k, c, MIDDLE + 0.2, 5.2, 2.4, 0.2, 1)
    source_x, drain_x = replica.stripe(0), replica.stripe(1)
    stack(k, c, "Metal1", "Metal2", top[0], top[1])
    vwire(k, c, "Metal2", top[0], top[1], 6.4)
    hwire(k, c, "Metal2", top[0], source_x, 6.4)
    stack(k, c, "Metal1", "Metal2", source_x, 6.4)
    gate_x = replica.x0 + 0.44
    gate_y = replica.top + 0.45
    k.box(c, "GatPoly", gate_x - 0.15, replica.top + 0.1, gate_x + 0.15, gate_y + 0.15)
    k.box(c, "Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    k.box(c, "Metal1", MIDDLE - 0.2, gate_y - 0.2, drain_x + 0.08, gate_y + 0.2)
    k.box(c, "Metal1", drain_x - 0.08, replica.top - 0.1, drain_x + 0.08, gate_y)
    stack(k, c, "Metal1", "Metal3", MIDDLE, gate_y)

    # ibias line and bias cap
    bias_via, tab_y = cap(k, c, MIDDLE - 6.0, CAP_Y, 12, MIDDLE - 1.0, MIDDLE, MIDDLE + 1.5)
    stack(k, c, "Metal2", "Metal3", MIDDLE, bias_y)
    vwire(k, c, "Metal3", MIDDLE, WIRE / 2, bias_via)
    k.box(c, "Metal3", MIDDLE - PIN / 2, 0, MIDDLE + PIN / 2, bias_y + 0.3)
    pins["ibias"] = (MIDDLE, 0.0)

    # bias cap to vss, with the bus shields
    vwire(k, c, "Metal3", MIDDLE + 1.5, tab_y, RAIL / 2)
    for y in SHIELDS + [RAIL / 2]:
        stack(k, c, "Metal2", "Metal3", MIDDLE + 1.5, y)

    pins["vdd"] = (MIDDLE, HEIGHT)
    pins["vss"] = (MIDDLE, 0.0)
    if labels:
        for net in ("inp", "inn", "i", "ib", "q", "qb", "ibias"):
            x, y = pins[net]
            k.label(c, "Metal3", net, x, y - 0.3 if y > 0 else 0.3)
        k.label(c, "Metal1", "vdd", MIDDLE, HEIGHT - RAIL / 2)
        k.label(c, "Metal1", "vss", MIDDLE, RAIL / 2)
    return c, pins
