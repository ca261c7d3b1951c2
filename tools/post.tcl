package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    # bench -> {log name, figure name, check} for benches that pass figures on
    variable passed_on {
        offset {{m_out_dc_mv out_dc_mv any}}
        idle {{m_power_uw power_uw positive}}
        psrr {{m_rejection_db rejection_db any}}
    }
    variable benches {ac noise tone drift offset idle psrr loop servo startup overload headroom}

    variable run_folder
    variable log

    # the servo bench's injected sines, as in its deck
    variable inject_hz {0.1 0.2 0.4 0.8 1.6}
}

# OUTPUT

proc post::emit {name value} {
    puts "$name = [format %.6g $value]"
}

proc post::no_figures {text} {
    puts "no figures: $text"
}

proc post::positive {name value} {
    if {$value <= 0} {
        error "$name must be positive, not $value"
    }
    return $value
}

proc post::logged {name} {
    variable log
    return [measure::figure $log $name]
}

proc post::table {file} {
    variable run_folder
    return [measure::read_table [file join $run_folder $file]]
}

proc post::complex_column {table name} {
    return [lmap re [measure::column $table ${name}re] im [measure::column $table ${name}im] {
        list $re $im
    }]
}

# DC WINDOW

proc post::dc_window_holds {} {
    set out [logged out_vcm_mv]
    set vcm [logged vcm_div_mv]
    if {abs($out) > 20} {
        no_figures "out - vcm is [format %.3g $out] mV, outside 20 mV"
        return 0
    }
    if {abs($vcm) > 10} {
        no_figures "vcm - 0.4 VDD is [format %.3g $vcm] mV, outside 10 mV"
        return 0
    }
    return 1
}

# BENCHES

proc post::bench_noise {} {
    set out [positive m_out_vrms [logged m_out_vrms]]
    set divider [logged m_divider_vrms]
    if {$divider < 0} {
        error "m_divider_vrms is negative: $divider"
    }
    emit out_uvrms [expr {[measure::rss [list $out $divider]] * 1e6}]
}

proc post::bench_tone {} {
    set plate [positive plate_peak_v [logged plate_peak_v]]
    set tau [positive tau_s [logged tau_s]]
    set tone [positive tone_hz [logged tone_hz]]

    set spectrum [table tone_spectrum.txt]
    set amplitudes [measure::harmonics [measure::column $spectrum frequency] \
        [measure::column $spectrum mag] $tone 9]
    set fundamental [lindex $amplitudes 0]
    set target [positive target_peak_v [logged target_peak_v]]
    set wave [table tone_wave.txt]
    set times [measure::column $wave time]
    set gf [measure::column $wave gf]
    emit fund_peak_v $fundamental
    if {abs($fundamental - $target) <= 0.01 * $target} {
        emit gain_db [expr {20.0 * log10($fundamental / $plate)}]
        emit thd_db [measure::thd_db $amplitudes]
        emit gf_trough_mv [expr {[lindex [measure::lowest $times $gf] 1] * 1e3}]
    } else {
        no_figures "fundamental [format %.4g $fundamental] V is outside 1% of [format %.3f $target] V"
    }

    set cycles [measure::cycle_means $times [measure::column $wave out] [expr {1.0 / $tone}] \
        [lindex $times 0]]
    set drift [measure::drift [dict get $cycles times] [dict get $cycles means] $tau]
    emit drift_mv [expr {[dict get $drift shift] * 1e3}]
}

# The record starts from the operating point with the tone switched on, so its first sample is
# the operating point. The shift counts only at the target amplitude, read in the last cycle.
proc post::bench_drift {} {
    set tone [positive tone_hz [logged tone_hz]]
    set target [positive target_peak_v [logged target_peak_v]]
    set operating [logged op_out]
    set reltol [positive tran_reltol [logged tran_reltol]]
    set wave [table drift_wave.txt]
    set times [measure::column $wave time]
    set out [measure::column $wave out]
    set period [expr {1.0 / $tone}]
    if {abs([lindex $times 0]) > 1e-6 * $period} {
        error "the record starts at [lindex $times 0] s, not at 0"
    }
    if {abs([lindex $out 0] - $operating) > 1e-4} {
        error "the record starts at [format %.6g [lindex $out 0]] V, not at the operating point\
            [format %.6g $operating] V"
    }

    set level [measure::settled_level $times $out $period]
    set peak [measure::last_fundamental $times $out $period]
    emit tran_reltol $reltol
    emit record_s [dict get $level record]
    emit out_peak_v $peak
    emit trough_v [lindex [measure::lowest $times $out] 1]
    if {[dict get $level tau] eq "" && [dict get $level fitted] eq "none"} {
        puts "no time constant: the cycle means span [format %.3g [expr {[dict get $level span] * 1e3}]] mV"
    } elseif {[dict get $level tau] eq ""} {
        puts "no time constant: the cycle means span [format %.3g [expr {[dict get $level span] * 1e3}]]\
            mV in no one exponential approach, and less than 0.1 mV over the record's last third"
    } else {
        emit tau_ms [expr {[dict get $level tau] * 1e3}]
    }
    if {abs($peak - $target) > 0.01 * $target} {
        no_figures "the last cycle's fundamental [format %.4g $peak] V is outside 1% of\
            [format %.3f $target] V"
        return
    }
    # A level still moving at the end of the record counts at the farther from the operating
    # point of its last cycle mean and the final level fitted to the record's last third.
    set shift [expr {[dict get $level last] - $operating}]
    if {[dict get $level moving]} {
        set left [expr {[dict get $level final] - [dict get $level last]}]
        puts "the level still moves: [format %.3g [expr {$left * 1e3}]] mV left after the record,\
            from a time constant of [format %.3g [dict get $level tau]] s fitted to its last third"
        emit left_mv [expr {$left * 1e3}]
        set final_shift [expr {[dict get $level final] - $operating}]
        if {abs($final_shift) > abs($shift)} {
            set shift $final_shift
        }
    }
    emit shift_mv [expr {$shift * 1e3}]
}

proc post::bench_loop {} {
    set probe [table loop_probe.txt]
    set freqs [measure::column $probe frequency]
    set gains [measure::tian $freqs [complex_column $probe v1] [complex_column $probe i1] \
        [complex_column $probe v2] [complex_column $probe i2]]
    set margin [measure::phase_margin $freqs $gains]
    set errors [lmap gain $gains {
        measure::cdiv $gain [measure::cadd {1.0 0.0} $gain]
    }]

    emit phase_margin_deg [dict get $margin margin]
    emit unity_hz [dict get $margin frequency]
    emit loop_gain_db [measure::db_at $freqs $gains 1000.0]
    emit loop_gain_10hz_db [measure::db_at $freqs $gains 10.0]
    emit closed_loop_error_db [measure::db_at $freqs $errors 1000.0]
}

# The servo's loop at rest from the .ac run, and under the tone from the injected sines, read
# over the window of whole cycles after the first lead_s seconds. Where the servo returns almost
# nothing (cold), its loop gain stays below 0 dB and the margin is given as 180.
proc post::bench_servo {} {
    variable inject_hz
    set table [table servo_rest.txt]
    set gains [lmap re [measure::column $table rest_re] im [measure::column $table rest_im] {
        list $re $im
    }]
    set margin [measure::margin_or_below [measure::column $table frequency] $gains]
    emit rest_margin_deg [dict get $margin margin]
    emit rest_peak_db [dict get $margin peak_db]
    if {[dict get $margin frequency] ne ""} {
        emit rest_unity_hz [dict get $margin frequency]
    }
    if {[logged fast_mode] != 0} {
        puts "fast mode: the record under the tone is not read"
        return
    }

    set tone [positive tone_hz [logged tone_hz]]
    set target [positive target_peak_v [logged target_peak_v]]
    set lead [positive lead_s [logged lead_s]]
    set window [positive window_s [logged window_s]]
    set wave [table servo_wave.txt]
    set times [measure::column $wave time]
    set peak [measure::last_fundamental $times [measure::column $wave out] [expr {1.0 / $tone}]]
    if {abs($peak - $target) > 0.01 * $target} {
        no_figures "the last cycle's fundamental [format %.4g $peak] V is outside 1% of\
            [format %.3f $target] V"
        return
    }
    set end [expr {$lead + $window}]
    set driving [measure::sine_fit $times [measure::column $wave srv_i] $inject_hz $lead $end]
    set driven [measure::sine_fit $times [measure::column $wave srv_g] $inject_hz $lead $end]
    set gains [lmap a $driving b $driven {
        measure::cdiv [measure::cmul {-1.0 0.0} $a] $b
    }]
    set margin [measure::margin_or_below $inject_hz $gains]
    emit phase_margin_deg [dict get $margin margin]
    emit peak_db [dict get $margin peak_db]
    if {[dict get $margin frequency] ne ""} {
        emit unity_hz [dict get $margin frequency]
    }
}

proc post::bench_startup {} {
    set wave [table startup_wave.txt]
    set times [measure::column $wave time]
    set plate [measure::column $wave plate]
    set edge [measure::step_edge $times $plate]
    set start [dict get $edge start]
    set settle_end [logged settle_end_s]
    if {$start < $settle_end} {
        error "the plate steps at [format %.4g [expr {$start * 1e3}]] ms, inside the settle\
            record of [format %.4g [expr {$settle_end * 1e3}]] ms"
    }

    # SETTLING BEFORE THE STEP
    set count 0
    foreach time $times {
        if {$time > $start} {
            break
        }
        incr count
    }
    set signals [dict create]
    set finals [dict create]
    foreach name [lrange [dict get $wave names] 1 end] {
        if {$name ni {plate settle_n}} {
            dict set signals $name [lrange [measure::column $wave $name] 0 $count-1]
            dict set finals $name [logged op_$name]
        }
    }
    if {[dict size $signals] == 0} {
        error "startup_wave.txt holds no signal"
    }
    startup_settle [lrange $times 0 $count-1] $signals $finals
    startup_release $times [measure::column $wave settle_n] [positive op_settle_n [logged op_settle_n]]

    # GAIN OF THE PLATE STEP
    # Lines fitted before the step and from 0.1 to 0.4 ms after it are read at the edge's
    # centre, so that neither the upper edge's settling nor the lower edge's droop counts.
    set centre [dict get $edge centre]
    set out [measure::column $wave out]
    set before [measure::line_at $times $out [expr {$start - 1e-3}] $start $centre]
    set after [measure::line_at $times $out [expr {$centre + 1e-4}] [expr {$centre + 4e-4}] $centre]
    set out_step [expr {$after - $before}]
    emit plate_step_mv [expr {[dict get $edge step] * 1e3}]
    emit out_step_mv [expr {$out_step * 1e3}]
    if {$out_step == 0} {
        no_figures "the output does not step"
        return
    }
    emit step_gain_db [expr {20.0 * log10(abs($out_step / [dict get $edge step]))}]
}

proc post::startup_settle {times signals finals} {
    # Report the signal that ends farthest out of its band
    set worst ""
    set worst_error 0.0
    dict for {name values} $signals {
        set error_end [expr {[lindex $values end] - [dict get $finals $name]}]
        if {abs($error_end) > 0.010 && abs($error_end) > abs($worst_error)} {
            set worst $name
            set worst_error $error_end
        }
    }
    if {$worst ne ""} {
        no_figures "$worst ends [format %.4g [expr {$worst_error * 1e3}]] mV from its operating point"
        return
    }

    lassign [measure::settle_latest $times $signals $finals 0.010] latest name
    emit settle_ms [expr {$latest * 1e3}]
    puts "settled last: $name"
}

# settle_n comes from the control block, so its release is read from the record, at half
# of its level at the operating point
proc post::startup_release {times values high} {
    measure::check_wave $times $values
    set half [expr {$high / 2.0}]
    if {[lindex $values 0] >= $half} {
        no_figures "settle_n starts at [format %.4g [lindex $values 0]] V, not asserted"
        return
    }
    set release ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set previous [lindex $values $i-1]
        set value [lindex $values $i]
        if {$release eq "" && $value >= $half} {
            set t0 [lindex $times $i-1]
            set share [expr {($half - $previous) / ($value - $previous)}]
            set release [expr {$t0 + $share * ([lindex $times $i] - $t0)}]
        } elseif {$release ne "" && $value < $half} {
            no_figures "settle_n falls again at [format %.4g [expr {[lindex $times $i] * 1e3}]] ms"
            return
        }
    }
    if {$release eq ""} {
        no_figures "settle_n is never released"
        return
    }
    emit release_ms [expr {$release * 1e3}]
}

proc post::bench_headroom {} {
    variable run_folder

    # OPERATING POINTS AT THE EXTREMES
    set holds 1
    foreach {extreme target} {low -300.0 high 300.0} {
        set out [logged ${extreme}_out_vcm_mv]
        set vcm [logged ${extreme}_vcm_div_mv]
        if {abs($out - $target) > 5} {
            no_figures "out - vcm at the $extreme extreme is [format %.4g $out] mV, not within 5 mV of $target mV"
            set holds 0
        } elseif {abs($vcm) > 10} {
            no_figures "vcm - 0.4 VDD at the $extreme extreme is [format %.3g $vcm] mV, outside 10 mV"
            set holds 0
        }
    }

    # LEAST VDS - VDSAT
    if {$holds} {
        set least Inf
        foreach extreme {low high} {
            set devices [measure::read_devices [file join $run_folder headroom_$extreme.txt]]
            lassign [measure::least_headroom $devices] name value
            emit headroom_${extreme}_mv [expr {$value * 1e3}]
            puts "least at the $extreme extreme: $name"
            if {$value < $least} {
                set least $value
                set least_where "$name at the $extreme extreme"
            }
        }
        emit headroom_mv [expr {$least * 1e3}]
        puts "least overall: $least_where"
    }
}

proc post::bench_overload {} {
    set wave [table overload_wave.txt]
    set times [measure::column $wave time]
    set out [measure::column $wave out]
    set final [logged op_out]
    set knock_end [logged knock_end_s]
    if {$knock_end < [lindex $times 0] || $knock_end >= [lindex $times end]} {
        error "knock_end_s $knock_end lies outside the record"
    }

    set error_end [expr {[lindex $out end] - $final}]
    if {abs($error_end) > 0.010} {
        no_figures "out ends [format %.4g [expr {$error_end * 1e3}]] mV from its operating point"
        return
    }
    set settled [measure::settle_time $times $out $final 0.010 $knock_end]
    emit recover_ms [expr {($settled - $knock_end) * 1e3}]
}

# The sensor's 1 pF over the mid-band gain, which carries the loop-gain error of about 1%
proc post::bench_ac {} {
    bench_passed_on {
        {m_gain_db gain_db any}
        {m_f_high_hz f_high_hz positive}
        {m_f_low_hz f_low_hz positive}
    }
    emit cf_ff [expr {1000.0 / pow(10.0, [logged m_gain_db] / 20.0)}]
}

proc post::bench_passed_on {rows} {
    foreach row $rows {
        lassign $row log_name name check
        set value [logged $log_name]
        if {$check eq "positive"} {
            positive $log_name $value
        }
        emit $name $value
    }
}

# MAIN

proc post::main {arguments} {
    variable passed_on
    variable benches
    variable run_folder
    variable log

    if {[llength $arguments] != 1} {
        error "usage: tclsh tools/post.tcl BENCH"
    }
    set bench [lindex $arguments 0]
    if {$bench ni $benches} {
        error "unknown bench '$bench'"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set run_folder $::env(SIGNOFF_DIR)
    set log [measure::read_figures [file join $run_folder run.log]]

    if {![dc_window_holds]} {
        return
    }
    if {[dict exists $passed_on $bench]} {
        bench_passed_on [dict get $passed_on $bench]
    } else {
        bench_$bench
    }
}

if {[catch {post::main $argv} message]} {
    puts stderr "post [lindex $argv 0]: $message"
    exit 1
}
