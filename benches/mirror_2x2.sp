* mirror_2x2: compliance, output resistance and ratio of cascode_mirror_2x2

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
.param iin = 7.704u
.param ir  = 3.852u
.param wr  = 0.715u
.param lr  = 5u

Vdd    vdd   0      {vdd}
Vsense vdd   isrc   0
Iin    isrc  iin    {iin}

* A diode-connected 5 um replica, sized by tiles::mirror_sizing, sets
* VCASC so that the cascodes hold the sources 0.6 U_T above v_dssat
Ir     vdd   vcasc  {ir}
XR     vcasc vcasc  0 0 sg13_lv_nmos w={wr} l={lr}

Xdut   iin   iout   vcasc vdd 0 cascode_mirror_2x2
Vout   iout  0      {vdd / 2}

* ----------------------------------------------------------------------
* Output sweep
* ----------------------------------------------------------------------
.dc Vout 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
let iout = -i(Vout)
let iinput = i(Vsense)
wrdata mirror.dat iout iinput
.endc

.end
