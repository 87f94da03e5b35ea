magic
tech ihp-sg13g2
timestamp 1798156800
<< metal1 >>
rect 0 0 50 200
rect 70 0 90 200
<< end >>
