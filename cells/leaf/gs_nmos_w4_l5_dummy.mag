magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 568 400
<< ndc >>
rect 7 7 23 393
rect 545 7 561 393
<< nmos >>
rect 34 0 534 400
<< poly >>
rect 34 -37 534 0
rect 34 400 534 418
<< pc >>
rect 48 -30 520 -14
<< metal1 >>
rect 7 -50 23 398
rect 545 -50 561 398
rect 43 -34 525 -14
rect 7 -50 561 -34
<< end >>
