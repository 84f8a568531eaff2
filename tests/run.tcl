#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl  the project's own tests
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set passed 0
set failed 0
set misses {}

# Known misses stay listed in tests/misses, one case name a line with its
# reason; they are printed and do not fail the run.
set listed {}
if {[file readable $root/tests/misses]} {
    set handle [open $root/tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s} $line -> name]} { lappend listed $name }
    }
    close $handle
}

proc result {name ok detail} {
    global passed failed misses listed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $listed} {
        lappend misses $name
        puts "miss  $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Runs a command, returns {exit_code output}.
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} { return [list 0 $output] }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 255 $output]
}

# ---------------------------------------------------------- table.tcl cases
set table [list tclsh $root/scripts/table.tcl]
set cases $root/tests/cases

foreach {name file error place centre centre_place} {
    table_known        sweep_known.txt        0.2000 1.50  0.1000 7.00
    table_last_larger  sweep_last_larger.txt  0.1200 12.00 0.1200 12.00
    table_reversed     sweep_reversed.txt     0.1200 12.00 0.1200 12.00
} {
    lassign [run {*}$table $cases/$file] code output
    set want1 "error_pitch = $error (at x = $place,"
    set want2 "centre_error_pitch = $centre (at x = $centre_place,"
    set ok [expr {$code == 0 && [string first $want1 $output] >= 0 && [string first $want2 $output] >= 0}]
    result $name $ok "exit $code, wanted '$want1' and '$want2'"
}

foreach {name file} {
    table_missing  no_such_sweep.txt
    table_garbled  sweep_garbled.txt
    table_short    sweep_short.txt
} {
    lassign [run {*}$table $cases/$file] code output
    set ok [expr {$code == 1 && ![string match "*error_pitch =*" $output]}]
    result $name $ok "exit $code, a bad sweep must fail with no figure"
}

# ---------------------------------------------------------- model_fit.tcl
source $root/tests/model_fit.tcl

# ------------------------------------------------ algorithm and photodiodes
# The core with ideal pixel copies must reproduce the ideal algorithm errors
# of the design description (section 3.1), within 0.003 pitch.
set deck [open $root/tests/ideal_algorithm.sp]
set text [read $deck]
close $deck
foreach {width expected} {0.30 0.090 0.50 0.044 1.00 0.006 2.00 0.192} {
    set name ideal_algorithm_w[string map {. {}} $width]
    set folder [file join $work $name]
    file mkdir $folder
    set copy [file join $folder ideal.sp]
    set handle [open $copy w]
    set body [regsub {\.param width=[0-9.]+} $text ".param width=$width"]
    puts $handle [string map [list ../ $root/] $body]
    close $handle
    file delete -force $folder/ideal_sweep.txt
    set here [pwd]
    cd $folder
    lassign [run ngspice -b $copy] code output
    cd $here
    if {$code != 0 || ![file exists $folder/ideal_sweep.txt]} {
        result $name 0 "ngspice exit $code"
        continue
    }
    lassign [run {*}$table $folder/ideal_sweep.txt] code output
    if {![regexp {error_pitch = ([0-9.]+)} $output -> figure]} {
        result $name 0 "no figure: $output"
        continue
    }
    result $name [expr {abs($figure - $expected) <= 0.003}] "got $figure, expected $expected"
}

puts ""
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
