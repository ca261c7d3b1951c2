megcharge recovery from an overload
.include benches/fixture.spice

* KNOCKS
* The plate moves by +0.1 V, about three times full scale, for 5 ms from 1 ms on, and
* by -0.1 V for 5 ms from 31 ms on. Recovery counts from the end of the second.
Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 pwl(0 0 1m 0 1.01m 0.1 6m 0.1 6.01m 0 31m 0 31.01m -0.1 36m -0.1 36.01m 0)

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
let op_out = v(out)
echo "op_out = $&op_out"
echo "knock_end_s = 36.01e-3"

* RECORD
tran 5u 180m 0 50u
linearize v(out)
let out = v(out)
wrdata overload_wave.txt out
.endc
.end
