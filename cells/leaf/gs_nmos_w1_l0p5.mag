magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 118 100
<< ndc >>
rect 7 7 23 93
rect 95 7 111 93
<< nmos >>
rect 34 0 84 100
<< poly >>
rect 34 -37 84 0
rect 34 100 84 118
<< pc >>
rect 48 -30 70 -14
<< metal1 >>
rect 7 -50 23 98
rect 95 -50 111 98
rect 43 -40 75 -14
rect 51 -50 67 -40
<< end >>
