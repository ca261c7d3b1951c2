# RUN FOLDERS

set chatter {Circuit: megcharge bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 301
}

proc run_folder {figures {dc {out_vcm_mv = 1.5
vcm_div_mv = -0.8}}} {
    set folder [new_folder]
    write [file join $folder run.log] "$::chatter$dc\n$figures\n"
    return $folder
}

# Runs the post and checks its exit status; returns its output
proc post_output {folder bench status} {
    lassign [run_post $folder $bench] code output errors
    if {$code != $status} {
        error "post $bench exit $code, expected $status: $output $errors"
    }
    return $output
}

proc absent {output name} {
    if {[dict exists [figures_of $output] $name]} {
        error "$name is printed: [string map {\n " | "} $output]"
    }
}

# COMMON DC WINDOW

set ac_figures {m_gain_db = 20.1
m_f_high_hz = 4.5e4
m_f_low_hz = 12.5}

case post_ac_figures {
    set output [post_output [run_folder $::ac_figures] ac 0]
    same $output "gain_db = 20.1\nf_high_hz = 45000\nf_low_hz = 12.5\ncf_ff = 98.8553" output
}

case post_ac_feedback_capacitor {
    set folder [run_folder "m_gain_db = 26.0206\nm_f_high_hz = 4.5e4\nm_f_low_hz = 12.5"]
    near [figure_of [post_output $folder ac 0] cf_ff] 50.0 0.01 "cf_ff at twice the gain"
    set folder [run_folder "m_gain_db = 20\nm_f_high_hz = 4.5e4\nm_f_low_hz = 12.5"]
    near [figure_of [post_output $folder ac 0] cf_ff] 100.0 0.01 "cf_ff at 20 dB"
}

case post_dc_out_outside {
    set output [post_output [run_folder $::ac_figures "out_vcm_mv = 25.0\nvcm_div_mv = 0.5"] ac 0]
    same $output "no figures: out - vcm is 25 mV, outside 20 mV" output
}

case post_dc_out_negative_outside {
    set output [post_output [run_folder $::ac_figures "out_vcm_mv = -20.5\nvcm_div_mv = 0.5"] ac 0]
    same $output "no figures: out - vcm is -20.5 mV, outside 20 mV" output
}

case post_dc_vcm_outside {
    set output [post_output [run_folder $::ac_figures "out_vcm_mv = 2.0\nvcm_div_mv = -12"] ac 0]
    same $output "no figures: vcm - 0.4 VDD is -12 mV, outside 10 mV" output
}

case post_dc_edges_inside {
    set output [post_output [run_folder $::ac_figures "out_vcm_mv = -19.9\nvcm_div_mv = 9.9"] ac 0]
    near [figure_of $output gain_db] 20.1 1e-9 gain_db
}

case post_dc_missing_fails {
    post_output [run_folder $::ac_figures "vcm_div_mv = 0.5"] ac 1
}

case post_dc_garbled_fails {
    post_output [run_folder $::ac_figures "out_vcm_mv = 1.0\nvcm_div_mv = failed"] ac 1
}

# PASSED-ON FIGURES

case post_ac_missing_value_fails {
    lassign [run_post [run_folder "m_gain_db = 20.1\nm_f_low_hz = 12.5"] ac] code output errors
    same $code 1 "exit status"
    holds {[string match *m_f_high_hz* $errors]} "message names m_f_high_hz"
}

case post_ac_garbled_value_fails {
    post_output [run_folder "m_gain_db = nan\nm_f_high_hz = 4.5e4\nm_f_low_hz = 12.5"] ac 1
}

case post_ac_negative_edge_fails {
    post_output [run_folder "m_gain_db = 20.1\nm_f_high_hz = 4.5e4\nm_f_low_hz = -12.5"] ac 1
}

case post_offset {
    near [figure_of [post_output [run_folder "m_out_dc_mv = -3.2"] offset 0] out_dc_mv] -3.2 1e-9 out_dc_mv
}

case post_idle {
    near [figure_of [post_output [run_folder "m_power_uw = 10.8"] idle 0] power_uw] 10.8 1e-9 power_uw
}

case post_idle_zero_power_fails {
    post_output [run_folder "m_power_uw = 0"] idle 1
}

case post_psrr {
    near [figure_of [post_output [run_folder "m_rejection_db = 42.5"] psrr 0] rejection_db] 42.5 1e-9 rejection_db
}

# NOISE

case post_noise_root_sum_of_squares {
    set output [post_output [run_folder "m_out_vrms = 3e-4\nm_divider_vrms = 4e-4"] noise 0]
    near [figure_of $output out_uvrms] 500.0 0.01 out_uvrms
}

case post_noise_without_divider {
    set output [post_output [run_folder "m_out_vrms = 3e-4\nm_divider_vrms = 0"] noise 0]
    near [figure_of $output out_uvrms] 300.0 0.01 out_uvrms
}

case post_noise_missing_divider_fails {
    post_output [run_folder "m_out_vrms = 3e-4"] noise 1
}

# TONE

proc tone_folder {fundamental {wave 1}} {
    set folder [run_folder "plate_peak_v = 0.03\ntau_s = 0.5"]
    lassign [spectrum_of $fundamental] freqs mags
    write_table [file join $folder tone_spectrum.txt] {frequency mag} [list $freqs $mags]
    if {$wave} {
        lassign [samples 0 10e-3 1e-5 {0.72 - 0.4 * $t + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
        write_table [file join $folder tone_wave.txt] {time out} [list $times $values]
    }
    return $folder
}

# 125 Hz bins as ngspice gives for 8 ms, harmonics 2 and 3 at 1.5 and 3 mV
proc spectrum_of {fundamental} {
    set freqs [list]
    set mags [list]
    for {set i 0} {$i <= 160} {incr i} {
        lappend freqs [expr {$i * 125.0}]
        lappend mags 1e-9
    }
    lset mags 8 $fundamental
    lset mags 16 0.0015
    lset mags 24 0.003
    return [list $freqs $mags]
}

case post_tone_figures {
    set output [post_output [tone_folder 0.300] tone 0]
    near [figure_of $output fund_peak_v] 0.300 1e-6 fund_peak_v
    near [figure_of $output gain_db] 20.0 0.001 gain_db
    near [figure_of $output thd_db] [expr {20 * log10(sqrt(0.0015 ** 2 + 0.003 ** 2) / 0.3)}] 0.01 thd_db
    near [figure_of $output drift_mv] -200.0 2.0 drift_mv
}

case post_tone_amplitude_outside {
    set output [post_output [tone_folder 0.290] tone 0]
    near [figure_of $output fund_peak_v] 0.290 1e-6 fund_peak_v
    holds {[string match "*no figures: fundamental 0.29 V is outside 1% of 0.300 V*" $output]} "no-figures line"
    absent $output gain_db
    absent $output thd_db
    near [figure_of $output drift_mv] -200.0 2.0 drift_mv
}

case post_tone_missing_wave_fails {
    post_output [tone_folder 0.300 0] tone 1
}

case post_tone_garbled_spectrum_fails {
    set folder [tone_folder 0.300]
    set path [file join $folder tone_spectrum.txt]
    write $path "[slurp $path] 2.0125e+04  abc\n"
    post_output $folder tone 1
}

# LOOP

case post_loop_known_loop {
    set folder [run_deck tian_loop.sp]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\n"
    set output [post_output $folder loop 0]
    lassign [known_loop_margin] unity margin
    set gain [known_loop_gain 1000.0]
    set error [measure::cdiv $gain [measure::cadd {1.0 0.0} $gain]]
    near [figure_of $output phase_margin_deg] $margin 0.5 phase_margin_deg
    near [figure_of $output unity_hz] $unity [expr {0.01 * $unity}] unity_hz
    near [figure_of $output loop_gain_db] [expr {20 * log10([measure::cabs $gain])}] 0.1 loop_gain_db
    set low_gain [known_loop_gain 10.0]
    near [figure_of $output loop_gain_10hz_db] [expr {20 * log10([measure::cabs $low_gain])}] 0.1 \
        loop_gain_10hz_db
    near [figure_of $output closed_loop_error_db] [expr {20 * log10([measure::cabs $error])}] 0.1 \
        closed_loop_error_db
}

case post_loop_missing_probe_fails {
    post_output [run_folder ""] loop 1
}

# STARTUP

proc startup_folder {taus {ends {}}} {
    set folder [run_folder "op_vcm = 0.72\nop_out = 0.72\nop_vbp = 1.0"]
    set finals {vcm 0.72 out 0.72 vbp 1.0}
    set columns [list]
    foreach name {vcm out vbp} {
        set final [expr {[dict get $finals $name] + ([dict exists $ends $name] ? [dict get $ends $name] : 0.0)}]
        lassign [samples 0 50e-3 1e-4 "$final * (1.0 - exp(-\$t / [dict get $taus $name]))"] times values
        lappend columns $values
    }
    write_table [file join $folder startup_wave.txt] {time vcm out vbp} [list $times {*}$columns]
    return $folder
}

case post_startup_vcm_last {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}] startup 0]
    near [figure_of $output settle_ms] [expr {5.0 * log(72)}] 0.1 settle_ms
    holds {[string match "*settled last: vcm*" $output]} "vcm named last"
}

case post_startup_out_last {
    set output [post_output [startup_folder {vcm 3e-3 out 8e-3 vbp 1e-3}] startup 0]
    near [figure_of $output settle_ms] [expr {8.0 * log(72)}] 0.1 settle_ms
    holds {[string match "*settled last: out*" $output]} "out named last"
}

case post_startup_never_settles {
    set output [post_output [startup_folder {vcm 3e-3 out 2e-3 vbp 1e-3} {out 0.020}] startup 0]
    holds {[string match "*no figures: out ends 20 mV from its operating point*" $output]} "no-figures line"
    absent $output settle_ms
}

case post_startup_missing_op_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nop_vcm = 0.72\nop_out = 0.72\n"
    post_output $folder startup 1
}

# OVERLOAD

proc overload_folder {{end_error 0.0} {knock_end "knock_end_s = 3e-3"}} {
    set folder [run_folder "op_out = 0.72\n$knock_end"]
    set final [expr {0.72 + $end_error}]
    lassign [samples 0 20e-3 1e-5 "
        \$t < 2e-3 ? 0.72 : (\$t < 3e-3 ? 0.2 : $final - ($final - 0.2) * exp(-(\$t - 3e-3) / 1e-3))
    "] times values
    write_table [file join $folder overload_wave.txt] {time out} [list $times $values]
    return $folder
}

case post_overload_recovery {
    set output [post_output [overload_folder] overload 0]
    near [figure_of $output recover_ms] [expr {log(52)}] 0.02 recover_ms
}

case post_overload_never_recovers {
    set output [post_output [overload_folder -0.015] overload 0]
    holds {[string match "*no figures: out ends -15 mV from its operating point*" $output]} "no-figures line"
    absent $output recover_ms
}

case post_overload_missing_knock_fails {
    post_output [overload_folder 0.0 ""] overload 1
}

# ARGUMENTS

case post_unknown_bench_fails {
    post_output [run_folder ""] nokit 1
}

case post_missing_log_fails {
    post_output [new_folder] offset 1
}
