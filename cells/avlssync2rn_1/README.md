# avlssync2rn_1 — level-shifting two-flop synchroniser with active-low asynchronous reset

D comes from a low-voltage domain at a reduced swing; Q (0..VPWR) takes D after two rising
CLK edges; RESET_B low forces Q = 0.  59 sites (27.14 x 2.72 um).

Circuit: the avls_sslvt converter (4 lvt input fingers, fewer to fit the flow tap gap of 27.5 um) restores D
to VPWR; its X feeds the first flop along met1 over the clock buffer; then a two-flop
synchroniser as avsync2rn_1.  The stated lowest D swing (cell.toml) is measured with the
clocked Verilog-equivalence bench (CLK 200 ns) on the RC-extracted netlist.

Circuit (layout/flop.py, layout/sync.py): a clock buffer CLK -> CKB -> CK shared by every
flop; each flop a transmission-gate master-slave: TG1 (D -> m, CLK low), clocked inverter
F1 (mb -> m, CLK high), I1 (m -> mb), TG2 (mb -> s, CLK high), clocked inverter F2
(Q -> s, CLK low), I3 (s -> Q): the slave loop closes through Q, saving an inverter.  All
devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt).  CK and CKB run on met1 along the middle of
the row; every other net on li1.
Reset (RESET_B low: Q = 0 at once, whatever CLK does): I1 becomes NAND(m, RESET_B) and F2
gets an nfet in series and a pfet pulling s up, both on RESET_B; RESET_B runs on met1
between the clock lines, its pin an li1 strip at the right end (LEF port: the net's li1).
