magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798009801
<< checkpaint >>
rect -2030 2097 2030 2116
rect -2094 2023 2094 2097
rect -2158 -2061 2158 2023
rect -2090 -2097 2090 -2061
<< nmos >>
rect -90 -61 -38 23
rect 38 -61 90 23
<< ndiff >>
rect -158 9 -90 23
rect -158 -47 -144 9
rect -112 -47 -90 9
rect -158 -61 -90 -47
rect -38 9 38 23
rect -38 -47 -16 9
rect 16 -47 38 9
rect -38 -61 38 -47
rect 90 9 158 23
rect 90 -47 112 9
rect 144 -47 158 9
rect 90 -61 158 -47
<< ndiffc >>
rect -144 -47 -112 9
rect 112 -47 144 9
<< poly >>
rect -94 83 -34 97
rect -94 51 -80 83
rect -48 51 -34 83
rect -94 37 -34 51
rect 34 83 94 97
rect 34 51 48 83
rect 80 51 94 83
rect 34 37 94 51
rect -90 23 -38 37
rect 38 23 90 37
rect -90 -97 -38 -61
rect 38 -97 90 -61
<< polycont >>
rect -80 51 -48 83
rect 48 51 80 83
<< metal1 >>
rect -90 51 -80 83
rect -48 51 -38 83
rect 38 51 48 83
rect 80 51 90 83
rect -154 -47 -144 9
rect -112 -47 -102 9
rect 102 -47 112 9
rect 144 -47 154 9
<< end >>
