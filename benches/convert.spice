* bench {i}: {cell} with A from 0 to {sw} V ({corner})
V{i}dd vdd{i} 0 {vdd}
V{i}a a{i} 0 PWL(0 0 {t1}n 0 {t1e}n {sw} {t2}n {sw} {t2e}n 0 {tend}n 0)
X{i} {ports} {cell}
{loads}
.meas tran d_r{i} trig v(a{i}) val={half_sw} rise=1 targ v(x{i}) val={half_vdd} rise=1
.meas tran d_f{i} trig v(a{i}) val={half_sw} fall=1 targ v(x{i}) val={half_vdd} fall=1
.meas tran t_r{i} trig v(x{i}) val={v10} rise=1 targ v(x{i}) val={v90} rise=1
.meas tran t_f{i} trig v(x{i}) val={v90} fall=1 targ v(x{i}) val={v10} fall=1
.meas tran vh{i} find v(x{i}) at={t2m}n
.meas tran vl{i} find v(x{i}) at={tendm}n
.meas tran ih{i} avg i(V{i}dd) from={t2q}n to={t2m}n
.meas tran il{i} avg i(V{i}dd) from={tendq}n to={tendm}n
.meas tran q_r{i} integ i(V{i}dd) from={t1}n to={t1w}n
.meas tran q_f{i} integ i(V{i}dd) from={t2}n to={t2w}n
