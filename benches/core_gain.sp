megcharge core open-loop gain
* The core's two outputs are joined here as in the top cell. The loop stays closed, so the
* ratio of ota_out to the differential input is the OTA's own gain at the real operating point.
* The servo returns inn's leakage as in the top cell, in its slow mode.
Xdut vdd 0 vcm inn out out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf vsv megcharge_core
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd 0 vgr settle_n vcm vdiv megcharge_cmref
XSERVO vdd 0 out vdiv srv srv vsv vsink servo_fast megcharge_servo
.include spice/megcharge_bias.spice
.include spice/megcharge_cmref.spice
.include spice/megcharge_servo.spice

* SENSOR, DRIVEN THROUGH 1 KOHM
Rplate plate plate_in 1k
Xsensor plate_in inn 0 sensor
.include benches/sensor.spice

* ADC INPUT
Cadc out 0 2p

* WELL DIODES
* The drawn areas of the whole channel's benches; Magic extracts no well diode. The core is
* always extracted here, so the pair's well is its net xota_tail.
Xwell_div 0 vdiv sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=80
Xwell_inn 0 inn sky130_fd_pr__model__parasitic__diode_pd2nw area=8.593 perim=23.82
Xwell_out 0 out sky130_fd_pr__model__parasitic__diode_pd2nw area=98.42 perim=108.34
Xwell_pair 0 xdut.xota_tail sky130_fd_pr__model__parasitic__diode_pd2nw area=259.82 perim=97.64

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 dc 0 ac 1

.nodeset v(inn)={0.4*vdd} v(out)={0.4*vdd} v(vcm)={0.4*vdd} v(vdiv)={0.4*vdd}

.control
set num_threads=1

* OPERATING POINT
op
let out_vcm = (v(out) - v(vcm))*1000
let vcm_div = (v(vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"

* GAIN
ac dec 20 1 100
let open_loop = db(v(out)/(v(vcm) - v(inn)))
meas ac m_open_loop_db find open_loop at=10
echo "open_loop_db = $&m_open_loop_db"
.endc
.end
