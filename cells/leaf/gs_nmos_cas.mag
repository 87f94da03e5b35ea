magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 168 400
<< ndc >>
rect 7 7 23 393
rect 145 7 161 393
<< nmos >>
rect 34 0 134 400
<< poly >>
rect 34 -37 134 0
rect 34 400 134 418
<< pc >>
rect 48 -30 120 -14
<< metal1 >>
rect 7 -50 23 398
rect 145 -50 161 398
rect 43 -30 125 -14
rect 76 -50 92 -30
<< end >>
