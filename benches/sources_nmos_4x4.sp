* sources_nmos_4x4: output resistance and mismatch of cascode_sources_nmos_4x4

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* VB comes from one diode-connected source unit and each cascode gate
* from its own diode-connected 5 um replica, sized by
* tiles::sources_sizing, all fed with the current of one unit.
.param iu = 1u
.param wd = 1u
.param ld = 2u
.param wr = 0.495u
.param lr = 5u

Vdd    vdd    0      {vdd}
Ib     vdd    vb     {iu}
XB     vb     vb     0      0      sg13_lv_nmos w={wd} l={ld}
Ic1    vdd    vc1    {iu}
XC1    vc1    vc1    0      0      sg13_lv_nmos w={wr} l={lr}
Ic2    vdd    vc2    {iu}
XC2    vc2    vc2    0      0      sg13_lv_nmos w={wr} l={lr}

Xdut   d1     d2     vb     vc1    vc2    0      cascode_sources_nmos_4x4

* ----------------------------------------------------------------------
* Both drains swept together from VSS to VDD
* ----------------------------------------------------------------------
Vout   out    0      {vdd / 2}
V1     out    d1     0
V2     out    d2     0
.dc Vout 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
let i1 = i(V1)
let i2 = i(V2)
wrdata sources.dat i1 i2
.endc

.end
