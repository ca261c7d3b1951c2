megcharge servo loop gain
* The top cell is copied here with the servo's integrator output srv_i and the converter's
* gate srv_g apart. The sources between them inject into the loop, and because the gate draws
* no current, minus the ratio of srv_i to srv_g is the loop gain.
.subckt megcharge_servo_open vdd vss ibias settle_n servo_fast inn out srv_i srv_g
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XSERVO vdd vss out vdiv srv_i srv_g vsv vsink servo_fast megcharge_servo
XCORE vdd vss vcm inn out out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf vsv megcharge_core
.ends

Xdut vdd 0 ibias settle_n servo_fast inn out srv_i srv_g megcharge_servo_open
.include benches/surroundings.spice
.nodeset v(inn)={0.4*vdd} v(out)={0.4*vdd} v(xdut.vcm)={0.4*vdd} v(xdut.vdiv)={0.4*vdd} v(srv_i)=0.15

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
* FAST MODE
* fast = 1 holds servo_fast high through the whole bench
.param fast = 0
Vfast servo_fast 0 dc {fast*vdd}
Vmode mode 0 dc {fast}

* TONE
* A cosine switched on at the operating point, as in the drift bench
Vstep plate tone_low pwl(0 0 1u 1m)
Vtone tone_low 0 dc 0 ac 0 sin(-1m 1m {tone_hz} 0 0 90)

* INJECTION
* Five sines an octave apart, each a whole number of cycles in the window. Only the first
* carries the small-signal source.
.param inject_mv = 2
Vinject1 srv_g inject1 dc 0 ac 1 sin(0 {inject_mv*1m} 0.1)
Vinject2 inject1 inject2 dc 0 sin(0 {inject_mv*1m} 0.2)
Vinject3 inject2 inject3 dc 0 sin(0 {inject_mv*1m} 0.4)
Vinject4 inject3 inject4 dc 0 sin(0 {inject_mv*1m} 0.8)
Vinject5 inject4 srv_i dc 0 sin(0 {inject_mv*1m} 1.6)

* TONE AND RECORD
* The window starts once the level under the tone and the servo have settled.
.param out_peak = 0.3
.param tone_hz = 100
.param lead_s = 4
.param window_s = 10
.param cycle_points = 32
Vtarget target 0 dc {out_peak}
Vfrequency frequency 0 dc {tone_hz}
Vlead lead 0 dc {lead_s}
Vwindow window 0 dc {window_s}
Vpoints points 0 dc {cycle_points}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
let target = v(target)
let tone = v(frequency)
let lead = v(lead)
let window = v(window)
let points = v(points)
let mode = v(mode)
echo "fast_mode = $&mode"
echo "target_peak_v = $&target"
echo "tone_hz = $&tone"
echo "lead_s = $&lead"
echo "window_s = $&window"
set target = $&target
set tone = $&tone
set lead = $&lead
set window = $&window
set points = $&points

* LOOP AT REST
ac dec 20 1m 100
let rest_ratio = -v(srv_i)/v(srv_g)
let rest_re = real(rest_ratio)
let rest_im = imag(rest_ratio)
wrdata servo_rest.txt rest_re rest_im

* PLATE AMPLITUDE FROM THIS CORNER'S GAIN
alter @Vinject1[acmag] = 0
alter @Vtone[acmag] = 1
ac dec 40 10m 10k
let gain = db(v(out))
meas ac gain_tone find gain at=$tone
let plate_peak = $target/(10^(gain_tone/20))
echo "plate_peak_v = $&plate_peak"
set plate_peak = $&plate_peak

* RECORD UNDER THE TONE
let period = 1/$tone
let step = period/$points
let stop = $lead + $window
set step = $&step
set stop = $&stop
alter @Vtone[sin] = [ -$plate_peak $plate_peak $tone 0 0 90 ]
alter @Vstep[pwl] = [ 0 0 1u $plate_peak ]
option reltol=1e-4
save out srv_i srv_g
tran $step $stop 0 $step
let out = v(out)
let srv_i = v(srv_i)
let srv_g = v(srv_g)
wrdata servo_wave.txt out srv_i srv_g
.endc
.end
