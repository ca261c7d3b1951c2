.subckt megcharge_servo vdd vss out vdiv srv_i srv_g vsv vsink servo_fast

* TAIL
* Three vsink units in series give the slow tail near 15 pA. servo_fast adds five single
* units, so the tail and the integration rate rise about 16 times for the acquisition
* after settle. Standard VT for the mirror, because an lvt mirror at 85 C still conducts far
* more than that at VSG = 0.
XMR1 tref vsink tr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR2 tr1 vsink tr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR3 tr2 vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMFS tref servo_fast tf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMF tf vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 m=5 mult=5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMTD tref tref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMTS stail tref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SENSE PAIR
* lvt PMOS with the well on vdd, so that the gates' capacitance to the body leaves the tail
* node. With the well on the tail, the 15 pA tail could not lift the node back after each
* trough of a tone, and the pair's lag moved the level by 22 mV under 100 Hz at fast_hot.
* The reference is the divider tap, which vcm equals at DC: a gate on vcm would tie the
* filter node to the tail, which follows out, and vcm reaches out 31 times. The tap's
* 1.1 MOhm shunts that coupling at audio.
* Large for matching, because the pair's offset is the channel's DC offset.
XMSA sd out stail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMSB srv_i vdiv stail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMLA sd sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLB srv_i sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* INTEGRATOR
* The small capacitor to vdd lifts srv_i by about 9% of the supply as the supply ramps, so
* the servo starts near what it returns at the fast corner rather than from its floor.
XCI1 srv_i vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCI2 srv_i vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCU srv_i vdd sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* CONVERTER
* Four diodes under the input device spread a decade of current over five times the
* voltage, so the integrator can run with five times the transconductance for one loop
* gain. At srv_g = 0, where the integrator starts from power-up, the stack's off current
* is below what the divider's own drains leak when hot, so the servo starts from zero.
XMVI vsv srv_g cs1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD1 cs1 cs1 cs2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD2 cs2 cs2 cs3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD3 cs3 cs3 cs4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMD4 cs4 cs4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* CURRENT DIVIDER
* Twenty units of the output device's finger, pairs on one drain, against its two, so width
* and length effects cancel in weak inversion
XMP3 vsv vsv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=20 mult=20 as=0.122 ad=0.061 ps=1.42 pd=0.71
.ends megcharge_servo
