# ----------------------------------------------------------------------------
# misbal_bias.py : klayout.db drawing of the misbal bias network
# ----------------------------------------------------------------------------

import sys

from shapes import (BAR_GAP, BAR_HEIGHT, END_DIFF, INNER_DIFF, ISLAND_GAP, RES_HEAD, RING_CLEAR, RING_EXIT,
                    RING_WIDTH, ROW_SPACE, Block, Canvas, Tie, bus_levels, column, draw_mim, draw_resistor,
                    close_block, draw_ring, draw_row, draw_trunks, mirrored_row, nm, plain_row, ring_tie,
                    symmetric_pairs, write)

# ----------------------------------------------------------------------------
# Counts and sizes (um), as in netlist/misbal_bias.spice
# ----------------------------------------------------------------------------
MIRRORS          = [("PB", 5), ("G1", 27), ("VBS", 27), ("VGF", 11), ("VGM", 10)]
MIRROR_ROWS      = 4
MIRROR_WIDTH     = 4.0
MIRROR_LENGTH    = 1.2
BASE_UNITS       = 8
BASE_WIDTH       = 8.0

REPLICA_WIDTH    = 5.0
M2N_LENGTH       = 0.18
CASCODE_LENGTH   = 0.15
COPY_UNITS       = 4
M2P_UNITS        = 16
M2P_LENGTH       = 0.15
VC_FEED_UNITS    = 4
VC_STRING        = 8
FOLLOWER_UNITS   = 32

IREF_WIDTH       = 4.0
IREF_LENGTH      = 2.0
SINK_WIDTH       = 7.2
SINK_LENGTH      = 0.5
FSINK_WIDTH      = 6.0
FSINK_LENGTH     = 0.5
STARTUP_WIDTH    = 1.0
STARTUP_LENGTH   = 0.5
SWITCH_WIDTH     = 1.0
SWITCH_LENGTH    = 0.15
INVERTER_NWIDTH  = 0.65
INVERTER_PWIDTH  = 1.0

# resistor strings: net at the first unit, units, units a row, width, length
SINK_STRING      = ("NSR", 12, 3, 5.73, 2.48)
FOLLOWER_STRING  = ("NNF", 10, 5, 5.73, 4.7)
RFR_STRING       = ("RFR", 1, 1, 1.41, 21.23)

MIM_SIDE         = 31.5
MIM_NETS         = ["VNM", "VNF", "VGM", "VGF", "VC", "VCP"]

# ----------------------------------------------------------------------------
# Drawing rules of the cell (um)
# ----------------------------------------------------------------------------
BLOCK_SPACE      = 2.00
WELL_SPACE       = 2.50
LEVEL_HEIGHT     = 0.40
LEVEL_PITCH      = 0.70
RES_CLEAR        = 1.00
RES_SPACE        = 0.60
RES_ROW_SPACE    = 1.50
RES_STEP         = 3.00
MIM_SPACE        = 2.00
MIM_CLEAR        = 1.50


# ----------------------------------------------------------------------------
# Rows of mixed width
# ----------------------------------------------------------------------------
class Line:
    """One row of a block: islands, finger width and length, gate bar sides, met2 buses over the diffusion,
    and levels, which carry nets of a narrow row on met2 in a channel below it."""

    def __init__(self, islands, width, length, sides, buses=(), levels=(), lvt=False, offset=0.0):
        self.islands, self.width, self.length, self.sides = islands, width, length, sides
        self.buses, self.levels, self.lvt, self.offset = list(buses), list(levels), lvt, offset


TAP = Line(None, 0, 0, {})


def line_span(islands, length):
    span = (len(islands) - 1) * nm(ISLAND_GAP)
    for island in islands:
        span += (len(island) // 2) * nm(length) + 2 * nm(END_DIFF) + (len(island) // 2 - 1) * nm(INNER_DIFF)
    return span


def line_block(canvas, x0, y0, well, lines):
    """Lines stacked from the bottom in one guard ring; gates and buses leave on met2 at the right."""
    block, band, bar = Block(), nm(RING_WIDTH), nm(BAR_GAP + BAR_HEIGHT)
    inner_x, inner_y = x0 + band, y0 + band
    left, y, drawn = inner_x + nm(RING_CLEAR), inner_y + nm(RING_CLEAR), []
    taps = []
    for line in lines:
        if line is TAP:
            taps.append(y - nm(ROW_SPACE) + nm(RING_CLEAR))
            y = taps[-1] + band + nm(RING_CLEAR)
            continue
        levels = {}
        for net in line.levels:
            levels[net] = (y, y + nm(LEVEL_HEIGHT))
            y += nm(LEVEL_PITCH)
        buses = bus_levels(line.buses, line.width, gap=0.3, margin=0.08) if line.buses else ()
        row = draw_row(canvas, left + nm(line.offset), y + bar, line.islands, line.width, line.length,
                       "p" if well == "n" else "n", line.sides, buses, line.lvt,
                       reach={net: low for net, (low, _) in levels.items()})
        for net, (low, high) in levels.items():
            stripes = [stripe for name, stripe in row.stripes if name == net]
            for stripe in stripes:
                canvas.stripe_via(stripe, low, high)
            canvas.box("met2", stripes[0][0], low, row.box[2], high)
            block.exits.append((net, "met2", row.box[2] - 100, low, high))
        drawn.append(row)
        y = row.box[3] + bar + nm(ROW_SPACE)

    close_block(canvas, block, drawn, inner_x, inner_y, well)
    for low in taps:
        tap_line(canvas, inner_x, low, block.box[2] - band, well)
    return block


def tap_line(canvas, x0, y0, x1, well):
    """A tap strip across a ring, joining its sides, so that no diffusion of a wide block lies far from a tap."""
    band = nm(RING_WIDTH)
    for layer in ("tap", "li", "met1"):
        canvas.box(layer, x0, y0, x1, y0 + band)
    canvas.box("nsdm" if well == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y0 + band + 125)
    middle = y0 + band // 2
    for cut, space in (("licon", 170), ("mcon", 190)):
        for x in column(x0 + 200, x1 - 200, 170, space):
            canvas.box(cut, x, middle - 85, x + 170, middle + 85)


# ----------------------------------------------------------------------------
# PMOS mirrors from PB
# ----------------------------------------------------------------------------
def mirror_slots(rows, columns):
    """Net of each unit slot. The odd units of the odd devices take the centre, and the point-symmetric pairs
    left go to the device furthest behind its share, so that every device spreads from the centre outward."""
    assert rows * columns == sum(count for _, count in MIRRORS), "every slot holds one unit"
    pairs = symmetric_pairs(rows, columns, 1.8, 5.8)
    singles = [net for net, count in MIRRORS if count % 2]
    slots = {}
    while singles:
        for slot, net in zip(pairs.pop(0), singles[:2]):
            slots[slot] = net
        singles = singles[2:]
    shares = {net: count // 2 for net, count in MIRRORS}
    taken = dict.fromkeys(shares, 0)
    for n, pair in enumerate(pairs):
        net = max(shares, key=lambda name: (n + 1) * shares[name] / len(pairs) - taken[name])
        taken[net] += 1
        slots.update(dict.fromkeys(pair, net))
    return slots


def source_pairs(drains, gate, source):
    """Islands of two units about a shared source, with a shorted dummy at each end of the row."""
    islands = [[drains[n], gate, source, gate, drains[n + 1]] for n in range(0, len(drains), 2)]
    islands[0] = [drains[0], Tie(drains[0])] + islands[0]
    islands[-1] = islands[-1] + [Tie(drains[-1]), drains[-1]]
    return islands


def vdd_block(canvas, x0, y0):
    """Power-down switch and pin inverters, then the mirror array with the base current's row at its centre."""
    lines = [
        Line([["VDD", "ENI", "PB"]], SWITCH_WIDTH, SWITCH_LENGTH, {"ENI": "top"}, levels=["VDD", "PB"]),
        Line([["ENB", "EN", "VDD"]], INVERTER_PWIDTH, SWITCH_LENGTH, {"EN": "top"}, levels=["ENB", "VDD"]),
        Line([["VDD", "ENB", "ENI"]], INVERTER_PWIDTH, SWITCH_LENGTH, {"ENB": "top"}, levels=["VDD", "ENI"]),
    ]
    columns = sum(count for _, count in MIRRORS) // MIRROR_ROWS
    slots = mirror_slots(MIRROR_ROWS, columns)
    array = []
    for r in range(MIRROR_ROWS):
        drains = [slots[(r, c)] for c in range(columns)]
        nets = [net for net, _ in MIRRORS if net in drains] + ["VDD"]
        array.append(Line(source_pairs(drains, "PB", "VDD"), MIRROR_WIDTH, MIRROR_LENGTH, {"PB": "top"}, nets))
    full = line_span(array[0].islands, MIRROR_LENGTH)
    base = source_pairs(["D2"] * BASE_UNITS, "PB", "VDD")
    offset = (full - line_span(base, MIRROR_LENGTH)) // 2 // 5 * 5 / 1000
    # The base row's middle lies too far from the ring for the latch-up rule, so a tap line runs on each side.
    base = Line(base, BASE_WIDTH, MIRROR_LENGTH, {"PB": "top"}, ["D2", "VDD"], offset=offset)
    array[MIRROR_ROWS // 2:MIRROR_ROWS // 2] = [TAP, base, TAP]
    block = line_block(canvas, x0, y0, "n", lines + array)
    ring_tie(canvas, block, "VDD")
    return block


# ----------------------------------------------------------------------------
# PMOS replica on VDDP
# ----------------------------------------------------------------------------
def vddp_block(canvas, x0, y0):
    """VC's feed spread among the M2P replica's fingers, the replica's cascodes beside the VCP string, and the
    switches of D2P and VCP."""
    replica = mirrored_row((VC_FEED_UNITS, "VDDP", "D2P", "VC"), (M2P_UNITS, "VDDP", "D2P", "D2PX"))
    cascode = plain_row(M2P_UNITS, "D2PX", "VCP", "D2P")
    string = ["VCP", "VCP", "PVC1", "VCP", "PVC2", "VCP", "VDDP", "VCP", "PVC2"]
    lines = [
        Line([["D2P", "ENI", "VDDP", "ENI", "VCP"]], SWITCH_WIDTH, SWITCH_LENGTH, {"ENI": "top"},
             levels=["D2P", "VDDP", "VCP"]),
        Line(replica, REPLICA_WIDTH, M2P_LENGTH, {"D2P": "top"}, ["VDDP", "VC", "D2PX"]),
        Line(cascode + [string], REPLICA_WIDTH, M2P_LENGTH, {"VCP": "top"}, ["D2PX", "D2P", "VCP", "VDDP", "PVC2"]),
    ]
    block = line_block(canvas, x0, y0, "n", lines)
    ring_tie(canvas, block, "VDDP")
    return block


# ----------------------------------------------------------------------------
# NMOS replicas and cascode strings
# ----------------------------------------------------------------------------
def replica_block(canvas, x0, y0):
    """The M2N replica between the two halves of its copy, with VCP's sink and the M1 replica beside them; the
    cascodes above in the same order, followed by the VC string; the follower replica over its own row."""
    copy = ["D2CX", "D2", "VSS", "D2", "D2CX"]
    devices = [["D2CX", Tie("D2CX")] + copy, ["D2X", "D2", "VSS"], copy, ["VSS", "D2", "VCP"], ["RFR", "G1", "G1"]]
    cascode = ["D2CX", "VC", "D2P", "VC", "D2CX"]
    string = ["VC"]
    for n in range(1, VC_STRING):
        string += ["VC", f"NVC{n}"]
    string += ["VC", "VSS", Tie("VSS"), "VSS"]
    cascodes = [["D2CX", Tie("D2CX")] + cascode, ["D2X", "VC", "D2"], cascode, string]
    follower = plain_row(FOLLOWER_UNITS, "VNF", "VGF", "VGF")[0][:-2]
    lines = [
        Line(devices, REPLICA_WIDTH, M2N_LENGTH, {"D2": "top", "G1": "bottom"},
             ["D2CX", "VSS", "D2X", "VCP", "RFR", "G1"], lvt=True),
        Line(cascodes, REPLICA_WIDTH, CASCODE_LENGTH, {"VC": "top"}, ["D2CX", "D2P", "D2X", "D2", "VC", "VSS"],
             lvt=True),
        Line([follower, ["VNM", "VGM", "VGM"]], REPLICA_WIDTH, CASCODE_LENGTH, {"VGF": "top", "VGM": "bottom"},
             ["VNF", "VGF", "VNM", "VGM"], lvt=True),
    ]
    block = line_block(canvas, x0, y0, "p", lines)
    ring_tie(canvas, block, "VSS")
    return block


# ----------------------------------------------------------------------------
# NMOS references, start-up and power-down
# ----------------------------------------------------------------------------
def reference_block(canvas, x0, y0):
    switches = [["IREF", "ENB", "VSS", "ENB", "D2"], ["VC", "ENB", "VSS", "ENB", "G1"],
                ["VBS", "ENB", "VSS", "ENB", "VGF"], ["VNF", "ENB", "VSS", "ENB", "VGM"], ["VNM", "ENB", "VSS"]]
    lines = [
        Line([["IREF", Tie("IREF"), "IREF", "IREF", "VSS", "IREF", "PB", Tie("PB"), "PB"]], IREF_WIDTH, IREF_LENGTH,
             {"IREF": "top"}, ["IREF", "VSS", "PB"]),
        Line([["NSR", Tie("NSR"), "NSR", "VBS", "VBS", "VBS", "NSR", Tie("NSR"), "NSR"]], SINK_WIDTH, SINK_LENGTH,
             {"VBS": "top"}, ["NSR", "VBS"]),
        Line([["NNF", "VNF", "VNF"], ["VNM", "VNM", "VSS"]], FSINK_WIDTH, FSINK_LENGTH,
             {"VNF": "top", "VNM": "bottom"}, ["NNF", "VNF", "VNM", "VSS"]),
        Line([["VDD", "D2", "VC"]], STARTUP_WIDTH, STARTUP_LENGTH, {"D2": "top"}, levels=["VDD", "VC"]),
        Line(switches, SWITCH_WIDTH, SWITCH_LENGTH, {"ENB": "top"},
             levels=["VSS", "IREF", "D2", "VC", "G1", "VBS", "VGF", "VNF", "VGM", "VNM"]),
        Line([["ENB", "EN", "VSS"]], INVERTER_NWIDTH, SWITCH_LENGTH, {"EN": "top"}, levels=["ENB", "VSS"]),
        Line([["VSS", "ENB", "ENI"]], INVERTER_NWIDTH, SWITCH_LENGTH, {"ENB": "top"}, levels=["VSS", "ENI"]),
    ]
    block = line_block(canvas, x0, y0, "p", lines)
    ring_tie(canvas, block, "VSS")
    return block


# ----------------------------------------------------------------------------
# Resistor strings
# ----------------------------------------------------------------------------
def resistor_string(canvas, x0, y0, net, count, per_row, width, length):
    """Units in series, snaking up rows of an odd number of units between dummies, in a p+ ring. The first
    unit's lower head leaves on met2 as net, and the last unit's upper head joins the end dummy and the ring."""
    assert per_row % 2 and count % per_row == 0, "each row ends on an upper head"
    block, band = Block(), nm(RING_WIDTH)
    rows = count // per_row
    pitch, span = nm(width + RES_SPACE), nm(length + 2 * RES_HEAD)
    left, bottom = x0 + band + nm(RES_CLEAR), y0 + band + nm(RES_CLEAR)
    right = left + (per_row + 2) * pitch - nm(RES_SPACE)
    inner = [x0 + band, y0 + band, right + nm(RES_CLEAR),
             bottom + rows * span + (rows - 1) * nm(RES_ROW_SPACE) + nm(RES_CLEAR)]
    heads = {}
    for r in range(rows):
        y = bottom + r * (span + nm(RES_ROW_SPACE))
        for layer, margin in (("npc", 95), ("psdm", 110), ("rpm", 200)):
            canvas.box(layer, left - margin, y - margin, right + margin, y + span + margin)
        for slot in range(per_row + 2):
            heads[(r, slot)] = draw_resistor(canvas, left + slot * pitch, y, width, length)
            if slot in (0, per_row + 1):
                reach = inner[0] if slot == 0 else inner[2]
                for metal in heads[(r, slot)]:
                    canvas.box("met1", min(metal[0], reach), metal[1], max(metal[2], reach), metal[3])

    # joints: upper heads after an even place in the row, lower after an odd one, up to the next row at its end
    order = [(r, 1 + (c if r % 2 == 0 else per_row - 1 - c)) for r in range(rows) for c in range(per_row)]
    ends = order[1:] + [(rows - 1, per_row + 1 if (rows - 1) % 2 == 0 else 0)]
    for n, (here, there) in enumerate(zip(order, ends)):
        side = 1 if n % per_row % 2 == 0 else 0
        a = heads[here][side]
        b = heads[there][side if there[0] == here[0] else 0]
        canvas.box("met1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    first = heads[order[0]][0]
    low, high = first[1] + 100, first[1] + 900
    canvas.box("met2", first[0], low, first[2], high)
    canvas.via("met1", "met2", first[0], low, first[2], high)
    block.exits.append((net, "met2", first[2] - 100, low, high))
    block.box = draw_ring(canvas, *inner, "p")
    ring_tie(canvas, block, "VSS")
    return block


# ----------------------------------------------------------------------------
# Bypass capacitors
# ----------------------------------------------------------------------------
def bypass(canvas, x, y, net):
    """One MIM unit, its top plate to net's trunk and its bottom plate to VSS's, both on met4."""
    top, tab = draw_mim(canvas, x, y, MIM_SIDE)
    plate = (top[1] + top[3]) // 2
    canvas.via("met3", "met4", tab[0], top[1], tab[2], top[1] + 1000)
    return [(net, "met4", top[0], plate - 500, plate + 500), ("VSS", "met4", tab[0], top[1], top[1] + 1000)]


# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
TRUNKS = [("IREF", 0.8), ("PB", 0.8), ("G1", 0.8), ("VBS", 0.8), ("VGF", 0.8), ("VNF", 0.8), ("VGM", 0.8),
          ("VNM", 0.8), ("D2", 0.8), ("D2P", 0.8), ("VC", 0.8), ("VCP", 0.8), ("EN", 0.8), ("ENB", 0.8),
          ("ENI", 0.8), ("D2X", 0.8), ("D2CX", 0.8), ("D2PX", 0.8), ("PVC2", 0.8), ("RFR", 0.8), ("NSR", 0.8),
          ("NNF", 0.8), ("VDDP", 1.5), ("VDD", 1.5), ("VSS", 2.0)]
INNER = ["ENB", "ENI", "D2X", "D2CX", "D2PX", "PVC2", "RFR", "NSR", "NNF"]


# ----------------------------------------------------------------------------
# Bias cell
# ----------------------------------------------------------------------------
def draw_bias(layout):
    cell = layout.create_cell("misbal_bias")
    canvas = Canvas(layout, cell)
    space = nm(BLOCK_SPACE)

    # resistor strings at the bottom, the M1 replica's unit beside the sink string and raised off its exit
    sink = resistor_string(canvas, 0, 0, *SINK_STRING)
    rfr = resistor_string(canvas, sink.box[2] + space, nm(RES_STEP), *RFR_STRING)
    follower = resistor_string(canvas, 0, max(sink.box[3], rfr.box[3]) + space, *FOLLOWER_STRING)

    # transistor blocks above, the two n-wells apart
    reference = reference_block(canvas, 0, follower.box[3] + space)
    replica = replica_block(canvas, 0, reference.box[3] + space)
    vddp = vddp_block(canvas, 0, replica.box[3] + space)
    vdd = vdd_block(canvas, 0, vddp.box[3] + nm(WELL_SPACE))
    blocks = [sink, rfr, follower, reference, replica, vddp, vdd]
    exits = [item for block in blocks for item in block.exits]
    spine = max(block.box[2] for block in blocks) + nm(RING_EXIT)

    # bypass units over the blocks, against the trunks
    mim_x = spine - nm(MIM_CLEAR) - nm(MIM_SIDE) - 1660
    for n, net in enumerate(MIM_NETS):
        exits += bypass(canvas, mim_x, nm(MIM_CLEAR) + n * (nm(MIM_SIDE) + nm(MIM_SPACE)), net)

    draw_trunks(canvas, spine, exits, TRUNKS, INNER)
    return cell


if __name__ == "__main__":
    sys.exit(write(draw_bias))
