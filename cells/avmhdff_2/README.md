# avmhdff_2 — metastability-hardened D flip-flop, stronger Q

Q takes D at the rising CLK edge.  21 sites
(9.66 x 2.72 um = 26.3 um2).

Hardening technique (layout/flop.py, harden=True): a metastable flop resolves in its master
latch loop (F1 and I1, on m and mb) while CLK is high, with tau ~ C/gm of that loop.  In
the plain flop mb also drives TG2 and the slave; here an isolation inverter ISO (m -> mx,
mx = mb) drives them instead, so the loop carries only its own gates (and ISO's gate on
m), and I1 is doubled (two fingers on either side of the mb contact) for twice the forward gm.
No reset or scan device touches m or mb.
Devices 0.42/0.15 (nfet_01v8, pfet_01v8_hvt), the output inverter in two fingers.
The schematic study behind it (the colleague's flop bench) measured tau 22 ps against
dfxtp_1's 44 ps for a version with lvt nfets and 0.65/1.0 devices in the loop; those do
not fit this row's three poly-contact tracks, so this layout keeps 0.42 devices and no
lvt: its measured tau is in reports/flops.md.
