# avls_sslvt_2 — two-stage single-supply up-converter (lvt input), drive 2

X = A.  A comes from a low-voltage domain at a reduced swing; X swings 0..VPWR.
24 sites (11.04 x 2.72 um).

Circuit (layout/ss.py, avls_sslvt_2.cdl), the reference paper's sub-threshold two-stage converter
re-sized for 1.8 V:
- MD: diode-connected nfet_01v8 (2 x 0.65/0.15) from VPWR: VV = VPWR - Vgs(MD) supplies
  stage one, which lowers the |Vgs| of its hvt pull-ups;
- stage one: input MN1 (nfet_01v8_lvt, 8 fingers of 0.515/0.15 standing 0.135 off the row edge so their LVTN stays 0.19 inside the cell) against the hvt pull-up MP1 (0.42/0.15) on VV: n1 = not A;
  an inverter on VV (MP2/MN2 0.42/0.15) gives n2 = A;
- stage two: MNA/MNB (0.65/0.15) with the cross-coupled pull-ups MPA/MPB, pfet_01v8_hvt
  0.42 x 1.0 (the two named devices longer than minimum, so the stage-one outputs win);
- output inverter MNO/MPO 0.65 / 1.0, 2 fingers.
Sizes from a schematic study (2 x 0.65 diode: the ss fall delay halves; more MN1 fingers:
lower swing), then verified post-layout.

Body bias: the paper drives the input nfet's body with the input (a forward bias that lowers
its Vth when A is high).  In a shared-substrate row MN1's body is VNB: that needs an
isolated p-well, and forward-biasing the source-body junction costs hundreds of nA at
0.6 V and tens of uA at 0.8 V.  We lose that Vth reduction, which is why the lowest swing
here is well above the paper's 0.3 V; the nfet_01v8_lvt input buys part of it back.

Measured (post-layout, benches/convert.toml): lowest swing converted 0.45 V at tt,
0.4375 V at ss (the stated pass marks); at that swing delay rise/fall
42.9/7.1 ns (tt);
static current 2.6 nA (A low) and 14.1 nA
(A high) at tt.  See reports/converters.md.
