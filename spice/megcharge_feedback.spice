.subckt megcharge_feedback fb_out inn vgr vdiv vsink settle_n vss gf vdd vsv

* FEEDBACK CAPACITOR
* 6.75 um square, re-centred on the extracted core, where the riser and the plates' edges add
* 4.8 fF between inn and fb_out
XCF inn fb_out sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75

* PSEUDO-RESISTOR, INPUT HALF
* Gates sit on the replica line, so VSG is fixed while inn is the source.
* The well is inn itself. Every junction of the stack then sits at the small VSD of
* this half, and no conductance runs from inn to a fixed node, which at 85 C would
* multiply the OTA's offset by about four. The well's own leakage to the substrate is
* returned by the servo.
* The lvt unit at the midpoint end conducts far more than the two units before it, so it
* adds no resistance, but its junction on the midpoint leaks a fifth of a standard one. When
* hot, the junctions of the stack carry as much as the channel in the saturated direction.
* Junction areas are the drawn ones. The LVTN rules keep the lvt gate 0.415 um from the
* standard gate beside it, so the lvt unit's diffusions on ra2 and mid are 0.415 um long.
XRA1 ra1 vgr inn inn sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.06 ps=1.42 pd=0.71
XRA2 ra2 vgr ra1 inn sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.06 ad=0.087 ps=0.71 pd=0.835
XRAS mid vgr ra2 inn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.087 ad=0.174 ps=0.835 pd=1.67

* PSEUDO-RESISTOR, OUTPUT HALF
* Gates follow the output through the follower below and the well is the output, so VSG and VBS
* stay fixed while fb_out is the source. The 0.3 V swing then appears as VSD only.
XRB1 rb1 gf fb_out fb_out sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.06 ps=1.42 pd=0.71
XRB2 rb2 gf rb1 fb_out sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.06 ad=0.087 ps=0.71 pd=0.835
XRBS mid gf rb2 fb_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.087 ad=0.174 ps=0.835 pd=1.67

* GATE FOLLOWER
* A copy of the replica hung from the output: 28 units at 0.32 pA each hold
* fb_out - gf at the replica's VSG, junction leakage included, so gf tracks the output
* at DC. XCC carries the swing above a few kHz.
* Every unit is drawn with its own drain and source, as the replica's are, so that gf carries
* the replica's junction and both halves of Rf run at one VSG when hot, where the drains'
* junctions take a large share of the sink current.
XGF gf gf fb_out fb_out sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=28 mult=28 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCC gf fb_out sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* FOLLOWER SINK
* Same five-unit stack as the replica's sink, from the same gate line
XGS1 gf vsink gs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGS2 gs1 vsink gs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGS3 gs2 vsink gs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGS4 gs3 vsink gs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42
XGS5 gs4 vsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.122 ad=0.122 ps=1.42 pd=1.42

* SETTLE SWITCH
* Two lvt PMOS in series conduct with settle_n at vss even at 1.62 V and -40 C. The
* inner one's well on vdiv keeps the junction on inn at zero bias, and the outer one's
* well on fb_out keeps the output swing from forward biasing a junction into vdiv.
* At 85 C a 0.12 um^2 junction leaks 0.3 pA, which Rf would turn into 90 mV.
XSF1 inn settle_n sx vdiv sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSF2 sx settle_n fb_out fb_out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SWITCH MIDPOINT CLAMP
* Holds sx at vdiv while the switches are open. Without it the output at a rail drags
* sx along, and the inner switch then leaks about 3 pA into inn at 85 C.
XSC sx settle_n vdiv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* SERVO OUTPUT
* Two fingers on one drain, so the drain's sidewall on inn is 0.58 um. Standard VT, so the
* device is off at VSG = 0 when hot.
XSO1 inn vsv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.061 ps=1.42 pd=0.71
XSO2 inn vsv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.061 ps=1.42 pd=0.71

* SERVO SINK
* A drain at vss in the inn well draws a leakage of the same junction model as the servo
* output's drain, so the servo always has current to return.
XSK vss inn inn inn sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
