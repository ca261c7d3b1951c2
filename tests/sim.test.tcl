# PROJECT COPY

# A small project of its own, with this project's scripts, in a new folder
proc project {} {
    global root cases
    set folder [new_folder]
    foreach item [glob -directory [file join $cases sim_project] *] {
        file copy $item $folder
    }
    file mkdir [file join $folder tools]
    foreach script {measure.tcl post.tcl sim.tcl} {
        file copy [file join $root tools $script] [file join $folder tools]
    }
    return $folder
}

proc sim {folder arguments {environment {}}} {
    set environment [dict merge {JOBS 1 SIM_BUILD <unset>} $environment]
    return [run $folder [list [info nameofexecutable] tools/sim.tcl {*}$arguments] $environment]
}

# The run must be refused in one line that matches the pattern, leaving no build folder
proc refused {arguments pattern {environment {}} {edit {}}} {
    set folder [project]
    if {$edit ne ""} {
        set path [file join $folder signoff megcharge.toml]
        write $path [string map $edit [slurp $path]]
    }
    lassign [sim $folder $arguments $environment] code output errors
    same $code 1 "exit status"
    same [llength [split $errors \n]] 1 "lines of the message"
    holds {[string match $pattern $errors]} "message '$errors' matches '$pattern'"
    holds {![file exists [file join $folder build]]} "no build folder"
}

# REFUSALS

case sim_refuses_unknown_corner {
    refused {nokit 1.8 27} "*corner 'nokit'*"
}

case sim_refuses_high_supply {
    refused {tt 2.5 27} "*VDD '2.5'*"
}

case sim_refuses_low_supply {
    refused {tt 1.5 27} "*VDD '1.5'*"
}

case sim_refuses_garbled_supply {
    refused {tt 1.8v 27} "*VDD '1.8v'*"
}

case sim_refuses_hot_temperature {
    refused {tt 1.8 125} "*TEMP '125'*"
}

case sim_refuses_cold_temperature {
    refused {tt 1.8 -55} "*TEMP '-55'*"
}

case sim_refuses_huge_resistance {
    refused {tt 1.8 27 huge} "*RES 'huge'*"
}

case sim_refuses_unknown_capacitance {
    refused {tt 1.8 27 nom nokit} "*CAP 'nokit'*"
}

case sim_refuses_pair_without_kit_files {
    refused {ff 1.8 27 nom high} "*no res_typical__cap_high.spice for RES nom and CAP high*"
}

case sim_refuses_unknown_bench {
    refused {tt 1.8 27 {} {} offset nokit} "*unknown bench 'nokit'*"
}

case sim_refuses_without_kit_root {
    refused {tt 1.8 27} "*PDK_ROOT*" {PDK_ROOT <unset>}
}

case sim_refuses_kit_root_without_kit {
    refused {tt 1.8 27} "*PDK_ROOT*" [dict create PDK_ROOT [new_folder]]
}

case sim_refuses_unparsed_configuration {
    refused {tt 1.8 27} "*cannot parse*" {} {{[spice]} {[spice] trailing words}}
}

case sim_refuses_unterminated_list {
    refused {tt 1.8 27} "*cannot parse*" {} [list "lines\n\]\n" "lines\n"]
}

case sim_refuses_missing_deck {
    refused {tt 1.8 27} "*deck of bench offset is missing*" {} {benches/offset.sp benches/nokit.sp}
}

case sim_refuses_missing_schematic {
    refused {tt 1.8 27} "*schematic of cell divider is missing*" {} {{{cell}.spice} {{cell}.cir}}
}

# RUNS

case sim_runs_deck_and_post {
    set folder [project]
    lassign [sim $folder {tt 1.7 27 {} {} offset}] code output errors
    same $code 0 "exit status ($errors)"
    set line [lsearch -inline [split $output \n] "offset: *"]
    holds {[string match "*m_out_dc_mv = 680*" $line]} "deck figure in '$line'"
    holds {[string match "*out_dc_mv = 680*" $line]} "post figure in '$line'"
    set run [file join $folder build sim tt_1.7v_27c offset]
    holds {[file isfile [file join $run run.log]]} "run.log written"
    holds {[string match "*set num_threads=1*" [slurp [file join $run .spiceinit]]]} "one thread"
}

case sim_header_follows_process {
    set folder [project]
    lassign [sim $folder {ss 1.62 -40 {} {} offset}] code output errors
    same $code 0 "exit status ($errors)"
    set deck [split [slurp [file join $folder build sim ss_1.62v_-40c offset run.sp]] \n]
    same [lindex $deck 0] "Divider offset from the supply parameter" "title line"
    same [lindex $deck 1] ".param MC_MM_SWITCH=0" "first header line"
    foreach line {
        */continuous/parameters_fet_ss.spice */continuous/parameters_res_high.spice
        */continuous/parameters_cap_high.spice */corners/ss.spice */corners/ss/specialized_cells.spice
        */rescap/res_high__cap_high.spice */rescap/res_high__cap_high__lin.spice
        */spice/divider.spice
    } {
        holds {[lsearch -glob $deck ".include $line"] >= 0} "include of $line"
    }
    foreach line {{.option seed=1} {.option gmin=1e-15} {.temp -40} {.param vdd=1.62}} {
        holds {[lsearch -exact $deck $line] >= 0} "line '$line'"
    }
    holds {[lsearch -glob $deck ".include /*"] >= 0} "absolute include paths"
}

case sim_passives_given {
    set folder [project]
    lassign [sim $folder {ff 1.98 85 high low offset}] code output errors
    same $code 0 "exit status ($errors)"
    set deck [slurp [file join $folder build sim ff_1.98v_85c offset run.sp]]
    holds {[string match "*parameters_res_high.spice*parameters_cap_low.spice*" $deck]} "parameter files"
    holds {[string match "*rescap/res_high__cap_low.spice*rescap/res_high__cap_low__lin.spice*" $deck]}  "rescap files"
}

case sim_build_folder_from_environment {
    set folder [project]
    set build [file join [new_folder] elsewhere]
    lassign [sim $folder {fs 1.8 27 {} {} offset} [dict create SIM_BUILD $build]] code output errors
    same $code 0 "exit status ($errors)"
    holds {[file isfile [file join $build fs_1.8v_27c offset run.log]]} "run under SIM_BUILD"
    holds {![file exists [file join $folder build]]} "nothing under build"
}

case sim_deck_error_fails {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} offset broken}] code output errors
    same $code 1 "exit status"
    holds {[string match "*FAILED broken*" $errors]} "broken named"
    holds {![string match "*FAILED offset*" $errors]} "offset not named"
}

case sim_silent_deck_fails {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} silent}] code output errors
    same $code 1 "exit status"
    holds {[string match "*FAILED silent: no figure*" $errors]} "silent named"
}

case sim_post_failure_fails {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} postfail}] code output errors
    same $code 1 "exit status"
    holds {[string match "*FAILED postfail: post exit 1*m_power_uw*" $errors]} "post failure named"
}

case sim_command_bench_not_run {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} model offset}] code output errors
    same $code 0 "exit status ($errors)"
    holds {[string match "*model: not run by make sim (command bench)*" $output]} "command bench listed"
    holds {![file exists [file join $folder build sim tt_1.8v_27c model]]} "no folder for the command bench"
}

case sim_stale_files_removed {
    set folder [project]
    set stale [file join $folder build sim tt_1.8v_27c offset tone_wave.txt]
    write $stale "time out\n0 0\n"
    lassign [sim $folder {tt 1.8 27 {} {} offset}] code output errors
    same $code 0 "exit status ($errors)"
    holds {![file exists $stale]} "old output removed"
}

case sim_runs_jobs_together {
    set folder [project]
    lassign [sim $folder {tt 1.8 27} {JOBS 2}] code output errors
    same $code 1 "exit status"
    foreach bench {offset broken silent postfail complains} {
        holds {[lsearch -glob [split $output \n] "$bench:*"] >= 0} "line for $bench"
    }
    holds {[string match "*offset: *out_dc_mv = 720*" $output]} "offset figures"
}

case sim_error_in_log_fails {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} complains}] code output errors
    same $code 1 "exit status"
    holds {[string match "*FAILED complains: log: transient stopped, error: timestep*" $errors]} "log line named"
}

case sim_only_command_benches {
    set folder [project]
    lassign [sim $folder {tt 1.8 27 {} {} model}] code output errors
    same $code 0 "exit status ($errors)"
    holds {[string match "*model: not run by make sim (command bench)*" $output]} "command bench listed"
}

case sim_includes_from_project_root {
    set folder [project]
    write [file join $folder benches relative.sp] [string map {".control" ".include spice/divider.spice\n.control"} \
        [slurp [file join $folder benches offset.sp]]]
    set path [file join $folder signoff megcharge.toml]
    write $path "[slurp $path]\n\[\[bench\]\]\nname = \"relative\"\ndeck = \"benches/relative.sp\"\n"
    set elsewhere [new_folder]
    lassign [run $elsewhere [list [info nameofexecutable] [file join $folder tools sim.tcl] tt 1.8 27 {} {} relative] \
        {JOBS 1 SIM_BUILD <unset>}] code output errors
    same $code 0 "exit status ($errors)"
    holds {[string match "*relative: *m_out_dc_mv = 720*" $output]} "figures of the deck"
}
