package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] plot.tcl]
source [file join [file dirname [file normalize [info script]]] sweeps.tcl]

namespace eval plots {
    variable gain_window {18.5 21.5}
    variable band {20.0 20000.0}
    variable full_scale 0.3
}

# GAIN

proc plots::gain_series {model_runs} {
    set series [list]
    foreach corner [sweeps::corners $model_runs fit_ac.txt] {
        set table [measure::read_table [file join $model_runs $corner fit_ac.txt]]
        set gains [lmap re [measure::column $table out_re] im [measure::column $table out_im] {
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude <= 0} {
                error "$corner: zero gain in fit_ac.txt"
            }
            expr {20.0 * log10($magnitude)}
        }]
        lappend series [dict create name $corner xs [measure::column $table frequency] ys $gains]
    }
    return $series
}

proc plots::gain {model_runs path} {
    variable gain_window
    variable band
    lassign $gain_window low high
    lassign $band band_low band_high
    plot::chart $path [dict create \
        title "Gain from sensor plate to output, 2 pF load, core extracted" \
        x_label "Frequency (Hz)" y_label "Gain (dB)" \
        x_scale log x_range {0.01 1e7} \
        series [gain_series $model_runs] legend bottom \
        limits [list [list $high "$high dB"] [list $low "$low dB" below]] \
        marks [list [list $band_low "20 Hz"] [list $band_high "20 kHz"]]]
}

# NOISE

proc plots::noise_series {model_runs} {
    set series [list]
    foreach corner [sweeps::corners $model_runs fit_noise.txt] {
        set table [measure::read_table [file join $model_runs $corner fit_noise.txt]]
        set densities [lmap density [measure::column $table density] {expr {$density * 1e6}}]
        lappend series [dict create name $corner xs [measure::column $table frequency] ys $densities]
    }
    return $series
}

proc plots::noise {model_runs path} {
    plot::chart $path [dict create \
        title "Output noise density, 2 pF load, core extracted" \
        x_label "Frequency (Hz)" y_label "Noise density (\u00b5V/\u221aHz)" \
        x_scale log y_scale log \
        series [noise_series $model_runs] legend top_right]
}

# THD

# Model lines at every corner, then the tone bench's points at slow_cold
proc plots::thd_series {sweeps_folder} {
    set series [list]
    foreach corner [sweeps::corners $sweeps_folder thd.txt] {
        set table [measure::read_table [file join $sweeps_folder $corner thd.txt]]
        lappend series [dict create name "$corner, model" \
            xs [measure::column $table peak] ys [measure::column $table thd_db]]
    }

    set amplitudes [list]
    set values [list]
    foreach point [sweeps::transistor_points [file join $sweeps_folder transistors]] {
        lassign $point amplitude figures
        lappend amplitudes $amplitude
        lappend values [measure::figure $figures thd_db]
    }
    lappend series [dict create name "slow_cold, transistors" xs $amplitudes ys $values \
        style points colour #202020]
    return $series
}

proc plots::thd {sweeps_folder path} {
    variable full_scale
    set limit [format %g $sweeps::thd_limit]
    plot::chart $path [dict create \
        title "THD of a 1 kHz tone against output amplitude" \
        x_label "Output amplitude (V peak)" y_label "THD (dB)" \
        series [thd_series $sweeps_folder] legend bottom_right \
        limits [list [list $limit "$limit dB limit at $full_scale V" left]] \
        marks [list [list $full_scale "full scale"]]]
}

# MAIN

proc plots::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: plots.tcl MODEL_RUNS SWEEPS OUT_FOLDER"
    }
    lassign $arguments model_runs sweeps_folder out
    file mkdir $out
    gain $model_runs [file join $out gain.png]
    noise $model_runs [file join $out noise.png]
    thd $sweeps_folder [file join $out thd.png]
    puts "plots: wrote gain.png, noise.png and thd.png in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
