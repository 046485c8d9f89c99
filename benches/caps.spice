* caps bench: charge of C_S2 and C_S1 from one step each, against the unit-count ratio
*
* Each capacitor is charged from 0 to VDD by its own ideal source with a 1 ns edge while the other
* capacitor of the same array is held at 0 V, so wiring coupling between them counts in both charges.
* The charge is the integral of the source current.

xc2 c2 0 0 yg_caparray_cs
xc1 0 c1 0 yg_caparray_cs
vc2 c2 0 pwl(0 0 5n 0 6n {vdd})
vc1 c1 0 pwl(0 0 5n 0 6n {vdd})
.csparam units2 = {yg_cs2_units}
.csparam units1 = {yg_cs1_units}

.control
set num_threads=1
tran 10p 20n 0 20p

* integrate each source current over the step
meas tran q2 integ i(vc2) from=0 to=20n
meas tran q1 integ i(vc1) from=0 to=20n
let q2_fc = -q2 * 1e15
let q1_fc = -q1 * 1e15

* compare with the unit-count ratio
let units_ratio = units2 / units1
let ratio = q2_fc / q1_fc
let ratio_err_pct = abs(ratio / units_ratio - 1) * 100
print q2_fc q1_fc ratio units_ratio ratio_err_pct
.endc
.end
