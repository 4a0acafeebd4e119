# avlssync2_1 — level-shifting two-flop synchroniser

D comes from a low-voltage domain at a reduced swing; Q (0..VPWR) takes D after two rising
CLK edges.  55 sites (25.3 x 2.72 um).

Circuit: the avls_sslvt converter (8 lvt input fingers) restores D
to VPWR; its X feeds the first flop along met1 over the clock buffer; then a two-flop
synchroniser as avsync2_1.  The stated lowest D swing (cell.toml) is measured with the
clocked Verilog-equivalence bench (CLK 200 ns) on the RC-extracted netlist.

Circuit (layout/flop.py, layout/sync.py): a clock buffer CLK -> CKB -> CK shared by every
flop; each flop a transmission-gate master-slave: TG1 (D -> m, CLK low), clocked inverter
F1 (mb -> m, CLK high), I1 (m -> mb), TG2 (mb -> s, CLK high), clocked inverter F2
(Q -> s, CLK low), I3 (s -> Q): the slave loop closes through Q, saving an inverter.  All
devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt).  CK and CKB run on met1 along the middle of
the row; every other net on li1.
