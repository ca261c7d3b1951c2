* CHANNEL
Xdut vdd 0 ibias settle_n inn out megcharge
.include spice/megcharge.spice

.include benches/surroundings.spice
