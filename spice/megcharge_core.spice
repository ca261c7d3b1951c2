.subckt megcharge_core vdd vss inp inn ota_out fb_out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf vsv
XOTA vdd vss inp inn ota_out vbp vbpc vbn vbnc megcharge_ota
XFB fb_out inn vgr vdiv vsink settle_n vss gf vdd vsv megcharge_feedback
.ends
