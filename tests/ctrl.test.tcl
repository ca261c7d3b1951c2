source [file join $root tools ctrl.tcl]

set ctrl_chatter {FAIL at 2243.302 us: release after 65 edges, expected 66
../../benches/ctrl_tb.sv:150: $finish called at 106194305694000 (1fs)
}

proc run_ctrl {arguments} {
    global root
    return [run [new_folder] [list [info nameofexecutable] [file join $root tools ctrl.tcl] {*}$arguments] \
        [dict create SIGNOFF_DIR <unset>]]
}

# Writes a copy of the control block with edits; returns its path
proc edited_rtl {edits} {
    global root
    set path [file join [new_folder] megcharge_ctrl.sv]
    set text [slurp [file join $root rtl megcharge_ctrl.sv]]
    set edited [string map $edits $text]
    if {$edited eq $text} {
        error "edits change nothing in the control block"
    }
    write $path $edited
    return $path
}

# CLOSING LINE OF THE BENCH

case ctrl_bench_failures_two {
    same [ctrl::bench_failures "$::ctrl_chatter\nctrl_tb failures = 2 checks = 2143\n"] 2 failures
}

case ctrl_bench_failures_zero {
    same [ctrl::bench_failures "ctrl_tb failures = 0 checks = 2143\n$::ctrl_chatter"] 0 failures
}

case ctrl_bench_missing_fails {
    fails { ctrl::bench_failures $::ctrl_chatter } "no closing line*"
}

case ctrl_bench_garbled_fails {
    fails { ctrl::bench_failures "ctrl_tb failures = two checks = 2143" } "garbled*"
    fails { ctrl::bench_failures "ctrl_tb failures = 2" } "garbled*"
    fails { ctrl::bench_failures "ctrl_tb failures = -1 checks = 2143" } "garbled*"
}

case ctrl_bench_zero_checks_fails {
    fails { ctrl::bench_failures "ctrl_tb failures = 0 checks = 0" } "*no checks"
}

case ctrl_bench_more_failures_than_checks_fails {
    fails { ctrl::bench_failures "ctrl_tb failures = 12 checks = 3" } "*12 failures out of 3*"
}

case ctrl_bench_two_lines_fail {
    fails {
        ctrl::bench_failures "ctrl_tb failures = 0 checks = 20\nctrl_tb failures = 1 checks = 20"
    } "2 closing lines*"
}

# CLOSING LINE OF THE RESET TEST

case ctrl_reset_unknown_three {
    set text "UNKNOWN at 0.010 us: settle_n is x\nctrl_reset unknown = 3 samples = 2777"
    same [ctrl::reset_unknowns $text] 3 unknown
}

case ctrl_reset_unknown_zero {
    same [ctrl::reset_unknowns "ctrl_reset unknown = 0 samples = 2777\n"] 0 unknown
}

case ctrl_reset_missing_fails {
    fails { ctrl::reset_unknowns "ctrl_tb failures = 0 checks = 2143" } "no closing line*"
}

case ctrl_reset_garbled_fails {
    fails { ctrl::reset_unknowns "ctrl_reset unknown = x samples = 2777" } "garbled*"
}

case ctrl_reset_zero_samples_fails {
    fails { ctrl::reset_unknowns "ctrl_reset unknown = 0 samples = 0" } "*no samples"
}

# WHOLE COMMAND

case ctrl_command_on_rtl {
    lassign [run_ctrl [new_folder]] code output errors
    same $code 0 "exit status ($errors)"
    same $output "failures = 0\nunknown_outputs = 0" output
}

case ctrl_command_without_folder_fails {
    lassign [run_ctrl {}] code output errors
    same $code 1 "exit status"
    same $output "" output
}

# Outputs reset only on a clock edge are unknown for the 4.5 stopped and running periods before the
# first rising edge: one sample as reset is asserted and 36 on the grid of eight a period.
case ctrl_command_sync_reset_unknown {
    set sync [list "always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n) begin" \
        "always_ff @(posedge clk)\n    if (!rst_n) begin"]
    lassign [run_ctrl [list [new_folder] [edited_rtl $sync]]] code output errors
    same $code 0 "exit status ($errors)"
    same [figure_of $output unknown_outputs] 37 unknown_outputs
    holds {[figure_of $output failures] > 0} "failures above zero"
}

# SERVO_FAST IN THE BENCH
# The window is watched after the first and the third release, so a short window fails twice, and so
# does a 2 ns dip that no sample sees.

proc run_ctrl_edited {edits} {
    return [run_ctrl [list [new_folder] [edited_rtl $edits]]]
}

case ctrl_command_fast_window_short {
    lassign [run_ctrl_edited {"FAST_WIDTH'(FAST_CYCLES - 1)" "FAST_WIDTH'(FAST_CYCLES - 2)"}] code output errors
    same $code 0 "exit status ($errors)"
    same $output "failures = 2\nunknown_outputs = 0" output
}

case ctrl_command_fast_dip {
    set dip "  always @(posedge clk) if (servo_fast && fast_count == 100) begin\n"
    append dip "    #5 force servo_fast = 1'b0;\n    #2 force servo_fast = 1'b1;\n    release servo_fast;\n  end\n"
    lassign [run_ctrl_edited [list "endmodule" "${dip}endmodule"]] code output errors
    same $code 0 "exit status ($errors)"
    same $output "failures = 2\nunknown_outputs = 0" output
}

case ctrl_command_fast_rise_early {
    lassign [run_ctrl_edited {"count == WIDTH'(HOLD_CYCLES - 1)) begin" "count == WIDTH'(HOLD_CYCLES - 2)) begin"}] \
        code output errors
    same $code 0 "exit status ($errors)"
    holds {[figure_of $output failures] > 0} "failures above zero"
}

case ctrl_command_fast_rise_late {
    lassign [run_ctrl_edited {"else if (release_sync[1] && !settle_n && count == WIDTH'(HOLD_CYCLES - 1)) begin"
        "else if (settle_n && fast_count == '0) begin"}] code output errors
    same $code 0 "exit status ($errors)"
    holds {[figure_of $output failures] > 0} "failures above zero"
}

case ctrl_command_compile_error_fails {
    set rtl [edited_rtl {endmodule {}}]
    lassign [run_ctrl [list [new_folder] $rtl]] code output errors
    same $code 1 "exit status"
    same $output "" output
    holds {[string match "*iverilog on ctrl_tb failed*" $errors]} "message names the compile"
}

case ctrl_command_crash_fails {
    set rtl [edited_rtl {"endmodule" "initial #1000 \$fatal(1, \"stopped\");\nendmodule"}]
    lassign [run_ctrl [list [new_folder] $rtl]] code output errors
    same $code 1 "exit status"
    same $output "" output
    holds {[string match "*vvp on ctrl_tb failed*" $errors]} "message names the run"
}

case ctrl_command_early_end_fails {
    set rtl [edited_rtl {"endmodule" "initial #1000 \$finish;\nendmodule"}]
    lassign [run_ctrl [list [new_folder] $rtl]] code output errors
    same $code 1 "exit status"
    same $output "" output
    holds {[string match "*no closing line*" $errors]} "message names the closing line"
}
