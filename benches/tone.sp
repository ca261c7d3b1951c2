megcharge tone at a set output amplitude
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k
Vplate plate 0 dc 0 ac 1 sin(0 1m {tone_hz})

* OUTPUT AMPLITUDE AND TONE
* 0.3 V peak at 1 kHz for the rows; others with --at out_peak=0.45 or --at tone_hz=100
.param out_peak = 0.3
.param tone_hz = 1k
Vtarget target 0 dc {out_peak}
Vtone tone 0 dc {tone_hz}

* LEAKAGE SCALES, printed so that a reader of the runs can tell the nominal run from the rows'
* runs at half and twice a leakage
Vleak_well scale_well 0 dc {leak_well}
Vleak_servo scale_servo 0 dc {leak_servo}
Vleak_sink scale_sink 0 dc {leak_sink}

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
let tone = v(tone)
echo "target_peak_v = $&target"
echo "tone_hz = $&tone"
let scale_well = v(scale_well)
let scale_servo = v(scale_servo)
let scale_sink = v(scale_sink)
echo "leak_well = $&scale_well"
echo "leak_servo = $&scale_servo"
echo "leak_sink = $&scale_sink"
set target = $&target
set tone = $&tone

* PLATE AMPLITUDE FROM THIS CORNER'S GAIN
ac dec 40 10m 10k
let gain = db(v(out))
meas ac gain_tone find gain at=$tone
let edge = gain_tone - 3
meas ac low_edge when gain=$&edge rise=1
let plate_peak = $target/(10^(gain_tone/20))
let tau = 1/(2*pi*low_edge)
echo "tau_s = $&tau"
set plate_peak = $&plate_peak

* RECORD LENGTH
* Cycle means after 30 cycles at 1 kHz, or 10 at lower tones, show the drift. The last ten
* whole cycles, 4096 samples with no padding and no window, give the spectrum.
let period = 1/$tone
let step = period/409.6
let settle = 10*period
if $tone > 500
  let settle = 30*period
end
let stop = settle + 10*period
set step = $&step
set settle = $&settle
set stop = $&stop

* RECORD, TWICE
* Near the lower edge the saturating Rf lifts the large-signal gain above the .ac figure, so
* the second record runs with the plate scaled by the first one's fundamental.
repeat 2
  alter @Vplate[sin] = [ 0 $plate_peak $tone ]
  set used_plate = $plate_peak
  tran $step $stop $settle $step
  linearize v(out) v(xdut.gf)
  let out = v(out)
  let gf = v(xdut.gf)
  wrdata tone_wave.txt out gf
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
  let fund = mag[10]
  let plate_peak = $plate_peak*$target/fund
  set plate_peak = $&plate_peak
end
echo "plate_peak_v = $used_plate"
.endc
.end
