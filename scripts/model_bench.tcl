#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_bench.tcl  block runs, model fit and agreement at one corner
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set temp    $env(SIGNOFF_TEMP)

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# The decks run under the same ngspice settings as the plain benches, so
# that the transistor sweep here equals the peak bench's at width 1.00.
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $handle

proc run_deck {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$code} { fail "$name: ngspice stopped: $message (see $dir/$name.log)" }
}

# Reads a wrdata file of `count` time and value pairs and returns its rows
# as {time value1 value2 ...}, checking that the run reached `stop`.
proc read_run {name count stop} {
    global dir
    set path [file join $dir $name.txt]
    if {[catch {fit::read_table $path [expr {2*$count}]} first]} { fail "$name: $first" }
    set rows {}
    foreach row $first {
        set kept [list [lindex $row 0]]
        foreach {time value} $row { lappend kept $value }
        lappend rows $kept
    }
    if {[lindex $rows end 0] < $stop - 1e-9} { fail "$name: the transient stopped at [lindex $rows end 0] s" }
    return $rows
}

# A block run: the circuit file with the kit and signoff's netlist, its
# sources, a transient to `stop` and the saved vectors, read back as rows.
proc block_run {name title circuit sources vectors stop tran {options ""}} {
    global root header netlist
    run_deck $name "* model block run: $title
.include $header
.include $netlist
.include $root/benches/model/$circuit
$sources
$options
.control
save [join $vectors]
tran $tran
wrdata $name.txt [join $vectors]
.endc
.end"
    return [read_run $name [llength $vectors] $stop]
}

# piecewise-linear staircase, one value a dwell, 0.2 us ramps
proc staircase {values dwells} {
    set points [list 0 [lindex $values 0]]
    set time 0.0
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] dwell [lrange $dwells 0 end-1] {
        set time [expr {$time + $dwell}]
        lappend points [format %.9g $time] $previous [format %.9g [expr {$time + 0.2e-6}]] $value
        set previous $value
    }
    set text "pwl("
    set count 0
    foreach {time value} $points {
        if {$count > 0 && $count % 4 == 0} { append text "\n+ " }
        append text "$time $value "
        incr count
    }
    return "[string trimright $text])"
}

proc read_times {dwells} {
    set times {}
    set end 0.0
    foreach dwell $dwells {
        set end [expr {$end + $dwell}]
        lappend times [expr {$end - 1e-6}] [expr {$end - 4e-6}]
    }
    return $times
}

proc total {values} { tcl::mathop::+ {*}$values }

# ---------------------------------------------------------------------------
# Spot profiles
# ---------------------------------------------------------------------------

# Abramowitz and Stegun 7.1.26, as in the bench photodiode
proc erf {u} {
    set a [expr {abs($u)}]
    set t [expr {1.0/(1.0 + 0.3275911*$a)}]
    set poly [expr {$t*(0.254829592 + $t*(-0.284496736 + $t*(1.421413741 + $t*(-1.453152027 + $t*1.061405429))))}]
    set value [expr {1.0 - $poly*exp(-$a*$a)}]
    return [expr {$u < 0 ? -$value : $value}]
}

proc spot {position width level} {
    set scale [expr {$width*sqrt(2.0)}]
    set norm [expr {2.0*[erf [expr {0.5/$scale}]]}]
    set currents {}
    for {set k 0} {$k < 16} {incr k} {
        lappend currents [expr {$level*([erf [expr {($k + 0.5 - $position)/$scale}]] - [erf [expr {($k - 0.5 - $position)/$scale}]])/$norm}]
    }
    return $currents
}

proc flat {level} { lrepeat 16 $level }

# ---------------------------------------------------------------------------
# Run 1: conveyors, core, line ends and divider inputs
# ---------------------------------------------------------------------------

# Every pattern is run. Flat arrays put every rectifier at its knee, where
# the clamp of a pixel below the mean shares the difference node, and
# patterns above 2 uA reach the line's headroom on slow_cold, so neither
# kind is fitted; the model's error on them is printed as unfitted_split_pitch.
set patterns {}
set fitted {}

# each pixel alone
for {set k 0} {$k < 16} {incr k} {
    set pattern [flat 0.0]
    lset pattern $k 1e-6
    lappend patterns $pattern
    lappend fitted 1
}

# pixel 7 through the mean of the others
foreach level {0.02e-6 0.05e-6 0.2e-6 0.4e-6 0.7e-6} {
    set pattern [flat 0.1e-6]
    lset pattern 7 $level
    lappend patterns $pattern
    lappend fitted 1
}

# 15 of 16 lit equally, where the lit taps carry 1/16 of their copies
foreach level {0.1e-6 0.5e-6 2e-6} dark {0 15 7} {
    set pattern [flat $level]
    lset pattern $dark 0.0
    lappend patterns $pattern
    lappend fitted [expr {$level <= 2e-6}]
}

# Flat arrays. Below 0.1 uA the end currents still creep after 80 us, so
# the dimmest flat level is 0.1 uA.
foreach level {0.1e-6 0.5e-6 5e-6} {
    lappend patterns [flat $level]
    lappend fitted 0
}

# spots
foreach {position width level} {
    7.30 1.00 1e-6    7.30 1.00 0.1e-6  7.30 1.00 20e-6   1.60 1.00 1e-6
    13.40 1.00 1e-6   4.60 0.30 1e-6    9.25 0.50 1e-6    3.00 2.00 1e-6
    11.20 2.00 1e-6   6.80 2.00 10e-6
} {
    lappend patterns [spot $position $width $level]
    lappend fitted [expr {$level <= 2e-6}]
}

# dim patterns turn their rectifiers on slowly
set front_dwells [lmap pattern $patterns {
    expr {[tcl::mathfunc::max {*}$pattern] <= 0.2e-6 ? 120e-6 : 60e-6}
}]
set front_stop [total $front_dwells]

set sources ""
for {set k 0} {$k < 16} {incr k} {
    set values [lmap pattern $patterns {lindex $pattern $k}]
    append sources "ipd$k pd$k vss [staircase $values $front_dwells]\n"
}

set vectors {}
for {set k 0} {$k < 16} {incr k} { lappend vectors "i(vdiff$k)" }
for {set k 0} {$k < 16} {incr k} { lappend vectors "i(vmean$k)" }
for {set k 0} {$k < 16} {incr k} { lappend vectors "v(pd$k)" }
lappend vectors i(vend_a) i(vend_b)

# With the trapezoidal rule the copies of a fully lit pixel alternate by
# about 1% from one time step to the next on slow_cold, which the readings
# would sample; Gear integration damps it.
set rows [block_run front "conveyors, core, line ends, divider inputs" front_half.spice \
    $sources $vectors $front_stop "0.2u $front_stop 0 0.5u" ".options method=gear"]
set conveyor_rows {}
set front_patterns {}
set fitted_patterns {}
set unfitted_patterns {}
foreach pattern $patterns {late early} [read_times $front_dwells] {
    set now [fit::sample $rows $late]
    set before [fit::sample $rows $early]
    set copies [lmap value [lrange $now 0 15] {expr {-$value}}]
    set means [lmap value [lrange $now 16 31] {expr {-$value}}]
    set cathodes [lrange $now 32 47]
    set mean_total [total $means]
    lassign [lrange $now 48 49] i_a i_b

    # The difference port of a pixel below the mean also carries its clamp
    # current, so only copies well above the pattern's mean fit the conveyor.
    foreach current $pattern copy $copies mean $means cathode $cathodes {
        if {$current > 0 && $current <= 5e-6 && $copy > 1.5*$mean_total/16.0} {
            lappend conveyor_rows [list $current $cathode $copy $mean]
        }
    }
    set entry [list $copies $mean_total $i_a $i_b]
    lappend front_patterns $entry
    if {[lindex $fitted [llength $front_patterns]-1]} {
        lappend fitted_patterns $entry
    } else {
        lappend unfitted_patterns $entry
    }
    set moved 0.0
    foreach a [lrange $now 48 49] b [lrange $before 48 49] {
        set moved [expr {$moved + abs($a - $b)}]
    }
    if {$moved > 2e-3*($i_a + $i_b) + 100e-12} { fail "front: the end currents of pattern [llength $front_patterns] still moved by [format %.3g $moved] A in the last 3 us of its dwell" }
}

# ---------------------------------------------------------------------------
# Run 2: divider, op amps and scale over ratio and sum
# ---------------------------------------------------------------------------

set points {}
# Below 0.15 uA of sum the divider's leakage at 105 C takes over (0.43 for
# a ratio of 0.5 at 0.05 uA on fast_hot), which the model does not hold.
# At k = 4/3 a 10 uA spot of width 2.00 puts 19.4 uA on the line, so the
# sums reach 20 uA.
foreach sum {0.15e-6 0.4e-6 1e-6 3e-6 10e-6 20e-6} {
    set shares {0.03 0.1 0.25 0.5 0.75 0.9 0.97}
    if {$sum < 0.4e-6} { set shares {0.1 0.25 0.5 0.75 0.9} }
    foreach share $shares {
        lappend points [list [expr {$sum*(1 - $share)}] [expr {$sum*$share}]]
    }
}
# The divider's 300 um^2 input nodes need 60 us below 60 nA on an input.
set back_dwells [lmap point $points {
    expr {min([lindex $point 0], [lindex $point 1]) < 60e-9 ? 60e-6 : 20e-6}
}]
set back_stop [total $back_dwells]

set sources "iend_a vdd in_a [staircase [lmap point $points {lindex $point 0}] $back_dwells]
iend_b vdd in_b [staircase [lmap point $points {lindex $point 1}] $back_dwells]"
set rows [block_run back "divider, op amps and scale" back_half.spice \
    $sources {v(vout) v(vref)} $back_stop "0.2u $back_stop 0 0.5u"]
set divider_points {}
foreach point $points {late early} [read_times $back_dwells] {
    lassign [fit::sample $rows $late] vout vref
    lassign [fit::sample $rows $early] vout_before vref_before
    set ratio [expr {$vout/$vref}]
    if {abs($ratio - $vout_before/$vref_before) > 2e-4} { fail "back: the ratio still moved at $point" }
    lappend divider_points [list {*}$point $ratio]
}

# ---------------------------------------------------------------------------
# Run 3: steps of the end currents at two sums
# ---------------------------------------------------------------------------

# The first level of each sum only settles; the two steps after it are timed.
set steps {}
set timed {}
foreach sum {0.15e-6 1.5e-6} {
    foreach share {0.25 0.75 0.25} flag {0 1 1} {
        lappend steps [list [expr {$sum*(1 - $share)}] [expr {$sum*$share}]]
        lappend timed $flag
    }
}
set step_dwells [lrepeat [llength $steps] 40e-6]
set step_stop [total $step_dwells]
set sources "iend_a vdd in_a [staircase [lmap step $steps {lindex $step 0}] $step_dwells]
iend_b vdd in_b [staircase [lmap step $steps {lindex $step 1}] $step_dwells]"
set rows [block_run steps "end-current steps" back_half.spice \
    $sources {v(vout) v(vref)} $step_stop "20n $step_stop 0 50n"]
set settle_steps {}
set start 0.0
foreach step $steps dwell $step_dwells flag $timed {
    set stop [expr {$start + $dwell}]
    if {$flag} {
        set times {}
        set values {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $start && $time <= $stop} {
                lappend times $time
                lappend values [expr {[lindex $row 1]/[lindex $row 2]}]
            }
        }
        if {[catch {fit::time_constant $times $values $start} tau]} { fail "steps: $tau" }
        lappend settle_steps [list [expr {min([lindex $step 0], [lindex $step 1])}] $tau]
    }
    set start $stop
}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

if {[catch {
    set parameters [fit::conveyor $conveyor_rows]
    set parameters [dict merge $parameters [fit::front $fitted_patterns]]
    set parameters [dict merge $parameters [fit::divider $divider_points]]
    set parameters [dict merge $parameters [fit::settle $settle_steps]]
} message]} {
    fail "fit: $message"
}

set handle [open [file join $dir model_parameters.spice] w]
puts $handle "* model_parameters.spice  fitted at $corner by scripts/model_bench.tcl (generated)"
dict for {name value} $parameters {
    puts $handle [format ".param %-22s = %.9g" $name $value]
}
close $handle

# model's reading error of the end split on the patterns left out of the fit
set unfitted 0.0
foreach pattern $unfitted_patterns {
    lassign $pattern copies mean_total i_a i_b
    lassign [fit::front_predict $parameters $pattern] model_a model_b
    set error [expr {abs(16.0*($model_b/($model_a + $model_b) - $i_b/($i_a + $i_b)))}]
    if {$error > $unfitted} { set unfitted $error }
}

# ---------------------------------------------------------------------------
# Position staircases: model at widths 1.00 and 2.00, transistors at 1.00
# ---------------------------------------------------------------------------

set positions {}
for {set k 0} {$k < 49} {incr k} { lappend positions [expr {1.5 + 0.25*$k}] }
set sweep_dwells [lrepeat 49 16e-6]
set sweep_stop [total $sweep_dwells]

proc sweep_deck {name title body width {load ""}} {
    global root vdd temp sweep_stop
    return "* $title
$body
.include $root/benches/photodiode.spice
.include $root/benches/harness.spice
.include $root/benches/staircase.spice
.param vdd=$vdd width=$width
.temp $temp
vsup  vsup  0 {vdd}
vlvl  level 0 1.0
.control
$load
save v(vout) v(vref)
tran 0.2u $sweep_stop 0 0.5u
wrdata $name.txt v(vout) v(vref)
.endc
.end"
}

proc readings {name} {
    global sweep_dwells sweep_stop
    set rows [read_run $name 2 $sweep_stop]
    set values {}
    foreach {late early} [read_times $sweep_dwells] {
        lassign [fit::sample $rows $late] vout vref
        lassign [fit::sample $rows $early] vout_before vref_before
        set reading [expr {16.0*$vout/$vref - 0.5}]
        if {abs($reading - (16.0*$vout_before/$vref_before - 0.5)) > 0.003} { fail "$name: a point moved more than 0.003 pitch in the last 3 us of its dwell" }
        lappend values $reading
    }
    return $values
}

# One compile of the model, for a generic CPU: OpenVAF's default is the
# host's own instruction set.
set osdi [file join $dir spot_front.osdi]
if {[catch {exec openvaf --deny warnings --target_cpu generic [file join $root model spot_front.va] --output $osdi 2>@1} message] || ![file exists $osdi]} {
    fail "openvaf: $message"
}

set model_body ".include [file join $dir model_parameters.spice]
.include $root/model/spot_front.spice"
set load "pre_osdi $osdi"

run_deck model_w100 [sweep_deck model_w100 "model sweep, width 1.00" $model_body 1.00 $load]
set model_w100 [readings model_w100]
run_deck model_w200 [sweep_deck model_w200 "model sweep, width 2.00" $model_body 2.00 $load]
set model_w200 [readings model_w200]
run_deck transistors_w100 [sweep_deck transistors_w100 "transistor sweep, width 1.00" ".include $header
.include $netlist
.include $root/circuits/front.spice" 1.00]
set transistors_w100 [readings transistors_w100]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

if {[catch {
    lassign [fit::largest_difference $positions $model_w100 $transistors_w100 1.50 13.50] agreement agreement_at
    lassign [fit::largest_error $positions $model_w200 2.50 12.50] stretch stretch_at
} message]} {
    fail "figures: $message"
}

set handle [open [file join $dir model_sweep.txt] w]
foreach x $positions a $model_w100 b $transistors_w100 c $model_w200 {
    puts $handle [format "%6.2f %10.5f %10.5f %10.5f" $x $a $b $c]
}
close $handle

puts [format "agreement_pitch = %.5f" $agreement]
puts [format "error_w200_pitch = %.5f" $stretch]
puts [format "unfitted_split_pitch = %.4f" $unfitted]
puts [format "mean_path_gain = %.5f" [expr {[dict get $parameters mean_gain]*[dict get $parameters mean_copy_ratio]}]]
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts "model $corner: agreement largest at x = $agreement_at, width-2.00 error largest at x = $stretch_at"
