Harmonic distortion of a known two-tone sum
* 0.300 V at 1 kHz plus 3.0 mV at 3 kHz, so THD is exactly -40 dB. The record
* is 8 whole cycles in 8192 points: ngspice pads the fft to a power of two
* without FFTW, and the last point is dropped so that the record is periodic.

V1 a 0 sin(0 0.300 1k)
V2 out a sin(0 3.0m 3k)
R1 out 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set specwindow=none
tran 0.9765625u 7.9990234375m 0 0.9765625u
linearize v(out)
fft v(out)
let mag = mag(v(out))
wrdata tone_spectrum.txt mag
.endc
.end
