# ----------------------------------------------------------------------
# kit.tcl: loads one process kit description
# ----------------------------------------------------------------------

namespace eval kit {
    variable dir [file dirname [file normalize [info script]]]
}

proc kit::known {} {
    variable dir
    set names {}
    foreach file [lsort [glob -nocomplain -directory $dir *.tcl]] {
        set name [file rootname [file tail $file]]
        if {$name ne "kit"} { lappend names $name }
    }
    return $names
}

proc kit::load {name} {
    variable dir
    if {$name ni [known]} {
        error "kit: no description of kit '$name' in lib/kit (known: [join [known] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set, so kit '$name' cannot be found"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit: kit '$name' is not installed under PDK_ROOT ($::env(PDK_ROOT))"
    }
    uplevel #0 [list source [file join $dir $name.tcl]]
    return $name
}

# Look-ups that fail loudly on a missing key
proc kit::get {table args} {
    set value [set ::kit::$table]
    foreach key $args {
        if {![dict exists $value $key]} {
            error "kit: $::kit::name has no '$key' in $table"
        }
        set value [dict get $value $key]
    }
    return $value
}

# Checks that a Magic layout was written in the loaded kit's technology:
# its first line is "magic" and its second "tech NAME". Returns NAME.
proc kit::check_tech {path} {
    if {![info exists ::kit::magic_tech]} {
        error "kit: no loaded kit names its Magic technology (kit::magic_tech)"
    }
    if {![file readable $path]} {
        error "kit: no layout $path to check the technology of"
    }
    set channel [open $path]
    set first [gets $channel]
    set second [gets $channel]
    close $channel
    if {$first ne "magic"} {
        error "kit: $path is not a Magic layout: its first line is '$first', not 'magic'"
    }
    if {![regexp {^tech (\S+)$} $second -> tech]} {
        error "kit: $path has no tech line: its second line is '$second'"
    }
    if {$tech ne $::kit::magic_tech} {
        error "kit: $path is in technology '$tech', not '$::kit::magic_tech' of kit $::kit::name"
    }
    return $tech
}
