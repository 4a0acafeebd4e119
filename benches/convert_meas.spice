meas tran d_r{i}_{k} trig v(a{i}) val={half_sw} rise=1 targ v(x{i}) val={half_vdd} rise=1
meas tran d_f{i}_{k} trig v(a{i}) val={half_sw} fall=1 targ v(x{i}) val={half_vdd} fall=1
meas tran t_r{i}_{k} trig v(x{i}) val={v10} rise=1 targ v(x{i}) val={v90} rise=1
meas tran t_f{i}_{k} trig v(x{i}) val={v90} fall=1 targ v(x{i}) val={v10} fall=1
meas tran vh{i}_{k} find v(x{i}) at={t2m}n
meas tran vl{i}_{k} find v(x{i}) at={tendm}n
meas tran ih{i}_{k} avg i(V{i}dd) from={t2q}n to={t2m}n
meas tran il{i}_{k} avg i(V{i}dd) from={tendq}n to={tendm}n
meas tran q_r{i}_{k} integ i(V{i}dd) from={t1}n to={t1w}n
meas tran q_f{i}_{k} integ i(V{i}dd) from={t2}n to={t2w}n
