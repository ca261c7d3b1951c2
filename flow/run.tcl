package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow_reports.tcl]

set design megcharge_ctrl
set config [file join $root flow $design config.mk]
set constraints [file join $root flow $design constraint.sdc]

# Runs a command in the folder with its output in the log; the log's last line goes into the error
proc run_logged {folder log arguments} {
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$arguments > $log 2>@1} message]
    cd $here
    if {$code} {
        set last [lindex [split [string trim [flow_reports::slurp [file join $folder $log]]] \n] end]
        error "[lindex $arguments 0] failed ([string trim $message]), see $log: $last"
    }
}

proc flow_make {folder arguments} {
    global env config
    return [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$folder \
        NUM_CORES=2 {*}$arguments]
}

# Each corner in its own OpenROAD run with its own Liberty. The flow extracts one set of parasitics, with the
# platform's only OpenRCX rules, and both corners read it. The SDC sets the same derates, and they are
# set again here so that the figure holds to 5% whatever the SDC says.
proc timing_script {libraries results report} {
    global constraints
    return [join [list \
        {*}[lmap library $libraries { list read_liberty $library }] \
        [list read_db [file join $results 6_final.odb]] \
        {set ::clock_tree_built 1} \
        [list source $constraints] \
        {set_timing_derate -early 0.95 -cell_delay} \
        {set_timing_derate -late 1.05 -cell_delay} \
        {set_timing_derate -early 0.95 -net_delay} \
        {set_timing_derate -late 1.05 -net_delay} \
        [list read_spef [file join $results 6_final.spef]] \
        [list report_worst_slack -max -digits 4 > $report] \
        [list report_worst_slack -min -digits 4 >> $report] \
        [list report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded >> $report] \
        [list check_setup -verbose >> $report] \
    ] \n]\n
}

proc main {arguments} {
    global env design
    if {[llength $arguments] > 1} {
        error "usage: tclsh flow/run.tcl ?FOLDER?"
    }
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $env(SIGNOFF_DIR)
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "$name does not name a folder"
        }
    }
    set folder [file normalize $folder]
    file mkdir $folder

    # FLOW
    # A stale stage would be reused by make, so every stage starts afresh.
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    run_logged $folder flow.log [flow_make $folder finish]
    set results [file join $folder results sky130hd $design base]
    set reports [file join $folder reports sky130hd $design base]

    # TIMING AT EACH CORNER
    set names {CORNERS SLOW_LIB_FILES FAST_LIB_FILES}
    run_logged $folder variables.log [flow_make $folder [lmap name $names { string cat print- $name }]]
    set printed [flow_reports::slurp [file join $folder variables.log]]
    set timing_reports [list]
    foreach corner [flow_reports::variable_of $printed CORNERS] {
        set libraries [flow_reports::variable_of $printed [string toupper $corner]_LIB_FILES]
        set report [file join $folder timing_$corner.rpt]
        file delete $report
        set script [file join $folder timing_$corner.tcl]
        set channel [open $script w]
        puts -nonewline $channel [timing_script $libraries $results $report]
        close $channel
        run_logged $folder timing_$corner.log [list openroad -exit -no_init -threads 1 $script]
        lappend timing_reports $report
    }
    set slack [flow_reports::worst_slack $timing_reports]

    # VIOLATIONS
    # Routing DRC entries, nets that break an antenna rule, and max slew, fanout and capacitance violations
    set violations [flow_reports::violations [file join $reports 5_route_drc.rpt] \
        [file join $reports drt_antennas.log] [file join $reports 6_finish.rpt]]

    puts [format "worst_slack_ns = %.4f" $slack]
    puts "violations = $violations"
}

if {[catch {main $argv} message]} {
    puts stderr "flow: $message"
    exit 1
}
