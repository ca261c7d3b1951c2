# Design notes

Failures met while building the first cut, each with its cause and the fix that went in. Figures come from schematic runs with the stated corner.

## Gate bias of the output half of Rf

- **Failure.** The first output half took its gate level from a back-to-back diode-connected PMOS pair tied to vgr, with the gate coupled to the output by a MIM capacitor. At tt the operating point put gf at 0.12 V instead of 0.36 V (vgr), and fL fell from 4.7 Hz to 9.4 Hz.
- **Cause.** The pair conducts about 1e-18 A at zero VGS, so the junctions on gf set its level.
- **Fix.** A copy of the replica (twenty units from fb_out to gf, with a sink equal to the replica's) holds fb_out - gf at the replica's VSG at DC. The MIM capacitor stays in parallel for the swing above a few kHz. In the first version (four follower units, an ideal sink and an ideal stand-in amplifier) gf sat within 1.4 mV of vgr at all four corners.

## Junction leakage at 85 C

- **Failure.** With an nfet_01v8 settle switch on inn, the operating point at fast_hot put out 1.7 V above vcm (ideal stand-in amplifier) and vcm 17 mV below 0.4 VDD.
- **Cause.** In the kit's models a 0.12 um^2 n+ or p+ junction leaks about 0.3 pA at 85 C under reverse bias, against a pseudo-resistor current of about 0.2 pA. Every reverse-biased junction on inn, vcm or a stack node shifts the DC level by that current times Rf or Rref.
- **Fix.** The settle switches are pfet_01v8_lvt in wells that sit at the level of the node they touch (vdiv for inn and vcm, fb_out for the output side), so their junctions on high-impedance nodes are at zero bias. The inner half of Rf had its well on vdiv at first; it later moved to a well on inn (below, offset at 85 C).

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

## Offset multiplied by the input half's junctions at 85 C

- **Failure.** Output offset sigma over 30 samples was 7.0 mV at fast_hot against 5 mV. A 2 mV step in the OTA's own offset moved out - vdiv by 7.6 mV there.
- **Cause.** The input half of Rf sat in a well on vdiv. At 85 C the junctions of that stack conduct about 6e-12 S from inn and its inner nodes to vdiv, and with Rf near 2e11 Ohm that multiplies the OTA's offset by nearly four. Zeroing the junction areas in a test deck brought the multiplier to 1.3.
- **Fix.** The input half has its own well on inn. The multiplier is 1.03 at fast_hot, and the offset sigma 2.45 mV at worst on the extracted core. A well on the midpoint of Rf was tried first. It gave 1.14, but at slow_cold the body of the input half then followed the midpoint, which swings 0.2 V below inn at the trough, and THD fell to -52 dB with 77 mV of drift.

## DC shift from the leakage of the inn well

- **Failure.** With the well on inn, out sat 18 mV above vcm at fast_hot (estimated well), and with the drawn well of 12.5 um^2 and 15.6 um of edge 16.5 mV. Mismatch samples then left the 20 mV window.
- **Cause.** The well's junction to the substrate draws a current from inn that only Rf can supply, and the output half saturates near 0.33 pA.
- **Fix.** An n+ diode on the first node of each gate sink stack (XDR on the replica's, XDG on the follower's, 90 um^2 each) adds a sink current that grows with temperature like the well leakage, so both halves fall when hot. out - vcm was 13.4 mV at worst, and the lower edge 18.8 Hz at 70 C and 33.9 Hz at 85 C (fast_hot). The diodes went when Rf was rebuilt for the hot end (below), and an injector on inn now returns the well's current. Two other sources were tried and dropped: a reverse-biased pd2nw diode feeding a mirror, whose operating point left the mirror off (not understood), and the drain junction of an off pfet, whose current rose only 2.9 times from 70 to 85 C. A diode directly on gf would load the gate line that Cc must carry.

## Midpoint of Rf in the extracted core

- **Failure.** On the first extracted core the tone drift was 48 mV at tt (schematic -1.7 mV) and THD -53.6 dB.
- **Cause.** The midpoint line ran 20 um between the vgr and inn lines to the far side of the capacitors, and picked up 1.3 fF to the substrate and 4.4 fF to vgr. At 1 kHz a femtofarad is as large as a half of Rf, so the split of the swing between the halves changed, and the element rectified. Moving only the 1.3 fF to the substrate onto fb_out turned the drift to -22 mV.
- **Fix.** The output half is drawn next to the input half, and the midpoint runs between the inn and fb_out lines with no trunk. It now has about 2 fF in all, and the drift is within 2.4 mV at every corner.

## Feedback capacitor after extraction

- **Failure.** The extracted core gave a tt gain of 19.50 dB, so the high-C corners would have fallen below 18.5 dB.
- **Cause.** The drawn plates and their wiring added about 5 fF to the 6.92 um MIM.
- **Fix.** Cf was a 6.74 um square on the first drawn core, and is a 6.75 um square on the core redrawn with the guard. The ac bench reads 101.2 fF at tt on the extracted core, against 101.1 fF for the 6.92 um square on the first cut's schematic.

## Open-loop gain of the core

- **Failure.** The core's open-loop gain at 10 Hz was 68.8 dB at slow_cold against the 70 dB budget.
- **Cause.** The NMOS side of the output set the output resistance. The cascode (4/8 um) had gm/gds near 140 at tt.
- **Fix.** NMOS cascodes of 8/16 um, with the same W/L so that the fold level stays, and the bias block's matching cascode diode likewise. The gain is 71.8 dB at worst.

## Headroom bench at the crossings

- **Failure.** At ff, 1.62 V and -40 C an operating point solved with the output source already at vcm - 0.3 V put vcm 0.58 V below its level, and a DC sweep from zero failed at two other crossings with a range error in the divider's resistor body.
- **Fix.** The bench ramps the source in a transient that starts from the operating point at rest and reads the devices at its end. The figures at tt equal those of the operating point within 0.01 mV.

## Supply rejection

- **Failure.** The stretch row (40 dB) is missed: 30.3 dB at fast_hot on the extracted core, against 48 dB for the first cut.
- **Cause.** Not found. On the schematics at tt the well of the input half on inn costs 5 dB (39.6 against 44.6 dB with it on vdiv) and the longer NMOS cascodes 2 dB. The extracted core loses another 7 dB, which was not traced to a net.
- **Fix.** None yet. The row gates nothing and is listed in the README.

## Start-up at slow_cold on the first extracted core

- **Failure.** The first extracted core stopped the startup transient at slow_cold with "timestep too small" on vgr, 0.3 us after the ramp.
- **Cause.** Not found. The same bench ran on the schematics, and it ran on the extracted core as drawn then (25.9 ms with the earlier deck's 100 us largest step, 0.38 ms in the present bench), after the midpoint was moved and vgr lost most of its coupling to the midpoint and fb_out.
- **Fix.** None was made for it. The startup row at every corner in CI shows whether it comes back.

## Crossings of the ranges

When the table below was made, `make crossings` ran the ac, loop, tone, startup and headroom benches once on the extracted core at six points outside the sign-off corners (benches/crossings.toml): slow process at -40 C with low passives, slow at 85 C and 1.62 V with high passives, slow at 85 C and 1.98 V with low passives, fast at -40 C and 1.62 V with low passives, and fast at -40 C and at 85 C, both at 1.98 V with high passives. The first run, on the first core, left two headroom items open (below). The run on the redrawn core with the rebuilt Rf and the new vbpc held every row except the 100 Hz THD at the slow, 85 C, 1.98 V, low-passive point and gf at the trough at the cold points, the mechanisms of the two open rows. A seventh crossing (tt, 1.62 V, 85 C) and the servo bench came later, and the run on the servo design is summarised in the pending list.

| Row | Worst at the crossings | Where |
|---|---|---|
| gain (dB) | 18.77 | slow, 85 C, 1.62 V |
| upper edge (kHz) | 40.9 | slow, 85 C, 1.98 V, low passives |
| lower edge at 70 C / 85 C (Hz) | 6.3 / 8.2 | fast, -40 C corner run at those temperatures |
| THD at 1 kHz (dB) | -57.4 | slow, 85 C, 1.62 V |
| THD at 100 Hz (dB) | -48.3 (missed) | slow, 85 C, 1.98 V, low passives |
| phase margin (deg) | 84.8 | fast, -40 C, 1.98 V, high passives |
| start-up (ms) | 0.68 | slow, 85 C, 1.62 V |
| out - vcm (mV) | 1.1 | fast, 85 C, 1.98 V, high passives |
| tone drift (mV) | -5.6 | slow, 85 C, 1.62 V |
| headroom (mV) | 72.6, replica's gate sink | slow, -40 C, low passives (as at slow_cold) |
| gf at the trough (mV) | -48.8 (missed) | slow, -40 C, low passives |

The headroom bench runs the hand-written netlists whether or not the core is extracted. The first run had 21.3 mV in the OTA's top mirror at slow, 85 C, 1.62 V, and 32.3 and 23.6 mV in the replica's gate sink at fast, -40 C, 1.62 V and at slow, -40 C. The OTA keeps 80.4 mV at worst (top cascode, fast, 85 C) since vbpc comes from a copy of its top branch (next section), and the gate sink as now built 80.3 and 72.6 mV at those two points.

## Noise shape of the model at 85 C

- **Failure.** The first model shaped its noise as white plus 1/f, both passed through the channel's two edges. At fast_hot its density fell 3.6 dB below the .noise result at 20 Hz, and its integrated noise was 473 uVrms against 489 (model bench, core extracted).
- **Cause.** The feedback resistor's noise current flows into Rf in parallel with Cf, so at the output it is flat below fL and falls above it. The high-pass that shapes the amplifier's noise removes it. At 85 C Rf is small, fL is 34 Hz, and this term carries the density at the bottom of the band.
- **Fix.** A third term (NOISE_LOW) low-passed at F_LOW and fitted with the other two by least squares on the relative error, each term kept at zero or above. The worst density error over 20 Hz to 20 kHz is now 0.13 dB or less at the four corners (`make model-check`).

## Curvature of the model away from 0.3 V

- **Failure.** The model's square and cube terms come from the second and third harmonics of the transistors' tone at 0.3 V peak. At slow_cold the transistors gave -64.3, -61.6 and -44.8 dB of THD at 0.1, 0.3 and 0.45 V peak, and the model -71.7, -61.8 and -57.7 dB (`make sweeps`, core extracted).
- **Cause.** Below 0.3 V the second harmonic grows about as the amplitude to the power 1.2, not as its square, because the pseudo-resistor is driven far beyond kT/q already and does not behave as a polynomial. Above 0.3 V at slow_cold the follower's sink reverses at the trough (design review M4, row gf_trough), which adds distortion the model has no term for.
- **Fix.** None in the model. The curvature is fitted at the amplitude that the specification binds, where model and transistors agree within 0.3 dB of THD at every corner, and doc/sweeps.md marks the model's THD at other amplitudes as the model's own.

## Start-up figures and the time step

- **Failure.** With a largest step of 100 us, the startup bench gave 13.3 ms of settling at tt, most of it a +19.6 mV kick of the output at the release of settle_n. The same deck with a 2 us largest step gave -9.3 mV and 0.3 ms.
- **Cause.** Integration error over the release edge at coarse steps. It was not traced further.
- **Fix.** The bench now runs the 32.768 kHz clock through the whole record, whose edges keep every step under 7 us. Start-up figures from the earlier deck are superseded.

## The control block in ngspice

- **Failure.** Under d_cosim with Icarus (simulation="ivlng"), the startup deck's operating point and transient could not both run. With op first, the transient printed "This VVP simulation has already run and can not be reused" and ran with settle_n stuck low. With the transient first, the op's warnings of mismatched co-simulator port counts void the run under signoff.
- **Cause.** Icarus's engine runs once in a process, and ngspice starts every code model afresh for each analysis. Leaving the block out of the op with `.if` was tried, but any `.if` breaks the kit's parameter files (undefined parameter rrdl).
- **Fix.** The startup bench runs the block through d_cosim with Verilator (`make ctrl`, ngspice's vlnggen), which starts afresh for each analysis. A wrapper (benches/megcharge_ctrl_cosim.v) gives it one input vector, because vlnggen reorders ports. The control block's own testbenches and reset test stay in Icarus.

## Clock edges counted twice

- **Failure.** Through d_cosim the block released settle_n after 45 clock edges instead of 66.
- **Cause.** An adc_bridge input between in_low and in_high becomes x, and 0 to x and x to 1 are each a rising edge.
- **Fix.** One threshold at half the supply.

## Verilator and the planted logic fault

- **Failure.** The count fault did not compile, because Verilator treats its width warning as an error, and vlnggen still exits 0 when Verilator fails.
- **Fix.** `-Wno-fatal`, and `make ctrl` removes the old library before the build and checks for the new one after.

## Run time of the startup bench

- **Failure.** About 3 min 50 s a corner with the clock running, against 8 s before.
- **Cause.** Every clock edge is two breakpoints. ngspice restarts at a tenth of the last step inside the edge and at most doubles the step each time, so each half-period costs 16 to 18 points whatever the channel does. A larger trtol changed nothing, and KLU gave about 8%.
- **Fix.** Edges of 50 ns saved about 10%. On the redrawn core the bench took about 10 minutes a corner in the sign-off run, and its planted fault, whose settle_n never rises, 19 minutes for four corners, so the clock now runs for 328 cycles (10 ms, well past the release near 2.1 ms) and then stops. The block's own testbench checks that settle_n stays high after its release. A run at tt took 54 s, with the same release time and settling.

## Headroom of the replica's gate sink at slow_cold

- **Failure.** The headroom row reads 23.6 mV at slow_cold against 50, in XMGN1, the drain-end unit of the replica's gate sink. vgr sits only 107 mV above vss there.
- **Cause.** The replica needs 0.54 V of VSG at 1 pA a unit at slow_cold, and vdiv is 0.648 V at 1.62 V.
- **Tried.** Three changes, each run with the core extracted at the four corners (ac and headroom benches, and for the third the tone, overload, offset, noise, loop and model benches too). A third of the sink current (XMGD m=300) gave 55.7 mV at slow_cold, but out - vcm rose to 21.2 mV at fast_hot. A larger leakage diode in the bias block (135 um^2) brought it to 20.2 mV. With the follower's diode XDG also at 135 um^2 in the drawn core (DRC and LVS clean), out - vcm was 18.3 mV and every row of those benches held at the nominal corners, but 23 of 120 offset mismatch samples at the fast corners left the 20 mV DC window.
- **Outcome.** Not fixed. Lower sink current raises Rf at every temperature, and the hot DC shift grows with it. The design keeps 13.4 mV of hot DC shift and the row stays open.

## Top mirror of the OTA at ss and 85 C

- **Failure.** `make crossings` found 21.3 mV of headroom in the OTA's top mirror at ss, 85 C and 1.62 V, where its VDSAT is 252 mV.
- **Cause.** The mirror's VSD is the VSG of the vbpc line less the VSG of its cascode XMCPR. For both devices to keep 50 mV, it must lie between the mirror's VDSAT plus 50 mV and the mirror's VSG less the cascode's VDSAT and 50 mV. That is 323 to 387 mV at fast_hot and at least 302 mV at ss, 85 C. The old diode XMDPC, a pfet_01v8 fed by an nfet_01v8 on the lvt reference's VGS, gave 376 and 274 mV there, because its VSG rose only 36 mV from ff to ss at 85 C while the cascode's rose 138 mV.
- **Tried.** XMDPC resized (1 by 1.5 um as built): 0.42 by 2 um gave 46.2 mV at ss, 85 C but took XMCPR to 42.3 mV at fast_hot, 0.6 by 1.5 um gave 22.8 mV, and 0.42 by 1.5 um gave 28.7 mV (headroom bench, core extracted). Wider mirror units with the old vbpc (w=1.65 and 2.2) gave the mirror 69 and 95 mV at ss, 85 C, but XMCPR 14 and -16 mV at fast_hot. Other generators of vbpc, each fed by one lvt bias unit (XMSPC as XMSP), were run in the headroom bench on the schematics at the four corners and the six crossings:

| vbpc generator | Least of the mirror and cascode (mV) | Where |
|---|---|---|
| lvt diode, 0.42 by 16 um | 74.1, mirror | ff, 85 C, 1.62 V |
| lvt diode, 0.42 by 18 um | 66.6, cascode | ff, 85 C, 1.98 V |
| lvt diode, 0.42 by 20 um | 46.8, cascode | ff, 85 C, 1.98 V |
| cascode unit under one 0.42 by 16 um device in the linear region | 77.3, cascode | ff, 85 C, 1.98 V |
| the same with 0.42 by 4 or 8 um, or 1 by 8 or 16 um | -21.7 or less, mirror | ff, 85 C, 1.62 V |
| cascode unit under three 1.1 by 10 um mirror units | 45.0, mirror | ff, 85 C, 1.62 V |
| the same with four units | 69.9, cascode | ff, 85 C, 1.98 V |
| the same with five units | 29.3, cascode | ff, 85 C, 1.98 V |
| four units of 1.1 by 9 um | 74.6, mirror | ff, 85 C, 1.62 V |
| four units of 1.1 by 9.4 um | 80.4, cascode | ff, 85 C, 1.98 V |

- **Fix.** vbpc comes from the last of these, a cascode unit XMDPC under four units of the mirror's width (XMTPC1 to XMTPC4) with their gates on vbpc. The mirror keeps 81 to 90 mV at every corner and crossing, and the lvt diode of 0.42 by 16 um, which also held, left it 74 to 118 mV. The mirror itself is unchanged (eight units of 1.1 by 10 um each side). The least headroom of the bench is 72.6 mV (XMGN1 at slow_cold, as before), and the other rows at the four corners moved by 0.004 dB of gain or less, by at most 0.4 dB of supply rejection (39.2 to 39.6 dB at fast_hot) and by 0.13 uW of power at tt (10.95 uW).

## Operating point by transient

- **Failure.** When plain iteration, gmin stepping and source stepping all fail, ngspice 45 takes the operating point from a 10 us transient at fixed sources and reports no error. vcm, inn and gf cannot move in 10 us, so such a run carries levels that the transient started from rather than DC levels, and they can sit inside the DC window.
- **Fix.** Both configurations give `init = ["optran 1 1 1 0 0 0"]` in [spice]. A step of 0 turns the transient off, and the first three flags keep plain iteration, gmin stepping and source stepping on (a 0 in the first flag would skip plain iteration). A failed operating point now ends with "The operating point could not be simulated successfully", which voids the run. tests/cases/optran_fallback.sp shows both behaviours in the test suite. In the schematic runs of the benches at the four corners (startup at tt only) and of the offset and lower-edge mismatch rows, no operating point needed source stepping or the transient, and 516 of 550 needed true gmin stepping after dynamic gmin stepping failed.

## Rf's saturation at low frequency when hot

- **Failure.** A 100 Hz tone at 0.3 V peak gave -36.6 dB of THD at fast_hot on the schematics (-37.9 dB with the core extracted), against -55.7 dB at 1 kHz. The second harmonic led (-37.9 dB), the third followed (-44.2 dB).
- **Cause.** Two effects. The gate-sink diodes raised Rf's current near fivefold at 85 C, so at 100 Hz Rf carried a third of the feedback current, and an Rf half saturates at about 2 kT/q over its resistance. A DC sweep of the element alone at 85 C showed the same shape for 3 units of 0.42/1, 6 of 0.84/1 and 12 of 1.68/1 in series, all flat beyond 0.1 V, because the units of a half share one gate and behave as one long device. More units in series therefore lower the VT spread but not the distortion. The even harmonic came from the leakage of the inn well, which biased the element 13.5 mV off its centre: with that diode removed the second harmonic fell to -67.5 dB and THD to -40.0 dB.
- **Fix.** The saturated current of the element is the lever, since the distortion at 100 Hz follows it almost in proportion (-40.0, -43.7 and -47.8 dB for lower edges of 31.9, 21.9 and 13.7 Hz at fast_hot with the well leakage removed). The design now holds Rf's saturated current near 0.16 to 0.2 pA at every temperature (next notes), and returns the well's leakage through an injector rather than through Rf. On the schematics the 100 Hz tone gives -57.5, -61.2, -54.1 and -56.4 dB at tt, slow_cold, fast_hot and fast_hot_low_supply, and the lower edge lies between 4.3 and 6.6 Hz at every corner and temperature.

## Junctions inside Rf when hot

- **Failure.** With the gate-sink diodes removed and the replica at 0.71 pA a unit, the lower edge still rose from 10.5 Hz at 70 C to 14.7 Hz at 85 C at fast_hot.
- **Cause.** The junctions of the stack's own nodes conduct. At 85 C a contacted pfet_01v8 junction of 0.12 um^2 has a zero-bias conductance near 6e-12 S, as much as a whole half of Rf at these currents, and in the saturated direction the reverse current of the midpoint's junction adds to the channel's. A DC sweep of the element alone at 85 C gave 478 fA of saturated current against 173 fA with every junction area set to zero.
- **Fix.** Each half ends at the midpoint in an lvt unit (0.42/0.5), whose junctions leak a fifth of a standard one and whose channel, far stronger than the standard units', adds no resistance. The replica's 28 drains on vgr leak in step with Rf's junctions, so when hot they take a growing share of the sink current from the replica's channel. With two standard units and the lvt unit a half and the replica at 0.32 pA a unit, the element alone saturates at 159, 162, 173 and 200 fA at -40, 27, 70 and 85 C at ff (161 to 194 fA at ss). A stack of three 0.42/1 units carries 2.6 times the current of one 0.42/3 unit at the same VSG, so the element keeps the replica's unit.

## Leakage of the inn well

- **Failure.** With Rf near 3.8e11 Ohm at 85 C, the inn well's 0.25 pA to the substrate would put the output 70 mV above vcm.
- **Fix.** A pfet_01v8_lvt whose drain, source and gate are all on inn sits in the input pair's well, reverse biased by the pair's VSG. Its junction leakage into inn returns the well's current. The two leakages differ in temperature (the well's rises 6.3 times from 70 to 85 C, the junction's 4.1 times), so the match holds within a few mV only over the hot end: at fast_hot on the schematics out - vcm is -1.3, -5.4 and 3.3 mV at 50, 70 and 85 C with a width of 1.8 um. The cancellation rests on the kit's junction models, which carry no process spread of leakage.

## Kit diodes on a high-impedance node

- **Failure.** The first injector, a sky130_fd_pr__diode_pd2nw_05v5_lvt from inn to the pair's well, put out at a rail. At tt the operating point showed 10.7 nA through the closed settle switches from inn, and on the release of settle_n the output went to 0.03 V within 10 us.
- **Cause.** The kit's diode subcircuits carry a series resistance well under a nanoohm. Currents through such a diode are resolved to about 1.5e-8 A (a 0 V source in series read 0 or 1.49e-8 A at any bias), which on a node of pA currents is a phantom source. With a 0 V source in series the same circuit settled correctly.
- **Fix.** The injector is a MOSFET's junction, which the transistor model evaluates without such a resistance. No kit diode device sits on inn, vcm, gf or the Rf midpoint. The gate-sink diodes, which were on stack nodes of the bias block and of the follower's sink, went with the change of Rf. The benches' well diodes use the kit's parasitic well model, and in these runs out - vcm stayed within 0.1 mV of zero at 27 C, where no leakage acts, so none of them showed a phantom current.

## Headroom of the gate sink, fourth attempt

- **Change.** The replica's sink and the follower's sink are five nfet_01v8 units of 0.42/3 in series instead of ten of 0.42/1.5, from a diode of 100 such units fed through 22 bias units in series. The drain-end unit's source sits at kT/q ln 5 above vss instead of ln 10. The replica's 0.32 pA a unit, chosen for the THD at the hot end, also lowers its VSG by about 30 mV at slow_cold.
- **Outcome.** Met. The headroom bench reads 72.6 mV at slow_cold in XMGN1, the drain-end unit, on the schematics, and 80.3 mV at the ff, 1.62 V, -40 C crossing, where it read 32.3 mV.

## Core redrawn with the input guarded

- **Failure.** The first core left Cf, inn's riser and about 10 um of inn outside the p-tap ring, which reached vss through one contact, and its device rings had metal1 on one side only. vgr, vdiv, sx and settle_n coupled 2.07, 0.65, 0.53 and 0.13 fF into inn, and gf had 4.26 fF to vdiv and 3.66 fF to settle_n.
- **Fix.** A p-tap ring strapped in metal1 on all four sides, and outside it an n-well ring at vdd, enclose the pair, the injector, both halves of Rf, the inner settle switch, Cf, its riser and the whole inn route. Every device ring has metal1 all round, so every line that crosses a ring does so on metal2. vss lines run on both sides of inn's metal2 run, vgr leaves the input half upward to the left spine, sx, settle_n and vdiv leave the inner switch downward to a bundle about 4 um below inn, and gf runs above Cf to the follower outside the guard. The wells of the two halves are drawn by the script and end just above their diffusion, because the generator's well reached under the gate pads and put 0.39 fF from vgr onto inn. The extracted core couples 0.25 fF from vgr into inn (most of it the input half's own gate over its well), 0.06 fF from sx, 0.05 fF from settle_n, 0.06 fF from vdd and 0.03 fF from vdiv. The drawn inn well is 4.0 um^2 with 11.2 um of edge, against 12.5 um^2 and 15.6 um before.
- **Smaller faults met on the way.** The generator's contacts on all four ring sides met at the corners (mcon.2, m1.1), so the generator draws them on two sides and the script the rest. The second standard unit and the lvt unit of each half had half-overlapping end contacts at the LVTN spacing, so the lvt unit's contacts moved out to coincide. Cc was too close to gf's via stack (capm.11) and moved 0.8 um down.

## Injector area in the extraction

- **Failure.** On the first extracted core out - vcm read -80.9 mV at fast_hot and 85 C, against +1.3 mV on the hand-written netlist.
- **Cause.** The injector had drain and source on inn. Magic gave its source the whole p+ area of inn (its own two diffusions, XRA1's source and XSF1's drain, as=0.77 um^2 against 0.26), all of it reverse biased into the pair's well.
- **Fix.** The injector's source is a node of its own with no other connection. Its junction current reaches inn through the channel, which sits at zero VSG, so the injected current is the same. The extraction then gives each terminal its own area, and out - vcm on the extracted core lies within 3.7 mV of zero at every corner from -40 to 85 C.

## Probes of the gate line

- **Failure.** The tone bench probed v(xdut.xcore.xfb.gf), which the extracted core does not have (the net is xcore's xfb_gf). signoff passed that probe on as written. Its help describes probes of the form v(xdut.x1.n), and here the drawn core sits one level further down, inside the top cell.
- **Fix.** gf is a port of the core, left open in the top cell, and the benches probe v(xdut.gf) on either netlist.

## Rf at the hot end, drawn

- **Failure.** On the extracted core the 100 Hz tone gives -48.1 dB of THD at fast_hot, against -54.1 dB on the hand-written netlist with the first junction areas. The lower edge at 85 C is 8.4 Hz against 6.5 Hz.
- **Cause.** The drawn diffusion between the second standard unit of each half and its lvt unit is 0.415 um long, the LVTN rule's least spacing from a standard gate, and the midpoint's contacted diffusion 0.174 um^2. Alone at ff and 85 C the element then saturates at 254 fA, against 201 fA with the diffusions of a standard stack. The junctions set a floor near 200 fA at 85 C whatever the channel carries (202 fA with a 1 pA sink).
- **Tried.** A lower sink current (XMGD of 130 and 170 units) gave -48.6 and -49.3 dB at fast_hot, with the lower edge at tt down to 3.8 and 3.0 Hz. A larger share of the replica's current taken by extra drain on vgr gave 227 fA at 85 C with 8 um of drain (element alone).
- **Outcome.** Not fixed by these attempts, and the cause given above is not the one that acts. Halving the midpoint's junctions in a scratch run moved the THD by 0.3 dB. The next note gives the cause and the fix.

## Follower drawn as the replica

- **Failure.** The 100 Hz tone at 0.3 V peak gave -48.1 dB of THD at fast_hot on the extracted core, with the second harmonic leading at -50.4 dB.
- **Cause.** The drawn follower was two cells of 14 fingers with shared diffusions, so the extraction put 1.71 um^2 and 8.1 um of junction edge (gate edge excluded) on gf, against 3.36 um^2 and 28 um on vgr from the replica's 28 isolated units. LVS does not compare junction areas. At 85 C the drains on vgr take a large share of the replica's sink current, and the follower's drains took far less of its own, so the output half of Rf ran at a higher VSG than the input half and saturated at about twice the current.
- **Fix.** Each of the follower's 28 units is drawn with its own drain and source (the generator's doverlap 0), and every unit extracts at 0.1218 um^2 and 1.42 um a side, the replica's unit. gf carries 3.41 um^2 and 28.0 um, and fb_out the same. The capacitance between inn and fb_out did not move (4.70 fF), so Cf stays at 6.75 um. gf's capacitance to vss rose from 9.5 to 10.8 fF.
- **Outcome.** The 100 Hz THD on the extracted core (`signoff sim` of the tone bench at tone_hz=100, one corner a run) is -54.8, -60.2, -52.0 and -54.5 dB at tt, slow_cold, fast_hot and fast_hot_low_supply. At fast_hot the second harmonic fell to -57.8 dB, and the third (-53.8 dB), from the symmetric saturation of Rf, now leads. The lower edge at 85 C fell from 8.3 to 7.2 Hz at fast_hot.

## Output cascode at the trough at 1.62 V

- **Failure.** A 5 kHz tone at 0.3 V peak gave -47.3 dB of THD at fast_hot_low_supply on the extracted core (second harmonic -49.8 dB, third -52.7 dB), where the 1 kHz tone gives -57 dB. The error of the output against a fitted sine was largest at the trough.
- **Cause.** At 1.62 V the trough is 0.35 V, and the fold sat at 0.178 V, leaving the NMOS output cascode about 0.17 V of VDS. At 85 C that is under six thermal voltages, and the cascode is near the edge of saturation in weak inversion. At 5 kHz the loop gain is about 17, a fifth of its 1 kHz value, so the curvature at the trough shows. Scratch runs of the tone deck at fast_hot_low_supply with the core extracted and the plate fixed gave these THD figures:

  | Change | THD at 5 kHz (dB) |
  |---|---|
  | none | -47.3 |
  | vbnc 10, 20, 30 and 45 mV lower | -48.5, -49.5, -50.6, -51.9 |
  | vbpc 30 mV higher (PMOS cascode) | -47.3 |
  | supply at 1.70 V | -51.5 |
  | 27 C | -50.4 |
  | divider at 0.44 VDD | -52.2 |

  The PMOS side plays no part, and each 10 mV given to the NMOS cascode gains about 1 dB.
- **Fix.** The fold is lowered by about 40 mV, to 0.14 V, by widening the standard-VT diode XMDNC from 1.68 to 3.25 um. Because its shift follows the thermal voltage, it tracks the cascode's need over temperature. The fold sinks, and the bias unit XMDN that they mirror, are widened from 2 to 8 um at the same length, so that their VDSAT falls from 100 to 64 mV at 85 C and the headroom row still holds (76 mV at fast_hot_low_supply, 72.6 mV at worst in the gate sink at slow_cold, schematics).
- **Smaller fault met on the way.** With 4 um sinks and a 3.5 um diode, the open-loop gain of the core fell to 68.7 dB at fast_hot_low_supply (limit 70), because the sinks nearer the edge of saturation have more drain conductance and the NMOS side sets the output resistance (1.5e8 against 7.3e8 Ohm for the PMOS side at fast_hot_low_supply). Wider sinks keep more VDS over VDSAT. On the extracted core, with `signoff run signoff/megcharge_core.toml` and the 5 kHz tone at fast_hot_low_supply and at tt, 1.62 V, 85 C:

  | XMDNC, sink width (um) | Open-loop gain, worst (dB) | THD fhls (dB) | THD tt, 1.62 V, 85 C (dB) |
  |---|---|---|---|
  | 3.5, 4 | 68.7 | -52.7 | -51.8 |
  | 3.5, 8 | 70.5 | -52.8 | -52.0 |
  | 3.5, 12 | 70.5 | -52.8 | -52.0 |
  | 3.25, 10 | 70.8 | -52.3 | -51.5 |
  | 3.25, 8 | 70.7 | -52.3 | -51.5 |
  | 3, 8 | 71.0 | -51.8 | -50.9 |
  | 2.5, 8 at l = 20 | 71.4 | -50.5 | -49.6 |

  3.25 and 8 um is kept. The output noise on the schematics at fast_hot moved from 512.6 to 509.1 uVrms with 4 um sinks.


## Datasheet lookups by text

- **Failure.** `make datasheet` in a clean clone stopped with "bias_sweep row lower_edge has no value at fast_hot ibias=90n temp=70".
- **Cause.** signoff writes a setting given with `--at` as a parsed number (temp=70.0), and a row's own `at` as the configuration writes it (temp=70). The generator compared places as text.
- **Fix.** Places are split into settings and compared as numbers, with SPICE suffixes, where both sides are numbers. A place with no value, or with two, stops the generator. CI builds the datasheet from its own runs into build/, so a lookup that breaks fails there.

## Tone runs of the sweeps

- **Failure.** `make sweeps` ran the tone bench six times at slow_cold instead of three.
- **Cause.** `signoff sim` also runs each row's own `at`, and thd_100hz added a 100 Hz run at each amplitude. The sweeps took every run in the folder, so those runs would have entered the 1 kHz table.
- **Fix.** The sweep passes `--at tone_hz=1k`, and tools/sweeps.tcl refuses two runs at one amplitude.

## Level under a tone

- **Failure.** The drift row multiplied the slope of the cycle means by the small-signal time constant from .ac (19 ms at fast_hot) and ignored the shift reached before its record, while under a 0.3 V tone the saturated Rf settles with about 111 ms at fast_hot and 100 Hz. The row read -2.7 mV where the level settled 50.9 mV below the operating point (drift bench, before the follower was redrawn).
- **Fix.** The drift bench switches a cosine at 0.3 V peak output on at the operating point and records 3 s at 32 points a cycle. The cycle means after the first are fitted with one exponential approach, and the run gives no figure unless the record holds five fitted time constants. The row is the last cycle mean less the operating point, at 100 Hz and 1 kHz. A 0.6 s record was too short outside fast_hot (2.2 time constants at slow_cold and 100 Hz, 1.5 at 1 kHz), and 0.44 s at slow_cold and 1 kHz is the longest time constant met, so the record is 3 s.
- **Cause of the walk.** With the follower's shared diffusions the output half of Rf saturated at about twice the input half's current, and the tone rectified: -50.9 mV at fast_hot and -52.1 mV at fast_hot_low_supply at 100 Hz. With the follower drawn as the replica the same runs read -2.2 and -1.9 mV.

## Solver tolerance of the drift bench

- **Failure.** At fast_hot and 1 kHz the last cycle mean after 0.6 s read 769.7, 767.8, 768.8, 769.8 and 771.0 mV at 32, 64, 96, 128 and 256 points a cycle at ngspice's default reltol of 1e-3.
- **Cause.** The level moves with a mean current of femtoamperes while Cf carries up to 190 nA of tone, so the residuals that the Newton iterations leave at 1e-3 add up. Tightening abstol and chgtol alone did not help, and 1e-4 was not enough.
- **Fix.** The drift deck sets reltol to 1e-5, where 32 to 128 points a cycle agree within 0.02 mV (777.12 to 777.14 mV), and 1e-6 gives 777.15 mV. At 100 Hz, 32 points a cycle come within 0.14 mV of 64 and 0.10 mV of 128. The tone bench keeps the default, and its THD was not checked against this error.

## DC level held by a servo

The injector is gone. A slow servo of out - vdiv (which vcm equals at DC) returns inn's current through a standard-VT PMOS whose drain is on inn, so no DC level rests on two unlike leakages cancelling. The reasons behind each part:

- **Output device.** A device with a conductance on inn far below Rf's must show inn a saturated drain or a reverse-biased junction, so its diffusion sits in a well above inn or in the substrate, and it leaks when hot. At ff and 85 C (one op run of lone devices) a standard pfet_01v8 drain leaks 0.19 pA an um of sidewall, an lvt one 0.034 pA an um, and an nfet_01v8 0.42/4 at VGS = 0 conducts 1.2 pA. A PMOS can feed inn only through its drain, and no NMOS junction may sit on inn. An lvt output cannot be turned off (217 pA at VSG = 0 for 0.42/4 at ff, 85 C), so XSO is a standard pfet_01v8 of two 0.42/4 fingers on one drain, 0.58 um of sidewall, 0.158 pA at fast_hot. Its conductance on inn is its output conductance in saturation.
- **Sink.** XSO can only add current, and with its drain doubled it adds more than half the inn well leaks. XSK, a pfet_01v8 in the inn well with its drain at vss, draws 0.27 pA at fast_hot from the same junction model as XSO's drain, so the current that the servo must return stays positive with each leakage at half and twice: 0.43 pA nominal at fast_hot with the drawn inn well (0.319 pA), from about 0.27 pA (XSO's drain doubled) to 0.75 pA (the well doubled).
- **Converter.** The integrator node srv drives an lvt NMOS with four lvt diodes under it, whose current a divider of equal units (20 against XSO's 2, 0.42/4 each) brings down to XSO. The stack spreads a decade of current over about five times the voltage of one device, so the loop gain, which follows the servo's current, varies less, and the integrator can run at five times the transconductance for one loop gain.
- **Integrator.** An lvt PMOS pair, well on vdd, with a 15 pA tail from vsink units and 40 pF of MIM on srv, crosses 0 dB near 0.5 Hz at rest when hot. servo_fast adds five units to the tail (16 times the rate) for 2048 clock cycles after settle_n rises, so the level that the release leaves is returned within the start-up row. At rest the fast loop keeps 48 deg (fast_hot, servo bench, extracted core). Under a 0.3 V tone Rf's large-signal conductance falls, but the saturated pair's gain falls about as much, and the margin under a 100 Hz tone is 64 deg at fast_hot.
- **Start level.** A 4 pF MIM from srv to vdd lifts srv to about 9% of the supply as it ramps, near what the servo returns when hot at the fast corner, and the converter's off current at that level falls with temperature much as the leakage does.
- **Reference.** The pair compares out with the divider tap rather than with vcm, because a gate on vcm ties the 10 pF filter node to the pair's tail and body, and vcm reaches out with a gain of 31. The tap's 1.1 MOhm shunts that coupling at audio.

## Divider ratio in weak inversion

- **Failure.** The first divider, units of 4.2/1 against an output of 0.42/16, gave the output 12 to 33 times more current than the ratio of widths said, and the servo's floor sat above what inn needed.
- **Cause.** Narrow-width and length effects in weak inversion, where 0.1 V of threshold is a factor of 10 in current.
- **Fix.** The divider is made of the output's own finger (0.42/4), 20 against 2, and the ratio held within a few percent at fast_hot.

## A latched operating point

- **Failure.** With the servo's floor above the need, the operating point at fast_hot put out at the low rail, the servo at its floor, and vdiv and vcm 117 to 131 mV low.
- **Cause.** With out near 0.05 V the outer settle switch's junction on sx, in the fb_out well, is forward biased. The clamp ties sx to vdiv, so about 100 nA leaves the divider, vcm follows it down below inn, and the OTA holds out at the rail. The state is self-consistent.
- **Fix.** The servo's floor is below the least current that inn needs, so the state has no servo current to hold it, and no operating point since has landed there. The offset and leakage rows check every sample's level.

## Servo's reference and the pair's tail

- **Failure.** With the pair's gate on vcm and its well on the tail, vcm rose 0.3 mV in the first 0.3 ms after the release at tt, and out ramped at 30 V/s.
- **Cause.** The 15 pA tail charged the pair's tail node for milliseconds after power-up, and the gate's capacitance to the tail and well dragged vcm with it.
- **Fix.** The reference is the divider tap, and the pair's well is on vdd.

## Start-up of the servo

- **Failure.** Started from srv = 0, the servo let the walk after the release saturate Rf, and the loop, a double integrator while Rf is saturated, rang between +175 and -158 mV at fast_hot.
- **Cause.** With an exponential converter the servo covers a decade of current at the rate that the Rf-Cf pole allows, about 30 ms a decade at 45 deg.
- **Fix.** The start level from the supply ramp, the fast rate for a fixed count, and a converter softened by the stack. The start-up row reads 30.5 ms at fast_hot on the extracted core with eight fast units, and 42.7 ms at fast_hot and 73.5 ms at fast_hot_low_supply with the five that the fast margin allows (startup bench, one corner a run). At tt and slow_cold, where the servo returns almost nothing, it reads 0.3 ms. Those runs started srv and vsv at their starting points rather than at 0 V (see "Start-up bench started from the starting points"); from 0 V the row reads 1.42, 2.8, 39.0 and 70.7 ms at tt, slow_cold, fast_hot and fast_hot_low_supply (clean-clone CI run of commit 48f20ab).

## Time step of the start-up record

- **Failure.** Scratch start-up runs with servo_fast from a PWL source and a 100 or 20 us largest step showed kicks of -60 to +136 mV at the release, which 1 to 5 us steps did not show (-3.4 mV at tt).
- **Cause.** The step control, with the servo's pA currents on 40 pF, lets large errors pass at the release edge.
- **Fix.** None needed in the start-up bench, whose clock runs through the fast window and keeps the steps near 15 us; its figures agree with the fine-step scratch runs within a few mV.

## Level under a tone with the servo

- **Failure.** With the servo, the level under a 0.3 V tone at 100 Hz settles 21.3 mV above the operating point at fast_hot (schematic), against -2.2 mV with the injector.
- **Cause.** The slow pair and its mirror cannot follow the tone's troughs at 15 pA, so the pair's mean current is zero with out's mean above the tap. With servo_fast held high the same run moved less than 2 mV.
- **Tried.** The pair's well moved from the tail to vdd (21.3 mV), then the mirror shrunk from 2/8 to 1/4 (15.7 mV, offset sigma 3.6 mV over 10 samples at fast_hot).
- **Outcome.** Within the 30 mV row. In the clean-clone CI run of commit 48f20ab (extracted core) tone_drift at 100 Hz reads +18.5 mV at fast_hot and +19.5 mV at fast_hot_low_supply, and +23.3 mV at worst with a leakage at half or twice (inn well doubled, fast_hot_low_supply). A mirror of two stacked long units, which the servo's reader tried on an earlier commit (+1.8 and +2.1 mV, offset sigma 4.0 mV), was not tried on this design.

## Fast margin of the servo

- **Failure.** With the drawn inn well (0.319 pA at fast_hot, twice the old) and eight fast units, the servo's margin at rest with servo_fast high was 40.0 deg at fast_hot.
- **Fix.** Five fast units: 48.2 deg at fast_hot and 49.1 deg at fast_hot_low_supply (servo bench with fast = 1, extracted core).

## Servo output and sink drawn on inn

- **Placement.** The servo output and sink sit in one row just below the inn line, inside the guard and right of the inner switch. The sink needs an inn well of its own, because the input half's well is 4.78 um wide between the pair's well and the output half's well and the sink's needs 4.94 um.
- **Cost.** The drawn inn well is now 8.59 um^2 with 23.8 um of edge, against 4.0 um^2 and 11.2 um before, and leaks 0.319 pA at fast_hot, which the servo returns.
- **Coupling.** Onto inn the extracted core has 0.17 fF from vsv, 0.13 fF from vdd, 0.07 fF from settle_n and 0.05 fF from vdiv. inn to fb_out is 4.8 fF, and the tt gain on the extracted core is 19.88 dB, so Cf stays at 6.75 um.
- **Failures met.** The output's well tap brought a 0.53 by 0.78 um well past the generator's (nwell.1), so the tap's well is drawn to the device well's full height. The p-tap ring's right side followed Cf alone and, with the planted small Cf, moved onto the output's well tap, so the ring sits at the larger of 1 um past Cf and 0.87 um past the output's well.

## Unknown outputs in Icarus

- **Failure.** The reset test counted every sample unknown once servo_fast joined the outputs.
- **Cause.** In Icarus 13.0 `$isunknown` of a concatenation is always 1.
- **Fix.** One `$isunknown` an output.

## False operating points under mismatch

- **Failure.** With every leakage on inn doubled, one of 30 mismatch samples at fast_hot (a different one after each change of the servo) gave out - vcm near 80 mV with vdiv, vcm, inn and out all above the supply (vdiv 2.17 V), and the row had no figure.
- **Cause.** Under the sign-off's HSPICE compatibility mode the first Newton iteration fails from the nodesets, and dynamic gmin stepping ends on a point where the res_xhigh_po divider sits above the supply. The same deck run without that mode found the true point. Tighter abstol alone (1e-14 to 1e-16) did not help. Source stepping alone finds the true point there, but fails the operating point at slow_cold.
- **Fix.** Operating points run at abstol 1e-15 and vntol 1e-9, because the servo's DC loop sets out from pA currents and the default tolerances left its level a few mV from the tight solution (4.4 against 7.3 mV for one sample). The ac and offset decks check the divider tap after the operating point and, if it is more than 0.1 V off, solve again with source stepping alone. The DC window in the post still fails a level that stays off. In the offset run at fast_hot with every leakage doubled one sample of 30 took the second solve, and all 30 gave a level (3.75 mV sigma). The tone runs at tt took 134 s against 122 s at the default tolerances, with the same THD.

## Sign of the servo's leakage copy

- **Failure.** The reader of the servo found that the bench-side copy of the servo output's drain took current from inn when scaled above one, so the rows at twice that leakage tested the wrong direction.
- **Cause.** The bench-side copy's current source was reversed. The copy's drain current leaves the copy node, so the controlled source must take (scale - 1) times that current out of ground and into inn; it did the opposite.
- **Fix.** The source's nodes swapped. With the sign corrected, out - vcm reads -1.74 to +2.90 mV at fast_hot and fast_hot_low_supply with that leakage at half and twice (ac bench, one run each, extracted core), and the combination of the servo's leakage at twice with the sink's and the well's at half reads -17.3 mV at fast_hot.

## Level under a tone with two modes

- **Failure.** With the servo, 7 of 24 drift runs at fast_hot and fast_hot_low_supply with a leakage at half or twice gave no figure: at 1 kHz the record of 3 s held 3.2 to 4.9 fitted time constants, and at 100 Hz with two leakages off their value the cycle means followed no one exponential (1.1 to 1.5 mV rms about a fit that moved 10 to 28 mV).
- **Cause.** The level now moves in two modes: the Rf-Cf pole's approach of about 0.1 to 0.3 s, and the servo's return, which at 100 Hz overshoots by a few mV and at 1 kHz is still under way at the end of the record (0.07 mV in the last 0.1 s at fast_hot_low_supply).
- **Fix.** A level that one exponential does not follow over the whole record is read from the record's last third: settled if those cycle means span less than 0.1 mV or hold five time constants of a fit to them, and still moving otherwise, if the record holds at least two. A level still moving counts at the farther from the operating point of its last cycle mean and that fit's final level, and the post prints what is left. In the same runs every case now gives a figure, from +0.48 to +23.96 mV, with 0.17 to 0.53 mV left at 1 kHz. `make drift-record` runs the record for 10 s: at 1 kHz it settles at +16.48 mV at fast_hot and +17.86 mV at fast_hot_low_supply, where the 3 s record's fitted final level gives +16.49 and +17.87 mV (nominal leakage, extracted core, one run each).

## Drift deck at a combined leakage

- **Failure.** At fast_hot with the servo's leakage at twice and the inn well's at half, the drift deck's operating point passed, and the transient's own operating point, solved at reltol 1e-5, failed in gmin and source stepping.
- **Outcome.** Not fixed. No row runs that combination, and the ac deck's source-stepping retry was not added to the drift deck's transient.

## Phase margin beyond one turn

- **Failure.** A loop probe at the first cut of the servo read a margin of 445.9 deg.
- **Cause.** The unwrapped phase of the loop gain may gain whole turns before the crossing, and the margin was 180 deg plus that phase.
- **Fix.** The margin is given in (-180, 180], with a test of a loop that gains a turn before its crossing.

## Start-up bench started from the starting points

- **Failure.** In the clean-clone sign-off of the servo's first drawn landing, the start-up run at slow_cold gave no figure: the output walked 22 mV below its operating point in the first 90 ms after the release and was still 21 mV off at the end of the 150 ms record. fast_hot and fast_hot_low_supply read 62.6 and 82.7 ms.
- **Cause.** With uic, ngspice starts every node that has a .nodeset at that value. The fixture's starting points for the operating-point search put inn, out, vcm and vdiv at 0.4 VDD and srv and vsv at 0.15 V and VDD - 0.25 V at t = 0, with the supply still at 0 V. The supply ramp then lifted vsv, a high-impedance node at -40 C, 0.46 V above the supply, where the output device's drain conducted into inn for the whole record. Every start-up run since the starting points were added began that way.
- **Fix.** The start-up bench sets .ic of 0 V on every node that has a starting point. From a true 0 V start the start-up row reads 1.42, 2.8, 39.0 and 70.7 ms at tt, slow_cold, fast_hot and fast_hot_low_supply (one scratch run each of the sign-off's decks, extracted core).

## Drift record at slow_cold

- **Failure.** In the same sign-off both drift runs at slow_cold gave no figure: the transient's own operating point failed in gmin and source stepping, while the deck's first operating point, at the default reltol, converged.
- **Tried.** Scratch runs of the 100 Hz deck at slow_cold. The transient's operating point failed at reltol 3e-5 and 1e-5 with each of: abstol 1e-12 and vntol 1e-6; gmin 1e-15 from the start; 1000 and 3000 DC iterations; 200 gmin and source steps; pivtol 1e-22; rshunt 1e16; starting points at the cold operating point (srv 0.344 V, vsv 1.308 V). The transient fallback of the operating point landed at 0.07 V on out, which the post refused. Stopping the record after 1 ms at the default and resuming at 1e-5 did not change the tolerance (18.35 mV at fast_hot against 18.33 at the default and 18.50 at 1e-5).
- **Fix.** Below 0 C the drift deck runs the record at reltol 1e-4, where the transient's operating point converges, and the post prints the reltol that the record used. A retry after a failed transient would leave ngspice's error in the log, which voids the run. The post still requires the record to start at the deck's operating point. At 1e-4 the slow_cold record gives +10.25 mV at 100 Hz and -4.45 mV at 1 kHz (scratch runs of the sign-off's decks, extracted core), against +10.3 and -4.0 mV at 1e-5 in the last sign-off that ran slow_cold before the servo.
