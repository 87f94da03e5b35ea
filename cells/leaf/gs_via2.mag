magic
tech ihp-sg13g2
timestamp 1798156800
<< metal2 >>
rect -15 -15 15 15
<< metal3 >>
rect -15 -15 15 15
<< via2 >>
rect -10 -10 10 10
<< end >>
