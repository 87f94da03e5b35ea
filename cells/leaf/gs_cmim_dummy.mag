magic
tech ihp-sg13g2
timestamp 1798156800
<< metal1 >>
rect 15 35 45 65
rect 22 -50 38 35
rect 443 48 473 78
rect 450 -50 466 48
<< metal2 >>
rect 15 25 45 75
rect 443 38 473 88
<< metal3 >>
rect 15 25 45 75
rect 443 38 473 88
<< metal4 >>
rect 15 25 45 75
rect 443 38 473 88
<< metal5 >>
rect 0 180 620 800
rect 0 20 60 180
rect 427 94 489 180
<< metal6 >>
rect 376 0 540 260
<< via1 >>
rect 20 40 40 60
rect 448 53 468 73
<< via2 >>
rect 20 40 40 60
rect 448 53 468 73
<< via3 >>
rect 20 40 40 60
rect 448 53 468 73
<< via4 >>
rect 20 40 40 60
rect 448 53 468 73
<< via5 >>
rect 427 32 489 94
<< mimcap >>
rect 60 240 560 740
<< mimcc >>
rect 80 260 540 720
<< end >>
