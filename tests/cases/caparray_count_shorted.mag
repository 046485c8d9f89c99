magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect -100 -100 5100 5100
<< mimcap >>
rect 0 3000 1000 5000
<< mimcapcontact >>
rect 0 0 2000 2000
rect 3000 0 5000 2000
rect 1000 3000 2000 5000
<< metal4 >>
rect 2000 900 3000 1100
rect 2000 3900 2500 4100
<< labels >>
rlabel metal4 2400 950 2450 1000 0 A
port 1 nsew
rlabel metal4 2500 950 2550 1000 0 B
port 2 nsew
rlabel metal3 -50 -50 -40 -40 0 VSS
port 3 nsew
<< end >>
