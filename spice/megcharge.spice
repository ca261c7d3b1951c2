.subckt megcharge vdd vss ibias settle_n inn out
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XCORE vdd vss vcm inn out out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf megcharge_core
.ends
