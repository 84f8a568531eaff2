#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_records.tcl  long records of the behavioural model
# ---------------------------------------------------------------------------
#
# tclsh scripts/model_records.tcl CORNER=FILE [CORNER=FILE ...]
#
# Each FILE holds the .param lines of one corner's model parameters. The
# transfer and light-level records use the first. Every run is a dc sweep in
# its own folder under build/records, and doc/records.rst is rewritten. A
# failed run is entered in the document, and the script then exits 1.

set root [file normalize [file join [file dirname [info script]] ..]]
set osdi $root/build/model/spot_front.osdi
set work $root/build/records
set document $root/doc/records.rst

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# ---------------------------------------------------------------- arguments
if {[llength $argv] == 0} { fail "usage: model_records.tcl CORNER=FILE ..." }
set corners {}
set files {}
foreach pair $argv {
    if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $pair -> corner path]} { fail "not CORNER=FILE: $pair" }
    if {[dict exists $files $corner]} { fail "corner $corner given twice" }
    set path [file normalize $path]
    if {![file readable $path]} { fail "no parameter file $path" }
    lappend corners $corner
    dict set files $corner $path
}
if {![file exists $osdi]} { fail "no $osdi (make model)" }
if {[file mtime $osdi] < [file mtime $root/model/spot_front.va]} {
    fail "$osdi is older than model/spot_front.va (make model)"
}
if {[auto_execok ngspice] eq ""} { fail "ngspice is not on PATH" }

# ------------------------------------------------------- corner conditions
# Temperature and supply of each named corner of the specification. The
# photodiode dark current follows the temperature; the model itself does
# not. A corner the specification does not name runs at 27 C and 1.80 V.
set handle [open $root/signoff/spot.limits.toml]
set limits [read $handle]
close $handle
set conditions {}
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $limits \x01] \x01] 1 end] {
    if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
        && [regexp -line {^temp\s*=\s*(-?[0-9.]+)} $block -> temp]
        && [regexp -line {^vdd\s*=\s*([0-9.]+)} $block -> vdd]} {
        dict set conditions $name [list $temp $vdd 1]
    }
}
proc conditions_of {corner} {
    global conditions
    if {[dict exists $conditions $corner]} { return [dict get $conditions $corner] }
    return {27 1.80 0}
}

# --------------------------------------------------------------------- runs
set failures {}

# Position sweep from 0 to 15 at 0.01 pitch. Returns the list of x, x_est
# pairs, or an empty list after entering the failure.
proc sweep {corner record width level} {
    global root osdi work files failures
    lassign [conditions_of $corner] temp vdd
    set folder [file join $work $corner $record]
    file delete -force $folder
    file mkdir $folder

    # Warm-started dc steps can stop short of the solution at the default
    # reltol (0.4 mV on V(vout) at 0.25 pitch steps), so it is tightened.
    set deck [file join $folder sweep.sp]
    set handle [open $deck w]
    puts $handle "* sweep.sp  model record $record at corner $corner, written by model_records.tcl
.include [dict get $files $corner]
.include $root/model/spot_front.spice
.include $root/benches/photodiode.spice
.include $root/benches/harness.spice

.options reltol=1e-6
.temp $temp
.param width=$width

vsup  vsup  0 $vdd
vlvl  level 0 $level
vpos  pos   0 0

.control
pre_osdi $osdi
set num_threads=1
dc vpos 0 15 0.01
let xest = 16*v(vout)/v(vref) - 0.5
wrdata sweep.txt xest
.endc
.end"
    close $handle

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b sweep.sp > ngspice.log 2>@1}]
    cd $here
    set reason ""
    if {$code != 0} {
        set reason "ngspice failed"
        set handle [open $folder/ngspice.log]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {error|undefined|unable} $line]} {
                set reason "ngspice failed: [string trim $line]"
                break
            }
        }
        close $handle
    } elseif {![file exists $folder/sweep.txt]} {
        set reason "no sweep file"
    } else {
        set handle [open $folder/sweep.txt]
        set pairs {}
        foreach line [split [read $handle] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} continue
            lassign $fields x xest
            if {![string is double -strict $x] || ![string is double -strict $xest]} {
                set reason "unparsed line '$line'"
                break
            }
            lappend pairs [format %.2f $x] $xest
        }
        close $handle
        if {$reason eq "" && [llength $pairs] != 2*1501} {
            set reason "[expr {[llength $pairs]/2}] points, not 1501"
        }
    }
    set place [string range $folder [string length $root/] end]
    if {$reason ne ""} {
        lappend failures [list $corner $record $reason $place]
        puts "model_records: $corner $record FAILED: $reason"
        return {}
    }
    puts "model_records: $corner $record"
    return $pairs
}

# Largest |x_est - x| for x in [low, high], with its place.
proc worst_error {pairs low high} {
    set worst -1.0
    set place 0
    foreach {x xest} $pairs {
        if {$x < $low - 1e-6 || $x > $high + 1e-6} continue
        set error [expr {abs($xest - $x)}]
        if {$error > $worst} {
            set worst $error
            set place $x
        }
    }
    list $worst $place
}

set widths {}
for {set step 2} {$step <= 30} {incr step} { lappend widths [format %.2f [expr {$step/10.0}]] }
set transfer_widths {0.20 0.30 0.50 1.00 2.00 3.00}
set levels {0.1 0.5 1 2 5 10 20}
set reference [lindex $corners 0]

# error against width at every corner, which holds the transfer record
set by_width {}
foreach corner $corners {
    foreach width $widths {
        dict set by_width $corner $width [sweep $corner width_$width $width 1.0]
    }
}

# light levels at width 1.00; 1 uA is already in hand
set by_level {}
foreach level $levels {
    if {$level == 1} {
        dict set by_level $level [dict get $by_width $reference 1.00]
    } else {
        dict set by_level $level [sweep $reference level_$level 1.00 $level]
    }
}

# --------------------------------------------------------------- document
proc cell {pairs low high} {
    if {[llength $pairs] == 0} { return "failed" }
    lassign [worst_error $pairs $low $high] worst place
    format "%.3f (%.2f)" $worst $place
}

# paragraph wrapped at 76 columns
proc wrap {paragraph} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    join $lines \n
}

proc table {headers rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headers] {
        set first 1
        foreach entry $row {
            lappend lines [expr {$first ? "   * - $entry" : "     - $entry"}]
            set first 0
        }
    }
    join $lines \n
}

set text {}
lappend text ".. Generated by scripts/model_records.tcl (make records) on\
[clock format [clock seconds] -format %Y-%m-%d]. Do not edit."
foreach corner $corners {
    lappend text ".. $corner: [string map [list $root/ {}] [dict get $files $corner]]"
}
lappend text "" \
    "=========================" \
    "elevon-spot model records" \
    "=========================" \
    "" \
    "1 Runs" \
    "======" \
    "" \
    [wrap "The records come from the behavioural model (model/spot_front.va) in the\
photodiode harness of the position benches (benches/harness.spice). Each\
record is a dc sweep of the spot position from 0 to 15 pitch at 0.01 pitch,\
solved to a relative tolerance of 1e-6. The peak pixel current is 1 uA\
unless stated. The parameter files and the conditions of each corner are\
listed below. The transfer and light-level records use the $reference\
parameters. A corner that the specification does not name runs at 27 C and\
1.80 V."] \
    ""
set rows {}
foreach corner $corners {
    lassign [conditions_of $corner] temp vdd known
    lappend rows [list $corner "[string map [list $root/ {}] [dict get $files $corner]]" \
        "$temp C" "[format %.2f $vdd] V" [expr {$known ? "specification" : "default"}]]
}
lappend text [table {Corner "Parameter file" Temperature Supply Conditions} $rows] ""

lappend text "2 Transfer against width" \
    "========================" \
    "" \
    [wrap "The largest reading error |x_est - x| at each width is given below in\
pitch, with the position where it occurs in parentheses."] \
    ""
set rows {}
foreach width $transfer_widths {
    set pairs [dict get $by_width $reference $width]
    lappend rows [list $width [cell $pairs 1.50 13.50] [cell $pairs 0 15]]
}
lappend text [table {Width "Error, x = 1.50 to 13.50" "Error, x = 0 to 15"} $rows] ""

lappend text "3 Transfer against light level" \
    "==============================" \
    "" \
    [wrap "The largest reading error at width 1.00 is given below for each peak\
pixel current."] \
    ""
set rows {}
foreach level $levels {
    set pairs [dict get $by_level $level]
    lappend rows [list $level [cell $pairs 1.50 13.50] [cell $pairs 0 15]]
}
lappend text [table {"Level (uA)" "Error, x = 1.50 to 13.50" "Error, x = 0 to 15"} $rows] ""

# spread of x_est at one x across the levels
set complete 1
set readings {}
foreach level $levels {
    set pairs [dict get $by_level $level]
    if {[llength $pairs] == 0} { set complete 0; continue }
    foreach {x xest} $pairs { dict lappend readings $x $xest }
}
if {$complete} {
    set spread -1.0
    set inner -1.0
    dict for {x values} $readings {
        set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$range > $spread} { set spread $range; set spread_place $x }
        if {$x >= 1.5 - 1e-6 && $x <= 13.5 + 1e-6 && $range > $inner} {
            set inner $range
            set inner_place $x
        }
    }
    lappend text [wrap [format "The largest spread of x_est at one position across the seven levels is\
%.4f pitch at x = %.2f, and %.4f pitch at x = %.2f within 1.50 to 13.50." \
        $spread $spread_place $inner $inner_place]] ""
} else {
    lappend text "The spread across the levels is not given, because a level failed." ""
}

lappend text "4 Error against width" \
    "=====================" \
    "" \
    [wrap "The largest reading error over x = 1.50 to 13.50 is given below in pitch\
for each width and corner, with its position in parentheses."] \
    ""
set rows {}
foreach width $widths {
    set row [list $width]
    foreach corner $corners { lappend row [cell [dict get $by_width $corner $width] 1.50 13.50] }
    lappend rows $row
}
lappend text [table [linsert $corners 0 Width] $rows] ""

lappend text "5 Failed runs" "=============" ""
if {[llength $failures] == 0} {
    lappend text "Every run completed."
} else {
    lappend text [wrap "The runs below gave no record. Their decks and logs are in the\
folders named."] ""
    lappend text [table {Corner Record Reason Folder} $failures]
}

set handle [open $document w]
puts $handle [join $text \n]
close $handle
puts "model_records: wrote [string map [list $root/ {}] $document]"
exit [expr {[llength $failures] > 0}]
