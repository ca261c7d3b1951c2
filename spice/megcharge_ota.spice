.subckt megcharge_ota vdd vss inp inn ota_out vbp vbpc vbn vbnc

* TAIL
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 m=25 mult=25 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 25 bias units, 2.5 uA

* INPUT PAIR
* Well tied to tail. Wide and weak for gm at 85 C, gate near 0.12 pF each.
XMINP fold_ref inp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 m=8 mult=8 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMINN fold_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=1.2 m=8 mult=8 as=1.74 ad=1.74 ps=12.58 pd=12.58

* FOLD SINKS
* Long so their thermal and flicker noise stay near the pair's. The 8 um width keeps their
* VDSAT near 65 mV at 85 C, so the fold can sit at 0.14 V and the output cascode stays
* saturated at a 0.35 V trough at 1.62 V. At 2 um the fold sat 40 mV higher, and the
* cascode near the edge of saturation at the trough set THD of -47 dB at 5 kHz.
XMSINKR fold_ref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=15 m=25 mult=25 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMSINKO fold_out vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=15 m=25 mult=25 as=2.32 ad=2.32 ps=16.58 pd=16.58

* NMOS CASCODES
* long for output resistance
XMCNR mirror vbnc fold_ref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 m=12 mult=12 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMCNO ota_out vbnc fold_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 m=12 mult=12 as=2.32 ad=2.32 ps=16.58 pd=16.58

* PMOS CASCODES
XMCPR mirror vbpc top_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 m=12 mult=12 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCPO ota_out vbpc top_out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 m=12 mult=12 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TOP MIRROR
* lvt, so the mirror node stays well above the fold at 1.62 V and -40 C
XMTOPR top_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=10 m=8 mult=8 as=0.319 ad=0.319 ps=2.78 pd=2.78
XMTOPO top_out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=10 m=8 mult=8 as=0.319 ad=0.319 ps=2.78 pd=2.78

.ends megcharge_ota
