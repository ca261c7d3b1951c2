package require Tcl 8.6

namespace eval flow_reports {}

proc flow_reports::slurp {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_reports::count_of {text what} {
    if {![regexp {^\d+$} $text]} {
        error "$what is '$text', not a count"
    }
    return [scan $text %d]
}

# FLOW VARIABLES

# Reads "NAME: value" from the flow's print-NAME target
proc flow_reports::variable_of {text name} {
    set found [list]
    foreach line [split $text \n] {
        if {[string match "$name:*" $line]} {
            lappend found [string trim [string range $line [string length $name:] end]]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines for $name in the flow's variables"
    }
    set value [lindex $found 0]
    if {$value eq ""} {
        error "$name is empty in the flow's variables"
    }
    return $value
}

# SLACK

# Returns {setup hold} from one corner's report_worst_slack -max and -min
proc flow_reports::slacks {path} {
    set text [slurp $path]
    set result [list]
    foreach side {max min} {
        set values [list]
        foreach line [split $text \n] {
            if {[string match "worst slack $side*" $line]} {
                if {![regexp "^worst slack $side (\\S+)\$" [string trim $line] -> value]
                        || ![string is double -strict $value] || abs($value) > 1e6} {
                    error "garbled slack line in $path: $line"
                }
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "[llength $values] lines of worst slack $side in $path"
        }
        lappend result [lindex $values 0]
    }
    return $result
}

# Worst setup or hold slack over every corner's report
proc flow_reports::worst_slack {paths} {
    if {[llength $paths] == 0} {
        error "no timing report"
    }
    set worst ""
    foreach path $paths {
        foreach slack [slacks $path] {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# VIOLATIONS

# Entries of the detailed router's DRC report; a clean route leaves it empty
proc flow_reports::route_drc {path} {
    set count 0
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\t(srcs:|bbox =) } $line]} {
            error "garbled line in $path: $line"
        }
    }
    return $count
}

# Nets in check_antennas' report, which lists violating nets only and is empty when there are none
proc flow_reports::antennas {path} {
    set count 0
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^  Pin: |^    Layer: |^      (Partial|Cumulative) area ratio: |^      Required ratio: } $line]} {
            error "garbled line in $path: $line"
        }
    }
    return $count
}

# Sum of the max slew, max fanout and max capacitance violation counts in the final report
proc flow_reports::electrical {path} {
    set text [slurp $path]
    set total 0
    foreach kind {slew fanout cap} {
        set counts [list]
        foreach line [split $text \n] {
            if {[string match "max $kind violation count*" $line]} {
                if {![regexp "^max $kind violation count (\\S+)\$" [string trim $line] -> value]} {
                    error "garbled line in $path: $line"
                }
                lappend counts [count_of $value "max $kind violation count"]
            }
        }
        if {[llength $counts] != 1} {
            error "[llength $counts] lines of max $kind violation count in $path"
        }
        incr total [lindex $counts 0]
    }
    return $total
}

proc flow_reports::violations {drc_path antenna_path final_path} {
    return [expr {[route_drc $drc_path] + [antennas $antenna_path] + [electrical $final_path]}]
}
