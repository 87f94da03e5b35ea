* clocks: non-overlap and delayed phases of the clock generator

* ----------------------------------------------------------------------
* Supply, clock and loads
* ----------------------------------------------------------------------
* Six periods from the operating point; clocks_post.tcl reads every
* edge of the written phases.
.param tclk  = 390.625n
.param tedge = 0.5n
.param cload = 100f

Vdd     vdd    0      {vdd}
Vclk    clk    0      pulse(0 {vdd} {tclk / 4} {tedge} {tedge} {tclk / 2 - tedge} {tclk})

Xdut    clk phi1 phi2 phi1d phi2d vdd 0 clocks

* Each phase drives the gates of its switches in both integrators
C1      phi1   0      {cload}
C2      phi2   0      {cload}
C1d     phi1d  0      {cload}
C2d     phi2d  0      {cload}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------
.options method=gear
.tran 0.02n {6 * tclk} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
run
wrdata clocks.dat v(phi1) v(phi2) v(phi1d) v(phi2d) v(vdd)
.endc
