magic
tech sky130A
magscale 1 2
timestamp 0
<< mimcapcontact >>
rect 0 0 2000 2000
<< metal4 >>
rect 2000 900 2400 1100
<< end >>
