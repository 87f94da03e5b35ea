magic
tech ihp-sg13g2
timestamp 1798156800
<< nwell >>
rect -31 -31 599 231
<< pdiff >>
rect 0 0 568 200
<< pdc >>
rect 7 7 23 193
rect 545 7 561 193
<< pmos >>
rect 34 0 534 200
<< poly >>
rect 34 -37 534 0
rect 34 200 534 218
<< pc >>
rect 48 -30 520 -14
<< metal1 >>
rect 7 -50 23 198
rect 545 -50 561 198
rect 43 -34 525 -14
rect 7 -50 561 -34
<< end >>
