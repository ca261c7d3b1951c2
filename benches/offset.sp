megcharge output dc level
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 0

.control
set num_threads=1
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
let out_dc = (v(out) - 0.4*v(vdd))*1000
echo "m_out_dc_mv = $&out_dc"
.endc
.end
