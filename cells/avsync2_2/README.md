# avsync2_2 — two-flop synchroniser, stronger Q (output inverter in two fingers)

Q takes D after 2 rising CLK edges.  33 sites
(15.18 x 2.72 um = 41.3 um2).

Circuit (layout/flop.py, layout/sync.py): a clock buffer CLK -> CKB -> CK shared by every
flop; each flop a transmission-gate master-slave: TG1 (D -> m, CLK low), clocked inverter
F1 (mb -> m, CLK high), I1 (m -> mb), TG2 (mb -> s, CLK high), clocked inverter F2
(Q -> s, CLK low), I3 (s -> Q): the slave loop closes through Q, saving an inverter.  All
devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt).  CK and CKB run on met1 along the middle of
the row; every other net on li1.

Figures (clock-to-Q, setup, hold, tau, MTBF): reports/flops.md.
