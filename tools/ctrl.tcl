package require Tcl 8.6

namespace eval ctrl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# CLOSING LINES

# Reads "PREFIX FIRST = N SECOND = M" from a testbench's output and returns {N M}
proc ctrl::closing {text prefix first second} {
    set found [list]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$prefix *" $line]} {
            continue
        }
        if {![regexp "^$prefix $first = (\\d+) $second = (\\d+)\$" $line -> count total]} {
            error "garbled closing line: $line"
        }
        lappend found [list [scan $count %d] [scan $total %d]]
    }
    if {[llength $found] == 0} {
        error "no closing line '$prefix $first = N $second = M'"
    }
    if {[llength $found] > 1} {
        error "[llength $found] closing lines from $prefix"
    }
    lassign [lindex $found 0] count total
    if {$total == 0} {
        error "$prefix ran no $second"
    }
    if {$count > $total} {
        error "$prefix has $count $first out of $total $second"
    }
    return [list $count $total]
}

proc ctrl::bench_failures {text} {
    return [lindex [closing $text ctrl_tb failures checks] 0]
}

proc ctrl::reset_unknowns {text} {
    return [lindex [closing $text ctrl_reset unknown samples] 0]
}

# SIMULATION

# Compiles and runs one testbench in the folder; returns what it printed
proc ctrl::simulate {folder bench sources} {
    variable root
    set image [file join $folder $bench.vvp]
    set paths [lmap source $sources { file join $root $source }]
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$paths 2>@1} message]} {
        error "iverilog on $bench failed: [string trim $message]"
    }
    set code [catch {exec vvp -n $image 2>@1} output]
    set channel [open [file join $folder $bench.log] w]
    puts $channel $output
    close $channel
    if {$code} {
        error "vvp on $bench failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc ctrl::figures {folder rtl} {
    set bench [simulate $folder ctrl_tb [list benches/ctrl_tb.sv $rtl model/megcharge.sv]]
    set reset [simulate $folder ctrl_reset_tb [list benches/ctrl_reset_tb.sv $rtl]]
    return [list failures [bench_failures $bench] unknown_outputs [reset_unknowns $reset]]
}

# MAIN

proc ctrl::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: tclsh tools/ctrl.tcl ?FOLDER? ?RTL?"
    }
    lassign $arguments folder rtl
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {$rtl eq ""} {
        set rtl rtl/megcharge_ctrl.sv
    } else {
        set rtl [file normalize $rtl]
    }
    file mkdir $folder
    set figures [figures [file normalize $folder] $rtl]
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl::main $argv} message]} {
        puts stderr "ctrl: $message"
        exit 1
    }
}
