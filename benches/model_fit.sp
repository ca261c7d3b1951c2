megcharge model fit
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 dc 0 ac 1 sin(0 1m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
cd @RUN@

* OPERATING POINT
op
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
let out_dc = v(out)
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
echo "out_dc_v = $&out_dc"

* RESPONSE
ac dec 40 10m 10meg
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata fit_ac.txt out_re out_im
let gain = db(v(out))
meas ac gain_1k find gain at=1k
let edge = gain_1k - 3
meas ac low_edge when gain=$&edge rise=1
let plate_peak = 0.3/(10^(gain_1k/20))
let tau = 1/(2*pi*low_edge)
echo "plate_peak_v = $&plate_peak"
echo "tau_s = $&tau"
set plate_peak = $&plate_peak

* NOISE DENSITY
* The res_xhigh_po body is noiseless in ngspice. Its estimate in the noise bench is
* near 1 uVrms against several hundred, so the fit leaves it out.
noise v(out) Vplate dec 20 20 20k
setplot noise1
let density = onoise_spectrum
wrdata fit_noise.txt density
setplot noise2
let out_vrms = onoise_total
echo "noise_out_vrms = $&out_vrms"

* TONE AT 0.3 V PEAK
* As the tone bench: the last ten whole cycles, 4096 samples, give the harmonics.
alter @Vplate[sin] = [ 0 $plate_peak 1k ]
tran 2.44140625u 40m 10m 2.44140625u
linearize v(out)
let out = v(out)
wrdata fit_tone.txt out
.endc
.end
