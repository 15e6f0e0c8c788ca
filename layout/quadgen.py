# quadgen: the divide-by-2 over its four lane buffers, drawn from the kit's PCells
#
#   klayout -zz -r layout/quadgen.py -rd out=build/gds/quadgen.gds
#
# The four lanes are one cell placed four times side by side, so they are drawn alike and their
# rails abut. The two in-phase lanes (ck0, ck180) sit on the left and the two quadrature lanes
# (ck90, ck270) on the right, under the divider's i, ib and q, qb outputs, so each output line
# only spans its own half. The lines of both halves have the same length and share two tracks,
# each track between vss shields, so that i, ib, q and qb see the same wire load and none couples
# into another. Lane inputs come up to the lines on Metal3 and the divider's outputs come down on
# Metal5, so the two never cross on one layer.
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)

from kit import Kit
import div2
import lanebuf

out = globals().get("out", "build/gds/quadgen.gds")

# lanes and the divider outputs each one takes, as circuits/quadgen.sp connects them
LANES = [("ck0", "i", "ib"), ("ck90", "q", "qb"), ("ck180", "ib", "i"), ("ck270", "qb", "q")]

# the lanes from left to right
PLACES = [0, 2, 1, 3]

# channel tracks from the bottom, and the output line that each track carries in each half
# The first drawn channel ran all four lines across the whole block with no shields: ib coupled
# 12.7 fF into q and the quadrature lanes were about 2 degrees late.
TRACKS = ["ib_div", "shield", ("i", "q"), "shield", ("ib", "qb"), "shield"]

LINE_WIDTH = 0.4
LINE_PITCH = 1.5
STRAP_WIDTH = 2.0


def size(k, cell):
    x1, y1, x2, y2 = k.bbox(cell)
    if abs(x1) > 1e-6 or abs(y1) > 1e-6:
        raise SystemExit(f"error: cell {cell.name} does not start at the origin ({x1}, {y1})")
    return x2, y2


def main():
    k = Kit()
    lane, lane_pins = lanebuf.draw(k)
    div, div_pins = div2.draw(k)
    top = k.ly.create_cell("quadgen")

    lane_w, lane_h = size(k, lane)
    div_w, div_h = size(k, div)
    width = 4 * lane_w

    # lanes
    place_x = {}
    for position, n in enumerate(PLACES):
        place_x[n] = position * lane_w
        k.put(top, lane, place_x[n], 0)

    # channel tracks, ib_div lowest
    track_y = [lane_h + 2.0 + j * LINE_PITCH for j in range(len(TRACKS))]
    line_y = {}
    line_span = {}
    half = 2 * lane_w
    for track, y in zip(TRACKS, track_y):
        if isinstance(track, tuple):
            for side, net in enumerate(track):
                line_y[net] = y
                line_span[net] = (side * half + 1.0, (side + 1) * half - 1.0)
        elif track != "shield":
            line_y[track] = y
    div_x = round((width - div_w) / 2, 2)
    div_y = round(track_y[-1] + 3.0, 2)
    k.put(top, div, div_x, div_y)

    # Each line spans only its own taps, stretched to the longest line's length so that all four
    # carry the same wire.
    taps = {net: [] for net in line_span}
    for n, (ck, plus, minus) in enumerate(LANES):
        taps[plus].append(place_x[n] + lane_pins["inp"][0])
        taps[minus].append(place_x[n] + lane_pins["inn"][0])
    for net in line_span:
        taps[net].append(div_x + div_pins[net][0])
    length = max(max(xs) - min(xs) for xs in taps.values()) + 2.0
    for net, (low, high) in line_span.items():
        x1 = max(low, min(min(taps[net]) - 1.0, high - length))
        x2 = x1 + length
        if x2 > high or max(taps[net]) > x2 - 0.5:
            raise SystemExit(f"error: the {net} line does not fit its half")
        line_span[net] = (x1, x2)
        y = line_y[net]
        k.box(top, "Metal4", x1, y - LINE_WIDTH / 2, x2, y + LINE_WIDTH / 2)
        k.label(top, "Metal4", net, x1 + 0.5, y)

    # shields, joined to the vss strap on the left
    for track, y in zip(TRACKS, track_y):
        if track == "shield":
            k.box(top, "Metal4", -1.0 - STRAP_WIDTH, y - LINE_WIDTH / 2, width - 1.0, y + LINE_WIDTH / 2)
            k.via(top, "Metal3", "Metal4", -1.0 - STRAP_WIDTH / 2, y)

    # lane inputs up to their lines
    for n, (ck, plus, minus) in enumerate(LANES):
        for pin, net in (("inp", plus), ("inn", minus)):
            x, y = lane_pins[pin]
            x += place_x[n]
            k.box(top, "Metal3", x - 0.3, y, x + 0.3, line_y[net] + 0.3)
            k.via(top, "Metal3", "Metal4", x, line_y[net])

    # divider outputs down to their lines on Metal5
    for net in ("ib_div", "i", "ib", "q", "qb"):
        pin = "ibias" if net == "ib_div" else net
        x, y = div_pins[pin]
        x += div_x
        y += div_y
        if net in line_span and not line_span[net][0] < x < line_span[net][1]:
            raise SystemExit(f"error: the divider's {net} output at x = {x} is off its line")
        k.box(top, "Metal3", x - 0.3, y - 1.2, x + 0.3, y)
        k.via(top, "Metal3", "Metal5", x, y - 0.8)
        k.box(top, "Metal4", x - 0.3, y - 1.1, x + 0.3, y - 0.5)  # the stack's own Metal4 is under M4.d
        k.box(top, "Metal5", x - 0.3, line_y[net] - 0.3, x + 0.3, y - 0.5)
        k.via(top, "Metal4", "Metal5", x, line_y[net])
        if net == "ib_div":
            # the divider's bias leaves on the lowest track, to the block's left edge
            k.box(top, "Metal4", -STRAP_WIDTH - 1.0, line_y[net] - LINE_WIDTH / 2, x + 0.3,
                  line_y[net] + LINE_WIDTH / 2)
            k.label(top, "Metal4", "ib_div", -STRAP_WIDTH - 0.5, line_y[net])

    # lane outputs and biases, labelled where they leave
    for n, (ck, plus, minus) in enumerate(LANES):
        for pin, net in (("out", ck), ("ibias", f"ib_lane{n}")):
            x, y = lane_pins[pin]
            k.label(top, "Metal3", net, x + place_x[n], y + 0.3)

    # divider inputs from the tank
    for pin in ("inp", "inn"):
        x, y = div_pins[pin]
        k.label(top, "Metal3", pin, x + div_x, y + div_y - 0.3)

    # supplies: vss strap on the left, vdd strap on the right, each joined to every rail
    left = -1.0 - STRAP_WIDTH
    right = width + 1.0
    top_y = div_y + div_h
    k.box(top, "Metal3", left, 0, left + STRAP_WIDTH, top_y)
    k.box(top, "Metal3", right, 0, right + STRAP_WIDTH, top_y)
    rails = [
        ("vss", 0.0, 0.0, 2.0),
        ("vdd", width, lane_h - 2.0, lane_h),
        ("vss", div_x, div_y, div_y + 2.0),
        ("vdd", div_x + div_w, div_y + div_h - 2.0, div_y + div_h),
    ]
    for net, x_end, y1, y2 in rails:
        if net == "vss":
            k.box(top, "Metal2", left, y1, x_end + 0.5, y2)
            strap_x = left + STRAP_WIDTH / 2
        else:
            k.box(top, "Metal2", x_end - 0.5, y1, right + STRAP_WIDTH, y2)
            strap_x = right + STRAP_WIDTH / 2
        k.via(top, "Metal2", "Metal3", strap_x, (y1 + y2) / 2, cols=2, rows=3)
    k.label(top, "Metal3", "vss", left + STRAP_WIDTH / 2, 1.0)
    k.label(top, "Metal3", "vdd", right + STRAP_WIDTH / 2, lane_h - 1.0)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    k.ly.write(out)
    x1, y1, x2, y2 = k.bbox(top)
    print(f"quadgen: {x2 - x1:.2f} x {y2 - y1:.2f} um, written to {out}")


main()
