# ----------------------------------------------------------------------
# clocks_schematic.tcl: types out the xschem schematic clocks.sch
# ----------------------------------------------------------------------

# tclsh cells/schematic/clocks_schematic.tcl [SCH]
#
# The clock generator is a regular netlist of 26 devices, and its
# schematic is typed from the table below.  Every size is a {NAME} of
# cells/schematic/clocks_params.spice.

# ======================================================================
# Devices
# ======================================================================

# name, kind, column, row, drain, gate, source, role.  Phase 1 runs
# along the upper rows and phase 2 along the lower ones; each NOR
# output (a0, b0) passes a delay inverter and a buffer to its early
# phase, and that phase a second pair to its delayed phase, which
# holds the other NOR off.
set devices {
    MNI   nmos 0 1  clkb  CLK   VSS   BN
    MPI   pmos 0 0  clkb  CLK   VDD   BP

    MN1A  nmos 1 1  a0    clkb  VSS   NN
    MN1B  nmos 2 1  a0    PHI2D VSS   NN
    MP1A  pmos 1 0  am    clkb  VDD   NP
    MP1B  pmos 2 0  a0    PHI2D am    NP
    MN1C  nmos 3 1  a1    a0    VSS   DN
    MP1C  pmos 3 0  a1    a0    VDD   DP
    MN1D  nmos 4 1  PHI1  a1    VSS   BN
    MP1D  pmos 4 0  PHI1  a1    VDD   BP
    MN1E  nmos 5 1  a2    PHI1  VSS   DN
    MP1E  pmos 5 0  a2    PHI1  VDD   DP
    MN1F  nmos 6 1  PHI1D a2    VSS   BN
    MP1F  pmos 6 0  PHI1D a2    VDD   BP

    MN2A  nmos 1 3  b0    CLK   VSS   NN
    MN2B  nmos 2 3  b0    PHI1D VSS   NN
    MP2A  pmos 1 2  bm    CLK   VDD   NP
    MP2B  pmos 2 2  b0    PHI1D bm    NP
    MN2C  nmos 3 3  b1    b0    VSS   DN
    MP2C  pmos 3 2  b1    b0    VDD   DP
    MN2D  nmos 4 3  PHI2  b1    VSS   BN
    MP2D  pmos 4 2  PHI2  b1    VDD   BP
    MN2E  nmos 5 3  b2    PHI2  VSS   DN
    MP2E  pmos 5 2  b2    PHI2  VDD   DP
    MN2F  nmos 6 3  PHI2D b2    VSS   BN
    MP2F  pmos 6 2  PHI2D b2    VDD   BP
}

set pins {
    ipin  CLK
    opin  PHI1
    opin  PHI2
    opin  PHI1D
    opin  PHI2D
    iopin VDD
    iopin VSS
}

# ======================================================================
# Writer
# ======================================================================

source [file join [file dirname [file normalize [info script]]] schematic_writer.tcl]
schematic_writer::main [info script] clocks.sch $devices $pins $argv
