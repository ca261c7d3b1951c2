.subckt megcharge vdd vss ibias settle_n inn out
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XOTA vdd vss vcm inn out vbp vbpc vbn vbnc megcharge_ota
XFB out inn vgr vdiv vsink settle_n vss megcharge_feedback
.ends
