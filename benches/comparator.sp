* comparator: offset, decision time and kickback of the comparator

* ----------------------------------------------------------------------
* Input and clock
* ----------------------------------------------------------------------
* Each transient runs two clock periods.  The first evaluation sees vid
* less 50 mV and leaves DOUT low, the second sees vid, and DOUT is read
* 40 ns after the second rising edge of CLK.  rsrc is the source
* resistance of each input.  The clock period is 80 ns in place of the
* modulator's 390.6 ns to keep the search short.  The outputs are reset
* to VDD within a few ns of the falling edge, so the period does not
* move the flip point.
.param tclk  = 80n
.param vid   = 0
.param vpre  = -50m
.param rsrc  = 1

Vdd     vdd    0      {vdd}
Vcm     cm     0      {vdd / 2}
Vdiff   vd     0      pulse({vid + vpre} {vid} {tclk - 20n} 1n 1n 1 1)
Einp    sp     cm     vd 0 0.5
Einn    sn     cm     vd 0 -0.5
Rinp    sp     inp    {rsrc}
Rinn    sn     inn    {rsrc}
Vclk    clk    0      pulse(0 {vdd} 5n 0.1n 0.1n {tclk / 2} {tclk})

Xdut    inp    inn    clk    dout   doutb  vdd    0      comparator
Cdout   dout   0      10f
Cdoutb  doutb  0      10f

* Under the KLU solver that signoff/dsm2.toml sets, each run of this
* search took ten times the CPU time of the sparse solver (455 s against
* 43 s at tt, OTA bench tolerance and operating point, section 6) with
* the same figures, and the offset row runs 40 samples, so the deck
* selects the sparse solver again.
.option sparse
.tran 0.05n 125n

* ----------------------------------------------------------------------
* Binary search of the flip point, then one run at 1 mV past it
* ----------------------------------------------------------------------
* Every decision goes to comparator.dat as "step VID DOUT".  The two
* bounds come first, then 12 halvings of the bracket, which leaves a
* resolution of 31 uV.  comparator_post.tcl checks the record and
* prints the figures.
.control
set low  = -64e-3
set high = 64e-3
set steps = 12
set kickback_source = 10e3
echo "bracket $low $high $steps" > comparator.dat

set bracketed = 1
alterparam vid = $low
reset
run
let relative = v(dout)[length(v(dout)) - 1] / v(vdd)[0]
echo "step $low $&relative" >> comparator.dat
if relative > 0.5
    set bracketed = 0
end
alterparam vid = $high
reset
run
let relative = v(dout)[length(v(dout)) - 1] / v(vdd)[0]
echo "step $high $&relative" >> comparator.dat
if relative < 0.5
    set bracketed = 0
end

repeat $steps
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vid = $middle
    reset
    run
    let relative = v(dout)[length(v(dout)) - 1] / v(vdd)[0]
    echo "step $middle $&relative" >> comparator.dat
    if relative > 0.5
        set high = $middle
    else
        set low = $middle
    end
end

* Decision time at 1 mV past the flip point, then the kickback there
* through the source resistance.  Both are left out when the bounds do
* not bracket a flip, so that comparator_post.tcl reports that.
if $bracketed
    let flip = ($low + $high) / 2 + 1e-3
    set flip = "$&flip"
    alterparam vid = $flip
    reset
    run
    let half = v(vdd)[0] / 2
    meas tran decision trig v(clk) val=$&half rise=2 targ v(dout) val=$&half rise=1 td=60n
    echo "overdrive $flip $kickback_source" >> comparator.dat
    echo "decision $&decision" >> comparator.dat

    alterparam rsrc = $kickback_source
    reset
    run
    let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
    meas tran kickback max kick from=80n to=125n
    echo "kickback $&kickback" >> comparator.dat
end
.endc

.end
