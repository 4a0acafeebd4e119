"""The two-stage single-supply up-converter (avls_ss_*, avls_sslvt_*), one generator.

Circuit (X = A, A at a reduced swing, VPWR = 1.8 V):

    MD   nfet, diode from VPWR: VV = VPWR - Vgs(MD), the supply of stage one
    MN1a/MN1b (A)  input nfets, two fingers (nfet_01v8, or nfet_01v8_lvt for sslvt)
    MP1  (A)  hvt pull-up of n1 from VV          stage one: n1 = not A, swing 0..VV
    MP2/MN2 (n1)  inverter on VV: n2 = A, 0..VV
    MNA (n1) MNB (n2) with MPA/MPB cross-coupled, L = 1.0: the second stage
    MPO/MNO (q)  output inverter, scaled by the drive strength

Columns, left to right (n row below, p row above):

    MD: VPWR | VPWR | VV     stage 1: VGND A n1 A VGND n1 n2     DCVS: p n1|q VGND n2|p q   out: VGND q X ...
                                               n1 A VV   n1 n2          p    VPWR       q        VPWR q X

met1 (y): B 0.83 n2;  C 1.165 n1, q;  D 1.745 q;  E 2.21 VV, p.
"""
from __future__ import annotations

from layout.geom import Cell, du
from layout.draw import (frame, chain, Gate, pcon, pin, vstrip, hstrip, join_gates, mcon, m1,
                         aligned_chain,
                         dry_chain, x0_on_track,
                         track_x, SITE)
from layout import rules as R

Y_B, Y_C, Y_D, Y_E = du(0.83), du(1.165), du(1.745), du(2.21)
Y_S1 = du(1.24)       # stage-one poly contacts (vertical pads)
H = R.LI_W // 2


def build(name: str, *, input_dev: str = "nfet_01v8", drive: int = 1, fingers: int = 4) -> Cell:
    """A converter cell: the block, its frame and its pins A and X."""
    c = Cell(name)
    b = block(c, du(0.195), input_dev=input_dev, drive=drive, fingers=fingers)
    width = ((b["x1"] + du(0.135)) + SITE - 1) // SITE
    frame(c, width, lvt_boxes=[b["lvt_box"]] if b["lvt_box"] else ())
    pin(c, "A", b["pad_a"], "input")
    pin(c, "X", b["x_pin"], "output")
    return c


def block(c: Cell, x0: int, *, input_dev: str = "nfet_01v8", drive: int = 1, fingers: int = 4,
          x_on_track: bool = True) -> dict:
    """The converter drawn from x0 (0.195 from a cell edge keeps the MD poly contact's
    npc 0.135 inside the cell).  fingers: MN1 fingers (even).  An lvt input stands 0.135
    off the row's diffusion edge (W 0.515 a finger), so its LVTN stays 0.19 inside the
    cell and a flipped row's LVTN 0.38 away.  x_on_track puts the X strip on an li1
    track (when X is a pin).  Returns the right diffusion edge, the X
    strip, the A contact and the LVTN box."""
    if fingers % 2:
        raise ValueError("MN1 fingers must be even (VGND contacts at both ends)")
    lvt_in = input_dev.endswith("lvt")
    lvt: list = []
    # --- MD, two fingers at the left edge: VPWR | MD | VV | MD | VPWR ----------------
    md = chain(c, "n", x0, ["c", Gate(0.65, net="VPWR"), "c", Gate(0.65, net="VPWR"), "c"])
    x_vv_md = md.c(1)
    for k, gi in ((0, 0), (2, 1)):  # drains to the VPWR rail; each gate's contact on its drain
        x_vpwr = md.c(k)
        vstrip(c, x_vpwr, md.contacts[k][1], du(2.72))
        pcon(c, x_vpwr, Y_S1)
        c.add("poly", min(x_vpwr, md.g(gi)), Y_S1 - R.POLY_W // 2, max(x_vpwr, md.g(gi)),
              Y_S1 + R.POLY_W // 2)
        c.add("poly", md.gates[gi][0], md.edge(gi), md.gates[gi][1], Y_S1 + R.POLY_W // 2)
    # --- stage one (MN1 fingers, MP1) + inverter 2 (MN2, MP2) ------------------------
    #   n: VGND A n1 A VGND ... A VGND(wide) n1 n2      p (over the last A gate on):
    #                                 n1 A VV(wide) n1 n2
    # the A contact sits over the first VGND contact, on an li1 track
    s1x0 = md.x1 + R.DIFF_SP
    xa = track_x((s1x0 + R.DIFF_ENC + H - du(0.23) + SITE - 1) // SITE)
    s1x0 = xa - R.DIFF_ENC - H
    wide = ("c", du(0.32))
    win = 0.515 if lvt_in else 0.65   # lvt: top edge where the 0.65 devices end
    seq = ["c"]
    for k in range(fingers):
        seq += [Gate(win, dev=input_dev, net="A"), "c" if k < fingers - 1 else wide]
    seq += [Gate(0.42, net="n1"), "c"]
    n = chain(c, "n", s1x0, seq, lvt_hint=lvt, inset=du(0.135) if lvt_in else 0)
    kl = fingers - 1                                                    # the last A gate
    sp = 0.055 if lvt_in else 0.0                                       # align MP1 with lvt
    p = aligned_chain(c, "p", n, kl, ["c", Gate(0.42, net="A", licon_sp=sp), "c",
                                      Gate(0.42, net="n1"), "c"])
    join_gates(c, n, kl, p, 0)
    join_gates(c, n, fingers, p, 1)
    # A: poly contact over the first VGND contact, poly along the middle to every A gate
    pad_a = pcon(c, xa, Y_S1)
    c.add("poly", xa, Y_S1 - du(0.165), n.gates[0][1], Y_S1 + du(0.165))  # pad joins gate 0 flush
    c.add("poly", xa, Y_S1 - R.POLY_W // 2, n.gates[kl][1], Y_S1 + R.POLY_W // 2)
    for k in range(kl):
        c.add("poly", n.gates[k][0], n.edge(k), n.gates[k][1], Y_S1 + R.POLY_W // 2)
    for k in range(0, fingers + 1, 2):                                  # VGND
        vstrip(c, n.c(k), 0, n.contacts[k][2])
    x_n1, x_n2 = n.c(fingers - 1), n.c(fingers + 1)
    for k in range(1, fingers, 2):                                      # n1 fingers up to Y_S1
        vstrip(c, n.c(k), n.contacts[k][1], Y_S1 + H)
    vstrip(c, x_n1, n.contacts[fingers - 1][1], p.contacts[0][2])       # n1 up to MP1
    vstrip(c, x_n2, n.contacts[fingers + 1][1], p.contacts[2][2])       # n2
    xg = n.gates[fingers][0] - H + du(0.02)                             # n1 to inverter 2
    pcon(c, xg, Y_S1)
    c.add("poly", xg, Y_S1 - R.POLY_W // 2, n.gates[fingers][1], Y_S1 + R.POLY_W // 2)
    hstrip(c, Y_S1, n.c(1), xg)                                         # joins the n1 fingers
    x_vv = p.c(1)
    # VV: MD's source up on met1, along E to the stage-one VV contact
    mcon(c, x_vv_md, du(0.51))
    m1(c, (x_vv_md, du(0.51)), (x_vv_md, Y_E), (x_vv, Y_E))
    mcon(c, x_vv, Y_E)
    if lvt_in:  # one LVTN rectangle over the lvt fingers, 0.18 around them (lvtn rules)
        g0, g1 = n.gates[0], n.gates[kl]
        lvt_box = (g0[0] - du(0.18), n.base - du(0.18), g1[1] + du(0.18), n.base + du(win) + du(0.18))
    else:
        lvt_box = None
    # --- second stage: DCVS with long cross-coupled pfets --------------------------
    s2x0 = n.x1 + R.DIFF_SP
    slot = 1.0
    dn = chain(c, "n", s2x0, ["c", Gate(0.65, net="n1", slot=slot), "c",
                              Gate(0.65, net="n2", slot=slot), "c"])
    dp = chain(c, "p", s2x0, ["c", Gate(0.42, 1.0, net="q"), "c", Gate(0.42, 1.0, net="p"), "c"])
    x_p, x_q = dn.c(0), dn.c(2)
    vstrip(c, x_p, dn.contacts[0][1], dp.contacts[0][2])                 # p
    vstrip(c, x_q, dn.contacts[2][1], dp.contacts[2][2])                 # q
    vstrip(c, dn.c(1), 0, dn.contacts[1][2])                             # VGND
    vstrip(c, dp.c(1), dp.contacts[1][1], du(2.72))                      # VPWR
    # n-level contacts of MNA (n1) and MNB (n2), p-level contacts of MPA (q), MPB (p)
    for i, chn in ((0, dn), (1, dn)):
        xg_ = chn.g(i)
        pcon(c, xg_, Y_C, vert=False)
        c.add("poly", chn.gates[i][0], chn.edge(i), chn.gates[i][1], Y_C)
    for i in (0, 1):
        xg_ = dp.g(i)
        pcon(c, xg_, Y_D, vert=False)
        c.add("poly", dp.gates[i][0], Y_D, dp.gates[i][1], dp.edge(i))
    x_mna, x_mnb, x_mpa, x_mpb = dn.g(0), dn.g(1), dp.g(0), dp.g(1)
    # n1 on C: from the n1 strip to MNA
    mcon(c, x_n1, Y_C)
    c.marks["n1_mcon"] = (x_n1, Y_C)
    mcon(c, x_mna, Y_C)
    m1(c, (x_n1, Y_C), (x_mna, Y_C))
    # n2 on B: from the n2 strip to MNB, up to C
    c.add("locali", x_n2 - H, Y_B - H, x_n2 + H, Y_B + H)
    mcon(c, x_n2, Y_B)
    m1(c, (x_n2, Y_B), (x_mnb, Y_B), (x_mnb, Y_C))
    mcon(c, x_mnb, Y_C)
    # p on E: from the p strip to an li1 stub above MPB's contact
    vstrip(c, x_mpb, Y_D, Y_E + H)
    mcon(c, x_p, Y_E)
    mcon(c, x_mpb, Y_E)
    m1(c, (x_p, Y_E), (x_mpb, Y_E))
    # q on D: from the q strip to MPA
    mcon(c, x_q, Y_D)
    c.marks["q_mcon"] = (x_q, Y_D)
    mcon(c, x_mpa, Y_D)
    m1(c, (x_q, Y_D), (x_mpa, Y_D))
    # --- output inverter, `drive` fingers ---------------------------------------------
    seq_n, seq_p = ["c"], ["c"]
    for k in range(drive):
        seq_n += [Gate(0.65, net="q"), "c"]
        seq_p += [Gate(1.0, net="q"), "c"]
    # the first X strip (the pin) on an li1 track
    ox0 = (x0_on_track(dry_chain("n", seq_n).c(1), dn.x1 + R.DIFF_SP) if x_on_track
           else dn.x1 + R.DIFF_SP)
    on = chain(c, "n", ox0, seq_n)
    op = chain(c, "p", ox0, seq_p)
    for k in range(drive):
        join_gates(c, on, k, op, k)
    # q on C from the q strip to a contact left of the first output gate (over the
    # VGND column, free in the middle of the row); poly ties the fingers together
    x_oq = on.c(0)
    pcon(c, x_oq, Y_C, vert=False)
    c.add("poly", x_oq, Y_C - R.POLY_W // 2, on.gates[-1][1], Y_C + R.POLY_W // 2)
    mcon(c, x_q, Y_C)
    mcon(c, x_oq, Y_C)
    m1(c, (x_q, Y_C), (x_oq, Y_C))
    xs_x = []
    for k in range(drive + 1):
        if k % 2 == 0:
            vstrip(c, on.c(k), 0, on.contacts[k][2])
            vstrip(c, op.c(k), op.contacts[k][1], du(2.72))
        else:
            xs_x.append(on.c(k))
            vstrip(c, on.c(k), on.contacts[k][1], op.contacts[k][2])
    if len(xs_x) > 1:  # output fingers joined on li1 across the middle of the row
        hstrip(c, Y_C, xs_x[0], xs_x[-1])
    xx = xs_x[0]
    return {"x1": on.x1, "x_out": xx, "pad_a": pad_a, "lvt_box": lvt_box,
            "x_pin": (xx - H, on.contacts[1][1], xx + H, op.contacts[1][2])}
