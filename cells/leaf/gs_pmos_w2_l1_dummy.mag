magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 -31 199 231
<< pdiff >>
rect 0 0 168 200
<< pdc >>
rect 7 7 23 193
rect 145 7 161 193
<< pmos >>
rect 34 0 134 200
<< poly >>
rect 34 -37 134 0
rect 34 200 134 218
<< pc >>
rect 48 -30 120 -14
<< metal1 >>
rect 7 -50 23 198
rect 145 -50 161 198
rect 43 -34 125 -14
rect 7 -50 161 -34
<< end >>
