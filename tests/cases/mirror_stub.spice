* Mirror stand-in for the bench tests
*
* Ideal elements copy the current drawn from IN into OUT with an error of stub_e0 % at 0 C and
* stub_e85 % at 85 C, straight between them, plus stub_bump % at 27 C that vanishes at both ends.

.subckt yg_mirror_f2i IN OUT CG VDD
vsense VDD IN 0
bout VDD OUT i = i(vsense) * (1 + ({stub_e0} + ({stub_e85} - {stub_e0}) * temper / 85
+ + {stub_bump} * temper * (85 - temper) / (27 * 58)) / 100)
rmid_in VDD MID_IN 1k
rmid_out VDD MID_OUT 1k
rcg CG VDD 1meg
.ends yg_mirror_f2i
