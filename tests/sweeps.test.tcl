source [file join $root tools sweeps.tcl]

proc tone_run {folder corner target figures {well 1} {servo 1} {sink 1}} {
    set run [file join $folder spec tone $corner]
    write [file join $run run.log] "target_peak_v = $target\nleak_well = $well\nleak_servo = $servo\nleak_sink = $sink\n"
    write [file join $run post.log] $figures
}

case sweeps_median_skips_the_tone {
    set freqs {900.0 950.0 1000.0 1050.0 1100.0}
    set densities {1.0 3.0 100.0 2.0 5.0}
    near [sweeps::median_near $freqs $densities 1000.0] 3.0 1e-12 "median near 1 kHz"
}

case sweeps_median_without_bins_fails {
    fails {sweeps::median_near {10.0 20.0} {1.0 1.0} 1000.0} "*no bins*"
}

case sweeps_transistor_points_by_amplitude {
    set folder [new_folder]
    tone_run $folder slow_cold_out_peak_0.45 0.45 "thd_db = -44.8\ndrift_mv = 0.3\n"
    tone_run $folder slow_cold_out_peak_0.1 0.1 "thd_db = -64.3\ndrift_mv = -1.1\n"
    set points [sweeps::transistor_points $folder]
    near [lindex $points 0 0] 0.1 1e-12 "first amplitude"
    near [measure::figure [lindex $points 1 1] thd_db] -44.8 1e-12 "THD at 0.45 V"
}

case sweeps_transistor_points_without_target_fails {
    set folder [new_folder]
    tone_run $folder slow_cold 0.3 "thd_db = -61\n"
    write [file join $folder spec tone slow_cold run.log] "no amplitude here\nleak_well = 1\nleak_servo = 1\nleak_sink = 1\n"
    fails {sweeps::transistor_points $folder} "*no target amplitude*"
}

# A row's own tone frequency runs the bench again at each amplitude
case sweeps_transistor_points_twice_at_one_amplitude_fails {
    set folder [new_folder]
    tone_run $folder slow_cold_out_peak_0.3 0.3 "thd_db = -61.6\ndrift_mv = -1.0\n"
    tone_run $folder slow_cold_out_peak_0.3_tone_hz_100 0.3 "thd_db = -59.8\ndrift_mv = -0.6\n"
    fails {sweeps::transistor_points $folder} "*two tone runs*amplitude 0.3 V*"
}

# The rows at half and twice a leakage run the bench at each amplitude too
case sweeps_transistor_points_skip_scaled_leakage {
    set folder [new_folder]
    tone_run $folder slow_cold_out_peak_0.3 0.3 "thd_db = -61.6\ndrift_mv = -1.0\n"
    tone_run $folder slow_cold_leak_sink_2_out_peak_0.3 0.3 "thd_db = -50.0\ndrift_mv = -4.0\n" 1 1 2
    tone_run $folder slow_cold_leak_well_0.5_out_peak_0.3 0.3 "thd_db = -52.0\ndrift_mv = -3.0\n" 0.5 1 1
    set points [sweeps::transistor_points $folder]
    same [llength $points] 1 "points"
    near [measure::figure [lindex $points 0 1] thd_db] -61.6 1e-12 "THD of the nominal run"
}

case sweeps_transistor_points_without_scales_fails {
    set folder [new_folder]
    tone_run $folder slow_cold 0.3 "thd_db = -61\n"
    write [file join $folder spec tone slow_cold run.log] "target_peak_v = 0.3\nleak_well = 1\n"
    fails {sweeps::transistor_points $folder} "*prints no leak_servo*"
}

case sweeps_transistor_points_none_fails {
    fails {sweeps::transistor_points [new_folder]} "*no tone runs*"
}

case sweeps_summary_marks_misses {
    set folder [new_folder]
    write [file join $folder spectrum.txt] "frequency density\n90 1e-5\n100 1e-5\n110 1e-5\n9500 2e-6\n10000 2e-6\n10500 2e-6\n"
    set results [dict create tt [dict create \
        thd {{0.3 20.0 -61.0 0.0} {0.6 20.0 -46.0 0.0}} spectrum [file join $folder spectrum.txt]]]
    set points [list [list 0.3 [dict create thd_db -61.5 drift_mv -1.0]]]
    set text [sweeps::summary {tt} $results $points tt]
    holds {[string match "*| 0.6 | -46.0 (miss) |*" $text]} "0.6 V row marked as a miss"
    holds {[string match "*| 0.3 | -61.0 |*" $text]} "0.3 V row unmarked"
    holds {[string match "*| tt | 10.00 | 2.00 |*" $text]} "densities in uV/rtHz"
}

case sweeps_order_puts_typical_first {
    same [sweeps::order {fast_hot tt other slow_cold}] {tt slow_cold fast_hot other} order
}
