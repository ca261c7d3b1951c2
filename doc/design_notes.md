# Design notes

Failures met while building the first cut, each with its cause and the fix that went in. Figures come from schematic runs with the stated corner.

## Gate bias of the output half of Rf

- **Failure.** The first output half took its gate level from a back-to-back diode-connected PMOS pair tied to vgr, with the gate coupled to the output by a MIM capacitor. At tt the operating point put gf at 0.12 V instead of 0.36 V (vgr), and fL fell from 4.7 Hz to 9.4 Hz.
- **Cause.** The pair conducts about 1e-18 A at zero VGS, so the junctions on gf set its level.
- **Fix.** A copy of the replica (twenty units from fb_out to gf, with a sink equal to the replica's) holds fb_out - gf at the replica's VSG at DC. The MIM capacitor stays in parallel for the swing above a few kHz. In the first version (four follower units, an ideal sink and an ideal stand-in amplifier) gf sat within 1.4 mV of vgr at all four corners.

## Junction leakage at 85 C

- **Failure.** With an nfet_01v8 settle switch on inn, the operating point at fast_hot put out 1.7 V above vcm (ideal stand-in amplifier) and vcm 17 mV below 0.4 VDD.
- **Cause.** In the kit's models a 0.12 um^2 n+ or p+ junction leaks about 0.3 pA at 85 C under reverse bias, against a pseudo-resistor current of about 0.2 pA. Every reverse-biased junction on inn, vcm or a stack node shifts the DC level by that current times Rf or Rref.
- **Fix.** The settle switches are pfet_01v8_lvt in wells that sit at the level of the node they touch (vdiv for inn and vcm, fb_out for the output side), so their junctions on high-impedance nodes are at zero bias. The inner half of Rf has its well on vdiv rather than on inn, and no well of its own touches inn.

## Output swing pumping vdiv

- **Failure.** A single PMOS settle switch between inn and fb_out, with its well on vdiv, gave a cycle-mean drift of -22 mV in 60 ms under the 0.3 V tone at fast_hot.
- **Cause.** On each positive peak the p+ junction on fb_out was forward biased into the vdiv well, which lifted vdiv and so reverse biased the junctions on inn.
- **Fix.** Two switches in series, the inner one in the vdiv well and the outer one in the fb_out well. The drift fell to -6.4 mV over the same record.

## Recovery after a knock at 85 C

- **Failure.** With six units in each half of Rf, the overload bench (plate stepped by -0.1 V, then +0.1 V, for 5 ms each) gave no recovery within its record at fast_hot. With three units a half it took 51 ms at fast_hot and 143 ms at fast_hot_low_supply, against 100 ms.
- **Cause.** While the output sat near its upper rail, the midpoint of the two series settle switches followed the output, and the inner switch, open but with 0.3 to 0.4 V across it, passed 1 to 3 pA into inn (ngspice device currents at fast_hot_low_supply). That moved 29 fC in 5 ms, which Rf then returned with a time constant of about 60 ms.
- **Fix.** An nfet_01v8 clamp, on whenever settle_n is high, holds the midpoint at vdiv. Recovery is now 0.005 ms at fast_hot_low_supply and 38 ms at fast_hot.

## Device multiplicity in the kit's models

- **Failure.** The first OTA drew 0.65 uA instead of 5.5 uA.
- **Cause.** `mult=` on a sky130_fd_pr device only scales its mismatch term. `nf=` changes the binning, which cost 31 mV of VSG against the same count of separate units.
- **Fix.** Parallel units are written as `m=N mult=N`, so that m multiplies the current and mult keeps the mismatch of N units.

## Output swing at 1.62 V

- **Failure.** THD was -52.4 dB at fast_hot_low_supply, 2.4 dB from the limit.
- **Cause.** The fold sinks (25 units of 0.5/15 um) left the fold nodes at 0.265 V, so the output cascode left saturation near 0.39 V, above the 0.35 V trough at 1.62 V.
- **Fix.** Sink units of 2/15 um and a wider vbnc diode lowered the fold level. THD went to -67.3 dB at fast_hot_low_supply, and noise at tt rose from 381 to 388 uVrms.

## Spectrum of the tone

- **Failure.** The first spectrum put the fundamental between bins.
- **Cause.** ngspice's fft pads its input to a power of two.
- **Fix.** The tone bench samples at 10 ms / 4096 and takes exactly the last 4096 samples, so the record holds ten whole cycles with no padding.
