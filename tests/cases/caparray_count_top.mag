magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect 2400 900 3000 1100
rect 8900 5400 9100 5600
use caparray_count_leaf  U0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 2400 2000
use caparray_count_leaf  U1
timestamp 0
transform 1 0 3000 0 1 0
box 0 0 2400 2000
use caparray_count_leaf  U2
timestamp 0
transform 0 -1 10000 1 0 3000
box 0 0 2400 2000
<< labels >>
rlabel metal4 2600 950 2650 1000 0 P
port 1 nsew
rlabel metal4 8950 5500 9000 5550 0 Q
port 2 nsew
<< end >>
