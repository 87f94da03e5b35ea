magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 -31 299 231
<< pdiff >>
rect 0 0 268 200
<< pdc >>
rect 7 7 23 193
rect 245 7 261 193
<< pmos >>
rect 34 0 234 200
<< poly >>
rect 34 -37 234 0
rect 34 200 234 218
<< pc >>
rect 48 -30 220 -14
<< metal1 >>
rect 7 -50 23 198
rect 245 -50 261 198
rect 43 -30 225 -14
rect 126 -50 142 -30
<< end >>
