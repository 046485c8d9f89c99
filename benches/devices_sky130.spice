* bench devices on SKY130
*
* The benches bias their cells through these, so one deck serves both kits. Widths and lengths are
* in um, and nf is the finger count of a total width w.

.subckt yg_bench_nmos d g s b w=1 l=1 nf=1
xm d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
.ends yg_bench_nmos

.subckt yg_bench_pmos d g s b w=1 l=1 nf=1
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends yg_bench_pmos
