source [file join $root tools model.tcl]

# SIGNAL HELPERS

# Samples of y = v + a2 v^2 + a3 v^3 with v = peak cos(2 pi cycles n / count + phase)
proc bent_tone {count cycles peak phase square cubic} {
    set values [list]
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$peak * cos(2.0 * $::pi * $cycles * $n / $count + $phase)}]
        lappend values [expr {$v + $square * $v ** 2 + $cubic * $v ** 3}]
    }
    return $values
}

# First-order band-pass with gain: {freqs gains}, 40 points a decade
proc band_pass {gain f_low f_high} {
    set freqs [list]
    set gains [list]
    for {set k 0} {$k <= 360} {incr k} {
        set f [expr {0.01 * 10 ** ($k / 40.0)}]
        set high [measure::cdiv [list 0.0 [expr {$f / $f_low}]] [list 1.0 [expr {$f / $f_low}]]]
        set low [measure::cdiv {1.0 0.0} [list 1.0 [expr {$f / $f_high}]]]
        lappend freqs $f
        lappend gains [measure::cmul [list $gain 0.0] [measure::cmul $high $low]]
    }
    return [list $freqs $gains]
}

proc noise_densities {white flicker f_low f_high {low 0.0}} {
    set freqs [list]
    set densities [list]
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {20.0 * 10 ** ($k / 20.0)}]
        lappend freqs $f
        set amplifier [expr {[model::band_gain $f $f_low $f_high] ** 2 \
            * ($white ** 2 + $flicker ** 2 * 1000.0 / $f)}]
        set resistor [expr {$low ** 2 / (1.0 + ($f / $f_low) ** 2) / (1.0 + ($f / $f_high) ** 2)}]
        lappend densities [expr {sqrt($amplifier + $resistor)}]
    }
    return [list $freqs $densities]
}

# SPECTRAL LINES

case model_phasor_amplitude_and_phase {
    set values [bent_tone 4096 10 0.3 0.5 0.0 0.0]
    lassign [model::phasor $values 10] re im
    near [expr {hypot($re, $im)}] 0.3 1e-9 amplitude
    near [expr {atan2($im, $re)}] 0.5 1e-9 phase
    near [measure::cabs [model::phasor $values 20]] 0.0 1e-9 "second harmonic of a pure tone"
}

case model_phasor_bin_outside_fails {
    fails {model::phasor [bent_tone 64 2 1.0 0.0 0.0 0.0] 32} "*outside*"
}

# TRANSISTOR RESPONSE

case model_edges_of_band_pass {
    lassign [band_pass -10.0 12.0 45000.0] freqs gains
    set found [model::edges $freqs $gains]
    near [dict get $found f_low] 12.0 0.12 f_low
    near [dict get $found f_high] 45000.0 450.0 f_high
    near [dict get $found gain_db] 20.0 0.01 gain_db
}

case model_edges_without_lower_edge_fail {
    lassign [band_pass -10.0 0.001 45000.0] freqs gains
    fails {model::edges $freqs $gains} "*does not fall 3 dB*"
}

case model_noise_fit_recovers_white_and_flicker {
    lassign [noise_densities 2.5e-6 2.0e-6 10.0 47000.0] freqs densities
    set shape [model::fit_noise $freqs $densities 10.0 47000.0]
    near [dict get $shape white] 2.5e-6 2.5e-8 white
    near [dict get $shape flicker] 2.0e-6 2.0e-8 flicker
    near [dict get $shape worst_db] 0.0 0.01 worst_db
}

case model_noise_fit_recovers_resistor_term {
    lassign [noise_densities 2.5e-6 2.0e-6 34.0 42000.0 2.0e-5] freqs densities
    set shape [model::fit_noise $freqs $densities 34.0 42000.0]
    near [dict get $shape white] 2.5e-6 2.5e-8 white
    near [dict get $shape flicker] 2.0e-6 2.0e-8 flicker
    near [dict get $shape low] 2.0e-5 2.0e-7 low
}

case model_noise_fit_white_alone {
    lassign [noise_densities 3.0e-6 0.0 10.0 47000.0] freqs densities
    set shape [model::fit_noise $freqs $densities 10.0 47000.0]
    near [dict get $shape white] 3.0e-6 3.0e-8 white
    near [dict get $shape flicker] 0.0 3.0e-8 flicker
    near [dict get $shape low] 0.0 3.0e-8 low
}

case model_noise_fit_worst_keeps_sign {
    lassign [noise_densities 2.5e-6 2.0e-6 10.0 47000.0] freqs densities
    set raised [lreplace $densities 30 30 [expr {[lindex $densities 30] * 10 ** (6.0 / 20)}]]
    set lowered [lreplace $densities 30 30 [expr {[lindex $densities 30] * 10 ** (-6.0 / 20)}]]
    holds {[dict get [model::fit_noise $freqs $raised 10.0 47000.0] worst_db] < -4.0} \
        "a point 6 dB high leaves the fit 4 dB or more below it"
    holds {[dict get [model::fit_noise $freqs $lowered 10.0 47000.0] worst_db] > 4.0} \
        "a point 6 dB low leaves the fit 4 dB or more above it"
}

case model_noise_fit_negative_density_fails {
    lassign [noise_densities 2.5e-6 2.0e-6 10.0 47000.0] freqs densities
    fails {model::fit_noise $freqs [lreplace $densities 3 3 -1e-6] 10.0 47000.0} "*not positive*"
}

case model_curvature_signs_both_ways {
    foreach {square cubic} {0.004 -0.014 -0.006 0.02} {
        set lines [model::harmonics [bent_tone 4096 10 0.3 2.0 $square $cubic] 10 3]
        set bend [model::curvature $lines]
        near [dict get $bend square] $square [expr {abs($square) * 0.02}] "square of $square"
        near [dict get $bend cubic] $cubic [expr {abs($cubic) * 0.02}] "cubic of $cubic"
    }
}

case model_curvature_without_harmonics_fails {
    fails {model::curvature [list {0.3 0.0} {0.0 0.0}]} "*two harmonics*"
}

# NOISE ESTIMATE

case model_welch_white_density {
    expr {srand(7)}
    set sigma 1e-3
    set values [list]
    for {set n 0} {$n < 32768} {incr n} {
        # Box-Muller
        set u [expr {1.0 - rand()}]
        lappend values [expr {$sigma * sqrt(-2.0 * log($u)) * cos(2.0 * $::pi * rand())}]
    }
    lassign [model::welch $values 2e-6 4096] freqs densities
    set rms [model::band_rms $freqs $densities 1000.0 100000.0]
    near $rms [expr {$sigma * sqrt(2.0 * 2e-6 * 99000.0)}] [expr {0.05 * $sigma * sqrt(2.0 * 2e-6 * 99000.0)}] \
        "rms of white noise over 1 to 100 kHz"
}

case model_welch_tone_power {
    set values [bent_tone 32768 1000 0.2 0.3 0.0 0.0]
    lassign [model::welch $values 2e-6 4096] freqs densities
    near [model::band_rms $freqs $densities 1000.0 20000.0] [expr {0.2 / sqrt(2.0)}] 0.002 "rms of a tone"
}

case model_band_outside_spectrum_fails {
    fails {model::band_rms {100.0 200.0 300.0} {1.0 1.0 1.0} 20.0 250.0} "*outside*"
}

case model_welch_short_record_fails {
    fails {model::welch [lrepeat 100 0.0] 1e-6 128} "*shorter*"
}

# PARAMETER FILE

case model_parameters_round_trip {
    set path [file join [new_folder] model_parameters.txt]
    set parameters [dict create GAIN -9.9 F_LOW 10.5 F_HIGH 47000 SQUARE 0.004 CUBIC -0.01 \
        NOISE_WHITE 2.5e-6 NOISE_FLICKER 2e-6 NOISE_LOW 1e-5 VCM 0.72]
    model::write_parameters $path $parameters
    set back [model::read_parameters $path]
    near [dict get $back GAIN] -9.9 1e-9 GAIN
    near [dict get $back NOISE_WHITE] 2.5e-6 1e-15 NOISE_WHITE
}

case model_parameters_missing_key_fails {
    set path [file join [new_folder] model_parameters.txt]
    write $path "GAIN -9.9\nF_LOW 10\n"
    fails {model::read_parameters $path} "*has no F_HIGH*"
}

case model_parameters_garbled_fails {
    set path [file join [new_folder] model_parameters.txt]
    write $path "GAIN -9.9\nF_LOW ten\n"
    fails {model::read_parameters $path} "*not a number*"
}

# TRANSISTOR FIT

case model_fit_missing_response_fails {
    set folder [new_folder]
    set figures [dict create out_vcm_mv 1.0 vcm_div_mv 0.5 out_dc_v 0.72 plate_peak_v 0.03]
    fails {model::fit $folder $figures} "*missing file*fit_ac.txt*"
}

case model_fit_dc_window_fails {
    set figures [dict create out_vcm_mv 25.0 vcm_div_mv 0.5 out_dc_v 0.72 plate_peak_v 0.03]
    fails {model::fit [new_folder] $figures} "*out_vcm_mv*outside 20 mV*"
}

# MODEL IN ICARUS

set model_parameters [dict create GAIN -9.0 F_LOW 12.0 F_HIGH 45000.0 SQUARE 0.0 CUBIC -0.02 \
    NOISE_WHITE 2.0e-6 NOISE_FLICKER 0.0 NOISE_LOW 0.0 VCM 0.7]

case model_tone_gain_and_third_harmonic {
    set tone [model::tone $::model_parameters 1000.0 0.3 10 409.6 [new_folder] tone]
    near [expr {20.0 * log10([dict get $tone gain])}] \
        [expr {20.0 * log10([model::response $::model_parameters 1000.0])}] 0.02 "gain in dB"
    set magnitudes [model::magnitudes [dict get $tone phasors]]
    near [expr {20.0 * log10([lindex $magnitudes 2] / [lindex $magnitudes 0])}] \
        [expr {20.0 * log10(0.02 * 0.3 ** 2 / 4.0)}] 0.2 "third harmonic in dB"
    near [lindex $magnitudes 1] 0.0 1e-6 "second harmonic"
}

case model_noise_density_white_and_one_over_f {
    set folder [new_folder]
    foreach {white flicker low} {2.0e-6 0.0 0.0 0.0 3.0e-6 0.0 0.0 0.0 2.0e-4} {
        set parameters [dict replace $::model_parameters NOISE_WHITE $white NOISE_FLICKER $flicker \
            NOISE_LOW $low]
        set out [model::simulate $parameters {STEP 2e-6 NOISE_ON 1} \
            {frequency 1000.0 amplitude 0.0 start 0.2 interval 2e-6 samples 65536} $folder noise]
        lassign [model::welch $out 2e-6 8192] freqs densities
        foreach f {1000.0 4000.0} {
            set expected [expr {sqrt([model::band_gain $f 12.0 45000.0] ** 2 \
                * ($white ** 2 + $flicker ** 2 * 1000.0 / $f) \
                + $low ** 2 / (1.0 + ($f / 12.0) ** 2) / (1.0 + ($f / 45000.0) ** 2))}]
            set average 0.0
            set count 0
            foreach g $freqs d $densities {
                if {$g > 0.8 * $f && $g < 1.25 * $f} {
                    set average [expr {$average + $d}]
                    incr count
                }
            }
            near [expr {sqrt($average / $count)}] $expected [expr {0.1 * $expected}] \
                "density at $f Hz with white $white, flicker $flicker and low $low"
        }
    }
}

case model_settle_holds_output_at_vcm {
    set folder [new_folder]
    set bench [file join $folder settle_tb.sv]
    write $bench {`timescale 1ns / 1fs
module settle_tb;
  real plate, out;
  logic settle_n;
  megcharge #(.GAIN(-9.0), .VCM(0.7), .STEP(1e-6), .NOISE_ON(1'b0)) dut (.plate(plate), .settle_n(settle_n), .out(out));
  initial begin
    settle_n = 1'b0;
    plate = 0.05;
    #2000000 $display("held = %.6f", out);
    settle_n = 1'b1;
    plate = 0.0;
    #2000 $display("released = %.6f", out);
    $finish;
  end
endmodule
}
    exec iverilog -g2012 -o [file join $folder settle] [file join $::root model megcharge.sv] $bench
    set output [exec vvp -n [file join $folder settle]]
    regexp {held = (\S+)} $output -> held
    regexp {released = (\S+)} $output -> released
    near $held 0.7 1e-9 "output while settle_n is low"
    holds {abs($released - 0.7) > 0.1} "the output moves once settle_n rises ($released V)"
}

case model_missing_plusarg_fails {
    set folder [new_folder]
    fails {model::simulate $::model_parameters {STEP 1e-6 NOISE_ON 0} \
        {frequency 1000.0 start 0.0 interval 1e-5 samples 10} $folder short} "*amplitude is missing*"
}

case model_step_too_long_fails {
    set folder [new_folder]
    fails {model::simulate $::model_parameters {STEP 1e-5 NOISE_ON 0} \
        {frequency 1000.0 amplitude 0.01 start 0.0 interval 1e-5 samples 10} $folder long} \
        "*too long*"
}

case model_command_without_environment_fails {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        tclsh [file join $::root tools model.tcl] 2>@1} output]
    holds {$status != 0} "the bench exits non-zero"
    holds {![regexp {gain_error_db\s*=} $output]} "no figure is printed"
}
