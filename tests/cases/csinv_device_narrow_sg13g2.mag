magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798009801
<< checkpaint >>
rect -2149 -2092 2149 2119
rect -2030 -2104 2030 -2092
<< nwell >>
rect -149 -65 149 119
<< pmos >>
rect -13 12 13 42
<< pdiff >>
rect -87 43 -27 57
rect -87 11 -73 43
rect -41 42 -27 43
rect 27 43 87 57
rect 27 42 41 43
rect -41 12 -13 42
rect 13 12 41 42
rect -41 11 -27 12
rect -87 -3 -27 11
rect 27 11 41 12
rect 73 11 87 43
rect 27 -3 87 11
<< pdiffc >>
rect -73 11 -41 43
rect 41 11 73 43
<< poly >>
rect -13 42 13 78
rect -13 -17 13 12
rect -30 -31 30 -17
rect -30 -63 -16 -31
rect 16 -63 30 -31
rect -30 -77 30 -63
<< polycont >>
rect -16 -63 16 -31
<< metal1 >>
rect -83 11 -73 43
rect -41 11 -31 43
rect 31 11 41 43
rect 73 11 83 43
rect -26 -63 -16 -31
rect 16 -63 26 -31
<< end >>
