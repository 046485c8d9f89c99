* bench devices on SG13G2
*
* The benches bias their cells through these, so one deck serves both kits. Widths and lengths are
* in um, and nf is the finger count of a total width w, which the kit's model calls ng.

.subckt yg_bench_nmos d g s b w=1 l=1 nf=1
xm d g s b sg13_lv_nmos w={w * 1e-6} l={l * 1e-6} ng={nf}
.ends yg_bench_nmos

.subckt yg_bench_pmos d g s b w=1 l=1 nf=1
xm d g s b sg13_lv_pmos w={w * 1e-6} l={l * 1e-6} ng={nf}
.ends yg_bench_pmos
