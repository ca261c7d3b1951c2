.subckt sensor plate inn vss
* MEMS SENSOR
Csense plate inn 1p
Cpar inn vss 2p
.ends
