* CHANNEL
Xdut vdd 0 ibias settle_n servo_fast inn out megcharge
.include spice/megcharge.spice

.include benches/surroundings.spice

* START OF THE OPERATING-POINT SEARCH
* Near the intended levels, because gmin stepping under mismatch can settle on a
* false point with vcm far above the supply.
.nodeset v(inn)={0.4*vdd} v(out)={0.4*vdd} v(xdut.vcm)={0.4*vdd} v(xdut.vdiv)={0.4*vdd} v(xdut.srv)=0.15 v(xdut.vsv)={vdd-0.25}
