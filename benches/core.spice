* core bench: saturation of the PTAT core built from the drawn pair, mirror and core bias
*
* The pair, the PMOS mirror and the core bias power up together from 0 V with VDD ramped in 5 us, at
* the corner's temperature and supply. C_S2 stands as its mean resistance 1/(f_REF C_S2). After 60 us
* every device of the core is read against 4 V_T, and M1's V_DS against its target: the source of a
* replica of M1C that carries V_S/R_S2 with its drain where M2C's drain is. Both mirror drains come from
* the mirror's inner nets.

vsupply vdd 0 pwl(0 0 5u {vdd})
xpair d1 pg x1 x2 g cg s2 0 yg_pair_ptat
xmirror pg d1 pcg vdd yg_mirror_f2i
xbias d1 g cg pcg pg vdd 0 yg_corebias
rs2 s2 0 {1 / (yg_fref_hz * yg_cs2_node_pf * 1e-12)}

* target of M1's drain, the thermal voltage at the run's temperature, and I_PTAT in nA
xreplica pgcopy cg x1rep 0 yg_bench_nmos w={yg_casc_w} l={yg_casc_l}
epgcopy pgcopy 0 pg 0 1
breplica x1rep 0 i = v(s2) * yg_fref_hz * yg_cs2_node_pf * 1e-12
bthermal vt 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19
bcurrent iptat 0 v = 1e9 * v(s2) * yg_fref_hz * yg_cs2_node_pf * 1e-12

.control
set num_threads=1
tran 20n 60u 0 100n uic
let last = length(time) - 1

* read V_DS of every core device at the end, PMOS as V_SD
let vds = vector(13)
let vds[0] = v(x1)[last]
let vds[1] = v(x2)[last] - v(s2)[last]
let vds[2] = v(d1)[last] - v(x1)[last]
let vds[3] = v(pg)[last] - v(x2)[last]
let vds[4] = v(vdd)[last] - v(xmirror.mid_out)[last]
let vds[5] = v(xmirror.mid_out)[last] - v(d1)[last]
let vds[6] = v(vdd)[last] - v(xmirror.mid_in)[last]
let vds[7] = v(xmirror.mid_in)[last] - v(pg)[last]
let vds[8] = v(vdd)[last] - v(g)[last]
let vds[9] = v(pcg)[last]
let vds[10] = v(vdd)[last] - v(pcg)[last]
let vds[11] = v(vdd)[last] - v(cg)[last]
let vds[12] = v(cg)[last]
let sat_margin_mv = 1000 * (vecmin(vds) - 4 * v(vt)[last])

* compare M1's drain with its target
let m1_err_mv = 1000 * abs(v(x1)[last] - v(x1rep)[last])

* find the largest change of the core's nodes over the last 10 us
meas tran early_s2 find v(s2) at=50u
meas tran early_g find v(g) at=50u
meas tran early_d1 find v(d1) at=50u
meas tran early_cg find v(cg) at=50u
meas tran early_pcg find v(pcg) at=50u
meas tran early_pg find v(pg) at=50u
let change = vector(6)
let change[0] = abs(v(s2)[last] - early_s2)
let change[1] = abs(v(g)[last] - early_g)
let change[2] = abs(v(d1)[last] - early_d1)
let change[3] = abs(v(cg)[last] - early_cg)
let change[4] = abs(v(pcg)[last] - early_pcg)
let change[5] = abs(v(pg)[last] - early_pg)
let drift_mv = 1000 * vecmax(change)

* report V_S and I_PTAT beside the rows
let vs_mv = 1000 * v(s2)[last]
let iptat_na = v(iptat)[last]
print sat_margin_mv m1_err_mv drift_mv vs_mv iptat_na
.endc
.end
