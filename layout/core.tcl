# ---------------------------------------------------------------------------
# core.tcl  spot_core drawn from the kit's device generators
# ---------------------------------------------------------------------------

# Device sizes in um, as in circuits/subtractor.spice, rectifier.spice and
# line.spice
set sub_w      4.0
set sub_l      4.0
set rect_w     4.0
set rect_l     4.0
set casc_w     4.0
set casc_l     1.0
set line_w     1.73
set line_half  20.94
set line_full  43.13

set out_gds    build/layout/spot_core.gds

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc on_grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc at {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# via1, and via1 under via2 for a metal3 landing
proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via12 {x y} {
    via1 $x $y
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc place {cell x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc pin {name layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Tap strip on the centre line from (x0, y0) to (x1, y1), horizontal or
# vertical: diffusion, licon, li, mcon and metal1. Contacts stop 0.5 um
# short of each end to stay clear of the strip that crosses there.
proc tap_strip {diff contact x0 y0 x1 y1} {
    rect $diff [expr {$x0 - 0.205}] [expr {$y0 - 0.205}] [expr {$x1 + 0.205}] [expr {$y1 + 0.205}]
    rect li    [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect m1    [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    if {$x1 > $x0} {
        set cut [list [expr {$x0 + 0.5}] [expr {$y0 - 0.085}] [expr {$x1 - 0.5}] [expr {$y1 + 0.085}]]
    } else {
        set cut [list [expr {$x0 - 0.085}] [expr {$y0 + 0.5}] [expr {$x1 + 0.085}] [expr {$y1 - 0.5}]]
    }
    rect $contact {*}$cut
    rect viali    {*}$cut
}

proc tap_ring {diff contact x0 y0 x1 y1} {
    tap_strip $diff $contact $x0 $y0 $x1 $y0
    tap_strip $diff $contact $x0 $y1 $x1 $y1
    tap_strip $diff $contact $x0 $y0 $x0 $y1
    tap_strip $diff $contact $x1 $y0 $x1 $y1
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

# One finger each, poly contacts at both ends of the gate. The generator
# puts the source and drain strips at x = -/+ (l/2 + 0.145) and the gate
# bars at y = -/+ (w/2 + 0.32).
proc pfet {model w l} {
    return [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 topc 1 botc 1]
}

cellname create spot_core
load spot_core

set sub_cell   [pfet sky130_fd_pr__pfet_01v8     $sub_w  $sub_l]
set rect_cell  [pfet sky130_fd_pr__pfet_01v8     $rect_w $rect_l]
set casc_cell  [pfet sky130_fd_pr__pfet_01v8_lvt $casc_w $casc_l]
set full_cell  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
                    w $line_w l $line_full guard 0]
set half_cell  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
                    w $line_w l $line_half guard 0]
load spot_core

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Columns k = 0..15 carry pixel k through the subtractor and its rectifier;
# columns -1 and 16 hold the dummies. Rows from the bottom: subtractor rows
# 0 and 1, an n-tap row, lower cascodes, rectifier rows A and B, upper
# cascodes, then the line.
set pitch  [expr {max($sub_l, $rect_l) + 1.4}]
proc column {k} { return [expr {$k * $::pitch}] }

set y_sub0   0.0
set y_sub1   [expr {$y_sub0 + $sub_w + 1.4}]
set y_low    [expr {$y_sub1 + $sub_w / 2 + $casc_w / 2 + 2.4}]
set y_tap    [expr {($y_sub1 + $sub_w / 2 + $y_low - $casc_w / 2) / 2}]
set y_rowa   [expr {$y_low + $casc_w / 2 + $rect_w / 2 + 1.4}]
set y_rowb   [expr {$y_rowa + $rect_w + 1.4}]
set y_high   [expr {$y_rowb + $rect_w / 2 + $casc_w / 2 + 1.4}]

# metal3 columns: diff k left of centre, tap k over the cascode drain
set spine_x  [expr {-(min($sub_l, $rect_l) / 2 - 0.7)}]
set tap_x    [expr {$casc_l / 2 + 0.145}]

# Geometry of one device, relative to its centre
proc strip_x {l side} { return [expr {$side * ($l / 2 + 0.145)}] }
proc bar_y {w side}   { return [expr {$side * ($w / 2 + 0.32)}] }

# Strap the drain strip (side +1) or source strip (side -1) to one gate bar
proc strap {x y w l side bar} {
    set inner [expr {$x + $side * ($l / 2 - 0.1)}]
    set outer [expr {$x + $side * ($l / 2 + 0.26)}]
    rect m1 $inner [expr {$y + $bar * ($w / 2 - 0.1)}] $outer [expr {$y + $bar * ($w / 2 + 0.435)}]
}

# Dummy: source, drain and gate joined over the top bar, then metal1 out
# to the n-tap ring on the side given
proc dummy {cell x y w l side ring_x} {
    place $cell $x $y
    rect m1 [expr {$x - $l / 2 - 0.26}] [expr {$y + $w / 2 - 0.1}] \
            [expr {$x + $l / 2 + 0.26}] [expr {$y + $w / 2 + 0.435}]
    set edge [expr {$x + $side * ($l / 2 + 0.26)}]
    rect m1 $edge [expr {$y - 0.15}] $ring_x [expr {$y + 0.15}]
}

# n-tap ring centre lines around the transistors
set ring_left   [expr {[column -1] - max($sub_l, $rect_l) / 2 - 1.2}]
set ring_right  [expr {[column 16] + max($sub_l, $rect_l) / 2 + 1.2}]
set ring_bottom [expr {$y_sub0 - $sub_w / 2 - 1.3}]
set ring_top    [expr {$y_high + $casc_w / 2 + 1.3}]

# ---------------------------------------------------------------------------
# Subtractor
# ---------------------------------------------------------------------------

# Common centroid on two rows: the sixteen mean diode units sit on a
# checkerboard, and output k sits in column k, in row 0 for odd k and row 1
# for even k, so outputs k and 15-k are point-symmetric about the centre.
set vdd_tracks {}
foreach row {0 1} y [list $y_sub0 $y_sub1] {
    set bus_side [expr {$row == 0 ? 1 : -1}]
    set vdd_y    [expr {$y - $bus_side * $sub_w / 4}]
    set jog_y    [expr {$y + $bus_side * $sub_w / 4}]
    lappend vdd_tracks $vdd_y

    dummy $sub_cell [column -1] $y $sub_w $sub_l -1 $ring_left
    dummy $sub_cell [column 16] $y $sub_w $sub_l  1 $ring_right

    for {set k 0} {$k < 16} {incr k} {
        set x [column $k]
        place $sub_cell $x $y
        via1 [expr {$x + [strip_x $sub_l -1]}] $vdd_y
        set output [expr {($k % 2 == 1) == ($row == 0)}]
        if {$output} {
            set drain [expr {$x + [strip_x $sub_l 1]}]
            via1 $drain $jog_y
            rect m2 [expr {$x + $spine_x - 0.14}] [expr {$jog_y - 0.13}] $drain [expr {$jog_y + 0.13}]
            via12 [expr {$x + $spine_x}] $jog_y
            set spine_start($k) $jog_y
        } else {
            strap $x $y $sub_w $sub_l 1 $bus_side
        }
    }
}

# mean bus: the facing gate bars of rows 0 and 1, joined
set mean_x0 [expr {[column 0] - $sub_l / 2 + 0.02}]
set mean_x1 [expr {[column 15] + $sub_l / 2 - 0.02}]
set mean_y0 [expr {$y_sub0 + $sub_w / 2 + 0.205}]
set mean_y1 [expr {$y_sub1 - $sub_w / 2 - 0.205}]
rect m1 $mean_x0 $mean_y0 $mean_x1 $mean_y1

# ---------------------------------------------------------------------------
# Rectifiers
# ---------------------------------------------------------------------------

# Each column holds its pixel's diode and output (rows A and B) with their
# cascodes (lower and upper rows). Even pixels have the diode in row A and
# odd pixels in row B, so the pairs interdigitate along both rows.
foreach y [list $y_rowa $y_rowb] side {1 -1} {
    lappend vdd_tracks [expr {$y + $side * $rect_w / 4}]
    dummy $rect_cell [column -1] $y $rect_w $rect_l -1 $ring_left
    dummy $rect_cell [column 16] $y $rect_w $rect_l  1 $ring_right
}
foreach y [list $y_low $y_high] {
    dummy $casc_cell [column -1] $y $casc_w $casc_l -1 $ring_left
    dummy $casc_cell [column 16] $y $casc_w $casc_l  1 $ring_right
}

set casc_bar  [expr {$casc_l / 2 - 0.02}]
set rect_bar  [expr {$rect_l / 2 - 0.02}]
for {set k 0} {$k < 16} {incr k} {
    set x [column $k]
    foreach y [list $y_low $y_rowa $y_rowb $y_high] cell [list $casc_cell $rect_cell $rect_cell $casc_cell] {
        place $cell $x $y
    }
    via1 [expr {$x + [strip_x $rect_l -1]}] [expr {$y_rowa + $rect_w / 4}]
    via1 [expr {$x + [strip_x $rect_l -1]}] [expr {$y_rowb - $rect_w / 4}]

    # gate bars of the column joined: lower cascode to A, A to B, B to upper
    rect m1 [expr {$x - $casc_bar}] [expr {$y_low + $casc_w / 2 + 0.205}] \
            [expr {$x + $casc_bar}] [expr {$y_rowa - $rect_w / 2 - 0.205}]
    rect m1 [expr {$x - $rect_bar}] [expr {$y_rowa + $rect_w / 2 + 0.205}] \
            [expr {$x + $rect_bar}] [expr {$y_rowb - $rect_w / 2 - 0.205}]
    rect m1 [expr {$x - $casc_bar}] [expr {$y_rowb + $rect_w / 2 + 0.205}] \
            [expr {$x + $casc_bar}] [expr {$y_high - $casc_w / 2 - 0.205}]

    # diff k in metal3, from the subtractor output up to row A's lower bar
    set land_y [expr {$y_rowa + [bar_y $rect_w -1]}]
    via12 [expr {$x + $spine_x}] $land_y
    rect m3 [expr {$x + $spine_x - 0.15}] $spine_start($k) [expr {$x + $spine_x + 0.15}] $land_y
    pin diff$k m3 [expr {$x + $spine_x - 0.15}] [expr {$spine_start($k) + 0.3}] \
                  [expr {$x + $spine_x + 0.15}] [expr {$spine_start($k) + 0.6}]

    # unit drains to cascode sources in metal2: row A down, row B up
    foreach unit_y [list $y_rowa $y_rowb] casc_y [list $y_low $y_high] side {-1 1} {
        set from_x [expr {$x + [strip_x $rect_l 1]}]
        set to_x   [expr {$x + [strip_x $casc_l -1]}]
        set from_y [expr {$unit_y + $side * $rect_w / 4}]
        set to_y   [expr {$casc_y - $side * $casc_w / 4}]
        via1 $from_x $from_y
        via1 $to_x $to_y
        rect m2 [expr {$from_x - 0.13}] $from_y [expr {$from_x + 0.13}] $to_y
        rect m2 $to_x [expr {$to_y - 0.13}] [expr {$from_x + 0.13}] [expr {$to_y + 0.13}]
    }

    # diode cascode strapped at the bar that faces the units; output
    # cascode drain is the tap
    set diode_y  [expr {$k % 2 == 0 ? $y_low : $y_high}]
    set output_y [expr {$k % 2 == 0 ? $y_high : $y_low}]
    strap $x $diode_y $casc_w $casc_l 1 [expr {$k % 2 == 0 ? 1 : -1}]
    set tap_start($k) [expr {$output_y + ($k % 2 == 0 ? 1 : -1) * $casc_w / 4}]
    via12 [expr {$x + $tap_x}] $tap_start($k)
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

foreach y $vdd_tracks {
    rect m2 [expr {$ring_left - 0.13}] [expr {$y - 0.15}] [expr {$ring_right + 0.13}] [expr {$y + 0.15}]
    via1 $ring_left $y
    via1 $ring_right $y
}
rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
           [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
tap_ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top

# Latch-up needs an n-tap within 15 um of every p-diffusion, so one more
# tap row crosses the well between the subtractor and the cascodes.
tap_strip nsd nsc $ring_left $y_tap $ring_right $y_tap

# ---------------------------------------------------------------------------
# Position line
# ---------------------------------------------------------------------------

# Strip i = 0..16 stands at x = (i - 0.5) pitch, so the junction of strips
# k and k+1 lies over column k. Strips -1 and 17 are dummies. The line is
# a serpentine: even taps join at the top, odd taps at the bottom. The
# generator draws a body 0.16 um shorter than l and a 2.16 um head at each
# end, with its metal1 centred 1.0825 um in from the end.
proc strip_x_at {i} { return [expr {($i - 0.5) * $::pitch}] }
set full_h   [expr {($line_full - 0.16) / 2 + 2.16}]
set half_h   [expr {($line_half - 0.16) / 2 + 2.16}]
set line_y   [expr {$ring_top + 3.0 + $full_h}]
set head_top [expr {$line_y + $full_h - 1.0825}]
set head_bot [expr {$line_y - $full_h + 1.0825}]

for {set i -1} {$i <= 17} {incr i} {
    set x [strip_x_at $i]
    if {$i == 0} {
        place $half_cell $x [expr {$line_y + $full_h - $half_h}]
    } elseif {$i == 16} {
        place $half_cell $x [expr {$line_y - $full_h + $half_h}]
    } else {
        place $full_cell $x $line_y
    }
}

for {set k 0} {$k < 16} {incr k} {
    set head [expr {$k % 2 == 0 ? $head_top : $head_bot}]
    rect m1 [expr {[strip_x_at $k] - 0.655}] [expr {$head - 1.0}] \
            [expr {[strip_x_at [expr {$k + 1}]] + 0.655}] [expr {$head + 1.0}]
    set x [expr {[column $k] + $tap_x}]
    via12 $x $head
    rect m3 [expr {$x - 0.15}] $tap_start($k) [expr {$x + 0.15}] $head
}

# ends of the line
set end_a_y [expr {$line_y + $full_h - 2 * $half_h + 1.0825}]
set end_b_y [expr {$line_y - $full_h + 2 * $half_h - 1.0825}]
pin end_a m1 [expr {[strip_x_at 0] - 0.5}] [expr {$end_a_y - 0.5}] [expr {[strip_x_at 0] + 0.5}] [expr {$end_a_y + 0.5}]
pin end_b m1 [expr {[strip_x_at 16] - 0.5}] [expr {$end_b_y - 0.5}] [expr {[strip_x_at 16] + 0.5}] [expr {$end_b_y + 0.5}]

# substrate ring around everything, the dummy strips tied to it
set sub_left   [expr {[strip_x_at -1] - 2.5}]
set sub_right  [expr {[strip_x_at 17] + 2.5}]
set sub_bottom [expr {$ring_bottom - 2.0}]
set sub_top    [expr {$line_y + $full_h + 2.0}]
tap_ring psd psc $sub_left $sub_bottom $sub_right $sub_top
foreach i {-1 17} ring_x [list $sub_left $sub_right] {
    foreach head [list $head_top $head_bot] {
        rect m1 [strip_x_at $i] [expr {$head - 0.5}] $ring_x [expr {$head + 0.5}]
    }
}

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------

pin mean m1 [expr {[column 7]}] $mean_y0 [expr {[column 8]}] $mean_y1
pin vdd  m1 [expr {$ring_left - 0.115}] [expr {$y_rowa - 0.5}] [expr {$ring_left + 0.115}] [expr {$y_rowa + 0.5}]
pin vss  m1 [expr {$sub_left - 0.115}] [expr {$line_y - 0.5}] [expr {$sub_left + 0.115}] [expr {$line_y + 0.5}]

select top cell
lassign [select bbox] x0 y0 x1 y1
puts [format "spot_core: %.2f x %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
