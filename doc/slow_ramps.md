# Time step of the slow VDD ramps

The sizing ramps VDD from 0 V over 100 ms and over 1 s at every corner, at 0 and 27 °C and at 0.9 and
1.1 × VDD, and holds it for 1 ms, because leakage can leave the core in its zero-current state on a
slow ramp. The runs used to cap the time step at a twentieth of the last window (10 µs), and the five
1 s runs of a kit were the longest runs of `make size`. The step is now capped at half of that window
(100 µs). A ramp this slow is quasi-static, so the coarser step changes neither the end state nor the
VDD at which the kick starts the core.

You can read the comparison below. The old runs are the decks of `make size` at main 8a6d6a0 (step cap
10 µs, run of 2026-12-23), and the new runs are the decks of the committed sizing runs
`sky130-20261223T192803Z` and `sg13g2-20261223T192900Z` (step cap 100 µs), with the same sizes. The
runs `sky130-20261223T194108Z` and `sg13g2-20261223T194206Z` simulated the same decks and only started
the 1 s ramps first. The committed runs `sky130-20261223T231305Z` and `sg13g2-20261223T231307Z` count
the switch charge on C_S2, and on SKY130 a unit of 98 fF, which move the core's current by under 1 %. Each
row holds the four points of one run (0 and 27 °C, 0.9 and 1.1 × VDD). The table was made by reading
the ngspice logs and CPU times of both sets of runs.

| kit | corner | ramp (ms) | largest change of V_S (µV) | largest change of the start time (ms) | CPU, old (s) | CPU, new (s) |
|---|---|---|---|---|---|---|
| SKY130 | tt | 100 | 0.10 | 0.033 | 16.4 | 6.5 |
| SKY130 | ss | 100 | 0.10 | 0.039 | 14.7 | 6.3 |
| SKY130 | ff | 100 | 0.00 | 0.035 | 14.8 | 7.0 |
| SKY130 | sf | 100 | 0.00 | 0.035 | 17.4 | 6.8 |
| SKY130 | fs | 100 | 0.00 | 0.028 | 18.4 | 6.6 |
| SKY130 | tt | 1000 | 0.00 | 0.048 | 114.0 | 15.0 |
| SKY130 | ss | 1000 | 0.00 | 0.093 | 110.6 | 15.4 |
| SKY130 | ff | 1000 | 0.00 | 0.088 | 105.8 | 15.3 |
| SKY130 | sf | 1000 | 0.00 | 0.081 | 114.3 | 14.9 |
| SKY130 | fs | 1000 | 0.00 | 0.078 | 112.6 | 15.5 |
| SG13G2 | tt | 100 | 0.00 | 0.035 | 26.2 | 5.2 |
| SG13G2 | ss | 100 | 0.00 | 0.024 | 25.6 | 5.1 |
| SG13G2 | ff | 100 | 0.00 | 0.034 | 25.9 | 5.3 |
| SG13G2 | sf | 100 | 0.00 | 0.037 | 26.3 | 4.8 |
| SG13G2 | fs | 100 | 0.10 | 0.047 | 27.1 | 4.8 |
| SG13G2 | tt | 1000 | 0.00 | 0.095 | 246.1 | 22.8 |
| SG13G2 | ss | 1000 | 0.00 | 0.089 | 241.4 | 22.5 |
| SG13G2 | ff | 1000 | 0.00 | 0.058 | 242.2 | 22.7 |
| SG13G2 | sf | 1000 | 0.00 | 0.086 | 237.4 | 22.5 |
| SG13G2 | fs | 1000 | 0.00 | 0.085 | 240.3 | 22.5 |

V_S is printed with six digits, so 0.1 µV is the resolution of the logs. The start time is the last
time at which V_S stood 1 % off its end value, and it moved by less than 0.1 ms of a 100 ms or 1 s
ramp, which is under 0.1 % of VDD. Every point passes its checks in both runs.

On 8 cores the wall time of `make size` fell from 815.5 s to 56.4 s on SKY130 and from 280.9 s to
29.2 s on SG13G2 in the runs of the table, and the committed runs took 58.1 s and 32.7 s. The
earlier figures come from the sizing of main 8a6d6a0, with both kits run side by side on
2026-12-23. Most of the SKY130 gain came from a
second change: the script counted its cores with `nproc`, which obeys the `OMP_NUM_THREADS=1` that
each ngspice run sets, so after the first run every SKY130 run went one at a time. The longest
single run of the earlier sizing was a 1 s ramp of 246 s on SG13G2 and 114 s on SKY130. The sizing
steps still depend on each other (switch, pair, core, pair again at the core's current, core again,
slow ramps), so a run of the table still takes longer than its longest single run: 1.3 times on SG13G2 (a
1 s ramp of 22.8 s) and 3.6 times on SKY130 (15.5 s), where the pair and the core are simulated twice,
the second time at the current that the core really carries.
