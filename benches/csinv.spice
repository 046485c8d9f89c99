* csinv bench: spread of delay x bias current of the current-starved inverter over I, 2I and 4I
*
* Three chains of five inverters run at I, 2I and 4I, I being the per-stage bias at lock. Ideal
* currents into diode-connected devices of the starving sizes set VBN and VBP of each chain. Stage C
* of each chain is measured, loaded by D as the next stage of a ring is, and E loads D. It takes its
* edge from B rather than A, because A switches on the pulse's fast edge all at once and gives an
* edge that times the next stage about 20 % slower than in a ring.
*
* Each bias node is held by 100 pF, because the diode is about 0.3 MOhm at I and the gate-drain
* charge of every edge would otherwise move the bias of the stages that switch after it.

vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1u 10n 10n 4u 8u)

* chain at I
ibn1 vdd vbn1 {1 * yg_csinv_i_na * 1e-9}
xbn1 vbn1 vbn1 0 0 yg_bench_nmos w={yg_csinv_wsn} l={yg_csinv_lsn} nf={yg_csinv_fingers}
cbn1 vbn1 0 100p
ibp1 vbp1 0 {1 * yg_csinv_i_na * 1e-9}
xbp1 vbp1 vbp1 vdd vdd yg_bench_pmos w={yg_csinv_wsp} l={yg_csinv_lsp} nf={yg_csinv_fingers}
cbp1 vbp1 vdd 100p
xa1 in a1 vbn1 vbp1 vdd 0 yg_csinv_vco
xb1 a1 b1 vbn1 vbp1 vdd 0 yg_csinv_vco
xc1 b1 c1 vbn1 vbp1 vdd 0 yg_csinv_vco
xd1 c1 d1 vbn1 vbp1 vdd 0 yg_csinv_vco
xe1 d1 e1 vbn1 vbp1 vdd 0 yg_csinv_vco

* chain at 2I
ibn2 vdd vbn2 {2 * yg_csinv_i_na * 1e-9}
xbn2 vbn2 vbn2 0 0 yg_bench_nmos w={yg_csinv_wsn} l={yg_csinv_lsn} nf={yg_csinv_fingers}
cbn2 vbn2 0 100p
ibp2 vbp2 0 {2 * yg_csinv_i_na * 1e-9}
xbp2 vbp2 vbp2 vdd vdd yg_bench_pmos w={yg_csinv_wsp} l={yg_csinv_lsp} nf={yg_csinv_fingers}
cbp2 vbp2 vdd 100p
xa2 in a2 vbn2 vbp2 vdd 0 yg_csinv_vco
xb2 a2 b2 vbn2 vbp2 vdd 0 yg_csinv_vco
xc2 b2 c2 vbn2 vbp2 vdd 0 yg_csinv_vco
xd2 c2 d2 vbn2 vbp2 vdd 0 yg_csinv_vco
xe2 d2 e2 vbn2 vbp2 vdd 0 yg_csinv_vco

* chain at 4I
ibn4 vdd vbn4 {4 * yg_csinv_i_na * 1e-9}
xbn4 vbn4 vbn4 0 0 yg_bench_nmos w={yg_csinv_wsn} l={yg_csinv_lsn} nf={yg_csinv_fingers}
cbn4 vbn4 0 100p
ibp4 vbp4 0 {4 * yg_csinv_i_na * 1e-9}
xbp4 vbp4 vbp4 vdd vdd yg_bench_pmos w={yg_csinv_wsp} l={yg_csinv_lsp} nf={yg_csinv_fingers}
cbp4 vbp4 vdd 100p
xa4 in a4 vbn4 vbp4 vdd 0 yg_csinv_vco
xb4 a4 b4 vbn4 vbp4 vdd 0 yg_csinv_vco
xc4 b4 c4 vbn4 vbp4 vdd 0 yg_csinv_vco
xd4 c4 d4 vbn4 vbp4 vdd 0 yg_csinv_vco
xe4 d4 e4 vbn4 vbp4 vdd 0 yg_csinv_vco

.control
set num_threads=1
tran 0.2n 9u 0 0.5n

* time both edges of stage C at the 50 % crossings
let half = v(vdd)[0] / 2
meas tran rise1 trig v(b1) val=$&half fall=1 targ v(c1) val=$&half rise=1
meas tran fall1 trig v(b1) val=$&half rise=1 targ v(c1) val=$&half fall=1
meas tran rise2 trig v(b2) val=$&half fall=1 targ v(c2) val=$&half rise=1
meas tran fall2 trig v(b2) val=$&half rise=1 targ v(c2) val=$&half fall=1
meas tran rise4 trig v(b4) val=$&half fall=1 targ v(c4) val=$&half rise=1
meas tran fall4 trig v(b4) val=$&half rise=1 targ v(c4) val=$&half fall=1

* average the edges and weight each delay by its current
let delay_i_ns = (rise1 + fall1) / 2 * 1e9
let delay_2i_ns = (rise2 + fall2) / 2 * 1e9
let delay_4i_ns = (rise4 + fall4) / 2 * 1e9
let product_2i = 2 * delay_2i_ns
let product_4i = 4 * delay_4i_ns
compose products values $&delay_i_ns $&product_2i $&product_4i
let lin_err_pct = 100 * (vecmax(products) - vecmin(products)) / abs(mean(products))
print delay_i_ns delay_2i_ns delay_4i_ns lin_err_pct
.endc
.end
