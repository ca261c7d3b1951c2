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
XMDN casn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VBNC
* A standard-VT diode against the lvt cascodes puts the fold near 0.17 V at tt.
* The offset is the VT difference of the two types, which tracks over corners.
XMSNC vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=16 as=0.49 ad=0.49 ps=4.2 pd=4.2 ; l above 16 fails the ss model check

* VBPC
* same VT-difference scheme, about 0.4 V across the top mirror
XMSPC vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PSEUDO-RESISTOR GATE SINK
* Divides the vbp unit current by 5000 in two steps of unit stacks (5, then 100 and 10).
* Units of one size on each side of each ratio, so width and length effects cancel.
XMGP1 gr_p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP2 gr_p2 vbp gr_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP3 gr_p3 vbp gr_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP4 gr_p4 vbp gr_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGP5 vsink vbp gr_p4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMGD vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 m=100 mult=100 as=0.122 ad=0.122 ps=1.42 pd=1.42
* narrowest drain on vgr keeps hot junction leakage near 0.3 pA
XMGN1 vgr vsink gr_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN2 gr_n1 vsink gr_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN3 gr_n2 vsink gr_n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN4 gr_n3 vsink gr_n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN5 gr_n4 vsink gr_n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN6 gr_n5 vsink gr_n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN7 gr_n6 vsink gr_n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN8 gr_n7 vsink gr_n8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN9 gr_n8 vsink gr_n9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMGN10 gr_n9 vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* HOT LEAKAGE TRACKING
* An n+ junction on the stack's first node adds a sink current that grows like the
* well leakage on inn, so both Rf halves fall when hot. At fast_hot it carries 1.9 pA
* at 50 C, 12 pA at 70 C and 38 pA at 85 C, beside the stack's 22 pA at 27 C. The
* follower's sink has the same diode.
XDR vss gr_n1 sky130_fd_pr__diode_pw2nd_05v5 area=90 perim=38

* PSEUDO-RESISTOR REPLICA
* Twenty units of the pseudo-resistor's own geometry at 1 pA each, with source and
* well on the divider tap, put vgr one VSG below vcm. An Rf half of three units in series
* then carries about a third of that at the same VSG.
XMREP vgr vgr vdiv vdiv sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=20 mult=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends megcharge_bias
