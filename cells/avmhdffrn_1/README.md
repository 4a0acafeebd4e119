# avmhdffrn_1 — metastability-hardened D flip-flop with active-low asynchronous reset

Q takes D at the rising CLK edge; RESET_B low forces Q = 0 at once.  26 sites
(11.96 x 2.72 um = 32.5 um2).

Hardening technique (layout/flop.py, harden=True): a metastable flop resolves in its master
latch loop (F1 and I1, on m and mb) while CLK is high, with tau ~ C/gm of that loop.  In
the plain flop mb also drives TG2 and the slave; here an isolation inverter ISO (m -> mx,
mx = mb) drives them instead, so the loop carries only its own gates (and ISO's gate on
m).
The reset NAND keeps its RESET_B nfet at VGND, away from mb; RESET_B runs on met1 along y = 0.51 so that one poly along T2 carries m from I1 under the mb strip to ISO.
Devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt).
The schematic study behind it (the colleague's flop bench) measured tau 22 ps against
dfxtp_1's 44 ps for a version with lvt nfets and 0.65/1.0 devices in the loop; those do
not fit this row's three poly-contact tracks, so this layout keeps 0.42 devices and no
lvt: its measured tau is in reports/flops.md.
