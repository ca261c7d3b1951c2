package require Tcl 8.6
package require math::fourier

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # 4096 samples are ten cycles of 1 kHz, as in the tone bench
    variable tone_interval 2.44140625e-6
    variable tone_samples 4096
    variable tone_cycles 10
    variable tone_peak 0.3

    # small tones for the edges stay far from the output's curvature
    variable edge_peak 0.01
    variable edge_ratios {0.5 0.707 1.0 1.414 2.0}

    # noise record: 2^18 samples at one model step, Welch segments of 2^15
    variable noise_step 2.0e-6
    variable noise_samples 262144
    variable noise_segment 32768
    variable band {20.0 20000.0}

    variable parameters {GAIN F_LOW F_HIGH SQUARE CUBIC NOISE_WHITE NOISE_FLICKER NOISE_LOW VCM}
}

# SPECTRAL LINES

# Peak amplitude and phase of one DFT bin over the whole record: {re im}
proc model::phasor {values bin} {
    variable pi
    set n [llength $values]
    if {$n < 4} {
        error "a spectral line needs four or more samples, not $n"
    }
    if {$bin < 1 || 2 * $bin >= $n} {
        error "bin $bin lies outside 1 to [expr {$n / 2 - 1}] for $n samples"
    }
    set re 0.0
    set im 0.0
    set step [expr {2.0 * $pi * $bin / $n}]
    set k 0
    foreach value $values {
        set angle [expr {$step * $k}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr k
    }
    return [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]]
}

proc model::harmonics {values cycles count} {
    set lines [list]
    for {set h 1} {$h <= $count} {incr h} {
        lappend lines [phasor $values [expr {$h * $cycles}]]
    }
    return $lines
}

proc model::magnitudes {phasors} {
    return [lmap line $phasors {measure::cabs $line}]
}

# TRANSISTOR RESPONSE

# -3 dB edges against the gain at 1 kHz, by log interpolation of dB between points
proc model::edges {freqs gains} {
    measure::check_sweep $freqs $gains
    set reference [measure::db_at $freqs $gains 1000.0]
    set level [expr {$reference - 3.0}]
    set decibels [lmap gain $gains {expr {20.0 * log10([measure::cabs $gain])}}]

    set middle 0
    while {$middle < [llength $freqs] - 1 && [lindex $freqs [expr {$middle + 1}]] <= 1000.0} {
        incr middle
    }

    set f_low ""
    for {set i $middle} {$i > 0} {incr i -1} {
        set d0 [lindex $decibels $i-1]
        set d1 [lindex $decibels $i]
        if {$d0 < $level && $d1 >= $level} {
            set f_low [crossing [lindex $freqs $i-1] [lindex $freqs $i] $d0 $d1 $level]
            break
        }
    }
    set f_high ""
    for {set i [expr {$middle + 1}]} {$i < [llength $freqs]} {incr i} {
        set d0 [lindex $decibels $i-1]
        set d1 [lindex $decibels $i]
        if {$d0 >= $level && $d1 < $level} {
            set f_high [crossing [lindex $freqs $i-1] [lindex $freqs $i] $d0 $d1 $level]
            break
        }
    }
    if {$f_low eq "" || $f_high eq ""} {
        error "the response does not fall 3 dB below its 1 kHz gain on both sides"
    }
    return [dict create gain_db $reference f_low $f_low f_high $f_high]
}

proc model::crossing {f0 f1 d0 d1 level} {
    set share [expr {($level - $d0) / ($d1 - $d0)}]
    return [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
}

# Magnitude of the first-order high-pass and low-pass at f
proc model::band_gain {f f_low f_high} {
    set high [expr {($f / $f_low) / sqrt(1.0 + ($f / $f_low) ** 2)}]
    set low [expr {1.0 / sqrt(1.0 + ($f / $f_high) ** 2)}]
    return [expr {$high * $low}]
}

# Output density S(f) = |LP|^2 (|HP|^2 (W^2 + F^2 1000/f) + R^2 / (1 + (f/f_low)^2)), the
# amplifier's white and 1/f noise and the feedback resistor's, each term zero or above. Least
# squares on the relative error over every subset of the terms, keeping the best whose
# weights are all positive.
proc model::fit_noise {freqs densities f_low f_high} {
    if {[llength $freqs] != [llength $densities] || [llength $freqs] < 3} {
        error "the noise fit needs three or more densities, each with a frequency"
    }
    set rows [list]
    foreach f $freqs density $densities {
        if {$f <= 0 || $density <= 0} {
            error "noise density $density at $f Hz is not positive"
        }
        set upper [expr {1.0 / (1.0 + ($f / $f_high) ** 2)}]
        set band [expr {[band_gain $f $f_low $f_high] ** 2}]
        set power [expr {$density ** 2}]
        lappend rows [list [expr {$band / $power}] [expr {$band * 1000.0 / $f / $power}] \
            [expr {$upper / (1.0 + ($f / $f_low) ** 2) / $power}]]
    }

    set best ""
    foreach subset {{0 1 2} {0 1} {0 2} {1 2} {0} {1} {2}} {
        set weights [least_squares $rows $subset]
        if {$weights eq "" || [tcl::mathfunc::min {*}$weights] < 0} {
            continue
        }
        set full {0.0 0.0 0.0}
        foreach column $subset weight $weights {
            lset full $column $weight
        }
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + ([dot $row $full] - 1.0) ** 2}]
        }
        if {$best eq "" || $sum < [lindex $best 0]} {
            set best [list $sum $full]
        }
    }
    lassign [lindex $best 1] white flicker low

    set worst 0.0
    foreach row $rows {
        set error_db [expr {10.0 * log10([dot $row [lindex $best 1]])}]
        if {abs($error_db) > abs($worst)} {
            set worst $error_db
        }
    }
    return [dict create white [expr {sqrt($white)}] flicker [expr {sqrt($flicker)}] \
        low [expr {sqrt($low)}] worst_db $worst]
}

proc model::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Weights of the chosen columns that bring every row's sum nearest 1; empty when singular
proc model::least_squares {rows columns} {
    set n [llength $columns]
    set matrix [list]
    foreach i $columns {
        set line [list]
        foreach j $columns {
            lappend line [tcl::mathop::+ 0.0 {*}[lmap row $rows {
                expr {[lindex $row $i] * [lindex $row $j]}
            }]]
        }
        lappend line [tcl::mathop::+ 0.0 {*}[lmap row $rows {lindex $row $i}]]
        lappend matrix $line
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        set top [lindex $matrix $pivot $k]
        if {abs($top) < 1e-300} {
            return ""
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        lset matrix $k [lmap value [lindex $matrix $k] {expr {$value / $top}}]
        for {set i 0} {$i < $n} {incr i} {
            if {$i != $k} {
                set factor [lindex $matrix $i $k]
                lset matrix $i [lmap value [lindex $matrix $i] reference [lindex $matrix $k] {
                    expr {$value - $factor * $reference}
                }]
            }
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# Square and cube terms on the output swing from the second and third harmonics:
# v^2 gives a2 A^2 / 2 at 2f and v^3 gives a3 A^3 / 4 at 3f. Each takes the magnitude of
# its harmonic and the sign of its part in phase with the fundamental's.
proc model::curvature {phasors} {
    if {[llength $phasors] < 3} {
        error "curvature needs the fundamental and two harmonics"
    }
    lassign $phasors first second third
    set amplitude [measure::cabs $first]
    if {$amplitude <= 0} {
        error "the fundamental is zero"
    }
    set phase [expr {atan2([lindex $first 1], [lindex $first 0])}]
    set terms [list]
    foreach line [list $second $third] order {2 3} scale {2.0 4.0} {
        set turn [expr {-$order * $phase}]
        set in_phase [expr {[lindex $line 0] * cos($turn) - [lindex $line 1] * sin($turn)}]
        set sign [expr {$in_phase < 0 ? -1.0 : 1.0}]
        lappend terms [expr {$sign * $scale * [measure::cabs $line] / $amplitude ** $order}]
    }
    return [dict create square [lindex $terms 0] cubic [lindex $terms 1]]
}

# MODEL RESPONSE

# Gain of the model's equations at f: GAIN times the high-pass and low-pass
proc model::response {parameters f} {
    return [expr {abs([dict get $parameters GAIN]) \
        * [band_gain $f [dict get $parameters F_LOW] [dict get $parameters F_HIGH]]}]
}

# Welch estimate with a Hann window and half overlap: {freqs densities}, one-sided V^2/Hz
proc model::welch {values interval segment} {
    variable pi
    set n [llength $values]
    if {$segment < 16 || ($segment & ($segment - 1)) != 0} {
        error "segment $segment is not a power of two of 16 or more"
    }
    if {$n < $segment} {
        error "record of $n samples is shorter than one segment of $segment"
    }
    set window [list]
    set energy 0.0
    for {set k 0} {$k < $segment} {incr k} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $k / $segment)}]
        lappend window $w
        set energy [expr {$energy + $w * $w}]
    }

    set sums [lrepeat [expr {$segment / 2}] 0.0]
    set count 0
    for {set first 0} {$first + $segment <= $n} {incr first [expr {$segment / 2}]} {
        set piece [lrange $values $first [expr {$first + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece] / $segment}]
        set weighted [lmap value $piece w $window {expr {($value - $mean) * $w}}]
        set spectrum [math::fourier::dft $weighted]
        for {set k 1} {$k < $segment / 2} {incr k} {
            lassign [lindex $spectrum $k] re im
            lset sums $k [expr {[lindex $sums $k] + $re * $re + $im * $im}]
        }
        incr count
    }

    set rate [expr {1.0 / $interval}]
    set freqs [list]
    set densities [list]
    for {set k 1} {$k < $segment / 2} {incr k} {
        lappend freqs [expr {$k * $rate / $segment}]
        lappend densities [expr {2.0 * [lindex $sums $k] / $count / ($rate * $energy)}]
    }
    return [list $freqs $densities]
}

# rms over the band from a density, trapezoids with the band's ends interpolated
proc model::band_rms {freqs densities low high} {
    if {$low < [lindex $freqs 0] || $high > [lindex $freqs end]} {
        error "band $low to $high Hz lies outside the spectrum"
    }
    set points [list [list $low [density_at $freqs $densities $low]]]
    foreach f $freqs density $densities {
        if {$f > $low && $f < $high} {
            lappend points [list $f $density]
        }
    }
    lappend points [list $high [density_at $freqs $densities $high]]
    set power 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] f0 d0
        lassign [lindex $points $i] f1 d1
        set power [expr {$power + ($f1 - $f0) * ($d0 + $d1) / 2.0}]
    }
    return [expr {sqrt($power)}]
}

proc model::density_at {freqs densities f} {
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {$f <= [lindex $freqs $i]} {
            set f0 [lindex $freqs $i-1]
            set share [expr {($f - $f0) / ([lindex $freqs $i] - $f0)}]
            set d0 [lindex $densities $i-1]
            return [expr {$d0 + $share * ([lindex $densities $i] - $d0)}]
        }
    }
    error "$f Hz lies beyond the spectrum"
}

# MODEL RUNS IN ICARUS

proc model::compile {parameters settings folder name} {
    variable root
    set overrides [list]
    dict for {key value} [dict merge $parameters $settings] {
        lappend overrides -Pmodel_tb.$key=$value
    }
    set program [file join $folder $name.vvp]
    exec iverilog -g2012 -o $program {*}$overrides \
        [file join $root model megcharge.sv] [file join $root benches model_tb.sv] 2>@1
    return $program
}

# Output samples of one run: {frequency amplitude start interval samples}
proc model::simulate {parameters settings stimulus folder name} {
    set program [compile $parameters $settings $folder $name]
    set path [file join $folder $name.txt]
    file delete $path
    set arguments [list]
    dict for {key value} $stimulus {
        lappend arguments +$key=$value
    }
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $program {*}$arguments +file=$path > $log 2>@1}]} {
        set lines [split [string trim [measure::read_text $log]] \n]
        error "vvp failed on $name: [join [lrange $lines end-2 end] { | }]"
    }
    set table [measure::read_table $path]
    set out [measure::column $table out]
    if {[llength $out] != [dict get $stimulus samples]} {
        error "$path holds [llength $out] samples, not [dict get $stimulus samples]"
    }
    return $out
}

# Gain of the model at f for an output of peak amplitude, over whole cycles after the
# high-pass has settled: {gain phasors}
proc model::tone {parameters f peak cycles per_cycle folder name} {
    variable pi
    set interval [expr {1.0 / ($f * $per_cycle)}]
    set longest [expr {0.125 / [dict get $parameters F_HIGH]}]
    set steps [expr {int(ceil($interval / $longest))}]
    set settle [expr {10.0 / (2.0 * $pi * [dict get $parameters F_LOW])}]
    set start [expr {ceil(max($settle, 0.03) * $f) / $f}]
    set plate [expr {$peak / [response $parameters $f]}]
    set out [simulate $parameters [dict create STEP [expr {$interval / $steps}] NOISE_ON 0] \
        [dict create frequency $f amplitude $plate start $start interval $interval \
            samples [expr {int(round($cycles * $per_cycle))}]] $folder $name]
    set lines [harmonics $out $cycles 9]
    return [dict create gain [expr {[measure::cabs [lindex $lines 0]] / $plate}] phasors $lines]
}

proc model::model_edges {parameters folder} {
    variable edge_peak
    variable edge_ratios
    set reference [dict get [tone $parameters 1000.0 $edge_peak 8 64 $folder edge_1k] gain]
    set found [dict create]
    foreach edge {F_LOW F_HIGH} {
        set freqs [list]
        set gains [list]
        set k 0
        foreach ratio $edge_ratios {
            set f [expr {[dict get $parameters $edge] * $ratio}]
            lappend freqs $f
            lappend gains [list [dict get [tone $parameters $f $edge_peak 8 64 $folder \
                edge_[string tolower $edge]_[incr k]] gain] 0.0]
        }
        set level [expr {20.0 * log10($reference) - 3.0}]
        set decibels [lmap gain $gains {expr {20.0 * log10([lindex $gain 0])}}]
        set at ""
        for {set i 1} {$i < [llength $freqs]} {incr i} {
            set d0 [lindex $decibels $i-1]
            set d1 [lindex $decibels $i]
            if {($d0 - $level) * ($d1 - $level) <= 0 && $d0 != $d1} {
                set at [crossing [lindex $freqs $i-1] [lindex $freqs $i] $d0 $d1 $level]
                break
            }
        }
        if {$at eq ""} {
            error "the model's gain does not cross 3 dB below 1 kHz near $edge"
        }
        dict set found $edge $at
    }
    return $found
}

proc model::model_noise {parameters folder} {
    variable noise_step
    variable noise_samples
    variable noise_segment
    variable band
    set out [simulate $parameters [dict create STEP $noise_step NOISE_ON 1] \
        [dict create frequency 1000.0 amplitude 0.0 start 0.2 interval $noise_step \
            samples $noise_samples] $folder noise]
    lassign [welch $out $noise_step $noise_segment] freqs densities
    return [band_rms $freqs $densities {*}$band]
}

# TRANSISTOR RUN

proc model::transistor_run {folder header netlist} {
    variable root
    set body [measure::read_text [file join $root benches model_fit.sp]]
    set lines [split $body \n]
    set deck [join [list [lindex $lines 0] ".include $header" ".include $netlist" \
        [string map [list @RUN@ $folder] [join [lrange $lines 1 end] \n]]] \n]
    set path [file join $folder fit.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    # ngspice runs from the project's root, where the fixture's includes are found
    set log [file join $folder fit.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    set text [measure::read_text $log]
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "ngspice reported: $line"
    }
    return [measure::read_figures $log]
}

proc model::fit {folder figures} {
    variable tone_samples
    variable tone_cycles
    variable tone_peak
    foreach name {out_vcm_mv vcm_div_mv} limit {20 10} {
        if {abs([measure::figure $figures $name]) > $limit} {
            error "$name is [measure::figure $figures $name], outside $limit mV"
        }
    }

    set ac [measure::read_table [file join $folder fit_ac.txt]]
    set freqs [measure::column $ac frequency]
    set gains [lmap re [measure::column $ac out_re] im [measure::column $ac out_im] {
        list $re $im
    }]
    set response [edges $freqs $gains]
    set f_low [dict get $response f_low]
    set f_high [dict get $response f_high]
    set at_1k [measure::db_at $freqs $gains 1000.0]
    set sign [expr {[lindex [lindex $gains [nearest $freqs 1000.0]] 0] < 0 ? -1.0 : 1.0}]
    set gain [expr {$sign * 10 ** ($at_1k / 20.0) / [band_gain 1000.0 $f_low $f_high]}]

    set noise [measure::read_table [file join $folder fit_noise.txt]]
    set shape [fit_noise [measure::column $noise frequency] [measure::column $noise density] \
        $f_low $f_high]

    set tone [measure::read_table [file join $folder fit_tone.txt]]
    set out [measure::column $tone out]
    set last [expr {[llength $out] - 2}]
    if {$last - $tone_samples + 1 < 0} {
        error "the tone record holds [llength $out] samples, fewer than [expr {$tone_samples + 1}]"
    }
    set window [lrange $out [expr {$last - $tone_samples + 1}] $last]
    set lines [harmonics $window $tone_cycles 9]
    set fundamental [measure::cabs [lindex $lines 0]]
    if {abs($fundamental - $tone_peak) > 0.01 * $tone_peak} {
        error "the transistors' fundamental [format %.4g $fundamental] V is outside 1% of $tone_peak V"
    }
    set bend [curvature $lines]

    set parameters [dict create \
        GAIN $gain F_LOW $f_low F_HIGH $f_high \
        SQUARE [dict get $bend square] CUBIC [dict get $bend cubic] \
        NOISE_WHITE [dict get $shape white] NOISE_FLICKER [dict get $shape flicker] \
        NOISE_LOW [dict get $shape low] VCM [measure::figure $figures out_dc_v]]
    set plate [measure::figure $figures plate_peak_v]
    set transistors [dict create \
        gain_db [expr {20.0 * log10($fundamental / $plate)}] \
        thd_db [measure::thd_db [magnitudes $lines]] \
        noise_fit_db [dict get $shape worst_db]]
    return [list $parameters $transistors]
}

proc model::nearest {freqs f} {
    set best 0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {abs(log([lindex $freqs $i] / $f)) < abs(log([lindex $freqs $best] / $f))} {
            set best $i
        }
    }
    return $best
}

proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {key value} $parameters {
        puts $channel "$key [format %.9g $value]"
    }
    close $channel
}

proc model::read_parameters {path} {
    variable parameters
    set found [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path: unreadable line '$line'"
        }
        lassign $line key value
        dict set found $key [measure::number $value "$path $key"]
    }
    foreach key $parameters {
        if {![dict exists $found $key]} {
            error "$path has no $key"
        }
    }
    return $found
}

# COMMAND BENCH

proc model::main {} {
    variable tone_peak
    variable tone_interval
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]

    set figures [transistor_run $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    lassign [fit $folder $figures] parameters transistors
    write_parameters [file join $folder model_parameters.txt] $parameters

    set tone [tone $parameters 1000.0 $tone_peak 10 409.6 $folder tone_1k]
    set lines [dict get $tone phasors]
    set gain_db [expr {20.0 * log10([dict get $tone gain])}]
    set thd_db [measure::thd_db [magnitudes $lines]]
    set found [model_edges $parameters $folder]
    set noise [model_noise $parameters $folder]

    set results [list \
        gain_error_db [expr {abs($gain_db - [dict get $transistors gain_db])}] \
        gain_db $gain_db \
        f_low_hz [dict get $found F_LOW] \
        f_high_hz [dict get $found F_HIGH] \
        out_uvrms [expr {$noise * 1e6}] \
        thd_db $thd_db \
        transistor_gain_db [dict get $transistors gain_db] \
        transistor_thd_db [dict get $transistors thd_db] \
        noise_fit_db [dict get $transistors noise_fit_db]]
    foreach {name value} $results {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
