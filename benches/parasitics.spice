* WELL DIODES
* Drawn areas of the core's wells, and an estimate for the divider side of vdiv. They
* stay out of the blocks because Magic extracts no well diode.
Xwell_div 0 xdut.vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=80
Xwell_inn 0 inn sky130_fd_pr__model__parasitic__diode_pd2nw area=4.015 perim=11.24
Xwell_out 0 out sky130_fd_pr__model__parasitic__diode_pd2nw area=98.42 perim=108.34
* The pair's well is on an inner net of the core, which the extracted netlist names
* xota_tail. In a run of the hand-written core (make sim) that name does not exist, and the
* diode sits on a node of its own, which leaves the low-impedance tail without it.
Xwell_pair 0 xdut.xcore.xota_tail sky130_fd_pr__model__parasitic__diode_pd2nw area=261.97 perim=100.16

* WIRE LOAD
* Estimate for the vcm line between the reference and the core, which is not drawn
Cwire_vcm xdut.vcm 0 10f
