# PTAT pair layout

import kit

# unit stack: one diffusion strip, 22 gates, contacts at the two ends only
FINGERS = 22
GATE = 0.3
GAP = 0.18
WIDTH = 6.0
END = 0.34
GATE_PITCH = GATE + GAP
STRIP = 2 * END + FINGERS * GATE + (FINGERS - 1) * GAP

# array pitch: 0.6 um of field between columns, 1.2 um between rows
PITCH_X = STRIP + 0.6
PITCH_Y = WIDTH + 1.2

# dummies: contacted fingers, so that every terminal is on VSS
DUMMY_PITCH = 0.68
DUMMY_SIDE = 2 * END + GATE + DUMMY_PITCH
DUMMY_ROW = 2.0

# Rs: 18 straight rhigh segments of 24.54 um, 441.72 um in all
SEGMENTS = 18
SEGMENT = 24.54
SEGMENT_PITCH = 0.86

# M1 in the middle of the 3 x 3 array
CENTRE = (1, 1)


def contacts_column(cell, layout, x, y1, y2):
    """Contacts of 0.16 um between y1 and y2 in one column at x, evenly spread."""
    count = int((y2 - y1 - 0.16) / 0.34) + 1
    step = 0.0 if count == 1 else round((y2 - y1 - 0.16) / (count - 1) / 0.005 - 0.5) * 0.005
    start = y1 + round((y2 - y1 - 0.16 - step * (count - 1)) / 2 / 0.005) * 0.005
    for index in range(count):
        y = start + index * step
        kit.box(cell, layout, "Cont", x, y, x + 0.16, y + 0.16)


def via(cell, layout, name, x, y):
    """A 0.19 um via centred on (x, y)."""
    kit.box(cell, layout, name, round(x - 0.095, 3), round(y - 0.095, 3), round(x + 0.095, 3), round(y + 0.095, 3))


def gate_bar(cell, layout, x0, x1, y, gates):
    """Poly bar above the strip joining the gates, one contact a gate, M1 over it."""
    kit.box(cell, layout, "GatPoly", x0, y + 0.18, x1, y + 0.48)
    for gate_x in gates:
        kit.box(cell, layout, "Cont", gate_x + 0.07, y + 0.25, gate_x + 0.23, y + 0.41)
    kit.box(cell, layout, "Metal1", x0 + 0.02, y + 0.20, x1 - 0.02, y + 0.46)


def unit(cell, layout, x, y, name):
    """One ptat_unit: 22 series fingers of 6/0.3 um with no contacts between them."""
    kit.box(cell, layout, "Activ", x, y, x + STRIP, y + WIDTH)
    gates = [x + END + index * GATE_PITCH for index in range(FINGERS)]
    for gate_x in gates:
        kit.box(cell, layout, "GatPoly", gate_x, y - 0.18, gate_x + GATE, y + WIDTH + 0.18)
    gate_bar(cell, layout, gates[0], gates[-1] + GATE, y + WIDTH, gates)

    # Name the inner nodes after the schematic's, c1 next to the drain. The
    # eight M2 units are symmetric, so without the labels the extracted
    # netlist names their inner nodes by position and nodesets miss them.
    for index in range(1, FINGERS):
        label = kit.db.DText(f"{name}_c{index}", kit.db.DTrans(gates[index] - GAP / 2, y + WIDTH / 2))
        cell.shapes(kit.layer(layout, "Activ")).insert(label)

    # contact the drain and source ends
    for strip_x in (x + 0.07, x + STRIP - 0.23):
        contacts_column(cell, layout, strip_x, y + 0.08, y + WIDTH - 0.08)
        kit.box(cell, layout, "Metal1", strip_x - 0.03, y + 0.03, strip_x + 0.19, y + WIDTH - 0.03)


def strip_vias(cell, layout, x_centre, y):
    """Via1 down to a drain or source strip, five along it."""
    for index in range(5):
        via(cell, layout, "Via1", x_centre, y + 0.6 + index * 1.2)


def dummy(cell, layout, x, y, length, height, gates_count):
    """Contacted fingers of 0.3 um with gates, drains and sources all on one M1 comb."""
    kit.box(cell, layout, "Activ", x, y, x + length, y + height)
    gates = [x + END + index * DUMMY_PITCH for index in range(gates_count)]
    for gate_x in gates:
        kit.box(cell, layout, "GatPoly", gate_x, y - 0.18, gate_x + GATE, y + height + 0.18)
    gate_bar(cell, layout, gates[0], gates[-1] + GATE, y + height, gates)
    kit.box(cell, layout, "Metal1", x + 0.04, y + height + 0.20, x + length - 0.04, y + height + 0.46)
    for index in range(gates_count + 1):
        strip_x = x + 0.07 + index * DUMMY_PITCH
        contacts_column(cell, layout, strip_x, y + 0.08, y + height - 0.08)
        kit.box(cell, layout, "Metal1", strip_x - 0.03, y + 0.03, strip_x + 0.19, y + height + 0.46)


def ring(cell, layout, x1, y1, x2, y2, width):
    """Substrate tie ring with its inner edge on the box given."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    for name, grow in (("Activ", 0.0), ("pSD", 0.1), ("Metal1", 0.0)):
        region = kit.db.Region(kit.db.Box(*[round(v * 1000) for v in
                                            (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)]))
        region -= kit.db.Region(kit.db.Box(*[round(v * 1000) for v in (x1 + grow, y1 + grow, x2 - grow, y2 - grow)]))
        cell.shapes(kit.layer(layout, name)).insert(region)

    # contact each side, clear of the corners
    middle = (width - 0.16) / 2
    for x in (x1 - width + middle, x2 + middle):
        contacts_column(cell, layout, x, y1 - width + 0.07, y2 + width - 0.07)
    for y in (y1 - width + middle, y2 + middle):
        count = int((x2 - x1 - 0.4 - 0.16) / 0.36) + 1
        for index in range(count):
            cx = x1 + 0.2 + index * 0.36
            kit.box(cell, layout, "Cont", cx, y, cx + 0.16, y + 0.16)


def main():
    layout, top = kit.new_layout("ptat_pair")

    # place the nine units, M1 in the centre, M2A to M2H row by row around it
    letters = iter("abcdefgh")
    for row in range(3):
        for column in range(3):
            name = "xm1" if (column, row) == CENTRE else "xm2" + next(letters)
            unit(top, layout, column * PITCH_X, row * PITCH_Y, name)

    # join every row's gates in M1
    right = 2 * PITCH_X + STRIP
    for row in range(3):
        y = row * PITCH_Y + WIDTH
        kit.box(top, layout, "Metal1", END + 0.02, y + 0.20, right - END - 0.02, y + 0.46)

    # tie the centre unit: drain to its gates, source down to the VSS track
    cx, cy = CENTRE[0] * PITCH_X, CENTRE[1] * PITCH_Y
    kit.box(top, layout, "Metal1", cx + 0.04, cy + WIDTH - 0.03, cx + 0.26, cy + WIDTH + 0.46)
    kit.box(top, layout, "Metal1", cx + 0.04, cy + WIDTH + 0.20, cx + END + 0.02, cy + WIDTH + 0.46)
    track = (cy - PITCH_Y + WIDTH + 0.66, cy - PITCH_Y + WIDTH + 0.91)
    kit.box(top, layout, "Metal1", cx + STRIP - 0.26, track[0], cx + STRIP - 0.04, cy + 0.03)

    # draw the dummy ring: side columns, top and bottom rows, corners
    left = -0.6 - DUMMY_SIDE
    far = right + 0.6
    bottom = -1.2 - DUMMY_ROW
    upper = 3 * PITCH_Y
    for row in range(3):
        for x in (left, far):
            dummy(top, layout, x, row * PITCH_Y, DUMMY_SIDE, WIDTH, 2)
    for y in (bottom, upper):
        for column in range(3):
            dummy(top, layout, column * PITCH_X, y, STRIP, DUMMY_ROW, 15)
        for x in (left, far):
            dummy(top, layout, x, y, DUMMY_SIDE, DUMMY_ROW, 2)

    # surround the dummies with a substrate ring
    ring_x1, ring_x2 = left - 0.7, far + DUMMY_SIDE + 0.7
    ring_y1, ring_y2 = bottom - 0.7, upper + DUMMY_ROW + 0.48 + 0.5
    ring(top, layout, ring_x1, ring_y1, ring_x2, ring_y2, 0.6)

    # tie the dummies to the ring in M1
    for row in range(3):
        y = row * PITCH_Y + WIDTH
        kit.box(top, layout, "Metal1", ring_x1, y + 0.20, left + 0.04, y + 0.46)
        kit.box(top, layout, "Metal1", far + DUMMY_SIDE - 0.04, y + 0.20, ring_x2, y + 0.46)
    for y in (bottom, upper):
        kit.box(top, layout, "Metal1", ring_x1, y + DUMMY_ROW + 0.20, left + 0.04, y + DUMMY_ROW + 0.46)
        kit.box(top, layout, "Metal1", far + DUMMY_SIDE - 0.04, y + DUMMY_ROW + 0.20, ring_x2, y + DUMMY_ROW + 0.46)
    kit.box(top, layout, "Metal1", left + 0.04, upper + DUMMY_ROW + 0.46 - 0.01, far + DUMMY_SIDE - 0.04, ring_y2)
    for column in range(3):
        for index in range(16):
            strip_x = column * PITCH_X + 0.07 + index * DUMMY_PITCH
            kit.box(top, layout, "Metal1", strip_x - 0.03, ring_y1, strip_x + 0.19, bottom + 0.03)
    for x in (left, far):
        for index in range(3):
            strip_x = x + 0.07 + index * DUMMY_PITCH
            kit.box(top, layout, "Metal1", strip_x - 0.03, ring_y1, strip_x + 0.19, bottom + 0.03)

    # run a VSS track under the middle row, from ring to ring
    kit.box(top, layout, "Metal1", ring_x1, track[0], ring_x2, track[1])

    # run D2 and S in M2 over the strip ends, with vias on the eight M2 units only
    bus_d2 = (ring_y1 - 0.6 - 0.8, ring_y1 - 0.6 - 0.4)
    bus_s = (ring_y2 + 0.6 + 0.4, ring_y2 + 0.6 + 0.8)
    for column in range(3):
        x = column * PITCH_X
        kit.box(top, layout, "Metal2", x, bus_d2[0], x + 0.3, 2 * PITCH_Y + WIDTH)
        kit.box(top, layout, "Metal2", x + STRIP - 0.3, 0.0, x + STRIP, bus_s[1])
        via(top, layout, "Via2", x + STRIP - 0.15, (bus_s[0] + bus_s[1]) / 2)
        for row in range(3):
            if (column, row) == CENTRE:
                continue
            strip_vias(top, layout, x + 0.15, row * PITCH_Y)
            strip_vias(top, layout, x + STRIP - 0.15, row * PITCH_Y)

    # bring N1 up in M2 from the three gate rows to the top edge
    n1_x = PITCH_X + STRIP / 2
    edge = bus_s[1] + 1.0
    kit.box(top, layout, "Metal2", n1_x - 0.15, WIDTH + 0.2, n1_x + 0.15, edge)
    for row in range(3):
        via(top, layout, "Via1", n1_x, row * PITCH_Y + WIDTH + 0.33)
    kit.pin(top, layout, "Metal2", "N1", n1_x - 0.15, edge - 0.5, n1_x + 0.15, edge)

    # place Rs beside the array, its segments in series through M1 at alternate ends
    segment = kit.device(layout, "rhigh", w="0.5u", l=f"{SEGMENT}u")
    rs_x, rs_y = ring_x2 + 0.6 + 1.2, 0.5
    for index in range(SEGMENTS):
        kit.place(top, segment, rs_x + index * SEGMENT_PITCH, rs_y)
    for index in range(SEGMENTS - 1):
        x = rs_x + index * SEGMENT_PITCH
        y = rs_y - 0.41 if index % 2 == 0 else rs_y + SEGMENT + 0.15
        kit.box(top, layout, "Metal1", x + 0.02, y, x + SEGMENT_PITCH + 0.48, y + 0.26)

    # join the three S columns to the top of Rs in M3
    head = rs_y + SEGMENT + 0.28
    kit.box(top, layout, "Metal3", STRIP - 0.3, bus_s[0], rs_x + 0.5, bus_s[1])
    via(top, layout, "Via1", rs_x + 0.25, head)
    kit.box(top, layout, "Metal2", rs_x + 0.05, head - 0.15, rs_x + 0.45, bus_s[1])
    via(top, layout, "Via2", rs_x + 0.25, (bus_s[0] + bus_s[1]) / 2)

    # take RB from the top of the last segment
    rb_x = rs_x + (SEGMENTS - 1) * SEGMENT_PITCH
    kit.box(top, layout, "Metal1", rb_x + 0.02, head - 0.13, rb_x + 0.48, edge)
    kit.pin(top, layout, "Metal1", "RB", rb_x + 0.02, edge - 0.5, rb_x + 0.48, edge)

    # place the cascode XC2 below the array, one finger as in the schematic
    cascode = kit.device(layout, "nmos", w="10u", l="1u", ng=1)
    cas_x, cas_y = PITCH_X + 1.0, bus_d2[0] - 2.0 - 10.0
    kit.place(top, cascode, cas_x, cas_y)
    kit.box(top, layout, "GatPoly", cas_x + 0.34, cas_y - 0.48, cas_x + 1.34, cas_y - 0.18)
    for offset in (0.2, 0.6):
        kit.box(top, layout, "Cont", cas_x + 0.34 + offset, cas_y - 0.41, cas_x + 0.5 + offset, cas_y - 0.25)
    vcas_x = cas_x - 4.0
    kit.box(top, layout, "Metal1", vcas_x, cas_y - 0.46, cas_x + 1.34, cas_y - 0.20)
    kit.pin(top, layout, "Metal1", "VCAS", vcas_x, cas_y - 0.46, vcas_x + 0.5, cas_y - 0.20)

    # connect the cascode's source up to the D2 bus and its drain down to N2
    kit.box(top, layout, "Metal2", 0.0, bus_d2[0], 2 * PITCH_X + 0.3, bus_d2[1])
    source_x, drain_x = cas_x + 0.15, cas_x + 1.53
    bottom_edge = cas_y - 2.0
    for x, y1, y2 in ((source_x, cas_y, bus_d2[1]), (drain_x, bottom_edge, cas_y + 9.97)):
        kit.box(top, layout, "Metal1", x - 0.11, cas_y + 0.03, x + 0.11, cas_y + 9.97)
        kit.box(top, layout, "Metal2", x - 0.15, y1, x + 0.15, y2)
        for index in range(8):
            via(top, layout, "Via1", x, cas_y + 0.8 + index * 1.2)
    kit.pin(top, layout, "Metal2", "N2", drain_x - 0.15, bottom_edge, drain_x + 0.15, bottom_edge + 0.5)

    # tie the substrate beside the cascode to the ring
    tie = kit.device(layout, "ptap1", w="1u", l="10u")
    tie_x = cas_x + 1.68 + 1.5
    kit.place(top, tie, tie_x, cas_y)
    kit.box(top, layout, "Metal1", tie_x + 0.08, cas_y + 9.5, tie_x + 0.92, ring_y1)

    # label VSS on the ring
    kit.pin(top, layout, "Metal1", "VSS", ring_x1 - 0.6, 10.0, ring_x1, 10.6)

    kit.write(layout, top)


if __name__ == "__main__":
    main()
