* mirror bench: output over input current of the 1:1 PMOS mirror at I_PTAT over 0 to 85 C
*
* An ideal source pulls I_PTAT(T) out of IN, and OUT sits at V_REF, where the op-amp holds node X.
* CG is held 0.3 V below IN, as a bias branch that tracks V_SG would hold it. The mirror devices then
* keep about 0.25 V of V_SD (over 9 V_T) on both kits while V_SG moves with corner and temperature.
* The bench prints the ratio error at 0, 27 and 85 C, the slope error of the same run and the least
* V_SD of each level.

xdut in out cg vdd yg_mirror_f2i
vsupply vdd 0 {vdd}
vin in in_sink 0
bin in_sink 0 i = {yg_iptat_na} * 1e-9 * (temper + 273.15) / 300.15
vout out 0 {yg_vref}
ecg cg cg_base in 0 1
vcg_base cg_base 0 -0.3

.control
set num_threads=1

* sweep the temperature in 1 C steps, so 0, 27 and 85 C are points 0, 27 and 85
dc temp 0 85 1
let ratio = 1
let error_pct = 100 * (i(vout) / (ratio * i(vin)) - 1)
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
let vsd_mirror = v(vdd) - v(xdut.mid_in)
let vsd_mirror_out = v(vdd) - v(xdut.mid_out)
let vsd_cascode = v(xdut.mid_in) - v(in)
let vsd_cascode_out = v(xdut.mid_out) - v(out)
let vsd_mirror_min_mv = 1000 * vecmin(vsd_mirror)
let vsd_cascode_min_mv = 1000 * vecmin(vsd_cascode)
let vsd_cascode_out_min_mv = 1000 * vecmin(vsd_cascode_out)
let vds_match_mv = 1000 * vecmax(abs(vsd_mirror - vsd_mirror_out))
print ratio_err_0c_pct ratio_err_27c_pct ratio_err_85c_pct ratio_err_pct slope_err_pct
print vsd_mirror_min_mv vsd_cascode_min_mv vsd_cascode_out_min_mv vds_match_mv
.endc
.end
