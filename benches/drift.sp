megcharge output level under a sustained tone
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 100n
Rsettle vdd settle_n 1k
Rfast servo_fast 0 1k

* TONE
* A cosine switched on at the start of the record. The sine source runs from -2 to 0 amplitudes
* and starts at its top, so the plate sits at 0 V at the operating point, and the step lifts the
* sum to a cosine within 1 us. Started at a peak rather than at a zero crossing, the tone leaves
* a start transient through the lower edge that is smaller by w*tau (12 at 100 Hz).
Vstep plate tone_low pwl(0 0 1u 1m)
Vtone tone_low 0 dc 0 ac 1 sin(-1m 1m {tone_hz} 0 0 90)

* OUTPUT AMPLITUDE, TONE AND RECORD
* The level settles with Rf's large-signal time constant, up to 0.44 s (slow_cold, 1 kHz), and
* the record must hold five of them. At reltol=1e-5, 32 points a cycle give the same last cycle
* mean as 64 and 128 within 0.15 mV (fast_hot).
.param out_peak = 0.3
.param tone_hz = 1k
.param record_s = 3
.param cycle_points = 32
Vtarget target 0 dc {out_peak}
Vfrequency frequency 0 dc {tone_hz}
Vrecord record 0 dc {record_s}
Vpoints points 0 dc {cycle_points}

* TEMPERATURE, for the solver tolerance of the record
Btemp temp_probe 0 V=temper
Rtemp temp_probe 0 1k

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
let temp_c = v(temp_probe)
set temp_c = $&temp_c
let target = v(target)
let tone = v(frequency)
let record = v(record)
let points = v(points)
echo "target_peak_v = $&target"
echo "tone_hz = $&tone"
set target = $&target
set tone = $&tone
set record = $&record
set points = $&points

* PLATE AMPLITUDE FROM THIS CORNER'S GAIN
ac dec 40 10m 10k
let gain = db(v(out))
meas ac gain_tone find gain at=$tone
let plate_peak = $target/(10^(gain_tone/20))
echo "plate_peak_v = $&plate_peak"
set plate_peak = $&plate_peak

* RECORD FROM THE OPERATING POINT
* Raw time points, not resampled, so that the cycle means integrate what the solver took.
let period = 1/$tone
let step = period/$points
let stop = floor($record*$tone + 0.5)*period
echo "step_s = $&step"
set step = $&step
set stop = $&stop
alter @Vtone[sin] = [ -$plate_peak $plate_peak $tone 0 0 90 ]
alter @Vstep[pwl] = [ 0 0 1u $plate_peak ]
* The level moves with the mean of a current of femtoamperes while Cf carries up to 190 nA of
* tone. At the default reltol of 1e-3 the Newton iterations stop with errors that move the level
* reached at 1 kHz by 2 to 4 mV, differently at each step size, so the tolerance is tightened.
* At -40 C (slow_cold) the transient's own operating point fails at 1e-5 and at 3e-5 (gmin and
* source stepping both give up), though the op above, at the default, converges. Below 0 C the
* record runs at 1e-4, where it converges, and the post prints the tolerance that it used.
if $temp_c < 0
  option reltol=1e-4
  set tran_reltol = 1e-4
else
  option reltol=1e-5
  set tran_reltol = 1e-5
end
echo "tran_reltol = $tran_reltol"
save out
tran $step $stop 0 $step
let out = v(out)
wrdata drift_wave.txt out
.endc
.end
