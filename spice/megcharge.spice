.subckt megcharge vdd vss ibias settle_n servo_fast inn out
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XSERVO vdd vss out vdiv srv srv vsv vsink servo_fast megcharge_servo
XCORE vdd vss vcm inn out out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf vsv megcharge_core
.ends
