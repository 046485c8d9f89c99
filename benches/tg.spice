* tg bench: on-resistance of both gates of the switch pairs at 0 V and at V_REF
*
* Both gates are on. Node C of one copy is held at 0 V and of the other at V_REF by ideal sources,
* and 1 uA is forced into A and into B, so each gate drops its own R_on times 1 uA. The C_S2 pair
* and the F2I's own C_S1 pair are probed alike.

xlow a0 b0 c0 vdd 0 vdd 0 vdd 0 yg_tgpair_cs
xref ar br cr vdd 0 vdd 0 vdd 0 yg_tgpair_cs
vsupply vdd 0 {vdd}
vlow c0 0 0
vref cr 0 {yg_vref}
ia0 0 a0 1u
ib0 0 b0 1u
iar 0 ar 1u
ibr 0 br 1u
xflow fa0 fb0 fc0 vdd 0 vdd 0 vdd 0 yg_tgpair_f2i
xfref far fbr fcr vdd 0 vdd 0 vdd 0 yg_tgpair_f2i
vflow fc0 0 0
vfref fcr 0 {yg_vref}
ifa0 0 fa0 1u
ifb0 0 fb0 1u
ifar 0 far 1u
ifbr 0 fbr 1u

.control
set num_threads=1
op

* divide each drop by the probe current
let probe = @ia0[dc]
let ron_a_0v_kohm = (v(a0) - v(c0)) / probe / 1e3
let ron_b_0v_kohm = (v(b0) - v(c0)) / probe / 1e3
let ron_a_vref_kohm = (v(ar) - v(cr)) / probe / 1e3
let ron_b_vref_kohm = (v(br) - v(cr)) / probe / 1e3

* take the worst of the four
compose ron_all values $&ron_a_0v_kohm $&ron_b_0v_kohm $&ron_a_vref_kohm $&ron_b_vref_kohm
let ron_kohm = vecmax(abs(ron_all))
print ron_a_0v_kohm ron_b_0v_kohm ron_a_vref_kohm ron_b_vref_kohm ron_kohm

* take the worst of the F2I pair alike
let f2i_a_0v = (v(fa0) - v(fc0)) / probe / 1e3
let f2i_b_0v = (v(fb0) - v(fc0)) / probe / 1e3
let f2i_a_vref = (v(far) - v(fcr)) / probe / 1e3
let f2i_b_vref = (v(fbr) - v(fcr)) / probe / 1e3
compose f2i_all values $&f2i_a_0v $&f2i_b_0v $&f2i_a_vref $&f2i_b_vref
let ron_f2i_kohm = vecmax(abs(f2i_all))
print ron_f2i_kohm
.endc
.end
