* LEAKAGE SCALES
* leak_well scales the inn well's diode. leak_servo and leak_sink scale the drawn drains of
* the servo output and the servo sink on inn: a copy of each drain, a MOSFET junction with
* its channel off held at inn's voltage, sets a current source that adds (scale - 1) times
* the copy's leakage to inn. A copy sits on a node of its own, because a copy on inn could
* only add, and a junction given zero area would take the model's floor of 1e-14 A.
.param leak_well = 1
.param leak_servo = 1
.param leak_sink = 1
Ecopy_servo copy_servo 0 inn 0 1
Vcopy_servo copy_servo copy_servo_drain 0
Xcopy_servo copy_servo_drain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
Fcopy_servo inn 0 Vcopy_servo {leak_servo - 1}
Ecopy_sink copy_sink 0 inn 0 1
Vcopy_sink copy_sink copy_sink_well 0
Xcopy_sink 0 copy_sink_well copy_sink_well copy_sink_well sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
Fcopy_sink inn 0 Vcopy_sink {leak_sink - 1}

* WELL DIODES
* Drawn areas of the core's wells, and an estimate for the divider side of vdiv. They
* stay out of the blocks because Magic extracts no well diode.
Xwell_div 0 xdut.vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=80
Xwell_inn 0 inn sky130_fd_pr__model__parasitic__diode_pd2nw area={8.593*leak_well} perim={23.82*leak_well}
Xwell_out 0 out sky130_fd_pr__model__parasitic__diode_pd2nw area=98.42 perim=108.34
* The pair's well is on an inner net of the core, which the extracted netlist names
* xota_tail. In a run of the hand-written core (make sim) that name does not exist, and the
* diode sits on a node of its own, which leaves the low-impedance tail without it.
Xwell_pair 0 xdut.xcore.xota_tail sky130_fd_pr__model__parasitic__diode_pd2nw area=259.82 perim=97.64

* WIRE LOAD
* Estimate for the vcm line between the reference and the core, which is not drawn
Cwire_vcm xdut.vcm 0 10f
