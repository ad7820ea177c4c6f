#!/usr/bin/env tclsh
# Prints a block bench with its corner header: corner_deck.tcl CORNER DECK ?NAME=VALUE ...?

set corners {
    tt        {mos tt cap typ res typ temp 27 vdd 1.2  vin 0.75}
    slow      {mos ss cap bcs res wcs temp 0  vdd 1.08 vin 0.7}
    fast      {mos ff cap wcs res bcs temp 70 vdd 1.32 vin 0.8}
    ss_cold_capwcs {mos ss cap wcs res wcs temp 0  vdd 1.08 vin 0.7}
    ff_hot_vin07   {mos ff cap wcs res bcs temp 70 vdd 1.32 vin 0.7}
    ff_capbcs      {mos ff cap bcs res bcs temp 70 vdd 1.32 vin 0.8}
    ss_cold_capwcs_vdd132 {mos ss cap wcs res wcs temp 0  vdd 1.32 vin 0.7}
    ff_hot_vdd108         {mos ff cap wcs res bcs temp 70 vdd 1.08 vin 0.7}
    ss_cold_capwcs_resbcs {mos ss cap wcs res bcs temp 0  vdd 1.08 vin 0.7}
    ff_capbcs_reswcs      {mos ff cap bcs res wcs temp 70 vdd 1.32 vin 0.8}
}

if {[llength $argv] < 2} {
    puts stderr "usage: corner_deck.tcl CORNER DECK ?NAME=VALUE ...?"
    exit 2
}
set extra [lassign $argv name deck]
foreach setting $extra {
    if {![regexp {^[a-z_][a-z0-9_]*=[-+0-9.eE]+[a-z]*$} $setting]} {
        puts stderr "corner_deck: '$setting' is not NAME=NUMBER"
        exit 2
    }
}
if {![dict exists $corners $name]} {
    puts stderr "corner_deck: unknown corner '$name' (known: [dict keys $corners])"
    exit 2
}
set c [dict get $corners $name]
set models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
set root [file dirname [file dirname [file normalize [info script]]]]

set in [open $deck]
set lines [split [read $in] \n]
close $in

# title line first, as ngspice expects
puts [lindex $lines 0]
puts "* corner $name"
puts ".lib $models/cornerMOSlv.lib mos_[dict get $c mos]"
puts ".lib $models/cornerMOShv.lib mos_[dict get $c mos]"
puts ".lib $models/cornerCAP.lib cap_[dict get $c cap]"
puts ".lib $models/cornerRES.lib res_[dict get $c res]"
puts ".lib $models/cornerDIO.lib dio_[dict get $c mos]"
puts ".temp [dict get $c temp]"
puts ".param vdd=[dict get $c vdd] vin=[dict get $c vin] [join $extra]"
puts ".option method=gear reltol=1e-4"
# Project files are inlined so that $ROOT also reaches the lines inside them
# (the counter's d_cosim library path is one).
proc emit {lines root} {
    foreach line $lines {
        set line [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $line]
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [string first $root $path] == 0} {
            set in [open $path]
            set text [read $in]
            close $in
            puts "* $path"
            emit [split $text \n] $root
        } else {
            puts $line
        }
    }
}
emit [lrange $lines 1 end] $root
