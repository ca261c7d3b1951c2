megcharge power-up from 0 V
.include benches/fixture.spice

* SUPPLY RAMP AND POWER-ON RESET
* rst_n is held low through the ramp and rises 50 us after it, as a power-on reset does
* once the supply is valid.
.param ramp = 100u
.param por = {ramp + 50u}
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ibias vdd ibias dc 100n pwl(0 0 {ramp} 100n)
Vpor rst_n 0 dc {vdd} pwl(0 0 {por} 0 {por + 1u} {vdd})

* START FROM 0 V
* With uic, ngspice starts a node that has a .nodeset at that value, so the fixture's starting
* points would put inn, out, vcm and vdiv at 0.4 VDD and the servo's srv and vsv near their
* hot levels before the supply ramps. Every such node starts at 0 V, as on a real power-up.
.ic v(inn)=0 v(out)=0 v(xdut.vcm)=0 v(xdut.vdiv)=0 v(xdut.srv)=0 v(xdut.vsv)=0

* 32.768 KHZ CLOCK
* 50 ns edges, as from a clock buffer. It runs for the first 67 ms, past the block's release
* near 2.1 ms and the end of the servo's fast window 62.5 ms later (2118 edges), so that the
* block itself drops servo_fast. It then stops, because each edge costs the transient about
* 17 points. The block's own testbench checks that settle_n stays high and servo_fast low
* after that.
.param period = {1/32768}
.param edge = 50n
.param cycles = 2200
Vclk clk 0 dc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period} {cycles})

* CONTROL BLOCK
* The block runs in Verilator. Icarus's engine runs once in a process, and ngspice starts
* every code model afresh for each analysis, so op would leave none for the transient.
* The input bridge has one threshold at half the supply, so that each edge is taken once.
* servo_fast comes from the output bridge alone, so it is low at the operating point.
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
Alogic_in [clk rst_n] [clk_d rst_n_d] logic_in
.model ctrl d_cosim simulation = "$ROOT/build/ctrl/megcharge_ctrl_cosim.so"
Actrl [clk_d rst_n_d] [settle_n_d servo_fast_d] null ctrl
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1u t_fall = 1u)
Alogic_out [settle_n_d servo_fast_d] [settle_logic servo_fast] logic_out

* SETTLE_N
* Vsettle adds vdd at the operating point only, where the bridge sits low, so that op
* sees the channel released, as the finals of the settle record must. It is zero in the
* transient.
Vsettle settle_drive settle_logic dc {vdd} pwl(0 0 1 0)
Rsettle settle_drive settle_n 1k

* PLATE STEP
* +10 mV with a 10 us edge once the settle record ends, to show that the channel amplifies
Vplate plate 0 pwl(0 0 150m 0 150.01m 10m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let out_vcm = (v(out) - v(xdut.vcm))*1000
let vcm_div = (v(xdut.vcm) - 0.4*v(vdd))*1000
echo "out_vcm_mv = $&out_vcm"
echo "vcm_div_mv = $&vcm_div"
let op_vcm = v(xdut.vcm)
let op_out = v(out)
let op_vbp = v(xdut.vbp)
let op_vbpc = v(xdut.vbpc)
let op_vbn = v(xdut.vbn)
let op_vbnc = v(xdut.vbnc)
let op_vgr = v(xdut.vgr)
let op_vsink = v(xdut.vsink)
let op_vdiv = v(xdut.vdiv)
let op_settle_n = v(settle_n)
echo "op_vcm = $&op_vcm"
echo "op_out = $&op_out"
echo "op_vbp = $&op_vbp"
echo "op_vbpc = $&op_vbpc"
echo "op_vbn = $&op_vbn"
echo "op_vbnc = $&op_vbnc"
echo "op_vgr = $&op_vgr"
echo "op_vsink = $&op_vsink"
echo "op_vdiv = $&op_vdiv"
echo "op_settle_n = $&op_settle_n"

* RAMP FROM ZERO
echo "settle_end_s = 150e-3"
tran 5u 151m 0 100u uic
linearize v(xdut.vcm) v(out) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.vgr) v(xdut.vsink) v(xdut.vdiv) v(plate) v(settle_n)
let vcm = v(xdut.vcm)
let out = v(out)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbn = v(xdut.vbn)
let vbnc = v(xdut.vbnc)
let vgr = v(xdut.vgr)
let vsink = v(xdut.vsink)
let vdiv = v(xdut.vdiv)
let plate = v(plate)
let settle_n = v(settle_n)
wrdata startup_wave.txt vcm out vbp vbpc vbn vbnc vgr vsink vdiv plate settle_n
.endc
.end
