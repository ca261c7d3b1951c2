megcharge power-up from 0 V
.include benches/fixture.spice

* SUPPLY RAMP AND SETTLE PULSE
* settle_n is held low for hold from the start of the ramp, as the control logic does,
* and then released with a 1 us edge. hold = 0 leaves it on the supply, never asserted,
* and a hold shorter than the ramp releases it as the ramp ends.
.param ramp = 100u
.param hold = 2m
.param release = {max(hold, ramp)}
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ibias vdd ibias dc 100n pwl(0 0 {ramp} 100n)
Vsettle settle_drive 0 dc {vdd} pwl(0 0 {release} {hold > 0 ? 0 : vdd} {release + 1u} {vdd})
Rsettle settle_drive settle_n 1k

* PLATE STEP
* +10 mV with a 10 us edge once the settle record ends, to show that the channel amplifies
Vplate plate 0 pwl(0 0 150m 0 150.01m 10m)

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
let op_vcm = v(xdut.vcm)
let op_out = v(out)
let op_vbp = v(xdut.vbp)
let op_vbpc = v(xdut.vbpc)
let op_vbn = v(xdut.vbn)
let op_vbnc = v(xdut.vbnc)
let op_vgr = v(xdut.vgr)
let op_vsink = v(xdut.vsink)
let op_vdiv = v(xdut.vdiv)
echo "op_vcm = $&op_vcm"
echo "op_out = $&op_out"
echo "op_vbp = $&op_vbp"
echo "op_vbpc = $&op_vbpc"
echo "op_vbn = $&op_vbn"
echo "op_vbnc = $&op_vbnc"
echo "op_vgr = $&op_vgr"
echo "op_vsink = $&op_vsink"
echo "op_vdiv = $&op_vdiv"

* RAMP FROM ZERO
echo "settle_end_s = 150e-3"
tran 5u 151m 0 100u uic
linearize v(xdut.vcm) v(out) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.vgr) v(xdut.vsink) v(xdut.vdiv) v(plate)
let vcm = v(xdut.vcm)
let out = v(out)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbn = v(xdut.vbn)
let vbnc = v(xdut.vbnc)
let vgr = v(xdut.vgr)
let vsink = v(xdut.vsink)
let vdiv = v(xdut.vdiv)
let plate = v(plate)
wrdata startup_wave.txt vcm out vbp vbpc vbn vbnc vgr vsink vdiv plate
.endc
.end
