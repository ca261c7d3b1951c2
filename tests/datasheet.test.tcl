source [file join $root tools datasheet.tcl]

set project [file join $cases datasheet]

set report_text {{"version": "1.6c", "verdict": "OPEN", "inputs": {"build/layout/megcharge_core.gds": "ab"},
 "figures": {"megcharge_core.area_um2": 26107.1},
 "checks": {"spec": {"status": "fail", "items": [
  {"name": "gain", "status": "pass", "text": "18.7775 dB (at least 18.5, at most 21.5) at fast_hot_low_supply; 4 values from 18.777 to 21.068"},
  {"name": "offset_sigma", "status": "pass", "text": "2.44778 mV (at most 5) at fast_hot_low_supply, sigma of 30 samples; 4 values from 2.0462 to 2.4478"},
  {"name": "headroom", "status": "fail", "text": "23.6047 mV (at least 50) at slow_cold; 4 values from 23.605 to 85.686, 1 outside"},
  {"name": "gf_trough", "status": "fail", "text": "-49.5 mV (at least 0) at slow_cold; 4 values from -49.5 to 290, 1 outside", "may_stand": true}],
  "notes": ["stretch row supply_rejection, missed on the schematic: 30.254 dB (at least 40) at fast_hot; 4 values from 30.254 to 33.282, 4 outside"]}}}}

set values_text {row,where,value,unit,netlist
gain,tt,19.9,dB,schematic
gain,fast_hot_low_supply,18.7775,dB,schematic
offset_sigma,"fast_hot_low_supply, sigma of 30 samples",2.44778,mV,schematic
headroom,slow_cold,23.6047,mV,schematic
gf_trough,slow_cold,-49.5,mV,schematic
supply_rejection,fast_hot,30.254,dB,schematic
logic_bench,tt,0.0,count,configured
}

set configuration_text {[[spec]]
name = "gain"
figure = "ac.gain_db"

[[spec]]
name = "offset_sigma"
figure = "offset.out_dc_mv"
}

proc run_folder_of {values report} {
    set folder [new_folder]
    write [file join $folder spec values.csv] $values
    write [file join $folder report.json] $report
    return $folder
}

proc configuration_of {text} {
    set path [file join [new_folder] signoff channel.toml]
    write $path $text
    return $path
}

proc load_channel {values report} {
    datasheet::load channel [run_folder_of $values $report] [configuration_of $::configuration_text]
}

proc sim_run_of {values} {
    set folder [new_folder]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\n$values"
    return $folder
}

# A copy of the small project in tests/cases/datasheet, to break
proc project_copy {} {
    set folder [new_folder]
    foreach name {signoff runs template.md} {
        file copy [file join $::project $name] $folder
    }
    return $folder
}

proc generate {folder} {
    set out [file join $folder out datasheet.md]
    file mkdir [file dirname $out]
    datasheet::write_document [file join $folder signoff] [file join $folder runs] \
        [file join $folder template.md] $out
    return [slurp $out]
}

# POINTS

case datasheet_scaled_words {
    near [datasheet::scaled 70] 70.0 1e-12 "70"
    near [datasheet::scaled 90n] 9e-8 1e-20 "90n"
    near [datasheet::scaled 9e-08] 9e-8 1e-20 "9e-08"
    near [datasheet::scaled 5k] 5000.0 1e-9 "5k"
    near [datasheet::scaled 2MEG] 2e6 1e-6 "2MEG"
    near [datasheet::scaled 3m] 3e-3 1e-15 "3m, milli as in SPICE"
    near [datasheet::scaled -40] -40.0 1e-12 "-40"
    same [datasheet::scaled fast_hot] "" "a corner name"
    same [datasheet::scaled 5x] "" "an unknown suffix"
    same [datasheet::scaled 1e] "" "a cut exponent"
}

case datasheet_point_70_under_70.0 {
    set folder [sim_run_of "lower_edge,fast_hot ibias=90n temp=70.0,5.751,Hz,schematic\n"]
    datasheet::load_sim sweep $folder
    near [datasheet::value sweep lower_edge "fast_hot ibias=90n temp=70"] 5.751 1e-9 "70 found under 70.0"
}

case datasheet_point_70.0_under_70 {
    set folder [sim_run_of "lower_edge,fast_hot temp=70,6.51,Hz,schematic\n"]
    datasheet::load_sim sweep $folder
    near [datasheet::value sweep lower_edge "fast_hot temp=70.0"] 6.51 1e-9 "70.0 found under 70"
}

case datasheet_point_90n_under_9e-08 {
    set folder [sim_run_of "lower_edge,fast_hot ibias=9e-08 temp=70,5.751,Hz,schematic\n"]
    datasheet::load_sim sweep $folder
    near [datasheet::value sweep lower_edge "fast_hot ibias=90n temp=70"] 5.751 1e-9 "90n under 9e-08"
    near [datasheet::value sweep lower_edge "fast_hot temp=70.0 ibias=0.09u"] 5.751 1e-9 "settings in another order"
}

case datasheet_point_absent_fails {
    set folder [sim_run_of "lower_edge,fast_hot ibias=90n temp=70.0,5.751,Hz,schematic\n"]
    datasheet::load_sim sweep $folder
    fails {datasheet::value sweep lower_edge "fast_hot ibias=100n temp=70"} \
        "sweep row lower_edge has no value at fast_hot ibias=100n temp=70 (values at: fast_hot ibias=90n temp=70.0)"
    fails {datasheet::value sweep lower_edge "fast_hot ibias=90n"} "*no value at fast_hot ibias=90n *"
    fails {datasheet::value sweep lower_edge "fast_hot ibias=90n temp=70 vdd=1.62"} "*no value at*"
    fails {datasheet::value sweep lower_edge "slow_cold ibias=90n temp=70"} "*no value at*"
    fails {datasheet::value sweep upper_edge "fast_hot ibias=90n temp=70"} "*no values of row upper_edge*"
}

# Points that differ in one value, listed in both orders
case datasheet_points_one_value_apart {
    foreach values [list \
        "lower_edge,fast_hot ibias=90n temp=70.0,5.97,Hz,schematic\nlower_edge,fast_hot ibias=100n temp=70.0,6.50,Hz,schematic\n" \
        "lower_edge,fast_hot ibias=100n temp=70.0,6.50,Hz,schematic\nlower_edge,fast_hot ibias=90n temp=70.0,5.97,Hz,schematic\n"] {
        datasheet::load_sim sweep [sim_run_of $values]
        near [datasheet::value sweep lower_edge "fast_hot ibias=90n temp=70"] 5.97 1e-9 "edge at 90 nA"
        near [datasheet::value sweep lower_edge "fast_hot ibias=100n temp=70"] 6.50 1e-9 "edge at 100 nA"
    }
    datasheet::load_sim edges [sim_run_of "lower_edge,fast_hot temp=70,6.51,Hz,schematic\nlower_edge,fast_hot temp=85,8.38,Hz,schematic\nlower_edge,fast_hot,8.39,Hz,schematic\n"]
    near [datasheet::value edges lower_edge "fast_hot temp=70.0"] 6.51 1e-9 "edge at 70 C"
    near [datasheet::value edges lower_edge "fast_hot temp=85"] 8.38 1e-9 "edge at 85 C"
    near [datasheet::value edges lower_edge fast_hot] 8.39 1e-9 "edge at the corner's own temperature"
}

case datasheet_point_twice_fails {
    datasheet::load_sim sweep [sim_run_of "lower_edge,fast_hot temp=70,6.51,Hz,schematic\nlower_edge,fast_hot temp=70.0,6.52,Hz,schematic\n"]
    fails {datasheet::value sweep lower_edge "fast_hot temp=70"} "*2 values at fast_hot temp=70"
}

case datasheet_garbled_point_fails {
    fails {datasheet::load_sim sweep [sim_run_of "gain,tt temp=,19.9,dB,schematic\n"]} "*line 2*unreadable setting 'temp='*"
    fails {datasheet::load_sim sweep [sim_run_of "gain,tt temp=1 temp=2,19.9,dB,schematic\n"]} "*sets temp twice*"
    fails {datasheet::load_sim sweep [sim_run_of "gain,temp=27,19.9,dB,schematic\n"]} "*names no corner*"
}

case datasheet_conditions_of_a_point {
    same [datasheet::conditions [datasheet::point "fast_hot tone_hz=100 temp=70"]] "temp=70 tone_hz=100" settings
    same [datasheet::conditions [datasheet::point "fast_hot temp=70, 3sigma of 30 samples"]] \
        "temp=70, 3sigma of 30 samples" statistic
    same [datasheet::conditions [datasheet::point tt]] "" "corner alone"
}

# READING THE RUNS

case datasheet_values_with_quoted_place {
    load_channel $::values_text $::report_text
    near [datasheet::value channel offset_sigma "fast_hot_low_supply, sigma of 30 samples"] 2.44778 1e-9 offset
    near [datasheet::value channel gain tt] 19.9 1e-9 "gain at tt"
    near [datasheet::value channel gain fast_hot_low_supply] 18.7775 1e-9 "gain at fast_hot_low_supply"
    fails {datasheet::value channel offset_sigma fast_hot_low_supply} "*no value at*"
}

case datasheet_missing_place_fails {
    load_channel $::values_text $::report_text
    fails {datasheet::value channel gain slow_cold} "*no value at slow_cold*"
    fails {datasheet::value channel thd tt} "*no values of row thd*"
}

case datasheet_garbled_values_fail {
    set configuration [configuration_of $::configuration_text]
    fails {datasheet::load channel [run_folder_of "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n" $::report_text] $configuration} \
        "*not a number*"
    fails {datasheet::load channel [run_folder_of "gain,tt,1,dB,schematic\n" $::report_text] $configuration} "*header*"
    fails {datasheet::load channel [run_folder_of "row,where,value,unit,netlist\ngain,tt,1,dB\n" $::report_text] $configuration} \
        "*4 fields*"
}

case datasheet_report_items_and_stretch_notes {
    load_channel $::values_text $::report_text
    lassign [datasheet::worst channel offset_sigma] value where
    near $value 2.44778 1e-9 "worst offset"
    same $where fast_hot_low_supply "worst place"
    same [datasheet::limit channel gain] "at least 18.5, at most 21.5" "gain limit"
    same [datasheet::status channel supply_rejection] "stretch, missed" "stretch status"
    same [datasheet::limit channel supply_rejection] "at least 40" "stretch limit"
    same [datasheet::worst_corner channel offset_sigma] fast_hot_low_supply "corner of the worst offset"
    same [datasheet::status channel headroom] fail "failed row"
    same [datasheet::status channel gf_trough] "fail, out of reach" "row out of reach"
    same [datasheet::reported channel megcharge_core.area_um2 %.0f] 26107 area
}

case datasheet_report_without_spec_fails {
    fails {datasheet::load channel [run_folder_of $::values_text {{"verdict": "PASS", "checks": {}, "inputs": {}}}] \
        [configuration_of $::configuration_text]} "*no spec items*"
}

case datasheet_sources {
    load_channel $::values_text $::report_text
    same [datasheet::source_of channel gain] "extracted core" "channel row with the core's layout"
    same [datasheet::source_of channel logic_bench] logic "logic row"
    same [datasheet::source_of channel headroom] schematic "headroom row, whose bench keeps the hand-written netlists"
    set schematic [string map {build/layout/megcharge_core.gds spice/megcharge_core.spice} $::report_text]
    datasheet::load plain [run_folder_of $::values_text $schematic] [configuration_of $::configuration_text]
    same [datasheet::source_of plain gain] schematic "channel row without a layout"
}

# CONFIGURATION

case datasheet_rows_of_a_configuration_and_its_include {
    set folder [new_folder]
    write [file join $folder signoff channel.limits.toml] {[[corner]]
name = "tt"

[[spec]]
name = "thd"
figure = "tone.thd_db"
at = {temp = [-40, 70]}
}
    write [file join $folder signoff channel.toml] {include = "signoff/channel.limits.toml"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

[[spec]]
name = "thd_100hz"
figure = "tone.thd_db"
at = {tone_hz = 100}

[[spec]]
figure = "tone.drift_mv"
name = "tone_drift"

[[fault]]
name = "not_a_row"
}
    same [datasheet::read_rows [file join $folder signoff channel.toml]] \
        {thd tone.thd_db thd_100hz tone.thd_db tone_drift tone.drift_mv} rows
    write [file join $folder signoff broken.toml] "\[\[spec\]\]\nname = \"thd\"\n"
    fails {datasheet::read_rows [file join $folder signoff broken.toml]} "*without a name or a figure*"
    write [file join $folder signoff none.toml] "\[\[bench\]\]\nname = \"tone\"\n"
    fails {datasheet::read_rows [file join $folder signoff none.toml]} "*no \\\[\\\[spec\\\]\\\] row*"
    fails {datasheet::read_rows [file join $folder signoff absent.toml]} "*missing file*"
}

case datasheet_rows_on_a_figure {
    datasheet::collect [file join $::project signoff] [file join $::project runs]
    same [datasheet::rows_on megcharge tone.thd_db] {thd thd_100hz} "THD rows"
    fails {datasheet::rows_on megcharge drift.drift_mv} "*no row on drift.drift_mv*"
}

# TABLES

case datasheet_point_table_by_conditions {
    datasheet::collect [file join $::project signoff] [file join $::project runs]
    set text [datasheet::point_table megcharge {thd thd_100hz lower_edge}]
    holds {[string match "*| thd (dB) |  | -63.85 | -63.86 | -61.87 | -57.01 | at most -50 | pass |*" $text]} "1 kHz line"
    holds {[string match "*| thd_100hz (dB) | tone_hz=100 | -54.91 | -59.83 | -48.12 | -50.07 | at most -50 | fail, out of reach |*" $text]} \
        "100 Hz line"
    holds {[string match "*| lower_edge (Hz) | temp=-40 | 4.311 | 4.162 | 4.772 | 4.241 |*" $text]} "-40 C line"
    holds {[string match "*| lower_edge (Hz) | temp=70 | 5.436 | 4.552 | 6.511 | 4.87 |*" $text]} "70 C line"
}

case datasheet_point_table_groups_by_value {
    load_channel "row,where,value,unit,netlist
gain,tt temp=70,19.9,dB,schematic
gain,slow_cold temp=70.0,18.8,dB,schematic
gain,tt temp=85,19.8,dB,schematic
gain,fast_hot,21.0,dB,schematic
" $::report_text
    set text [datasheet::point_table channel gain]
    same [llength [split $text \n]] 5 "header, rule and three lines"
    holds {[string match "*| gain (dB) | temp=70 | 19.9 | 18.8 |  |  |*" $text]} "70 and 70.0 on one line"
    holds {[string match "*| gain (dB) | temp=85 | 19.8 |  |  |  |*" $text]} "85 C line"
    holds {[string match "*| gain (dB) |  |  |  | 21 |  |*" $text]} "corner's own temperature"
}

case datasheet_tables_with_two_values_at_a_place_fail {
    load_channel "row,where,value,unit,netlist
gain,tt temp=70,19.9,dB,schematic
gain,tt temp=70.0,19.7,dB,schematic
gain,tt,19.8,dB,schematic
gain,tt,19.6,dB,schematic
" $::report_text
    fails {datasheet::point_table channel gain} "row gain has 2 values at tt temp=70"
    fails {datasheet::results_table channel} "row gain has 2 values at tt"
}

case datasheet_results_table_row_without_values {
    datasheet::collect [file join $::project signoff] [file join $::project runs]
    dict unset datasheet::runs megcharge rows thd
    dict unset datasheet::runs megcharge items thd
    fails {datasheet::results_table megcharge} "*report has no item thd"
    dict set datasheet::runs megcharge items thd {fail {no line 'thd_db = number' was printed} 0}
    set text [datasheet::results_table megcharge]
    holds {[string match "*| thd |  |  |  |  |  | no value: no line 'thd_db = number' was printed |  | fail |*" $text]} \
        "row that the run could not measure"
}

case datasheet_results_table_row_not_in_the_run_fails {
    datasheet::collect [file join $::project signoff] [file join $::project runs]
    dict set datasheet::runs megcharge rows_of_configuration thd_5khz tone.thd_db
    fails {datasheet::results_table megcharge} "*report has no item thd_5khz*"
}

case datasheet_bias_table {
    datasheet::collect [file join $::project signoff] [file join $::project runs]
    same [datasheet::bias_table bias_sweep lower_edge {fast_hot temp=70} {110n 90n}] \
        "| ibias (nA) | Lower edge (Hz) |\n|---|---|\n| 110 | 7.01 |\n| 90 | 5.97 |" table
    fails {datasheet::bias_table bias_sweep lower_edge {fast_hot temp=85} {90n}} "*no value at fast_hot temp=85 ibias=90n*"
}

case datasheet_ota_headroom_only_ota {
    set folder [run_folder_of $::values_text $::report_text]
    foreach extreme {low high} least {0.2 0.09} {
        write [file join $folder spec headroom slow_cold headroom_$extreme.txt] "device vds vdsat
m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt [expr {$least + 0.05}] 0.05
m.xdut.xbias.xmgn1.msky130_fd_pr__nfet_01v8 0.06 0.05
"
    }
    datasheet::load channel $folder [configuration_of $::configuration_text]
    same [datasheet::ota_headroom channel slow_cold] 90 "least OTA headroom in mV"
    same [datasheet::least_headroom channel slow_cold] {xbias.xmgn1 10} "least headroom of the channel"
    fails {datasheet::least_headroom channel slow_cold *.xcmref.*} "*no device that matches*"
}

# DOCUMENT

case datasheet_template_commands {
    load_channel $::values_text $::report_text
    set template [file join [new_folder] template.md]
    write $template "Gain {{fig channel gain tt %.1f}} dB, \[not a command\](link), worst {{lindex \[worst channel headroom\] 1}}, {{join {a b} {, }}}.\n"
    same [datasheet::document $template] "Gain 19.9 dB, \[not a command\](link), worst slow_cold, a, b.\n" document
    write $template "Gain {{fig channel gain slow_cold}} dB.\n"
    fails {datasheet::document $template} "{{fig channel gain slow_cold}}: channel row gain has no value at slow_cold*"
    write $template "Gain \{\{fig channel gain tt dB.\n"
    fails {datasheet::document $template} "*does not end*"
}

# The template of the datasheet names only commands of the generator
case datasheet_template_knows_its_commands {
    set text [slurp [file join $::root tools datasheet_template.md]]
    set count 0
    foreach {whole command} [regexp -all -inline {\{\{(.*?)\}\}} $text] {
        set name [lindex [regexp -inline {^\w+} $command] 0]
        holds {[llength [info commands ::datasheet::$name]] == 1 || $name in {lindex join format}} "command $name is known"
        incr count
    }
    holds {$count > 20} "the template holds commands ($count)"
}

# END TO END

case datasheet_fills_the_template {
    set text [generate [project_copy]]
    set commit [datasheet::commit]
    holds {[string first "Verdicts OPEN and PASS, runs on commit $commit and on commit $commit." $text] >= 0} \
        "verdicts and the commit of the runs"
    foreach expected {
        "| thd_100hz (dB) | tone_hz=100 | -54.91 | -59.83 | -48.12 | -50.07 | at most -50 | fail, out of reach |"
        "Lower edge 6.51 Hz at 70 C and 4.16 Hz at -40 C."
        "100 Hz THD -48.1 dB (fail, out of reach)"
        "Headroom 72.61 mV at slow_cold in xbias.xmgn1, OTA 81 mV."
        "Cf 101.2 fF."
        "| 100 | 6.50 |"
        "| 0.45 | -44.8 | -57.7 |"
        "![Gain](plots/gain.png)"
        "| open_loop_gain (dB) | at least 70 | 72.38 | 71.75 | 72.6 | 71.94 |  | extracted | pass |"
        "| supply_rejection (dB) | at least 40 | 39.71 | 40.62 | 39.31 | 40.05 |  | extracted core | stretch, missed |"
    } {
        holds {[string first $expected $text] >= 0} "the datasheet holds '$expected'"
    }
    holds {![regexp {\{\{|\}\}} $text]} "no command is left"
}

case datasheet_runs_on_changed_sources {
    set copy [project_copy]
    set path [file join $copy signoff megcharge.limits.toml]
    write $path "[slurp $path]\n"
    set text [generate $copy]
    holds {[string first "runs on sources that differ from commit [datasheet::commit] in 1 file (signoff/megcharge.limits.toml) and on commit" $text] >= 0} \
        "changed limits file named"
    file delete $path
    fails {generate $copy} "*missing file *megcharge.limits.toml"
}

case datasheet_draws_the_plots_beside_it {
    set folder [project_copy]
    generate $folder
    foreach name {gain noise thd} {
        holds {[file size [file join $folder out plots $name.png]] > 1000} "$name.png drawn"
    }
}

case datasheet_missing_run_fails {
    foreach {label folder target} {
        "channel sign-off" signoff/megcharge "make pex or make test"
        "core sign-off" signoff/megcharge_core "make layout or make test"
        "bias sweep" bias-sweep "make bias-sweep"
        "sweep run" sweeps "make sweeps"
    } {
        set copy [project_copy]
        file delete -force [file join $copy runs $folder]
        fails {generate $copy} "no $label in [file join $copy runs $folder] (made by $target)"
    }
}

case datasheet_incomplete_run_fails {
    set copy [project_copy]
    file delete [file join $copy runs signoff megcharge spec model fast_hot fit_noise.txt]
    fails {generate $copy} "the channel sign-off in * has no spec/model/fast_hot/fit_noise.txt (made by make pex or make test)"
    set copy [project_copy]
    file delete -force [file join $copy runs sweeps transistors]
    fails {generate $copy} "the sweep run in * has no transistors (made by make sweeps)"
    set copy [project_copy]
    write [file join $copy runs bias-sweep spec values.csv] "row,where,value,unit,netlist\nlower_edge,fast_hot\n"
    fails {generate $copy} "the bias sweep in * (made by make bias-sweep): *values.csv line 2 has 2 fields, not 5"
}

case datasheet_missing_row_fails {
    set copy [project_copy]
    set path [file join $copy runs signoff megcharge spec values.csv]
    write $path [join [lsearch -all -inline -not -glob [split [slurp $path] \n] thd_100hz,*] \n]
    fails {generate $copy} "{{point_table megcharge *}}: megcharge has no values of row thd_100hz"
}

case datasheet_missing_point_fails {
    set copy [project_copy]
    set path [file join $copy runs bias-sweep spec values.csv]
    write $path [string map {ibias=100n ibias=105n} [slurp $path]]
    fails {generate $copy} "{{bias_table *}}: bias_sweep row lower_edge has no value at fast_hot temp=70 ibias=100n *"
}

case datasheet_row_of_the_configuration_missing_from_the_run_fails {
    set copy [project_copy]
    set path [file join $copy signoff megcharge.toml]
    write $path "[slurp $path]\n\[\[spec\]\]\nname = \"thd_5khz\"\nfigure = \"tone.thd_db\"\nat = {tone_hz = \"5k\"}\n"
    fails {generate $copy} "{{results_table megcharge}}: megcharge report has no item thd_5khz"
}

case datasheet_missing_picture_fails {
    set copy [project_copy]
    set path [file join $copy template.md]
    write $path [string map {doc/megcharge_core.png doc/absent.png} [slurp $path]]
    fails {generate $copy} "{{picture doc/absent.png}}: missing picture *doc/absent.png"
}

# COMMIT OF THE TREE

case datasheet_commit_ignores_its_own_outputs {
    set tree [new_folder]
    file mkdir [file join $tree doc plots] [file join $tree tools]
    write [file join $tree doc plots gain.png] "first"
    write [file join $tree doc datasheet.md] "first"
    write [file join $tree tools datasheet_template.md] "first"
    exec git -C $tree init -q
    exec git -C $tree -c user.name=test -c user.email=test@example.invalid add -A
    exec git -C $tree -c user.name=test -c user.email=test@example.invalid commit -q -m first
    set saved $datasheet::root
    set datasheet::root $tree
    try {
        set hash [exec git -C $tree rev-parse --short=12 HEAD]
        write [file join $tree doc plots gain.png] "second"
        write [file join $tree doc datasheet.md] "second"
        set outputs_only [datasheet::commit]
        write [file join $tree tools datasheet_template.md] "second"
        set source_changed [datasheet::commit]
    } finally {
        set datasheet::root $saved
    }
    same $outputs_only $hash "plots and text redrawn"
    same $source_changed "$hash with local changes" "template changed"
}
