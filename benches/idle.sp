megcharge quiescent power
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 0

.control
set num_threads=1
op
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"

* SUPPLY POWER IN TRANSIENT
* The bias current is drawn from vdd here, so it is part of the total.
tran 1u 2m
let supply = -v(vdd)*i(Vdd)
meas tran power_avg avg supply from=1m to=2m
let m_power = power_avg*1e6
echo "m_power_uw = $&m_power"
.endc
.end
