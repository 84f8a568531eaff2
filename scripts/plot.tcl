#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot.tcl  reading error against position, drawn by gnuplot
# ---------------------------------------------------------------------------
#
# tclsh scripts/plot.tcl OUT.png LABEL=FILE [LABEL=FILE ...]
#
# Each FILE holds the "x x_est" columns that the peak bench writes. The
# error x_est - x is drawn against x, one line a file, with LABEL in the
# legend. A missing or garbled file stops the plot with exit 1.

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: plot.tcl OUT.png LABEL=FILE ..." }
set output [lindex $argv 0]
set work [file join build plot]
file mkdir $work

# ------------------------------------------------------------------ data
set curves {}
set index 0
foreach pair [lrange $argv 1 end] {
    if {![regexp {^([^=]+)=(.+)$} $pair -> label path]} { fail "not LABEL=FILE: $pair" }
    if {![file readable $path]} { fail "no sweep file $path" }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        lassign $fields x xest
        if {![string is double -strict $x] || ![string is double -strict $xest]} {
            close $handle
            fail "$path: not numeric: $line"
        }
        lappend rows "$x [expr {$xest - $x}]"
    }
    close $handle
    if {[llength $rows] == 0} { fail "$path holds no rows" }
    set data [file join $work curve$index.dat]
    set handle [open $data w]
    puts $handle [join $rows \n]
    close $handle
    lappend curves "'$data' using 1:2 with linespoints pointtype 7 pointsize 0.5 title '$label'"
    incr index
}

# ------------------------------------------------------------------ plot
set script [file join $work error.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 720,400 font 'sans,10'
set output '$output'
set xlabel 'spot position x (pitch)'
set ylabel 'reading error (pitch)'
set xrange \[1.5:13.5\]
set xtics 1
set grid
set key outside right top
set arrow from 1.5,0.15 to 13.5,0.15 nohead dashtype 2 linecolor 'gray40'
set arrow from 1.5,-0.15 to 13.5,-0.15 nohead dashtype 2 linecolor 'gray40'
plot [join $curves {, }]"
close $handle
if {[catch {exec gnuplot $script 2>@1} message]} { fail "gnuplot: $message" }
