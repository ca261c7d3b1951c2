res_xhigh_po noise against an ideal resistor of the same value
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @KIT@/continuous/parameters_fet_tt.spice
.include @KIT@/continuous/parameters_res_nom.spice
.include @KIT@/continuous/parameters_cap_nom.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_resistors.spice
.include @KIT@/continuous/models_capacitors.spice
.include @KIT@/rescap/res_typical__cap_typical.spice
.include @KIT@/rescap/res_typical__cap_typical__lin.spice

* KIT RESISTOR AND ITS IDEAL TWIN
Xkit kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=610
Ikit 0 kit dc 1u ac 1
Rideal ideal 0 @RIDEAL@
Iideal 0 ideal dc 1u ac 1

.control
set num_threads=1
op
let value = v(kit)/1u
echo "kit_ohm = $&value"
noise v(kit) Ikit lin 2 1k 2k
setplot noise1
let density = onoise_spectrum[0]
echo "kit_density = $&density"
noise v(ideal) Iideal lin 2 1k 2k
setplot noise3
let density = onoise_spectrum[0]
echo "ideal_density = $&density"
.endc
.end
