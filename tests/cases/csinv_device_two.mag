magic
tech sky130A
magscale 1 2
timestamp 1797957830
<< checkpaint >>
rect -1341 1895 1341 1917
rect -1387 1891 1387 1895
rect -1399 -1829 1399 1891
rect -1387 -1833 1387 -1829
rect -1348 -1917 1348 -1833
rect -1293 -1948 1293 -1917
<< nmos >>
rect -81 -569 -29 631
rect 29 -569 81 631
<< ndiff >>
rect -139 619 -81 631
rect -139 -557 -127 619
rect -93 -557 -81 619
rect -139 -569 -81 -557
rect -29 619 29 631
rect -29 -557 -17 619
rect 17 -557 29 619
rect -29 -569 29 -557
rect 81 619 139 631
rect 81 -557 93 619
rect 127 -557 139 619
rect 81 -569 139 -557
<< ndiffc >>
rect -127 -557 -93 619
rect -17 -557 17 619
rect 93 -557 127 619
<< poly >>
rect -81 631 -29 657
rect 29 631 81 657
rect -81 -591 -29 -569
rect 29 -591 81 -569
rect -88 -607 -22 -591
rect -88 -641 -72 -607
rect -38 -641 -22 -607
rect -88 -657 -22 -641
rect 22 -607 88 -591
rect 22 -641 38 -607
rect 72 -641 88 -607
rect 22 -657 88 -641
<< polycont >>
rect -72 -641 -38 -607
rect 38 -641 72 -607
<< locali >>
rect -127 619 -93 635
rect -127 -573 -93 -557
rect -17 619 17 635
rect -17 -573 17 -557
rect 93 619 127 635
rect 93 -573 127 -557
rect -88 -641 -72 -607
rect -38 -641 -22 -607
rect 22 -641 38 -607
rect 72 -641 88 -607
<< viali >>
rect -127 -557 -93 619
rect -17 -557 17 619
rect 93 -557 127 619
rect -72 -641 -38 -607
rect 38 -641 72 -607
<< metal1 >>
rect -133 619 -87 631
rect -133 -557 -127 619
rect -93 -557 -87 619
rect -133 -569 -87 -557
rect -23 619 23 631
rect -23 -557 -17 619
rect 17 -557 23 619
rect -23 -569 23 -557
rect 87 619 133 631
rect 87 -557 93 619
rect 127 -557 133 619
rect 87 -569 133 -557
rect -84 -607 -26 -601
rect -84 -641 -72 -607
rect -38 -641 -26 -607
rect -84 -647 -26 -641
rect 26 -607 84 -601
rect 26 -641 38 -607
rect 72 -641 84 -607
rect 26 -647 84 -641
<< end >>
