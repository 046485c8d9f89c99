* pair bench: dVGS of the 1:10 pair at equal PTAT currents over 0 to 85 C
*
* Ideal sources force I_PTAT(T) into M1C's drain and out of M2's source. The cascode gates sit 0.6 V
* above G, and an ideal amplifier drives G from M1C's drain, holding D1 0.2 V above the cascode gates,
* as the core's level shifter does. M1's drain is then set by its cascode, not by its own V_GS, which
* on SG13G2 falls to about 50 mV at ff, 85 C, under the 4 V_T that M1 needs (design review R28).

xdut d1 d2 x1 x2 g cg s2 0 yg_pair_ptat
bin1 0 d1 i = {yg_iptat_na} * 1e-9 * (temper + 273.15) / 300.15
bin2 s2 0 i = {yg_iptat_na} * 1e-9 * (temper + 273.15) / 300.15
ecg cg cg_base g 0 1
vcg_base cg_base 0 0.6
egate g 0 d1 dref 100
edref dref dref_base cg 0 1
vdref dref_base 0 0.2
vd2 d2 0 {vdd / 2}

.control
* sweep the temperature in one run
dc temp 0 85 5
let temp_c = v(s2) * 0 + 0
let n = length(v(s2))
let i = 0
repeat $&n
  let temp_c[i] = 5 * i
  let i = i + 1
end

* fit dVGS(T) with a least-squares line
let vs = v(s2)
let tm = mean(temp_c)
let vm = mean(vs)
let slope = mean((temp_c - tm) * (vs - vm)) / mean((temp_c - tm) * (temp_c - tm))
let fit = vm + slope * (temp_c - tm)
let span = vecmax(vs) - vecmin(vs)
let ptat_nl_pct = 100 * vecmax(abs(vs - fit)) / span
let dvgs_slope_uv_c = slope * 1e6

* compare the slope with kT/q ln(10)
let eta_eff = slope / (1.380649e-23 / 1.602176634e-19 * ln(10))

* keep M1's and M2's drain voltages on record
let vds_m1_min_mv = 1000 * vecmin(v(x1))
let vds_m2_min_mv = 1000 * vecmin(v(x2) - v(s2))
print ptat_nl_pct dvgs_slope_uv_c eta_eff vds_m1_min_mv vds_m2_min_mv
.endc
.end
