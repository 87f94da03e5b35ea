magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 269 331 594
<< ndiff >>
rect 15 65 283 95
<< ndc >>
rect 22 72 38 88
rect 260 72 276 88
<< nmos >>
rect 49 65 249 95
<< pdiff >>
rect 15 300 283 330
<< pdc >>
rect 22 307 38 323
rect 260 307 276 323
<< pmos >>
rect 49 300 249 330
<< poly >>
rect 49 47 249 65
rect 49 95 249 300
rect 15 215 49 245
rect 49 330 249 348
<< pc >>
rect 22 222 38 238
<< ptap >>
rect 0 0 300 30
<< ptapc >>
rect 9 7 291 23
<< ntap >>
rect 0 540 300 570
<< ntapc >>
rect 9 547 291 563
<< metal1 >>
rect 0 2 300 28
rect 22 28 38 93
rect 260 67 276 328
rect 15 215 45 245
rect 253 215 283 245
rect 22 302 38 542
rect 0 542 300 568
<< end >>
