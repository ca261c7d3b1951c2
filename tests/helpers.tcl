package require Tcl 8.6

source [file join $root tools measure.tcl]
set cases [file join $root tests cases]
set folder_count 0
set pi [expr {acos(-1.0)}]

# CHECKS

proc near {actual expected tolerance what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc same {actual expected what} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

proc holds {condition what} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$what does not hold"
    }
}

# The script must fail with a message that matches the pattern
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# FILES

proc new_folder {} {
    global scratch folder_count
    set folder [file join $scratch [incr folder_count]]
    file mkdir $folder
    return $folder
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a table in ngspice's wrdata layout from a header and column lists
proc write_table {path names columns} {
    set lines [list " [join $names {  }]"]
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        set row [lmap column $columns { format %.8e [lindex $column $i] }]
        lappend lines " [join $row {  }] "
    }
    write $path "[join $lines \n]\n"
}

# PROCESSES

# Runs in the folder and returns {exit stdout stderr}
proc run {folder arguments {environment {}}} {
    set saved [dict create]
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq "<unset>"} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$arguments 2> $errors} output options]
    cd $here
    dict for {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }

    set status 0
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "could not run [lindex $arguments 0]: $output"
        }
        set status [lindex $error_code 2]
        set output [string range $output 0 end-[string length "child process exited abnormally"]]
    }
    return [list $status [string trim $output] [string trim [slurp $errors]]]
}

# Runs a deck from tests/cases in a new folder; returns the folder
proc run_deck {deck {edits {}}} {
    global cases
    set folder [new_folder]
    write [file join $folder run.sp] [string map $edits [slurp [file join $cases $deck]]]
    lassign [run $folder {ngspice -b run.sp}] status output errors
    write [file join $folder run.log] "$output\n$errors\n"
    if {$status != 0} {
        error "ngspice exit $status on $deck"
    }
    foreach line [split "$output\n$errors" \n] {
        if {[regexp -nocase {^error|error:} $line]} {
            error "ngspice on $deck: $line"
        }
    }
    return $folder
}

proc run_post {folder bench} {
    global root
    return [run $folder [list [info nameofexecutable] [file join $root tools post.tcl] $bench] \
        [dict create SIGNOFF_DIR $folder]]
}

# Name = number lines of a text
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure_of {text name} {
    set figures [figures_of $text]
    if {![dict exists $figures $name]} {
        error "no $name in: [string map {\n " | "} $text]"
    }
    return [dict get $figures $name]
}

# WAVEFORMS

proc samples {start stop step expression} {
    global pi
    set times [list]
    set values [list]
    set count [expr {round(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

proc complex_column {table name} {
    return [lmap re [measure::column $table ${name}re] im [measure::column $table ${name}im] {
        list $re $im
    }]
}

# KNOWN LOOP

# Loop gain of tests/cases/tian_loop.sp from its element values
proc known_loop_gain {f} {
    global pi
    set dc [expr {1e-3 * 1e6 * 1e-3 * 1e3 * 0.1 * 10e3 / (20e3 + 10e3)}]
    set f1 [expr {1.0 / (2 * $pi * 1e6 * 1.59155e-9)}]
    set f2 [expr {1.0 / (2 * $pi * 1e3 * 31.831e-9)}]
    set denominator [measure::cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
    return [measure::cdiv [list $dc 0.0] $denominator]
}

# Returns {unity margin} of the known loop, found by bisection on log f
proc known_loop_margin {} {
    global pi
    set low 1.0
    set high 1e6
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[measure::cabs [known_loop_gain $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [known_loop_gain $low] re im
    return [list $low [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]]
}

proc probe_gains {folder {order {v1 i1 v2 i2}}} {
    set table [measure::read_table [file join $folder loop_probe.txt]]
    set freqs [measure::column $table frequency]
    set vectors [lmap name $order { complex_column $table $name }]
    return [list $freqs [measure::tian $freqs {*}$vectors]]
}
