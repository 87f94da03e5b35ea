* ota_dc: gain, swing and output common mode of the ota as int1

* ----------------------------------------------------------------------
* Clock and packets
* ----------------------------------------------------------------------
* Six reset periods, five packets down, then 26 up. ota_measure.tcl
* samples at 383 ns of every period from period 10, the last packet
* down, to period 36, so these numbers are also its own.
.param tclk    = 390.625n
.param resets  = 6
.param down    = 0.5
.param up      = -0.2
.param tstop   = {(resets + 31) * tclk}

Vdd     vdd    0      {vdd}
Vcm     vcm    0      {vdd / 2}

* phi1 is high at the operating point, so that every sampling
* capacitor has a DC path. phi2 is held high with it until 2 ns, so that
* the reset capacitors tie CMC to VBP and the outputs to VCM. CMC has no
* other DC path, and without the hold the operating point can settle
* with both outputs near 0.03 V, which .nodeset lines do not prevent.
Vphi1   phi1   0      pulse({vdd} 0 189n 1n 1n {tclk - 192n} {tclk})
Vphi2   phi2   hold   pulse(0 {vdd} 196.3n 1n 1n 188n {tclk})
Vhold   hold   0      pulse({vdd} 0 2n 1n 1n 1 1)
Vrst    rst    0      pulse({vdd} 0 {resets * tclk - 2n} 1n 1n 1 1)

* The input changes half-way through phi2, while the sampling
* capacitors are away from it
Vdown   vin    vmid   pulse(0 {down} {(resets - 1) * tclk + 290n} 1n 1n {5 * tclk} 1)
Vup     vmid   0      pulse(0 {up} {(resets + 4) * tclk + 290n} 1n 1n 1 1)
Einp    inp    vcm    vin 0 0.5
Einn    inn    vcm    vin 0 -0.5

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* VREFB has no load while the OTA runs without boosters.
Ibias   vdd    ibias  1u
Xbias   ibias  vbn    vcn  vbp  vcp  vtail  vrefb  vcmi  vdd  0  bias

* ----------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------
.model switch sw vt={vdd / 2} vh=0 ron=500 roff=1e13

* Sampling capacitors, 400 fF
S1p     inp    ap     phi1 0 switch
S2p     bp     vcmi   phi1 0 switch
S3p     ap     vcm    phi2 0 switch
S4p     bp     sp     phi2 0 switch
XCsp    ap     bp     cap_cmim w=16.33u l=16.33u
S1n     inn    an     phi1 0 switch
S2n     bn     vcmi   phi1 0 switch
S3n     an     vcm    phi2 0 switch
S4n     bn     sn     phi2 0 switch
XCsn    an     bn     cap_cmim w=16.33u l=16.33u

* Feedback capacitors, 800 fF
XCfp    sp     outn   cap_cmim w=23.09u l=23.09u
XCfn    sn     outp   cap_cmim w=23.09u l=23.09u

* Reset
Sr1     outp   outn   rst 0 switch
Sr2     sp     vcmi   rst 0 switch
Sr3     sn     vcmi   rst 0 switch

Xota    sp sn outp outn vcm phi1 phi2 vbn vcn vbp vcp vtail vcn vdd 0 ota

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
.options reltol=1e-4 vntol=1e-10 abstol=1e-15 method=gear
.tran 0.5n {tstop} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let vx = v(sp) - v(sn)
let vcmo = (v(outp) + v(outn)) / 2
wrdata ota_dc.dat vout vx vcmo vcm
.endc

.end
