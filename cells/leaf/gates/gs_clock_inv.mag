magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 269 141 594
<< ndiff >>
rect 15 65 96 205
<< ndc >>
rect 22 72 38 188
rect 73 72 89 188
<< nmos >>
rect 49 65 62 205
<< pdiff >>
rect 15 300 96 500
<< pdc >>
rect 22 307 38 493
rect 73 307 89 493
<< pmos >>
rect 49 300 62 500
<< poly >>
rect 49 47 62 65
rect 49 205 62 300
rect 15 215 49 245
rect 49 500 62 518
<< pc >>
rect 22 222 38 238
<< ptap >>
rect 0 0 110 30
<< ptapc >>
rect 9 7 101 23
<< ntap >>
rect 0 540 110 570
<< ntapc >>
rect 9 547 101 563
<< metal1 >>
rect 0 2 110 28
rect 22 28 38 193
rect 73 67 89 498
rect 15 215 45 245
rect 66 215 96 245
rect 22 302 38 542
rect 0 542 110 568
<< end >>
