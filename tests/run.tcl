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

# --------------------------------------------------------- behavioural model
# Pixel currents of benches/photodiode.spice at 27 C and the equations of
# model/spot_front.va, for the expected readings. Returns x_est, I_A, I_B
# and the lag time constant.
proc erf_positive {u} {
    set t [expr {1.0/(1 + 0.3275911*$u)}]
    expr {1 - (0.254829592*$t - 0.284496736*$t**2 + 1.421413741*$t**3
               - 1.453152027*$t**4 + 1.061405429*$t**5)*exp(-$u*$u)}
}

proc erf_signed {u} {
    if {$u < 0} { return [expr {-[erf_positive [expr {-$u}]]}] }
    erf_positive $u
}

proc pixel_currents {x width level} {
    set scale [expr {$width*sqrt(2)}]
    set norm [expr {2*[erf_signed [expr {0.5/$scale}]]}]
    set dark [expr {1e-9*pow(2, (27 - 105)/8.0)}]
    set currents {}
    for {set k 0} {$k < 16} {incr k} {
        set upper [erf_signed [expr {($k + 0.5 - $x)/$scale}]]
        set lower [erf_signed [expr {($k - 0.5 - $x)/$scale}]]
        lappend currents [expr {1e-6*$level*($upper - $lower)/$norm + $dark}]
    }
    return $currents
}

proc softplus {z} {
    if {$z > 0} { return [expr {$z + log(1 + exp(-$z))}] }
    expr {log(1 + exp($z))}
}

proc model_point {parameters x width level} {
    dict with parameters {}
    set copies [lmap current [pixel_currents $x $width $level] {
        expr {$copy_gain*$current + $copy_offset}
    }]
    set mean [expr {$mean_gain*$mean_copy_ratio*[tcl::mathop::+ {*}$copies]/16.0}]

    set end_a 0.0
    set end_b 0.0
    set k 0
    foreach copy $copies {
        set tap [expr {$rect_gain*$rect_knee*[softplus [expr {($copy - $mean)/$rect_knee}]]
                       + $rect_leak}]
        set weight [expr {($k + 0.5 + $end_ratio)/(16 + 2*$end_ratio)}]
        set end_b [expr {$end_b + $weight*$tap}]
        set end_a [expr {$end_a + (1 - $weight)*$tap}]
        incr k
    }
    set end_a [expr {max($end_a - $end_offset, 1e-12)}]
    set end_b [expr {max($end_b + $end_offset, 1e-12)}]

    set log_sum [expr {log(($end_a + $end_b)/1e-6)}]
    set gamma [expr {$ratio_gain + $ratio_gain_slope*$log_sum
                     + $ratio_gain_curvature*$log_sum**2}]
    set ratio [expr {1.0/(1 + exp(-($ratio_offset + $gamma*log($end_b/$end_a))))}]
    set xest [expr {16*($output_scale*$ratio + $output_offset) - 0.5}]
    set tau [expr {$settle_charge/min($end_a, $end_b) + $settle_floor}]
    list $xest $end_a $end_b $tau
}

# .param lines of a parameter file as a dict
proc read_parameters {path} {
    set handle [open $path]
    set parameters {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    close $handle
    return $parameters
}

# Copies a deck of tests/cases into its own folder with the paths made
# absolute and each pattern replaced, runs it there, returns {code output
# folder}.
proc run_case {name deck edits} {
    global root work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open $root/tests/cases/$deck]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $edits {
        set text [regsub -line $pattern $text $replacement]
    }
    set handle [open $folder/$deck w]
    puts $handle [string map [list ../../ $root/] $text]
    close $handle
    set here [pwd]
    cd $folder
    lassign [run ngspice -b $deck] code output
    cd $here
    return [list $code $output $folder]
}

# x and x_est pairs of a wrdata sweep file
proc read_pairs {path} {
    set handle [open $path]
    set pairs {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        lassign $fields x xest
        if {![string is double -strict $x] || ![string is double -strict $xest]} {
            close $handle
            error "not numeric: $line"
        }
        lappend pairs $x $xest
    }
    close $handle
    return $pairs
}

# A missing or stale compiled model fails every model case.
set osdi $root/build/model/spot_front.osdi
set source $root/model/spot_front.va
set model_problem ""
if {![file exists $osdi]} {
    set model_problem "no $osdi (make model)"
} elseif {[file mtime $osdi] < [file mtime $source]} {
    set model_problem "$osdi is older than model/spot_front.va (make model)"
}

# The Verilog-A parameters, the subcircuit's model card and the ideal
# parameter file carry the same names, and the file holds the defaults.
set ideal_file $root/tests/cases/ideal_parameters.spice
set ideal [read_parameters $ideal_file]
set handle [open $source]
set defaults {}
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*parameter\s+real\s+(\w+)\s*=\s*([^ ;]+)} $line -> name value]} {
        dict set defaults $name $value
    }
}
close $handle
set handle [open $root/model/spot_front.spice]
set card [regexp -all -inline -line {^\+\s*(\w+)\s*=\s*\{(\w+)\}} [read $handle]]
close $handle
set mismatches {}
foreach {whole name value} $card {
    if {$name ne $value} { lappend mismatches "card $name takes {$value}" }
}
set card_names [lmap {whole name value} $card {set name}]
if {[lsort $card_names] ne [lsort [dict keys $defaults]]} {
    lappend mismatches "card names differ from the Verilog-A"
}
if {[lsort [dict keys $ideal]] ne [lsort [dict keys $defaults]]} {
    lappend mismatches "ideal file names differ from the Verilog-A"
}
dict for {name value} $defaults {
    if {[dict exists $ideal $name] && [dict get $ideal $name] != $value} {
        lappend mismatches "$name default $value, ideal file [dict get $ideal $name]"
    }
}
result model_parameters [expr {[dict size $defaults] == 18 && [llength $mismatches] == 0}] \
    "[dict size $defaults] parameters; [join $mismatches {; }]"

# The ideal model in the position staircase must reproduce the ideal
# algorithm errors, within 0.003 pitch.
foreach {width expected} {0.30 0.090 0.50 0.044 1.00 0.006 2.00 0.192} {
    set name model_ideal_w[string map {. {}} $width]
    if {$model_problem ne ""} { result $name 0 $model_problem; continue }
    lassign [run_case $name model_staircase.sp \
        [list {^\.param width=.*$} ".param width=$width dwell=10u"]] code output folder
    if {$code != 0 || ![file exists $folder/model_sweep.txt]} {
        result $name 0 "ngspice exit $code, no sweep file"
        continue
    }
    lassign [run {*}$table $folder/model_sweep.txt] code output
    if {![regexp {error_pitch = ([0-9.]+)} $output -> figure]} {
        result $name 0 "no figure: $output"
        continue
    }
    result $name [expr {abs($figure - $expected) <= 0.003}] "got $figure, expected $expected"
}

# Four offsets at once must move the dc reading at width 1.00 by what the
# equations give, within 0.001 pitch at every point.
proc model_sweep {name parameters} {
    lassign [run_case $name model_sweep.sp \
        [list {^\.include .*ideal_parameters\.spice$} ".include $parameters"]] code output folder
    if {$code != 0 || ![file exists $folder/model_sweep.txt]} {
        error "ngspice exit $code, no sweep file"
    }
    read_pairs $folder/model_sweep.txt
}

set name model_offsets
if {$model_problem ne ""} {
    result $name 0 $model_problem
} elseif {[catch {
    set offset_file $root/tests/cases/offset_parameters.spice
    set base [model_sweep ${name}_ideal $ideal_file]
    set moved [model_sweep $name $offset_file]
    set offsets [read_parameters $offset_file]
    if {[llength $base] != 98 || [llength $moved] != 98} {
        error "sweeps of [expr {[llength $base]/2}] and [expr {[llength $moved]/2}] points, not 49"
    }
    set worst 0.0
    set largest 0.0
    foreach {x before} $base {x2 after} $moved {
        set expected [expr {[lindex [model_point $offsets $x 1.00 1.0] 0]
                            - [lindex [model_point $ideal $x 1.00 1.0] 0]}]
        set shift [expr {$after - $before}]
        if {abs($shift - $expected) > $worst} { set worst [expr {abs($shift - $expected)}] }
        if {abs($expected) > abs($largest)} { set largest $expected }
    }
} message]} {
    result $name 0 $message
} else {
    result $name [expr {$worst <= 0.001}] \
        [format "shift off the equations by %.5f pitch (largest expected shift %+.4f)" $worst $largest]
}

# The 10% to 90% time after a step of the spot from 7.50 to 3.00 must be
# ln 9 times the time constant at the new end currents, within 1%.
foreach {name light stop tick} {
    model_lag_1ua   1.0 12e-6  2e-9
    model_lag_100na 0.1 80e-6 15e-9
} {
    if {$model_problem ne ""} { result $name 0 $model_problem; continue }
    lassign [run_case $name model_step.sp [list \
        {^\.param width=.*$} ".param width=1.00 light=$light" \
        {^let stop = .*$} "let stop = $stop" \
        {^let tick = .*$} "let tick = $tick"]] code output folder
    if {$code != 0 || ![regexp {lag_10_90 = ([-0-9.eE+]+)} $output -> span]} {
        result $name 0 "ngspice exit $code, no lag figure"
        continue
    }
    set tau [lindex [model_point $ideal 3.0 1.00 $light] 3]
    set expected [expr {log(9)*$tau}]
    result $name [expr {abs($span/$expected - 1) <= 0.01}] \
        [format "10-90 %.5g s, ln 9 tau %.5g s" $span $expected]
}

puts ""
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
