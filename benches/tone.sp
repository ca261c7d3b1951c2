megcharge tone at a set output amplitude
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Vplate plate 0 dc 0 ac 1 sin(0 1m 1k)

* OUTPUT AMPLITUDE
* 0.3 V peak for the rows; other amplitudes with --at out_peak=0.45
.param out_peak = 0.3
Vtarget target 0 dc {out_peak}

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
echo "target_peak_v = $&target"
set target = $&target

* PLATE AMPLITUDE FROM THIS CORNER'S GAIN
ac dec 40 10m 10k
let gain = db(v(out))
meas ac gain_1k find gain at=1k
let edge = gain_1k - 3
meas ac low_edge when gain=$&edge rise=1
let plate_peak = $target/(10^(gain_1k/20))
let tau = 1/(2*pi*low_edge)
echo "plate_peak_v = $&plate_peak"
echo "tau_s = $&tau"
alter @Vplate[sin] = [ 0 $&plate_peak 1k ]

* RECORD
* Cycle means from 10 ms on show the drift. The last ten whole cycles, 4096 samples
* with no padding and no window, give the spectrum.
tran 2.44140625u 40m 10m 2.44140625u
linearize v(out)
let out = v(out)
wrdata tone_wave.txt out
let samples = length(time)
let first = samples - 4097
let last = samples - 2
let window_time = time[first,last]
let window_out = out[first,last]
set record = $curplot
setplot new
let time = {$record}.window_time
let out = {$record}.window_out
settype time time
setscale time
set specwindow=none
fft out
let mag = mag(out)
wrdata tone_spectrum.txt mag
.endc
.end
