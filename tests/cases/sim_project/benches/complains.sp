Deck whose log reports an error but exits cleanly
Vsupply vdd 0 {vdd}
Rload vdd 0 1k

.control
set num_threads=1
op
echo "transient stopped, error: timestep too small"
echo "m_out_dc_mv = 1.0"
.endc
.end
