Divider offset from the supply parameter
Vsupply vdd 0 {vdd}
Xdivider vdd mid 0 divider
Ebuffer out 0 mid 0 1

.control
set num_threads=1
op
let out_vcm = 1000 * (v(out) - v(mid))
let vcm_div = 1000 * (v(mid) - 0.4 * v(vdd))
let out_dc = 1000 * v(out)
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
echo "m_out_dc_mv = $&out_dc"
.endc
.end
