#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sensitivity.tcl  reading shift per mV of an offset planted in a copy
# ---------------------------------------------------------------------------
#
# tclsh scripts/sensitivity.tcl OUT.txt PATCH [PATCH ...]
#
# Each PATCH adds a 1 mV source somewhere in the circuit. It is applied to a
# copy of circuits/, benches/, signoff/ and the built layout under build/sensitivity/NAME,
# never to the project, and the peak bench is run there at typical, width
# 0.50, 1 uA, as it is for the nominal copy. The largest and the mean
# change of the reading over x = 1.50 to 13.50 are written per patch, in
# pitch per mV. A patch that does not apply or a run without a sweep stops
# with exit 1.

proc fail {message} {
    puts stderr "sensitivity: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: sensitivity.tcl OUT.txt PATCH ..." }
set root [file normalize [file join [file dirname [info script]] ..]]
set output [file normalize [lindex $argv 0]]
set patches [lmap path [lrange $argv 1 end] {file normalize $path}]
set top [file join $root build sensitivity]

# ------------------------------------------------------------------ copies
proc make_copy {name} {
    global root top
    set copy [file join $top $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {circuits benches signoff} {
        file copy [file join $root $folder] [file join $copy $folder]
    }

    # the drawn core, which spot.toml simulates from its GDS
    file mkdir [file join $copy build]
    file copy [file join $root build layout] [file join $copy build layout]
    return $copy
}

proc sweep {copy} {
    set code [catch {exec sh -c "cd '$copy' && signoff sim signoff/spot.toml peak --corner typical --at width=0.50 --samples 0" 2>@1} log]
    set path [file join $copy build signoff spot.sim.peak spec peak typical_width_0.5 peak_sweep.txt]
    if {![file readable $path]} { fail "no sweep in $copy:\n$log" }
    set handle [open $path]
    set readings {}
    foreach line [split [string trim [read $handle]] \n] {
        lassign [regexp -all -inline {\S+} $line] x xest
        if {![string is double -strict $x] || ![string is double -strict $xest]} { fail "garbled sweep line in $copy: $line" }
        lappend readings $xest
    }
    close $handle
    if {[llength $readings] != 49} { fail "$copy: [llength $readings] points, not 49" }
    return $readings
}

# ------------------------------------------------------------------ runs
set nominal [sweep [make_copy nominal]]
set handle [open $output w]
puts $handle [format "%-28s %12s %12s" patch largest mean]
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set copy [make_copy $name]
    if {[catch {exec patch -d $copy -p1 -i $patch} message]} { fail "$name does not apply: $message" }
    set largest 0.0
    set sum 0.0
    foreach a $nominal b [sweep $copy] {
        set change [expr {abs($b - $a)}]
        set sum [expr {$sum + $change}]
        if {$change > $largest} { set largest $change }
    }
    puts $handle [format "%-28s %12.4f %12.4f" $name $largest [expr {$sum/49.0}]]
    flush $handle
}
close $handle
