.subckt megcharge_bias vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink

* REFERENCE
XMREF ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* VBP
XMSP vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VBN
* Low-voltage cascode diode, so its VDS matches the fold sinks.
XMSN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCPN vbn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCNN vbn vbnc casn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMDN casn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* VBNC
* A standard-VT diode against the lvt cascodes puts the fold near 0.14 V at tt.
* The offset is the VT difference of the two types, which tracks over corners. The
* diode's width sets the fold level in units of the thermal voltage, as the output
* cascode's saturation needs it at the trough.
XMSNC vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=16 as=0.9425 ad=0.9425 ps=7.08 pd=7.08 ; l above 16 fails the ss model check

* VBPC
* A copy of the OTA's top branch at one bias unit. XMDPC is a cascode unit, and the four
* units above it have the top mirror's width and their gates on vbpc, so they run in the
* linear region. Their drop takes the place of the mirror's VSD and follows its VDSAT over
* process and temperature.
XMSPC vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMDPC vbpc vbpc casp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* l=9.4 rather than the mirror's 10 splits the margin at ff and 85 C evenly between the
* mirror and its cascode
XMTPC1 top_p1 vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.4 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMTPC2 top_p2 vbpc top_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.4 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMTPC3 top_p3 vbpc top_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.4 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMTPC4 casp vbpc top_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=9.4 as=0.319 ad=0.319 ps=2.78 pd=2.78

* PSEUDO-RESISTOR GATE SINK
* Divides the vbp unit current by 11000 in two steps of unit stacks (22, then 100 and 5).
* Units of one size on each side of each ratio, so width and length effects cancel. Five
* long units on vgr leave the drain-end unit more of vgr's 0.14 V at slow_cold than ten
* short ones did, because fewer units in the linear region below lift its source less.
XMGP1 gr_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP2 gr_p2 vbp gr_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP3 gr_p3 vbp gr_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP4 gr_p4 vbp gr_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP5 gr_p5 vbp gr_p4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP6 gr_p6 vbp gr_p5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP7 gr_p7 vbp gr_p6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP8 gr_p8 vbp gr_p7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP9 gr_p9 vbp gr_p8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP10 gr_p10 vbp gr_p9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP11 gr_p11 vbp gr_p10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP12 gr_p12 vbp gr_p11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP13 gr_p13 vbp gr_p12 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP14 gr_p14 vbp gr_p13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP15 gr_p15 vbp gr_p14 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP16 gr_p16 vbp gr_p15 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP17 gr_p17 vbp gr_p16 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP18 gr_p18 vbp gr_p17 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP19 gr_p19 vbp gr_p18 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP20 gr_p20 vbp gr_p19 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP21 gr_p21 vbp gr_p20 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP22 vsink vbp gr_p21 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=100 mult=100 as=0.122 ad=0.122 ps=1.42 pd=1.42
* narrowest drain on vgr keeps hot junction leakage near 0.3 pA
XMGN1 vgr vsink gr_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN2 gr_n1 vsink gr_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN3 gr_n2 vsink gr_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN4 gr_n3 vsink gr_n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN5 gr_n4 vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42

* PSEUDO-RESISTOR REPLICA
* 28 units of the pseudo-resistor's own geometry at 0.32 pA each, with source and well on
* the divider tap, put vgr one VSG below vcm. An Rf half then saturates near 0.16 pA, which
* keeps the THD of a 100 Hz tone under -50 dB. When hot, the drains of these units on vgr
* take a share of the sink current that grows as the junctions inside Rf start to conduct,
* so the channel current falls by about what the junctions add and Rf holds its value.
XMREP vgr vgr vdiv vdiv sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=28 mult=28 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends megcharge_bias
