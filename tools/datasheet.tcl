package require Tcl 8.6
package require json
package require csv
package require sha256

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] plots.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_cold fast_hot fast_hot_low_supply}

    # rows whose bench includes the hand-written netlists, so that every device keeps its name
    variable schematic_rows {headroom}

    # SPICE scale suffixes, read without regard to case as ngspice reads them
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # run -> dict of: rows (name -> {{where value unit netlist point} ...}), items (name ->
    # {status text may_stand}), rows_of_configuration (name -> figure), verdict, inputs, figures, folder
    variable runs [dict create]

    # folder of the document being written, for the links to its pictures
    variable out_folder ""

    # project whose configurations the runs were made from
    variable project $root
}

# POINTS

# A word of a point as a number (70, 70.0, 9e-08, 90n, 5k), or "" for a word that is not one
proc datasheet::scaled {word} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+[.]?[0-9]*|[.][0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $word -> mantissa suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        return ""
    }
    return [expr {double($mantissa) * [dict get $scales $suffix]}]
}

# Two words are alike as numbers where both are numbers, and as text otherwise
proc datasheet::same_word {first second} {
    set x [scaled $first]
    set y [scaled $second]
    if {$x ne "" && $y ne ""} {
        return [expr {abs($x - $y) <= 1e-9 * max(abs($x), abs($y))}]
    }
    return [expr {$first eq $second}]
}

# A place as signoff writes it ("fast_hot ibias=90n temp=70.0", "tt, sigma of 30 samples"):
# {words settings}, the words in order with the comma as a word, the settings as name -> value
proc datasheet::point {text} {
    set words [list]
    set settings [dict create]
    foreach token [regexp -all -inline {,|[^\s,]+} $text] {
        if {[string first = $token] < 0} {
            lappend words $token
            continue
        }
        if {![regexp {^([^=]+)=([^=]+)$} $token -> name value]} {
            error "unreadable setting '$token' in the place '$text'"
        }
        if {[dict exists $settings $name]} {
            error "the place '$text' sets $name twice"
        }
        dict set settings $name $value
    }
    if {[llength $words] == 0} {
        error "the place '$text' names no corner"
    }
    return [list $words $settings]
}

proc datasheet::same_point {first second} {
    lassign $first first_words first_settings
    lassign $second second_words second_settings
    if {[llength $first_words] != [llength $second_words]
        || [lsort [dict keys $first_settings]] ne [lsort [dict keys $second_settings]]} {
        return 0
    }
    foreach one $first_words other $second_words {
        if {![same_word $one $other]} {
            return 0
        }
    }
    dict for {name value} $first_settings {
        if {![same_word $value [dict get $second_settings $name]]} {
            return 0
        }
    }
    return 1
}

# Everything of a point but its corner, as text: "temp=70", ", sigma of 30 samples" or ""
proc datasheet::conditions {point} {
    lassign $point words settings
    set parts [lmap name [lsort [dict keys $settings]] {string cat $name = [dict get $settings $name]}]
    set text [join $parts " "]
    foreach word [lrange $words 1 end] {
        append text [expr {$word eq "," || $text eq "" ? "" : " "}] $word
    }
    return $text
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
        if {[catch {point $where} parsed]} {
            error "$path line $number: $parsed"
        }
        dict lappend found $row [list $where [measure::number $value "$path line $number"] $unit $netlist $parsed]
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
        set may_stand [expr {[dict exists $item may_stand] && [dict get $item may_stand]}]
        dict set items [dict get $item name] [list [dict get $item status] [dict get $item text] $may_stand]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), (met|missed) [^:]*: (.*)$} $note -> name result text]} {
                dict set items $name [list "stretch, $result" $text 0]
            }
        }
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    return [dict create verdict [dict get $report verdict] items $items \
        inputs [dict keys [dict get $report inputs]] digests [dict get $report inputs] figures $figures]
}

# [[spec]] rows of a configuration and of the file it includes, as name -> figure in file order.
# Only top-level include and the name and figure of each [[spec]] table are read.
proc datasheet::read_rows {path} {
    set project [file dirname [file dirname $path]]
    set rows [dict create]
    set table ""
    set name ""
    set figure ""
    set number 0
    foreach line [concat [split [measure::read_text $path] \n] {{[[end]]}}] {
        incr number
        if {[regexp {^\s*\[+\s*([^]\s]+)\s*\]+\s*$} $line -> next]} {
            if {$table eq "spec"} {
                if {$name eq "" || $figure eq ""} {
                    error "$path has a \[\[spec\]\] table without a name or a figure before line $number"
                }
                dict set rows $name $figure
            }
            lassign [list $next "" ""] table name figure
        } elseif {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            if {$table eq "" && $key eq "include"} {
                dict for {row included} [read_rows [file join $project $value]] {
                    dict set rows $row $included
                }
            } elseif {$table eq "spec" && $key in {name figure}} {
                set $key $value
            }
        }
    }
    if {[dict size $rows] == 0} {
        error "$path has no \[\[spec\]\] row"
    }
    return $rows
}

proc datasheet::load {name folder configuration} {
    variable runs
    set run [read_report [file join $folder report.json]]
    dict set run rows [read_values [file join $folder spec values.csv]]
    dict set run rows_of_configuration [read_rows $configuration]
    dict set run folder $folder
    dict set runs $name $run
}

# A signoff sim run leaves values.csv but no report
proc datasheet::load_sim {name folder} {
    variable runs
    dict set runs $name [dict create rows [read_values [file join $folder spec values.csv]] \
        folder $folder items {} inputs {} digests {} figures {} verdict none rows_of_configuration {}]
}

# The sweeps leave tables of their own, which the datasheet reads where it uses them
proc datasheet::load_folder {name folder} {
    variable runs
    dict set runs $name [dict create rows {} folder $folder items {} inputs {} digests {} figures {} \
        verdict none rows_of_configuration {}]
}

proc datasheet::folder_of {run} {
    variable runs
    if {![dict exists $runs $run]} {
        error "no run $run is loaded"
    }
    return [dict get $runs $run folder]
}

# FIGURES

proc datasheet::entries {run row} {
    variable runs
    if {![dict exists $runs $run rows $row]} {
        error "$run has no values of row $row"
    }
    return [dict get $runs $run rows $row]
}

# Value of a row at one place, matched by its settings' values; no value or two are an error
proc datasheet::value {run row where} {
    set wanted [point $where]
    set entries [entries $run $row]
    set found [list]
    foreach entry $entries {
        if {[same_point [lindex $entry 4] $wanted]} {
            lappend found [lindex $entry 1]
        }
    }
    if {[llength $found] == 0} {
        error "$run row $row has no value at $where (values at: [join [lmap entry $entries {lindex $entry 0}] {; }])"
    }
    if {[llength $found] > 1} {
        error "$run row $row has [llength $found] values at $where"
    }
    return [lindex $found 0]
}

proc datasheet::item {run row} {
    variable runs
    if {![dict exists $runs $run items $row]} {
        error "$run report has no item $row"
    }
    return [dict get $runs $run items $row]
}

# Status as the datasheet prints it: pass, fail, stretch, or fail with the row out of reach
proc datasheet::status {run row} {
    lassign [item $run $row] status text may_stand
    return [expr {$may_stand ? "fail, out of reach" : $status}]
}

# The worst value as the report states it, with its place: {value where}
proc datasheet::worst {run row} {
    set text [lindex [item $run $row] 1]
    if {![regexp {^(\S+) \S+ \([^)]*\) at ([^;,]+)} $text -> number where]} {
        error "$run item $row reads '$text', not a value, a limit and a place"
    }
    return [list [measure::number $number "worst of $row"] [string trim $where]]
}

# Corner of the worst value, without the settings of its place
proc datasheet::worst_corner {run row} {
    return [lindex [point [lindex [worst $run $row] 1]] 0 0]
}

proc datasheet::limit {run row} {
    set text [lindex [item $run $row] 1]
    if {![regexp {\(([^)]*)\)} $text -> limit]} {
        error "$run item $row reads '$text', with no limit"
    }
    return $limit
}

# Formatted value of a row at a place, for the prose
proc datasheet::fig {run row where {format %.3g}} {
    return [format $format [value $run $row $where]]
}

# Figure printed by one of our posts in a run folder, such as cf_ff of the ac bench
proc datasheet::printed {run bench where name {format %.3g}} {
    set path [file join [folder_of $run] spec $bench $where post.log]
    return [format $format [measure::figure [measure::read_figures $path] $name]]
}

# A figure of report.json, such as megcharge_core.area_um2
proc datasheet::reported {run name {format %.3g}} {
    variable runs
    if {![dict exists $runs $run figures $name]} {
        error "$run report has no figure $name"
    }
    return [format $format [dict get $runs $run figures $name]]
}

# Least VDS - VDSAT in the headroom bench at one corner over both output extremes, among the
# devices whose names match the pattern: {device mV}, the device as its instance path
proc datasheet::least_headroom {run where {pattern *}} {
    set least Inf
    set least_name ""
    foreach extreme {low high} {
        set path [file join [folder_of $run] spec headroom $where headroom_$extreme.txt]
        set devices [lsearch -all -inline -glob -index 0 [measure::read_devices $path] $pattern]
        if {[llength $devices] == 0} {
            error "$path lists no device that matches $pattern"
        }
        lassign [measure::least_headroom $devices] name value
        if {$value < $least} {
            set least $value
            set least_name $name
        }
    }
    regsub {^m\.xdut\.} $least_name "" least_name
    regsub {\.msky130_\S+$} $least_name "" least_name
    return [list $least_name [format %.0f [expr {$least * 1e3}]]]
}

proc datasheet::ota_headroom {run where} {
    return [lindex [least_headroom $run $where *.xota.*] 1]
}

# Where a row's figure comes from
proc datasheet::source_of {run row} {
    variable runs
    variable schematic_rows
    if {$row in $schematic_rows} {
        return "schematic"
    }
    set netlists [lsort -unique [lmap entry [entries $run $row] {lindex $entry 3}]]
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
    if {"build/layout/megcharge_core.gds" in [dict get $runs $run inputs]} {
        return "extracted core"
    }
    return "schematic"
}

# TABLES

# Rows of the run's configuration on one figure, such as tone.thd_db, in the configuration's order
proc datasheet::rows_on {run figure} {
    variable runs
    set found [list]
    dict for {row on} [dict get $runs $run rows_of_configuration] {
        if {$on eq $figure} {
            lappend found $row
        }
    }
    if {[llength $found] == 0} {
        error "the configuration of $run has no row on $figure"
    }
    return $found
}

# A point with its corner left out, which compares as a point does
proc datasheet::without_corner {point} {
    lassign $point words settings
    return [list [lrange $words 1 end] $settings]
}

# Value of the entries at a corner and under conditions (a point without its corner), formatted
# for a table, or "" where the row has no value there
proc datasheet::cell {row entries corner conditions} {
    set found [list]
    foreach entry $entries {
        set point [lindex $entry 4]
        if {[lindex $point 0 0] eq $corner && [same_point [without_corner $point] $conditions]} {
            lappend found [format %.4g [lindex $entry 1]]
        }
    }
    if {[llength $found] > 1} {
        set place [string trim "$corner [conditions [list [list $corner {*}[lindex $conditions 0]] [lindex $conditions 1]]]"]
        error "row $row has [llength $found] values at $place"
    }
    return [lindex $found 0]
}

# Every row of the configuration, with its values by corner and at its other points. A row of the
# configuration that the run does not hold fails: the run is older than the configuration.
proc datasheet::results_table {run} {
    variable corners
    variable runs
    set lines [list]
    lappend lines "| Row | Limit | [join $corners { | }] | Other points | From | Status |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"
    foreach row [dict keys [dict get $runs $run rows_of_configuration]] {
        if {![dict exists $runs $run rows $row]} {
            lassign [item $run $row] status text
            set cells [lrepeat [llength $corners] ""]
            set limit [limit_or_blank $run $row]
            lappend lines "| $row | $limit | [join $cells { | }] | no value: $text |  | [status $run $row] |"
            continue
        }
        set entries [dict get $runs $run rows $row]
        set cells [lmap corner $corners {cell $row $entries $corner {{} {}}}]
        set others [list]
        foreach entry $entries {
            set point [lindex $entry 4]
            if {[lindex $point 0 0] ni $corners || ![same_point [without_corner $point] {{} {}}]} {
                lappend others "[lindex $entry 0]: [format %.4g [lindex $entry 1]]"
            }
        }
        set unit [lindex $entries 0 2]
        lappend lines "| $row ($unit) | [limit $run $row] | [join $cells { | }] |\
[join $others {; }] | [source_of $run $row] | [status $run $row] |"
    }
    return [join $lines \n]
}

proc datasheet::limit_or_blank {run row} {
    if {[catch {limit $run $row} limit]} {
        return ""
    }
    return $limit
}

# The rows given, a line for each set of conditions (tone_hz=100, temp=70) with a value at
# each corner; the conditions of the row's own bench settings are left blank
proc datasheet::point_table {run rows} {
    variable corners
    set lines [list]
    lappend lines "| Row | Conditions | [join $corners { | }] | Limit | Status |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 4}]]"
    foreach row $rows {
        set entries [entries $run $row]
        set groups [list]
        foreach entry $entries {
            set conditions [without_corner [lindex $entry 4]]
            if {[lsearch -exact [lmap group $groups {same_point $group $conditions}] 1] < 0} {
                lappend groups $conditions
            }
        }
        foreach group $groups {
            set cells [lmap corner $corners {cell $row $entries $corner $group}]
            lappend lines "| $row ([lindex $entries 0 2]) | [conditions [list [list {} {*}[lindex $group 0]] [lindex $group 1]]] |\
[join $cells { | }] | [limit $run $row] | [status $run $row] |"
        }
    }
    return [join $lines \n]
}

# Lower edge against the bias current, from the bias sweep
proc datasheet::bias_table {run row where currents {format %.2f}} {
    set lines [list "| ibias (nA) | Lower edge (Hz) |" "|---|---|"]
    foreach current $currents {
        lappend lines "| [format %g [expr {[scaled $current] * 1e9}]] |\
[fig $run $row "$where ibias=$current" $format] |"
    }
    return [join $lines \n]
}

# Tone bench against the model at the sweeps' transistor corner, from the sweeps run
proc datasheet::sweep_table {run corner} {
    set folder [folder_of $run]
    set model [measure::read_table [file join $folder $corner thd.txt]]
    set peaks [measure::column $model peak]
    set model_thd [measure::column $model thd_db]
    set lines [list "| Peak (V) | THD, tone bench (dB) | THD, model (dB) |" "|---|---|---|"]
    foreach point [sweeps::transistor_points [file join $folder transistors]] {
        lassign $point peak figures
        set index [lsearch -real $peaks $peak]
        if {$index < 0} {
            error "the model sweep in $folder/$corner has no amplitude of $peak V"
        }
        lappend lines "| $peak | [format %.1f [measure::figure $figures thd_db]] |\
[format %.1f [lindex $model_thd $index]] |"
    }
    return [join $lines \n]
}

# PICTURES

# Link from the document to a picture, which must exist
proc datasheet::picture {path} {
    variable root
    variable out_folder
    set path [file normalize [file join $root $path]]
    if {![file isfile $path]} {
        error "missing picture $path"
    }
    return [relative $out_folder $path]
}

# Link to one of the plots drawn beside the document
proc datasheet::plot {name} {
    variable out_folder
    set path [file join $out_folder plots $name]
    if {![file isfile $path]} {
        error "missing plot $path"
    }
    return [relative $out_folder $path]
}

proc datasheet::relative {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [concat [lrepeat [expr {[llength $from] - $common}] ..] [lrange $to $common end]]
    return [join $parts /]
}

# Gain and noise from the channel run's model bench, THD from the sweeps
proc datasheet::draw_plots {channel sweeps folder} {
    file mkdir $folder
    plots::gain [file join [folder_of $channel] spec model] [file join $folder gain.png]
    plots::noise [file join [folder_of $channel] spec model] [file join $folder noise.png]
    plots::thd [folder_of $sweeps] [file join $folder thd.png]
}

# RUN NAMES

proc datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} hash]} {
        error "the tree is not a git checkout: $hash"
    }
    # The datasheet's own outputs are left out, because the plots are drawn before the text
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . \
        :!doc/datasheet.md :!doc/plots :!doc/sweeps.md]
    return [expr {$changes eq "" ? $hash : "$hash with local changes"}]
}

# The commit whose sources a sign-off run read. Files under build/ are left out, because Magic
# writes the date into the GDS.
proc datasheet::provenance {run} {
    variable runs
    variable project
    set changed [list]
    dict for {path digest} [dict get $runs $run digests] {
        if {[string match build/* $path]} {
            continue
        }
        set file [file join $project $path]
        if {![file isfile $file] || [sha2::sha256 -hex -filename $file] ne $digest} {
            lappend changed $path
        }
    }
    if {[llength $changed] == 0} {
        return "on commit [commit]"
    }
    set shown [join [lrange $changed 0 2] ", "][expr {[llength $changed] > 3 ? " and more" : ""}]
    set files [expr {[llength $changed] == 1 ? "file" : "files"}]
    return "on sources that differ from commit [commit] in [llength $changed] $files ($shown)"
}

proc datasheet::verdict {run} {
    variable runs
    return [dict get $runs $run verdict]
}

# DOCUMENT

# Replaces each {{command}} of the template by its result in this namespace. A command ends at
# the first }} after which it is a complete Tcl command, so it may end in a braced list.
proc datasheet::document {template} {
    set text [measure::read_text $template]
    set out ""
    set start 0
    while {[set open [string first "\{\{" $text $start]] >= 0} {
        append out [string range $text $start [expr {$open - 1}]]
        set close [string first "\}\}" $text [expr {$open + 2}]]
        while {$close >= 0 && ![info complete [string range $text [expr {$open + 2}] [expr {$close - 1}]]]} {
            set close [string first "\}\}" $text [expr {$close + 1}]]
        }
        if {$close < 0} {
            error "$template has a command that does not end: [string range $text $open [expr {$open + 40}]]"
        }
        set command [string range $text [expr {$open + 2}] [expr {$close - 1}]]
        if {[catch {namespace eval ::datasheet $command} result]} {
            error "{{$command}}: $result"
        }
        append out $result
        set start [expr {$close + 2}]
    }
    append out [string range $text $start end]
    return $out
}

# INPUTS

# Each run the datasheet reads: name, kind, what it is, its folder under the build folder, what
# must be in it, and the target that makes it
proc datasheet::inputs {} {
    variable corners
    set model_files [lmap corner $corners {string cat spec/model/ $corner /fit_ac.txt}]
    lappend model_files {*}[lmap corner $corners {string cat spec/model/ $corner /fit_noise.txt}]
    return [list \
        megcharge run "channel sign-off" signoff/megcharge [list report.json spec/values.csv {*}$model_files] \
            "make pex or make test" \
        megcharge_core run "core sign-off" signoff/megcharge_core {report.json spec/values.csv} \
            "make layout or make test" \
        bias_sweep sim "bias sweep" bias-sweep {spec/values.csv} "make bias-sweep" \
        sweeps folder "sweep run" sweeps [list {*}[lmap corner $corners {string cat $corner /thd.txt}] transistors] \
            "make sweeps"]
}

# Loads every run; a run that is absent or unreadable stops with one line that names it
proc datasheet::collect {configurations build} {
    foreach {name kind label folder needs target} [inputs] {
        set path [file join $build $folder]
        if {![file isdirectory $path]} {
            error "no $label in $path (made by $target)"
        }
        foreach need $needs {
            if {![file exists [file join $path $need]]} {
                error "the $label in $path has no $need (made by $target)"
            }
        }
        if {[catch {
            switch $kind {
                run {load $name $path [file join $configurations $name.toml]}
                sim {load_sim $name $path}
                folder {load_folder $name $path}
            }
        } message]} {
            error "the $label in $path (made by $target): $message"
        }
    }
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: datasheet.tcl CONFIGURATIONS BUILD TEMPLATE OUT"
    }
    write_document {*}$arguments
    puts "datasheet: wrote [lindex $arguments end]"
}

proc datasheet::write_document {configurations build template out} {
    variable out_folder
    variable project
    set project [file dirname [file normalize $configurations]]
    collect $configurations $build
    set out_folder [file dirname [file normalize $out]]
    draw_plots megcharge sweeps [file join $out_folder plots]
    set text [document $template]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: [lindex [split $message \n] 0]"
        exit 1
    }
}
