# ----------------------------------------------------------------------------
# shapes.py : klayout.db drawing steps that every cell script of misbal uses
# ----------------------------------------------------------------------------
# Devices, tap rings, via stacks, unit resistors and MIM units, drawn as plain
# shapes on the layers of the kit. Each cell script under layout/ imports this
# module and places the pieces with the matching that its cell needs.

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------
END_DIFF         = 0.29
INNER_DIFF       = 0.30
ISLAND_GAP       = 0.35
ENDCAP           = 0.13
BAR_GAP          = 0.35
BAR_HEIGHT       = 0.33
TIE_REACH        = 0.55
ROW_SPACE        = 0.40
RING_WIDTH       = 0.41
RING_CLEAR       = 0.60
RING_EXIT        = 1.20
RES_HEAD         = 2.08
RES_CONTACT      = 2.00
BUS_GAP          = 0.40
TRUNK_SPACE      = 0.40

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "via4": (71, 44), "met5": (72, 20), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5), "met5.label": (72, 5),
}

# cut: size, space, enclosure below, enclosure above (nm)
CUTS = {
    "mcon": (170, 190, 0, 60),
    "via1": (150, 170, 85, 85),
    "via2": (200, 200, 85, 85),
    "via3": (200, 200, 90, 90),
    "via4": (800, 800, 190, 310),
}
METALS    = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}
PAD       = {"met1": 400, "met2": 400, "met3": 500, "met4": 500, "met5": 1600}


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return int(value) // 5 * 5


def column(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = (high - low - size) // (size + space) + 1
    first = low + snap((high - low - count * size - (count - 1) * space) / 2)
    return [first + n * (size + space) for n in range(count)]


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, x, y))

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUTS[layer][:2]
        if x1 - x0 < size or y1 - y0 < size:
            raise ValueError(f"no room for {layer} in ({x0}, {y0}, {x1}, {y1})")
        for x in column(x0, x1, size, space):
            for y in column(y0, y1, size, space):
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts from lower to upper metal over a box that both cover, with pads between."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for level in range(start, stop):
            cut = CUT_ABOVE[METALS[level]]
            margin = max(CUTS[cut][2:])
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
            if start < level:
                self.box(METALS[level], x0, y0, x1, y1)

    def stripe_via(self, stripe, low, high):
        """via1 down a 0.26 um met1 stripe, at the least side enclosure."""
        centre = (stripe[0] + stripe[2]) // 2
        for y in column(low + 85, high - 85, 150, 170):
            self.box("via1", centre - 75, y, centre + 75, y + 150)

    def stack(self, lower, upper, x, y):
        """One cut a level from lower to upper metal, centred on (x, y), each in pads that enclose it."""
        for level in range(METALS.index(lower), METALS.index(upper)):
            cut = CUT_ABOVE[METALS[level]]
            size, _, below, above = CUTS[cut]
            self.box(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
            for metal, margin in zip(METALS[level:level + 2], (below, above)):
                if metal != "li":
                    half = max(PAD[metal], size + 2 * margin) // 2
                    self.box(metal, x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
class Tie(str):
    """Gate net of a dummy finger, tied to the diffusion of that net beside it."""


class Row:
    def __init__(self):
        self.stripes = []  # (net, met1 box)
        self.strips = {}   # gate net: met1 box over its bar
        self.buses = {}    # net: met2 box
        self.box = None


def draw_row(canvas, x0, y0, islands, width, length, kind, sides, buses=(), lvt=False, reach=None):
    """Islands of fingers, each [sd, gate, sd, ...], on diffusion from y0 up by width. sides puts each gate net's
    bar on the 'top' or 'bottom'. buses are (net, low, high) of met2 over the diffusion, relative to y0, and reach
    carries a net's met1 stripes on to another y."""
    row, W, L = Row(), nm(width), nm(length)
    fingers, regions, x = [], [], x0
    for number, island in enumerate(islands):
        if number:
            x += nm(ISLAND_GAP)
        start = x
        for index, item in enumerate(island):
            if index % 2:
                fingers.append((x, item))
                x += L
            else:
                wide = nm(END_DIFF) if index in (0, len(island) - 1) else nm(INNER_DIFF)
                regions.append((x, x + wide, item))
                x += wide
        canvas.box("diff", start, y0, x, y0 + W)
    x1, top, bottom = x, y0 + W, y0
    canvas.box("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, top + 125)
    if lvt:
        canvas.box("lvtn", x0 - 100, y0 - 200, x1 + 100, top + 200)

    # diffusion contacts
    licons = column(y0 + 60, top - 60, 170, 170)
    mcons = column(y0 + 60, top - 60, 170, 190)
    reach = reach or {}
    li_spans = {}
    for left, right, net in regions:
        centre = snap((left + right) / 2)
        for y in licons:
            canvas.box("licon", centre - 85, y, centre + 85, y + 170)
        for y in mcons:
            canvas.box("mcon", centre - 85, y, centre + 85, y + 170)
        li_spans[left] = [min(licons[0] - 80, mcons[0]), max(licons[-1] + 250, mcons[-1] + 170)]
        stripe = [centre - 130, mcons[0] - 60, centre + 130, mcons[-1] + 230]
        if net in reach:
            stripe[1], stripe[3] = min(stripe[1], reach[net]), max(stripe[3], reach[net])
        canvas.box("met1", *stripe)
        row.stripes.append((net, stripe))
        for bus, low, high in buses:
            if bus == net:
                canvas.stripe_via(stripe, y0 + nm(low), y0 + nm(high))

    # gates and dummy ties
    bar = {"top": (top + nm(BAR_GAP), top + nm(BAR_GAP + BAR_HEIGHT)),
           "bottom": (bottom - nm(BAR_GAP + BAR_HEIGHT), bottom - nm(BAR_GAP))}
    spans = {}
    for left, gate in fingers:
        if not isinstance(gate, Tie):
            spans.setdefault(gate, []).append(left)
    covered = {side: [(min(lefts) - 100, max(lefts) + L + 100) for net, lefts in spans.items() if sides[net] == side]
               for side in bar}
    for left, gate in fingers:
        low, high = bottom - nm(ENDCAP), top + nm(ENDCAP)
        if isinstance(gate, Tie):
            side = next(side for side in ("bottom", "top")
                        if not any(a - 800 < left + L and left < b + 800 for a, b in covered[side]))
            draw_tie(canvas, left, L, side, top if side == "top" else bottom, regions, gate, li_spans)
            if side == "top":
                high = top + nm(TIE_REACH)
            else:
                low = bottom - nm(TIE_REACH)
        elif sides[gate] == "top":
            high = bar["top"][1]
        else:
            low = bar["bottom"][0]
        canvas.box("poly", left, low, left + L, high)

    # gate bars
    for net, lefts in spans.items():
        low, high = bar[sides[net]]
        canvas.box("poly", min(lefts) - 100, low, max(lefts) + L + 100, high)
        centres = [left + L // 2 for left in sorted(lefts)]
        for centre in centres:
            canvas.box("licon", centre - 85, low + 80, centre + 85, low + 250)
        canvas.box("npc", centres[0] - 185, low - 20, centres[-1] + 185, high + 20)
        canvas.box("li", centres[0] - 165, low + 80, centres[-1] + 165, low + 250)
        contacts = column(centres[0] - 85, centres[-1] + 85, 170, 190)
        for x in contacts:
            canvas.box("mcon", x, low + 80, x + 170, low + 250)
        strip = [min(contacts[0] - 60, centres[0] - 200), low + 20, max(contacts[-1] + 230, centres[-1] + 200), low + 310]
        canvas.box("met1", *strip)
        row.strips[net] = strip

    # li stripes, stretched over the ties' jogs
    for left, right, net in regions:
        centre = snap((left + right) / 2)
        canvas.box("li", centre - 85, li_spans[left][0], centre + 85, li_spans[left][1])

    for net, low, high in buses:
        row.buses[net] = [x0, y0 + nm(low), x1, y0 + nm(high)]
        canvas.box("met2", *row.buses[net])
    row.box = [x0, y0, x1, top]
    return row


def draw_tie(canvas, left, length, side, edge, regions, net, li_spans):
    centre = left + length // 2
    half = max(length, 270) // 2
    sign = 1 if side == "top" else -1
    far = edge + sign * nm(TIE_REACH)

    # The pad widens only 0.15 um off the diffusion, to keep poly.4 to the diffusion beside the gate.
    canvas.box("poly", centre - half, edge + sign * 150, centre + half, far)
    contact = sorted((edge + sign * 300, edge + sign * 470))
    canvas.box("licon", centre - 85, contact[0], centre + 85, contact[1])
    canvas.box("npc", centre - 185, contact[0] - 100, centre + 185, contact[1] + 100)

    # li jog to the stripe of the same net beside the gate
    region = next(region for region in regions if region[2] == net and left in (region[1], region[0] - length))
    stripe = snap((region[0] + region[1]) / 2)
    jog = sorted((edge + sign * 220, far))
    canvas.box("li", min(stripe, centre) - 85, jog[0], max(stripe, centre) + 85, jog[1])
    span = li_spans[region[0]]
    span[0], span[1] = min(span[0], jog[0]), max(span[1], jog[1])


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
def draw_ring(canvas, x0, y0, x1, y1, well):
    """Tap ring around the box, an n-well ring on 'n', else a p+ ring. Returns its outer box."""
    band = nm(RING_WIDTH)
    implant = "nsdm" if well == "n" else "psdm"
    sides = [(x0 - band, y0 - band, x1 + band, y0), (x0 - band, y1, x1 + band, y1 + band),
             (x0 - band, y0, x0, y1), (x1, y0, x1 + band, y1)]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, *side)
        canvas.box(implant, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
    middle = band // 2
    for horizontal, at in ((True, y0 - middle), (True, y1 + middle), (False, x0 - middle), (False, x1 + middle)):
        low, high = (x0 + 200, x1 - 200) if horizontal else (y0 + 200, y1 - 200)
        for cut, space in (("licon", 170), ("mcon", 190)):
            for position in column(low, high, 170, space):
                if horizontal:
                    canvas.box(cut, position, at - 85, position + 170, at + 85)
                else:
                    canvas.box(cut, at - 85, position, at + 85, position + 170)
    if well == "n":
        canvas.box("nwell", x0 - band - 180, y0 - band - 180, x1 + band + 180, y1 + band + 180)
    return [x0 - band, y0 - band, x1 + band, y1 + band]


# ----------------------------------------------------------------------------
# Placement patterns
# ----------------------------------------------------------------------------
def spread(count, slots):
    return [(2 * n + 1) * slots // (2 * count) for n in range(count)]


def mirrored_row(first, second):
    """Islands of two devices in one mirrored row, with a dummy at each end. Each device is (fingers, source, gate,
    drain). The first is spread among the second in pairs; an odd half-count puts a single finger of the first at
    the centre and of the second at the ends."""
    halves = [device[0] // 2 for device in (first, second)]
    pairs, singles = zip(*(divmod(half, 2) for half in halves))
    chosen = set(spread(pairs[0], pairs[0] + pairs[1])) if pairs[0] else set()
    units = [0 if slot in chosen else 1 for slot in range(pairs[0] + pairs[1])]
    fingers = [1] * singles[1] + [device for device in units for _ in range(2)] + [0] * singles[0]
    runs = []
    for device in fingers:
        if runs and runs[-1][0] == device:
            runs[-1][1] += 1
        else:
            runs.append([device, 1])

    # left half from its end inward, then its mirror image
    left = []
    for device, count in runs:
        _, source, gate, drain = (first, second)[device]
        island = [source]
        for n in range(count):
            island += [gate, drain if n % 2 == 0 else source]
        left.append(island)
    right = [list(reversed(island)) for island in reversed(left)]
    islands = left[:-1] + [left[-1] + right[0][1:]] + right[1:]
    islands[0] = [islands[0][0], Tie(islands[0][0])] + islands[0]
    islands[-1] = islands[-1] + [Tie(islands[-1][-1]), islands[-1][-1]]
    return islands


def plain_row(fingers, source, gate, drain):
    island = [source, Tie(source), source]
    for n in range(fingers):
        island += [gate, drain if n % 2 == 0 else source]
    return [island + [Tie(island[-1]), island[-1]]]


def symmetric_pairs(rows, columns, pitch_x, pitch_y):
    """Point-symmetric pairs of slots (row, column), nearest the centre first."""
    centre = ((columns - 1) * pitch_x / 2, (rows - 1) * pitch_y / 2)
    pairs = {tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r in range(rows) for c in range(columns)}
    return sorted(pairs, key=lambda pair: ((pair[0][1] * pitch_x - centre[0]) ** 2 + (pair[0][0] * pitch_y - centre[1]) ** 2, pair))


def centroid_fill(rows, columns, pitch_x, pitch_y, first, second):
    """Unit name of each slot, None for a spare dummy, from (name, count) of two units. Odd units and spares take
    the slots nearest the centre, and the pairs of the first unit are spread over the pairs left."""
    pairs = symmetric_pairs(rows, columns, pitch_x, pitch_y)
    singles = [name for name, count in (first, second) if count % 2]
    singles += [None] * (rows * columns - first[1] - second[1])
    slots = {}
    while singles:
        for slot in pairs.pop(0):
            slots[slot] = singles.pop(0) if singles else second[0]
    chosen = set(spread(first[1] // 2, len(pairs)))
    for n, pair in enumerate(pairs):
        slots.update(dict.fromkeys(pair, first[0] if n in chosen else second[0]))
    return slots


def bus_levels(nets, width, gap=BUS_GAP, margin=0.05):
    """(net, low, high) in um of equal buses across a row of the given width."""
    height = nm((width - 2 * margin - (len(nets) - 1) * gap) / len(nets)) / 1000
    return [(net, margin + n * (height + gap), margin + n * (height + gap) + height) for n, net in enumerate(nets)]


# ----------------------------------------------------------------------------
# Transistor blocks
# ----------------------------------------------------------------------------
class Block:
    def __init__(self):
        self.box = None
        self.exits = []  # (net, layer, x where the wire to its trunk starts, low, high)


ROW_PITCH = 2 * nm(BAR_GAP + BAR_HEIGHT) + nm(ROW_SPACE)


def gate_exit(canvas, row, net, x_end):
    """Carry a gate strip on met1 to x_end, and up to a met2 stub ending there. Returns the stub's low and high."""
    strip = row.strips[net]
    middle = (strip[1] + strip[3]) // 2
    canvas.box("met1", strip[0], strip[1], x_end, strip[3])
    for layer in ("met1", "met2"):
        canvas.box(layer, x_end - 400, middle - 200, x_end, middle + 200)
    canvas.via("met1", "met2", x_end - 400, middle - 200, x_end, middle + 200)
    return middle - 200, middle + 200


def ring_tie(canvas, block, net):
    """A met2 stub from the bottom right corner of the block's ring."""
    x1, y0 = block.box[2], block.box[1]
    band = nm(RING_WIDTH)
    canvas.box("met2", x1 - 800, y0, x1, y0 + band)
    canvas.via("met1", "met2", x1 - 800, y0, x1, y0 + band)
    block.exits.append((net, "met2", x1 - 400, y0, y0 + band))


def transistor_block(canvas, x0, y0, rows, well, width):
    """Rows of fingers of one width stacked from the bottom in one guard ring, each (islands, length,
    sides, bus nets, lvt)."""
    block, band = Block(), nm(RING_WIDTH)
    inner_x, inner_y = x0 + band, y0 + band
    y, drawn = inner_y + nm(RING_CLEAR) + nm(BAR_GAP + BAR_HEIGHT), []
    for islands, length, sides, nets, lvt in rows:
        buses = bus_levels(nets, width)
        drawn.append(draw_row(canvas, inner_x + nm(RING_CLEAR), y, islands, width, length,
                              "p" if well == "n" else "n", sides, buses, lvt))
        y += nm(width) + ROW_PITCH
    return close_block(canvas, block, drawn, inner_x, inner_y, well)


# ----------------------------------------------------------------------------
# Resistor and capacitor units
# ----------------------------------------------------------------------------
def draw_resistor(canvas, x, y, width, length):
    """One res_high_po unit of width and length (um), poly corner at (x, y), with slotted head contacts.
    Returns the met1 of its lower and upper heads."""
    width, length, head = nm(width), nm(length), nm(RES_HEAD)
    canvas.box("poly", x, y, x + width, y + 2 * head + length)
    canvas.box("polyres", x, y + head, x + width, y + head + length)
    canvas.box("li", x, y, x + width, y + head + 80)
    canvas.box("li", x, y + head + length - 80, x + width, y + 2 * head + length)
    heads = []
    for low in (y + head - nm(RES_CONTACT), y + head + length):
        high = low + nm(RES_CONTACT)
        for left in column(x + 265, x + width - 265, 190, 520):
            canvas.box("licon", left, low, left + 190, high)
        metal = [x + 20, low, x + width - 20, high]
        canvas.box("met1", *metal)
        canvas.cuts("mcon", metal[0] + 60, low + 60, metal[2] - 60, high - 60)
        heads.append(metal)
    return heads


def draw_mim(canvas, x, y, side):
    """cap_mim_m3_1 of the given side (um) with capm's corner at (x, y). Returns the top plate's met4 and the bottom plate's met3 tab."""
    side = nm(side)
    canvas.box("capm", x, y, x + side, y + side)
    canvas.box("met3", x - 200, y - 200, x + side + 1660, y + side + 200)
    top = [x + 195, y + 195, x + side - 195, y + side - 195]
    canvas.box("met4", *top)
    canvas.cuts("via3", x + 400, y + 400, x + side - 400, y + side - 400)
    return top, [x + side + 1000, y - 200, x + side + 1660, y + side + 200]


# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
def trunk_span(trunks):
    return sum(nm(width) for _, width in trunks) + (len(trunks) - 1) * nm(TRUNK_SPACE)


def draw_trunks(canvas, x0, exits, trunks, inner=()):
    """Vertical met3 trunks from x0, one a net of (net, width in um), labelled but for the inner nets. An exit
    left of x0 runs right to its trunk, one right of the trunks runs left to it."""
    spans, x = {}, x0
    for net, width in trunks:
        spans[net] = (x, x + nm(width))
        x += nm(width) + nm(TRUNK_SPACE)
    reach = {}
    for net, layer, start, low, high in exits:
        left, right = spans[net]
        canvas.box(layer, min(start, left), low, max(start, right), high)
        canvas.via(*(("met2", "met3") if layer == "met2" else ("met3", "met4")), left, low, right, high)
        reach.setdefault(net, []).extend((low, high))
    for net, (left, right) in spans.items():
        low, high = min(reach[net]) - 300, max(reach[net]) + 300
        canvas.box("met3", left, low, right, high)
        if net not in inner:
            canvas.label("met3", net, (left + right) // 2, (low + high) // 2)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write(draw):
    """Draw one cell with draw(layout), which returns the cell, and write it to build/gds/CELL.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = GDS_DIR / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path.relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Block exits
# ----------------------------------------------------------------------------
def close_block(canvas, block, drawn, inner_x, inner_y, well):
    """Carry the rows' gate strips and buses out on the right as met2 exits, and ring the rows."""
    right = max(row.box[2] for row in drawn) + nm(RING_EXIT) - 400
    for row in drawn:
        for net in row.strips:
            block.exits.append((net, "met2", right - 400, *gate_exit(canvas, row, net, right)))
        for net, bus in row.buses.items():
            block.exits.append((net, "met2", bus[2] - 100, bus[1], bus[3]))
    top = drawn[-1].box[3] + nm(BAR_GAP + BAR_HEIGHT) + nm(RING_CLEAR)
    block.box = draw_ring(canvas, inner_x, inner_y, right + 400, top, well)
    return block


# ----------------------------------------------------------------------------
# Followers and their sinks
# ----------------------------------------------------------------------------
class Device:
    """Finger size (um) and nets of one device of a follower row, outer being the net at an island's ends."""

    def __init__(self, width, length, outer, gate, inner, lvt=False):
        self.width, self.length, self.lvt = width, length, lvt
        self.outer, self.gate, self.inner = outer, gate, inner


def follower_block(canvas, x0, y0, rows, follower, sink):
    """Rows of islands of a follower and its sink, each row a list of (device, fingers) from the left, in one p+
    ring. Diffusion tops line up, the follower's gate bar lies above and the sink's below, so the sink must be
    the wider. An even island has its outer net at both ends; a row ends in a dummy on each side."""
    assert sink.width >= follower.width, "the sink's gate bar runs under the follower"
    block, band = Block(), nm(RING_WIDTH)
    inner_x, inner_y = x0 + band, y0 + band
    # The buses keep 0.2 um from the follower's edges, so that their vias stay inside both devices' stripes.
    levels = bus_levels([follower.outer, follower.inner, sink.outer], follower.width, margin=0.2)
    top = inner_y + nm(RING_CLEAR) + nm(BAR_GAP + BAR_HEIGHT) + nm(sink.width)
    drawn = []
    for row in rows:
        x, strips, stop = inner_x + nm(RING_CLEAR), {}, None
        for number, (device, fingers) in enumerate(row):
            start = device.outer if fingers % 2 == 0 or number == 0 else device.inner
            other = device.inner if start == device.outer else device.outer
            island = [start]
            for n in range(fingers):
                island += [device.gate, other if n % 2 == 0 else start]
            if number == 0:
                island = [start, Tie(start)] + island
            if number == len(row) - 1:
                island += [Tie(island[-1]), island[-1]]
            lift = device.width - follower.width
            buses = [(net, low + lift, high + lift) for net, low, high in levels]
            side = "top" if device is follower else "bottom"
            drawn_island = draw_row(canvas, x, top - nm(device.width), [island], device.width, device.length, "n",
                                    {device.gate: side}, buses, device.lvt)
            for net, strip in drawn_island.strips.items():
                old = strips.get(net, strip)
                strips[net] = [min(old[0], strip[0]), strip[1], max(old[2], strip[2]), strip[3]]
            x, stop = drawn_island.box[2] + nm(ISLAND_GAP), drawn_island.box[2]
        row = Row()
        row.strips, row.box = strips, [inner_x + nm(RING_CLEAR), top - nm(sink.width), stop, top]
        canvas.box("nsdm", row.box[0] - 125, row.box[1] - 125, stop + 125, top + 125)
        for net, low, high in levels:
            row.buses[net] = [row.box[0], top - nm(follower.width) + nm(low), stop, top - nm(follower.width) + nm(high)]
            canvas.box("met2", *row.buses[net])
        drawn.append(row)
        top += nm(sink.width) + ROW_PITCH

    return close_block(canvas, block, drawn, inner_x, inner_y, "p")


# ----------------------------------------------------------------------------
# Narrow resistor unit
# ----------------------------------------------------------------------------
def draw_narrow_resistor(canvas, x, y, width, length):
    """One res_high_po unit too narrow for two head slots (0.69 or 1.41 um), poly corner at (x, y), with one
    slot a head. Returns the met1 of its lower and upper heads."""
    width, length, head = nm(width), nm(length), nm(RES_HEAD)
    canvas.box("poly", x, y, x + width, y + 2 * head + length)
    canvas.box("polyres", x, y + head, x + width, y + head + length)
    slot = x + snap((width - 190) / 2)
    heads = []
    for low in (y + head - nm(RES_CONTACT), y + head + length):
        high = low + nm(RES_CONTACT)
        canvas.box("licon", slot, low, slot + 190, high)
        canvas.box("li", x, low - 80, x + width, high + 80)
        metal = [x + 20, low, x + width - 20, high]
        canvas.box("met1", *metal)
        canvas.cuts("mcon", metal[0] + 60, low + 60, metal[2] - 60, high - 60)
        heads.append(metal)
    return heads


# ----------------------------------------------------------------------------
# MOS capacitor arrays
# ----------------------------------------------------------------------------
TAP_GAP          = 0.30
STACK_WIDTH      = 1.20
STACK_PITCH      = 6.00
PLANE_CLEAR      = 0.50


def pillar(canvas, lower, upper, x, y, width=STACK_WIDTH):
    """Cuts from lower to upper metal centred on (x, y), as many as a pad of the given width (um) holds at each
    level. Returns the largest pad of each metal drawn."""
    half, drawn = nm(width) // 2, {}
    for level in range(METALS.index(lower), METALS.index(upper)):
        cut = CUT_ABOVE[METALS[level]]
        size, _, below, above = CUTS[cut]
        pads = [(metal, max(2 * half, size + 2 * margin), max(PAD[metal], size + 2 * margin), margin)
                for metal, margin in zip(METALS[level:level + 2], (below, above))]
        across = min(wide - 2 * margin for _, wide, _, margin in pads) // 2
        along = min(high - 2 * margin for _, _, high, margin in pads) // 2
        canvas.cuts(cut, x - across, y - along, x + across, y + along)
        for metal, wide, high, _ in pads:
            box = [x - wide // 2, y - high // 2, x + wide // 2, y + high // 2]
            if metal != "li":
                canvas.box(metal, *box)
                old = drawn.get(metal, box)
                drawn[metal] = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
    return drawn


def plane(canvas, layer, boxes, holes, clear=PLANE_CLEAR, band=20.0):
    """One sheet of metal over the boxes, less each hole grown by clear. The sheet is written in abutting bands,
    because a GDS boundary holds at most 8,191 points."""
    sheet, cleared = db.Region(), db.Region()
    for box in boxes:
        sheet.insert(db.Box(*box))
    for hole in holes:
        cleared.insert(db.Box(*hole))
    sheet -= cleared.sized(nm(clear))
    outline = sheet.bbox()
    for y in range(outline.bottom, outline.top, nm(band)):
        strip = db.Region(db.Box(outline.left, y, outline.right, min(y + nm(band), outline.top)))
        canvas.cell.shapes(canvas.index[layer]).insert(sheet & strip)


class Array:
    def __init__(self):
        self.box = None
        self.holes = []  # met4 pads of the gate stacks, to be cleared in the VSS plane
        self.pairs = []  # diffusion box of each pair of rows


def stack_centres(left, right):
    return [x + nm(STACK_WIDTH) // 2 for x in column(left, right, nm(STACK_WIDTH), nm(STACK_PITCH - STACK_WIDTH))]


def tap_strip(canvas, left, right, y):
    """p+ strip on VSS from y up, with stacks to met4 along it."""
    band = nm(RING_WIDTH)
    for layer in ("tap", "li", "met1"):
        canvas.box(layer, left, y, right, y + band)
    canvas.box("psdm", left - 125, y - 125, right + 125, y + band + 125)
    for x in column(left + 200, right - 200, 170, 170):
        canvas.box("licon", x, y + band // 2 - 85, x + 170, y + band // 2 + 85)
    for x in column(left + 200, right - 200, 170, 190):
        canvas.box("mcon", x, y + band // 2 - 85, x + 170, y + band // 2 + 85)
    for x in stack_centres(left, right):
        pillar(canvas, "met1", "met4", x, y + band // 2)


def moscap_array(canvas, x0, y0, pairs, width, length, gate, lvt=False):
    """MOS capacitance of the gate net on diffusion and taps tied to VSS, corner at (x0, y0). Each entry of pairs
    is the finger count of two rows that share one gate bar; a short pair lines up on the right. p+ strips lie
    below, between and above the pairs. Stacks go up to met5 from the bars and to met4 from the strips; the
    caller draws the planes."""
    array, W, L = Array(), nm(width), nm(length)

    def span(fingers):
        return 2 * nm(END_DIFF) + fingers * L + (fingers - 1) * nm(INNER_DIFF)

    right = x0 + max(span(fingers) for fingers in pairs)
    band, gap = nm(RING_WIDTH), nm(TAP_GAP)
    y = y0
    for number, fingers in enumerate(pairs):
        reach = max(span(count) for count in pairs[max(number - 1, 0):number + 1])
        tap_strip(canvas, right - reach, right, y)
        left = right - span(fingers)
        island = ["VSS"]
        for _ in range(fingers):
            island += [gate, "VSS"]
        lower = draw_row(canvas, left, y + band + gap, [island], width, length, "n", {gate: "top"}, lvt=lvt,
                         reach={"VSS": y + band // 2})
        upper_y = lower.box[3] + nm(2 * BAR_GAP + BAR_HEIGHT)
        upper = draw_row(canvas, left, upper_y, [island], width, length, "n", {gate: "bottom"}, lvt=lvt,
                         reach={"VSS": upper_y + W + gap + band // 2})
        array.pairs.append(lower.box[:3] + upper.box[3:])

        # The rows draw one poly contact a finger on their shared bar. More go between, because each poly
        # contact is about 145 ohm.
        strip = lower.strips[gate]
        centres = [left + nm(END_DIFF) + n * (L + nm(INNER_DIFF)) + L // 2 for n in range(fingers)]
        for first, second in zip(centres, centres[1:]):
            for x in column(first + 255, second - 255, 170, 170):
                canvas.box("licon", x, strip[1] + 60, x + 170, strip[1] + 230)
        for x in stack_centres(strip[0], strip[2]):
            array.holes.append(pillar(canvas, "met1", "met5", x, (strip[1] + strip[3]) // 2)["met4"])
        y = upper_y + W + gap
    tap_strip(canvas, right - span(pairs[-1]), right, y)
    array.box = [x0, y0, right, y + band]
    return array
