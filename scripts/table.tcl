#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# table.tcl  position transfer and error table from a sweep
# ---------------------------------------------------------------------------

# Reads the wrdata file of a position sweep (pairs of columns: x, then
# x_est for every saved vector) and prints the transfer table with the
# largest error over 1.50 to 13.50 and over 2.00 to 13.00. Exits 1 on a
# missing, short or garbled file rather than print a figure.

proc fail {message} {
    puts stderr "table: $message"
    exit 1
}

# ------------------------------------------------------------------ reading
proc read_sweep {path} {
    if {![file readable $path]} { fail "no sweep file $path" }
    set handle [open $path]
    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} { close $handle; fail "line $number has [llength $fields] columns" }
        lassign $fields x xest
        if {![string is double -strict $x] || ![string is double -strict $xest]} {
            close $handle
            fail "line $number is not numeric: $line"
        }
        lappend rows [list $x $xest]
    }
    close $handle
    if {[llength $rows] == 0} { fail "$path holds no rows" }
    return $rows
}

# ------------------------------------------------------------------ figures
# Largest |x_est - x| for x in [low, high]; an empty range is an error.
proc worst_error {rows low high} {
    set worst -1.0
    set place {}
    foreach row $rows {
        lassign $row x xest
        if {$x < $low - 1e-9 || $x > $high + 1e-9} continue
        set error [expr {abs($xest - $x)}]
        if {$error > $worst} {
            set worst $error
            set place $x
        }
    }
    if {$worst < 0} { fail "no point between $low and $high" }
    return [list $worst $place]
}

# The sweep must reach both ends of the inner 12 pixels.
proc check_span {rows} {
    set xs [lmap row $rows {lindex $row 0}]
    set first [tcl::mathfunc::min {*}$xs]
    set last [tcl::mathfunc::max {*}$xs]
    if {$first > 1.50 + 1e-6 || $last < 13.50 - 1e-6} {
        fail "the sweep spans $first to $last, not 1.50 to 13.50"
    }
}

# --------------------------------------------------------------------- main
if {[llength $argv] != 1} { fail "usage: table.tcl SWEEP_FILE" }
set rows [read_sweep [lindex $argv 0]]
check_span $rows

puts [format "%8s  %8s  %8s" x x_est error]
foreach row $rows {
    lassign $row x xest
    puts [format "%8.2f  %8.3f  %+8.3f" $x $xest [expr {$xest - $x}]]
}
lassign [worst_error $rows 1.50 13.50] worst place
lassign [worst_error $rows 2.00 13.00] centre centre_place
puts [format "error_pitch = %.4f (at x = %.2f, inner 12 pixels)" $worst $place]
puts [format "centre_error_pitch = %.4f (at x = %.2f, 2.00 to 13.00)" $centre $centre_place]
