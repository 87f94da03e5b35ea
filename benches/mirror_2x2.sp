* mirror_2x2: output compliance and ratio of cascode_mirror_2x2

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
.param iin    = 7.704u
.param vd_src = 9.4031

Vdd   vdd   0      {vdd}
Vsense vdd  isrc   0
Iin   isrc  iin    {iin}

* The cascode gate stands in for the high-swing bias cell: it holds the
* input source device at U_T v_dssat(IC 10) at the corner's temperature.
Bref  vref  0      V = {vd_src} * 8.617333262e-5 * (temper + 273.15)
Ecas  vcasc 0      vref xdut.d1 1000

Xdut  iin iout vcasc 0 cascode_mirror_2x2
Vout  iout  0      {vdd / 2}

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
