magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 268 400
<< ndc >>
rect 7 7 23 393
rect 245 7 261 393
<< nmos >>
rect 34 0 234 400
<< poly >>
rect 34 -37 234 0
rect 34 400 234 418
<< pc >>
rect 48 -30 220 -14
<< metal1 >>
rect 7 -50 23 398
rect 245 -50 261 398
rect 43 -34 225 -14
rect 7 -50 261 -34
<< end >>
