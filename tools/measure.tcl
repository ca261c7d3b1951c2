package require Tcl 8.6

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
}

# NUMBERS

# Only plain decimal numbers count, so nan, inf and hexadecimal text from a
# failed measure never pass as a value.
proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc measure::number {text what} {
    if {![is_number $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty file $path"
    }
    return $text
}

# FIGURES

proc measure::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [number [dict get $figures $name] "figure $name"]
}

# TABLES

proc measure::read_table {path} {
    set lines [list]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[is_number $name] || ![regexp {^[A-Za-z_]} $name]} {
            error "$path has no header of vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path repeats a name in its header"
    }
    if {[llength $lines] < 2} {
        error "$path has no data rows"
    }

    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path row $row has [llength $fields] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [number [lindex $fields $i] "$path row $row field [expr {$i + 1}]"]
        }
    }

    set table [dict create names $names columns [dict create]]
    foreach name $names values $columns {
        dict set table columns $name $values
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table columns $name]} {
        error "column $name is missing (have [dict get $table names])"
    }
    return [dict get $table columns $name]
}

# SPECTRUM

proc measure::harmonics {freqs mags f0 count} {
    set n [llength $freqs]
    if {$n != [llength $mags] || $n < 2} {
        error "spectrum needs two or more frequencies, each with a magnitude"
    }
    if {$f0 <= 0} {
        error "fundamental must be positive, not $f0"
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    set spacing [expr {($last - $first) / ($n - 1)}]
    if {$spacing <= 0 || $spacing > $f0 / 4.0} {
        error "bin spacing $spacing Hz is too coarse for $f0 Hz"
    }

    set amplitudes [list]
    for {set k 1} {$k <= $count} {incr k} {
        set target [expr {$k * $f0}]
        if {$target > $last + $spacing / 2.0} {
            error "harmonic $k at $target Hz lies beyond the spectrum ($last Hz)"
        }
        set bin [expr {round(($target - $first) / $spacing)}]
        set low [expr {max(0, $bin - 1)}]
        set high [expr {min($n - 1, $bin + 1)}]
        lappend amplitudes [tcl::mathfunc::max {*}[lrange $mags $low $high]]
    }
    return $amplitudes
}

proc measure::thd_db {amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "distortion needs the fundamental and one harmonic or more"
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "fundamental amplitude is $fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    if {$sum <= 0} {
        error "every harmonic is zero"
    }
    return [expr {20.0 * log10(sqrt($sum) / $fundamental)}]
}

# WAVEFORMS

proc measure::check_wave {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs two or more samples, each with a time"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "time does not increase at $time"
        }
        set previous $time
    }
}

# Running trapezoid integral, read at any time by linear interpolation
proc measure::integral_at {times values running time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    set slope [expr {([lindex $values $high] - $v0) / ([lindex $times $high] - $t0)}]
    set value [expr {$v0 + $slope * ($time - $t0)}]
    return [expr {[lindex $running $low] + ($time - $t0) * ($v0 + $value) / 2.0}]
}

proc measure::cycle_means {times values period t0} {
    check_wave $times $values
    if {$period <= 0} {
        error "period must be positive, not $period"
    }
    if {$t0 < [lindex $times 0]} {
        error "start $t0 lies before the record"
    }

    set running [list 0.0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set area [expr {$step * ([lindex $values $i] + [lindex $values $i-1]) / 2.0}]
        lappend running [expr {[lindex $running end] + $area}]
    }

    # A cycle that ends within a millionth of a period of the record still counts
    set end [lindex $times end]
    set centres [list]
    set means [list]
    set start $t0
    set before [integral_at $times $values $running $start]
    for {set k 1} {$t0 + $k * $period <= $end + 1e-6 * $period} {incr k} {
        set stop [expr {min($t0 + $k * $period, $end)}]
        set after [integral_at $times $values $running $stop]
        lappend centres [expr {$t0 + ($k - 0.5) * $period}]
        lappend means [expr {($after - $before) / $period}]
        set before $after
    }
    if {[llength $means] == 0} {
        error "record holds no whole period of $period s"
    }
    return [dict create times $centres means $means]
}

proc measure::drift {times means tau} {
    set n [llength $times]
    if {$n != [llength $means] || $n < 2} {
        error "drift needs two or more cycle means"
    }
    lassign [fit_line $times $means] slope
    return [dict create slope $slope shift [expr {$slope * $tau}]]
}

# EXPONENTIAL APPROACH

# Least-squares fit of final + amplitude * exp(-t / tau) for a given tau:
# {final amplitude sum_of_squares}
proc measure::approach_at {times values tau} {
    set n [llength $times]
    set e_sum 0.0
    set ee_sum 0.0
    set y_sum 0.0
    set ey_sum 0.0
    foreach t $times y $values {
        set e [expr {exp(-$t / $tau)}]
        set e_sum [expr {$e_sum + $e}]
        set ee_sum [expr {$ee_sum + $e * $e}]
        set y_sum [expr {$y_sum + $y}]
        set ey_sum [expr {$ey_sum + $e * $y}]
    }
    set determinant [expr {$n * $ee_sum - $e_sum * $e_sum}]
    if {$determinant <= 1e-12 * $n * $ee_sum} {
        set final [expr {$y_sum / $n}]
        set amplitude 0.0
    } else {
        set amplitude [expr {($n * $ey_sum - $e_sum * $y_sum) / $determinant}]
        set final [expr {($y_sum - $amplitude * $e_sum) / $n}]
    }
    set squares 0.0
    foreach t $times y $values {
        set squares [expr {$squares + ($y - $final - $amplitude * exp(-$t / $tau)) ** 2}]
    }
    return [list $final $amplitude $squares]
}

# Fits final + amplitude * exp(-t / tau) to the points, t counted from the start of the record.
# Tau is searched from a hundredth of the first point's time to a hundred times the last's, on a
# log grid and then by golden section around the best grid point. at_top marks a best tau at the
# top of that range, a drift slower than the record can resolve.
proc measure::fit_approach {times values} {
    set n [llength $times]
    if {$n != [llength $values] || $n < 4} {
        error "an exponential fit needs four or more points, each with a time"
    }
    set previous 0.0
    foreach t $times {
        if {$t <= $previous} {
            error "fit times must be positive and increasing, not $t after $previous"
        }
        set previous $t
    }
    set low [expr {log([lindex $times 0] / 100.0)}]
    set high [expr {log([lindex $times end] * 100.0)}]
    set count 400
    set best_index 0
    set best_squares Inf
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$low + ($high - $low) * $i / $count}]
        set squares [lindex [approach_at $times $values [expr {exp($x)}]] 2]
        if {$squares < $best_squares} {
            set best_squares $squares
            set best_index $i
        }
    }

    # Golden section between the neighbours of the best grid point
    set spacing [expr {($high - $low) / $count}]
    set a [expr {$low + $spacing * max(0, $best_index - 1)}]
    set b [expr {$low + $spacing * min($count, $best_index + 1)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[lindex [approach_at $times $values [expr {exp($c)}]] 2] <
                [lindex [approach_at $times $values [expr {exp($d)}]] 2]} {
            set b $d
        } else {
            set a $c
        }
    }
    set tau [expr {exp(($a + $b) / 2.0)}]
    lassign [approach_at $times $values $tau] final amplitude squares
    return [dict create final $final amplitude $amplitude tau $tau \
        rms [expr {sqrt($squares / $n)}] at_top [expr {$best_index == $count}]]
}

# Amplitude of the tone in the last whole cycle of the record, from the cycle means of the
# products with a cosine and a sine at the tone
proc measure::last_fundamental {times values period} {
    check_wave $times $values
    set w [expr {2.0 * acos(-1.0) / $period}]
    set t0 [lindex $times 0]
    set in_phase [lmap t $times v $values { expr {$v * cos($w * ($t - $t0))} }]
    set quadrature [lmap t $times v $values { expr {$v * sin($w * ($t - $t0))} }]
    set a [lindex [dict get [cycle_means $times $in_phase $period $t0] means] end]
    set b [lindex [dict get [cycle_means $times $quadrature $period $t0] means] end]
    return [expr {2.0 * hypot($a, $b)}]
}

# Level that the output reaches under a tone switched on at the start of the record. The means
# of the cycles after the first (which holds the switch-on) are fitted with one exponential
# approach, and the level is settled when the record holds five of its time constants. Means
# that span less than flat have nothing to fit. A level with two modes (the Rf-Cf pole's fast
# approach and a slow servo's return, which may overshoot) follows no one exponential over the
# whole record. Its slow mode is then read from the last third of the record: settled there
# if those means span less than flat or hold five time constants of a fit to them, and still
# moving if the record holds from two to five of them, in which case the fit's final level is
# given as well. The result holds the last cycle mean (last), the record from the start to the
# end of the last whole cycle (record), the span of the fitted means (span), the fit (tau, final,
# amplitude, rms; tau is "" when flat), the part of the record fitted (fitted: whole, tail or
# none) and moving, 1 when the level still moves at the end of the record.
proc measure::settled_level {times values period {flat 1e-4}} {
    set cycles [cycle_means $times $values $period [lindex $times 0]]
    set centres [lmap t [dict get $cycles times] { expr {$t - [lindex $times 0]} }]
    set means [dict get $cycles means]
    set count [llength $means]
    if {$count < 6} {
        error "record holds $count whole cycles of $period s, fewer than 6"
    }
    set record [expr {[lindex $centres end] + $period / 2.0}]
    set fitted_times [lrange $centres 1 end]
    set fitted_means [lrange $means 1 end]
    set span [expr {[tcl::mathfunc::max {*}$fitted_means] - [tcl::mathfunc::min {*}$fitted_means]}]
    set result [dict create last [lindex $means end] record $record span $span cycles $count \
        tau "" final "" amplitude "" rms "" fitted none moving 0]
    if {$span < $flat} {
        return $result
    }

    set fit [approach_checked $fitted_times $fitted_means]
    if {[dict get $fit follows] && ![dict get $fit at_top] && $record >= 5.0 * [dict get $fit tau]} {
        return [dict merge $result [fit_fields $fit] [dict create fitted whole]]
    }

    # The last third of the record
    set tail_times [list]
    set tail_means [list]
    foreach t $fitted_times mean $fitted_means {
        if {$t >= 2.0 * $record / 3.0} {
            lappend tail_times $t
            lappend tail_means $mean
        }
    }
    if {[llength $tail_times] < 4} {
        whole_fit_error $fit $record $span
    }
    set tail_span [expr {[tcl::mathfunc::max {*}$tail_means] - [tcl::mathfunc::min {*}$tail_means]}]
    if {$tail_span < $flat} {
        return [dict merge $result [dict create fitted tail]]
    }
    set tail [approach_checked $tail_times $tail_means]
    if {![dict get $tail follows]} {
        error "the cycle means do not follow one exponential approach: [format %.3g \
            [expr {[dict get $fit rms] * 1e3}]] mV rms about a fit that moves [format %.3g \
            [expr {[dict get $fit moved] * 1e3}]] mV over the record, and [format %.3g \
            [expr {[dict get $tail rms] * 1e3}]] mV rms about one that moves [format %.3g \
            [expr {[dict get $tail moved] * 1e3}]] mV over its last third"
    }
    if {[dict get $tail at_top]} {
        error "the level still moves at the end of the record ([format %.3g [expr {$tail_span * 1e3}]]\
            mV over its last third) and no time constant within a hundred records fits it"
    }
    set tau [dict get $tail tau]
    if {$record < 2.0 * $tau} {
        error "the record of [format %.3g $record] s holds [format %.2f [expr {$record / $tau}]]\
            time constants of [format %.3g $tau] s fitted to its last third, fewer than 2"
    }
    return [dict merge $result [fit_fields $tail] \
        [dict create fitted tail moving [expr {$record < 5.0 * $tau}]]]
}

# One exponential approach fitted to cycle means, with the level it moves over their times and
# whether it follows them (rms within 5% of that move)
proc measure::approach_checked {times means} {
    set fit [fit_approach $times $means]
    set tau [dict get $fit tau]
    set moved [expr {abs([dict get $fit amplitude]) * (exp(-[lindex $times 0] / $tau) -
        exp(-[lindex $times end] / $tau))}]
    dict set fit moved $moved
    dict set fit follows [expr {[dict get $fit rms] <= 0.05 * $moved}]
    return $fit
}

proc measure::fit_fields {fit} {
    return [dict create tau [dict get $fit tau] final [dict get $fit final] \
        amplitude [dict get $fit amplitude] rms [dict get $fit rms]]
}

# The reason that a fit over the whole record fails, for a record too short to read a tail from
proc measure::whole_fit_error {fit record span} {
    if {![dict get $fit follows]} {
        error "the cycle means do not follow one exponential approach: [format %.3g \
            [expr {[dict get $fit rms] * 1e3}]] mV rms about a fit that moves [format %.3g \
            [expr {[dict get $fit moved] * 1e3}]] mV"
    }
    if {[dict get $fit at_top]} {
        error "the level still moves at the end of the record ([format %.3g [expr {$span * 1e3}]]\
            mV over [format %.3g $record] s) and no time constant within a hundred records fits it"
    }
    set tau [dict get $fit tau]
    error "the record of [format %.3g $record] s holds [format %.2f [expr {$record / $tau}]]\
        fitted time constants of [format %.3g $tau] s, fewer than 5"
}

# Least-squares line through the points: {slope x_average y_average}
proc measure::fit_line {xs ys} {
    set n [llength $xs]
    set x_sum 0.0
    set y_sum 0.0
    foreach x $xs y $ys {
        set x_sum [expr {$x_sum + $x}]
        set y_sum [expr {$y_sum + $y}]
    }
    set x_average [expr {$x_sum / $n}]
    set y_average [expr {$y_sum / $n}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $x_average) * ($y - $y_average)}]
        set variance [expr {$variance + ($x - $x_average) ** 2}]
    }
    return [list [expr {$covariance / $variance}] $x_average $y_average]
}

# Returns start when the signal never leaves the band after it
proc measure::settle_time {times values final tol {start ""}} {
    check_wave $times $values
    if {$tol <= 0} {
        error "tolerance must be positive, not $tol"
    }
    set error_end [expr {[lindex $values end] - $final}]
    if {abs($error_end) > $tol} {
        error "never settles: ends [format %.4g $error_end] from $final"
    }
    if {$start eq ""} {
        set start [lindex $times 0]
        set latest 0.0
    } else {
        set latest $start
    }
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $tol} {
            set latest $time
        }
    }
    return $latest
}

# Signals is a dict of name -> values and finals a dict of name -> final value
proc measure::settle_latest {times signals finals tol} {
    if {[dict size $signals] == 0} {
        error "no signal to settle"
    }
    set latest -Inf
    set last_name ""
    dict for {name values} $signals {
        if {![dict exists $finals $name]} {
            error "signal $name has no final value"
        }
        if {[catch {settle_time $times $values [dict get $finals $name] $tol} time]} {
            error "$name: $time"
        }
        if {$time > $latest} {
            set latest $time
            set last_name $name
        }
    }
    return [list $latest $last_name]
}

# COMPLEX

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Phasors of several frequencies over a window, fitted jointly by least squares with a
# quadratic, so that a level still drifting over the window neither leaks into the lowest
# frequency nor takes part of it. A sin(w t + p) gives A at the angle p - 90 deg.
proc measure::sine_fit {times values freqs t0 t1} {
    variable pi
    check_wave $times $values
    if {[llength $freqs] == 0} {
        error "sine fit needs one or more frequencies"
    }
    foreach f $freqs {
        if {![is_number $f] || $f <= 0} {
            error "frequency must be positive, not $f"
        }
    }
    if {$t1 <= $t0} {
        error "window from $t0 s to $t1 s is empty"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window from $t0 s to $t1 s lies outside the record"
    }
    set centre [expr {($t0 + $t1) / 2.0}]
    set half [expr {($t1 - $t0) / 2.0}]
    set count [expr {3 + 2 * [llength $freqs]}]

    # Normal equations of the basis 1, x, x^2, then cos and sin of each frequency. A cubic
    # would take part of the lowest frequency's single cycle.
    for {set r 0} {$r < $count} {incr r} {
        for {set c 0} {$c <= $count} {incr c} {
            set m($r,$c) 0.0
        }
    }
    set used 0
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        incr used
        set x [expr {($t - $centre) / $half}]
        set basis [list 1.0 $x [expr {$x * $x}]]
        foreach f $freqs {
            set phase [expr {2.0 * $pi * $f * $t}]
            lappend basis [expr {cos($phase)}] [expr {sin($phase)}]
        }
        for {set r 0} {$r < $count} {incr r} {
            set br [lindex $basis $r]
            for {set c $r} {$c < $count} {incr c} {
                set m($r,$c) [expr {$m($r,$c) + $br * [lindex $basis $c]}]
            }
            set m($r,$count) [expr {$m($r,$count) + $br * $v}]
        }
    }
    if {$used < 4 * $count} {
        error "$used samples in the window are too few for $count fitted terms"
    }
    for {set r 0} {$r < $count} {incr r} {
        for {set c 0} {$c < $r} {incr c} {
            set m($r,$c) $m($c,$r)
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            if {abs($m($r,$k)) > abs($m($pivot,$k))} {
                set pivot $r
            }
        }
        if {abs($m($pivot,$k)) < 1e-12 * $used} {
            error "sine fit is singular: the window cannot tell the frequencies apart"
        }
        if {$pivot != $k} {
            for {set c 0} {$c <= $count} {incr c} {
                set swap $m($k,$c)
                set m($k,$c) $m($pivot,$c)
                set m($pivot,$c) $swap
            }
        }
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            set factor [expr {$m($r,$k) / $m($k,$k)}]
            for {set c $k} {$c <= $count} {incr c} {
                set m($r,$c) [expr {$m($r,$c) - $factor * $m($k,$c)}]
            }
        }
    }
    for {set r [expr {$count - 1}]} {$r >= 0} {incr r -1} {
        set sum $m($r,$count)
        for {set c [expr {$r + 1}]} {$c < $count} {incr c} {
            set sum [expr {$sum - $m($r,$c) * $coefficient($c)}]
        }
        set coefficient($r) [expr {$sum / $m($r,$r)}]
    }
    set phasors [list]
    for {set k 0} {$k < [llength $freqs]} {incr k} {
        lappend phasors [list $coefficient([expr {3 + 2 * $k}]) \
            [expr {-$coefficient([expr {4 + 2 * $k}])}]]
    }
    return $phasors
}

# LOOP GAIN

proc measure::tian {freqs v1 i1 v2 i2} {
    set n [llength $freqs]
    foreach vector [list $v1 $i1 $v2 $i2] {
        if {[llength $vector] != $n} {
            error "probe vectors and frequencies differ in length"
        }
    }
    if {$n == 0} {
        error "probe holds no frequency"
    }
    set one {1.0 0.0}
    set gains [list]
    foreach a $v1 b $i1 c $v2 d $i2 {
        set cross [csub [cmul $b $c] [cmul $a $d]]
        set sum [cadd [cadd [cmul {2.0 0.0} $cross] $a] $d]
        set gain [cdiv {-1.0 0.0} [csub $one [cdiv $one $sum]]]
        lappend gains $gain
    }
    return $gains
}

proc measure::phases_unwrapped {gains} {
    variable pi
    set phases [list]
    set previous 0.0
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases] > 0} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

proc measure::check_sweep {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "sweep needs two or more frequencies, each with a gain"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "frequency does not increase at $f Hz"
        }
        set previous $f
    }
}

# The crossing taken is the first where |T| falls through 1
proc measure::phase_margin {freqs gains} {
    check_sweep $freqs $gains
    set phases [phases_unwrapped $gains]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set before [expr {20.0 * log10([cabs [lindex $gains $i-1]])}]
        set after [expr {20.0 * log10([cabs [lindex $gains $i]])}]
        if {$before >= 0 && $after < 0} {
            set share [expr {$before / ($before - $after)}]
            set f0 [expr {log10([lindex $freqs $i-1])}]
            set f1 [expr {log10([lindex $freqs $i])}]
            set p0 [lindex $phases $i-1]
            set p1 [lindex $phases $i]
            # The unwrapped phase may have gained whole turns before the crossing; the margin
            # is given in (-180, 180].
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
            set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
            return [dict create \
                margin $margin \
                frequency [expr {10 ** ($f0 + $share * ($f1 - $f0))}]]
        }
    }
    error "loop gain never falls through 0 dB"
}

# As phase_margin, but a loop whose gain stays below 0 dB over the sweep has no crossing to
# lose its margin at: margin 180, frequency "" and the peak gain in dB
proc measure::margin_or_below {freqs gains} {
    check_sweep $freqs $gains
    set peak [tcl::mathfunc::max {*}[lmap gain $gains { cabs $gain }]]
    if {$peak < 1.0} {
        return [dict create margin 180.0 frequency "" peak_db [expr {20.0 * log10($peak)}]]
    }
    return [dict merge [phase_margin $freqs $gains] [dict create peak_db [expr {20.0 * log10($peak)}]]]
}

proc measure::db_at {freqs gains f} {
    check_sweep $freqs $gains
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "$f Hz lies outside [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f <= $f1} {
            set f0 [lindex $freqs $i-1]
            set d0 [expr {20.0 * log10([cabs [lindex $gains $i-1]])}]
            set d1 [expr {20.0 * log10([cabs [lindex $gains $i]])}]
            set share [expr {log10($f / $f0) / log10($f1 / $f0)}]
            return [expr {$d0 + $share * ($d1 - $d0)}]
        }
    }
}

# ARITHMETIC

proc measure::rss {values} {
    if {[llength $values] == 0} {
        error "root sum of squares of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# DEVICE OPERATING POINTS

proc measure::read_devices {path} {
    set rows [list]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    if {[lindex $rows 0] ne {device vds vdsat}} {
        error "$path has no header 'device vds vdsat'"
    }
    if {[llength $rows] < 2} {
        error "$path lists no device"
    }

    set devices [list]
    set seen [dict create]
    set row 1
    foreach fields [lrange $rows 1 end] {
        incr row
        if {[llength $fields] != 3} {
            error "$path row $row has [llength $fields] fields, not 3"
        }
        lassign $fields name vds vdsat
        if {[dict exists $seen $name]} {
            error "$path lists $name twice"
        }
        dict set seen $name 1
        lappend devices [list $name [number $vds "$path row $row vds"] [number $vdsat "$path row $row vdsat"]]
    }
    return $devices
}

# BSIM4 gives vds and vdsat in the device's own polarity, so both are positive for a
# saturated PMOS as for an NMOS, and vds turns negative when drain and source swap roles.
# A negative vdsat therefore means values in the other convention, which are refused.
proc measure::least_headroom {devices} {
    if {[llength $devices] == 0} {
        error "no device to check"
    }
    set least Inf
    set least_name ""
    foreach device $devices {
        lassign $device name vds vdsat
        if {$vdsat <= 0} {
            error "$name has vdsat $vdsat, not in the device's own polarity"
        }
        set headroom [expr {$vds - $vdsat}]
        if {$headroom < $least} {
            set least $headroom
            set least_name $name
        }
    }
    return [list $least_name $least]
}

# EXTREMES AND STEPS

# Returns {time value} of the first lowest sample
proc measure::lowest {times values} {
    check_wave $times $values
    set least Inf
    set least_time ""
    foreach time $times value $values {
        if {$value < $least} {
            set least $value
            set least_time $time
        }
    }
    return [list $least_time $least]
}

# The step runs from its first value to its last. Start is the last sample still within
# a thousandth of the step of the first value, and centre the time at which the values
# cross halfway. A record that crosses halfway more than once holds no single step.
proc measure::step_edge {times values} {
    check_wave $times $values
    set before [lindex $values 0]
    set after [lindex $values end]
    set step [expr {$after - $before}]
    if {$step == 0} {
        error "no step: the record ends where it starts"
    }
    set quiet [expr {1e-3 * abs($step)}]
    set half [expr {$before + $step / 2.0}]

    set start ""
    set centre ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set value [lindex $values $i]
        if {$start eq "" && abs($value - $before) > $quiet} {
            set start [lindex $times $i-1]
        }
        set previous [lindex $values $i-1]
        if {($previous - $half) * ($value - $half) < 0 || ($value == $half && $previous != $half)} {
            if {$centre ne ""} {
                error "the record crosses the step's midpoint more than once"
            }
            set t0 [lindex $times $i-1]
            set share [expr {($half - $previous) / ($value - $previous)}]
            set centre [expr {$t0 + $share * ([lindex $times $i] - $t0)}]
        }
    }
    return [dict create before $before after $after step $step start $start centre $centre]
}

# Least-squares line through the samples from time from to time to, read at time at
proc measure::line_at {times values from to at} {
    check_wave $times $values
    if {$from >= $to} {
        error "window from $from s to $to s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window from $from s to $to s lies outside the record"
    }
    set window_times [list]
    set window_values [list]
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set n [llength $window_times]
    if {$n < 2} {
        error "window from $from s to $to s holds fewer than two samples"
    }

    lassign [fit_line $window_times $window_values] slope time_average value_average
    return [expr {$value_average + $slope * ($at - $time_average)}]
}
