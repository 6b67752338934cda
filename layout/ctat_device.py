# ctat_device layout

import kit

FINGERS = 32
WIDTH = 10.0
LENGTH = 0.13
GATE_SPACE = 0.25
END = 0.34
CONTACT_PITCH = 0.36


def contact_column(cell, layout, x, y1, y2):
    """Contacts at x..x+0.16 on diffusion from y1 to y2, with their Metal1 strip."""
    span = y2 - y1 - 2 * 0.07 - 0.16
    count = int(span / CONTACT_PITCH) + 1
    start = y1 + 0.07 + (span - (count - 1) * CONTACT_PITCH) / 2
    for index in range(count):
        y = start + index * CONTACT_PITCH
        kit.box(cell, layout, "Cont", x, y, x + 0.16, y + 0.16)
    kit.box(cell, layout, "Metal1", x, y1, x + 0.16, y2)


def contact_row(cell, layout, x1, x2, y):
    """Contacts from x1 to x2 at y..y+0.16."""
    count = int((x2 - x1 - 0.16) / CONTACT_PITCH) + 1
    start = x1 + (x2 - x1 - 0.16 - (count - 1) * CONTACT_PITCH) / 2
    for index in range(count):
        x = start + index * CONTACT_PITCH
        kit.box(cell, layout, "Cont", x, y, x + 0.16, y + 0.16)


def main():
    layout, top = kit.new_layout("ctat_device")

    # one diffusion strip, contacted only at its ends (CTAT left, VSS right)
    pitch = LENGTH + GATE_SPACE
    gates = [END + index * pitch for index in range(FINGERS)]
    strip_end = gates[-1] + LENGTH + END
    kit.box(top, layout, "Activ", 0.0, 0.0, strip_end, WIDTH)
    contact_column(top, layout, 0.07, 0.0, WIDTH)
    contact_column(top, layout, strip_end - 0.23, 0.0, WIDTH)

    # gate fingers joined by poly bars above and below the strip
    for x in gates:
        kit.box(top, layout, "GatPoly", x, -0.25, x + LENGTH, WIDTH + 0.25)
    kit.box(top, layout, "GatPoly", gates[0], WIDTH + 0.25, gates[-1] + LENGTH, WIDTH + 0.65)
    kit.box(top, layout, "GatPoly", gates[0], -0.65, gates[-1] + LENGTH, -0.25)

    # diode connection: the top bar and the drain end on Metal1
    contact_row(top, layout, gates[0] + 0.1, gates[-1] + LENGTH - 0.1, WIDTH + 0.37)
    kit.box(top, layout, "Metal1", 0.07, WIDTH + 0.32, gates[-1] + LENGTH, WIDTH + 0.58)
    kit.box(top, layout, "Metal1", 0.07, WIDTH, 0.23, WIDTH + 0.58)

    # dummies with every terminal on VSS, one at each end of the strip
    dummy = kit.device(layout, "nmos", w=f"{WIDTH:g}u", l=f"{LENGTH}u", ng=1)
    gap = 0.3
    dummies = (-0.81 - gap, strip_end + gap)
    for x in dummies:
        kit.place(top, dummy, x, 0.0)
        kit.box(top, layout, "GatPoly", x + 0.34, -1.05, x + 0.47, -0.18)
        kit.box(top, layout, "GatPoly", x + 0.255, -1.05, x + 0.555, -0.75)
        kit.box(top, layout, "Cont", x + 0.325, -0.98, x + 0.485, -0.82)
        kit.box(top, layout, "Metal1", x + 0.07, -1.1, x + 0.74, -0.7)
        kit.box(top, layout, "Metal1", x + 0.07, -0.7, x + 0.23, 0.0)
        kit.box(top, layout, "Metal1", x + 0.58, -0.7, x + 0.74, 0.0)

    # substrate ties around the strip, joined to the source end and the dummies
    ring = (dummies[0] - 1.0, -2.2, dummies[1] + 0.81 + 1.0, WIDTH + 1.5)
    kit.tie_ring(top, layout, *ring)
    for x in dummies:
        kit.box(top, layout, "Metal1", x + 0.25, ring[1] - 0.5, x + 0.56, -1.1)
    kit.box(top, layout, "Metal1", strip_end - 0.23, ring[1] - 0.5, strip_end - 0.07, 0.0)

    # ports
    kit.pin(top, layout, "Metal1", "CTAT", 3.0, WIDTH + 0.32, 4.0, WIDTH + 0.58)
    kit.pin(top, layout, "Metal1", "VSS", ring[0], ring[1] - 0.92, ring[0] + 1.0, ring[1] - 0.08)

    kit.write(layout, top)


if __name__ == "__main__":
    main()
