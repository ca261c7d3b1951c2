megcharge supply rejection
.include benches/fixture.spice

Vdd vdd 0 dc {vdd} ac 10m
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

* 10 MV RIPPLE AT 1 KHZ
ac lin 1 1k 1k
let rejection = 20*log10(0.01/mag(v(out)))
echo "m_rejection_db = $&rejection"
.endc
.end
