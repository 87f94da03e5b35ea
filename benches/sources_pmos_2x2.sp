* sources_pmos_2x2: output resistance and mismatch of cascode_sources_pmos_2x2

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* VB comes from one diode-connected source unit and each cascode gate
* from its own diode-connected 5 um replica, sized by
* tiles::sources_sizing, all fed with the current of one unit.
.param iu = 1u
.param wd = 2u
.param ld = 2u
.param wr = 0.895u
.param lr = 5u

Vdd    vdd    0      {vdd}
Ib     vb     0      {iu}
XB     vb     vb     vdd    vdd    sg13_lv_pmos w={wd} l={ld}
Ic1    vc1    0      {iu}
XC1    vc1    vc1    vdd    vdd    sg13_lv_pmos w={wr} l={lr}
Ic2    vc2    0      {iu}
XC2    vc2    vc2    vdd    vdd    sg13_lv_pmos w={wr} l={lr}

Xdut   d1     d2     vb     vc1    vc2    vdd    cascode_sources_pmos_2x2

* ----------------------------------------------------------------------
* Both drains swept together from VDD down to VSS
* ----------------------------------------------------------------------
* The swept voltage is the drop from VDD to the drains, so that both
* tiles are read alike.
Vout   vdd    out    {vdd / 2}
V1     d1     out    0
V2     d2     out    0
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
