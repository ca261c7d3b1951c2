megcharge headroom at the output extremes
* The top cell is copied here with its output joint broken. A DC source from fb_out to
* ota_out then sets the output, while Rf carries no DC current and holds fb_out at vcm.
* The OTA and feedback network are their hand-written netlists, so that every device keeps
* its name, and the figures belong to those netlists rather than to the drawn core. The
* pair's well diode of the surroundings finds no tail node here.
.include spice/megcharge_ota.spice
.include spice/megcharge_feedback.spice
.subckt megcharge_swing vdd vss ibias settle_n servo_fast inn ota_out fb_out
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XSERVO vdd vss fb_out vdiv srv srv vsv vsink servo_fast megcharge_servo
XOTA vdd vss vcm inn ota_out vbp vbpc vbn vbnc megcharge_ota
XFB fb_out inn vgr vdiv vsink settle_n vss gf vdd vsv megcharge_feedback
.ends

Xdut vdd 0 ibias settle_n servo_fast inn out fb_out megcharge_swing
.include benches/surroundings.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 0
Vswing out fb_out dc 0 pwl(0 0 1m 0)

.nodeset v(inn)={0.4*vdd} v(fb_out)={0.4*vdd} v(xdut.vcm)={0.4*vdd} v(xdut.vdiv)={0.4*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
set base = $curplot
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"

* SWING TO EACH EXTREME
* The output's own offset from vcm is taken out, so that out sits at vcm -0.3 V and +0.3 V.
let low = -0.3 - (v(out) - v(xdut.vcm))
let high = 0.3 - (v(out) - v(xdut.vcm))

* SATURATED DEVICES
* The gate sink stacks are checked at their drain ends (XMGP22, XMGN1) alone, because the
* units below run in the linear region by design. The replica XMREP is left out, and so are
* the vbpc stack's units XMTPC1 to XMTPC4, which run in the linear region too.
set devices = (
+ m.xdut.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xota.xminp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xota.xminn.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xota.xmsinkr.msky130_fd_pr__nfet_01v8_lvt m.xdut.xota.xmsinko.msky130_fd_pr__nfet_01v8_lvt
+ m.xdut.xota.xmcnr.msky130_fd_pr__nfet_01v8_lvt m.xdut.xota.xmcno.msky130_fd_pr__nfet_01v8_lvt
+ m.xdut.xota.xmcpr.msky130_fd_pr__pfet_01v8_lvt m.xdut.xota.xmcpo.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xota.xmtopr.msky130_fd_pr__pfet_01v8_lvt m.xdut.xota.xmtopo.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt
+ m.xdut.xbias.xmsp.msky130_fd_pr__nfet_01v8_lvt m.xdut.xbias.xmdp.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xbias.xmsn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xbias.xmcpn.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xbias.xmcnn.msky130_fd_pr__nfet_01v8_lvt m.xdut.xbias.xmdn.msky130_fd_pr__nfet_01v8_lvt
+ m.xdut.xbias.xmsnc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xbias.xmdnc.msky130_fd_pr__nfet_01v8
+ m.xdut.xbias.xmspc.msky130_fd_pr__nfet_01v8_lvt m.xdut.xbias.xmdpc.msky130_fd_pr__pfet_01v8_lvt
+ m.xdut.xbias.xmgp22.msky130_fd_pr__pfet_01v8_lvt m.xdut.xbias.xmgd.msky130_fd_pr__nfet_01v8
+ m.xdut.xbias.xmgn1.msky130_fd_pr__nfet_01v8 )

* DEVICE TABLE AT EACH EXTREME
* The source is ramped from zero in a transient that starts from the operating point above,
* and the devices are read at its end. An operating point solved at the extreme itself, or a
* DC sweep, settled on false solutions at some crossings of process, supply and temperature.
foreach extreme low high
  let swing = {$base}.{$extreme}
  alter @Vswing[pwl] = [ 0 0 1m $&swing ]
  tran 10u 3m
  let last = length(v(out)) - 1
  let out_vcm = (v(out)[last] - v(xdut.vcm)[last])*1000
  let vcm_div = (v(xdut.vcm)[last] - 0.4*v(vdd)[last])*1000
  echo "{$extreme}_out_vcm_mv = $&out_vcm"
  echo "{$extreme}_vcm_div_mv = $&vcm_div"
  set table = headroom_{$extreme}.txt
  echo "device vds vdsat" > $table
  foreach device $devices
    let vds = @{$device}[vds]
    let vdsat = @{$device}[vdsat]
    echo "$device $&vds $&vdsat" >> $table
  end
end

.endc
.end
