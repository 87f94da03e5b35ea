magic
tech ihp-sg13g2
timestamp 1798156800
<< metal1 >>
rect -15 -15 15 15
<< metal2 >>
rect -15 -15 15 15
<< via1 >>
rect -10 -10 10 10
<< end >>
