* Stand-in switch pair for the tg bench tests
*
* Each gate is an ideal conductance whose resistance steps from r_low to r_ref as node C passes
* 0.3 V, so that the bench sees four values the test chooses. The F2I pair has four of its own.

.subckt yg_tgpair_cs A B C P1 P1B P2 P2B VDD VSS
ba A C i = v(A,C) / (v(C) < 0.3 ? {ra_low} : {ra_ref})
bb B C i = v(B,C) / (v(C) < 0.3 ? {rb_low} : {rb_ref})
.ends yg_tgpair_cs

.subckt yg_tgpair_f2i A B C P1 P1B P2 P2B VDD VSS
ba A C i = v(A,C) / (v(C) < 0.3 ? {fa_low} : {fa_ref})
bb B C i = v(B,C) / (v(C) < 0.3 ? {fb_low} : {fb_ref})
.ends yg_tgpair_f2i
