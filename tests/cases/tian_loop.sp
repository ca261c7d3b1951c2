Tian probe on a loop with a known gain
* A two-pole loop with negative feedback and loading on both sides of the
* probe. Its loop gain is T(f) = 1m*1Meg * 1m*1k * 0.1 * 10k/(20k + 10k)
* / ((1 + jf/f1)(1 + jf/f2)), with f1 = 1/(2 pi 1Meg 1.59155n) = 100 Hz and
* f2 = 1/(2 pi 1k 31.831n) = 5 kHz.
*
* Probe placement, which benches must copy: Vprobe is placed in series in the
* loop, and Iprobe injects into the node on the + side of Vprobe (current
* from ground into that node). v1 and v2 are the voltage of that node and
* i1 and i2 the current through Vprobe (ngspice's i(vprobe), + to - through
* the source), in run 1 (Vprobe ac 1, Iprobe ac 0) and run 2 (the other way).
* T then comes out positive and real at low frequency for negative feedback,
* and the phase margin is 180 degrees plus the phase of T. Here the + side
* (a) is the driving side of the break, and turning Vprobe round (with Iprobe
* and v moved to b) gives the same T. Injecting into the - side, or
* exchanging the runs, gives a wrong T.

.param run1=1 run2=0

* Forward path: b -> x (+), x -> y (-)
G1 0 x b 0 1m
Rx x 0 1Meg
Cx x 0 1.59155n
G2 y 0 x 0 1m
Ry y 0 1k
Cy y 0 31.831n

* Return path: y -> e (+0.1), through 20k into the probe, 10k load at b
E1 e 0 y 0 0.1
Ro e a 20k
Rin b 0 10k

* PROBE
Vprobe a b dc 0 ac {run1}
Iprobe 0 a dc 0 ac {run2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1 1Meg
alterparam run1=0
alterparam run2=1
reset
ac dec 100 1 1Meg
let v1re = real(ac1.v(a))
let v1im = imag(ac1.v(a))
let i1re = real(ac1.i(vprobe))
let i1im = imag(ac1.i(vprobe))
let v2re = real(ac2.v(a))
let v2im = imag(ac2.v(a))
let i2re = real(ac2.i(vprobe))
let i2im = imag(ac2.i(vprobe))
wrdata loop_probe.txt v1re v1im i1re i1im v2re v2im i2re i2im
.endc
.end
