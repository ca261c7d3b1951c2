# HARNESS COPY

# A tests folder of its own holding the given test file and list of misses
proc harness {cases misses} {
    global root
    set folder [new_folder]
    file mkdir [file join $folder tools] [file join $folder tests]
    file copy [file join $root tools measure.tcl] [file join $folder tools]
    foreach file {run.tcl helpers.tcl} {
        file copy [file join $root tests $file] [file join $folder tests]
    }
    write [file join $folder tests sample.test.tcl] $cases
    if {$misses ne "<none>"} {
        write [file join $folder tests known_misses.txt] $misses
    }
    lassign [run $folder [list [info nameofexecutable] [file join $folder tests run.tcl]]] code output
    return [list $code [split $output \n]]
}

set sample_cases {
case adds_up { near [expr {1 + 1}] 2 0 sum }
case known_bad { error "still wrong" }
case plain_bad { same a b letters }
}

# CASES

case harness_counts_and_fails {
    lassign [harness $::sample_cases "known_bad  # waits for a fix\n"] code lines
    same $code 1 "exit status"
    same [lindex $lines end] "1 passed, 2 failed" "last line"
    holds {"ok adds_up" in $lines} "ok line"
    holds {"MISS known_bad: still wrong" in $lines} "miss line"
    holds {[lsearch -glob $lines "FAIL plain_bad: *"] >= 0} "fail line"
}

case harness_listed_misses_keep_exit_zero {
    lassign [harness {
case adds_up { near [expr {1 + 1}] 2 0 sum }
case known_bad { error "still wrong" }
} "known_bad  # waits for a fix\n"] code lines
    same $code 0 "exit status"
    same [lindex $lines end] "1 passed, 1 failed" "last line"
}

case harness_stale_miss_fails {
    lassign [harness {case adds_up { near 2 2 0 sum }} "adds_up  # fixed since\nnokit  # no such case\n"] code lines
    same $code 1 "exit status"
    same [lindex $lines end] "0 passed, 2 failed" "last line"
}

case harness_missing_list_fails {
    lassign [harness {case adds_up { near 2 2 0 sum }} <none>] code lines
    same $code 1 "exit status"
    same [lindex $lines end] "0 passed, 1 failed" "last line"
}

case harness_broken_file_fails {
    lassign [harness "case adds_up { near 2 2 0 sum }\nerror {stray line}\n" ""] code lines
    same $code 1 "exit status"
    same [lindex $lines end] "1 passed, 1 failed" "last line"
}
