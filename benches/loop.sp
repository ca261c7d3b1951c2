megcharge loop gain
* The top cell is copied here with the core's ota_out and fb_out apart, so that a
* Tian probe can sit between ota_out (the + side, driving) and fb_out.
.subckt megcharge_open vdd vss ibias settle_n servo_fast inn ota_out fb_out
XBIAS vdd vss ibias vbp vbpc vbn vbnc vgr vdiv vsink megcharge_bias
XCMREF vdd vss vgr settle_n vcm vdiv megcharge_cmref
XSERVO vdd vss fb_out vdiv srv srv vsv vsink servo_fast megcharge_servo
XCORE vdd vss vcm inn ota_out fb_out vbp vbpc vbn vbnc vgr vdiv vsink settle_n gf vsv megcharge_core
.ends

Xdut vdd 0 ibias settle_n servo_fast inn out fb_out megcharge_open
.include benches/surroundings.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 0

* PROBE
Vprobe out fb_out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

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

* TWO INJECTIONS
ac dec 40 10 100meg
set voltage_run = $curplot
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 10 100meg
set current_run = $curplot
let v1re = real({$voltage_run}.v(out))
let v1im = imag({$voltage_run}.v(out))
let i1re = real({$voltage_run}.i(vprobe))
let i1im = imag({$voltage_run}.i(vprobe))
let v2re = real({$current_run}.v(out))
let v2im = imag({$current_run}.v(out))
let i2re = real({$current_run}.i(vprobe))
let i2im = imag({$current_run}.i(vprobe))
wrdata loop_probe.txt v1re v1im i1re i1im v2re v2im i2re i2im
.endc
.end
