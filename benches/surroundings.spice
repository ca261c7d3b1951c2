* SENSOR, DRIVEN THROUGH 1 KOHM
Rplate plate plate_in 1k
Xsensor plate_in inn 0 sensor
.include benches/sensor.spice

* ADC INPUT
Cadc out 0 2p

.include benches/parasitics.spice
