.subckt megcharge_cmref vdd vss vgr settle_n vcm vdiv

* DIVIDER
* Five equal 0.9 MOhm segments, three up and two down, give 0.4 VDD at 0.4 uA.
* The 1.41 um width keeps the segments' mismatch near 1 mV at vdiv.
XRU1 vdd ru1 vss sky130_fd_pr__res_xhigh_po_1p41 l=610
XRU2 ru1 ru2 vss sky130_fd_pr__res_xhigh_po_1p41 l=610
XRU3 ru2 vdiv vss sky130_fd_pr__res_xhigh_po_1p41 l=610
XRD1 vdiv rd1 vss sky130_fd_pr__res_xhigh_po_1p41 l=610
XRD2 rd1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=610

* PSEUDO-RESISTOR
* One unit on each side, a third of the Rf halves, puts Rref near 5e10 Ohm
XRR1 rr1 vgr vdiv vdiv sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRR2 vcm vgr rr1 vdiv sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* FILTER CAPACITOR
* 10 pF with Rref puts the corner near 0.3 Hz
XCR1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCR2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* SETTLE SWITCH
* lvt PMOS in the vdiv well, for the same reasons as in the feedback network
XSR vdiv settle_n vcm vdiv sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
