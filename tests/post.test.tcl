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

proc tone_folder {fundamental {wave 1} {target "target_peak_v = 0.3"} {tone 1000.0} {gf_low 0.06}} {
    set tone_line [expr {$tone eq "" ? "" : "tone_hz = $tone"}]
    set folder [run_folder "plate_peak_v = 0.03\ntau_s = 0.5\n$target\n$tone_line"]
    set bin [expr {$tone eq "" ? 125.0 : $tone / 8.0}]
    lassign [spectrum_of $fundamental $bin] freqs mags
    write_table [file join $folder tone_spectrum.txt] {frequency mag} [list $freqs $mags]
    if {$wave} {
        set f [expr {$tone eq "" ? 1000.0 : $tone}]
        lassign [samples 0 [expr {10.0 / $f}] [expr {0.01 / $f}] \
            "0.72 - 0.0004 * $f * \$t + 0.3 * sin(2 * \$pi * $f * \$t)"] times out
        lassign [samples 0 [expr {10.0 / $f}] [expr {0.01 / $f}] \
            "$gf_low + 0.3 + 0.3 * sin(2 * \$pi * $f * \$t)"] times gf
        write_table [file join $folder tone_wave.txt] {time out gf} [list $times $out $gf]
    }
    return $folder
}

# Bins an eighth of the tone apart, as ngspice gives for eight cycles, harmonics 2 and 3 at 1.5
# and 3 mV
proc spectrum_of {fundamental {bin 125.0}} {
    set freqs [list]
    set mags [list]
    for {set i 0} {$i <= 160} {incr i} {
        lappend freqs [expr {$i * $bin}]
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
    near [figure_of $output gf_trough_mv] 60.0 1e-3 gf_trough_mv
}

# A tenth of the tone: the harmonics are read at 200 and 300 Hz and the drift over 10 ms cycles
case post_tone_at_100_hz {
    set output [post_output [tone_folder 0.300 1 "target_peak_v = 0.3" 100.0] tone 0]
    near [figure_of $output thd_db] [expr {20 * log10(sqrt(0.0015 ** 2 + 0.003 ** 2) / 0.3)}] 0.01 thd_db
    near [figure_of $output drift_mv] -20.0 0.2 drift_mv
}

case post_tone_harmonics_off_the_tone {
    set folder [tone_folder 0.300 1 "target_peak_v = 0.3" 100.0]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nplate_peak_v = 0.03\ntau_s = 0.5\ntarget_peak_v = 0.3\ntone_hz = 1000\n"
    post_output $folder tone 1
}

case post_tone_gf_below_vss {
    set output [post_output [tone_folder 0.300 1 "target_peak_v = 0.3" 1000.0 -0.05] tone 0]
    near [figure_of $output gf_trough_mv] -50.0 1e-3 gf_trough_mv
}

case post_tone_amplitude_outside {
    set output [post_output [tone_folder 0.290] tone 0]
    near [figure_of $output fund_peak_v] 0.290 1e-6 fund_peak_v
    holds {[string match "*no figures: fundamental 0.29 V is outside 1% of 0.300 V*" $output]} "no-figures line"
    absent $output gain_db
    absent $output thd_db
    absent $output gf_trough_mv
    near [figure_of $output drift_mv] -200.0 2.0 drift_mv
}

case post_tone_other_target {
    set output [post_output [tone_folder 0.100 1 "target_peak_v = 0.1"] tone 0]
    near [figure_of $output gain_db] [expr {20 * log10(0.1 / 0.03)}] 0.001 gain_db
    near [figure_of $output thd_db] [expr {20 * log10(sqrt(0.0015 ** 2 + 0.003 ** 2) / 0.1)}] 0.01 thd_db
    set output [post_output [tone_folder 0.300 1 "target_peak_v = 0.1"] tone 0]
    absent $output gain_db
}

case post_tone_missing_target_fails {
    post_output [tone_folder 0.300 1 ""] tone 1
}

case post_tone_missing_tone_fails {
    post_output [tone_folder 0.300 1 "target_peak_v = 0.3" ""] tone 1
}

case post_tone_missing_wave_fails {
    post_output [tone_folder 0.300 0] tone 1
}

case post_tone_missing_gf_fails {
    set folder [tone_folder 0.300]
    lassign [samples 0 10e-3 1e-5 {0.72 + 0.3 * sin(2 * $pi * 1000 * $t)}] times values
    write_table [file join $folder tone_wave.txt] {time out} [list $times $values]
    post_output $folder tone 1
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

# Each signal rises to its operating point, and at 50 ms the plate steps by 10 mV with a
# 10 us edge. The output then steps by -gain times that from the edge's centre, settling
# with 8 us and drooping with tau_low. settle_n rises from 0 to top in 100 us from release,
# after every signal has settled, and drops back at relapse.
proc startup_folder {taus {ends {}} {options {}}} {
    set options [dict merge {gain 10.0 tau_low 4e-3 step_at 50e-3 stop 51e-3 settle_end 50e-3 plate 1
        release 45e-3 top 1.8 relapse "" settle_n 1} $options]
    dict with options {}
    set folder [run_folder "op_vcm = 0.72\nop_out = 0.72\nop_vbp = 1.0\nop_settle_n = 1.8\nsettle_end_s = $settle_end"]
    set finals {vcm 0.72 out 0.72 vbp 1.0}
    set centre [expr {$step_at + 5e-6}]
    set columns [list]
    foreach name {vcm out vbp} {
        set final [expr {[dict get $finals $name] + ([dict exists $ends $name] ? [dict get $ends $name] : 0.0)}]
        set expression "$final * (1.0 - exp(-\$t / [dict get $taus $name]))"
        if {$name eq "out"} {
            append expression " + (\$t < $centre ? 0.0 : -$gain * 0.01 * exp(-(\$t - $centre) / $tau_low)\
                * (1.0 - exp(-(\$t - $centre) / 8e-6)))"
        }
        lassign [samples 0 $stop 1e-5 $expression] times values
        lappend columns $values
    }
    set names {time vcm out vbp}
    if {$plate} {
        lassign [samples 0 $stop 1e-5 "\$t < $step_at ? 0.0 : min(0.01, 0.01 * (\$t - $step_at) / 1e-5)"] times values
        lappend columns $values
        lappend names plate
    }
    if {$settle_n} {
        set expression "\$t < $release ? 0.0 : min($top, $top * (\$t - $release) / 1e-4)"
        if {$relapse ne ""} {
            set expression "\$t >= $relapse ? 0.0 : $expression"
        }
        lassign [samples 0 $stop 1e-5 $expression] times values
        lappend columns $values
        lappend names settle_n
    }
    write_table [file join $folder startup_wave.txt] $names [list $times {*}$columns]
    return $folder
}

# The output leaves its band after the step, which must not count against settling
case post_startup_vcm_last {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}] startup 0]
    near [figure_of $output settle_ms] [expr {5.0 * log(72)}] 0.1 settle_ms
    holds {[string match "*settled last: vcm*" $output]} "vcm named last"
    near [figure_of $output step_gain_db] 20.0 0.03 step_gain_db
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
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nop_vcm = 0.72\nop_out = 0.72\nsettle_end_s = 50e-3\n"
    post_output $folder startup 1
}

case post_startup_step_gain {
    set taus {vcm 5e-3 out 3e-3 vbp 1e-3}
    set output [post_output [startup_folder $taus {} {gain 10.0 tau_low 15e-3}] startup 0]
    near [figure_of $output step_gain_db] 20.0 0.005 "step_gain_db, 15 ms droop"
    near [figure_of $output plate_step_mv] 10.0 1e-9 plate_step_mv
    near [figure_of $output out_step_mv] -100.0 0.1 out_step_mv
    set output [post_output [startup_folder $taus {} {gain 5.0}] startup 0]
    near [figure_of $output step_gain_db] [expr {20 * log10(5.0)}] 0.03 "step_gain_db at half the gain"
}

case post_startup_step_gain_sign_removed {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {gain -10.0}] startup 0]
    near [figure_of $output out_step_mv] 100.0 0.5 out_step_mv
    near [figure_of $output step_gain_db] 20.0 0.03 step_gain_db
}

case post_startup_dead_output {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {gain 0.0}] startup 0]
    set figures [figures_of $output]
    holds {![dict exists $figures step_gain_db] || [dict get $figures step_gain_db] < -60} \
        "no gain from a dead output"
}

case post_startup_step_inside_settle_record_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {settle_end 60e-3 stop 61e-3}]
    lassign [run_post $folder startup] code output errors
    same $code 1 "exit status"
    holds {[string match "*inside the settle record*" $errors]} "message names the settle record"
}

case post_startup_missing_plate_fails {
    post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {plate 0}] startup 1
}

case post_startup_missing_settle_end_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nop_vcm = 0.72\nop_out = 0.72\nop_vbp = 1.0\nop_settle_n = 1.8\n"
    post_output $folder startup 1
}

case post_startup_flat_plate_fails {
    post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {step_at 60e-3}] startup 1
}

case post_startup_short_record_fails {
    post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {stop 50.2e-3}] startup 1
}

case post_startup_garbled_plate_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}]
    set path [file join $folder startup_wave.txt]
    write $path "[slurp $path] 5.1e-02  7.2e-01  6.2e-01  1.0  ten  1.8\n"
    post_output $folder startup 1
}

case post_startup_release {
    set taus {vcm 5e-3 out 3e-3 vbp 1e-3}
    set output [post_output [startup_folder $taus {} {release 2e-3}] startup 0]
    near [figure_of $output release_ms] 2.05 1e-6 "release_ms at 2 ms"
    near [figure_of $output settle_ms] [expr {5.0 * log(72)}] 0.1 "settle_ms with an early release"
    set output [post_output [startup_folder $taus {} {release 4e-3}] startup 0]
    near [figure_of $output release_ms] 4.05 1e-6 "release_ms at 4 ms"
}

# Half of the operating point's level, not of the level reached, marks the release
case post_startup_release_short_of_half {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {top 0.85}] startup 0]
    holds {[string match "*no figures: settle_n is never released*" $output]} "no-release line"
    absent $output release_ms
    near [figure_of $output step_gain_db] 20.0 0.03 "step_gain_db without a release"
}

case post_startup_settle_n_stuck_low {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {release 1.0}] startup 0]
    holds {[string match "*no figures: settle_n is never released*" $output]} "no-release line"
    absent $output release_ms
}

case post_startup_settle_n_falls_again {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {release 2e-3 relapse 30e-3}] startup 0]
    holds {[string match "*no figures: settle_n falls again at 30 ms*" $output]} "relapse line"
    absent $output release_ms
}

case post_startup_settle_n_never_asserted {
    set output [post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {release -1.0}] startup 0]
    holds {[string match "*no figures: settle_n starts at 1.8 V, not asserted*" $output]} "not-asserted line"
    absent $output release_ms
}

case post_startup_missing_settle_n_fails {
    post_output [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3} {} {settle_n 0}] startup 1
}

case post_startup_missing_op_settle_n_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nop_vcm = 0.72\nop_out = 0.72\nop_vbp = 1.0\nsettle_end_s = 50e-3\n"
    post_output $folder startup 1
}

case post_startup_garbled_settle_n_fails {
    set folder [startup_folder {vcm 5e-3 out 3e-3 vbp 1e-3}]
    set path [file join $folder startup_wave.txt]
    write $path "[slurp $path] 5.1e-02  7.2e-01  6.2e-01  1.0  1.0e-02  high\n"
    post_output $folder startup 1
}

# HEADROOM

set headroom_low {m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt 0.684 0.092
m.xdut.xota.xmsinko.msky130_fd_pr__nfet_01v8_lvt 0.163 0.086
m.xdut.xbias.xmdn.msky130_fd_pr__nfet_01v8_lvt 0.164 0.084}

set headroom_high {m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt 0.684 0.092
m.xdut.xota.xmsinko.msky130_fd_pr__nfet_01v8_lvt 0.170 0.086
m.xdut.xbias.xmdn.msky130_fd_pr__nfet_01v8_lvt 0.164 0.094}

proc headroom_folder {{extremes {}} {tables {}}} {
    set extremes [dict merge {low_out_vcm_mv -299.9 low_vcm_div_mv 0.2 high_out_vcm_mv 299.9 high_vcm_div_mv 0.2} $extremes]
    set lines [list]
    dict for {name value} $extremes {
        lappend lines "$name = $value"
    }
    set folder [run_folder [join $lines \n]]

    set tables [dict merge [dict create low $::headroom_low high $::headroom_high] $tables]
    dict for {extreme rows} $tables {
        write [file join $folder headroom_$extreme.txt] "device vds vdsat\n$rows\n"
    }
    return $folder
}

case post_headroom_figures {
    set output [post_output [headroom_folder] headroom 0]
    near [figure_of $output headroom_low_mv] 77.0 1e-6 headroom_low_mv
    near [figure_of $output headroom_high_mv] 70.0 1e-6 headroom_high_mv
    near [figure_of $output headroom_mv] 70.0 1e-6 headroom_mv
    holds {[string match "*least at the low extreme: m.xdut.xota.xmsinko.*" $output]} "device at the low extreme"
    holds {[string match "*least at the high extreme: m.xdut.xbias.xmdn.*" $output]} "device at the high extreme"
    holds {[string match "*least overall: m.xdut.xbias.xmdn.* at the high extreme*" $output]} "device overall"
}

case post_headroom_least_at_low {
    set output [post_output [headroom_folder {} [dict create low $::headroom_high high $::headroom_low]] headroom 0]
    near [figure_of $output headroom_mv] 70.0 1e-6 headroom_mv
    holds {[string match "*least overall: m.xdut.xbias.xmdn.* at the low extreme*" $output]} "device overall"
}

case post_headroom_reversed_pmos {
    set rows "$::headroom_low\nm.xdut.xota.xmcpr.msky130_fd_pr__pfet_01v8_lvt -0.020 0.105"
    set output [post_output [headroom_folder {} [dict create low $rows]] headroom 0]
    near [figure_of $output headroom_mv] -125.0 1e-6 headroom_mv
}

case post_headroom_extreme_off_target {
    set output [post_output [headroom_folder {low_out_vcm_mv -290.0}] headroom 0]
    holds {[string match "*no figures: out - vcm at the low extreme is -290 mV*" $output]} "no-figures line"
    absent $output headroom_mv
    absent $output headroom_low_mv
}

case post_headroom_vcm_off_at_extreme {
    set output [post_output [headroom_folder {high_vcm_div_mv 12.0}] headroom 0]
    holds {[string match "*no figures: vcm - 0.4 VDD at the high extreme is 12 mV*" $output]} "no-figures line"
    absent $output headroom_mv
}

case post_headroom_missing_table_fails {
    set folder [headroom_folder]
    file delete [file join $folder headroom_high.txt]
    post_output $folder headroom 1
}

case post_headroom_garbled_table_fails {
    set rows "$::headroom_high\nm.xdut.xota.xmcpr.msky130_fd_pr__pfet_01v8_lvt 0.105"
    post_output [headroom_folder {} [dict create high $rows]] headroom 1
}

case post_headroom_missing_extreme_figure_fails {
    set folder [headroom_folder]
    write [file join $folder run.log] "$::chatter\nout_vcm_mv = 1.5\nvcm_div_mv = -0.8\nlow_out_vcm_mv = -299.9\nlow_vcm_div_mv = 0.2\nhigh_vcm_div_mv = 0.2\n"
    post_output $folder headroom 1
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

# DRIFT

# A tone of the given peak switched on at 0.7 V, whose level approaches 0.7 V + shift with the
# time constant tau, 32 samples a cycle. The output steps by one peak as the tone starts, as the
# inverting channel's does. The log's tone may differ from the record's.
proc drift_folder {shift tau {stop 0.6} {tone 100.0} {peak 0.3} {logged_tone ""} {operating 0.7}} {
    if {$logged_tone eq ""} {
        set logged_tone $tone
    }
    set folder [run_folder "op_out = $operating\ntarget_peak_v = 0.3\ntone_hz = $logged_tone\nplate_peak_v = 0.027\ntran_reltol = 1e-05"]
    lassign [samples 0 $stop [expr {1.0 / (32.0 * $tone)}] \
        "\$t == 0 ? 0.7 : 0.7 + $shift * (1.0 - exp(-\$t / $tau)) - $peak * cos(2 * \$pi * $tone * \$t)"] times out
    write_table [file join $folder drift_wave.txt] {time out} [list $times $out]
    return $folder
}

case post_drift_falling {
    set output [post_output [drift_folder -0.040 0.1] drift 0]
    near [figure_of $output shift_mv] -40.0 0.2 shift_mv
    near [figure_of $output shift_mv] [expr {-40.0 * (1.0 - exp(-5.95))}] 1e-3 "shift_mv, exactly"
    near [figure_of $output tau_ms] 100.0 0.1 tau_ms
    near [figure_of $output record_s] 0.6 1e-6 record_s
    near [figure_of $output out_peak_v] 0.3 1e-5 out_peak_v
    near [figure_of $output trough_v] [expr {0.7 - 0.040 * (1.0 - exp(-6.0)) - 0.3}] 1e-5 trough_v
}

case post_drift_rising {
    set output [post_output [drift_folder 0.040 0.1] drift 0]
    near [figure_of $output shift_mv] 40.0 0.2 shift_mv
    near [figure_of $output tau_ms] 100.0 0.1 tau_ms
}

# The shift counts from the operating point in the log, not from the record's level
case post_drift_from_the_operating_point {
    set folder [drift_folder -0.040 0.1]
    write [file join $folder run.log] [string map {"op_out = 0.7" "op_out = 0.72"} [slurp [file join $folder run.log]]]
    post_output $folder drift 1
}

case post_drift_at_1_khz {
    set output [post_output [drift_folder -0.020 0.04 0.3 1000.0] drift 0]
    near [figure_of $output shift_mv] -20.0 0.02 shift_mv
    near [figure_of $output tau_ms] 40.0 0.05 tau_ms
}

# Four time constants in the record: the final level lies farther from the operating point
# than the last cycle mean, and counts
case post_drift_short_record_counts_the_final_level {
    set output [post_output [drift_folder -0.040 0.15] drift 0]
    near [figure_of $output shift_mv] -40.0 1e-3 shift_mv
    near [figure_of $output left_mv] [expr {-40.0 * exp(-0.595 / 0.15) * sinh(1.0 / 30.0) * 30.0}] 1e-3 left_mv
    holds {[string match "*the level still moves: -0.758 mV left after the record*" $output]} "still-moving line"
}

# A level that overshoots and returns slowly: the last cycle mean lies farther from the
# operating point than the final level, and counts
case post_drift_short_record_counts_the_last_mean {
    set folder [drift_folder 0.0 0.1]
    lassign [samples 0 0.6 3.125e-4 \
        {$t == 0 ? 0.7 : 0.7 + 0.03 * (1.0 - exp(-$t / 0.02)) - 0.01 * (1.0 - exp(-$t / 0.25)) - 0.3 * cos(2 * $pi * 100 * $t)}] times out
    write_table [file join $folder drift_wave.txt] {time out} [list $times $out]
    set output [post_output $folder drift 0]
    near [figure_of $output shift_mv] [expr {20.0 + 10.0 * exp(-0.595 / 0.25)}] 0.02 shift_mv
    near [figure_of $output left_mv] [expr {-10.0 * exp(-0.595 / 0.25)}] 0.02 left_mv
}

case post_drift_reltol_printed {
    set output [post_output [drift_folder -0.040 0.1] drift 0]
    near [figure_of $output tran_reltol] 1e-5 1e-12 tran_reltol
}

case post_drift_without_reltol_fails {
    set folder [drift_folder -0.040 0.1]
    write [file join $folder run.log] [string map {"tran_reltol = 1e-05" ""} [slurp [file join $folder run.log]]]
    post_output $folder drift 1
}

case post_drift_record_too_short_fails {
    lassign [run_post [drift_folder -0.040 0.4] drift] code output errors
    same $code 1 "exit status"
    holds {[string match "*fewer than 2*" $errors]} "message names the two time constants"
    absent $output shift_mv
}

case post_drift_flat {
    set output [post_output [drift_folder 0.0 0.1] drift 0]
    near [figure_of $output shift_mv] 0.0 1e-6 shift_mv
    absent $output tau_ms
    holds {[string match "*no time constant: the cycle means span * mV*" $output]} "no-time-constant line"
}

case post_drift_amplitude_outside {
    set output [post_output [drift_folder -0.040 0.1 0.6 100.0 0.296] drift 0]
    near [figure_of $output out_peak_v] 0.296 1e-5 out_peak_v
    holds {[string match "*no figures: the last cycle's fundamental 0.296 V is outside 1% of 0.300 V*" $output]} "no-figures line"
    absent $output shift_mv
}

case post_drift_amplitude_inside {
    set output [post_output [drift_folder -0.040 0.1 0.6 100.0 0.2975] drift 0]
    near [figure_of $output shift_mv] -40.0 0.2 shift_mv
}

case post_drift_period_off_by_two {
    set output [post_output [drift_folder -0.040 0.1 0.6 100.0 0.3 50.0] drift 0]
    absent $output shift_mv
    set output [post_output [drift_folder -0.040 0.1 0.6 100.0 0.3 200.0] drift 0]
    absent $output shift_mv
}

case post_drift_missing_wave_fails {
    set folder [drift_folder -0.040 0.1]
    file delete [file join $folder drift_wave.txt]
    post_output $folder drift 1
}

case post_drift_garbled_wave_fails {
    set folder [drift_folder -0.040 0.1]
    set path [file join $folder drift_wave.txt]
    set lines [split [slurp $path] \n]
    lset lines 500 " 1.5e-01  nan "
    write $path [join $lines \n]
    post_output $folder drift 1
}

case post_drift_missing_operating_point_fails {
    set folder [drift_folder -0.040 0.1]
    write [file join $folder run.log] [string map {"op_out = 0.7" ""} [slurp [file join $folder run.log]]]
    post_output $folder drift 1
}

case post_drift_record_after_the_start_fails {
    set folder [drift_folder -0.040 0.1]
    set table [measure::read_table [file join $folder drift_wave.txt]]
    set times [lrange [measure::column $table time] 10 end]
    set out [lrange [measure::column $table out] 10 end]
    write_table [file join $folder drift_wave.txt] {time out} [list $times $out]
    post_output $folder drift 1
}

# ARGUMENTS

case post_unknown_bench_fails {
    post_output [run_folder ""] nokit 1
}

case post_missing_log_fails {
    post_output [new_folder] offset 1
}
