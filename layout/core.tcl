# ---------------------------------------------------------------------------
# core.tcl  spot_core drawn from the kit's device generators
# ---------------------------------------------------------------------------

# Device sizes in um, as in circuits/subtractor.spice, rectifier.spice and
# line.spice
set unit_w     2.0
set unit_l     4.0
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

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# vertical metal3 run
proc riser {x y0 y1} { rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }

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
# bars at y = -/+ (w/2 + 0.32). A res_high_po strip is l + 4.16 um long
# with its head metal centred 1.0825 um in from each end.
proc pfet {model w l} {
    return [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 topc 1 botc 1]
}

proc strip {l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $::line_w l $l guard 0]
}

cellname create spot_core
load spot_core

# The dummy strip fills the gap beside each half strip, 1.4 um from its end
# to keep the two resistor implants apart.
set strip_gap  1.4
set line_dummy [expr {$line_full - $line_half - 4.16 - $strip_gap}]

set unit_cell  [pfet sky130_fd_pr__pfet_01v8     $unit_w $unit_l]
set casc_cell  [pfet sky130_fd_pr__pfet_01v8_lvt $casc_w $casc_l]
set full_cell  [strip $line_full]
set half_cell  [strip $line_half]
set dummy_cell [strip $line_dummy]
load spot_core

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------

# Columns k = 0..15 carry pixel k, and columns -1 and 16 hold the dummies.
# From the bottom: four subtractor rows, an n-tap row, sixteen metal2 tracks
# that join each subtractor output's two halves, a second n-tap row, the
# six rectifier rows, a substrate tap row and the line.
set pitch [expr {$unit_l + 1.4}]
proc column {k} { return [expr {$k * $::pitch}] }

proc row_step {w0 w1} { return [expr {($w0 + $w1) / 2 + 1.4}] }

set y_sub {0.0}
for {set r 1} {$r < 4} {incr r} {
    lappend y_sub [expr {[lindex $y_sub end] + [row_step $unit_w $unit_w]}]
}
set y_tap_low   [expr {[lindex $y_sub 3] + $unit_w / 2 + 1.2}]
set track_pitch 0.7
proc track_y {k} { return [expr {$::y_tap_low + 1.0 + $k * $::track_pitch}] }
set y_tap_high  [expr {[track_y 15] + 1.0}]

# rectifier rows: diode cascode, diode, output, output, diode, output cascode
set rect_cells [list $casc_cell $unit_cell $unit_cell $unit_cell $unit_cell $casc_cell]
set rect_ws    [list $casc_w $unit_w $unit_w $unit_w $unit_w $casc_w]
set y_rect     [list [expr {$y_tap_high + 1.2 + $casc_w / 2}]]
for {set r 1} {$r < 6} {incr r} {
    lappend y_rect [expr {[lindex $y_rect end] + [row_step [lindex $rect_ws $r-1] [lindex $rect_ws $r]]}]
}

# metal3 columns of the subtractor: own output's half at spine_x, the
# partner's half at stub_x
set spine_x -1.2
set stub_x   0.6

# Geometry of one device, relative to its centre
proc strip_x {l side} { return [expr {$side * ($l / 2 + 0.145)}] }
proc bar_y {w side}   { return [expr {$side * ($w / 2 + 0.32)}] }

# Strap the drain strip (side +1) or source strip (side -1) to one gate bar
proc strap {x y w l side bar} {
    set inner [expr {$x + $side * ($l / 2 - 0.1)}]
    set outer [expr {$x + $side * ($l / 2 + 0.26)}]
    rect m1 $inner [expr {$y + $bar * ($w / 2 - 0.1)}] $outer [expr {$y + $bar * ($w / 2 + 0.435)}]
}

# Join the facing gate bars of two stacked devices
proc gate_join {x y0 w0 y1 w1 half} {
    rect m1 [expr {$x - $half}] [expr {$y0 + $w0 / 2 + 0.205}] [expr {$x + $half}] [expr {$y1 - $w1 / 2 - 0.205}]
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

# diff k lands on the lower gate bar of its rectifier's diode cascode
set land_y [expr {[lindex $y_rect 0] + [bar_y $casc_w -1]}]

# n-tap ring centre lines around the transistors
set ring_left   [expr {[column -1] - $unit_l / 2 - 1.2}]
set ring_right  [expr {[column 16] + $unit_l / 2 + 1.2}]
set ring_bottom [expr {[lindex $y_sub 0] - $unit_w / 2 - 1.3}]
set ring_top    [expr {[lindex $y_rect 5] + $casc_w / 2 + 1.3}]

# Every unit row has a metal2 vdd track 0.5 um below its centre, and its
# drains leave 0.5 um above it.
set vdd_tracks {}

# ---------------------------------------------------------------------------
# Subtractor
# ---------------------------------------------------------------------------

# Every unit is split into two 2/4 halves placed point-symmetric about the
# array centre, so each output and the mean diode share one centroid and a
# linear gradient in x or y cancels. Column c holds, from the bottom, one
# half of output c, two mean diode halves and one half of output 15 - c.
foreach y $y_sub { lappend vdd_tracks [expr {$y - 0.5}] }
foreach y $y_sub {
    dummy $unit_cell [column -1] $y $unit_w $unit_l -1 $ring_left
    dummy $unit_cell [column 16] $y $unit_w $unit_l  1 $ring_right
}

set drain_dx [strip_x $unit_l 1]
for {set c 0} {$c < 16} {incr c} {
    set x [column $c]
    foreach y $y_sub {
        place $unit_cell $x $y
        via1 [expr {$x + [strip_x $unit_l -1]}] [expr {$y - 0.5}]
    }

    # mean diode halves, drain to both gate bars
    foreach y [lrange $y_sub 1 2] {
        strap $x $y $unit_w $unit_l 1 1
        strap $x $y $unit_w $unit_l 1 -1
    }

    # output halves out to their metal3 columns
    foreach y [list [lindex $y_sub 0] [lindex $y_sub 3]] to_x [list $spine_x $stub_x] {
        set jog_y [expr {$y + 0.5}]
        via1 [expr {$x + $drain_dx}] $jog_y
        rect m2 [expr {$x + $to_x - 0.14}] [expr {$jog_y - 0.13}] [expr {$x + $drain_dx}] [expr {$jog_y + 0.13}]
        via2 [expr {$x + $to_x}] $jog_y
    }

    # diff c runs up to its rectifier, and the half of output 15 - c stops
    # at that output's track
    set partner [expr {15 - $c}]
    riser [expr {$x + $spine_x}] [expr {[lindex $y_sub 0] + 0.5}] $land_y
    riser [expr {$x + $stub_x}] [expr {[lindex $y_sub 3] + 0.5}] [track_y $partner]
    via2 [expr {$x + $stub_x}] [track_y $partner]
    via2 [expr {$x + $spine_x}] [track_y $c]
    rect m2 [expr {$x + $spine_x}] [expr {[track_y $c] - 0.15}] \
            [expr {[column $partner] + $stub_x}] [expr {[track_y $c] + 0.15}]
}

# mean bus: the facing gate bars of each pair of rows, joined
set mean_x0 [expr {[column 0] - $unit_l / 2 + 0.02}]
set mean_x1 [expr {[column 15] + $unit_l / 2 - 0.02}]
for {set r 0} {$r < 3} {incr r} {
    rect m1 $mean_x0 [expr {[lindex $y_sub $r] + $unit_w / 2 + 0.205}] \
            $mean_x1 [expr {[lindex $y_sub $r+1] - $unit_w / 2 - 0.205}]
}

# ---------------------------------------------------------------------------
# Rectifiers
# ---------------------------------------------------------------------------

# Diode and output are each split into two 2/4 halves stacked diode,
# output, output, diode, so both share the column's centre in y. The
# cascodes only hold the halves' drains, so each stays whole at a column
# end.
foreach y $y_rect cell $rect_cells w $rect_ws {
    set l [expr {$w == $casc_w ? $casc_l : $unit_l}]
    dummy $cell [column -1] $y $w $l -1 $ring_left
    dummy $cell [column 16] $y $w $l  1 $ring_right
}
foreach y [lrange $y_rect 1 4] { lappend vdd_tracks [expr {$y - 0.5}] }

# rectifier of one column
proc rectifier {x} {
    global y_rect rect_cells rect_ws unit_l casc_l casc_w spine_x land_y
    lassign $y_rect y_dcasc y_d0 y_o0 y_o1 y_d1 y_ocasc
    set unit_dx [strip_x $unit_l 1]
    set casc_dx [strip_x $casc_l 1]

    foreach y $y_rect cell $rect_cells { place $cell $x $y }
    for {set r 0} {$r < 5} {incr r} {
        gate_join $x [lindex $y_rect $r] [lindex $rect_ws $r] \
                     [lindex $y_rect $r+1] [lindex $rect_ws $r+1] [expr {$casc_l / 2 - 0.02}]
    }

    # diff lands on the diode cascode's lower bar, which is strapped to
    # its drain
    strap $x $y_dcasc $casc_w $casc_l -1 -1
    rect m1 [expr {$x + $spine_x - 0.18}] [expr {$land_y - 0.115}] $x [expr {$land_y + 0.115}]
    via12 [expr {$x + $spine_x}] $land_y

    # diode halves: source left, drain right into metal3 down to the cascode
    foreach y [list $y_d0 $y_d1] {
        via1  [expr {$x - $unit_dx}] [expr {$y - 0.5}]
        via12 [expr {$x + $unit_dx}] [expr {$y + 0.5}]
    }
    riser [expr {$x + $unit_dx}] [expr {$y_dcasc + 1.0}] [expr {$y_d1 + 0.5}]
    via2  [expr {$x + $unit_dx}] [expr {$y_dcasc + 1.0}]
    rect m2 [expr {$x + $casc_dx}] [expr {$y_dcasc + 0.87}] [expr {$x + $unit_dx}] [expr {$y_dcasc + 1.13}]
    via1  [expr {$x + $casc_dx}] [expr {$y_dcasc + 1.0}]

    # output halves: source right, drain left into metal3 up to the cascode
    foreach y [list $y_o0 $y_o1] {
        via1  [expr {$x + $unit_dx}] [expr {$y - 0.5}]
        via12 [expr {$x - $unit_dx}] [expr {$y + 0.5}]
    }
    riser [expr {$x - $unit_dx}] [expr {$y_o0 + 0.5}] [expr {$y_ocasc - 1.0}]
    via2  [expr {$x - $unit_dx}] [expr {$y_ocasc - 1.0}]
    rect m2 [expr {$x - $unit_dx}] [expr {$y_ocasc - 1.13}] [expr {$x - $casc_dx}] [expr {$y_ocasc - 0.87}]
    via1  [expr {$x - $casc_dx}] [expr {$y_ocasc - 1.0}]

    # tap leaves the output cascode's drain
    via12 [expr {$x + $casc_dx}] [expr {$y_ocasc + 1.0}]
}

# ---------------------------------------------------------------------------
# Position line
# ---------------------------------------------------------------------------

# Strip i = 0..16 stands at x = (i - 0.5) pitch and strips -1 and 17 are
# dummies. Every strip runs upward: its top joins a metal1 return over
# column k down to the foot of strip k + 1, and tap k meets that return at
# the foot. The half strips stand at the top (strip 0) and bottom (strip
# 16), with a dummy in the rest of their gap, so every tap sees the same
# wiring and the same neighbours.
proc strip_x_at {i} { return [expr {($i - 0.5) * $::pitch}] }
set full_h   [expr {($line_full - 0.16) / 2 + 2.16}]
set half_h   [expr {($line_half - 0.16) / 2 + 2.16}]
set dummy_h  [expr {($line_dummy - 0.16) / 2 + 2.16}]
set y_ptap   [expr {$ring_top + 2.0}]
set line_y   [expr {$y_ptap + 2.2 + $full_h}]
set line_top [expr {$line_y + $full_h}]
set line_bot [expr {$line_y - $full_h}]
set head_top [expr {$line_top - 1.0825}]
set head_bot [expr {$line_bot + 1.0825}]

proc line_column {x tap_y} {
    global head_top head_bot casc_l pitch
    set half_pitch [expr {$pitch / 2}]
    rect m1 [expr {$x - $half_pitch}] [expr {$head_top - 0.5}] [expr {$x + 0.2}] [expr {$head_top + 0.5}]
    rect m1 [expr {$x - 0.2}] [expr {$head_bot - 0.5}] [expr {$x + 0.2}] [expr {$head_top + 0.5}]
    rect m1 [expr {$x - 0.2}] [expr {$head_bot - 0.5}] [expr {$x + $half_pitch}] [expr {$head_bot + 0.5}]
    set tap_x [expr {$x + [strip_x $casc_l 1]}]
    via12 $tap_x $head_bot
    riser $tap_x $tap_y $head_bot
}

# Every pixel's column, rectifier to line return, is drawn alike so that
# every tap sees the same wiring and capacitance.
for {set k 0} {$k < 16} {incr k} {
    rectifier [column $k]
    line_column [column $k] [expr {[lindex $y_rect 5] + 1.0}]
}

for {set i -1} {$i <= 17} {incr i} {
    set x [strip_x_at $i]
    if {$i == 0} {
        place $half_cell  $x [expr {$line_top - $half_h}]
        place $dummy_cell $x [expr {$line_bot + $dummy_h}]
    } elseif {$i == 16} {
        place $half_cell  $x [expr {$line_bot + $half_h}]
        place $dummy_cell $x [expr {$line_top - $dummy_h}]
    } else {
        place $full_cell $x $line_y
    }
}

# ends of the line, at the inner heads of the half strips
set end_a_y [expr {$line_top - 2 * $half_h + 1.0825}]
set end_b_y [expr {$line_bot + 2 * $half_h - 1.0825}]
pin end_a m1 [expr {[strip_x_at 0] - 0.5}] [expr {$end_a_y - 0.5}] [expr {[strip_x_at 0] + 0.5}] [expr {$end_a_y + 0.5}]
pin end_b m1 [expr {[strip_x_at 16] - 0.5}] [expr {$end_b_y - 0.5}] [expr {[strip_x_at 16] + 0.5}] [expr {$end_b_y + 0.5}]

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

# Latch-up needs an n-tap within 15 um of every p-diffusion, so tap rows
# cross the well on both sides of the tracks.
tap_strip nsd nsc $ring_left $y_tap_low  $ring_right $y_tap_low
tap_strip nsd nsc $ring_left $y_tap_high $ring_right $y_tap_high

# substrate ring, and a substrate tap row between the well and the line
set sub_left   [expr {[strip_x_at -1] - 2.5}]
set sub_right  [expr {[strip_x_at 17] + 2.5}]
set sub_bottom [expr {$ring_bottom - 2.0}]
set sub_top    [expr {$line_top + 2.0}]
tap_ring psd psc $sub_left $sub_bottom $sub_right $sub_top
tap_strip psd psc $sub_left $y_ptap $sub_right $y_ptap

# Dummy strips to the substrate. The gap dummies return over columns -1
# and 16, as every tap's strip returns over its own column.
set dummy_a_top [expr {$line_bot + 2 * $dummy_h - 1.0825}]
set dummy_b_bot [expr {$line_top - 2 * $dummy_h + 1.0825}]
rect m1 $sub_left [expr {$head_top - 0.5}] [strip_x_at -1] [expr {$head_top + 0.5}]
rect m1 $sub_left [expr {$head_bot - 0.5}] [strip_x_at 0]  [expr {$head_bot + 0.5}]
rect m1 [expr {[column -1] - 0.2}] [expr {$head_bot - 0.5}] [expr {[column -1] + 0.2}] [expr {$dummy_a_top + 0.5}]
rect m1 [column -1] [expr {$dummy_a_top - 0.5}] [strip_x_at 0] [expr {$dummy_a_top + 0.5}]
rect m1 [strip_x_at 16] [expr {$head_top - 0.5}] $sub_right [expr {$head_top + 0.5}]
rect m1 [strip_x_at 17] [expr {$head_bot - 0.5}] $sub_right [expr {$head_bot + 0.5}]
rect m1 [expr {[column 16] - 0.2}] [expr {$dummy_b_bot - 0.5}] [expr {[column 16] + 0.2}] [expr {$head_top + 0.5}]
rect m1 [strip_x_at 16] [expr {$dummy_b_bot - 0.5}] [column 16] [expr {$dummy_b_bot + 0.5}]

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------

for {set k 0} {$k < 16} {incr k} {
    set x [expr {[column $k] + $spine_x}]
    pin diff$k m3 [expr {$x - 0.15}] [expr {[track_y 15] + 0.4}] [expr {$x + 0.15}] [expr {[track_y 15] + 0.7}]
}
set mean_y [expr {[lindex $y_sub 1] + [row_step $unit_w $unit_w] / 2}]
pin mean m1 [column 7] [expr {$mean_y - 0.1}] [column 8] [expr {$mean_y + 0.1}]
pin vdd  m1 [expr {$ring_left - 0.115}] [expr {$y_tap_high + 1.0}] [expr {$ring_left + 0.115}] [expr {$y_tap_high + 2.0}]
pin vss  m1 [expr {$sub_left - 0.115}] [expr {$line_y - 0.5}] [expr {$sub_left + 0.115}] [expr {$line_y + 0.5}]

select top cell
lassign [select bbox] x0 y0 x1 y1
puts [format "spot_core: %.2f x %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
