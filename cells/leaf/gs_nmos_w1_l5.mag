magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 568 100
<< ndc >>
rect 7 7 23 93
rect 545 7 561 93
<< nmos >>
rect 34 0 534 100
<< poly >>
rect 34 -37 534 0
rect 34 100 534 118
<< pc >>
rect 48 -30 520 -14
<< metal1 >>
rect 7 -50 23 98
rect 545 -50 561 98
rect 43 -30 525 -14
rect 276 -50 292 -30
<< end >>
