Operating point that only a transient reaches
* CUBE-ROOT LOAD
* A Newton step on a cube root doubles the error, so iteration, gmin stepping and source
* stepping all fail here, while a transient settles the node within nanoseconds.
Bload fast 0 I = 1m * sgn(v(fast) - 1) * pow(abs(v(fast) - 1), 1/3)
Cfast fast 0 1p

* SLOW NODE
* 10 s time constant, so a 10 us transient leaves it near 0 V against 0.8 V at DC
Vbias bias 0 dc 0.8
Rslow bias slow 1G
Cslow slow 0 10n

.control
set num_threads=1
op
print v(fast) v(slow)
.endc
.end
