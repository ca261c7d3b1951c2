* WELL DIODES
* Drawn-area estimates for the wells on signal nodes. They stay out of the blocks so
* that the schematics match a layout from which Magic extracts no well diode.
Xwell_div 0 xdut.vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=80
Xwell_inn 0 inn sky130_fd_pr__model__parasitic__diode_pd2nw area=6 perim=12
Xwell_out 0 out sky130_fd_pr__model__parasitic__diode_pd2nw area=15 perim=20
Xwell_pair 0 xdut.xota.tail sky130_fd_pr__model__parasitic__diode_pd2nw area=200 perim=60

* WIRE LOADS
* Estimates until extraction replaces them
Cwire_inn inn 0 20f
Cwire_out out 0 20f
Cwire_vcm xdut.vcm 0 10f

* MIM BOTTOM PLATES
* The kit's MIM model has no bottom-plate capacitance. Cf and the follower's coupling
* capacitor put about 97 um^2 of metal3 on the output, near 0.035 fF/um^2 to substrate.
Cplate_out out 0 3.4f
