* switch settling of C_S2 at ss, 0 C, 0.9 x VDD, a second simulation of the sizing R_on
*
* Run it from the project root with make ron-settling, which writes the kit's .lib line from
* PDK_ROOT into build/sky130/ss.lib.spice first.
* The switch closes onto an empty C_S2 with its far side at V_REF. The time from 1 % to 0.1 % error is
* tau ln 10, with tau = R_on C_S2 near V_REF, where the gate is weakest.

.include build/sky130/ss.lib.spice
.include sizing/sky130.spice
.temp 0

* supply, V_REF and one clock edge
vdd vdd 0 1.62
vref a 0 {yg_vref}
vck ck 0 pwl 0 0 1n 1.62
vckb ckb 0 pwl 0 1.62 1n 0

* chosen transmission gate and C_S2
xn a ck b 0 sky130_fd_pr__nfet_01v8 w={yg_tg_wn} l={yg_tg_l}
xp a ckb b vdd sky130_fd_pr__pfet_01v8 w={yg_tg_wp} l={yg_tg_l}
c1 b 0 {yg_cs2_wired_pf * 1p}
vwired wired 0 {yg_cs2_wired_pf}
.ic v(b)=0

.control
set num_threads=1
tran 0.05n 300n uic

* time the last decade of settling, V_REF = 0.75 V and C_S2 with its wiring
meas tran t1 when v(b)=0.7425 rise=1
meas tran t01 when v(b)=0.74925 rise=1
let tau = (t01 - t1) / ln(10)
let ron_kohm = tau / (v(wired)[0] * 1e-12) / 1e3
print tau ron_kohm t01
.endc
.end
