source [file join $root tools plots.tcl]

proc near_list {actual expected tolerance what} {
    same [llength $actual] [llength $expected] "length of $what"
    foreach a $actual e $expected {
        near $a $e [expr {$tolerance * abs($e)}] $what
    }
}

# Width and height from the PNG header
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path is not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    return [list $width $height]
}

proc small_chart {} {
    return [dict create title "Test chart" x_label "Frequency (Hz)" y_label "Gain (dB)" \
        x_scale log series [list \
            [dict create name first xs {10.0 100.0 1000.0} ys {1.0 3.0 2.0}] \
            [dict create name second xs {20.0 2000.0} ys {2.5 1.5} style points]] \
        limits {{2.2 "limit"}} marks {{20.0 "20 Hz"}}]
}

proc tone_run {folder corner target figures} {
    set run [file join $folder transistors spec tone $corner]
    write [file join $run run.log] "target_peak_v = $target\nleak_well = 1\nleak_servo = 1\nleak_sink = 1\n"
    write [file join $run post.log] $figures
}

# AXES

case plot_log_axis_decades {
    near_list [plot::decades 12 47000] {10 100 1e3 1e4 1e5} 1e-12 decades
    set axis [plot::axis log {47000 12}]
    near [dict get $axis low] 10 1e-9 "axis low"
    near [dict get $axis high] 1e5 1e-4 "axis high"
    same [lmap value [dict get $axis ticks] {plot::tick_label $axis $value}] {10 100 1k 10k 100k} labels
}

case plot_log_axis_given_range {
    set axis [plot::axis log {1.0 5.0} {0.01 1e7}]
    near [dict get $axis low] 0.01 1e-12 "axis low"
    near [dict get $axis high] 1e7 1e-3 "axis high"
    same [lmap value [dict get $axis ticks] {plot::tick_label $axis $value}] \
        {10m 100m 1 10 100 1k 10k 100k 1M 10M} labels
}

case plot_short_log_axis_snaps_to_1_2_5 {
    set axis [plot::axis log {1.78 18.0}]
    near [dict get $axis low] 1.0 1e-12 "axis low"
    near [dict get $axis high] 20.0 1e-12 "axis high"
    near_list [dict get $axis ticks] {1 2 5 10 20} 1e-12 ticks
}

case plot_linear_axis_round_steps {
    set axis [plot::axis linear {0.6 0.03}]
    near [dict get $axis low] 0.0 1e-12 "amplitude low"
    near [dict get $axis high] 0.6 1e-12 "amplitude high"
    same [lmap value [dict get $axis ticks] {plot::tick_label $axis $value}] \
        {0.0 0.1 0.2 0.3 0.4 0.5 0.6} "amplitude labels"
    set axis [plot::axis linear {-44.8 -83.8 -50}]
    near [dict get $axis low] -85.0 1e-12 "THD low"
    near [dict get $axis high] -40.0 1e-12 "THD high"
    near [dict get $axis step] 5.0 1e-12 "THD step"
    set axis [plot::axis linear {0.0 15.0}]
    near [dict get $axis step] 2.0 1e-12 "step of 2"
    near [dict get $axis high] 16.0 1e-12 "high on a step of 2"
}

case plot_linear_axis_has_no_negative_zero {
    set axis [plot::axis linear {-0.3 0.3}]
    holds {"0.0" in [lmap value [dict get $axis ticks] {plot::tick_label $axis $value}]} "a 0.0 label"
}

case plot_si_labels {
    same [lmap value {0.01 1.0 20.0 20000.0 1e6 2e-6} {plot::si_label $value}] \
        [list 10m 1 20 20k 1M 2\u00b5] labels
}

# PIXELS

case plot_log_pixel_ends_and_middle {
    set axis [plot::axis log {12 47000}]
    near [plot::pixel $axis 10 100 500] 100.0 1e-9 "10 Hz"
    near [plot::pixel $axis 1e5 100 500] 500.0 1e-9 "100 kHz"
    near [plot::pixel $axis 1e3 100 500] 300.0 1e-9 "1 kHz"
    near [plot::pixel $axis 100 100 500] 200.0 1e-9 "100 Hz"
    near [plot::pixel $axis 10 336 38] 336.0 1e-9 "10 on a y axis"
    near [plot::pixel $axis 1e4 336 38] 112.5 1e-9 "10k on a y axis"
}

case plot_linear_pixel_ends_and_middle {
    set axis [plot::axis linear {0.0 0.6}]
    near [plot::pixel $axis 0.0 336 38] 336.0 1e-9 "0 V"
    near [plot::pixel $axis 0.6 336 38] 38.0 1e-9 "0.6 V"
    near [plot::pixel $axis 0.3 336 38] 187.0 1e-9 "0.3 V"
    near [plot::pixel $axis 0.15 76 616] 211.0 1e-9 "0.15 V on an x axis"
}

case plot_log_pixel_non_positive_fails {
    fails {plot::pixel [plot::axis log {1 100}] 0.0 0 100} "*non-positive*"
}

case plot_log_axis_non_positive_fails {
    fails {plot::axis log {-1.0 100.0}} "*non-positive*"
}

# CHARTS

case plot_chart_is_a_png {
    set path [file join [new_folder] chart.png]
    plot::chart $path [small_chart]
    same [png_size $path] {640 400} "size"
    holds {[file size $path] < 60000} "file under 60 kB"
}

case plot_chart_without_series_fails {
    set path [file join [new_folder] chart.png]
    fails {plot::chart $path [dict create title empty series {}]} "*no series*"
    holds {![file exists $path]} "no file left"
}

case plot_chart_empty_series_fails {
    set path [file join [new_folder] chart.png]
    set spec [small_chart]
    dict set spec series [list [dict create name empty xs {} ys {}]]
    fails {plot::chart $path $spec} "*series empty is empty*"
    holds {![file exists $path]} "no file left"
}

case plot_chart_uneven_series_fails {
    set spec [small_chart]
    dict set spec series [list [dict create name uneven xs {1 2 3} ys {1 2}]]
    fails {plot::chart [file join [new_folder] chart.png] $spec} "*3 x values and 2 y values*"
}

case plot_chart_non_positive_on_log_fails {
    set path [file join [new_folder] chart.png]
    set spec [small_chart]
    dict set spec series [list [dict create name zero xs {0.0 10.0} ys {1.0 2.0}]]
    fails {plot::chart $path $spec} "*non-positive x value 0.0*"
    dict set spec y_scale log
    dict set spec series [list [dict create name negative xs {1.0 10.0} ys {1.0 -2.0}]]
    fails {plot::chart $path $spec} "*non-positive y value -2.0*"
    holds {![file exists $path]} "no file left"
}

case plot_chart_text_value_fails {
    set spec [small_chart]
    dict set spec series [list [dict create name text xs {1.0 nan} ys {1.0 2.0}]]
    fails {plot::chart [file join [new_folder] chart.png] $spec} "*not a number*"
}

case plot_convert_failure_fails {
    set spec [small_chart]
    dict set spec series [list [dict create name bad xs {1.0 10.0} ys {1.0 2.0} colour nocolour]]
    fails {plot::chart [file join [new_folder] chart.png] $spec} "*convert failed*"
}

# convert writes a partial image from this drawing before it stops
case plot_convert_failure_leaves_no_file {
    set path [file join [new_folder] drawing.png]
    fails {plot::render "viewbox 0 0 64 40\nfill white\nrectangle 0,0 64,40\nstroke nocolour\nline 1,1 30,30" $path} \
        "*convert failed*"
    holds {![file exists $path]} "no file left"
}

# DATASHEET PLOTS

case plots_gain_in_db {
    set folder [new_folder]
    write_table [file join $folder tt fit_ac.txt] {frequency out_re out_im} {{10.0 1000.0} {6.0 0.0} {-8.0 -1.0}}
    set series [plots::gain_series $folder]
    same [dict get [lindex $series 0] name] tt corner
    near_list [dict get [lindex $series 0] ys] {20.0 0.0} 1e-9 "gain in dB"
}

case plots_corners_in_order_without_temperature_runs {
    set folder [new_folder]
    foreach corner {fast_hot tt_temp_70 slow_cold tt} {
        write_table [file join $folder $corner fit_noise.txt] {frequency density} {{20.0 200.0} {2e-6 1e-6}}
    }
    file mkdir [file join $folder fast_hot_low_supply]
    same [sweeps::corners $folder fit_noise.txt] {tt slow_cold fast_hot} corners
    near_list [dict get [lindex [plots::noise_series $folder] 0] ys] {2.0 1.0} 1e-9 "density in uV/rtHz"
}

case plots_missing_data_file_fails {
    set folder [new_folder]
    file mkdir [file join $folder tt]
    fails {plots::gain $folder [file join $folder gain.png]} "*no corner*holds fit_ac.txt*"
    holds {![file exists [file join $folder gain.png]]} "no file left"
}

case plots_empty_data_file_fails {
    set folder [new_folder]
    write [file join $folder tt fit_noise.txt] ""
    fails {plots::noise $folder [file join $folder noise.png]} "*empty file*"
}

case plots_thd_with_transistor_points {
    set folder [new_folder]
    write_table [file join $folder tt thd.txt] {peak gain_db thd_db drift_mv} \
        {{0.1 0.3} {20.0 20.0} {-70.0 -60.0} {0.0 0.0}}
    tone_run $folder slow_cold_out_peak_0.45 0.45 "thd_db = -44.8\n"
    tone_run $folder slow_cold_out_peak_0.1 0.1 "thd_db = -64.3\n"
    set series [plots::thd_series $folder]
    same [lmap one $series {dict get $one name}] {{tt, model} {slow_cold, transistors}} names
    near_list [dict get [lindex $series 1] xs] {0.1 0.45} 1e-12 "transistor amplitudes"
    near_list [dict get [lindex $series 1] ys] {-64.3 -44.8} 1e-12 "transistor THD"
    set path [file join $folder thd.png]
    plots::thd $folder $path
    same [png_size $path] {640 400} size
}

case plots_thd_without_transistor_runs_fails {
    set folder [new_folder]
    write_table [file join $folder tt thd.txt] {peak gain_db thd_db drift_mv} \
        {{0.1 0.3} {20.0 20.0} {-70.0 -60.0} {0.0 0.0}}
    fails {plots::thd $folder [file join $folder thd.png]} "*no tone runs*"
}

case plots_usage {
    lassign [run [new_folder] [list [info nameofexecutable] [file join $root tools plots.tcl] one two]] \
        status output errors
    same $status 1 "exit status"
    holds {[string match "*usage*" $errors]} "usage message"
}
