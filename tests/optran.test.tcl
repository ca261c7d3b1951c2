# SPICE INIT LINES OF A CONFIGURATION

# Strings of the init array in the [spice] table, one TOML string each
proc spice_init {config} {
    global root
    set text [slurp [file join $root $config]]
    if {![regexp -lineanchor -indices {^\[spice\][ \t]*$} $text header]} {
        error "no \[spice\] table in $config"
    }
    set body [string range $text [expr {[lindex $header 1] + 1}] end]
    if {[regexp -lineanchor -indices {^\[} $body next]} {
        set body [string range $body 0 [expr {[lindex $next 0] - 1}]]
    }
    if {![regexp -lineanchor -indices {^init[ \t]*=[ \t]*} $body key]} {
        error "no init in the \[spice\] table of $config"
    }

    set rest [string range $body [expr {[lindex $key 1] + 1}] end]
    if {![regexp {^\[((?:\s|,|#[^\n]*|"(?:[^"\\\n]|\\.)*"|'[^'\n]*')*)\]} $rest -> inside]} {
        error "init in $config is not an array of strings"
    }
    set lines [list]
    foreach {-> basic literal} [regexp -all -inline {"((?:[^"\\\n]|\\.)*)"|'([^'\n]*)'} $inside] {
        if {$literal ne ""} {
            lappend lines $literal
        } else {
            lappend lines [string map {\\\" \" \\\\ \\ \\t \t} $basic]
        }
    }
    if {[llength $lines] == 0} {
        error "init in $config is empty"
    }
    return $lines
}

# Runs the fallback deck in a folder of its own, with the init lines as its .spiceinit,
# and returns {exit log}. HOME points at the folder so that no other .spiceinit is read.
proc run_fallback_deck {init {edits {}}} {
    global cases
    set folder [new_folder]
    set deck [slurp [file join $cases optran_fallback.sp]]
    set edited [string map $edits $deck]
    if {[llength $edits] > 0 && $edited eq $deck} {
        error "the edits do not apply to optran_fallback.sp"
    }
    write [file join $folder run.sp] $edited
    if {[llength $init] > 0} {
        write [file join $folder .spiceinit] "[join $init \n]\n"
    }
    lassign [run $folder {ngspice -b run.sp} [dict create HOME $folder]] status output errors
    set log "$output\n$errors\n"
    write [file join $folder run.log] $log
    return [list $status $log]
}

proc printed {log name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\$" $log -> value]} {
        return ""
    }
    return $value
}

# TRANSIENT FALLBACK

case optran_same_init_in_both_configurations {
    same [spice_init signoff/megcharge_core.toml] [spice_init signoff/megcharge.toml] "core configuration's init"
}

case optran_fallback_taken_by_default {
    lassign [run_fallback_deck {}] status log
    same $status 0 "ngspice exit"
    holds {[string match -nocase "*source stepping failed*" $log]} "source stepping failing first"
    holds {[string match "*Transient op started*" $log]} "transient fallback started"
    holds {[string match "*Transient op finished successfully*" $log]} "transient fallback finished"
    near [printed $log v(fast)] 1.0 0.01 "fast node from the fallback"
    set slow [printed $log v(slow)]
    holds {[string is double -strict $slow] && $slow < 0.01} "slow node left near 0 V (v(slow) = '$slow')"
}

case optran_init_voids_failed_operating_point {
    lassign [run_fallback_deck [spice_init signoff/megcharge.toml]] status log
    holds {$status != 0} "ngspice failing"
    foreach note {"Starting dynamic gmin stepping" "Starting true gmin stepping" "Starting source stepping"} {
        holds {[string match "*$note*" $log]} "'$note' in the log"
    }
    holds {![string match "*Transient op*" $log]} "no transient fallback"
    holds {[string match "*The operating point could not be simulated successfully*" $log]} "operating point error"
    same [printed $log v(fast)] "" "printed v(fast)"
    same [printed $log v(slow)] "" "printed v(slow)"
}

# ngspice starts gmin stepping even on a resistive deck when plain iteration is off,
# so a log without stepping notes shows that the init keeps it on.
case optran_init_keeps_plain_iteration {
    set edits [list {Bload fast 0 I = 1m * sgn(v(fast) - 1) * pow(abs(v(fast) - 1), 1/3)} {Rload fast 0 1k}]
    lassign [run_fallback_deck [spice_init signoff/megcharge.toml] $edits] status log
    same $status 0 "ngspice exit"
    holds {![regexp -nocase {error|gmin stepping|source stepping|transient op} $log]} \
        "operating point from plain iteration"
    near [printed $log v(slow)] 0.8 1e-3 "slow node"
}
