* Liberty bench of an edge-triggered cell (avlint/charlib.py): instance {i}, {cell} at
* {corner}, {what}.  Sources are piecewise-linear ramps written by the characteriser
* (the bisection re-writes D / RESET_B between runs with `alter`).
V{i}dd vdd{i} 0 {vdd}
V{i}c clk{i} 0 PWL({clk})
V{i}d d{i} 0 PWL({d})
V{i}r rb{i} 0 PWL({rb})
X{i} {ports} {cell}
C{i}q q{i} 0 {load}p
.save v(clk{i}) v(d{i}) v(rb{i}) v(q{i}) i(V{i}dd) i(V{i}c) i(V{i}d) i(V{i}r)
*@meas cq
meas tran cqr{i} trig v(clk{i}) val={vmid} td={tr0}n rise=1 targ v(q{i}) val={vmid} td={tr0}n rise=1
meas tran cqf{i} trig v(clk{i}) val={vmid} td={tf0}n rise=1 targ v(q{i}) val={vmid} td={tf0}n fall=1
meas tran sqr{i} trig v(q{i}) val={vlo} td={tr0}n rise=1 targ v(q{i}) val={vhi} td={tr0}n rise=1
meas tran sqf{i} trig v(q{i}) val={vhi} td={tf0}n fall=1 targ v(q{i}) val={vlo} td={tf0}n fall=1
meas tran eqr{i} integ i(V{i}dd) from={tr0}n to={tr1}n
meas tran eqf{i} integ i(V{i}dd) from={tf0}n to={tf1}n
meas tran ecr{i} integ i(V{i}dd) from={tn0}n to={tn1}n
meas tran ecf{i} integ i(V{i}dd) from={tn1}n to={tn2}n
meas tran ccr{i} integ i(V{i}c) from={tn0}n to={tn1}n
meas tran ccf{i} integ i(V{i}c) from={tn1}n to={tn2}n
meas tran cdr{i} integ i(V{i}d) from={td0}n to={td1}n
meas tran cdf{i} integ i(V{i}d) from={td2}n to={td3}n
meas tran qend{i} find v(q{i}) at={tend}n
*@meas con
meas tran cq{i} trig v(clk{i}) val={vmid} td={tm0}n rise=1 targ v(q{i}) val={vmid} td={tm0}n {qedge}=1
meas tran qend{i} find v(q{i}) at={tend}n
meas tran qmax{i} max v(q{i}) from={tm0}n to={tend}n
*@meas clear
meas tran dcl{i} trig v(rb{i}) val={vmid} td={tc0}n fall=1 targ v(q{i}) val={vmid} td={tc0}n fall=1
meas tran scl{i} trig v(q{i}) val={vhi} td={tc0}n fall=1 targ v(q{i}) val={vlo} td={tc0}n fall=1
meas tran ecl{i} integ i(V{i}dd) from={tc0}n to={tc1}n
meas tran qend{i} find v(q{i}) at={tend}n
meas tran crf{i} integ i(V{i}r) from={tc0}n to={tc1}n
meas tran crr{i} integ i(V{i}r) from={tc1}n to={tc2}n
*@meas leak
meas tran lk{i}_{k} avg i(V{i}dd) from={a}n to={z}n
meas tran lq{i}_{k} find v(q{i}) at={z}n
