magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 269 211 594
<< ndiff >>
rect 15 65 163 115
<< ndc >>
rect 22 72 38 108
rect 73 72 89 108
rect 140 72 156 108
<< nmos >>
rect 49 65 62 115
rect 100 65 113 115
<< pdiff >>
rect 15 300 163 500
<< pdc >>
rect 22 307 38 493
rect 140 307 156 493
<< pmos >>
rect 49 300 62 500
rect 100 300 113 500
<< poly >>
rect 49 47 62 65
rect 100 47 113 65
rect 49 115 62 300
rect 100 115 113 300
rect 15 215 49 245
rect 80 215 100 245
rect 49 500 62 518
rect 100 500 113 518
<< pc >>
rect 22 222 38 238
rect 87 222 103 238
<< ptap >>
rect 0 0 180 30
<< ptapc >>
rect 9 7 171 23
<< ntap >>
rect 0 540 180 570
<< ntapc >>
rect 9 547 171 563
<< metal1 >>
rect 0 2 180 28
rect 22 28 38 113
rect 140 28 156 113
rect 73 67 89 175
rect 73 175 156 191
rect 140 191 156 498
rect 15 215 45 245
rect 80 215 110 245
rect 133 215 163 245
rect 22 302 38 542
rect 0 542 180 568
<< end >>
