# ---------------------------------------------------------------------------
# plot.tcl  line plot of sweep files into a small PNG
# ---------------------------------------------------------------------------
#
# tclsh scripts/plot.tcl OUT.png YMIN YMAX YSTEP FILE [FILE ...]
#
# Each FILE holds wrdata columns "x xest" from the peak bench. The plot
# shows the reading error xest - x against x from 1.50 to 13.50, one colour
# a file, with grid lines every pitch in x and every YSTEP in y. Tick labels
# are drawn in a built-in 3x5 digit font; axis titles go in the caption.

# ------------------------------------------------------------------ canvas

set width  640
set height 360
set left   48
set right  12
set top    12
set bottom 28

proc canvas_new {} {
    global width height pixels
    set white [binary format c3 {255 255 255}]
    set pixels [lrepeat $height [string repeat $white $width]]
}

proc dot {x y colour} {
    global width height pixels
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} return
    set row [lindex $pixels $y]
    set row [string replace $row [expr {3*$x}] [expr {3*$x + 2}] $colour]
    lset pixels $y $row
}

proc line {x0 y0 x1 y1 colour} {
    set steps [expr {int(max(abs($x1 - $x0), abs($y1 - $y0))) + 1}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {double($i)/$steps}]
        dot [expr {$x0 + $t*($x1 - $x0)}] [expr {$y0 + $t*($y1 - $y0)}] $colour
    }
}

# 3x5 glyphs, rows top to bottom, three bits a row
array set glyph {
    0 {7 5 5 5 7}  1 {2 6 2 2 7}  2 {7 1 7 4 7}  3 {7 1 7 1 7}
    4 {5 5 7 1 1}  5 {7 4 7 1 7}  6 {7 4 7 5 7}  7 {7 1 1 1 1}
    8 {7 5 7 5 7}  9 {7 5 7 1 7}  . {0 0 0 0 2}  - {0 0 7 0 0}
}

proc label {x y text colour} {
    global glyph
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    foreach char [split $text ""] {
        set row 0
        foreach bits $glyph($char) {
            for {set column 0} {$column < 3} {incr column} {
                if {$bits & (4 >> $column)} {
                    dot [expr {$x + $column}] [expr {$y + $row}] $colour
                }
            }
            incr row
        }
        incr x 4
    }
}

# ------------------------------------------------------------------ PNG

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc png_write {path} {
    global width height pixels
    set raw ""
    foreach row $pixels {
        append raw [binary format c 0] $row
    }
    set header [binary format IIccccc $width $height 8 2 0 0 0]
    set out [open $path wb]
    puts -nonewline $out [binary format c8 {137 80 78 71 13 10 26 10}]
    puts -nonewline $out [chunk IHDR $header]
    puts -nonewline $out [chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $out [chunk IEND ""]
    close $out
}

# ------------------------------------------------------------------ data

proc read_sweep {path} {
    if {![file readable $path]} {
        error "plot: cannot read $path"
    }
    set points {}
    set handle [open $path]
    foreach text [split [read $handle] \n] {
        if {[string trim $text] eq ""} continue
        if {[llength $text] < 2 || ![string is double -strict [lindex $text 0]]
            || ![string is double -strict [lindex $text 1]]} {
            close $handle
            error "plot: unreadable line in $path: $text"
        }
        lappend points [lindex $text 0] [lindex $text 1]
    }
    close $handle
    if {[llength $points] < 4} {
        error "plot: $path holds fewer than two points"
    }
    return $points
}

# ------------------------------------------------------------------ main

if {[llength $argv] < 5} {
    puts stderr "usage: tclsh plot.tcl OUT.png YMIN YMAX YSTEP FILE ..."
    exit 2
}
lassign $argv output ymin ymax ystep
set files [lrange $argv 4 end]

set xmin 1.5
set xmax 13.5
proc px {x} {
    global left right width xmin xmax
    expr {$left + ($x - $xmin)/($xmax - $xmin)*($width - $left - $right - 1)}
}
proc py {y} {
    global top bottom height ymin ymax
    expr {$height - $bottom - 1 - ($y - $ymin)/($ymax - $ymin)*($height - $top - $bottom - 1)}
}

canvas_new
set grey  [binary format c3 {215 215 215}]
set black [binary format c3 {0 0 0}]
set colours [list [binary format c3 {31 119 180}] [binary format c3 {214 39 40}] \
                  [binary format c3 {44 160 44}] [binary format c3 {148 103 189}]]

# grid and tick labels
for {set x 2} {$x <= 13} {incr x} {
    line [px $x] [py $ymin] [px $x] [py $ymax] $grey
    label [expr {[px $x] - 4}] [expr {[py $ymin] + 6}] $x $black
}
set count [expr {int(round(($ymax - $ymin)/$ystep))}]
for {set i 0} {$i <= $count} {incr i} {
    set y [expr {$ymin + $i*$ystep}]
    line [px $xmin] [py $y] [px $xmax] [py $y] $grey
    label 6 [expr {[py $y] - 2}] [format %.2f $y] $black
}
line [px $xmin] [py 0] [px $xmax] [py 0] $black
line [px $xmin] [py $ymin] [px $xmin] [py $ymax] $black

# one trace a file
set index 0
foreach path $files {
    set colour [lindex $colours [expr {$index % [llength $colours]}]]
    set previous {}
    foreach {x xest} [read_sweep $path] {
        set y [expr {max($ymin, min($ymax, $xest - $x))}]
        if {$previous ne ""} {
            lassign $previous x0 y0
            line [px $x0] [py $y0] [px $x] [py $y] $colour
            line [px $x0] [expr {[py $y0] + 1}] [px $x] [expr {[py $y] + 1}] $colour
        }
        set previous [list $x $y]
    }
    incr index
}

png_write $output
puts "plot: wrote $output"
