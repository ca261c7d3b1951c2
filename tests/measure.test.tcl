# SPECTRUM HELPERS

# Spectrum from 0 to 10 kHz in 100 Hz bins, with tones given as bin amplitude pairs
proc spectrum {tones {spacing 100.0} {bins 101}} {
    set freqs [list]
    set mags [list]
    for {set i 0} {$i < $bins} {incr i} {
        lappend freqs [expr {$i * $spacing}]
        lappend mags 1e-9
    }
    foreach {bin amplitude} $tones {
        lset mags $bin $amplitude
    }
    return [list $freqs $mags]
}

# FIGURES

set log_text {Circuit: megcharge ac
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
m_gain_db = 19.87
No. of Data Rows : 301
m_gain_db = 20.01
m_bad = nan
vcm_div_mv = -1.5e+00
}

case figures_last_wins {
    set path [file join [new_folder] run.log]
    write $path $::log_text
    set figures [measure::read_figures $path]
    near [measure::figure $figures m_gain_db] 20.01 1e-12 m_gain_db
    near [measure::figure $figures vcm_div_mv] -1.5 1e-12 vcm_div_mv
}

case figures_garbled_value_fails {
    set path [file join [new_folder] run.log]
    write $path $::log_text
    fails {measure::figure [measure::read_figures $path] m_bad} "*m_bad*not a number*"
}

case figures_missing_name_fails {
    set path [file join [new_folder] run.log]
    write $path $::log_text
    fails {measure::figure [measure::read_figures $path] m_f_high_hz} "*m_f_high_hz*missing*"
}

case figures_missing_file_fails {
    fails {measure::read_figures [file join [new_folder] run.log]} "missing file*"
}

case figures_empty_file_fails {
    set path [file join [new_folder] run.log]
    write $path " \n\n"
    fails {measure::read_figures $path} "empty file*"
}

# TABLES

case table_reads_columns {
    set path [file join [new_folder] wave.txt]
    write $path " time  out \n 0.00000000e+00  7.2e-01 \n 1.0e-06  -7.3e-01\n"
    set table [measure::read_table $path]
    same [dict get $table names] {time out} names
    same [measure::column $table out] {0.72 -0.73} out
    near [lindex [measure::column $table time] 1] 1e-6 1e-18 time
}

case table_missing_column_fails {
    set path [file join [new_folder] wave.txt]
    write $path "time out\n0 1\n"
    fails {measure::column [measure::read_table $path] vcm} "*column vcm*"
}

case table_missing_header_fails {
    set path [file join [new_folder] wave.txt]
    write $path "0 1\n1 2\n"
    fails {measure::read_table $path} "*no header*"
}

case table_short_row_fails {
    set path [file join [new_folder] wave.txt]
    write $path "time out\n0 1\n1\n"
    fails {measure::read_table $path} "*row 3 has 1 fields*"
}

case table_garbled_field_fails {
    set path [file join [new_folder] wave.txt]
    write $path "time out\n0 1\n1e-6 abc\n"
    fails {measure::read_table $path} "*not a number*"
}

case table_nan_field_fails {
    set path [file join [new_folder] wave.txt]
    write $path "time out\n0 nan\n"
    fails {measure::read_table $path} "*not a number*"
}

case table_header_only_fails {
    set path [file join [new_folder] wave.txt]
    write $path "time out\n"
    fails {measure::read_table $path} "*no data rows*"
}

case table_missing_file_fails {
    fails {measure::read_table [file join [new_folder] wave.txt]} "missing file*"
}

case table_empty_file_fails {
    set path [file join [new_folder] wave.txt]
    write $path ""
    fails {measure::read_table $path} "empty file*"
}

# HARMONICS AND THD

case thd_6mv_third_harmonic {
    lassign [spectrum {10 0.300 30 0.006}] freqs mags
    set amplitudes [measure::harmonics $freqs $mags 1000 9]
    same [llength $amplitudes] 9 count
    near [lindex $amplitudes 0] 0.300 1e-12 fundamental
    near [lindex $amplitudes 2] 0.006 1e-12 third
    near [measure::thd_db $amplitudes] -33.979 0.01 thd
}

case thd_two_harmonics_add_as_power {
    lassign [spectrum {10 0.300 20 0.003 40 0.004}] freqs mags
    near [measure::thd_db [measure::harmonics $freqs $mags 1000 9]] -35.563 0.01 thd
}

case harmonics_wrong_bin_not_counted {
    lassign [spectrum {10 0.300 30 0.006 35 0.030 22 0.030 58 0.030}] freqs mags
    set amplitudes [measure::harmonics $freqs $mags 1000 9]
    near [lindex $amplitudes 1] 1e-9 1e-12 second
    near [measure::thd_db $amplitudes] -33.979 0.01 thd
}

case harmonics_neighbour_bin_counted {
    lassign [spectrum {10 0.300 41 0.006 69 0.002}] freqs mags
    set amplitudes [measure::harmonics $freqs $mags 1000 9]
    near [lindex $amplitudes 3] 0.006 1e-12 fourth
    near [lindex $amplitudes 6] 0.002 1e-12 seventh
}

# 1 kHz lies at bin 16.7 of 60 Hz bins, so bins 16 to 18 are searched
case harmonics_nearest_bin_rounds {
    lassign [spectrum {18 0.300} 60.0 200] freqs mags
    near [lindex [measure::harmonics $freqs $mags 1000 2] 0] 0.300 1e-12 "bin 18"
    lassign [spectrum {15 0.300} 60.0 200] freqs mags
    near [lindex [measure::harmonics $freqs $mags 1000 2] 0] 1e-9 1e-12 "bin 15"
}

case harmonics_coarse_bins_fail {
    lassign [spectrum {3 0.3} 300.0 40] freqs mags
    fails {measure::harmonics $freqs $mags 1000 9} "*too coarse*"
}

case harmonics_beyond_spectrum_fail {
    lassign [spectrum {10 0.3} 100.0 51] freqs mags
    fails {measure::harmonics $freqs $mags 1000 9} "*harmonic 6*beyond*"
}

case harmonics_mismatched_lists_fail {
    lassign [spectrum {10 0.3}] freqs mags
    fails {measure::harmonics $freqs [lrange $mags 1 end] 1000 9} "*each with a magnitude*"
}

case thd_order_of_amplitudes {
    near [measure::thd_db {0.300 0.006}] -33.979 0.01 "fundamental first"
    near [measure::thd_db {0.006 0.300}] 33.979 0.01 "fundamental last"
}

case thd_zero_fundamental_fails {
    fails {measure::thd_db {0.0 0.006}} "*fundamental amplitude*"
    fails {measure::thd_db {-0.3 0.006}} "*fundamental amplitude*"
}

# CYCLE MEANS AND DRIFT

case cycle_means_whole_cycles_only {
    lassign [samples 0 3.5e-3 1e-6 {0.5 + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
    set cycles [measure::cycle_means $times $values 1e-3 0.0]
    same [llength [dict get $cycles means]] 3 "cycle count"
    foreach mean [dict get $cycles means] centre [dict get $cycles times] expected {0.5e-3 1.5e-3 2.5e-3} {
        near $mean 0.5 1e-9 mean
        near $centre $expected 1e-12 centre
    }
}

case cycle_means_of_a_ramp {
    lassign [samples 0 3e-3 1e-6 {2.0 * $t}] times values
    set cycles [measure::cycle_means $times $values 1e-3 0.25e-3]
    same [llength [dict get $cycles means]] 2 "cycle count"
    near [lindex [dict get $cycles times] 0] 0.75e-3 1e-12 "first centre"
    near [lindex [dict get $cycles means] 0] 1.5e-3 1e-9 "first mean"
    near [lindex [dict get $cycles means] 1] 3.5e-3 1e-9 "second mean"
}

case cycle_means_short_record_fails {
    lassign [samples 0 0.5e-3 1e-6 {$t}] times values
    fails {measure::cycle_means $times $values 1e-3 0.0} "*no whole period*"
}

case cycle_means_time_backwards_fails {
    fails {measure::cycle_means {0 1e-3 0.5e-3 2e-3} {0 0 0 0} 1e-3 0.0} "*does not increase*"
}

case drift_ramp_under_tone {
    lassign [samples 0 10e-3 1e-6 {0.6 + 2.0 * $t + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
    set cycles [measure::cycle_means $times $values 1e-3 0.0]
    set drift [measure::drift [dict get $cycles times] [dict get $cycles means] 0.5]
    near [dict get $drift slope] 2.0 0.02 slope
    near [dict get $drift shift] 1.0 0.01 shift
}

case drift_falling_ramp {
    lassign [samples 0 10e-3 1e-6 {0.6 - 2.0 * $t + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
    set cycles [measure::cycle_means $times $values 1e-3 0.0]
    set drift [measure::drift [dict get $cycles times] [dict get $cycles means] 0.25]
    near [dict get $drift slope] -2.0 0.02 slope
    near [dict get $drift shift] -0.5 0.005 shift
}

case drift_one_cycle_fails {
    fails {measure::drift {0.5e-3} {0.6} 0.5} "*two or more*"
}

# LEVEL UNDER A TONE

# A 100 Hz tone at 0.3 V peak on a level that starts at 0.7 V and approaches 0.7 V + shift with
# the time constant tau, 32 samples a cycle
proc tone_on_level {shift tau {stop 0.6} {tone 100.0}} {
    return [samples 0 $stop [expr {1.0 / (32.0 * $tone)}] \
        "0.7 + $shift * (1.0 - exp(-\$t / $tau)) + 0.3 * cos(2 * \$pi * $tone * \$t)"]
}

case level_falling_to_known_shift {
    lassign [tone_on_level -0.040 0.1] times values
    set level [measure::settled_level $times $values 0.01]
    near [dict get $level last] [expr {0.7 - 0.040 * (1.0 - exp(-5.95))}] 2e-6 last
    near [dict get $level last] 0.660 2e-4 "last within 0.2 mV of the final level"
    near [dict get $level final] 0.660 1e-6 final
    near [dict get $level tau] 0.1 1e-4 tau
    near [dict get $level record] 0.6 1e-9 record
    same [dict get $level cycles] 60 cycles
    # A cycle mean of exp(-t/tau) is its centre value times sinh(x)/x, x = T/(2 tau)
    near [dict get $level amplitude] [expr {0.040 * sinh(0.05) / 0.05}] 1e-7 amplitude
    same [dict get $level cycles] 60 cycles
}

case level_rising_to_known_shift {
    lassign [tone_on_level 0.040 0.1] times values
    set level [measure::settled_level $times $values 0.01]
    near [dict get $level last] 0.740 2e-4 last
    near [dict get $level tau] 0.1 1e-4 tau
    near [dict get $level amplitude] [expr {-0.040 * sinh(0.05) / 0.05}] 1e-7 amplitude
}

case level_at_1_khz {
    lassign [tone_on_level -0.020 0.04 0.3 1000.0] times values
    set level [measure::settled_level $times $values 1e-3]
    near [dict get $level last] [expr {0.68 + 0.02 * exp(-0.2995 / 0.04)}] 1e-7 last
    near [dict get $level tau] 0.04 1e-4 tau
    same [dict get $level cycles] 300 cycles
}

# Four time constants in the record: the level still moves, and the fit to the last third
# gives the final level
case level_record_of_four_tau_still_moving {
    lassign [tone_on_level -0.040 0.15] times values
    set level [measure::settled_level $times $values 0.01]
    same [dict get $level moving] 1 moving
    same [dict get $level fitted] tail fitted
    near [dict get $level tau] 0.15 1e-4 tau
    near [dict get $level final] 0.660 1e-6 final
    near [dict get $level last] [expr {0.66 + 0.04 * exp(-0.595 / 0.15) * sinh(1.0 / 30.0) * 30.0}] 1e-6 last
}

case level_record_of_one_and_a_half_tau_fails {
    lassign [tone_on_level -0.040 0.4] times values
    fails {measure::settled_level $times $values 0.01} "*holds 1.50 time constants of 0.4 s fitted to its last third, fewer than 2"
}

# A fast approach of +30 mV (20 ms) and a slow return of -10 mV (60 ms), as the Rf-Cf pole and a
# servo give: no one exponential follows the record, and the last third is flat
case level_two_modes_settled {
    lassign [samples 0 0.6 3.125e-4 {0.7 + 0.03 * (1.0 - exp(-$t / 0.02)) - 0.01 * (1.0 - exp(-$t / 0.06)) + 0.3 * cos(2 * $pi * 100 * $t)}] times values
    set level [measure::settled_level $times $values 0.01]
    same [dict get $level fitted] tail fitted
    same [dict get $level moving] 0 moving
    same [dict get $level tau] "" tau
    near [dict get $level last] 0.72 2e-5 last
}

# The same with a slow return of 250 ms, still moving after 0.6 s: the final level comes from
# the last third
case level_two_modes_still_moving {
    lassign [samples 0 0.6 3.125e-4 {0.7 + 0.03 * (1.0 - exp(-$t / 0.02)) - 0.01 * (1.0 - exp(-$t / 0.25)) + 0.3 * cos(2 * $pi * 100 * $t)}] times values
    set level [measure::settled_level $times $values 0.01]
    same [dict get $level fitted] tail fitted
    same [dict get $level moving] 1 moving
    near [dict get $level tau] 0.25 1e-3 tau
    near [dict get $level final] 0.72 1e-5 final
    near [dict get $level last] [expr {0.72 + 0.01 * exp(-0.595 / 0.25)}] 2e-5 last
}

case level_record_just_over_five_tau {
    lassign [tone_on_level -0.040 0.118] times values
    near [dict get [measure::settled_level $times $values 0.01] tau] 0.118 1e-4 tau
}

# A level that hardly moves has no time constant to fit, and that is no failure
case level_flat_has_no_time_constant {
    lassign [tone_on_level 0.0 0.1] times values
    set level [measure::settled_level $times $values 0.01]
    near [dict get $level last] 0.7 1e-9 last
    same [dict get $level tau] "" tau
    lassign [tone_on_level 50e-6 2.0] times values
    set level [measure::settled_level $times $values 0.01]
    same [dict get $level tau] "" "tau of a 14 uV creep"
    near [dict get $level last] [expr {0.7 + 50e-6 * (1.0 - exp(-0.2975))}] 1e-7 "last of a 14 uV creep"
}

case level_small_shift_still_fitted {
    lassign [tone_on_level 0.5e-3 0.05] times values
    set level [measure::settled_level $times $values 0.01]
    near [dict get $level tau] 0.05 1e-4 tau
    near [dict get $level last] 0.7005 1e-6 last
}

case level_ramp_fails {
    lassign [samples 0 0.6 3.125e-4 {0.7 - 0.02 * $t + 0.3 * cos(2 * $pi * 100 * $t)}] times values
    fails {measure::settled_level $times $values 0.01} "*still moves at the end of the record*"
}

case level_ringing_fails {
    lassign [samples 0 0.6 3.125e-4 \
        {0.7 + 0.005 * exp(-$t / 0.3) * sin(2 * $pi * 5 * $t) + 0.3 * cos(2 * $pi * 100 * $t)}] times values
    fails {measure::settled_level $times $values 0.01} "*do not follow one exponential approach*"
}

case level_five_cycles_fail {
    lassign [tone_on_level -0.040 0.01 0.05] times values
    fails {measure::settled_level $times $values 0.01} "*5 whole cycles*fewer than 6"
}

case level_garbled_record_fails {
    fails {measure::settled_level {0 0.01 0.005 0.02} {0.7 0.7 0.7 0.7} 0.01} "*does not increase*"
    fails {measure::settled_level {0 0.01 0.02} {0.7 0.7} 0.01} "*each with a time*"
}

case fit_too_few_points_fails {
    fails {measure::fit_approach {0.1 0.2 0.3} {1 2 3}} "*four or more*"
    fails {measure::fit_approach {0 0.1 0.2 0.3} {1 2 3 4}} "*positive and increasing*"
}

case last_fundamental_of_the_last_cycle {
    lassign [samples 0 0.05 3.125e-4 {0.7 + ($t < 0.04 ? 0.1 : 0.28) * sin(2 * $pi * 100 * $t + 0.3)}] times values
    near [measure::last_fundamental $times $values 0.01] 0.28 1e-6 "last cycle"
}

# With a period off by a factor of 2 either way the tone reads far from its amplitude. The
# cycle means of a cosine over half periods are right, so only this catches half the period.
case last_fundamental_wrong_period {
    lassign [tone_on_level 0.0 0.1 0.1] times values
    near [measure::last_fundamental $times $values 0.01] 0.3 1e-6 "right period"
    near [measure::last_fundamental $times $values 0.02] 0.0 1e-6 "twice the period"
    holds {abs([measure::last_fundamental $times $values 0.005] - 0.3) > 0.03} "half the period reads 0.3 V"
}

# SETTLING

case settle_rising_exponential {
    lassign [samples 0 10e-3 1e-6 {1.0 - exp(-$t / 1e-3)}] times values
    near [measure::settle_time $times $values 1.0 0.01] [expr {1e-3 * log(100)}] 1.5e-6 settle
}

case settle_falling_exponential {
    lassign [samples 0 20e-3 1e-6 {1.0 + 0.5 * exp(-$t / 2e-3)}] times values
    near [measure::settle_time $times $values 1.0 0.01] [expr {2e-3 * log(50)}] 1.5e-6 settle
}

case settle_never_out_is_zero {
    lassign [samples 0 1e-3 1e-6 {1.0 + 0.001 * sin(2 * $pi * 1000 * $t)}] times values
    same [measure::settle_time $times $values 1.0 0.01] 0.0 settle
}

case settle_ending_outside_fails {
    lassign [samples 0 10e-3 1e-6 {1.0 - exp(-$t / 1e-3)}] times values
    fails {measure::settle_time $times $values 1.1 0.01} "never settles*"
}

case settle_counted_from_start {
    lassign [samples 0 5e-3 1e-6 {($t > 0.9995e-3 && $t < 1.0005e-3) ? 0.5 : 1.0}] times values
    near [measure::settle_time $times $values 1.0 0.01 0.5e-3] 1e-3 1e-9 "from 0.5 ms"
    near [measure::settle_time $times $values 1.0 0.01 2e-3] 2e-3 1e-12 "from 2 ms"
}

case settle_latest_in_both_orders {
    lassign [samples 0 20e-3 1e-6 {1.0 - exp(-$t / 1e-3)}] times fast
    lassign [samples 0 20e-3 1e-6 {0.5 + exp(-$t / 2e-3)}] times slow
    set finals {fast 1.0 slow 0.5}
    set expected [expr {2e-3 * log(100)}]
    lassign [measure::settle_latest $times [dict create fast $fast slow $slow] $finals 0.01] time name
    near $time $expected 1.5e-6 "latest, fast first"
    same $name slow "name, fast first"
    lassign [measure::settle_latest $times [dict create slow $slow fast $fast] $finals 0.01] time name
    near $time $expected 1.5e-6 "latest, slow first"
    same $name slow "name, slow first"
}

case settle_latest_names_unsettled_signal {
    lassign [samples 0 20e-3 1e-6 {1.0 - exp(-$t / 1e-3)}] times fast
    fails {measure::settle_latest $times [dict create fast $fast late $fast] {fast 1.0 late 0.9} 0.01} \
        "late: never settles*"
}

case settle_latest_missing_final_fails {
    lassign [samples 0 20e-3 1e-6 {1.0}] times flat
    fails {measure::settle_latest $times [dict create vcm $flat out $flat] {vcm 1.0} 0.01} \
        "*out has no final*"
}

# LOOP GAIN

proc two_pole_gain {f} {
    set denominator [measure::cmul [list 1.0 [expr {$f / 10.0}]] [list 1.0 [expr {$f / 1e4}]]]
    return [measure::cdiv {1000.0 0.0} $denominator]
}

proc log_sweep {start decades points} {
    set freqs [list]
    for {set i 0} {$i <= $decades * $points} {incr i} {
        lappend freqs [expr {$start * 10 ** (double($i) / $points)}]
    }
    return $freqs
}

case phase_margin_two_poles {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs { two_pole_gain $f }]

    # |T| = 1 from the quadratic in f^2
    set a [expr {1.0 / (10.0 ** 2 * 1e4 ** 2)}]
    set b [expr {1.0 / 10.0 ** 2 + 1.0 / 1e4 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set unity [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180.0 - (atan($unity / 10.0) + atan($unity / 1e4)) * 180.0 / $::pi}]

    set result [measure::phase_margin $freqs $gains]
    near [dict get $result margin] $margin 0.5 "phase margin"
    near [dict get $result frequency] $unity [expr {0.01 * $unity}] "unity frequency"
    near [measure::db_at $freqs $gains 100.0] [expr {20 * log10([measure::cabs [two_pole_gain 100.0]])}] \
        0.01 "gain at 100 Hz"
}

case phase_margin_unwraps_past_180 {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs {
        set pole [list 1.0 [expr {$f / 100.0}]]
        measure::cdiv {1000.0 0.0} [measure::cmul [measure::cmul $pole $pole] $pole]
    }]

    # Three equal poles: |T| = 1 at 100 Hz * sqrt(1000^(2/3) - 1)
    set unity [expr {100.0 * sqrt(1000.0 ** (2.0 / 3.0) - 1.0)}]
    set margin [expr {180.0 - 3.0 * atan($unity / 100.0) * 180.0 / $::pi}]
    holds {$margin < -60} "unstable loop"
    near [dict get [measure::phase_margin $freqs $gains] margin] $margin 0.5 "phase margin"
}

# Two inverted all-pass sections with their corner at 1 Hz leave the gain unchanged and add
# 4 atan(f / 1 Hz) of phase, which the unwrapped phase carries to nearly a whole turn by the
# crossing. The margin is then the two poles' one less the phase still missing from 360 deg.
case phase_margin_wraps_whole_turns {
    set freqs [log_sweep 1.0 6 100]
    set plain [lmap f $freqs { two_pole_gain $f }]
    set turned [lmap f $freqs gain $plain {
        set lead [measure::cdiv [list 1.0 $f] [list 1.0 [expr {-$f}]]]
        measure::cmul [measure::cmul $gain $lead] $lead
    }]
    set result [measure::phase_margin $freqs $plain]
    set margin [dict get $result margin]
    set unity [dict get $result frequency]
    set missing [expr {360.0 - 4.0 * atan($unity) * 180.0 / $::pi}]
    holds {$margin > 0 && $margin < 180} "two poles' margin in range"
    near [dict get [measure::phase_margin $freqs $turned] margin] [expr {$margin - $missing}] 0.05 \
        "margin after a whole turn"
}

case phase_margin_sign_of_gain {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs { two_pole_gain $f }]
    set inverted [lmap gain $gains { measure::cmul {-1.0 0.0} $gain }]
    set margin [dict get [measure::phase_margin $freqs $gains] margin]
    set wrong [dict get [measure::phase_margin $freqs $inverted] margin]
    near [expr {abs($wrong - $margin)}] 180.0 0.5 "margin moved by inverting T"
}

case phase_margin_without_crossing_fails {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs { measure::cmul {0.0001 0.0} [two_pole_gain $f] }]
    fails {measure::phase_margin $freqs $gains} "*never falls through 0 dB*"
}

case db_at_between_points {
    set freqs {10.0 100.0 1000.0}
    set gains [lmap f $freqs { list 0.0 [expr {-1e4 / $f}] }]
    near [measure::db_at $freqs $gains 150.0] [expr {20 * log10(1e4 / 150.0)}] 1e-9 "gain at 150 Hz"
    near [measure::db_at $freqs $gains 10.0] 60.0 1e-9 "gain at the first point"
}

# A band-pass loop rises through 0 dB near 0.1 Hz and falls through it near 10 kHz
case phase_margin_skips_rising_crossing {
    set freqs [log_sweep 0.001 9 100]
    set gains [lmap f $freqs {
        set zero [list 0.0 [expr {$f / 10.0}]]
        measure::cdiv [measure::cmul {100.0 0.0} $zero]  [measure::cmul [list 1.0 [expr {$f / 10.0}]] [list 1.0 [expr {$f / 1e3}]]]
    }]
    set result [measure::phase_margin $freqs $gains]
    near [dict get $result frequency] 1e5 2e3 "unity frequency"
    near [dict get $result margin] 90.0 1.0 "phase margin"
}

case db_at_outside_sweep_fails {
    set freqs [log_sweep 10.0 3 10]
    set gains [lmap f $freqs { two_pole_gain $f }]
    fails {measure::db_at $freqs $gains 1.0} "*outside*"
    fails {measure::db_at $freqs $gains 1e5} "*outside*"
}

# An ideal probe gives v1 = T/(1 + T) and nothing else
case tian_ideal_probe {
    set freqs {10.0 100.0 1000.0}
    set gains [lmap f $freqs { two_pole_gain $f }]
    set v1 [lmap gain $gains { measure::cdiv $gain [measure::cadd {1.0 0.0} $gain] }]
    set zeros {{0.0 0.0} {0.0 0.0} {0.0 0.0}}
    foreach result [measure::tian $freqs $v1 $zeros $zeros $zeros] gain $gains {
        near [lindex $result 0] [lindex $gain 0] 1e-6 "real part"
        near [lindex $result 1] [lindex $gain 1] 1e-6 "imaginary part"
    }
}

case tian_short_vector_fails {
    fails {measure::tian {1.0 2.0} {{1 0} {1 0}} {{0 0}} {{0 0} {0 0}} {{0 0} {0 0}}} "*differ in length*"
}

# ARITHMETIC

case rss_known_answer {
    near [measure::rss {3e-4 4e-4}] 5e-4 1e-15 rss
    near [measure::rss {-3.0 0.0}] 3.0 1e-15 "rss with zero"
}

case rss_of_nothing_fails {
    fails {measure::rss {}} "*nothing*"
}

# DEVICE TABLES

proc device_table {rows} {
    set path [file join [new_folder] headroom_low.txt]
    write $path "device vds vdsat\n[join $rows \n]\n"
    return $path
}

case devices_read_rows {
    set devices [measure::read_devices [device_table {
        "m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt 0.683864 0.0917929"
        "m.xdut.xbias.xmgn1.msky130_fd_pr__nfet_01v8 5.53e-02 3.17e-02"
    }]]
    same [llength $devices] 2 count
    lassign [lindex $devices 1] name vds vdsat
    same $name m.xdut.xbias.xmgn1.msky130_fd_pr__nfet_01v8 name
    near $vds 0.0553 1e-12 vds
    near $vdsat 0.0317 1e-12 vdsat
}

case devices_missing_header_fails {
    set path [file join [new_folder] headroom_low.txt]
    write $path "m.xa 0.5 0.1\nm.xb 0.4 0.1\n"
    fails {measure::read_devices $path} "*no header*"
}

case devices_header_only_fails {
    set path [file join [new_folder] headroom_low.txt]
    write $path "device vds vdsat\n"
    fails {measure::read_devices $path} "*lists no device*"
}

case devices_short_row_fails {
    fails {measure::read_devices [device_table {"m.xa 0.5 0.1" "m.xb 0.4"}]} "*row 3 has 2 fields*"
}

case devices_garbled_value_fails {
    fails {measure::read_devices [device_table {"m.xa 0.5 0.1" "m.xb 0.4 nan"}]} "*row 3 vdsat is not a number*"
}

case devices_repeated_name_fails {
    fails {measure::read_devices [device_table {"m.xa 0.5 0.1" "m.xa 0.4 0.1"}]} "*m.xa twice*"
}

case devices_missing_file_fails {
    fails {measure::read_devices [file join [new_folder] headroom_low.txt]} "missing file*"
}

# LEAST HEADROOM

case headroom_least_in_both_orders {
    set deep {m.xsink 0.163 0.086}
    set shallow {m.xtail 0.684 0.092}
    lassign [measure::least_headroom [list $deep $shallow]] name value
    same $name m.xsink "name, least first"
    near $value 0.077 1e-12 "value, least first"
    lassign [measure::least_headroom [list $shallow $deep]] name value
    same $name m.xsink "name, least last"
    near $value 0.077 1e-12 "value, least last"
}

# A reversed device has a negative vds, and its headroom must not come out as |vds| - vdsat
case headroom_reversed_device_is_negative {
    lassign [measure::least_headroom {{m.xfwd 0.30 0.10} {m.xrev -0.30 0.10}}] name value
    same $name m.xrev name
    near $value -0.40 1e-12 value
}

case headroom_negative_vdsat_fails {
    fails {measure::least_headroom {{m.xp -0.30 -0.10}}} "*m.xp has vdsat*own polarity*"
}

case headroom_of_nothing_fails {
    fails {measure::least_headroom {}} "*no device*"
}

# The kit's PMOS and NMOS through the bench's own table loop: 0.5 V from drain to source
# in each device's own polarity, positive forward and negative reversed
case headroom_deck_polarity {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set folder [run_deck headroom_polarity.sp [list @KIT@ $kit]]
    set devices [measure::read_devices [file join $folder devices.txt]]
    same [llength $devices] 4 count
    foreach device $devices expected {0.5 -0.5 0.5 -0.5} {
        lassign $device name vds vdsat
        near $vds $expected 1e-4 "$name vds"
        holds {$vdsat > 0.02 && $vdsat < 0.3} "$name vdsat between 20 and 300 mV"
    }
    lassign [lindex $devices 0] name vds pmos_vdsat
    lassign [measure::least_headroom [lrange $devices 0 0]] name value
    near $value [expr {0.5 - $pmos_vdsat}] 1e-4 "forward PMOS headroom"
    lassign [measure::least_headroom $devices] name value
    holds {[string match m.x*r.* $name]} "a reversed device is the least ($name)"
    holds {$value < -0.5} "reversed headroom below -0.5 V ($value)"
}

# LOWEST SAMPLE

case lowest_trough_of_a_tone {
    lassign [samples 0 5e-3 1e-6 {0.72 + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
    lassign [measure::lowest $times $values] time value
    near $value 0.42 1e-9 value
    near $time 0.75e-3 1e-9 time
}

case lowest_in_both_orders {
    lassign [measure::lowest {0 1 2 3} {0.5 0.1 0.4 0.2}] time value
    same [list $time $value] {1 0.1} "deeper first"
    lassign [measure::lowest {0 1 2 3} {0.5 0.2 0.4 0.1}] time value
    same [list $time $value] {3 0.1} "deeper last"
}

case lowest_mismatched_lists_fail {
    fails {measure::lowest {0 1 2} {0.5 0.1}} "*each with a time*"
}

# STEPS

case step_edge_rising {
    lassign [samples 0 10e-3 1e-5 {$t < 5e-3 ? 0.0 : ($t < 5.01e-3 ? 0.01 * ($t - 5e-3) / 1e-5 : 0.01)}] times values
    set edge [measure::step_edge $times $values]
    near [dict get $edge step] 0.01 1e-12 step
    near [dict get $edge start] 5e-3 1e-9 start
    near [dict get $edge centre] 5.005e-3 1e-9 centre
}

case step_edge_falling {
    lassign [samples 0 10e-3 1e-6 {$t < 2e-3 ? 0.3 : ($t < 2.1e-3 ? 0.3 - 0.2 * ($t - 2e-3) / 1e-4 : 0.1)}] times values
    set edge [measure::step_edge $times $values]
    near [dict get $edge step] -0.2 1e-12 step
    near [dict get $edge start] 2e-3 1.5e-6 start
    near [dict get $edge centre] 2.05e-3 1e-9 centre
}

case step_edge_flat_fails {
    lassign [samples 0 10e-3 1e-5 {0.0}] times values
    fails {measure::step_edge $times $values} "no step*"
}

case step_edge_two_crossings_fail {
    lassign [samples 0 10e-3 1e-5 {$t < 2e-3 ? 0.0 : ($t < 4e-3 ? 0.01 : ($t < 6e-3 ? 0.0 : 0.01))}] times values
    fails {measure::step_edge $times $values} "*more than once*"
}

# LINES

case line_at_extrapolates {
    lassign [samples 0 10e-3 1e-5 {0.6 - 2.0 * $t}] times values
    near [measure::line_at $times $values 4e-3 6e-3 1e-3] 0.598 1e-9 "line read before its window"
    near [measure::line_at $times $values 4e-3 6e-3 9e-3] 0.582 1e-9 "line read after its window"
}

# A least-squares line through a parabola over [a, b], read at 0, misses by (a^2 + 4ab + b^2)/6
case line_at_through_a_parabola {
    lassign [samples 0 10e-3 1e-6 {($t * 1e3) ** 2}] times values
    near [measure::line_at $times $values 1e-3 4e-3 0.0] [expr {-(1 + 16 + 16) / 6.0}] 1e-3 "value at 0"
}

case line_at_window_outside_fails {
    lassign [samples 0 10e-3 1e-5 {$t}] times values
    fails {measure::line_at $times $values 9e-3 11e-3 9e-3} "*outside the record*"
}

case line_at_sparse_window_fails {
    lassign [samples 0 10e-3 1e-3 {$t}] times values
    fails {measure::line_at $times $values 2.1e-3 2.9e-3 2e-3} "*fewer than two samples*"
}

# SERVO LOOP UNDER A TONE

# Samples of a sum of sines at the injected frequencies, with a drifting level and a tone
proc servo_record {amplitudes phases {drift 0.0} {tone 0.0} {stop 14.0} {step 0.002}} {
    set times [list]
    set values [list]
    for {set t 0.0} {$t <= $stop + 1e-9} {set t [expr {$t + $step}]} {
        set v [expr {0.3 + $drift * (1.0 - exp(-$t / 5.0)) + $tone * sin(2 * $::pi * 100.0 * $t)}]
        foreach f {0.1 0.2 0.4 0.8 1.6} a $amplitudes p $phases {
            set v [expr {$v + $a * sin(2 * $::pi * $f * $t + $p)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

case sine_fit_known_phasors {
    set amplitudes {2e-3 1e-3 3e-3 0.5e-3 4e-3}
    set phases {0.0 1.0 -2.0 0.5 3.0}
    lassign [servo_record $amplitudes $phases] times values
    set phasors [measure::sine_fit $times $values {0.1 0.2 0.4 0.8 1.6} 4.0 14.0]
    foreach phasor $phasors a $amplitudes p $phases f {0.1 0.2 0.4 0.8 1.6} {
        near [measure::cabs $phasor] $a [expr {1e-3 * $a}] "amplitude at $f Hz"
        lassign $phasor re im
        set angle [expr {atan2($im, $re)}]
        set expected [expr {$p - $::pi / 2.0}]
        set error [expr {$angle - $expected - 2 * $::pi * round(($angle - $expected) / (2 * $::pi))}]
        near $error 0.0 1e-3 "phase at $f Hz"
    }
}

case sine_fit_ignores_drift_and_tone {
    lassign [servo_record {2e-3 2e-3 2e-3 2e-3 2e-3} {0 0 0 0 0} 0.09 0.3] times values
    set phasors [measure::sine_fit $times $values {0.1 0.2 0.4 0.8 1.6} 4.0 14.0]
    # The exponential drift moves 35 mV within the window, and the quadratic leaves about 4% of
    # it at the injected frequencies
    near [measure::cabs [lindex $phasors 0]] 2e-3 1e-4 "0.1 Hz amplitude under a drift of 90 mV"
    near [measure::cabs [lindex $phasors 4]] 2e-3 1e-4 "1.6 Hz amplitude under a drift of 90 mV"
}

case sine_fit_window_outside_fails {
    lassign [servo_record {1e-3 1e-3 1e-3 1e-3 1e-3} {0 0 0 0 0}] times values
    fails {measure::sine_fit $times $values {0.1 0.2} 4.0 15.0} "*outside the record*"
    fails {measure::sine_fit $times $values {0.1 -0.2} 4.0 14.0} "*must be positive*"
    fails {measure::sine_fit $times $values {0.1 0.2} 5.0 5.01} "*too few*"
}

case margin_or_below_without_crossing {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs { measure::cmul {0.0001 0.0} [two_pole_gain $f] }]
    set result [measure::margin_or_below $freqs $gains]
    near [dict get $result margin] 180.0 1e-9 "margin of a loop below 0 dB"
    same [dict get $result frequency] "" "unity frequency"
    near [dict get $result peak_db] [expr {20 * log10([measure::cabs [lindex $gains 0]])}] 1e-9 "peak"
}

case margin_or_below_with_crossing {
    set freqs [log_sweep 1.0 6 100]
    set gains [lmap f $freqs { two_pole_gain $f }]
    near [dict get [measure::margin_or_below $freqs $gains] margin] \
        [dict get [measure::phase_margin $freqs $gains] margin] 1e-9 "margin"
}
