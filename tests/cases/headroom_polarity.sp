BSIM4 vds and vdsat of a PMOS and an NMOS, each forward and reversed
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @KIT@/continuous/parameters_fet_tt.spice
.include @KIT@/continuous/parameters_res_nom.spice
.include @KIT@/continuous/parameters_cap_nom.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_fet.spice
.include @KIT@/corners/tt.spice

* DEVICES
* Gates 0.6 V from the rail, the other terminal 0.5 V from it. The reversed devices have
* their drain terminal on the rail, where the source belongs.
Vdd vdd 0 1.8
Vpg pg 0 1.2
Vpd pd 0 1.3
Vng ng 0 0.6
Vnd nd 0 0.5
XP pd pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XPR vdd pg pd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XN nd ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
XNR 0 ng nd 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
op
set devices = ( m.xp.msky130_fd_pr__pfet_01v8 m.xpr.msky130_fd_pr__pfet_01v8
+ m.xn.msky130_fd_pr__nfet_01v8 m.xnr.msky130_fd_pr__nfet_01v8 )
echo "device vds vdsat" > devices.txt
foreach device $devices
  let vds = @{$device}[vds]
  let vdsat = @{$device}[vdsat]
  echo "$device $&vds $&vdsat" >> devices.txt
end
.endc
.end
