magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 168 100
<< ndc >>
rect 7 7 23 93
rect 145 7 161 93
<< nmos >>
rect 34 0 134 100
<< poly >>
rect 34 -37 134 0
rect 34 100 134 118
<< pc >>
rect 48 -30 120 -14
<< metal1 >>
rect 7 -50 23 98
rect 145 -50 161 98
rect 43 -34 125 -14
rect 7 -50 161 -34
<< end >>
