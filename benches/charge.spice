* charge bench: charge that the switch pair and its wiring add to the C_S1 and C_S2 nodes
*
* Each switch pair switches its node C between A and B at f_REF with non-overlapping phases, as the
* F2I's own pair does at f_PTAT with C_S1 and the PTAT core's pair at f_REF with C_S2. A is held at
* V_REF for C_S1 and at V_S for C_S2 by ideal sources, B at 0 V, and an ideal capacitor of the wired
* array value sits on C. The charge that A gives in one period, over its swing, less the ideal
* capacitor's share, is the capacitance that the pair adds to that node. Clock edges take 2 ns.

xcs1 a1 0 c1 p1 p1b p2 p2b vdd 0 yg_tgpair_f2i
xcs2 a2 0 c2 p1 p1b p2 p2b vdd 0 yg_tgpair_cs
vsupply vdd 0 {vdd}
va1 a1 0 {yg_vref}
va2 a2 0 {yg_vs_mv * 1e-3}
ccs1 c1 0 {yg_cs1_wired_pf * 1e-12}
ccs2 c2 0 {yg_cs2_wired_pf * 1e-12}

* phase 1 joins C to A, phase 2 joins C to B, with a gap of yg_gap_ns at every edge
.param period = {1 / yg_fref_hz}
.param edge = 2n
.param gap = {yg_gap_ns * 1e-9}
.param high = {period / 2 - 2 * gap - edge}
vp1 p1 0 pulse(0 {vdd} {gap} {edge} {edge} {high} {period})
vp1b p1b 0 pulse({vdd} 0 {gap} {edge} {edge} {high} {period})
vp2 p2 0 pulse(0 {vdd} {period / 2 + gap} {edge} {edge} {high} {period})
vp2b p2b 0 pulse({vdd} 0 {period / 2 + gap} {edge} {edge} {high} {period})

* hand the swings and the wired values to the control block as node voltages
vswing1 swing1 0 {yg_vref}
vswing2 swing2 0 {yg_vs_mv * 1e-3}
vwired1 wired1 0 {yg_cs1_wired_pf}
vwired2 wired2 0 {yg_cs2_wired_pf}

.control
set num_threads=1
tran 0.5n 5u 0 0.5n

* integrate what A gives over the last period
meas tran charge1 integ i(va1) from=4u to=5u
meas tran charge2 integ i(va2) from=4u to=5u
let switch_cs1_ff = 1e15 * (-charge1 / v(swing1)[0]) - 1e3 * v(wired1)[0]
let switch_cs2_ff = 1e15 * (-charge2 / v(swing2)[0]) - 1e3 * v(wired2)[0]
print switch_cs1_ff switch_cs2_ff
.endc
.end
