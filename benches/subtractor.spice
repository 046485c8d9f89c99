* subtractor bench: the subtractor's copy of I_PTAT, M1 of the drawn pair against the drawn sink
*
* An ideal source feeds I_PTAT(T) into D1, through M1C and M1 of the pair. G is held 0.5 V below D1,
* as the core's follower holds it one V_GS below, and CG where M1's drain sits at 0.25 V, as the
* core's tracking cascode bias holds M1's V_DS whatever the cascode's own V_GS. M2 carries its own current into the switched resistor's mean value, as in the core.
* The sink copies G and CG, and its drain sits at half the supply, inside the range of V_OUT at
* lock. The bench prints the ratio error at 0, 27 and 85 C, the slope error of the same run, and
* the least V_DS of both levels.

xpair d1 vdd x1 x2 g cg s2 0 yg_pair_ptat
xsink g out cg 0 yg_mirror_sub
vsupply vdd 0 {vdd}
vin feed d1 0
bin vdd feed i = {yg_iptat_na} * 1e-9 * (temper + 273.15) / 300.15
rs2 s2 0 {1 / (yg_fref_hz * yg_cs2_node_pf * 1e-12)}
eg g g_base d1 0 1
vg_base g_base 0 -0.5
ecg cg g x1_target x1 1000
vx1_target x1_target 0 0.25
vout out 0 {vdd / 2}

.control
set num_threads=1

* sweep the temperature in 1 C steps, so 0, 27 and 85 C are points 0, 27 and 85
dc temp 0 85 1
let error_pct = 100 * (-i(vout) / i(vin) - 1)
let ratio_err_0c_pct = error_pct[0]
let ratio_err_27c_pct = error_pct[27]
let ratio_err_85c_pct = error_pct[85]
let picked = vector(3)
let picked[0] = ratio_err_0c_pct
let picked[1] = ratio_err_27c_pct
let picked[2] = ratio_err_85c_pct
let ratio_err_pct = vecmax(abs(picked))

* keep the part of the error that does not fall as 1/T, which moves the slope
let slope_err_pct = (358.15 * ratio_err_85c_pct - 273.15 * ratio_err_0c_pct) / 85

* keep the headroom of both levels on record
let vds_m1 = v(x1)
let vds_m1c = v(d1) - v(x1)
let vds_sink = v(xsink.mid_out)
let vds_sink_cascode = v(out) - v(xsink.mid_out)
let vds_m1_min_mv = 1000 * vecmin(vds_m1)
let vds_m1c_min_mv = 1000 * vecmin(vds_m1c)
let vds_sink_min_mv = 1000 * vecmin(vds_sink)
let vds_sink_cascode_min_mv = 1000 * vecmin(vds_sink_cascode)
let vds_match_mv = 1000 * vecmax(abs(vds_m1 - vds_sink))
print ratio_err_0c_pct ratio_err_27c_pct ratio_err_85c_pct ratio_err_pct slope_err_pct
print vds_m1_min_mv vds_m1c_min_mv vds_sink_min_mv vds_sink_cascode_min_mv vds_match_mv
.endc
.end
