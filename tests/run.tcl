package require Tcl 8.6

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

# KNOWN MISSES

set misses [dict create]
set path [file join $tests known_misses.txt]
if {![file isfile $path]} {
    puts "FAIL known_misses: missing $path"
    puts "0 passed, 1 failed"
    exit 1
}
set channel [open $path r]
foreach line [split [read $channel] \n] {
    set name [string trim [lindex [split $line #] 0]]
    if {$name ne ""} {
        dict set misses $name [string trim [join [lrange [split $line #] 1 end] #]]
    }
}
close $channel

# SCRATCH FOLDER

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary megcharge-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# CASES

set passed 0
set failed 0
set unexpected 0
set seen [dict create]

proc report {name error_text} {
    global passed failed unexpected misses seen
    if {[dict exists $seen $name]} {
        set error_text "case name is used twice"
    }
    dict set seen $name 1
    if {$error_text eq ""} {
        if {[dict exists $misses $name]} {
            puts "FAIL $name: passes but is listed in known_misses.txt"
            incr failed
            incr unexpected
        } else {
            puts "ok $name"
            incr passed
        }
    } elseif {[dict exists $misses $name]} {
        puts "MISS $name: $error_text"
        incr failed
    } else {
        puts "FAIL $name: $error_text"
        incr failed
        incr unexpected
    }
    flush stdout
}

proc run_case {child name body} {
    if {[catch {$child eval $body} message]} {
        report $name [lindex [split $message \n] 0]
    } else {
        report $name ""
    }
}

set files [lsort [glob -nocomplain -directory $tests *.test.tcl]]
if {[llength $files] == 0} {
    report no_test_files "no *.test.tcl in $tests"
}
foreach file $files {
    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set scratch [file join $scratch [file rootname [file rootname [file tail $file]]]]]
    $child alias case run_case $child
    if {[catch {
        $child eval [list source [file join $tests helpers.tcl]]
        $child eval [list source $file]
    } message]} {
        report [file tail $file] "stopped outside a case: [lindex [split $message \n] 0]"
    }
    interp delete $child
}

foreach name [dict keys $misses] {
    if {![dict exists $seen $name]} {
        puts "FAIL $name: listed in known_misses.txt but no case has this name"
        incr failed
        incr unexpected
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
