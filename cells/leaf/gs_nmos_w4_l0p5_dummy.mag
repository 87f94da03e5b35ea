magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 118 400
<< ndc >>
rect 7 7 23 393
rect 95 7 111 393
<< nmos >>
rect 34 0 84 400
<< poly >>
rect 34 -37 84 0
rect 34 400 84 418
<< pc >>
rect 48 -30 70 -14
<< metal1 >>
rect 7 -50 23 398
rect 95 -50 111 398
rect 43 -34 75 -14
rect 7 -50 111 -34
<< end >>
