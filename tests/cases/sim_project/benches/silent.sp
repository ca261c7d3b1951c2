Deck that prints no figure
Vsupply vdd 0 {vdd}
Rload vdd 0 1k

.control
set num_threads=1
op
.endc
.end
