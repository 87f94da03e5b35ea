magic
tech ihp-sg13g2
timestamp 1798156800
<< ptap >>
rect 0 0 200 30
<< ptapc >>
rect 9 7 191 23
<< metal1 >>
rect 0 2 200 28
<< end >>
