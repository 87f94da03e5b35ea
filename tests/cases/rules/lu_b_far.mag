magic
tech ihp-sg13g2
timestamp 1798156800
<< ndiff >>
rect 0 0 168 100
<< ptap >>
rect 2500 0 2700 30
<< end >>
