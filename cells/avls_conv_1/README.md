# avls_conv_1 — conventional single-supply up-converter (baseline)

X = A.  A comes from a low-voltage domain; X swings 0..VPWR.  7 sites (3.22 x 2.72 um).

Circuit (avls_conv_1.cdl): the conventional converter the first reference paper compares
against, re-sized for 1.8 V: an input inverter on VPWR with a narrow pull-up
(pfet_01v8_hvt 0.42/0.15 against nfet_01v8 0.65/0.15), then an output inverter
(0.65 / 0.84).  Chosen as the baseline because it is what a designer would drop in
without a converter: the input pfet is never fully off for a reduced-swing high, so the
low swing costs static current and the input nfet must overpower the pfet.

Measured (post-layout, benches/convert.toml): lowest swing converted 0.7625 V at tt,
0.6875 V at ss (the stated pass marks); static current with A high at that swing
8065 nA at tt.  See reports/converters.md.
