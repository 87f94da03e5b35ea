# ----------------------------------------------------------------------
# ihp-sg13g2.tcl: layers, rules and units of IHP SG13G2
# ----------------------------------------------------------------------

namespace eval kit {}

# ======================================================================
# Identity
# ======================================================================

set kit::name        ihp-sg13g2
set kit::magicrc     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set kit::spiceinit   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

# The kit's KLayout LVS deck, run by checks/kit_lvs.tcl
set kit::lvs [dict create \
    script [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]]

# Technology that the magicrc loads (the tech section of ihp-sg13g2.tech),
# which Magic writes on the tech line of every saved layout
set kit::magic_tech  ihp-sg13g2

# ======================================================================
# Devices
# ======================================================================

set kit::devices {
    nmos sg13_lv_nmos
    pmos sg13_lv_pmos
    mim  cap_cmim
}

set kit::mos_lib  cornerMOSlv.lib
set kit::process_section {
    tt mos_tt
    ss mos_ss
    ff mos_ff
}

# ======================================================================
# Magic layers of the tile router
# ======================================================================

set kit::layers {
    stub   metal1
    track  metal2
    strap  metal3
    well   nwell
}

# ======================================================================
# Rules used by the tile router (um)
# ======================================================================

set kit::rules {
    m1_width        0.16
    m1_space        0.18
    m2_width        0.20
    m2_space        0.21
    m3_width        0.20
    m3_space        0.21
    via_size        0.20
    via_pad         0.30
    diff_space      0.21
    nfet_tap_space  0.30
    latchup_um      20.0
    well_margin     0.50
}

# Routing grid of the tiles: tracks and straps are via_pad wide
set kit::grid {
    track_pitch     0.60
    strap_pitch     0.60
    strap_offset    0.40
    unit_offset     0.35
    band_margin     0.30
    snap            0.005
    stub_overlap    0.01
}

# Port labels, drawn at the top end of each strap
set kit::labels {
    height          0.60
    text_size       0.20
}

# ======================================================================
# Leaf cells and unit sizes
# ======================================================================

# pitch is the placement step of a unit in a row (um), w and l the drawn
# device; the pins are the x of each M1 stub from the unit's origin, and
# stub_y the lower end of every stub
set kit::units {
    nmos_src {
        cell gs_nmos_src  dummy gs_nmos_src_dummy  device sg13_lv_nmos
        w 1.0 l 2.0 pitch 3.00 height 1.18 stub_y -0.50
        pins {S 0.15 G 1.34 D 2.53}
    }
    nmos_cas {
        cell gs_nmos_cas  dummy gs_nmos_cas_dummy  device sg13_lv_nmos
        w 4.0 l 1.0 pitch 2.00 height 4.18 stub_y -0.50
        pins {S 0.15 G 0.84 D 1.53}
    }
    pmos_src {
        cell gs_pmos_src  dummy gs_pmos_src_dummy  device sg13_lv_pmos
        w 2.0 l 2.0 pitch 3.00 height 2.18 stub_y -0.50
        pins {S 0.15 G 1.34 D 2.53}
    }
    nmos_w1_l0p5 {
        cell gs_nmos_w1_l0p5  dummy gs_nmos_w1_l0p5_dummy  device sg13_lv_nmos
        w 1.0 l 0.5 pitch 1.50 height 1.18 stub_y -0.50
        pins {S 0.15 G 0.59 D 1.03}
    }
    nmos_w1_l1 {
        cell gs_nmos_w1_l1    dummy gs_nmos_w1_l1_dummy    device sg13_lv_nmos
        w 1.0 l 1.0 pitch 2.00 height 1.18 stub_y -0.50
        pins {S 0.15 G 0.84 D 1.53}
    }
    nmos_w1_l5 {
        cell gs_nmos_w1_l5    dummy gs_nmos_w1_l5_dummy    device sg13_lv_nmos
        w 1.0 l 5.0 pitch 6.00 height 1.18 stub_y -0.50
        pins {S 0.15 G 2.84 D 5.53}
    }
    nmos_w4_l0p5 {
        cell gs_nmos_w4_l0p5  dummy gs_nmos_w4_l0p5_dummy  device sg13_lv_nmos
        w 4.0 l 0.5 pitch 1.50 height 4.18 stub_y -0.50
        pins {S 0.15 G 0.59 D 1.03}
    }
    nmos_w4_l2 {
        cell gs_nmos_w4_l2    dummy gs_nmos_w4_l2_dummy    device sg13_lv_nmos
        w 4.0 l 2.0 pitch 3.00 height 4.18 stub_y -0.50
        pins {S 0.15 G 1.34 D 2.53}
    }
    nmos_w4_l5 {
        cell gs_nmos_w4_l5    dummy gs_nmos_w4_l5_dummy    device sg13_lv_nmos
        w 4.0 l 5.0 pitch 6.00 height 4.18 stub_y -0.50
        pins {S 0.15 G 2.84 D 5.53}
    }
    pmos_w2_l0p5 {
        cell gs_pmos_w2_l0p5  dummy gs_pmos_w2_l0p5_dummy  device sg13_lv_pmos
        w 2.0 l 0.5 pitch 1.50 height 2.18 stub_y -0.50
        pins {S 0.15 G 0.59 D 1.03}
    }
    pmos_w2_l1 {
        cell gs_pmos_w2_l1    dummy gs_pmos_w2_l1_dummy    device sg13_lv_pmos
        w 2.0 l 1.0 pitch 2.00 height 2.18 stub_y -0.50
        pins {S 0.15 G 0.84 D 1.53}
    }
    pmos_w2_l5 {
        cell gs_pmos_w2_l5    dummy gs_pmos_w2_l5_dummy    device sg13_lv_pmos
        w 2.0 l 5.0 pitch 6.00 height 2.18 stub_y -0.50
        pins {S 0.15 G 2.84 D 5.53}
    }
}

# MIM capacitor units: w and l of the mimcap, pins B (bottom plate,
# Metal5) and T (top plate, TopMetal1), each brought down to an M1 stub
# by a via stack outside the plate; the dummy joins both plates at B
set kit::cap_units {
    cmim_5 {
        cell gs_cmim  dummy gs_cmim_dummy  device cap_cmim
        w 5.0 l 5.0 pitch 6.60 height 8.00 stub_y -0.50
        pins {B 0.30 T 4.58}
    }
}

set kit::ties {
    substrate {cell gs_ptap  length 2.00 height 0.30 rail_y 0.15}
    well      {cell gs_ntap  length 2.00 height 0.30 rail_y 0.15}
}

# Guard rings: a closed tie ring gap um outside the ringed cell, width
# um wide, its contact and Metal1 inset from the tie's edges; a well
# ring's N-well covers the ring and everything inside it
set kit::rings {
    substrate {tap ptap  contact ptapc}
    well      {tap ntap  contact ntapc  well nwell  well_margin 0.31}
    gap             1.00
    width           0.30
    contact_inset   0.07
    metal_inset     0.02
}

set kit::vias {
    via1   gs_via1
    via2   gs_via2
    via123 gs_via123
}
