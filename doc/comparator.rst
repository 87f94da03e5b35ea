.. ----------------------------------------------------------------------
.. comparator.rst: datasheet of the comparator cell
.. ----------------------------------------------------------------------

===========================
StrongARM comparator
===========================

1. Design
=========

comparator is the single-bit quantiser of the modulator. It is a
StrongARM latch with an NMOS input pair, followed by two inverters and a
NOR latch that holds DOUT from one decision to the next.

While CLK is low, four PMOS reset devices (MR1 to MR4) hold the latch
outputs OUTN and OUTP and the input pair drains P and Q at VDD, and the
tail switch (MT1, MT2) is off. When CLK rises, the tail switch turns on
and the input pair (M1A, M1B on INP, M2A, M2B on INN) discharges P and Q
at rates set by the inputs. The NMOS latch devices (M3, M4) pass the
difference to the outputs, and the cross-coupled NMOS and PMOS (M5, M6)
devices regenerate it to the rails. OUTN falls when INP is above INN.

Each latch output drives one inverter (MIN1 with MIP1, MIN2 with MIP2),
whose outputs XN and XP are low throughout the reset phase. XN sets and
XP resets a NOR latch (MNA1, MNA2, MPA1, MPA2 for DOUT and the mirror
devices for DOUTB), so DOUT goes high after a rising CLK edge when
INP - INN lies above the threshold and keeps its value until the
decision of the next rising edge. In the schematic, the inverters give
both latch outputs the same load whatever the state of the NOR latch. A
first schematic fed a NAND latch from OUTN and OUTP directly, which
loads the two outputs unequally according to the state of the latch.
In a run while the cell was drawn, its flip point lay 15 mV from zero
on average over 32 mismatch samples at tt.

The input pair is NMOS because its threshold is the lower of the two kit
devices. At slow_cold and 1.08 V, an NMOS of L = 2 um reaches IC 17 at
a gate-source voltage of VDD / 2 = 0.54 V, and a PMOS of the same length
IC 5.5, by the EKV tables of lib/headroom. An NMOS also carries about
four times the current of a PMOS of the same IC and size. The pair is the 2x2 nmos pair tile at L = 2
um, for its matching. The latch, reset, inverter and NOR devices are of
L = 0.5 um, the shortest length of the kit's unit family.

The cell draws no static current. lib/dsm2/comparator_design.tcl
estimates the charge of P, Q, both outputs and the clock gates, with 50
fF of wiring on each of the four nodes, at 610 fC a period at 1.08 V and
746 fC at 1.32 V. At 2.56 MHz that is 1.56 to 1.91 uA of the 10 uA that
the comparator shares with the clock generator, which charges the 106 fF
of clock gates.

2. Pins
=======

The pins below are in the order of the subcircuit.

==========  =========  ===================================================
Pin         Direction  Function
==========  =========  ===================================================
INP, INN    input      differential input, common mode VDD / 2 (0.54 to
                       0.66 V)
CLK         input      latch clock, 2.56 MHz, rail to rail, high to
                       evaluate
DOUT        output     high when INP - INN was above the threshold at
                       the last rising edge of CLK. The threshold is
                       higher after a 1 than after a 0, so an input
                       between the two makes DOUT toggle.
DOUTB       output     complement of DOUT
VDD, VSS    supply     1.08 V to 1.32 V
==========  =========  ===================================================

3. Sizes
========

Every W and L is a parameter of cells/schematic/comparator.sch, and
lib/dsm2/comparator_design.tcl writes their values to
cells/schematic/comparator_params.spice from the kit units listed
below. Each unit is its own instance in the schematic and in the layout.

======  ==============================  =============  ======  ======  ========
Role    Devices                         Unit           W (um)  L (um)  Units
======  ==============================  =============  ======  ======  ========
PAIR    M1A, M1B, M2A, M2B              nmos_w4_l2     4       2       2 a side
TAIL    MT1, MT2                        nmos_w4_l0p5   4       0.5     2
LATN    M3, M4                          nmos_w4_l0p5   4       0.5     1
LATP    M5, M6                          pmos_w2_l0p5   2       0.5     1
RST     MR1, MR2, MR3, MR4              pmos_w2_l0p5   2       0.5     1
INVN    MIN1, MIN2                      nmos_w1_l0p5   1       0.5     1
INVP    MIP1, MIP2                      pmos_w2_l0p5   2       0.5     1
NORN    MNA1, MNA2, MNB1, MNB2          nmos_w1_l0p5   1       0.5     1
NORP    MPA1, MPA2, MPB1, MPB2          pmos_w2_l0p5   2       0.5     1
======  ==============================  =============  ======  ======  ========

The design script estimates the offset sigma from the mismatch figures
of the pair datasheet (3.9 mV um for the NMOS threshold, 2.2 mV um for
the PMOS, and 0.5 % um or 0.33 % um for the current factor). The input
pair gives 1.39 mV. The latch pairs give 1.29 mV after division by a
preamplifier gain of 4, and the total is 1.90 mV.

4. Layout
=========

lib/dsm2/comparator_layout.tcl draws the cell as two subcells, one above
the other, both written under build/dsm2/comparator.

=================  =========================================================
Subcell            Contents
=================  =========================================================
comparator_pair    tiles::cc_pair with the 2x2 nmos pair of nmos_w4_l2 units
comparator_core    the other devices, placed and routed by the tile router
                   (tiles::row_band, tiles::tie_band, tiles::route) from
                   the kit units nmos_w4_l0p5, nmos_w1_l0p5 and pmos_w2_l0p5
=================  =========================================================

The core shares the x of its right edge with the pair, so that its
first nine straps continue the pair's straps (VSS, P, VSS, INP, TAIL,
INN, VSS, Q, VSS). Its nmos rows lie between substrate tie strips and
its pmos rows in one N-well between well tie strips. Each latch and
reset device has a row of its own, and the two rows of a matched pair
differ only in the names of their nets, so that P and Q, OUTN and OUTP,
XN and XP each see the same neighbours. Every track of a matched net
runs from the left end of the rows to the further strap of its pair.
The other straps are mirrored about a VDD strap in the middle, and a
VDD strap lies between CLK and them. The ports are labelled on Metal3
at the top of the core's straps. The pair tile is written with its own
port labels (S, DA, DB, GA, GB), which are erased in the placed tile,
because the kit's KLayout LVS deck takes every label of the flattened
cell as a pin. The tile's own GDS, which ``make rules`` checks, keeps
them.

The layout is 27.0 um by 97.4 um (2629.5 um2). The extraction of the
signoff run in section 6 holds 428 fF of wiring capacitance. An earlier
placement, tried while the cell was drawn, had CLK beside OUTN and
matched tracks of unequal length. It put 10 fF more on OUTN than on
OUTP, and its flip point lay beyond the 64 mV bound of the search.

5. Measured figures
===================

The bench benches/comparator.sp drives INP and INN from VDD / 2 plus
and minus half of the differential input vid, and runs CLK at 80 ns.
Each transient has two periods. The first evaluation, at vid - 50 mV,
leaves DOUT low, and DOUT is read 40 ns after the second rising edge.
offset_mv is therefore the threshold after a 0 decision. In the layout
the threshold after a 1 lies higher, and the bench does not read it.
The period is shorter than the modulator's 390.6 ns to keep the search
short, which does not move the flip point because the latch outputs and
P and Q are reset to VDD within a few ns.

A binary search in the deck's control block runs the two bounds of
-64 mV and +64 mV and then 12 halvings, and writes each step to
comparator.dat. benches/comparator_search.tcl replays the halvings from
the record, refuses bounds that do not bracket a flip and a DOUT that
lies between 0.2 and 0.8 of VDD, and gives offset_mv, the middle of the
last bracket (a resolution of 31 uV). Two more transients run at 1 mV
past the flip point. decision_ns is the time from CLK to DOUT, each at
VDD / 2, with ideal inputs. kickback_mv is the largest differential
disturbance of the inputs from the second rising edge to the read, with
10 kOhm in series with each input and no capacitance at the inputs.

The figures below are from ``signoff sim signoff/dsm2.toml comparator
--samples 0 -j 2`` on commit 7fadde8, on the layout extracted with wire
resistance and capacitance, without mismatch.

==========  ========================  =============  ==============
Corner      threshold after a 0 (mV)  decision (ns)  kickback (mV)
==========  ========================  =============  ==============
tt          -1.89                     5.17           34.8
slow_hot    -2.08                     8.88           24.3
slow_cold   -1.17                     6.77           25.7
fast_cold   -1.98                     3.21           44.7
==========  ========================  =============  ==============

The slowest decision is at slow_hot. ``signoff sim signoff/dsm2.toml
comparator --schematic --corner tt --samples 0`` on commit 5db704f, whose
bench is that of 7fadde8, gives -0.23 mV, 2.21 ns and 52.1 mV on the
schematic. The layout thus adds about 1.7 mV of systematic offset and
more than doubles the decision time. The cause of that offset has not
been found. P and Q differ by 0.2 fF of extracted capacitance, and so
do OUTN and OUTP.

The stretch row comparator_offset takes the sigma of offset_mv over 40
fixed-seed mismatch samples at tt. The figures below are from ``signoff
sim signoff/dsm2.toml comparator --corner tt --samples 40 -j 2``,
started on commit 7fadde8. Commits ee80969 and 5db704f, made during the
run, changed comments of the layout script, the current estimate of the
design script and the refusals of the record reader, and none of them
the deck, the layout or the figures of a complete record.

================================  ========  ==========  ===========
Figure                            Value     Estimate    Stretch row
================================  ========  ==========  ===========
sigma of the threshold after a 0  1.84 mV   1.90 mV     5 mV
mean of the threshold after a 0   -1.65 mV
least threshold after a 0         -5.80 mV
greatest threshold after a 0      1.52 mV
================================  ========  ==========  ===========

The sigma lies within 4 % of the design script's estimate, and the mean
is the systematic offset of the layout. decision_ns spans 5.13 to 5.24
ns over the samples and kickback_mv 34.0 to 35.4 mV.

6. Checks
=========

``signoff run signoff/dsm2.toml --only drc,lvs,pex -j 2`` on commit
5af24e0, whose layout equals that of 7fadde8 in its extraction, passed
the kit's DRC deck, the Magic and Netgen LVS against
build/schematic/comparator.spice, and the extraction. rules/lu_b.py
(worst distance 14.28 um) and rules/wide_metal.py passed on
build/dsm2/comparator.gds of the same build.

On commit a0b1d44, where the pair's labels are erased, the runs below
gave these results.

====================================================================  =====================================
Command                                                               Result
====================================================================  =====================================
``signoff run signoff/dsm2.toml --only drc,lvs,pex -j 2``             drc, lvs and pex passed, 4 of 4 cells
``signoff sim signoff/dsm2.toml comparator --corner tt --samples 0``  offset_mv -1.8906, decision_ns 5.167,
                                                                      kickback_mv 34.8
``make kit-lvs``                                                      comparator PASS, 26 devices, 23
                                                                      after the deck merged parallel ones
====================================================================  =====================================

The figures at tt equal those of section 5. Before the labels were
erased, the kit's deck found every device and net of the schematic, but
its strict port mode failed the cell. The extracted comparator had the
pins S, DA and DB, which the schematic lacks, and the input pins were
named GA,INP and GB,INN.

tests/test_comparator.tcl passed its 18 cases on commit 5af24e0. It
runs the bench's control block on a behavioural comparator. A flip
point of +3.21 mV and one of -2.47 mV each read within one step, a flip
point beyond either bound fails with the message that the bounds do not
bracket a flip, an RC of 1.01 ns on DOUT reads ln 2 of it as decision
time, and 1 fF from CLK to INP through 10 kOhm reads the 120 mV of a
hand calculation as kickback. Records written in the test fail when
they are missing, hold a field that is no number or a line that is no
record line, lack a value, are cut short, hold a bound step off its
bound, hold a DOUT half-way, or hold a step off the halving. On the
schematic at tt, a copy whose unit M1A is 2 um wide in place of 4 um
(tests/cases/comparator_narrow_input.patch) reads 36.95 mV against
-0.23 mV for the cell.

The decision time on the schematic at tt (2.21 ns) is compared with an
estimate of three phases from the model's currents and gm and from the
drawn capacitances, and must lie within a factor of 2 of it. The
estimate gives 0.22 ns for the discharge of P, Q and the outputs, 1.45
ns for the regeneration and 0.40 ns for the inverter and the NOR gate,
2.07 ns in all. Its regeneration time constant of 0.29 ns takes the
nmos latch as degenerated by the input pair below it. A run of the
schematic at tt while the test was written showed 0.68 ns up to the
point where OUTN crossed VDD / 2, a time constant of 0.20 ns in the
regeneration and 0.79 ns from XN to DOUT, so the phases agree less well
than their sum.

decision_ns and kickback_mv have no row, and no patch of the cell has
been shown to move them past a limit.
