package require Tcl 8.6
package require json
package require csv

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_cold fast_hot fast_hot_low_supply}

    # rows whose bench includes the hand-written netlists, so that every device keeps its name
    variable schematic_rows {headroom}

    # configuration -> dict of: rows (name -> {{where value unit netlist} ...}),
    # items (name -> {status text}), verdict, inputs, folder
    variable runs [dict create]
}

# READING THE RUNS

# values.csv of signoff: row,where,value,unit,netlist, with quoted fields where needed
proc datasheet::read_values {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        dict lappend found $row [list $where [measure::number $value "$path line $number"] $unit $netlist]
    }
    if {[dict size $found] == 0} {
        error "$path holds no values"
    }
    return $found
}

# report.json: verdict, spec items (stretch rows from their notes) and the input files
proc datasheet::read_report {path} {
    set report [json::json2dict [measure::read_text $path]]
    foreach key {verdict checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path has no spec items"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] [list [dict get $item status] [dict get $item text]]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), (met|missed) [^:]*: (.*)$} $note -> name result text]} {
                dict set items $name [list "stretch, $result" $text]
            }
        }
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    return [dict create verdict [dict get $report verdict] items $items \
        inputs [dict keys [dict get $report inputs]] figures $figures]
}

proc datasheet::load {configuration folder} {
    variable runs
    set run [read_report [file join $folder report.json]]
    dict set run rows [read_values [file join $folder spec values.csv]]
    dict set run folder $folder
    dict set runs $configuration $run
}

# A signoff sim run leaves values.csv but no report
proc datasheet::load_sim {name folder} {
    variable runs
    dict set runs $name [dict create rows [read_values [file join $folder spec values.csv]] \
        folder $folder items {} inputs {} figures {} verdict none]
}

# FIGURES

proc datasheet::entries {configuration row} {
    variable runs
    if {![dict exists $runs $configuration rows $row]} {
        error "$configuration has no values of row $row"
    }
    return [dict get $runs $configuration rows $row]
}

# Value of a row at one place; a row or place without a value is an error
proc datasheet::value {configuration row where} {
    foreach entry [entries $configuration $row] {
        if {[lindex $entry 0] eq $where} {
            return [lindex $entry 1]
        }
    }
    error "$configuration row $row has no value at $where"
}

proc datasheet::item {configuration row} {
    variable runs
    if {![dict exists $runs $configuration items $row]} {
        error "$configuration report has no item $row"
    }
    return [dict get $runs $configuration items $row]
}

# The worst value as the report states it, with its place: {value where}
proc datasheet::worst {configuration row} {
    set text [lindex [item $configuration $row] 1]
    if {![regexp {^(\S+) \S+ \([^)]*\) at ([^;,]+)} $text -> number where]} {
        error "$configuration item $row reads '$text', not a value, a limit and a place"
    }
    return [list [measure::number $number "worst of $row"] [string trim $where]]
}

proc datasheet::limit {configuration row} {
    set text [lindex [item $configuration $row] 1]
    if {![regexp {\(([^)]*)\)} $text -> limit]} {
        error "$configuration item $row reads '$text', with no limit"
    }
    return $limit
}

# Formatted value of a row at a place, for the prose
proc datasheet::fig {configuration row where {format %.3g}} {
    return [format $format [value $configuration $row $where]]
}

# Figure printed by one of our posts in a run folder, such as cf_ff of the ac bench
proc datasheet::printed {configuration bench where name {format %.3g}} {
    variable runs
    set path [file join [dict get $runs $configuration folder] spec $bench $where post.log]
    return [format $format [measure::figure [measure::read_figures $path] $name]]
}

# A figure of report.json, such as megcharge_core.area_um2
proc datasheet::reported {configuration name {format %.3g}} {
    variable runs
    if {![dict exists $runs $configuration figures $name]} {
        error "$configuration report has no figure $name"
    }
    return [format $format [dict get $runs $configuration figures $name]]
}

# Least VDS - VDSAT of the OTA's devices in the headroom bench at one corner, in mV
proc datasheet::ota_headroom {configuration where} {
    variable runs
    set least Inf
    foreach extreme {low high} {
        set path [file join [dict get $runs $configuration folder] spec headroom $where headroom_$extreme.txt]
        set devices [measure::read_devices $path]
        set ota [lsearch -all -inline -glob -index 0 $devices *.xota.*]
        if {[llength $ota] == 0} {
            error "$path lists no device of the OTA"
        }
        set least [expr {min($least, [lindex [measure::least_headroom $ota] 1])}]
    }
    return [format %.0f [expr {$least * 1e3}]]
}

# Where a row's figure comes from
proc datasheet::source_of {configuration row} {
    variable runs
    variable schematic_rows
    if {$row in $schematic_rows} {
        return "schematic"
    }
    set netlists [lsort -unique [lmap entry [entries $configuration $row] {lindex $entry 3}]]
    if {$row eq "model_gain"} {
        return "model against extracted"
    }
    if {[string match model_* $row]} {
        return "model"
    }
    if {$netlists eq "configured"} {
        return "logic"
    }
    if {$netlists eq "layout"} {
        return "extracted"
    }
    if {"build/layout/megcharge_core.gds" in [dict get $runs $configuration inputs]} {
        return "extracted core"
    }
    return "schematic"
}

# RESULTS TABLE

proc datasheet::results_table {configuration} {
    variable corners
    variable runs
    set lines [list]
    lappend lines "| Row | Limit | [join $corners { | }] | Other points | From | Status |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"
    dict for {row entries} [dict get $runs $configuration rows] {
        set cells [list]
        foreach corner $corners {
            set cell ""
            foreach entry $entries {
                if {[lindex $entry 0] eq $corner} {
                    set cell [format %.4g [lindex $entry 1]]
                }
            }
            lappend cells $cell
        }
        set others [list]
        foreach entry $entries {
            if {[lindex $entry 0] ni $corners} {
                lappend others "[lindex $entry 0]: [format %.4g [lindex $entry 1]]"
            }
        }
        set unit [lindex $entries 0 2]
        lappend lines "| $row ($unit) | [limit $configuration $row] | [join $cells { | }] |\
[join $others {; }] | [source_of $configuration $row] | [lindex [item $configuration $row] 0] |"
    }
    return [join $lines \n]
}

# RUN NAMES

proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} hash]} {
        error "the tree is not a git checkout: $hash"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    return [expr {$changes eq "" ? $hash : "$hash with local changes"}]
}

proc datasheet::verdict {configuration} {
    variable runs
    return [dict get $runs $configuration verdict]
}

# DOCUMENT

# Replaces each {{command}} of the template by its result in this namespace
proc datasheet::document {template} {
    set text [measure::read_text $template]
    set out ""
    set start 0
    while {[regexp -indices -start $start {\{\{(.*?)\}\}} $text whole inner]} {
        append out [string range $text $start [expr {[lindex $whole 0] - 1}]]
        append out [namespace eval ::datasheet [string range $text {*}$inner]]
        set start [expr {[lindex $whole 1] + 1}]
    }
    append out [string range $text $start end]
    return $out
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] != 5} {
        error "usage: datasheet.tcl CHANNEL_RUN CORE_RUN BIAS_SWEEP_RUN TEMPLATE OUT"
    }
    lassign $arguments channel core bias template out
    load megcharge $channel
    load megcharge_core $core
    load_sim bias_sweep $bias
    set text [document $template]
    set channel_out [open $out w]
    puts -nonewline $channel_out $text
    close $channel_out
    puts "datasheet: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
