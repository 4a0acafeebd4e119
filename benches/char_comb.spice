* Liberty bench of a converter (avlint/charlib.py): instance {i}, {cell} at {corner},
* A slew {slew} ns (ramp 0-{sw} V over {ramp} ns), X load {load} pF.
V{i}dd vdd{i} 0 {vdd}
V{i}a a{i} 0 PWL(0 0 {t1}n 0 {t1e}n {sw} {t2}n {sw} {t2e}n 0 {tend}n 0)
X{i} {ports} {cell}
C{i}l x{i} 0 {load}p
.save v(a{i}) v(x{i}) i(V{i}dd) i(V{i}a)
*@meas
meas tran dar{i} trig v(a{i}) val={vin_th} td={t1}n rise=1 targ v(x{i}) val={vout_th} td={t1}n {xa}=1
meas tran daf{i} trig v(a{i}) val={vin_th} td={t2}n fall=1 targ v(x{i}) val={vout_th} td={t2}n {xf}=1
meas tran sar{i} trig v(x{i}) val={xa_v1} td={t1}n {xa}=1 targ v(x{i}) val={xa_v2} td={t1}n {xa}=1
meas tran saf{i} trig v(x{i}) val={xf_v1} td={t2}n {xf}=1 targ v(x{i}) val={xf_v2} td={t2}n {xf}=1
meas tran qar{i} integ i(V{i}dd) from={t1}n to={t2q}n
meas tran qaf{i} integ i(V{i}dd) from={t2}n to={tendq}n
meas tran car{i} integ i(V{i}a) from={t1}n to={t2q}n
meas tran caf{i} integ i(V{i}a) from={t2}n to={tendq}n
meas tran xva{i} find v(x{i}) at={t2q}n
meas tran xvn{i} find v(x{i}) at={tendq}n
*@circuit leak
* leakage of {cell} at {corner} with A held at {va} V ({state}): DC sources only, so the
* transient's starting point is the DC operating point (a transient average over a few hundred
* ns was still falling: the weakly driven nodes settle slowly)
V{i}dd vdd{i} 0 {vdd}
V{i}a a{i} 0 {va}
X{i} {ports} {cell}
.save v(x{i}) i(V{i}dd)
*@meas leak
meas tran lk{i} find i(V{i}dd) at=0
meas tran lx{i} find v(x{i}) at=0
