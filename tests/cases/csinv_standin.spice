* Stand-in inverter and bias devices for the csinv bench tests
*
* Each bias device is 1 MOhm, so VBN is 0.1, 0.2 and 0.4 V in the chains at 100, 200 and 400 nA. The
* inverter steers its output to the inverse of its input through a time constant that VBN picks, so
* that each stage of the chain at I, 2I and 4I is timed d1, d2 and d4 from its input to its output
* at half supply. The stages switch on the bench's 0.5 ns time grid, so delays on that grid come out
* exactly.

.subckt yg_bench_nmos d g s b w=1 l=1 nf=1
r1 d s 1meg
.ends yg_bench_nmos

.subckt yg_bench_pmos d g s b w=1 l=1 nf=1
r1 d s 1meg
.ends yg_bench_pmos

.subckt yg_csinv_vco in out vbn vbp vdd vss
btarget step vss v = v(vdd) * 0.5 * (1 - tanh(1e4 * (v(in) - v(vdd) / 2)))
rstep step target 1k
cstep target vss 1f
bdrive vss out i = (v(target) - v(out)) * 1e-12 * ln(2) / (v(vbn) < 0.15 ? d1 : (v(vbn) < 0.3 ? d2 : d4))
cout out vss 1p
.ends yg_csinv_vco
