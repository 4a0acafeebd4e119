# avsync3_1 — three-flop synchroniser

Q takes D after 3 rising CLK edges.  46 sites
(21.16 x 2.72 um = 57.6 um2).

Circuit (layout/flop.py, layout/sync.py): a clock buffer CLK -> CKB -> CK shared by every
flop; each flop a transmission-gate master-slave: TG1 (D -> m, CLK low), clocked inverter
F1 (mb -> m, CLK high), I1 (m -> mb), TG2 (mb -> s, CLK high), clocked inverter F2
(Q -> s, CLK low), I3 (s -> Q): the slave loop closes through Q, saving an inverter.  All
devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt) but the buffer's CLK inverter, n 0.65 and
p 0.55: with three flops on the clock lines the minimum buffer took about 1.3 ns to raise
CK at ss, and a 0.67 ns CLK pulse (a 1.5 ns clock, which the kit's dfxtp_1 takes) left the
chain with the wrong value (layout/flop.py ClockSizes).  CK and CKB run on met1 along the middle of
the row; every other net on li1.

Figures (clock-to-Q, setup, hold, tau, MTBF): reports/flops.md.
