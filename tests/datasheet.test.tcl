source [file join $root tools datasheet.tcl]

set report_text {{"version": "1.6c", "verdict": "OPEN", "inputs": {"build/layout/megcharge_core.gds": "ab"},
 "figures": {"megcharge_core.area_um2": 26107.1},
 "checks": {"spec": {"status": "fail", "items": [
  {"name": "gain", "status": "pass", "text": "18.7775 dB (at least 18.5, at most 21.5) at fast_hot_low_supply; 4 values from 18.777 to 21.068"},
  {"name": "offset_sigma", "status": "pass", "text": "2.44778 mV (at most 5) at fast_hot_low_supply, sigma of 30 samples; 4 values from 2.0462 to 2.4478"},
  {"name": "headroom", "status": "fail", "text": "23.6047 mV (at least 50) at slow_cold; 4 values from 23.605 to 85.686, 1 outside"}],
  "notes": ["stretch row supply_rejection, missed on the schematic: 30.254 dB (at least 40) at fast_hot; 4 values from 30.254 to 33.282, 4 outside"]}}}}

set values_text {row,where,value,unit,netlist
gain,tt,19.9,dB,schematic
gain,fast_hot_low_supply,18.7775,dB,schematic
offset_sigma,"fast_hot_low_supply, sigma of 30 samples",2.44778,mV,schematic
headroom,slow_cold,23.6047,mV,schematic
supply_rejection,fast_hot,30.254,dB,schematic
logic_bench,tt,0.0,count,configured
}

proc run_folder_of {values report} {
    set folder [new_folder]
    write [file join $folder spec values.csv] $values
    write [file join $folder report.json] $report
    return $folder
}

case datasheet_values_with_quoted_place {
    datasheet::load channel [run_folder_of $::values_text $::report_text]
    near [datasheet::value channel offset_sigma "fast_hot_low_supply, sigma of 30 samples"] 2.44778 1e-9 offset
    near [datasheet::value channel gain tt] 19.9 1e-9 "gain at tt"
    near [datasheet::value channel gain fast_hot_low_supply] 18.7775 1e-9 "gain at fast_hot_low_supply"
}

case datasheet_missing_place_fails {
    datasheet::load channel [run_folder_of $::values_text $::report_text]
    fails {datasheet::value channel gain slow_cold} "*no value at slow_cold*"
    fails {datasheet::value channel thd tt} "*no values of row thd*"
}

case datasheet_garbled_values_fail {
    fails {datasheet::load channel [run_folder_of "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n" $::report_text]} \
        "*not a number*"
    fails {datasheet::load channel [run_folder_of "gain,tt,1,dB,schematic\n" $::report_text]} "*header*"
    fails {datasheet::load channel [run_folder_of "row,where,value,unit,netlist\ngain,tt,1,dB\n" $::report_text]} \
        "*4 fields*"
}

case datasheet_report_items_and_stretch_notes {
    datasheet::load channel [run_folder_of $::values_text $::report_text]
    lassign [datasheet::worst channel offset_sigma] value where
    near $value 2.44778 1e-9 "worst offset"
    same $where fast_hot_low_supply "worst place"
    same [datasheet::limit channel gain] "at least 18.5, at most 21.5" "gain limit"
    same [lindex [datasheet::item channel supply_rejection] 0] "stretch, missed" "stretch status"
    same [datasheet::limit channel supply_rejection] "at least 40" "stretch limit"
    same [datasheet::reported channel megcharge_core.area_um2 %.0f] 26107 area
}

case datasheet_report_without_spec_fails {
    fails {datasheet::load channel [run_folder_of $::values_text {{"verdict": "PASS", "checks": {}, "inputs": {}}}]} \
        "*no spec items*"
}

case datasheet_sources {
    datasheet::load channel [run_folder_of $::values_text $::report_text]
    same [datasheet::source_of channel gain] "extracted core" "channel row with the core's layout"
    same [datasheet::source_of channel logic_bench] logic "logic row"
    same [datasheet::source_of channel headroom] schematic "headroom row, whose bench keeps the hand-written netlists"
    set schematic [string map {build/layout/megcharge_core.gds spice/megcharge_core.spice} $::report_text]
    datasheet::load plain [run_folder_of $::values_text $schematic]
    same [datasheet::source_of plain gain] schematic "channel row without a layout"
}

case datasheet_template_commands {
    datasheet::load channel [run_folder_of $::values_text $::report_text]
    set template [file join [new_folder] template.md]
    write $template "Gain {{fig channel gain tt %.1f}} dB, \[not a command\](link), worst {{lindex \[worst channel headroom\] 1}}.\n"
    same [datasheet::document $template] "Gain 19.9 dB, \[not a command\](link), worst slow_cold.\n" document
}

case datasheet_ota_headroom_only_ota {
    set folder [run_folder_of $::values_text $::report_text]
    foreach extreme {low high} least {0.2 0.09} {
        write [file join $folder spec headroom slow_cold headroom_$extreme.txt] "device vds vdsat
m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt [expr {$least + 0.05}] 0.05
m.xdut.xbias.xmgn1.msky130_fd_pr__nfet_01v8 0.06 0.05
"
    }
    datasheet::load channel $folder
    same [datasheet::ota_headroom channel slow_cold] 90 "least OTA headroom in mV"
}

case datasheet_sim_run_without_report {
    set folder [new_folder]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist
lower_edge,fast_hot ibias=90n temp=70.0,5.751,Hz,schematic
lower_edge,fast_hot ibias=110n temp=70.0,6.8475,Hz,schematic
"
    datasheet::load_sim sweep $folder
    near [datasheet::value sweep lower_edge "fast_hot ibias=110n temp=70.0"] 6.8475 1e-9 "edge at 110 nA"
    near [datasheet::value sweep lower_edge "fast_hot ibias=90n temp=70.0"] 5.751 1e-9 "edge at 90 nA"
    fails {datasheet::value sweep lower_edge "fast_hot ibias=100n temp=70.0"} "*no value at*"
    fails {datasheet::load_sim empty [new_folder]} "*values.csv*"
}
