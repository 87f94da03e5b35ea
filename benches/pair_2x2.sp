* pair_2x2: input offset of cc_pair_pmos_2x2 and cc_pair_nmos_2x2

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* Each pair runs on a tail of twice its design current.  The drains of a
* pair are held at one voltage, so the gate step that equalises their
* currents is the input offset.  The pmos inputs sit at the OTA's 0.35 V
* common mode, the nmos inputs at VDD / 2.
.param itail = 4u

Vdd    vdd    0      {vdd}

Itailp vdd    sp     {itail}
Vgap   gap    0      0.35
Vgbp   gbp    gap    0
Vdap   dap    0      0.1
Vdbp   dbp    0      0.1
Xpmos  dap    dbp    gap    gbp    sp     vdd    cc_pair_pmos_2x2

Itailn sn     0      {itail}
Vgan   gan    0      {vdd / 2}
Vgbn   gbn    gan    0
Vdan   vdd    dan    0
Vdbn   vdd    dbn    0
Xnmos  dan    dbn    gan    gbn    sn     0      cc_pair_nmos_2x2

* ----------------------------------------------------------------------
* Gate steps of +-20 mV on side B
* ----------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
dc Vgbp -20m 20m 0.1m
let ida = i(Vdap)
let idb = i(Vdbp)
wrdata pair_pmos.dat ida idb
dc Vgbn -20m 20m 0.1m
let ida = i(Vdan)
let idb = i(Vdbn)
wrdata pair_nmos.dat ida idb
.endc

.end
