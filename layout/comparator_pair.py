# comparator_pair layout

import kit

PITCH = 5.2
ORDER = "ABBABAAB"
W, L = 2.5, 4.0
ACTIV_LENGTH = 4.68
STRIP_CENTERS = (0.15, 4.53)
GATE_CENTER = 2.34

# bus heights, Metal2 centre lines
BUS = {"G1": 4.2, "G2": 5.1, "VDD": 6.0, "D1": -1.0, "D2": -1.9, "S": -2.8}
BUS_WIDTH = 0.4


def via1(cell, layout, x, y):
    kit.box(cell, layout, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.box(cell, layout, "Metal1", x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    kit.box(cell, layout, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stub(cell, layout, x, y_from, net):
    y = BUS[net]
    kit.box(cell, layout, "Metal1", x - 0.08, min(y_from, y), x + 0.08, max(y_from, y))
    via1(cell, layout, x, y)


def main():
    layout, top = kit.new_layout("comparator_pair")
    pmos = kit.device(layout, "pmos", w=f"{W}u", l=f"{L}u", ng=1)
    ntap = kit.device(layout, "ntap1", w="1u", l=f"{W}u")

    # row: dummy, ABBA, n-tap, BAAB, dummy, with an n-tap at each end
    # The centre tap keeps every P+ diffusion within 20 um of a well tie (LU.a).
    names = ["dummy"] + list(ORDER) + ["dummy"]
    first = 1.8
    centre_gap = ACTIV_LENGTH + 2.6 - PITCH
    origins = [first + index * PITCH + (centre_gap if index > 4 else 0.0) for index in range(len(names))]
    right_edge = origins[-1] + ACTIV_LENGTH
    centre_tap = origins[4] + ACTIV_LENGTH + 0.8
    kit.place(top, ntap, 0.0, 0.0)
    kit.place(top, ntap, centre_tap, 0.0)
    kit.place(top, ntap, right_edge + 0.8, 0.0)
    stub(top, layout, centre_tap + 0.5, 0.1, "S")

    # one pSD a half row, so the devices' own implants leave no narrow gaps
    kit.box(top, layout, "pSD", origins[0] - 0.18, -0.3, origins[4] + ACTIV_LENGTH + 0.18, 2.8)
    kit.box(top, layout, "pSD", origins[5] - 0.18, -0.3, right_edge + 0.18, 2.8)

    for index, (name, x) in enumerate(zip(names, origins)):
        kit.place(top, pmos, x, 0.0)

        # gate pad above the channel
        kit.box(top, layout, "GatPoly", x + 0.34, 2.5, x + 4.34, 3.3)
        for offset in (0.84, 1.64, 2.44, 3.24):
            kit.box(top, layout, "Cont", x + offset + 0.1, 2.9, x + offset + 0.26, 3.06)
        kit.box(top, layout, "Metal1", x + 0.6, 2.78, x + 4.08, 3.18)
        gate = {"A": "G1", "B": "G2", "dummy": "VDD"}[name]
        stub(top, layout, x + GATE_CENTER, 3.18, gate)

        # source and drain strips; the drain side alternates so each side has two of each
        drain = {"A": "D1", "B": "D2", "dummy": "S"}[name]
        left, right = ("S", drain) if index % 2 else (drain, "S")
        for center, net in zip(STRIP_CENTERS, (left, right)):
            stub(top, layout, x + center, 0.0, net)

    # tie the n-well to S through the dummies' outer strips
    kit.box(top, layout, "Metal1", 0.5, 1.0, origins[0] + 0.23, 1.5)
    kit.box(top, layout, "Metal1", right_edge - 0.23, 1.0, right_edge + 1.3, 1.5)

    # one n-well for the row and both taps
    well_right = right_edge + 1.8
    kit.box(top, layout, "NWell", -0.6, -0.6, well_right + 0.6, 3.8)

    # Metal2 buses and pins
    bus_left = -0.5
    bus_right = well_right + 0.2
    for net, y in BUS.items():
        kit.box(top, layout, "Metal2", bus_left, y - BUS_WIDTH / 2, bus_right, y + BUS_WIDTH / 2)
        kit.pin(top, layout, "Metal2", net, bus_left, y - BUS_WIDTH / 2, bus_left + 1.0, y + BUS_WIDTH / 2)

    # substrate ties around the well and buses
    kit.tie_ring(top, layout, bus_left - 1.0, BUS["S"] - 1.2, well_right + 1.7, BUS["VDD"] + 1.0)

    kit.write(layout, top)


if __name__ == "__main__":
    main()
