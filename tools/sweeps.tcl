package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval sweeps {
    variable amplitudes {0.03 0.05 0.1 0.15 0.2 0.3 0.4 0.45 0.5 0.6}
    variable thd_limit -50.0
    variable transistor_amplitudes {0.1 0.3 0.45}

    # long record: 2^19 samples at 2 us, Welch segments of 2^16 (7.6 Hz bins)
    variable long_step 2.0e-6
    variable long_samples 524288
    variable long_segment 65536
}

# THD AGAINST AMPLITUDE

proc sweeps::thd_sweep {parameters folder} {
    variable amplitudes
    set rows [list]
    foreach peak $amplitudes {
        set tone [model::tone $parameters 1000.0 $peak 10 409.6 $folder thd_$peak]
        set magnitudes [model::magnitudes [dict get $tone phasors]]
        lappend rows [list $peak [expr {20.0 * log10([dict get $tone gain])}] \
            [measure::thd_db $magnitudes] [drift_mv $parameters $folder thd_$peak]]
    }
    return $rows
}

# Drift as the tone bench reads it: cycle means over the record and the low edge's time constant
proc sweeps::drift_mv {parameters folder name} {
    set table [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $table time]
    set cycles [measure::cycle_means $times [measure::column $table out] 1e-3 [lindex $times 0]]
    set tau [expr {1.0 / (2.0 * $model::pi * [dict get $parameters F_LOW])}]
    return [expr {[dict get [measure::drift [dict get $cycles times] [dict get $cycles means] $tau] shift] * 1e3}]
}

# LONG SPECTRUM

# A 1 kHz tone at 0.3 V peak with the model's noise: output density and the tone's THD
proc sweeps::long_spectrum {parameters folder} {
    variable long_step
    variable long_samples
    variable long_segment
    set plate [expr {0.3 / [model::response $parameters 1000.0]}]
    set out [model::simulate $parameters [dict create STEP $long_step NOISE_ON 1] \
        [dict create frequency 1000.0 amplitude $plate start 0.2 interval $long_step \
            samples $long_samples] $folder long]
    lassign [model::welch $out $long_step $long_segment] freqs densities
    set path [file join $folder spectrum.txt]
    set channel [open $path w]
    puts $channel "frequency density"
    foreach f $freqs density $densities {
        if {$f <= 100000.0} {
            puts $channel [format "%.6g %.6g" $f [expr {sqrt($density)}]]
        }
    }
    close $channel
    file delete [file join $folder long.txt]
    return $path
}

# TRANSISTOR POINTS

# Figures of each run of the tone bench under a folder of signoff sim: {out_peak {figures}}.
# The rows at half and twice a leakage on inn run the bench too; only runs whose printed
# leakage scales are all 1 count.
proc sweeps::transistor_points {folder} {
    set points [list]
    foreach log [lsort [glob -nocomplain -directory $folder -types f */tone/*/post.log]] {
        set text [measure::read_text [file join [file dirname $log] run.log]]
        set nominal 1
        foreach scale {leak_well leak_servo leak_sink} {
            if {![regexp -line "^$scale = (\\S+)" $text -> value]} {
                error "[file dirname $log] prints no $scale"
            }
            if {[measure::number $value $scale] != 1.0} {
                set nominal 0
            }
        }
        if {!$nominal} {
            continue
        }
        set figures [measure::read_figures $log]
        if {![regexp -line {^target_peak_v = (\S+)} $text -> target]} {
            error "[file dirname $log] has no target amplitude"
        }
        set peak [measure::number $target target_peak_v]
        if {[lsearch -real -index 0 $points $peak] >= 0} {
            error "two tone runs under $folder have the amplitude $peak V"
        }
        lappend points [list $peak $figures]
    }
    if {[llength $points] == 0} {
        error "no tone runs under $folder"
    }
    return [lsort -real -index 0 $points]
}

# SUMMARY

proc sweeps::summary {corners results transistors transistor_corner} {
    variable thd_limit
    set lines [list]
    lappend lines "# Sweeps of the model" ""
    lappend lines "Written by tools/sweeps.tcl from \`make sweeps\`. The model's parameters come from the\
model bench of the channel sign-off (\`make pex\`) at each corner, fitted on the extracted core. Every figure\
below is from the model in Icarus, except the transistor rows at $transistor_corner."
    lappend lines ""
    lappend lines "## THD against output amplitude" ""
    lappend lines "1 kHz tone, harmonics 2 to 9, noise off. A value above the specification's $thd_limit dB\
is marked as a miss: the model's curvature is fitted at 0.3 V only, and the specification\
binds THD at 0.3 V."
    lappend lines ""
    set header "| Peak (V) |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines $header $rule
    set first [dict get $results [lindex $corners 0] thd]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set row "| [lindex $first $i 0] |"
        foreach corner $corners {
            set thd [lindex [dict get $results $corner thd] $i 2]
            append row " [format %.1f $thd][expr {$thd > $thd_limit ? " (miss)" : ""}] |"
        }
        lappend lines $row
    }

    lappend lines "" "## Model against transistors at $transistor_corner" ""
    lappend lines "The tone bench at $transistor_corner (core extracted) against the model at the same\
amplitudes. The model has no mechanism for the drift of the output's DC level under a tone,\
so its drift stays near zero."
    lappend lines "" "| Peak (V) | THD transistors (dB) | THD model (dB) | Drift transistors (mV) | Drift model (mV) |" "|---|---|---|---|---|"
    set model_rows [dict get $results $transistor_corner thd]
    foreach point $transistors {
        lassign $point peak figures
        set model_row ""
        foreach row $model_rows {
            if {abs([lindex $row 0] - $peak) < 1e-6} {
                set model_row $row
            }
        }
        if {$model_row eq ""} {
            error "the model sweep has no amplitude of $peak V"
        }
        set thd [format %.1f [measure::figure $figures thd_db]]
        lappend lines "| $peak | $thd | [format %.1f [lindex $model_row 2]] |\
[format %.2f [measure::figure $figures drift_mv]] | [format %.2f [lindex $model_row 3]] |"
    }

    lappend lines "" "## Long spectra" ""
    lappend lines "A 1 kHz tone at 0.3 V peak with the model's noise, 2^19 samples at 2 us after 0.2 s,\
Welch estimate with 2^16-point Hann segments. The densities are in build/sweeps/CORNER/spectrum.txt."
    lappend lines "" "| Corner | Noise density at 100 Hz (uV/rtHz) | at 10 kHz (uV/rtHz) |" "|---|---|---|"
    foreach corner $corners {
        set table [measure::read_table [dict get $results $corner spectrum]]
        set freqs [measure::column $table frequency]
        set densities [measure::column $table density]
        lappend lines "| $corner | [format %.2f [expr {1e6 * [median_near $freqs $densities 100.0]}]] |\
[format %.2f [expr {1e6 * [median_near $freqs $densities 10000.0]}]] |"
    }
    return [join $lines \n]
}

# Median density of the bins within 10% of f, away from the tone and its harmonics
proc sweeps::median_near {freqs densities f} {
    set picked [list]
    foreach g $freqs density $densities {
        set harmonic [expr {round($g / 1000.0) * 1000.0}]
        if {abs($g - $f) <= 0.1 * $f && ($harmonic == 0 || abs($g - $harmonic) > 40.0)} {
            lappend picked $density
        }
    }
    if {[llength $picked] == 0} {
        error "no bins near $f Hz"
    }
    set picked [lsort -real $picked]
    return [lindex $picked [expr {[llength $picked] / 2}]]
}

# Typical first, then the configuration's extremes, then any other in name order
proc sweeps::order {corners} {
    set known {tt slow_cold fast_hot fast_hot_low_supply}
    set ordered [list]
    foreach corner $known {
        if {$corner in $corners} {
            lappend ordered $corner
        }
    }
    foreach corner [lsort $corners] {
        if {$corner ni $known} {
            lappend ordered $corner
        }
    }
    return $ordered
}

# Corner folders under folder that hold the file, typical first. Runs at a row's
# own temperature (tt_temp_70) are left out.
proc sweeps::corners {folder name} {
    set corners [list]
    foreach path [glob -nocomplain -directory $folder -types d *] {
        set corner [file tail $path]
        if {[file isfile [file join $path $name]] && ![string match *_temp_* $corner]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "no corner under $folder holds $name"
    }
    return [order $corners]
}

# MAIN

proc sweeps::main {arguments} {
    variable transistor_amplitudes
    if {[llength $arguments] != 5} {
        error "usage: sweeps.tcl MODEL_RUNS TRANSISTOR_RUNS TRANSISTOR_CORNER OUT SUMMARY"
    }
    lassign $arguments model_runs transistor_runs transistor_corner out summary_path
    set corners [corners $model_runs model_parameters.txt]
    if {$transistor_corner ni $corners} {
        error "no fitted model at $transistor_corner"
    }

    set results [dict create]
    foreach corner $corners {
        set parameters [model::read_parameters [file join $model_runs $corner model_parameters.txt]]
        set folder [file join $out $corner]
        file mkdir $folder
        set thd [thd_sweep $parameters $folder]
        set channel [open [file join $folder thd.txt] w]
        puts $channel "peak gain_db thd_db drift_mv"
        foreach row $thd {
            puts $channel [join [lmap value $row {format %.6g $value}] " "]
        }
        close $channel
        foreach name [glob -nocomplain -directory $folder thd_*.txt] {
            file delete $name
        }
        dict set results $corner thd $thd
        dict set results $corner spectrum [long_spectrum $parameters $folder]
        puts "sweeps $corner: done"
    }

    set points [transistor_points $transistor_runs]
    foreach peak $transistor_amplitudes {
        if {[lsearch -real -index 0 $points $peak] < 0} {
            error "no tone run at $peak V under $transistor_runs"
        }
    }
    set text [summary $corners $results $points $transistor_corner]
    set channel [open $summary_path w]
    puts $channel $text
    close $channel
    puts "sweeps: wrote $summary_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweeps::main $argv} message]} {
        puts stderr "sweeps: $message"
        exit 1
    }
}
