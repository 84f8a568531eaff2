# ---------------------------------------------------------------------------
# model_fit.tcl  tests of the model parameter fits
# ---------------------------------------------------------------------------

source [file join $root scripts model_fit.tcl]

namespace eval fit_test {
    variable folder [file join $::work model_fit]
    file mkdir $folder

    variable front_truth {
        mean_gain  0.98  rect_gain  1.02  rect_knee  3e-9
        rect_leak  2e-10 end_ratio  0.05  end_offset 4e-10
    }
    variable divider_truth {
        ratio_gain   0.96  ratio_gain_slope  -0.01  ratio_gain_curvature 0.003
        ratio_offset 0.01  output_scale      0.995  output_offset        0.002
    }

    # Exact data must give back every parameter within 1e-6 of its value.
    # With 0.05% noise the gains and the knee must land within 1% and the
    # small terms within 5%, which still catches a factor of 2 or a sign.
    variable exact 1e-6
    variable noisy_tolerance {
        mean_gain  0.01 rect_gain        0.01 rect_knee            0.01
        rect_leak  0.05 end_ratio        0.05 end_offset           0.05
        ratio_gain 0.01 ratio_gain_slope 0.05 ratio_gain_curvature 0.05
        ratio_offset 0.05 output_scale   0.01 output_offset        0.05
    }
}

# ------------------------------------------------------------------ helpers
proc fit_test::fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    set ok [expr {$code == 1 && [string match $pattern $message]}]
    result $name $ok "wanted an error like '$pattern', got code $code: $message"
}

proc fit_test::near {value truth relative} {
    return [expr {[fit::finite $value] && abs($value - $truth) <= $relative*abs($truth)}]
}

# The tolerance is one relative bound, or a dict of bounds by name.
proc fit_test::check {name script truth tolerance} {
    if {[catch {uplevel 1 $script} fitted]} {
        result $name 0 "fit failed: $fitted"
        return
    }
    set misses {}
    dict for {parameter value} $truth {
        set bound [expr {[string is double -strict $tolerance] ? $tolerance : [dict get $tolerance $parameter]}]
        if {![dict exists $fitted $parameter]} {
            lappend misses "no $parameter"
        } elseif {![near [dict get $fitted $parameter] $value $bound]} {
            lappend misses "$parameter [dict get $fitted $parameter] (want $value within $bound)"
        }
    }
    result $name [expr {[llength $misses] == 0}] [join $misses {, }]
}

proc fit_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A fixed pattern of relative errors, uniform over -1 to 1, from the
# fractional parts of multiples of the golden ratio.
proc fit_test::noise {index} {
    return [expr {5e-4*(2.0*fmod($index*0.6180339887498949, 1.0) - 1.0)}]
}

# --------------------------------------------------------------- run files
proc fit_test::run_files {} {
    variable folder
    set good [write run_good.txt \
        " 0.000000e+00  1.200000e-08  5.000000e-01\n 1.000000e-06  2.500000e-07  5.012500e-01\n\n 2.000000e-06 -1.0e-12  0.5\n"]
    set rows [fit::read_table $good 3]
    result fit_read_good [expr {[llength $rows] == 3 && [lindex $rows 1 1] == 2.5e-7 && [lindex $rows 2 1] == -1e-12}] \
        "got $rows"

    # a field missing, a word, an empty file, a nan
    fails fit_read_missing  {fit::read_table [file join $folder no_such_run.txt] 3} "*no file*"
    fails fit_read_short    {fit::read_table [write run_short.txt "0 1 2\n1e-6 3\n"] 3} "*line 2 has 2 fields, not 3*"
    fails fit_read_word     {fit::read_table [write run_word.txt "0 1 2\n1e-6 volt 3\n"] 3} "*'volt' is not a finite number*"
    fails fit_read_empty    {fit::read_table [write run_empty.txt ""] 3} "*holds no rows*"
    fails fit_read_nan      {fit::read_table [write run_nan.txt "0 1 2\n1e-6 nan 3\n"] 3} "*'nan' is not a finite number*"
    fails fit_read_infinite {fit::read_table [write run_inf.txt "0 1 2\n1e-6 -inf 3\n"] 3} "*'-inf' is not a finite number*"
}

# ----------------------------------------------------------- sample and line
proc fit_test::sample_and_line {} {
    set table {{0.0 1.0 10.0} {1e-6 3.0 10.0} {3e-6 4.0 -10.0}}
    lassign [fit::sample $table 2e-6] a b
    result fit_sample_middle [expr {abs($a - 3.5) < 1e-12 && abs($b) < 1e-12}] "got $a $b"
    lassign [fit::sample $table 3e-6] a b
    result fit_sample_end [expr {$a == 4.0 && $b == -10.0}] "got $a $b"
    fails fit_sample_outside {fit::sample $table 3.1e-6} "*outside the table*"
    fails fit_sample_falling {fit::sample {{0 1} {2 2} {1 3}} 0.5} "*time falls*"

    lassign [fit::line {1 2 3 4} {2.5 4.5 6.5 8.5}] slope intercept
    result fit_line_exact [expr {abs($slope - 2) < 1e-12 && abs($intercept - 0.5) < 1e-12}] "got $slope $intercept"
    fails fit_line_one   {fit::line {1} {2}} "*1 points, at least 2*"
    fails fit_line_equal {fit::line {2 2 2} {1 2 3}} "*no slope*"
    fails fit_line_sizes {fit::line {1 2 3} {1 2}} "*3 x values and 2 y values*"
}

# ---------------------------------------------------------------- conveyor
# Straight lines, with the copy at 0.25 per A plus 12 nA, the mean-bus copy
# at 0.99 of that slope plus 11 nA and the cathode at 0.598 or 0.602 V.
proc fit_test::conveyor {} {
    variable exact
    set rows {}
    foreach current {5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6} sign {1 -1 1 -1 1 -1 1} {
        lappend rows [list $current [expr {0.6 + 0.002*$sign}] \
            [expr {0.25*$current + 12e-9}] [expr {0.99*0.25*$current + 11e-9}]]
    }
    check fit_conveyor_known {fit::conveyor $rows} \
        {pd_voltage 0.6002857142857143 copy_gain 0.25 copy_offset 12e-9 mean_copy_ratio 0.99} $exact
    fails fit_conveyor_one {fit::conveyor [lrange $rows 0 0]} "*1 rows, at least 2*"
    fails fit_conveyor_sign {fit::conveyor [lreplace $rows 2 2 {2e-7 0.6 -1e-9 5e-8}]} "*i_copy = -1e-9, not positive*"

    # a dark pixel adds the intercept itself; a negative photocurrent fails
    check fit_conveyor_dark {fit::conveyor [linsert $rows 0 {0.0 0.6002857142857143 12e-9 11e-9}]} \
        {pd_voltage 0.6002857142857143 copy_gain 0.25 copy_offset 12e-9 mean_copy_ratio 0.99} $exact
    fails fit_conveyor_negative {fit::conveyor [linsert $rows 0 {-1e-9 0.6 12e-9 11e-9}]} "*i_pd = -1e-9, negative*"
}

# -------------------------------------------------------------- front half
# Copies and ends are made by front_predict from the truth, with the mean
# bus at 0.99 of the copies. The 15-of-16 patterns keep mean_gain apart from
# rect_gain. The mean there is 15/16 of a lit copy, so a lit tap carries
# about 1/16 of its copy and a 1% change of mean_gain moves it by about 15%,
# where rect_gain moves every tap by its own 1%.
proc fit_test::front_pattern {copies} {
    variable front_truth
    set mean_total 0.0
    foreach copy $copies { set mean_total [expr {$mean_total + 0.99*$copy}] }
    return [concat [list $copies $mean_total] [fit::front_predict $front_truth [list $copies $mean_total]]]
}

proc fit_test::front_patterns {} {
    set patterns {}

    # each pixel lit alone
    for {set lit 0} {$lit < 16} {incr lit} {
        lappend patterns [front_pattern [lreplace [lrepeat 16 12e-9] $lit $lit 0.25e-6]]
    }

    # pixel 7 swept through the mean of the others
    foreach copy {30e-9 40e-9 48e-9 52e-9 60e-9 75e-9} {
        lappend patterns [front_pattern [lreplace [lrepeat 16 50e-9] 7 7 $copy]]
    }

    # 15 of 16 lit
    foreach {level dark} {25e-9 0 0.25e-6 7 1.25e-6 15 2.5e-6 10} {
        lappend patterns [front_pattern [lreplace [lrepeat 16 $level] $dark $dark 12e-9]]
    }

    # flat arrays
    foreach level {12e-9 0.25e-6 2.5e-6} {
        lappend patterns [front_pattern [lrepeat 16 $level]]
    }

    # Gaussian spots, peak photocurrent 0.1, 1 and 20 uA in turn
    set index 0
    foreach width {0.3 0.5 1.0 2.0} {
        foreach position {3.3 7.6 12.2} {
            set peak [lindex {0.1e-6 1e-6 20e-6} [expr {$index % 3}]]
            incr index
            set copies {}
            for {set k 0} {$k < 16} {incr k} {
                lappend copies [expr {0.25*$peak*exp(-0.5*(($k - $position)/$width)**2) + 12e-9}]
            }
            lappend patterns [front_pattern $copies]
        }
    }
    return $patterns
}

proc fit_test::front {} {
    variable front_truth
    variable exact
    variable noisy_tolerance
    set patterns [front_patterns]
    check fit_front_known {fit::front $patterns} $front_truth $exact

    # noise on the end currents
    set index 0
    set noisy {}
    foreach pattern $patterns {
        lassign $pattern copies mean_total i_a i_b
        lappend noisy [list $copies $mean_total \
            [expr {$i_a*(1.0 + [noise [incr index]])}] [expr {$i_b*(1.0 + [noise [incr index]])}]]
    }
    check fit_front_noise_ends {fit::front $noisy} $front_truth $noisy_tolerance

    # noise on every measured current, copies and mean bus included
    set index 0
    set noisy {}
    foreach pattern $patterns {
        lassign $pattern copies mean_total i_a i_b
        set copies [lmap copy $copies {expr {$copy*(1.0 + [noise [incr index]])}}]
        lappend noisy [list $copies [expr {$mean_total*(1.0 + [noise [incr index]])}] \
            [expr {$i_a*(1.0 + [noise [incr index]])}] [expr {$i_b*(1.0 + [noise [incr index]])}]]
    }
    check fit_front_noise_all {fit::front $noisy} $front_truth $noisy_tolerance

    fails fit_front_few {fit::front [lrange $patterns 0 1]} "*4 residuals for 6 parameters*"
    fails fit_front_copies {fit::front [list [lreplace [lindex $patterns 0] 0 0 {1e-9 2e-9}]]} "*2 copies, not 16*"

    # flat arrays alone cannot show where the light is
    fails fit_front_flat {fit::front [lrange $patterns 26 28]} "*end_ratio has no effect*"

    set fit::iterations 1
    fails fit_front_count {fit::front $patterns} "*not converged after 1 iterations*"
    set fit::iterations 200
}

# ----------------------------------------------------------------- divider
proc fit_test::divider_points {} {
    variable divider_truth
    set points {}
    foreach sum {5e-9 20e-9 100e-9 500e-9 2e-6 10e-6} {
        foreach fraction {0.03 0.1 0.2 0.3 0.45 0.55 0.7 0.8 0.9 0.97} {
            set i_b [expr {$fraction*$sum}]
            set i_a [expr {$sum - $i_b}]
            lappend points [list $i_a $i_b [fit::divider_predict $divider_truth $i_a $i_b]]
        }
    }
    return $points
}

proc fit_test::divider {} {
    variable divider_truth
    variable exact
    variable noisy_tolerance
    set points [divider_points]
    check fit_divider_known {fit::divider $points} $divider_truth $exact

    set index 0
    set noisy [lmap point $points {
        lassign $point i_a i_b ratio
        list $i_a $i_b [expr {$ratio*(1.0 + [noise [incr index]])}]
    }]
    check fit_divider_noise {fit::divider $noisy} $divider_truth $noisy_tolerance

    fails fit_divider_few {fit::divider [lrange $points 0 4]} "*5 residuals for 6 parameters*"
    fails fit_divider_dark {fit::divider [lreplace $points 0 0 {0 1e-9 0.5}]} "*must both be positive*"
}

# ---------------------------------------------------------------- settling
# Exact first-order steps: a rise of 0.5 V with tau 150 ns from 3 us on a
# 2 ns grid, and a fall of 0.7 V with tau 40 ns from a start between samples.
proc fit_test::settling {} {
    variable exact
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {2e-9*$i}]
        lappend times $time
        lappend values [expr {$time <= 3e-6 ? 0.2 : 0.2 + 0.5*(1.0 - exp(-($time - 3e-6)/150e-9))}]
    }
    set tau [fit::time_constant $times $values 3e-6]
    result fit_tau_rise [near $tau 150e-9 1e-3] "got $tau, want 150 ns"

    set times {}
    set values {}
    for {set i 0} {$i <= 1500} {incr i} {
        set time [expr {1e-9*$i}]
        lappend times $time
        lappend values [expr {$time <= 1.0005e-6 ? 1.1 : 0.4 + 0.7*exp(-($time - 1.0005e-6)/40e-9)}]
    }
    set tau [fit::time_constant $times $values 1.0005e-6]
    result fit_tau_fall [near $tau 40e-9 1e-3] "got $tau, want 40 ns"

    fails fit_tau_flat    {fit::time_constant {0 1e-6 2e-6} {0.5 0.5 0.5} 0} "*below 1e-6 of the final value*"
    fails fit_tau_outside {fit::time_constant {0 1e-6 2e-6} {0.5 0.6 0.7} 3e-6} "*outside the table*"

    # tau = 2 fC / i_min + 30 ns
    set steps [lmap current {5e-9 50e-9} {list $current [expr {2e-15/$current + 30e-9}]}]
    check fit_settle_known {fit::settle $steps} {settle_charge 2e-15 settle_floor 30e-9} $exact

    set fit::warnings {}
    set fit::warning_channel ""
    set steps [lmap current {5e-9 50e-9} {list $current [expr {2e-15/$current - 5e-9}]}]
    set fitted [fit::settle $steps]
    set fit::warning_channel stderr
    result fit_settle_negative \
        [expr {[near [dict get $fitted settle_floor] -5e-9 $exact] && [string match "*settle_floor*negative*" $fit::warnings]}] \
        "got $fitted, warnings '$fit::warnings'"

    fails fit_settle_one {fit::settle {{5e-9 4e-7} {5e-9 4.1e-7}}} "*fewer than two distinct currents*"
}

# ----------------------------------------------------------------- figures
# Differences planted on an exact sweep from 1.50 to 13.50 in 0.25 steps,
# with the worst first and last and of both signs.
proc fit_test::planted {errors} {
    set xs {}
    set values {}
    for {set i 0} {$i <= 48} {incr i} {
        set x [expr {1.50 + 0.25*$i}]
        set value $x
        foreach {place error} $errors {
            if {abs($x - $place) < 1e-9} { set value [expr {$x + $error}] }
        }
        lappend xs $x
        lappend values $value
    }
    return [list $xs $values]
}

proc fit_test::same {pair value x} {
    lassign $pair got_value got_x
    return [expr {abs($got_value - $value) < 1e-12 && abs($got_x - $x) < 1e-12}]
}

proc fit_test::figures {} {
    foreach {name errors value x} {
        first_positive {1.50 0.20 7.00 -0.10}  0.20 1.50
        first_negative {1.50 -0.20 7.00 0.10}  0.20 1.50
        last_positive  {3.00 -0.05 13.50 0.12} 0.12 13.50
        last_negative  {3.00 0.05 13.50 -0.12} 0.12 13.50
    } {
        lassign [planted $errors] xs values
        set got [fit::largest_error $xs $values 1.50 13.50]
        result fit_error_$name [same $got $value $x] "got $got, want $value at $x"
        set got [fit::largest_error [lreverse $xs] [lreverse $values] 1.50 13.50]
        result fit_error_${name}_reversed [same $got $value $x] "got $got, want $value at $x"

        # a against b, in both orders of the arguments
        set got [fit::largest_difference $xs $values $xs 1.50 13.50]
        result fit_difference_$name [same $got $value $x] "got $got, want $value at $x"
        set got [fit::largest_difference [lreverse $xs] [lreverse $xs] [lreverse $values] 1.50 13.50]
        result fit_difference_${name}_reversed [same $got $value $x] "got $got, want $value at $x"
    }

    # a larger error just outside the range is ignored
    lassign [planted {1.50 0.20 13.50 -0.12}] xs values
    set got [fit::largest_error $xs $values 1.75 13.50]
    result fit_error_range [same $got 0.12 13.50] "got $got, want 0.12 at 13.50"

    fails fit_error_empty      {fit::largest_error $xs $values 20 30} "*no point between 20 and 30*"
    fails fit_error_sizes      {fit::largest_error $xs [lrange $values 1 end] 1.5 13.5} "*lists of 49, 48*"
    fails fit_difference_sizes {fit::largest_difference $xs $values [lrange $xs 1 end] 1.5 13.5} "*lists of 49, 49 and 48*"
    fails fit_difference_word  {fit::largest_difference {1 2} {1 nan} {1 2} 0 3} "*'nan' is not a finite number*"
    fails fit_error_word       {fit::largest_error {1 x2} {1 2} 0 3} "*'x2' is not a finite number*"
}

# --------------------------------------------------------------------- runs
fit_test::run_files
fit_test::sample_and_line
fit_test::conveyor
fit_test::front
fit_test::divider
fit_test::settling
fit_test::figures
