# MAKE

# Variables of an outer make or of the shell must not reach the make under test
set clean_environment [dict create MAKEFLAGS <unset> MFLAGS <unset> MAKELEVEL <unset> \
    CORNER <unset> VDD <unset> TEMP <unset> RES <unset> CAP <unset> BENCH <unset> JOBS <unset>]

# Runs make on the makefile of the project in the given folder; returns {exit stdout stderr}
proc make_sim {project arguments} {
    return [run [new_folder] [list make -C $project --no-print-directory {*}$arguments] \
        $::clean_environment]
}

# The command that make -n sim prints in the repository after the control block's build
proc planned {arguments} {
    global root
    lassign [make_sim $root [list -n ctrl]] code build errors
    same $code 0 "exit status of make -n ctrl ($errors)"
    lassign [make_sim $root [list -n sim {*}$arguments]] code output errors
    same $code 0 "exit status ($errors)"
    set lines [split $output \n]
    same [join [lrange $lines 0 end-1] \n] $build "the control block's build ahead of the run"
    return [lindex $lines end]
}

proc command {benches corner vdd temp} {
    return "signoff sim signoff/megcharge.toml [join $benches] --corner $corner --at vdd=$vdd\
        --at temp=$temp --schematic --samples 0 -j 3 --out build/sim/${corner}_${vdd}v_${temp}c"
}

# make -n sim must print no command and stop with one line naming the value
proc refused {arguments pattern} {
    global root
    lassign [make_sim $root [list -n sim {*}$arguments]] code output errors
    holds {$code != 0} "non-zero exit"
    same $output "" "commands printed"
    same [llength [split $errors \n]] 1 "lines of the message"
    holds {[string match $pattern $errors]} "message '$errors' matches '$pattern'"
}

# A copy of the makefile and the configuration, where a real make sim may leave a build folder
proc copy_project {} {
    global root
    set folder [new_folder]
    file copy [file join $root Makefile] $folder
    file mkdir [file join $folder signoff]
    foreach file [glob -directory [file join $root signoff] *.toml] {
        file copy $file [file join $folder signoff]
    }
    return $folder
}

# CONFIGURATION

# Each [[KIND]] table of a TOML file as a dict of its plain key = value lines
proc tables_of {path kind} {
    set tables [list]
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {[string trim $line] eq "\[\[$kind\]\]"}]
            set table [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set table $key $value
        }
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

proc configured_benches {} {
    global root
    set names [lmap table [tables_of [file join $root signoff megcharge.toml] bench] {
        dict get $table name
    }]
    holds {"ac" in $names && "overload" in $names} "ac and overload among the benches ($names)"
    return $names
}

proc configured_corners {} {
    global root
    set corners [tables_of [file join $root signoff megcharge.limits.toml] corner]
    holds {[llength $corners] >= 3} "three corners or more in the configuration"
    return $corners
}

# POINTS

case make_sim_typical_by_default {
    same [planned {}] [command [configured_benches] tt 1.8 27] "command"
}

case make_sim_slow_cold {
    same [planned {CORNER=ss VDD=1.62 TEMP=-40}] [command [configured_benches] slow_cold 1.62 -40] "command"
}

case make_sim_fast_hot {
    same [planned {CORNER=ff}] [command [configured_benches] fast_hot 1.8 27] "command"
}

case make_sim_fast_hot_low_supply {
    same [planned {CORNER=ff RES=high CAP=high}] [command [configured_benches] fast_hot_low_supply 1.8 27] "command"
}

case make_sim_supply_and_temperature_apart {
    same [planned {VDD=1.7 TEMP=60}] [command [configured_benches] tt 1.7 60] "command"
    same [planned {TEMP=1.7 VDD=1.9}] [command [configured_benches] tt 1.9 1.7] "command"
}

case make_sim_range_ends {
    same [planned {CORNER=ss VDD=1.98 TEMP=85}] [command [configured_benches] slow_cold 1.98 85] "command"
    same [planned {CORNER=ff VDD=1.62 TEMP=-40}] [command [configured_benches] fast_hot 1.62 -40] "command"
}

case make_sim_benches_in_given_order {
    same [planned {{BENCH=noise ac}}] [command {noise ac} tt 1.8 27] "command"
    same [planned {{BENCH=ac noise}}] [command {ac noise} tt 1.8 27] "command"
    same [planned {BENCH=offset CORNER=ss}] [command offset slow_cold 1.8 27] "command"
}

case make_sim_empty_bench_runs_all {
    same [planned {BENCH=}] [command [configured_benches] tt 1.8 27] "command"
}

case make_sim_jobs {
    holds {[string match "* -j 2 *" [planned {JOBS=2}]]} "two cores"
}

case make_sim_reaches_every_configured_corner {
    foreach corner [configured_corners] {
        set process [dict get $corner process]
        set res nom
        set cap nom
        dict with corner {}
        set line [planned [list CORNER=$process RES=$res CAP=$cap VDD=$vdd TEMP=$temp]]
        same $line [command [configured_benches] $name $vdd $temp] "command for corner $name"
    }
}

# REFUSALS

case make_sim_refuses_unknown_process {
    refused {CORNER=sf} "*CORNER=sf is not a process*"
    refused {CORNER=nokit} "*CORNER=nokit is not a process*"
}

case make_sim_refuses_empty_process {
    refused {CORNER=} "*CORNER= is not a process*"
}

case make_sim_refuses_pair_without_corner {
    refused {CORNER=ss RES=low} "*process ss with RES=low and CAP=high*"
    refused {CORNER=ss CAP=low} "*process ss with RES=high and CAP=low*"
    refused {CORNER=ff RES=high CAP=low} "*process ff with RES=high and CAP=low*"
    refused {CORNER=ff RES=low CAP=high} "*process ff with RES=low and CAP=high*"
    refused {RES=high} "*process tt with RES=high and CAP=nom*"
}

case make_sim_refuses_unknown_resistance {
    refused {CORNER=ff RES=huge CAP=low} "*process ff with RES=huge and CAP=low*"
}

case make_sim_refuses_unknown_bench {
    refused {{BENCH=ac nokit}} "*BENCH names nokit, not a bench*"
    refused {{BENCH=nokit ac}} "*BENCH names nokit, not a bench*"
}

case make_sim_refuses_high_supply {
    refused {VDD=1.99} "*VDD=1.99 is not a number from 1.62 to 1.98*"
}

case make_sim_refuses_low_supply {
    refused {VDD=1.61} "*VDD=1.61 is not a number from 1.62 to 1.98*"
}

case make_sim_refuses_hot_temperature {
    refused {TEMP=86} "*TEMP=86 is not a number from -40 to 85*"
}

case make_sim_refuses_cold_temperature {
    refused {TEMP=-41} "*TEMP=-41 is not a number from -40 to 85*"
}

case make_sim_refuses_garbled_numbers {
    refused {VDD=1.8v} "*VDD=1.8v is not a number*"
    refused {VDD=} "*VDD= is not a number*"
    refused {VDD=1.62,1.98} "*VDD=1.62,1.98 is not a number*"
    refused {VDD=1'8} "*VDD=1'8 is not a number*"
    refused {TEMP=hot} "*TEMP=hot is not a number*"
    refused {TEMP=1e1} "*TEMP=1e1 is not a number*"
}

case make_sim_refuses_before_running {
    foreach arguments {
        CORNER=sf {CORNER=ss RES=low} BENCH=nokit VDD=2.5 TEMP=125 TEMP=warm
    } {
        set project [copy_project]
        lassign [make_sim $project [list sim {*}$arguments]] code output errors
        holds {$code != 0} "non-zero exit for $arguments"
        same $output "" "commands run for $arguments"
        same [llength [split $errors \n]] 1 "lines of the message for $arguments"
        holds {![file exists [file join $project build]]} "no build folder for $arguments"
    }
}

case make_sim_refuses_configuration_without_benches {
    set project [copy_project]
    set path [file join $project signoff megcharge.toml]
    write $path [string map {{[[bench]]} {[[nobench]]}} [slurp $path]]
    lassign [make_sim $project {sim}] code output errors
    holds {$code != 0} "non-zero exit"
    same $output "" "commands run"
    holds {[string match "*names no bench*" $errors]} "message '$errors'"
    holds {![file exists [file join $project build]]} "no build folder"
}

case make_sim_refuses_missing_configuration {
    set project [copy_project]
    file delete [file join $project signoff megcharge.toml]
    lassign [make_sim $project {sim}] code output errors
    holds {$code != 0} "non-zero exit"
    same $output "" "commands run"
    holds {[string match "*names no bench*" $errors]} "message '$errors'"
}
