# ----------------------------------------------------------------------
# bias_schematic.tcl: types out the xschem schematic bias.sch
# ----------------------------------------------------------------------

# tclsh cells/schematic/bias_schematic.tcl [SCH]
#
# The bias cell is a regular netlist, and its schematic is typed from
# the table below.  Every size is a {NAME} of
# cells/schematic/bias_params.spice.

# ======================================================================
# Devices
# ======================================================================

# name, kind, column, row, drain, gate, source, role.  IBIAS feeds the
# VBN replica MNB3 under its cascode MNR; the level shift MDL1..MDL3
# holds MNR's drain above VBN, and MNK takes the shift's current.  The
# sinks on VBN copy the replica under cascodes at VCN.  MPD1 is the VBP
# replica under its cascode MPR, with the level shift MDP and the
# pull-up MPK.
set devices {
    MNR   nmos 0 1  IBIAS VCN   FR    DNC
    MNB3  nmos 0 2  FR    VBN   VSS   DN
    MDL1  nmos 1 0  IBIAS IBIAS DL1   DNL
    MDL2  nmos 1 1  DL1   IBIAS DL2   DNL
    MDL3  nmos 1 2  DL2   IBIAS VBN   DNL
    MNK   nmos 1 3  VBN   VBN   VSS   DNK

    MNC1  nmos 2 1  INP   VCN   n1    NCP
    MNS1  nmos 2 2  n1    VBN   VSS   NSP
    MNC5  nmos 3 1  VTAIL VCN   n5    NCT
    MNS5  nmos 3 2  n5    VBN   VSS   NST
    MNC4  nmos 4 1  VCP   VCN   n4    NCS
    MNS4  nmos 4 2  n4    VBN   VSS   NSS

    MPD1  pmos 5 0  SP    VBP   VDD   DP
    MPR   pmos 5 1  INP   VCP   SP    DPC
    MDP   nmos 5 2  VBP   VBP   INP   DPL
    MPK   pmos 6 0  VBP   VBP   VDD   DPK

    MPS2  pmos 7 0  VCN   VBP   VDD   MPS
    MNB   nmos 7 1  VCN   VCN   VREFB NB
    MNA   nmos 7 2  VREFB VCN   VSS   NA
    MPA   pmos 8 0  XP    VCP   VDD   PA
    MPB   pmos 8 1  VCP   VCP   XP    PB
    MPT   pmos 9 0  VTAIL VTAIL VDD   DT
    MPS6  pmos 10 0 VCMI  VBP   VDD   MPC
    MCM   nmos 10 1 VCMI  VCMI  VSS   CM
    MSU   nmos 6 2  VBP   VBN   VCN   SU
}

set pins {
    ipin  IBIAS
    opin  VBN
    opin  VCN
    opin  VBP
    opin  VCP
    opin  VTAIL
    opin  VREFB
    opin  VCMI
    iopin VDD
    iopin VSS
}

# ======================================================================
# Writer
# ======================================================================

source [file join [file dirname [file normalize [info script]]] schematic_writer.tcl]
schematic_writer::main [info script] bias.sch $devices $pins $argv
