source [file join $root tools flow_reports.tcl]

proc flow_case {name} {
    global cases
    return [file join $cases $name]
}

# Writes a copy of a case with edits; returns its path
proc edited_case {name edits} {
    set text [slurp [flow_case $name]]
    set edited [string map $edits $text]
    if {$edited eq $text} {
        error "edits change nothing in $name"
    }
    set path [file join [new_folder] $name]
    write $path $edited
    return $path
}

proc empty_report {name} {
    set path [file join [new_folder] $name]
    write $path ""
    return $path
}

# SLACK

case flow_slacks_setup_and_hold {
    lassign [flow_reports::slacks [flow_case flow_timing_slow.rpt]] setup hold
    near $setup 15257.1904 1e-6 "setup slack"
    near $hold 0.6107 1e-6 "hold slack"
}

case flow_slacks_negative_hold {
    lassign [flow_reports::slacks [flow_case flow_timing_hold_miss.rpt]] setup hold
    near $hold -0.0420 1e-6 "hold slack"
}

case flow_worst_slack_corners_both_orders {
    set slow [flow_case flow_timing_slow.rpt]
    set fast [flow_case flow_timing_fast.rpt]
    near [flow_reports::worst_slack [list $slow $fast]] 0.1484 1e-6 "worst of slow, fast"
    near [flow_reports::worst_slack [list $fast $slow]] 0.1484 1e-6 "worst of fast, slow"
}

case flow_worst_slack_negative_both_orders {
    set slow [flow_case flow_timing_slow.rpt]
    set miss [flow_case flow_timing_hold_miss.rpt]
    near [flow_reports::worst_slack [list $slow $miss]] -0.0420 1e-6 "worst of slow, hold miss"
    near [flow_reports::worst_slack [list $miss $slow]] -0.0420 1e-6 "worst of hold miss, slow"
}

case flow_worst_slack_setup_miss {
    set fast [flow_case flow_timing_fast.rpt]
    set miss [flow_case flow_timing_setup_miss.rpt]
    near [flow_reports::worst_slack [list $fast $miss]] -2.5310 1e-6 "worst of fast, setup miss"
    near [flow_reports::worst_slack [list $miss $fast]] -2.5310 1e-6 "worst of setup miss, fast"
}

case flow_slack_missing_report_fails {
    fails { flow_reports::worst_slack [list [flow_case flow_timing_slow.rpt] [file join [new_folder] none.rpt]] } \
        "missing report*"
    fails { flow_reports::worst_slack {} } "no timing report"
}

case flow_slack_missing_line_fails {
    set path [edited_case flow_timing_fast.rpt {"worst slack min 0.1484\n" ""}]
    fails { flow_reports::slacks $path } "0 lines of worst slack min*"
    set path [edited_case flow_timing_fast.rpt {"worst slack max 15258.1543\n" ""}]
    fails { flow_reports::slacks $path } "0 lines of worst slack max*"
    fails { flow_reports::slacks [empty_report timing.rpt] } "0 lines of worst slack max*"
}

case flow_slack_garbled_fails {
    set path [edited_case flow_timing_fast.rpt {"min 0.1484" "min 0.14.84"}]
    fails { flow_reports::slacks $path } "garbled slack line*"
    set path [edited_case flow_timing_fast.rpt {"min 0.1484" "min INF"}]
    fails { flow_reports::slacks $path } "garbled slack line*"
    set path [edited_case flow_timing_fast.rpt {"min 0.1484" "min 0.1484 ns"}]
    fails { flow_reports::slacks $path } "garbled slack line*"
}

case flow_slack_doubled_line_fails {
    set path [edited_case flow_timing_fast.rpt {"worst slack min 0.1484\n" "worst slack min 0.1484\nworst slack min 0.3\n"}]
    fails { flow_reports::slacks $path } "2 lines of worst slack min*"
}

# ROUTING DRC

case flow_route_drc_three {
    same [flow_reports::route_drc [flow_case flow_route_drc_three.rpt]] 3 "DRC entries"
}

case flow_route_drc_clean_is_empty {
    same [flow_reports::route_drc [empty_report 5_route_drc.rpt]] 0 "DRC entries"
}

case flow_route_drc_missing_fails {
    fails { flow_reports::route_drc [file join [new_folder] 5_route_drc.rpt] } "missing report*"
}

case flow_route_drc_garbled_fails {
    set path [edited_case flow_route_drc_three.rpt {"violation type: Metal Spacing" "Metal Spacing"}]
    fails { flow_reports::route_drc $path } "garbled line*"
    set path [edited_case flow_route_drc_three.rpt {"violation type: Short\n\tsrcs: net:_01_ net:_13_\n\tbbox = (36.0400" "\tbbox = (36.0400"}]
    fails { flow_reports::route_drc $path } "garbled line*"
}

# ANTENNAS

case flow_antennas_two {
    same [flow_reports::antennas [flow_case flow_antennas_two.log]] 2 "antenna nets"
}

case flow_antennas_clean_is_empty {
    same [flow_reports::antennas [empty_report drt_antennas.log]] 0 "antenna nets"
}

case flow_antennas_missing_fails {
    fails { flow_reports::antennas [file join [new_folder] drt_antennas.log] } "missing report*"
}

case flow_antennas_garbled_fails {
    set path [edited_case flow_antennas_two.log {"Net: _10_" "Net _10_"}]
    fails { flow_reports::antennas $path } "garbled line*"
    set path [edited_case flow_antennas_two.log {"Net: _07_\n" ""}]
    fails { flow_reports::antennas $path } "garbled line*"
}

# FINAL REPORT

case flow_electrical_slew_and_cap {
    same [flow_reports::electrical [flow_case flow_finish_three.rpt]] 3 "slew, fanout and capacitance violations"
}

case flow_electrical_fanout {
    set path [edited_case flow_finish_three.rpt {"slew violation count 1" "slew violation count 0" \
        "fanout violation count 0" "fanout violation count 4" "cap violation count 2" "cap violation count 0"}]
    same [flow_reports::electrical $path] 4 "slew, fanout and capacitance violations"
}

case flow_electrical_missing_fails {
    fails { flow_reports::electrical [file join [new_folder] 6_finish.rpt] } "missing report*"
    set path [edited_case flow_finish_three.rpt {"max fanout violation count 0\n" ""}]
    fails { flow_reports::electrical $path } "0 lines of max fanout violation count*"
    fails { flow_reports::electrical [empty_report 6_finish.rpt] } "0 lines of max slew violation count*"
}

case flow_electrical_garbled_fails {
    set path [edited_case flow_finish_three.rpt {"cap violation count 2" "cap violation count two"}]
    fails { flow_reports::electrical $path } "*not a count"
    set path [edited_case flow_finish_three.rpt {"cap violation count 2" "cap violation count -2"}]
    fails { flow_reports::electrical $path } "*not a count"
    set path [edited_case flow_finish_three.rpt {"cap violation count 2" "cap violation count 2 of 9"}]
    fails { flow_reports::electrical $path } "garbled line*"
}

case flow_violations_sum {
    same [flow_reports::violations [flow_case flow_route_drc_three.rpt] [flow_case flow_antennas_two.log] \
        [flow_case flow_finish_three.rpt]] 8 "violations"
}

# FLOW VARIABLES

case flow_variables_read {
    set text [slurp [flow_case flow_variables.txt]]
    same [flow_reports::variable_of $text CORNERS] "slow fast" "CORNERS"
    holds {[string match *ss_100C_1v60.lib [flow_reports::variable_of $text SLOW_LIB_FILES]]} "slow Liberty"
    holds {[string match *ff_n40C_1v95.lib [flow_reports::variable_of $text FAST_LIB_FILES]]} "fast Liberty"
}

case flow_variables_missing_or_empty_fails {
    set text [slurp [flow_case flow_variables.txt]]
    fails { flow_reports::variable_of $text TYPICAL_LIB_FILES } "0 lines for TYPICAL_LIB_FILES*"
    fails { flow_reports::variable_of "CORNERS: \n" CORNERS } "CORNERS is empty*"
    fails { flow_reports::variable_of "$text\nCORNERS: slow\n" CORNERS } "2 lines for CORNERS*"
}

# SCRIPT

proc run_flow_script {folder arguments environment} {
    global root
    return [run $folder [list [info nameofexecutable] [file join $root flow run.tcl] {*}$arguments] $environment]
}

case flow_script_without_folder_fails {
    lassign [run_flow_script [new_folder] {} [dict create SIGNOFF_DIR <unset>]] status output errors
    holds {$status != 0} "non-zero exit"
    same $output "" "printed figures"
    holds {[string match "*SIGNOFF_DIR*" $errors]} "error names SIGNOFF_DIR"
}

case flow_script_failed_flow_prints_nothing {
    set folder [new_folder]
    set empty [file join $folder empty_flow]
    file mkdir $empty
    lassign [run_flow_script $folder [list [file join $folder out]] [dict create FLOW_HOME $empty]] status output errors
    holds {$status != 0} "non-zero exit"
    same $output "" "printed figures"
    holds {[string match "*make failed*" $errors]} "error names make"
}
