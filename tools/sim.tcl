package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {tt ss ff sf fs}
    variable default_passives {tt nom ss high ff low sf nom fs nom}
    variable rescap_names {nom typical high high low low}

    variable queue {}
    variable running 0
    variable results [dict create]
    variable finished 0
    variable post_text
    array set post_text {}
}

proc sim::refuse {message} {
    puts stderr "make sim: [regsub -all {\s+} $message { }]"
    exit 1
}

# TOML SUBSET

proc sim::skip_blank {text position} {
    while {[regexp {^(?:[ \t\r\n]+|#[^\n]*)} [string range $text $position end] match]} {
        incr position [string length $match]
    }
    return $position
}

proc sim::skip_spaces {text position} {
    if {[regexp {^[ \t]+} [string range $text $position end] match]} {
        incr position [string length $match]
    }
    return $position
}

proc sim::expect {text position character} {
    if {[string index $text $position] ne $character} {
        error "expected '$character' at character $position"
    }
    return [expr {$position + 1}]
}

proc sim::scan_value {text position} {
    set rest [string range $text $position end]

    # Strings
    if {[regexp {^"((?:[^"\\\n]|\\.)*)"} $rest match body]} {
        set value [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
        return [list $value [expr {$position + [string length $match]}]]
    }
    if {[regexp {^'([^'\n]*)'} $rest match body]} {
        return [list $body [expr {$position + [string length $match]}]]
    }

    # Arrays
    if {[string index $rest 0] eq "\["} {
        set values [list]
        set position [skip_blank $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\]"} {
            lassign [scan_value $text $position] value position
            lappend values $value
            set position [skip_blank $text $position]
            if {[string index $text $position] eq ","} {
                set position [skip_blank $text [expr {$position + 1}]]
            } elseif {[string index $text $position] ne "\]"} {
                error "expected ',' or '\]' at character $position"
            }
        }
        return [list $values [expr {$position + 1}]]
    }

    # Inline tables
    if {[string index $rest 0] eq "\{"} {
        set table [dict create]
        set position [skip_spaces $text [expr {$position + 1}]]
        while {[string index $text $position] ne "\}"} {
            lassign [scan_key $text $position] key position
            set position [expect $text [skip_spaces $text $position] =]
            lassign [scan_value $text [skip_spaces $text $position]] value position
            dict set table $key $value
            set position [skip_spaces $text $position]
            if {[string index $text $position] eq ","} {
                set position [skip_spaces $text [expr {$position + 1}]]
            } elseif {[string index $text $position] ne "\}"} {
                error "expected ',' or '\}' at character $position"
            }
        }
        return [list $table [expr {$position + 1}]]
    }

    # Numbers, booleans and dates
    if {[regexp {^[-+0-9A-Za-z_.:]+} $rest match]
        && ([measure::is_number [string map {_ ""} $match]] || $match in {true false}
            || [regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}} $match])} {
        return [list $match [expr {$position + [string length $match]}]]
    }
    error "unreadable value at character $position"
}

proc sim::scan_key {text position} {
    if {![regexp {^(?:[A-Za-z0-9_-]+|"[^"\n]*")(?:\.(?:[A-Za-z0-9_-]+|"[^"\n]*"))*} \
            [string range $text $position end] key]} {
        error "expected a key at character $position"
    }
    return [list [string map {\" ""} $key] [expr {$position + [string length $key]}]]
}

# Returns a list of sections {kind name table}, kind being top, table or array
proc sim::read_toml {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sections [list]
    set kind top
    set name ""
    set table [dict create]
    set position [skip_blank $text 0]
    while {$position < [string length $text]} {
        set rest [string range $text $position end]
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]} $rest match header]
            || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]} $rest match header]} {
            lappend sections [list $kind $name $table]
            set kind [expr {[string match {\[\[*} $match] ? "array" : "table"}]
            set name $header
            set table [dict create]
            set position [expr {$position + [string length $match]}]
        } else {
            lassign [scan_key $text $position] key position
            set position [expect $text [skip_spaces $text $position] =]
            lassign [scan_value $text [skip_spaces $text $position]] value position
            if {[dict exists $table $key]} {
                error "key $key is repeated"
            }
            dict set table $key $value
        }

        # Each entry ends its line
        set position [skip_spaces $text $position]
        set rest [string range $text $position end]
        if {$rest ne "" && ![regexp {^(?:#[^\n]*)?\r?(\n|$)} $rest]} {
            error "unexpected text at character $position: '[string range $rest 0 20]'"
        }
        set position [skip_blank $text $position]
    }
    lappend sections [list $kind $name $table]
    return $sections
}

# CONFIGURATION

proc sim::read_config {path} {
    variable root
    if {![file isfile $path]} {
        refuse "missing configuration [relative $path]"
    }
    if {[catch {read_toml $path} sections]} {
        refuse "cannot parse [relative $path]: $sections"
    }

    set library [dict create]
    set options ""
    set benches [list]
    set cells [dict create]
    foreach section $sections {
        lassign $section kind name table
        switch -- $kind/$name {
            table/library { set library $table }
            table/spice {
                if {[dict exists $table options]} {
                    set options [dict get $table options]
                }
            }
            array/bench { lappend benches $table }
            array/cell {
                if {[dict exists $table name] && [dict exists $table schematic]} {
                    dict set cells [dict get $table name] [dict get $table schematic]
                }
            }
        }
    }

    # Schematic files of every listed cell
    if {![dict exists $library cells]} {
        refuse "[relative $path] has no \[library\] cells"
    }
    set schematics [list]
    foreach cell [dict get $library cells] {
        if {[dict exists $cells $cell]} {
            set patterns [dict get $cells $cell]
        } elseif {[dict exists $library schematic]} {
            set patterns [dict get $library schematic]
        } else {
            refuse "cell $cell has no schematic in [relative $path]"
        }
        if {![string is list $patterns]} {
            set patterns [list $patterns]
        }
        foreach pattern $patterns {
            set file [file join $root [string map [list "{cell}" $cell] $pattern]]
            if {![file isfile $file]} {
                refuse "schematic of cell $cell is missing: [relative $file]"
            }
            lappend schematics $file
        }
    }

    set bench_table [dict create]
    foreach bench $benches {
        if {![dict exists $bench name]} {
            refuse "a \[\[bench\]\] in [relative $path] has no name"
        }
        set name [dict get $bench name]
        if {![dict exists $bench deck] && ![dict exists $bench command]} {
            refuse "bench $name has neither deck nor command"
        }
        if {[dict exists $bench post] && [regexp {["'`|;&<>$\\]} [dict get $bench post]]} {
            refuse "post of bench $name must be plain words: [dict get $bench post]"
        }
        dict set bench_table $name $bench
    }
    return [dict create schematics $schematics options $options benches $bench_table]
}

proc sim::relative {path} {
    variable root
    set prefix "$root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# DECK

proc sim::header {process vdd temp res cap options} {
    variable rescap_names
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set continuous [file join $combined continuous]
    set lines {
        {.param MC_MM_SWITCH=0}
        {.param MC_PR_SWITCH=0}
        {.param corner_factor=1}
        {.param process_mc_factor=1}
        {.param mismatch_factor=1}
    }
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $continuous $file.spice]"
    }
    set rescap "res_[dict get $rescap_names $res]__cap_[dict get $rescap_names $cap]"
    lappend lines \
        ".include [file join $combined corners $process.spice]" \
        ".include [file join $combined corners $process specialized_cells.spice]" \
        ".include [file join $combined rescap $rescap.spice]" \
        ".include [file join $combined rescap ${rescap}__lin.spice]" \
        ".option seed=1"
    if {$options ne ""} {
        lappend lines ".option $options"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"

    # The kit has rescap files only for some pairs of RES and CAP
    foreach line $lines {
        if {[regexp {^\.include (.*)$} $line -> file] && ![file isfile $file]} {
            refuse "the kit has no [file tail $file] for RES $res and CAP $cap"
        }
    }
    return [join $lines \n]
}

proc sim::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc sim::prepare {folder deck header schematics} {
    variable root
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel

    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [join [list \
        "set num_threads=1" \
        "set ngbehavior=hsa" \
        "set ng_nomodcheck" \
        "set norefvalue" \
        "setcs sourcepath = ( \$sourcepath '$root' )"] \n]

    set text [list [lindex $lines 0] $header]
    foreach schematic $schematics {
        lappend text ".include $schematic"
    }
    lappend text {*}[lrange $lines 1 end]
    write_file [file join $folder run.sp] [join $text \n]
}

# JOBS

proc sim::start_next {} {
    variable queue
    variable running
    variable jobs
    variable finished
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue bench]
        incr running
        start_deck $bench
    }
    if {$running == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

proc sim::start_deck {bench} {
    variable root
    variable folders
    set folder [dict get $folders $bench]
    set log [open [file join $folder run.log] w]

    # The child takes the working directory at the moment it starts
    cd $folder
    set status [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
    cd $root
    if {$status} {
        close $log
        finish $bench [list "ngspice did not start: $channel"]
        return
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list sim::deck_output $bench $channel $log]
}

proc sim::exit_status {channel} {
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return "exit [lindex $code 2]"
        }
        if {[lindex $code 0] eq "CHILDKILLED"} {
            return "killed by [lindex $code 2]"
        }
    }
    return ""
}

proc sim::deck_output {bench channel log} {
    variable folders
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    set problems [list]
    set status [exit_status $channel]
    if {$status ne ""} {
        lappend problems "ngspice $status"
    }
    set folder [dict get $folders $bench]
    set channel [open [file join $folder run.log] r]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^error|error:} $line]} {
            lappend problems "log: [string trim $line]"
            break
        }
    }
    close $channel
    start_post $bench $problems
}

proc sim::start_post {bench problems} {
    variable root
    variable post_text
    variable config
    variable settings
    variable folders
    set bench_table [dict get $config benches $bench]
    if {![dict exists $bench_table post]} {
        finish $bench $problems
        return
    }

    dict with settings {
        set ::env(SIGNOFF_DIR) [dict get $folders $bench]
        set ::env(SIGNOFF_CORNER) $corner
        set ::env(SIGNOFF_PROCESS) $process
        set ::env(SIGNOFF_VDD) $vdd
        set ::env(SIGNOFF_TEMP) $temp
        set ::env(SIGNOFF_RES) $res
        set ::env(SIGNOFF_CAP) $cap
        set ::env(SIGNOFF_SEED) 1
    }
    set words [regexp -all -inline {\S+} [dict get $bench_table post]]
    if {[catch {open |[list {*}$words 2>@1] r} channel]} {
        lappend problems "post did not start: $channel"
        finish $bench $problems
        return
    }
    fconfigure $channel -blocking 0
    set post_text($bench) ""
    fileevent $channel readable [list sim::post_output $bench $channel $problems]
}

proc sim::post_output {bench channel problems} {
    variable post_text
    append post_text($bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    set status [exit_status $channel]
    if {$status ne ""} {
        set last [lindex [split [string trim $post_text($bench)] \n] end]
        lappend problems "post $status: $last"
    }
    finish $bench $problems
}

proc sim::figure_lines {text} {
    set items [list]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [measure::is_number $value]} {
            lappend items "$name = $value"
        }
    }
    return $items
}

proc sim::finish {bench problems} {
    variable post_text
    variable results
    variable running
    variable folders
    set log ""
    catch {
        set channel [open [file join [dict get $folders $bench] run.log] r]
        set log [read $channel]
        close $channel
    }
    set output ""
    if {[info exists post_text($bench)]} {
        set output $post_text($bench)
    }
    set figures [concat [figure_lines $log] [figure_lines $output]]
    if {[llength $figures] == 0} {
        lappend problems "no figure"
    }
    foreach line [split $output \n] {
        if {[string match "no figures:*" $line]} {
            lappend figures [string trim $line]
        }
    }
    dict set results $bench [dict create figures $figures problems $problems]
    incr running -1
    start_next
}

# MAIN

proc sim::main {arguments} {
    variable root
    variable processes
    variable default_passives
    variable config
    variable settings
    variable folders
    variable queue
    variable jobs
    variable results
    variable finished

    cd $root

    if {[llength $arguments] < 3} {
        refuse "usage: tclsh tools/sim.tcl CORNER VDD TEMP ?RES? ?CAP? ?BENCH ...?"
    }
    set requested [lassign $arguments process vdd temp res cap]
    if {$process ni $processes} {
        refuse "corner '$process' is not one of $processes"
    }
    if {![regexp {^[0-9]*\.?[0-9]+$} $vdd] || $vdd < 1.62 || $vdd > 1.98} {
        refuse "VDD '$vdd' is not a number from 1.62 to 1.98"
    }
    if {![regexp {^[-+]?[0-9]*\.?[0-9]+$} $temp] || $temp < -40 || $temp > 85} {
        refuse "TEMP '$temp' is not a number from -40 to 85"
    }
    if {$res eq ""} {
        set res [dict get $default_passives $process]
    }
    if {$cap eq ""} {
        set cap [dict get $default_passives $process]
    }
    foreach {name value} [list RES $res CAP $cap] {
        if {$value ni {nom high low}} {
            refuse "$name '$value' is not one of nom high low"
        }
    }
    set jobs 4
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            refuse "JOBS '$jobs' is not a positive whole number"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        refuse "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) sky130A libs.tech combined]]} {
        refuse "PDK_ROOT holds no sky130A/libs.tech/combined"
    }

    # Benches
    set config [read_config [file join $root signoff megcharge.toml]]
    set all [dict keys [dict get $config benches]]
    if {[llength $requested] == 0} {
        set requested $all
    }
    foreach bench $requested {
        if {$bench ni $all} {
            refuse "unknown bench '$bench' (have [join $all {, }])"
        }
    }
    set requested [lmap bench $all {
        if {$bench ni $requested} {
            continue
        }
        set bench
    }]
    set decks [list]
    set skipped [list]
    foreach bench $requested {
        set bench_table [dict get $config benches $bench]
        if {[dict exists $bench_table deck]} {
            set deck [file join $root [dict get $bench_table deck]]
            if {![file isfile $deck]} {
                refuse "deck of bench $bench is missing: [dict get $bench_table deck]"
            }
            lappend decks $bench $deck
        } else {
            lappend skipped $bench
        }
    }

    # Run folders
    set corner "${process}_${vdd}v_${temp}c"
    set build [file join build sim]
    if {[info exists ::env(SIM_BUILD)] && $::env(SIM_BUILD) ne ""} {
        set build $::env(SIM_BUILD)
    }
    set base [file join $root $build $corner]
    set settings [dict create corner $corner process $process vdd $vdd temp $temp res $res cap $cap]
    set header [header $process $vdd $temp $res $cap [dict get $config options]]
    set folders [dict create]
    foreach {bench deck} $decks {
        dict set folders $bench [file join $base $bench]
        prepare [dict get $folders $bench] $deck $header [dict get $config schematics]
        lappend queue $bench
    }

    puts "make sim: $corner, RES $res, CAP $cap, in [relative $base]"
    start_next
    if {!$finished} {
        vwait sim::finished
    }

    # Report
    set failed [list]
    foreach bench $requested {
        if {$bench in $skipped} {
            puts "$bench: not run by make sim (command bench)"
            continue
        }
        set result [dict get $results $bench]
        puts [string trimright "$bench: [join [dict get $result figures] {, }]"]
        foreach problem [dict get $result problems] {
            lappend failed "$bench: $problem"
        }
    }
    if {[llength $failed] > 0} {
        foreach line $failed {
            puts stderr "make sim: FAILED $line"
        }
        exit 1
    }
}

sim::main $argv
