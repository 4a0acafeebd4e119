"""avls_conv_1 layout: the conventional single-supply converter (baseline).

    A --|>o-- n1 --|>o-- X        both inverters on VPWR; the input inverter has a
                                  narrow pull-up (pfet_01v8_hvt 0.42) against a wide
                                  nfet (0.65) so a reduced-swing high on A can pull n1 low.

Columns, left to right (n row / p row share the gate polys):

    A pad | n1 | A | VGND/VPWR (wide) | n1 | X
    the A poly runs left under the n1 li1 strip to its contact on track x = 0.69;
    n1 runs right in li1 across the middle of the row to the contact of gate 1.
"""
from layout.geom import Cell, du
from layout.draw import frame, chain, Gate, pcon, li, pin, track_x, vstrip, hstrip, join_gates, dry_chain, x0_on_track, SITE, HEIGHT
from layout import rules as R

NAME = "avls_conv_1"


def build() -> Cell:
    c = Cell(NAME)
    yc = du(1.24)                      # poly contacts: middle of the row
    xa = track_x(1)                    # A contact on the li1 track x = 0.69
    x0 = xa + du(0.34) - du(0.125)     # n1 strip 0.34 right of the A contact
    # widen the shared source node so that the X strip lands on an li1 track
    probe = dry_chain("n", ["c", Gate(0.65), ("c", du(0.32)), Gate(0.65), "c"])
    extra = du(0.32) + (x0_on_track(probe.c(2), x0) - x0)
    wide = ("c", extra)
    n = chain(c, "n", x0, ["c", Gate(0.65, net="A"), wide, Gate(0.65, net="n1"), "c"])
    p = chain(c, "p", x0, ["c", Gate(0.42, net="A"), wide, Gate(0.84, net="n1"), "c"])
    for i in range(2):                 # gate polys through the middle of the row
        join_gates(c, n, i, p, i)
    # A: contact left of the chain, poly branch under the n1 strip
    pad_a = pcon(c, xa, yc)
    c.add("poly", xa, yc - R.POLY_W // 2, n.gates[0][1], yc + R.POLY_W // 2)
    # n1: contact left of gate 1, reached by li1 from the n1 strip
    xn = n.gates[1][0] - R.LICON // 2 + du(0.02)
    pcon(c, xn, yc)
    c.add("poly", xn, yc - R.POLY_W // 2, n.gates[1][1], yc + R.POLY_W // 2)
    vstrip(c, n.c(0), n.contacts[0][1], p.contacts[0][2])        # n1
    hstrip(c, yc, n.c(0), xn)
    vstrip(c, n.c(2), n.contacts[2][1], p.contacts[2][2])        # X
    vstrip(c, n.c(1), 0, n.contacts[1][2])                       # VGND
    vstrip(c, p.c(1), p.contacts[1][1], HEIGHT)                  # VPWR
    frame(c, -(-(n.x1 + du(0.135)) // SITE))  # diffusion 0.135 inside the edge
    pin(c, "A", pad_a, "input")
    h = R.LI_W // 2
    pin(c, "X", (n.c(2) - h, n.contacts[2][1], n.c(2) + h, p.contacts[2][2]), "output")
    return c
