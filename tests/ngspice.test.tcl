# THD FROM NGSPICE FFT

case thd_deck_two_tones {
    set folder [run_deck thd_two_tone.sp]
    set table [measure::read_table [file join $folder tone_spectrum.txt]]
    set amplitudes [measure::harmonics [measure::column $table frequency] [measure::column $table mag] 1000 9]
    near [lindex $amplitudes 0] 0.300 0.0015 fundamental
    near [measure::thd_db $amplitudes] -40.0 0.1 thd
}

# TIAN PROBE

set tian_folder ""

case tian_deck_known_loop {
    set ::tian_folder [run_deck tian_loop.sp]
    lassign [probe_gains $::tian_folder] freqs gains
    lassign [known_loop_margin] unity margin
    set result [measure::phase_margin $freqs $gains]
    near [dict get $result margin] $margin 0.5 "phase margin"
    near [dict get $result frequency] $unity [expr {0.01 * $unity}] "unity frequency"
    near [measure::db_at $freqs $gains 1000.0] [expr {20 * log10([measure::cabs [known_loop_gain 1000.0]])}] \
        0.1 "loop gain at 1 kHz"
}

case tian_deck_probe_turned_round {
    set folder [run_deck tian_loop.sp {{Vprobe a b} {Vprobe b a} {Iprobe 0 a} {Iprobe 0 b} v(a) v(b)}]
    lassign [probe_gains $folder] freqs gains
    lassign [known_loop_margin] unity margin
    near [dict get [measure::phase_margin $freqs $gains] margin] $margin 0.5 "phase margin"
    near [measure::db_at $freqs $gains 1000.0] [expr {20 * log10([measure::cabs [known_loop_gain 1000.0]])}] \
        0.1 "loop gain at 1 kHz"
}

# A wrong answer counts as caught when the margin moves by 10 degrees or more,
# the gain at 1 kHz by 1 dB or more, or no crossing is found
proc caught {freqs gains} {
    lassign [known_loop_margin] unity margin
    set gain [expr {20 * log10([measure::cabs [known_loop_gain 1000.0]])}]
    if {[catch {measure::phase_margin $freqs $gains} result]} {
        return 1
    }
    return [expr {abs([dict get $result margin] - $margin) >= 10
        || abs([measure::db_at $freqs $gains 1000.0] - $gain) >= 1}]
}

case tian_swapped_runs_caught {
    if {$::tian_folder eq ""} {
        error "known-loop run is missing"
    }
    lassign [probe_gains $::tian_folder {v2 i2 v1 i1}] freqs gains
    holds {[caught $freqs $gains]} "swapped runs give a wrong loop gain"
}

case tian_minus_side_injection_caught {
    set folder [run_deck tian_loop.sp {{Iprobe 0 a} {Iprobe 0 b} v(a) v(b)}]
    lassign [probe_gains $folder] freqs gains
    holds {[caught $freqs $gains]} "injection on the - side gives a wrong loop gain"
}

# DIVIDER NOISE
# The noise bench adds the divider's thermal noise as an estimate because the kit's
# res_xhigh_po body is noiseless in ngspice. This case fails once the kit gives it noise.

case xhigh_po_body_is_noiseless {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set probe [run_deck xhigh_po_noise.sp [list @KIT@ $kit @RIDEAL@ 1]]
    set value [figure_of [slurp [file join $probe run.log]] kit_ohm]
    set folder [run_deck xhigh_po_noise.sp [list @KIT@ $kit @RIDEAL@ $value]]
    set log [slurp [file join $folder run.log]]
    set thermal [expr {sqrt(4 * 1.380649e-23 * 300.15 * $value)}]
    near [figure_of $log ideal_density] $thermal [expr {0.02 * $thermal}] "ideal resistor noise"
    holds {[figure_of $log kit_density] < 0.1 * $thermal} "kit resistor below a tenth of 4kTR"
}
