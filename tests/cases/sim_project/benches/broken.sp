Deck with an unknown model
Vsupply vdd 0 {vdd}
Mbroken vdd vdd 0 0 nokit_nfet w=1u l=1u

.control
set num_threads=1
op
echo "m_out_dc_mv = 1.0"
.endc
.end
