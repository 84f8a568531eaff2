# ---------------------------------------------------------------------------
# model_fit.tcl  parameter fits from the model block runs
# ---------------------------------------------------------------------------

namespace eval fit {
    variable iterations      200
    variable step_tolerance  1e-9
    variable warnings        {}
    variable warning_channel stderr
    variable last            {}

    variable front_names   {mean_gain rect_gain rect_knee rect_leak end_ratio end_offset}
    variable divider_names {ratio_gain ratio_gain_slope ratio_gain_curvature ratio_offset output_scale output_offset}
}

# ------------------------------------------------------------------ helpers
proc fit::finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} ok]} { return 0 }
    return $ok
}

proc fit::numbers {where values} {
    set index 0
    foreach value $values {
        if {![finite $value]} { error "$where: item $index, '$value' is not a finite number" }
        incr index
    }
}

proc fit::warn {message} {
    variable warnings
    variable warning_channel
    lappend warnings $message
    if {$warning_channel ne ""} { puts $warning_channel "model_fit: warning: $message" }
}

# ------------------------------------------------------------------ reading
proc fit::read_table {path columns} {
    if {![string is integer -strict $columns] || $columns < 1} {
        error "read_table: column count '$columns' is not a positive integer"
    }
    if {![file exists $path]} { error "read_table: no file $path" }
    if {![file isfile $path] || ![file readable $path]} { error "read_table: cannot read $path" }
    if {[catch {open $path r} handle]} { error "read_table: cannot open $path: $handle" }

    set rows {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number

        # ngspice separates the blocks of a stepped run with a blank line
        if {[string trim $line] eq ""} continue

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $handle
            error "read_table: $path line $number has [llength $fields] fields, not $columns"
        }
        set row {}
        foreach field $fields {
            if {![finite $field]} {
                close $handle
                error "read_table: $path line $number: '$field' is not a finite number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] == 0} { error "read_table: $path holds no rows" }
    return $rows
}

# Times within 1e-9 of the span beyond either end are taken as that end,
# because the caller's times are decimal and the simulator's are binary.
proc fit::sample {rows time} {
    if {[llength $rows] == 0} { error "sample: empty table" }
    if {![finite $time]} { error "sample: time '$time' is not a finite number" }

    set previous [lindex $rows 0 0]
    set number 0
    foreach row $rows {
        set now [lindex $row 0]
        if {$now < $previous} { error "sample: time falls at row $number ($previous to $now)" }
        set previous $now
        incr number
    }

    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set slack [expr {1e-9*($last - $first)}]
    if {$time < $first - $slack || $time > $last + $slack} {
        error "sample: time $time is outside the table ($first to $last)"
    }
    set time [expr {min(max($time, $first), $last)}]

    # bracket by bisection
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $rows $middle 0] <= $time} { set low $middle } else { set high $middle }
    }
    set before [lindex $rows $low]
    set after [lindex $rows $high]
    set width [expr {[lindex $after 0] - [lindex $before 0]}]
    if {$width <= 0} { return [lrange $after 1 end] }

    set fraction [expr {($time - [lindex $before 0])/$width}]
    set values {}
    foreach a [lrange $before 1 end] b [lrange $after 1 end] {
        lappend values [expr {$a + $fraction*($b - $a)}]
    }
    return $values
}

# ------------------------------------------------------------ straight line
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} { error "line: [llength $xs] x values and [llength $ys] y values" }
    if {$count < 2} { error "line: $count points, at least 2 are needed" }
    numbers "line x" $xs
    numbers "line y" $ys
    if {[tcl::mathfunc::min {*}$xs] == [tcl::mathfunc::max {*}$xs]} {
        error "line: every x is [lindex $xs 0], so no slope"
    }

    set xmean [expr {[tcl::mathop::+ {*}$xs]/double($count)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys]/double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean)**2}]
        set sxy [expr {$sxy + ($x - $xmean)*($y - $ymean)}]
    }
    set slope [expr {$sxy/$sxx}]
    return [list $slope [expr {$ymean - $slope*$xmean}]]
}

# ------------------------------------------------------------ linear solve
# Gaussian elimination, partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix { foreach value $row { set largest [expr {max($largest, abs($value))}] } }
    if {$largest == 0} { error "singular" }

    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [list [lindex $vector $i]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-14*$largest} { error "singular" }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set top [lindex $matrix $column]
        set head [lindex $top $column]
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $column]/$head}]
            if {$factor == 0} continue
            for {set j $column} {$j <= $size} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor*[lindex $top $j]}]
            }
            lset matrix $i $row
        }
    }

    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $matrix $i]
        set sum [lindex $row $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $row $j]*[lindex $result $j]}]
        }
        lset result $i [expr {$sum/[lindex $row $i]}]
    }
    return $result
}

# ------------------------------------------------------ Levenberg-Marquardt
proc fit::cost {residuals} {
    set sum 0.0
    foreach value $residuals { set sum [expr {$sum + $value*$value}] }
    return $sum
}

proc fit::evaluate {command parameters} {
    set residuals [{*}$command $parameters]
    foreach value $residuals {
        if {![finite $value]} { error "residual '$value' is not finite" }
    }
    return $residuals
}

# A search that finds no lower cost counts as converged only when the
# undamped step is already below 1e-6 of every parameter, because the cost
# is then at its rounding floor.
proc fit::least_squares {name command names start typical} {
    variable iterations
    variable step_tolerance
    variable last

    set count [llength $start]
    if {[catch {evaluate $command $start} residuals]} {
        error "$name: residuals at the start values: $residuals"
    }
    set size [llength $residuals]
    if {$size < $count} { error "$name: $size residuals for $count parameters" }

    set parameters $start
    set cost [cost $residuals]
    set lambda 1e-3
    set converged 0
    set newton_step Inf

    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {

        # Jacobian by central differences
        set columns {}
        for {set j 0} {$j < $count} {incr j} {
            set step [expr {1e-5*[lindex $typical $j]}]
            set plus [lreplace $parameters $j $j [expr {[lindex $parameters $j] + $step}]]
            set minus [lreplace $parameters $j $j [expr {[lindex $parameters $j] - $step}]]
            if {[catch {evaluate $command $plus} upper] || [catch {evaluate $command $minus} lower]} {
                error "$name: residuals fail next to [lindex $names $j] = [lindex $parameters $j]"
            }
            set column {}
            foreach a $upper b $lower { lappend column [expr {($a - $b)/(2.0*$step)}] }
            lappend columns $column
        }

        # normal equations, scaled to unit diagonal
        set scales {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set diagonal [cost [lindex $columns $i]]
            if {$diagonal == 0} { error "$name: [lindex $names $i] has no effect on the residuals" }
            lappend scales [expr {sqrt($diagonal)}]
            set sum 0.0
            foreach a [lindex $columns $i] r $residuals { set sum [expr {$sum + $a*$r}] }
            lappend gradient $sum
        }
        set normal {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                if {$j < $i} {
                    lappend row [lindex $normal $j $i]
                    continue
                }
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] { set sum [expr {$sum + $a*$b}] }
                lappend row [expr {$sum/([lindex $scales $i]*[lindex $scales $j])}]
            }
            lappend normal $row
        }
        set right {}
        foreach g $gradient s $scales { lappend right [expr {-$g/$s}] }

        # undamped step as the convergence test
        set newton_step Inf
        if {![catch {solve $normal $right} solution]} {
            set newton_step 0.0
            foreach y $solution s $scales p $parameters t $typical {
                set newton_step [expr {max($newton_step, abs($y/$s)/(abs($p) + $t))}]
            }
        }
        if {$newton_step < $step_tolerance || $cost == 0} {
            set converged 1
            break
        }

        # damped search
        set accepted 0
        while {$lambda <= 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $damped $i $i] + $lambda}]
            }
            if {![catch {solve $damped $right} solution]} {
                set trial {}
                foreach y $solution s $scales p $parameters { lappend trial [expr {$p + $y/$s}] }
                if {![catch {evaluate $command $trial} trial_residuals]} {
                    set trial_cost [cost $trial_residuals]
                    if {$trial_cost < $cost} {
                        set parameters $trial
                        set residuals $trial_residuals
                        set cost $trial_cost
                        set lambda [expr {max($lambda/10.0, 1e-12)}]
                        set accepted 1
                        break
                    }
                }
            }
            set lambda [expr {$lambda*10.0}]
        }
        if {!$accepted} {
            if {$newton_step < 1e-6} {
                set converged 1
                break
            }
            error "$name: no step lowers the cost at iteration $iteration (undamped step $newton_step)"
        }
    }

    set last [dict create fit $name iterations [expr {min($iteration, $iterations)}] \
        residuals $size rms [expr {sqrt($cost/$size)}] step $newton_step]
    if {!$converged} {
        error "$name: not converged after $iterations iterations (undamped step $newton_step)"
    }
    foreach value $parameters parameter $names {
        if {![finite $value]} { error "$name: $parameter is not finite" }
    }
    return $parameters
}

# ---------------------------------------------------------------- conveyor
proc fit::conveyor {rows} {
    if {[llength $rows] < 2} { error "conveyor: [llength $rows] rows, at least 2 are needed" }
    set number 0
    foreach row $rows {
        if {[llength $row] != 4} { error "conveyor: row $number has [llength $row] fields, not 4" }
        numbers "conveyor row $number" $row
        # a dark pixel carries no photocurrent but still its keep-alive copy
        if {[lindex $row 0] < 0} { error "conveyor: row $number has i_pd = [lindex $row 0], negative" }
        foreach value [lrange $row 1 end] label {v_pd i_copy i_mean} {
            if {$value <= 0} { error "conveyor: row $number has $label = $value, not positive" }
        }
        incr number
    }

    set currents [lmap row $rows {lindex $row 0}]
    set voltages [lmap row $rows {lindex $row 1}]
    lassign [line $currents [lmap row $rows {lindex $row 2}]] copy_gain copy_offset
    lassign [line $currents [lmap row $rows {lindex $row 3}]] mean_slope
    if {$copy_gain <= 0} { error "conveyor: the copy does not rise with the photocurrent (slope $copy_gain)" }

    return [dict create \
        pd_voltage      [expr {[tcl::mathop::+ {*}$voltages]/double([llength $voltages])}] \
        copy_gain       $copy_gain \
        copy_offset     $copy_offset \
        mean_copy_ratio [expr {$mean_slope/$copy_gain}]]
}

# ------------------------------------------------------------- front half
proc fit::front_ends {mean_gain rect_gain knee leak end_ratio end_offset copies mean_total} {
    set mean [expr {$mean_gain*$mean_total/16.0}]
    set span [expr {16.0 + 2.0*$end_ratio}]
    set total 0.0
    set toward_b 0.0
    set k 0
    foreach copy $copies {
        set z [expr {($copy - $mean)/$knee}]
        set e [expr {exp(-abs($z))}]
        set soft [expr {$e < 1e-5 ? $e*(1.0 - $e*(0.5 - $e/3.0)) : log(1.0 + $e)}]
        if {$z > 0} { set soft [expr {$z + $soft}] }
        set tap [expr {$rect_gain*$knee*$soft + $leak}]
        set total [expr {$total + $tap}]
        set toward_b [expr {$toward_b + $tap*($k + 0.5 + $end_ratio)/$span}]
        incr k
    }
    set i_b [expr {$toward_b + $end_offset}]
    return [list [expr {$total - $i_b}] $i_b]
}

proc fit::check_pattern {where pattern size} {
    if {[llength $pattern] < $size} { error "$where: [llength $pattern] fields, at least $size are needed" }
    set copies [lindex $pattern 0]
    if {[llength $copies] != 16} { error "$where: [llength $copies] copies, not 16" }
    numbers "$where copies" $copies
    numbers "$where" [lrange $pattern 1 end]
}

proc fit::check_parameters {where parameters names} {
    if {[catch {dict size $parameters}]} { error "$where: parameters are not a dict" }
    set values {}
    foreach name $names {
        if {![dict exists $parameters $name]} { error "$where: no $name among the parameters" }
        set value [dict get $parameters $name]
        if {![finite $value]} { error "$where: $name = '$value' is not a finite number" }
        lappend values $value
    }
    return $values
}

# Returns {i_a i_b}.
proc fit::front_predict {parameters pattern} {
    variable front_names
    lassign [check_parameters front_predict $parameters $front_names] \
        mean_gain rect_gain knee leak end_ratio end_offset
    if {$knee <= 0} { error "front_predict: rect_knee = $knee is not positive" }
    if {$end_ratio <= -8} { error "front_predict: end_ratio = $end_ratio leaves no line" }
    check_pattern front_predict $pattern 2
    lassign $pattern copies mean_total
    return [front_ends $mean_gain $rect_gain $knee $leak $end_ratio $end_offset $copies $mean_total]
}

# Internal vector: mean_gain, rect_gain, ln(rect_knee/1 nA), rect_leak,
# end_ratio, end_offset.
proc fit::front_residuals {patterns vector} {
    lassign $vector mean_gain rect_gain log_knee leak end_ratio end_offset
    set knee [expr {1e-9*exp($log_knee)}]
    set residuals {}
    foreach pattern $patterns {
        lassign $pattern copies mean_total i_a i_b
        lassign [front_ends $mean_gain $rect_gain $knee $leak $end_ratio $end_offset $copies $mean_total] a b
        set scale [expr {$i_a + $i_b + 1e-9}]
        lappend residuals [expr {($a - $i_a)/$scale}] [expr {($b - $i_b)/$scale}]
    }
    return $residuals
}

proc fit::front {patterns} {
    variable front_names
    set number 0
    foreach pattern $patterns {
        check_pattern "front pattern $number" $pattern 4
        lassign $pattern copies mean_total i_a i_b
        if {$i_a + $i_b + 1e-9 <= 0} { error "front pattern $number: end currents $i_a and $i_b sum below -1 nA" }
        incr number
    }

    set start   [list 1.0 1.0 [expr {log(5.0)}] 0.0   0.0 0.0]
    set typical [list 1.0 1.0 1.0              1e-10 0.1 1e-10]
    set vector [least_squares front [list fit::front_residuals $patterns] $front_names $start $typical]

    lset vector 2 [expr {1e-9*exp([lindex $vector 2])}]
    set result {}
    foreach name $front_names value $vector { dict set result $name $value }
    return $result
}

# ---------------------------------------------------------------- divider
proc fit::divider_ratio {gain slope curvature offset scale output_offset i_a i_b} {
    set u [expr {log(($i_a + $i_b)/1e-6)}]
    set gamma [expr {$gain + $slope*$u + $curvature*$u*$u}]

    # p = rho/(1 + rho) as a logistic of ln(rho), which cannot overflow
    set level [expr {$offset + $gamma*log($i_b/$i_a)}]
    set e [expr {exp(-abs($level))}]
    set p [expr {$level >= 0 ? 1.0/(1.0 + $e) : $e/(1.0 + $e)}]
    return [expr {$scale*$p + $output_offset}]
}

proc fit::check_point {where point} {
    if {[llength $point] < 2} { error "$where: [llength $point] fields, at least 2 are needed" }
    numbers $where $point
    lassign $point i_a i_b
    if {$i_a <= 0 || $i_b <= 0} { error "$where: end currents $i_a and $i_b must both be positive" }
}

proc fit::divider_predict {parameters i_a i_b} {
    variable divider_names
    set values [check_parameters divider_predict $parameters $divider_names]
    check_point divider_predict [list $i_a $i_b]
    return [divider_ratio {*}$values $i_a $i_b]
}

proc fit::divider_residuals {points vector} {
    set residuals {}
    foreach point $points {
        lassign $point i_a i_b ratio
        lappend residuals [expr {[divider_ratio {*}$vector $i_a $i_b] - $ratio}]
    }
    return $residuals
}

proc fit::divider {points} {
    variable divider_names
    set number 0
    foreach point $points {
        if {[llength $point] != 3} { error "divider point $number: [llength $point] fields, not 3" }
        check_point "divider point $number" $point
        incr number
    }

    set start   {1.0 0.0  0.0   0.0  1.0 0.0}
    set typical {1.0 0.01 0.001 0.01 1.0 0.001}
    set vector [least_squares divider [list fit::divider_residuals $points] $divider_names $start $typical]

    set result {}
    foreach name $divider_names value $vector { dict set result $name $value }
    return $result
}

# ---------------------------------------------------------------- settling
proc fit::time_constant {times values start} {
    if {[llength $times] != [llength $values]} {
        error "time_constant: [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} { error "time_constant: [llength $times] samples, at least 2 are needed" }
    numbers "time_constant times" $times
    numbers "time_constant values" $values
    set rows [lmap time $times value $values {list $time $value}]
    if {[catch {sample $rows $start} initial]} { error "time_constant: start $start: $initial" }
    set initial [lindex $initial 0]
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {$step == 0 || abs($step) < 1e-6*abs($final)} {
        error "time_constant: the step from $initial to $final is below 1e-6 of the final value"
    }

    set crossings {}
    foreach fraction {0.1 0.9} {
        set level [expr {$initial + $fraction*$step}]
        set previous_time $start
        set previous_value $initial
        set crossing {}
        foreach time $times value $values {
            if {$time <= $start} continue
            if {($value - $level)*$step >= 0} {
                set crossing [expr {$previous_time + ($level - $previous_value)/($value - $previous_value)*($time - $previous_time)}]
                break
            }
            set previous_time $time
            set previous_value $value
        }
        if {$crossing eq ""} { error "time_constant: no crossing of [expr {round($fraction*100)}]% of the step" }
        lappend crossings $crossing
    }
    lassign $crossings t10 t90
    return [expr {($t90 - $t10)/log(9.0)}]
}

proc fit::settle {steps} {
    set currents {}
    set taus {}
    set number 0
    foreach step $steps {
        if {[llength $step] != 2} { error "settle: step $number has [llength $step] fields, not 2" }
        numbers "settle step $number" $step
        lassign $step current tau
        if {$current <= 0} { error "settle: step $number has i_min = $current, not positive" }
        if {$tau <= 0} { error "settle: step $number has tau = $tau, not positive" }
        lappend currents [expr {1.0/$current}]
        lappend taus $tau
        incr number
    }
    if {[llength [lsort -real -unique $currents]] < 2} {
        error "settle: [llength $steps] steps at fewer than two distinct currents"
    }

    lassign [line $currents $taus] charge floor
    if {$charge <= 0} { error "settle: settle_charge = $charge, tau does not grow as the current falls" }
    if {$floor < 0} { warn "settle_floor = $floor s is negative, kept as fitted" }
    return [dict create settle_charge $charge settle_floor $floor]
}

# ----------------------------------------------------------------- figures
# The first of equal deviations is kept.
proc fit::largest_deviation {where xs as bs low high} {
    if {[llength $xs] != [llength $as] || [llength $xs] != [llength $bs]} {
        error "$where: lists of [llength $xs], [llength $as] and [llength $bs] values"
    }
    numbers "$where x" $xs
    numbers "$where values" $as
    numbers "$where values" $bs
    numbers "$where range" [list $low $high]

    set worst -1.0
    set place {}
    foreach x $xs a $as b $bs {
        if {$x < $low - 1e-9 || $x > $high + 1e-9} continue
        set deviation [expr {abs($a - $b)}]
        if {$deviation > $worst} {
            set worst $deviation
            set place $x
        }
    }
    if {$place eq ""} { error "$where: no point between $low and $high" }
    return [list $worst $place]
}

proc fit::largest_difference {xs as bs low high} {
    return [largest_deviation largest_difference $xs $as $bs $low $high]
}

proc fit::largest_error {xs as low high} {
    return [largest_deviation largest_error $xs $as $xs $low $high]
}
