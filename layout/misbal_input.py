# ----------------------------------------------------------------------------
# misbal_input.py : klayout.db drawing of the misbal input network
# ----------------------------------------------------------------------------

import sys

from shapes import (BAR_GAP, BAR_HEIGHT, RES_HEAD, RING_CLEAR, RING_EXIT, RING_WIDTH, Canvas, draw_mim,
                    draw_narrow_resistor, draw_resistor, draw_ring, draw_row, gate_exit, nm, plain_row, write)

# ----------------------------------------------------------------------------
# Counts and sizes (um), as in netlist/misbal_input.spice
# ----------------------------------------------------------------------------
SINK_FINGERS     = 36      # 18 units of two fingers
SINK_WIDTH       = 7.2     # a finger, half of the unit's 14.4 um
SINK_LENGTH      = 0.5
DEGEN_STRINGS    = 3
DEGEN_WIDTH      = 5.73
DEGEN_LENGTH     = 2.48
BIAS_LENGTH      = 21.0
NARROW_WIDTH     = 0.69
MIM_SIDE         = 31.5

# ----------------------------------------------------------------------------
# Drawing rules of the input network (um)
# ----------------------------------------------------------------------------
MIM_GAP          = 1.2
BRIDGE           = 4.0
RES_CLEAR        = 1.0
RES_SPACE        = 0.6
RES_TO_GATE      = 1.0
NARROW_SPACE     = 1.0
NARROW_RAISE     = 1.0
S1_BUS           = 1.5
NS_BUS           = 1.5
STACK            = 1.5
CHANNEL_CLEAR    = 0.6
CHANNEL_LINE     = 0.6
CHANNEL_SPACE    = 0.4
VSS_RISE         = 12.0

# Bottom plates of two nets stay MIM_GAP apart, for capm.2b and for Magic's
# 1.34 um from a capm to unrelated met3 (0.2 um enclosure plus the gap).

# Keep the straps from the heads to the ring and to NS's bus under 3 um wide.
# Magic's met1.3a and met2.3a otherwise flag the ring or the bus between two
# such wide straps.
HEAD_STRAP       = 1.5

# A lone 0.69 um unit needs 0.29 um of rpm either side for rpm.1a.
IMPLANTS         = (("npc", 95), ("psdm", 110), ("rpm", 300))

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# MIM slots, top row first. The top edge faces M1's source in the core, so
# S1's port, the sink and every CcN and CcP unit (top plate on S1) lie in the
# two rows along it.
#   P  CcP unit, S1 over G2P          G  G1 bypass, G1 over VSS
#   N  CcN unit, S1 over G2N          F  sink gate filter, VBF over VSS
#   K  sink and its degeneration      R  bias and filter resistors
PLAN = ["PPPNK",
        "PPPNN",
        "GGGFR"]
PLATES = {"P": ("S1", "G2P"), "N": ("S1", "G2N"), "G": ("G1", "VSS"), "F": ("VBF", "VSS")}
UNITS = {"P": 6, "N": 3, "G": 3, "F": 1}

SIDE    = nm(MIM_SIDE)
PITCH_X = SIDE + 200 + 1660 + nm(MIM_GAP)
PITCH_Y = SIDE + 400 + nm(MIM_GAP)


def slot_origin(row, column):
    """capm corner of a slot, row 0 at the bottom."""
    return 200 + column * PITCH_X, 200 + row * PITCH_Y


def tab_x(column):
    """Left and right of the bottom plate's tab in a column."""
    x = slot_origin(0, column)[0] + SIDE
    return x + 1000, x + 1660


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------
def mim_array(canvas):
    """Every MIM unit, with bottom plates of one net merged on met3 and top plates of one net bridged on met4.
    Returns the top plates by slot and the slots of each letter."""
    grid = {(len(PLAN) - 1 - n, c): letter for n, line in enumerate(PLAN) for c, letter in enumerate(line)}
    assert all(list(grid.values()).count(key) == count for key, count in UNITS.items())
    tops, slots = {}, {}
    for (row, column), letter in sorted(grid.items()):
        slots.setdefault(letter, []).append((row, column))
        if letter in PLATES:
            tops[(row, column)] = draw_mim(canvas, *slot_origin(row, column), MIM_SIDE)[0]

    for (row, column), letter in grid.items():
        if letter not in PLATES:
            continue
        x, y = slot_origin(row, column)
        for step in ((0, 1), (1, 0), (1, 1)):
            near = grid.get((row + step[0], column + step[1]))
            if near not in PLATES:
                continue
            if step == (1, 1) and not all(grid.get((row + a, column + b)) in PLATES
                                          and PLATES[grid[(row + a, column + b)]][1] == PLATES[letter][1]
                                          for a, b in ((0, 1), (1, 0))):
                continue

            # bottom plates
            if PLATES[near][1] == PLATES[letter][1]:
                x0, x1 = (x - 200, x + SIDE + 1660) if step[1] == 0 else (x + SIDE + 1660, x + PITCH_X - 200)
                y0, y1 = (y - 200, y + SIDE + 200) if step[0] == 0 else (y + SIDE + 200, y + PITCH_Y - 200)
                canvas.box("met3", x0, y0, x1, y1)

            # top plates
            if PLATES[near][0] == PLATES[letter][0] and step != (1, 1):
                here, there = tops[(row, column)], tops[(row + step[0], column + step[1])]
                middle_x, middle_y = (here[0] + here[2]) // 2, (here[1] + here[3]) // 2
                half = nm(BRIDGE) // 2
                if step == (0, 1):
                    canvas.box("met4", here[2], middle_y - half, there[0], middle_y + half)
                else:
                    canvas.box("met4", middle_x - half, here[3], middle_x + half, there[1])
    return tops, slots


# ----------------------------------------------------------------------------
# Sink and degeneration
# ----------------------------------------------------------------------------
def sink_block(canvas, x0, top):
    """The sink's 36 fingers in one row over its degeneration, 3 strings of 2 units, in one p+ ring whose outer
    top is at top. S1's bus runs along the top of the row, nearest the edge."""
    band, span = nm(RING_WIDTH), nm(DEGEN_LENGTH + 2 * RES_HEAD)
    bar = nm(BAR_GAP + BAR_HEIGHT)
    height = (nm(RES_CLEAR) + 2 * span + nm(RES_SPACE) + nm(RES_TO_GATE) + bar + nm(SINK_WIDTH) + bar
              + nm(RING_CLEAR))
    inner_y0 = top - band - height
    inner_x0 = x0 + band

    # degeneration, the upper units from NS, the lower ones to VSS
    pitch = nm(DEGEN_WIDTH + RES_SPACE)
    left, bottom = inner_x0 + nm(RES_CLEAR), inner_y0 + nm(RES_CLEAR)
    right = left + DEGEN_STRINGS * pitch - nm(RES_SPACE)
    for layer, margin in IMPLANTS:
        canvas.box(layer, left - margin, bottom - margin, right + margin, bottom + 2 * span + nm(RES_SPACE) + margin)
    straps = []
    for string in range(DEGEN_STRINGS):
        x = left + string * pitch
        lower = draw_resistor(canvas, x, bottom, DEGEN_WIDTH, DEGEN_LENGTH)
        upper = draw_resistor(canvas, x, bottom + span + nm(RES_SPACE), DEGEN_WIDTH, DEGEN_LENGTH)
        centre = x + nm(DEGEN_WIDTH) // 2
        strap = (centre - nm(HEAD_STRAP) // 2, centre + nm(HEAD_STRAP) // 2)
        canvas.box("met1", strap[0], inner_y0, strap[1], lower[0][3])
        canvas.box("met1", lower[1][0], lower[1][1], upper[0][2], upper[0][3])
        straps.append((strap[0], upper[1][1], strap[1], upper[1][3]))

    # sink row, gate bar toward the degeneration
    row_y = bottom + 2 * span + nm(RES_SPACE) + nm(RES_TO_GATE) + bar
    buses = [("NS", 0.05, 0.05 + NS_BUS), ("S1", SINK_WIDTH - 0.05 - S1_BUS, SINK_WIDTH - 0.05)]
    row = draw_row(canvas, inner_x0 + nm(RING_CLEAR), row_y, plain_row(SINK_FINGERS, "NS", "VBF", "S1"),
                   SINK_WIDTH, SINK_LENGTH, "n", {"VBF": "bottom"}, buses)
    for strap in straps:
        canvas.box("met2", strap[0], strap[1], strap[2], row.buses["NS"][3])
        canvas.via("met1", "met2", *strap)

    x_end = row.box[2] + nm(RING_EXIT) - 400
    gate = gate_exit(canvas, row, "VBF", x_end)
    ring = draw_ring(canvas, inner_x0, inner_y0, x_end + 400, top - band, "p")

    # S1 up to met4 at the bus's left end
    s1 = row.buses["S1"]
    stack = [s1[0], s1[1], s1[0] + nm(STACK), s1[3]]
    canvas.via("met2", "met4", *stack)
    canvas.box("met4", *stack)
    return {"ring": ring, "gate": (x_end - 400, *gate), "s1": stack}


# ----------------------------------------------------------------------------
# Bias and filter resistors
# ----------------------------------------------------------------------------
def narrow_group(canvas, x, y, count):
    """count narrow units side by side from (x, y), under one set of implants. Returns the heads of each."""
    pitch = nm(NARROW_WIDTH + NARROW_SPACE)
    right = x + (count - 1) * pitch + nm(NARROW_WIDTH)
    high = y + nm(BIAS_LENGTH + 2 * RES_HEAD)
    for layer, margin in IMPLANTS:
        canvas.box(layer, x - margin, y - margin, right + margin, high + margin)
    return [draw_narrow_resistor(canvas, x + n * pitch, y, NARROW_WIDTH, BIAS_LENGTH) for n in range(count)]


def drop(canvas, column, row, head):
    """G2N or G2P from the tab of a bottom plate in row down to a resistor head below it, on met2."""
    x0, x1 = tab_x(column)
    y = slot_origin(row, column)[1] - 200
    canvas.via("met2", "met3", x0, y, x1, y + 600)
    canvas.box("met2", x0, head[1], x1, y + 600)
    canvas.via("met1", "met2", head[0], head[1], head[2], head[3])


# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------
def draw_input(layout):
    cell = layout.create_cell("misbal_input")
    canvas = Canvas(layout, cell)
    tops, slots = mim_array(canvas)
    top_edge = slot_origin(len(PLAN) - 1, 0)[1] + SIDE + 200

    # sink beside the last CcN unit of the top row, S1's port above it
    sink_row, sink_column = slots["K"][0]
    sink = sink_block(canvas, slot_origin(sink_row, sink_column)[0] - 200, top_edge)
    s1 = sink["s1"]
    canvas.box("met4", tops[(sink_row, sink_column - 1)][2] - 500, s1[1], s1[2], s1[3])
    canvas.box("met4", s1[0], s1[1], s1[2], top_edge)
    canvas.label("met4", "S1", (s1[0] + s1[2]) // 2, top_edge - 300)

    # gate bias of M2P in the gap left of the filter capacitor
    filter_row, filter_column = slots["F"][0]
    base_y = slot_origin(filter_row, 0)[1] + nm(NARROW_RAISE)
    (bias_p,) = narrow_group(canvas, tab_x(filter_column - 1)[0] - 10, base_y, 1)
    drop(canvas, filter_column - 1, filter_row + 1, bias_p[1])
    canvas.label("met1", "D2P", (bias_p[0][0] + bias_p[0][2]) // 2, (bias_p[0][1] + bias_p[0][3]) // 2)

    # filter resistor and the gate bias of M2N in the last slot
    free_row, free_column = slots["R"][0]
    filter_right = slot_origin(filter_row, filter_column)[0] + SIDE
    via_x = filter_right + 2400
    filter_a, filter_b = narrow_group(canvas, filter_right + 3500, base_y, 2)
    canvas.box("met1", filter_a[1][0], filter_a[1][1], filter_b[1][2], filter_b[1][3])
    (bias_n,) = narrow_group(canvas, tab_x(free_column)[0] - 10, base_y, 1)
    drop(canvas, free_column, free_row + 1, bias_n[1])
    canvas.label("met1", "VBS", (filter_a[0][0] + filter_a[0][2]) // 2, filter_a[0][1] + 300)
    canvas.label("met1", "D2", (bias_n[0][0] + bias_n[0][2]) // 2, (bias_n[0][1] + bias_n[0][3]) // 2)

    # VSS and VBF up the right edge to the sink, clear of the CcN and CcP plates
    channel = max(sink["ring"][2], tab_x(free_column)[1]) + nm(CHANNEL_CLEAR)
    vss_x = (channel, channel + nm(CHANNEL_LINE))
    vbf_x = (vss_x[1] + nm(CHANNEL_SPACE), vss_x[1] + nm(CHANNEL_SPACE) + nm(CHANNEL_LINE))

    vbf_y = (filter_b[0][1] + 600, filter_b[0][3] - 600)
    canvas.box("met2", via_x - 200, vbf_y[0], vbf_x[1], vbf_y[1])
    canvas.via("met1", "met2", filter_b[0][0], vbf_y[0], filter_b[0][2], vbf_y[1])
    canvas.stack("met2", "met4", via_x, (vbf_y[0] + vbf_y[1]) // 2)
    plate = tops[(filter_row, filter_column)]
    canvas.box("met4", plate[2] - 500, vbf_y[0] - 200, via_x + 250, vbf_y[1] + 200)
    gate_x, gate_low, gate_high = sink["gate"]
    canvas.box("met2", gate_x, gate_low, vbf_x[1], gate_high)
    canvas.box("met2", vbf_x[0], vbf_y[0], vbf_x[1], gate_high)

    vss_y = base_y + nm(VSS_RISE)
    tab = tab_x(filter_column)
    canvas.via("met2", "met3", tab[0], vss_y, tab[1], vss_y + 600)
    canvas.box("met2", tab[0], vss_y, vss_x[1], vss_y + 600)
    ring = sink["ring"]
    band = nm(RING_WIDTH)
    canvas.via("met1", "met2", ring[2] - 800, ring[1], ring[2], ring[1] + band)
    canvas.box("met2", ring[2] - 800, ring[1], vss_x[1], ring[1] + band)
    canvas.box("met2", vss_x[0], vss_y, vss_x[1], ring[1] + band)
    canvas.label("met3", "VSS", (tab[0] + tab[1]) // 2, vss_y + 300)

    # the other ports on the plates
    for letter, net in (("P", "G2P"), ("N", "G2N")):
        column = max(column for row, column in slots[letter] if row == sink_row)
        canvas.label("met3", net, sum(tab_x(column)) // 2, top_edge - 100)
    g1 = tops[slots["G"][0]]
    canvas.label("met4", "G1", g1[0] + 500, (g1[1] + g1[3]) // 2)
    return cell


if __name__ == "__main__":
    sys.exit(write(draw_input))
