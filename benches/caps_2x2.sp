* caps_2x2: capacitance ratio of the two capacitors of caps_2x2

* ----------------------------------------------------------------------
* Drive and sense
* ----------------------------------------------------------------------
* Both bottom plates follow one AC source.  Each top plate is held by a
* source whose current gives that capacitor alone, because the plates'
* capacitance to VSS draws on the driving source only.  Every plate sits
* at VDD / 2, the modulator's common mode.
Vdrive bot    0      dc {vdd / 2} ac 1
Vtopa  a_top  0      {vdd / 2}
Vtopb  b_top  0      {vdd / 2}
Xdut   a_top  bot    b_top  bot  0  caps_2x2

* ----------------------------------------------------------------------
* Capacitance at 1 MHz
* ----------------------------------------------------------------------
.ac lin 1 1meg 1meg

.control
set wr_singlescale
set wr_vecnames
run
let cap_a = imag(i(Vtopa)) / (2 * pi * 1e6)
let cap_b = imag(i(Vtopb)) / (2 * pi * 1e6)
wrdata caps.dat cap_a cap_b
.endc

.end
