megcharge ac response
.include benches/fixture.spice

* BIAS INPUT
* 100 nA for the rows. The replica current follows it, so --at ibias=90n moves Rf.
.param ibias = 100n

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT AT TWO GMIN VALUES
option gmin=1e-15
op
let out_high = v(out)
let vcm_high = v(xdut.vcm)
set out_high = $&out_high
set vcm_high = $&vcm_high
option gmin=1e-18
op
* FALSE OPERATING POINT
* Under mismatch gmin stepping can land on a point with the divider tap above the supply
* (res_xhigh_po). Source stepping alone then finds the true point; a level that is still
* off fails the DC window in the post.
let tap_error = abs(v(xdut.vdiv) - 0.4*v(vdd))
if tap_error > 0.1
  echo "note: gmin stepping put vdiv $&tap_error V off the tap, solved again by source stepping"
  optran 1 0 1 0 0 0
  op
end
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
let shift = 1000*abs(v(out) - $out_high)
let shift_vcm = 1000*abs(v(xdut.vcm) - $vcm_high)
if shift_vcm > shift
  let shift = shift_vcm
end
echo "gmin_shift_mv = $&shift"

* RESPONSE
ac dec 40 10m 10meg
let gain = db(v(out))
meas ac m_gain_db find gain at=1k
let edge = m_gain_db - 3
meas ac m_f_low_hz when gain=$&edge rise=1
meas ac m_f_high_hz when gain=$&edge fall=last
echo "m_gain_db = $&m_gain_db"
echo "m_f_low_hz = $&m_f_low_hz"
echo "m_f_high_hz = $&m_f_high_hz"
.endc
.end
