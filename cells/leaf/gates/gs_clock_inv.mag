magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 269 191 594
<< ndiff >>
rect 15 65 147 165
<< ndc >>
rect 22 72 38 158
rect 73 72 89 158
rect 124 72 140 158
<< nmos >>
rect 49 65 62 165
rect 100 65 113 165
<< pdiff >>
rect 15 300 147 400
<< pdc >>
rect 22 307 38 393
rect 73 307 89 393
rect 124 307 140 393
<< pmos >>
rect 49 300 62 400
rect 100 300 113 400
<< poly >>
rect 49 47 62 65
rect 100 47 113 65
rect 49 165 62 300
rect 100 165 113 300
rect 15 215 49 245
rect 62 215 100 245
rect 49 400 62 418
rect 100 400 113 418
<< pc >>
rect 22 222 38 238
<< ptap >>
rect 0 0 160 30
<< ptapc >>
rect 9 7 151 23
<< ntap >>
rect 0 540 160 570
<< ntapc >>
rect 9 547 151 563
<< metal1 >>
rect 0 2 160 28
rect 22 28 38 163
rect 124 28 140 163
rect 73 67 89 398
rect 15 215 45 245
rect 66 215 96 245
rect 22 302 38 542
rect 124 302 140 542
rect 0 542 160 568
<< end >>
