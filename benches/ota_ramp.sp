* ota_ramp: open-loop gain of the ota from a 10 ms input ramp

* ----------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------
* The ramp rises 20 mV in 10 ms (2 V/s). Two static runs find the input
* that centres the output, and the ramp then crosses a window of
* +-0.45 mV about it, 450 us of the 10 ms ramp, after 60 us held at
* its start. ramp_post.tcl reads the output at 383 ns of every period.
.param tclk    = 390.625n
.param rate    = 0
.param level   = 0
.param tramp   = 60u

Vdd     vdd    0      {vdd}
Vcm     vcm    0      {vdd / 2}
Vphi1   phi1   0      pulse({vdd} 0 189n 1n 1n {tclk - 192n} {tclk})
Vphi2   phi2   0      pulse(0 {vdd} 196.3n 1n 1n 188n {tclk})

Bin     vin    0      V = {level} + {rate} * max(time - {tramp}, 0)
Einp    inp    vcmi   vin 0 0.5
Einn    inn    vcmi   vin 0 -0.5

* ----------------------------------------------------------------------
* Bias and ota
* ----------------------------------------------------------------------
Ibias   vdd    ibias  1u
Xbias   ibias  vbn    vcn  vbp  vcp  vtail  vrefb  vcmi  vdd  0  bias
Xota    inp inn outp outn vcm phi1 phi2 vbn vcn vbp vcp vtail vcn vdd 0 ota

* Load of about one integrator's feedback capacitor on each output
XClp    outp   0      cap_cmim w=23.09u l=23.09u
XCln    outn   0      cap_cmim w=23.09u l=23.09u

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear
.tran 0.5n 60u 0 2n

.control
set wr_singlescale
set wr_vecnames

* Static output at zero input and at +0.2 mV
alterparam level = 0
reset
tran 0.5n 60u 0 2n
let vdiff = v(outp) - v(outn)
meas tran out_zero find vdiff at=59.98u
set zero = "$&out_zero"
alterparam level = 0.2m
reset
tran 0.5n 60u 0 2n
let vdiff = v(outp) - v(outn)
meas tran out_step find vdiff at=59.98u
set step = "$&out_step"
let static_gain = ($step - $zero) / 0.2m
let centre = -$zero / static_gain
print static_gain centre

* Ramp through the window
let start = centre - 0.45m
set start_level = "$&start"
alterparam level = $start_level
alterparam rate = 2
reset
tran 0.5n 510u 0 2n
let vout = v(outp) - v(outn)
let vx = v(vin)
wrdata ota_ramp.dat vout vx
.endc

.end
