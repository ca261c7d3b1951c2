megcharge output noise
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 dc 0 ac 1

* DIVIDER PROBE
* Zero in the noise run. The ngspice res_xhigh_po body is noiseless, so its thermal
* noise is added as an estimate from the transimpedance of vdiv to out.
Idivider 0 xdut.vdiv dc 0 ac 0
Btemp temp_c 0 v=temper

.control
set num_threads=1

* OPERATING POINT
op
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
let kelvin = v(temp_c) + 273.15
set kelvin = $&kelvin

* INTEGRATED NOISE
noise v(out) Vplate dec 40 20 20k
setplot noise2
let m_out_vrms = onoise_total
echo "m_out_vrms = $&m_out_vrms"

* DIVIDER ESTIMATE
alter @Vplate[acmag] = 0
alter @Idivider[acmag] = 1
ac dec 10 1m 1m
let r_divider = mag(v(xdut.vdiv))
set r_divider = $&r_divider
ac dec 40 20 20k
let density = 4*1.380649e-23*$kelvin/$r_divider*mag(v(out))^2
let m_divider_vrms = sqrt(integ(density))
let total = m_divider_vrms[length(m_divider_vrms)-1]
echo "m_divider_vrms = $&total"
.endc
.end
