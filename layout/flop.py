"""Flip-flop blocks for the synchronisers and flops: clock buffer, master-slave D flop.

Circuit of one flop (positive edge; CK = buffered CLK, CKB = its complement):

    TG1  D -> m, open while CLK is low (n gate CKB, p gate CK)
    F1   clocked inverter mb -> m, on while CLK is high (n: m-[CK]-x1-[mb]-VGND, p: m-[CKB]-y1-[mb]-VPWR)
    I1   m -> mb
    TG2  mb -> s, open while CLK is high (n gate CK, p gate CKB)
    F2   clocked inverter Q -> s, on while CLK is low (n: s-[CKB]-x2-[Q]-VGND, p: s-[CK]-y2-[Q]-VPWR)
    I3   s -> Q (the slave loop closes through Q, so no separate slave inverter)

Floorplan, one chain per latch (n row / p row share the gate columns):

    master:  [CK pad] D | CKB/CK | m | CK/CKB | x1 (wide) | mb | VGND/VPWR | m | mb
    slave:   (break) mb' | CK/CKB | s | CKB/CK | x2 (wide) | Q | VGND/VPWR | s | Q

Middle of the row: three poly-contact tracks T1 < T2 < T3.  CK runs on met1 along T1 and
CKB on met1 along T3; every clock gate's poly contact sits on its line's track with an
mcon.  The clock gates of a TG column have opposite nets one above the other, so one of
them reaches its track through a poly jog under the neighbouring li1 strip (poly crosses
li1 freely).  Data nets (m, mb, s, Q) run on li1 along T2 or T3 under the met1 lines.
"""
from __future__ import annotations

from dataclasses import dataclass

from layout.geom import Cell, du
from layout.draw import (chain, Gate, pcon, vstrip, hstrip, mcon, m1, row_y)
from layout import rules as R

T1, T2, T3 = du(0.93), du(1.27), du(1.61)
H = R.LI_W // 2
PW = R.POLY_W // 2          # half poly width
PAD_X = du(0.165)           # half width of a horizontal poly-contact pad (0.33)
PAD_Y = du(0.135)           # half height of a horizontal poly-contact pad (0.27)
CLK_W = du(0.23)            # met1 width of the clock lines (mcon 0.17 + 0.03 each side)


@dataclass
class FlopSizes:
    wn: float = 0.42        # every nfet
    wp: float = 0.42        # every pfet
    out_fingers: int = 1    # fingers of the output inverter I3


def poly_bar(c: Cell, x1: int, x2: int, y: int) -> None:
    """Horizontal poly (0.15) along y from x1 to x2 (ends covered by half a width)."""
    c.add("poly", min(x1, x2) - PW, y - PW, max(x1, x2) + PW, y + PW)


def poly_col(c: Cell, x: int, y1: int, y2: int) -> None:
    c.add("poly", x - PW, min(y1, y2), x + PW, max(y1, y2))


def gpc(c: Cell, x: int, y: int) -> tuple[int, int, int, int]:
    """Horizontal poly contact (pad 0.33 x 0.27, li1 0.33 x 0.17)."""
    return pcon(c, x, y, vert=False)


def clock_mcon(c: Cell, x: int, y: int) -> None:
    """mcon on a poly contact's li1 pad, tied into a clock line on met1."""
    h = R.MCON // 2
    c.add("viali", x - h, y - h, x + h, y + h)


def clock_lines(c: Cell, x1: int, x2: int) -> None:
    """CK along T1 and CKB along T3, met1 0.23 wide, from x1 to x2."""
    for y in (T1, T3):
        c.add("metal1", x1, y - CLK_W // 2, x2, y + CLK_W // 2)


def clock_buffer(c: Cell, x0: int) -> dict:
    """CLK -> CKB -> CK, two inverters sharing their VGND/VPWR contact.

        CKB | CLK | VGND/VPWR (wide) | CKB | CK
    The CLK pin is a poly contact on T2 right of gate 0 (its li1 reaches down to the
    0.17 + 0.34 j grid row at 1.19); CKB runs on li1 along T3 from its strip to gate 1's
    contact, left of that gate; the strips meet the clock lines with an mcon."""
    wide = ("c", du(0.56))
    n = chain(c, "n", x0, ["c", Gate(0.42, net="CLK"), wide, Gate(0.42, net="CKB"), "c"])
    p = chain(c, "p", x0, ["c", Gate(0.42, net="CLK"), wide, Gate(0.42, net="CKB"), "c"])
    for i in range(2):
        poly_col(c, n.g(i), n.edge(i), p.edge(i))
    vstrip(c, n.c(0), n.contacts[0][1], p.contacts[0][2])        # CKB
    vstrip(c, n.c(2), n.contacts[2][1], p.contacts[2][2])        # CK
    vstrip(c, n.c(1), 0, n.contacts[1][2])
    vstrip(c, p.c(1), p.contacts[1][1], du(2.72))
    x_clk = n.g(0) + du(0.21)
    pad = gpc(c, x_clk, T2)
    pad = (pad[0], du(1.105), pad[2], pad[3])                    # reach the grid row 1.19
    c.add("locali", *pad)
    poly_bar(c, n.g(0), x_clk, T2)
    x_ckb = n.g(1) - du(0.21)
    gpc(c, x_ckb, T3)
    poly_bar(c, x_ckb, n.g(1), T3)
    hstrip(c, T3, n.c(0), x_ckb)
    clock_mcon(c, n.c(2), T1)
    clock_mcon(c, n.c(0), T3)
    return {"x1": n.x1, "clk_pad": pad, "ck_x": n.c(2), "ckb_x": n.c(0), "clk_x": x_clk}


def flop(c: Cell, x0: int, sz: FlopSizes, *, ck_strip: int | None = None,
         q_prev: int | None = None) -> dict:
    """One flop.  Its TG1 pfet's CK contact (left of D):
    ck_strip: x of the clock buffer's CK strip, the contact sits on it (D strip 0.17
              clear of it, diffusions 0.27 apart);
    q_prev:   x of the previous flop's Q strip: D is that Q (joined in the n and p rows),
              with no strip of its own, and the CK contact sits over the D column;
    neither:  the contact stands alone left of the D strip, from x0.
    Returns the x of the D and Q strips and the right diffusion edge."""
    y = row_y()
    wn, wp = sz.wn, sz.wp
    g = lambda w, net, **k: Gate(w, net=net, **k)
    # ---------------- master ----------------
    if ck_strip is not None:
        # the pad's li1 overlaps the CK strip; its poly 0.21 clear of the buffer's last
        # gate, 0.21 left of the strip
        xb = ck_strip + du(0.24)
        mx0 = max(xb + PAD_X + R.LI_SP - R.DIFF_ENC, x0 + R.DIFF_SP)
    elif q_prev is not None:
        # the contact left of TG1's gate, its poly 0.21 clear of the gate and its li1
        # 0.17 clear of the Q strip (the contact may sit over the D diffusion: T1 is
        # far enough above it)
        xg0 = max(x0 + R.DIFF_SP, q_prev + H + R.LI_SP + 2 * PAD_X + R.POLY_SP + PW
                  - (R.DIFF_ENC + 2 * H + R.GATE_LICON + PW)) + R.DIFF_ENC + 2 * H + R.GATE_LICON + PW
        mx0 = xg0 - (R.DIFF_ENC + 2 * H + R.GATE_LICON + PW)
        xb = xg0 - PW - R.POLY_SP - PAD_X
    else:
        xb = x0 + PAD_X + du(0.02)
        mx0 = max(xb + PAD_X + R.LI_SP - R.DIFF_ENC, xb + PAD_X + du(0.08))
    # one chain for both latches; mb, shared by I1 and TG2, gets room on its right for
    # TG2's two clock contacts (0.17 clear of the mb strip, flush against TG2's gate)
    seq_n = ["c", g(wn, "CKB"), "c", g(wn, "CK"), "s", g(wn, "mb"), "c", g(wn, "m"), "c",
             g(wn, "CK"), "c", g(wn, "CKB"), "s", g(wn, "Q"), "c"]
    seq_p = ["c", g(wp, "CK"), "c", g(wp, "CKB"), "s", g(wp, "mb"), "c", g(wp, "m"), "c",
             g(wp, "CKB"), "c", g(wp, "CK"), "s", g(wp, "Q"), "c"]
    for k in range(sz.out_fingers):
        seq_n += [g(wn, "s"), "c"]
        seq_p += [g(wp, "s"), "c"]
    mb_right = H + R.LI_SP + 2 * PAD_X - (R.GATE_LICON + H)

    def wm(q):
        q = _widen(_widen(q, 2, du(0.18)), 3, du(0.35))
        q[2] = ("c", 0, du(0.21))
        q[8] = ("c", 0, mb_right)
        return _widen(_widen(q, 6, du(0.65)), 7, du(0.35))
    n = chain(c, "n", mx0, wm(seq_n))
    p = chain(c, "p", mx0, wm(seq_p))
    # strips: D (c0), m (c1), mb (c3); supplies at c2
    xD, xm, xmb = n.c(0), n.c(1), n.c(3)
    for k in ((1, 3) if q_prev is not None else (0, 1, 3)):
        vstrip(c, n.c(k), n.contacts[k][1], p.contacts[k][2])
    if q_prev is not None:   # D is the previous Q: join in the n and p rows
        c.add("locali", q_prev, n.contacts[0][1], xD + H, n.contacts[0][2])
        c.add("locali", q_prev, p.contacts[0][1], xD + H, p.contacts[0][2])
    vstrip(c, n.c(2), 0, n.contacts[2][2])
    vstrip(c, p.c(2), p.contacts[2][1], du(2.72))
    # g0 (TG1): n CKB jogs right under the m strip into g1's p gate (CKB, on T3);
    #           p CK jogs left under the D strip to its pad on T1 (xb)
    ye = T3 - PAD_Y - PW                         # the n jog: flush under the T3 pads
    poly_col(c, n.g(0), n.edge(0), ye + PW)
    poly_bar(c, n.g(0), n.g(1), ye)
    yf = T3 + du(0.30)                           # the p jog: above T3 pads
    poly_col(c, p.g(0), yf - PW, p.edge(0))
    poly_bar(c, p.g(0), xb, yf)
    poly_col(c, xb, T1, yf)
    gpc(c, xb, T1)
    if ck_strip is None:
        clock_mcon(c, xb, T1)
    # g1 (F1 clock): n CK on T1, p CKB on T3 (joined by the TG1 n jog)
    poly_col(c, n.g(1), n.edge(1), T1)
    gpc(c, n.g(1), T1)
    clock_mcon(c, n.g(1), T1)
    poly_col(c, p.g(1), ye, p.edge(1))
    gpc(c, p.g(1), T3)
    clock_mcon(c, p.g(1), T3)
    # g2 (F1 data, mb): shared poly, contact on T3; mb runs on li1 along T3 from its strip
    poly_col(c, n.g(2), n.edge(2), p.edge(2))
    gpc(c, n.g(2), T3)
    hstrip(c, T3, n.g(2), xmb)
    # g3 (I1, m): shared poly, contact on T2 left of the gate (over the wide supply node,
    # 0.17 clear of the mb strip); m runs on li1 along T2 from its strip
    poly_col(c, n.g(3), n.edge(3), p.edge(3))
    xi = n.g(3) - du(0.21)
    gpc(c, xi, T2)
    poly_bar(c, xi, n.g(3), T2)
    hstrip(c, T2, xm, xi)
    # ---------------- slave (the same chain from gate 4 / contact 3 on) ----------------
    class _Slave:  # index the slave part of a chain as if it were its own chain
        def __init__(self, ch):
            self.ch = ch
            self.gates = ch.gates[4:]
            self.contacts = ch.contacts[3:]
            self.x1 = ch.x1

        def g(self, i):
            return self.ch.g(i + 4)

        def c(self, i):
            return self.ch.c(i + 3)

        def edge(self, i):
            return self.ch.edge(i + 4)
    sn, sp = _Slave(n), _Slave(p)
    xs, xq = sn.c(1), sn.c(3)
    vstrip(c, xs, sn.contacts[1][1], sp.contacts[1][2])        # s
    vstrip(c, sn.c(2), 0, sn.contacts[2][2])
    vstrip(c, sp.c(2), sp.contacts[2][1], du(2.72))
    # output fingers: Q at odd, supplies at even contacts from 3 on
    qs = []
    for k in range(3, 3 + sz.out_fingers):
        if (k - 3) % 2 == 0:
            qs.append(sn.c(k))
            vstrip(c, sn.c(k), sn.contacts[k][1], sp.contacts[k][2])
        else:
            vstrip(c, sn.c(k), 0, sn.contacts[k][2])
            vstrip(c, sp.c(k), sp.contacts[k][1], du(2.72))
    # g0 (TG2): n CK and p CKB contacts to the left, over the wide mb' column, 0.17 clear
    # of the master's mb strip
    xt = sn.g(0) - PAD_X - PW                  # pads flush against the gate
    assert xt - PAD_X - R.LI_SP >= xmb + H, "TG2 contacts too close to the mb strip"
    poly_col(c, sn.g(0), sn.edge(0), T1)
    poly_bar(c, xt, sn.g(0), T1)
    gpc(c, xt, T1)
    clock_mcon(c, xt, T1)
    poly_col(c, sp.g(0), T3, sp.edge(0))
    poly_bar(c, xt, sp.g(0), T3)
    gpc(c, xt, T3)
    clock_mcon(c, xt, T3)
    # g1 (F2 clock): n CKB jogs left under the s strip into TG2's p gate;
    #                p CK jogs right into the wide x2 to its contact on T1
    poly_col(c, sn.g(1), sn.edge(1), ye + PW)
    poly_bar(c, sp.g(0), sn.g(1), ye)
    poly_col(c, sp.g(0), ye, T3)
    xk = sn.g(1) + du(0.46)
    poly_col(c, sp.g(1), yf - PW, sp.edge(1))
    poly_bar(c, sp.g(1), xk, yf)
    poly_col(c, xk, T1, yf)
    gpc(c, xk, T1)
    clock_mcon(c, xk, T1)
    # g2 (F2 data, Q): shared poly, contact on T2; Q runs on li1 along T2 from its strip
    poly_col(c, sn.g(2), sn.edge(2), sp.edge(2))
    gpc(c, sn.g(2), T2)
    hstrip(c, T2, sn.g(2), qs[0])
    # output gates (s): shared polys tied along T3... contact left of the first one, over
    # the supply column; s runs on li1 along T3 from its strip
    for k in range(sz.out_fingers):
        poly_col(c, sn.g(3 + k), sn.edge(3 + k), sp.edge(3 + k))
    xo = sn.g(2) + 2 * PAD_X + du(0.21)      # clear of the F2 data contact on T2
    gpc(c, xo, T3)
    poly_bar(c, xo, sn.g(2 + sz.out_fingers), T3)
    hstrip(c, T3, xs, xo)
    return {"xD": xD, "xQ": qs[0], "xQs": qs, "x1": sn.x1, "x0": x0}


def _widen(seq: list, i: int, extra: int) -> list:
    """Give node i of a chain sequence (counting nodes only) `extra` DU more room."""
    out = list(seq)
    k = 2 * i
    kind = out[k][0] if isinstance(out[k], tuple) else out[k]
    prev = out[k][1] if isinstance(out[k], tuple) and len(out[k]) > 1 else 0
    out[k] = (kind, prev + extra)
    return out
