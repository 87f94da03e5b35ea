magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 -31 149 231
<< pdiff >>
rect 0 0 118 200
<< pdc >>
rect 7 7 23 193
rect 95 7 111 193
<< pmos >>
rect 34 0 84 200
<< poly >>
rect 34 -37 84 0
rect 34 200 84 218
<< pc >>
rect 48 -30 70 -14
<< metal1 >>
rect 7 -50 23 198
rect 95 -50 111 198
rect 43 -34 75 -14
rect 7 -50 111 -34
<< end >>
