Design review
=============

The plan was reviewed twice before design work by readers who had no part in it. Each case below held for the plan as it was then. The table gives the failing case, its severity, what the design does about it and the test or run that covers it now. Runs named here are ``signoff run signoff/megcharge.toml`` with the core (OTA and feedback network) extracted from its layout and the bias and reference as schematics, unless stated otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - A pfet_01v8 input pair needs 0.93 to 1.11 V of VSG at slow_cold against 0.97 V of room above vcm, so the tail has no headroom.
     - serious
     - The pair is pfet_01v8_lvt in its own well. No bias branch stacks two PMOS diodes.
     - Every slow_cold and fast_hot_low_supply row, and the headroom row: the OTA has 85.7 mV at tt and 60.1 mV at fast_hot_low_supply at worst. The row misses at slow_cold in the bias block's gate sink (case L4).
   * - R2
     - Zero-VGS pseudo-resistors near 3e16 Ohm let gmin and leakage set out and vcm.
     - serious
     - Both pseudo-resistors are replica-biased stacks of one unit, and gmin is 1e-18 S. Every junction on inn, vcm and the stacks sits in a well at the level of its node, because at 85 C one 0.12 um^2 junction leaks about 0.3 pA.
     - Rows dc_out, dc_vcm and gmin_shift at every corner. The post of every bench gives no figure outside 20 mV and 10 mV.
   * - R3
     - From a 0 V supply, vcm and inn settle in seconds hot and hours cold, and a startup row on the bias lines alone passed with out at a rail.
     - serious
     - settle_n (active low) closes lvt switches across Rf and Rref during power-up.
     - startup row on vcm, out and every bias line at every corner, with the control block in the loop (8.0 ms at fast_hot_low_supply on the extracted core), and startup_gain after the release (case M1).
   * - R4
     - A fixed 30 mV plate tone misses 0.3 V peak output by up to 15% at the capacitor corners.
     - serious
     - The tone bench sets the plate amplitude from its own .ac gain.
     - The tone post gives no gain or THD outside 0.300 V +-1% (tests: post_tone cases).
   * - R5
     - A core cell that joins ota_out and fb_out leaves the Tian probe nowhere to go.
     - serious
     - The feedback block keeps fb_out as its own port, joined to ota_out in the top cell. The loop bench breaks the joint.
     - stability row at every corner on the extracted core (85.0 deg worst). The loop bench breaks the joint between the core's ota_out and fb_out ports, and its post prints the gain error that the loop gain predicts at 1 kHz (-0.07 dB worst).
   * - R6
     - Well diodes in the schematic fail LVS, and leaving them out loses the hot leakage.
     - serious
     - Well diodes and wire loads live in benches/parasitics.spice, included by the benches only.
     - LVS of the core in ``signoff run signoff/megcharge_core.toml``. dc_out at fast_hot_low_supply (13.4 mV, most of it the inn well's leakage).
   * - R7
     - make sim with CORNER, VDD and TEMP alone cannot reach the specification's capacitor corners.
     - serious
     - make sim takes RES and CAP, with defaults from the specification's corner of the process, and refuses values outside the ranges.
     - tests/make_sim.test.tcl checks the command that ``make -n sim`` gives for every corner and the refusal of each RES and CAP pair without a corner. The ac post prints cf_ff, the sensor's 1 pF over the mid-band gain: 101.2 fF at tt, 115.1 at slow_cold, 88.4 at fast_hot and 115.1 at fast_hot_low_supply on the extracted core (``signoff run`` of the ac bench, loop-gain error of about 1% included).
   * - R8
     - The MIM spread puts the high-C corners 0.17 dB from the gain limit, with no budget for loop gain.
     - minor
     - The budget asks 70 dB or more of open-loop gain. Cf is a 6.74 um square, re-centred after extraction.
     - gain row (18.78 dB worst). The core's own row on its open-loop gain at 10 Hz (``signoff run signoff/megcharge_core.toml``): 71.8 dB at worst, slow_cold.
   * - R9
     - An lvt pair gives about 20 uS at 85 C, fH near 37 kHz and about 330 uV of thermal noise.
     - minor
     - Tail at 2.5 uA.
     - upper_edge (42.6 kHz at fast_hot) and noise (489 uVrms at fast_hot).
   * - R10
     - A 0.35 um res_xhigh_po divider gives 3.1 mV of vcm mismatch.
     - minor
     - The divider uses 1.41 um segments.
     - offset_sigma (2.05 mV at tt, 2.45 mV at worst, 30 samples at every corner).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - S1
     - With static gates, the pseudo-resistor conducts exponentially when the output is its source and saturates otherwise, so each cycle leaves charge on inn and a short tone record hides the drift into clipping.
     - serious
     - The output half of Rf takes its gates from a follower one VSG below the output, with its well on the output, so it saturates in both directions.
     - tone_drift row (within 30 mV, 2.4 mV worst), from the cycle means over 30 ms and the time constant of the lower edge. Planted fault static_rf_gates, drawn in the schematic and the layout script, fails the thd row (-40.5 dB at tt, and no valid tone at the other corners).
   * - S2
     - After a knock of three times full scale, a pseudo-resistor with a static gate empties Cf at the rail and then needs about 30 s to refill it, with nothing to trigger settling.
     - serious
     - Rf saturates at the rail as well, so a 5 ms knock moves little charge, and a clamp keeps the open settle switch from leaking into inn while the output sits at a rail. settle_n remains the trigger at power-up.
     - overload_recovery row at every corner with knocks of both signs (11.0 ms worst, at tt).
   * - S3
     - A replica that fixes the element current makes Rf proportional to absolute temperature, so the lower edge is highest when cold, where no row looks.
     - moderate
     - The replica current leaves fL near 8 to 13 Hz from -40 to 27 C. Above that the leakage diodes of the gate sinks lower Rf on purpose.
     - The locked lower_edge row now runs at -40, 27 and 70 C for every corner (18.8 Hz worst, fast_hot at 70 C), and lower_edge_mismatch at fast_hot and -40 C (17.1 Hz).
   * - S4
     - Pulling pfet_01v8 gates to vss leaves 0.648 V of VSG at 1.62 V, far below threshold at slow_cold, so the 10 pF reference needs seconds to charge.
     - serious
     - The settle switches are pfet_01v8_lvt, which conduct with their gate at vss at slow_cold.
     - startup row at slow_cold (0.38 ms on the extracted core with the control block in the loop; the 25.9 ms of the earlier deck came from its 100 us largest time step, see the design notes).


Review of the first landing
---------------------------

The landed first cut was run again over mismatch at every corner and read block by block, and one more reader took the revised plan and the landed netlists. Figures below are from ``signoff run signoff/megcharge.toml`` with the extracted core, unless a single bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - L1
     - Output offset sigma was 7.0 mV at fast_hot and 7.7 mV at fast_hot_low_supply against 5 mV, because the junctions of the input half of Rf conducted from inn to its well on vdiv and multiplied the OTA's offset by nearly four.
     - serious
     - The input half of Rf has its own well on inn, so no junction of the stack conducts from inn to a fixed node (multiplier 1.03 at fast_hot). The well's leakage to the substrate is met by a diode in each gate sink that lets Rf fall when hot (design notes).
     - offset_sigma at all four corners: 2.05, 2.07, 2.45 and 2.45 mV. dc_out at every corner (13.4 mV worst).
   * - L2
     - Under mismatch, gmin stepping settled on vcm near 19 V at fast_hot and stopped with a range error at slow_cold.
     - serious
     - Every deck that includes the channel fixture starts its operating-point search with a .nodeset at 0.4 VDD on inn, out, vcm and vdiv. The DC window of the post procedures stays.
     - offset_sigma and lower_edge_mismatch: every sample at every corner gave a value.
   * - L3
     - At fast_hot and -40 C, f_low over 30 samples reached 20.06 Hz as mean plus three sigma.
     - serious
     - The inn well removed the junction currents that moved each sample's DC level, and the spread fell with it. No other change was needed.
     - lower_edge_mismatch row, 30 samples, 3sigma, fast_hot at -40 C: 17.1 Hz. The project row lower_edge_cold went, because the locked lower_edge covers -40, 27 and 70 C.
   * - L4
     - The crossings of the ranges were never run, and VDS - VDSAT was printed only in design decks.
     - moderate
     - The headroom bench prints the least VDS - VDSAT of the OTA and bias with the output held at vcm - 0.3 V and vcm + 0.3 V. ``make crossings`` runs the shortest bench of each block at six crossings, recorded in the design notes.
     - headroom row (50 mV) at every corner: the OTA has 60 mV or more at the sign-off corners, but the drain-end unit of the replica's gate sink has 23.6 mV at slow_cold, where vgr sits 107 mV above vss. The row is open in the pending list, as are the top mirror at slow process and 85 C (21.3 mV) and the gate sink at fast process and -40 C (32.3 mV) from the crossings.
   * - L5
     - Without a settle pulse vcm reaches its level through Rref only, and no run gave the shortest hold that works.
     - moderate
     - settle_n is held for the control block's count, and the ports tables give that hold.
     - The control block's hold (66 clock edges after rst_n rises, 2.01 ms) meets the startup row at the four sign-off corners. A release 0.16 ms after the start of a 100 us ramp fails it at slow_cold, fast_hot and fast_hot_low_supply. Never asserted, vcm needed 3.3 to 7.0 s (schematic core of an earlier design). Both are in the README's port section.
   * - L6
     - make sim ran through a 596-line runner of its own with a TOML parser.
     - moderate
     - make sim maps CORNER, RES and CAP to a corner of the configuration and calls ``signoff sim`` with VDD and TEMP as --at values.
     - tests/make_sim.test.tcl: the exact command for each good point, with VDD and TEMP in both orders, and refusals of an unknown process, a RES and CAP pair without a corner, an unknown bench, a supply or temperature just outside the range and a garbled number, with no command run.
   * - M1
     - A settle_n stuck low passes the startup row, because every DC node already sits at its operating point in settle mode.
     - serious
     - The startup bench steps the plate by 10 mV after the settle record and prints the gain of the output step.
     - startup_gain row at every corner (18.77 to 21.06 dB). A run with settle_n held low through the record gave -74.6 dB. The model holds its output at vcm while settle_n is low, and the control block's testbench stops the clock mid-count and checks that settle_n and the model's output stay put. Planted fault ctrl_count_never_ends (a count that never reaches its end) fails the testbench with 5 failed checks, and the startup_gain row with the block in the startup bench (-123 dB at tt in a run outside CI).
   * - M2
     - The project's copy of the limits file held the offset row at typical only.
     - serious
     - The lock was copied again, and ``signoff run`` compares it.
     - lock check of every CI run.
   * - M3
     - Rf's own source junction on inn alone gives g Rf above one at fast_hot, so smaller junctions cannot close L1.
     - moderate
     - The fix of L1 removes the conductance to a fixed node rather than shrinking it.
     - offset_sigma at fast_hot (2.45 mV).
   * - M4
     - At slow_cold the output half's gates rest 0.54 V below the output, so at the trough of a 0.3 V tone gf would need -0.19 V and the follower's sink reverses.
     - moderate
     - Not fixed. An lvt output half and follower would sit only 0.2 V below the output when cold, but at 85 C their VSG fell to zero and f_low rose to 64 Hz. A pfet_01v8 unit needs 0.54 V at 1 pA at slow_cold. At the trough the output half is not the half of Rf that limits the current, so the clamp costs little.
     - gf_trough row (at least 0 mV): -39.6 mV at slow_cold, open in the pending list. The tone bench at slow_cold on the extracted core (``make sweeps``) gave THD of -64.3, -61.6 and -44.8 dB and drift of -1.1, -1.0 and 0.3 mV at 0.1, 0.3 and 0.45 V peak. Above 0.3 V the clamp shows, and the model's fitted curvature (-57.7 dB at 0.45 V) does not follow it (doc/sweeps.md).
   * - M5
     - A model refitted at each corner follows a circuit slip such as a Cf drawn at 5.92 um, so model_gain alone cannot catch it.
     - moderate
     - The model bench prints the model's own gain, fL, fH, noise and THD from runs in Icarus, and project rows hold them to the specification's limits. A planted fault draws Cf at 5.92 um in the schematic and the layout script.
     - model_own_gain, model_upper_edge, model_lower_edge (70 C), model_lower_edge_hot, model_noise and model_thd at every corner (``make model-check``). Planted fault cf_drawn_small: the model's gain read 22.05 dB at tt against 21.5, while model_gain stayed at 0.007 dB.

The drawn core added cases of its own, each with a note in the design notes: the extracted midpoint of Rf (drift of 48 mV until the output half was drawn beside the input half), Cf re-centred to a 6.74 um square after extraction, and NMOS cascodes lengthened for the 70 dB open-loop budget (71.8 dB at slow_cold on the extracted core).

Review of the third landing
---------------------------

The landed channel was run again from a clean clone, and one reader took the netlists, the layout script and an extracted core and hunted faults in the drawn design. Figures below are from ``signoff run signoff/megcharge.toml`` with the redrawn core extracted (capacitance only) and the bias and reference as schematics, unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - D1
     - Supply rejection of 30 to 33 dB against the 40 dB stretch. The extracted core coupled 2.07 fF from vgr, 0.65 fF from vdiv, 0.53 fF from sx and 0.13 fF from settle_n into inn, and vgr, vdiv and sx carry 0.4 of the ripple.
     - serious
     - The core is redrawn with vss lines beside inn's run and vgr, vdiv, sx and settle_n led away from inn, the midpoint and gf. The extracted core couples 0.25 fF from vgr (mostly the input half's own gate over its well), 0.06 fF from sx, 0.05 fF from settle_n, 0.06 fF from vdd and 0.03 fF from vdiv into inn. vgr is not filtered yet, and the bias and reference blocks are not drawn.
     - Open. supply_rejection (stretch) reads 40.0, 40.4, 39.3 and 40.9 dB at tt, slow_cold, fast_hot and fast_hot_low_supply, so fast_hot still misses by 0.7 dB. It stays open until the reference is drawn and vgr filtered.
   * - D2
     - The gate-sink diodes made the lower edge rise with temperature, and 30 fixed-seed samples at fast_hot gave mean plus three sigma of 23.4 Hz at 70 C (limit 20) and 41.8 Hz at 85 C (limit 40).
     - serious
     - The diodes are gone. Rf's saturated current is held near 0.16 to 0.25 pA at every temperature: the replica runs at 0.32 pA a unit, and its drains on vgr take a share of the sink current that grows as Rf's own junctions start to conduct when hot (design notes). The lower edge lies between 4.1 and 8.4 Hz at every corner from -40 to 85 C.
     - lower_edge_mismatch (70 C) and lower_edge_mismatch_hot (85 C), 30 samples, 3sigma, at fast_hot and fast_hot_low_supply: 8.46 Hz and 10.07 Hz at worst (fast_hot).
   * - D3
     - headroom.sp ran the hand-written OTA and feedback netlists, so the headroom and gf figures never saw the drawn core, while the datasheet called them extracted.
     - serious
     - gf's trough is measured by the tone bench on the whole channel, core extracted, through a gf port of the core. The headroom bench keeps the hand-written netlists, because its device table needs their names, and the datasheet tags its row schematic.
     - gf_trough: -49.5 mV at slow_cold on the extracted core, out of reach by analysis with its three attempts in the row. headroom: 72.6 mV at worst (slow_cold), schematic.
   * - D4
     - inn was not inside its guard, the p-tap ring reached vss through one contact, no n-well ring collected substrate electrons, and device rings had metal1 on one side only.
     - moderate
     - A p-tap ring strapped in metal1 on all four sides and an n-well ring at vdd around it enclose the pair, the injector, both halves of Rf, the inner switch, Cf, its riser and the whole inn route. Every device ring has metal1 all round.
     - ``signoff run signoff/megcharge_core.toml``: DRC-clean (KLayout and Magic), LVS match, SIGNOFF PASS, and the layout fault rf_well_on_vdiv caught by LVS.
   * - D5
     - ngspice fell back to a 10 us transient when gmin and source stepping failed, and the pseudo-resistor nodes kept their starting levels inside the DC guard.
     - serious
     - Both configurations turn the fallback off (``optran 1 1 1 0 0 0`` in [spice] init), so a failed operating point voids the run. A kit diode on inn, tried as the first injector, gave a false operating point of its own (design notes), and no kit diode device sits on a high-impedance node.
     - tests/optran.test.tcl with tests/cases/optran_fallback.sp: the deck takes the fallback under ngspice's defaults and fails under the project's init. Every sample of the offset and lower-edge mismatch rows gave a value.
   * - D6
     - At 85 C Rf carried a third of the feedback current at 100 Hz, and a 100 Hz tone at 0.3 V peak gave -37.9 dB of THD at fast_hot.
     - serious
     - More units in series do not help, because the units of a half share one gate and saturate together (element alone at 85 C). Rf's saturated current is cut about fivefold at 85 C, lvt units at the midpoint end of each half leak a fifth of a standard junction there, and the inn well's leakage, which biased the element off its centre, is returned by an injector rather than by Rf.
     - Open. thd_100hz: -54.9, -59.8, -48.1 and -50.1 dB at tt, slow_cold, fast_hot and fast_hot_low_supply. At 85 C the drawn junctions of the midpoint-side nodes conduct about 200 fA, so fast_hot misses by 1.9 dB with three attempts recorded in signoff/pending. The 1 kHz row reads -57.0 dB at worst.

The open items of the earlier reviews moved with this work: the replica's gate sink now has 72.6 mV at slow_cold (five long units and the lower replica current, headroom row met), and the OTA's top mirror keeps 81 mV at ss, 85 C since vbpc comes from a copy of the top branch (design notes).

Review of the hot-end landing
-----------------------------

The landed redesign of Rf for the hot end was run again on the extracted core at the four sign-off corners and four crossings, and one reader broke the hot end with runs of the project's own decks. Figures in the last column are from the clean-clone CI run of commit ff8558d (``signoff run signoff/megcharge.toml``, core extracted, capacitance only, bias and reference as schematics), unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - H1
     - The DC level at 85 C rests on two unlike leakages cancelling: the inn well's (0.150 pA at fast_hot) and the injector's (0.147 pA). With the well's leakage doubled, out - vcm was +33 to +35 mV at rest at four corners.
     - serious
     - The injector is gone. A slow servo of out - vdiv returns inn's current through the drain of a standard-VT PMOS on inn, and a sink in the inn well keeps the current that it must return positive with each leakage at half and twice (design notes, "DC level held by a servo"). The bench-side well diodes take their area from a parameter, and the servo's output and sink each have a bench-side copy of their drawn drain.
     - dc_out_leak_well, dc_out_leak_servo and dc_out_leak_sink at fast_hot and fast_hot_low_supply with each leakage at half and twice: +1.27 to +3.94 mV over the twelve points, +3.94 mV at worst (fast_hot_low_supply, inn well doubled) (clean-clone CI run of commit 48f20ab). tone_drift_leak_* at 100 Hz: +14.9 to +23.3 mV, +23.3 mV at worst (fast_hot_low_supply, inn well doubled). thd_leak_* at 100 Hz and 1 kHz: -51.6 dB at worst (fast_hot, 100 Hz, inn well doubled).
   * - H2
     - The drawn follower shared diffusions, so gf carried 1.71 um^2 and 8.1 um of junction edge against 3.36 um^2 and 28 um on vgr, and at 85 C the output half of Rf saturated at about twice the input half's current. The 100 Hz THD read -48.1 dB at fast_hot.
     - serious
     - Every follower unit is drawn with its own drain and source, the replica's unit: the extraction gives 3.41 um^2 and 28.0 um on gf. The cause that the pending list gave before (the midpoint's junctions) is corrected in the design notes.
     - thd_100hz: -54.8, -60.2, -52.1 and -54.5 dB at tt, slow_cold, fast_hot and fast_hot_low_supply. The crossings give -52.8 dB at worst (ss, 85 C, 1.98 V, low passives).
   * - H3
     - tone_drift multiplied the slope of the cycle means by the small-signal time constant and missed the shift reached before its record. At fast_hot and 100 Hz it read -2.7 mV while the level settled 49.6 mV below vcm.
     - serious
     - A drift bench switches the tone on at the operating point and records 3 s. The row is the last cycle mean less the operating point, and a run gives no figure unless its record holds five time constants of the exponential fitted to the cycle means. Before the follower was redrawn it read -50.9 mV at fast_hot and -52.1 mV at fast_hot_low_supply at 100 Hz.
     - tone_drift at 100 Hz and 1 kHz: -16.7 and -20.1 mV at tt, +10.3 and -4.0 mV at slow_cold, -2.2 and -2.5 mV at fast_hot, -1.9 and -1.9 mV at fast_hot_low_supply. Tests of the measurement in tests/measure.test.tcl and tests/post.test.tcl.
   * - H4
     - THD at 5 kHz and 0.3 V peak was -46.1 dB at tt, 1.62 V, 85 C and -47.3 dB at fast_hot_low_supply, with the second harmonic leading.
     - moderate
     - The NMOS output cascode was near the edge of saturation at the 0.35 V trough, with the fold at 0.178 V (scratch runs in the design notes: lowering vbnc helped by about 1 dB each 10 mV, the PMOS side not at all). The fold now sits at 0.14 V from a wider vbnc diode, and the fold sinks are 8 um wide so that their headroom and the open-loop gain hold.
     - thd_5khz (project row): -60.5, -57.3, -62.4 and -52.5 dB at tt, slow_cold, fast_hot and fast_hot_low_supply; -51.7 dB at the tt, 1.62 V, 85 C crossing. open_loop_gain of the core 70.7 dB at worst (slow_cold), headroom 72.6 mV.
   * - H5
     - A kit diode subcircuit whose anode sits on a high-impedance node resolves its current to about 1e-8 A.
     - minor
     - No kit diode device sits on inn, vcm, gf or the Rf midpoint. The benches' well diodes are the parasitic well model with its anode at ground.
     - dc_out at every corner (1.3 mV at worst, fast_hot); design notes, "Kit diodes on a high-impedance node".

Review of the revised plan for the hot DC level
-----------------------------------------------

One more reader, who had no part in the revision, broke the two proposed ways of holding the hot DC level with short operating-point and .ac runs at ff, 1.98 V, 85 C and hand calculation. Its cases are numbered S1 to S5 in that review, apart from the second review's S1 to S4 above. The buffered well was dropped from the plan, and the servo was built. Figures in the last column are from the clean-clone CI run of commit 48f20ab (``signoff run signoff/megcharge.toml``, core extracted, capacitance only, the bias block, the reference and the servo's pair, integrator and converter as schematics), unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - S1
     - With the input half's well driven from a unity buffer of inn, the buffer's offset reaches the output about 8.4 times, and a buffer matched as the OTA adds about 20 mV of output sigma.
     - serious
     - No buffered well: the input half's well stays on inn.
     - offset_sigma at every corner: 1.88, 2.15, 3.69 and 3.67 mV at tt, slow_cold, fast_hot and fast_hot_low_supply (clean-clone CI run of commit 48f20ab).
   * - S2
     - A buffered well turns the junctions of the input half's stack into sources in the chain: the DC transresistance rises about four times and the offset multiplier from 1.29 to 2.11, even with an ideal buffer.
     - serious
     - As S1.
     - offset_sigma as S1; offset_sigma_leak at fast_hot with every leakage on inn doubled: 3.73 mV. The rows at half and twice each leakage as H1.
   * - S3
     - A servo of out - vcm closes its loop around the Rf-Cf pole, which falls to about 1.4 Hz under a 0.3 V tone at fast_hot. One speed fast enough to return the walk after the release leaves 14 deg of margin under the tone.
     - serious
     - Two speeds: servo_fast from the control block raises the servo's tail 16 times for 2048 clock cycles (62.5 ms) after settle_n rises, and the slow servo crosses 0 dB near 0.5 Hz at rest when hot. The output device's conductance on inn is its output conductance in saturation, far below Rf's.
     - servo_margin under a sustained 100 Hz tone at 0.3 V peak, every corner: 63.6 and 63.4 deg at fast_hot and fast_hot_low_supply, 180 at tt and slow_cold, where the loop gain stays below 0 dB (clean-clone CI run of commit 48f20ab). servo_margin_rest: 85.5 deg at worst (fast_hot_low_supply). servo_margin_fast (at rest, servo_fast high): 47.8 deg at worst (fast_hot). startup: 1.42, 2.8, 39.0 and 70.7 ms at tt, slow_cold, fast_hot and fast_hot_low_supply, from 0 V on every node. overload_recovery: 12.9 ms at worst (fast_hot). The low gain range is not built, so its margin was not run.
   * - S4
     - A range change steps the output by a multiple of the offset between out and fx's hold level.
     - serious
     - Not built: the low gain range is not built yet.
     - None yet (gain_range in signoff/pending).
   * - S5
     - No row combined mismatch with doubled junction leakage, and no row saw a servo's loop or ringing.
     - serious
     - The offset row at fast_hot with every leakage on inn doubled, the servo's loop gain under the tone, and a drift bench that reads a level with two modes (the Rf-Cf pole's approach and the servo's return) from the last third of its record. The range-change step is not built.
     - offset_sigma_leak and servo_margin as above. tone_drift at 100 Hz and 1 kHz, every corner: -23.7 and -20.4 mV at tt (100 Hz and 1 kHz), +10.2 and -4.4 mV at slow_cold, +18.5 and +16.5 mV at fast_hot, +19.5 and +17.9 mV at fast_hot_low_supply (clean-clone CI run of commit 48f20ab); at 1 kHz at the hot corners the level is still moving at the end of the 3 s record (0.16 and 0.49 mV left by the fit) and counts at its fitted final level.

Review of the servo before it was drawn
---------------------------------------

One reader who had no part in the servo took commit 103841f (the reworked servo on the hand-written netlists) and tried to break it with runs of the project's decks at the sign-off corners and at crossings of the ranges. Its figures below are from those runs on that commit, with the servo and core as hand-written netlists. The status column names the runs made since on the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - Case
     - Failing case
     - Severity
     - Status
   * - B1
     - The bench-side copy of the servo output's drain had its current source reversed, so twice its leakage took current from inn instead of adding it, and the rows at twice that leakage tested the wrong direction.
     - serious
     - Fixed in the parasitics file. With the copy's sign corrected, out - vcm at fast_hot and fast_hot_low_supply reads -1.74 to +2.90 mV with the servo's leakage at half and twice, and the 100 Hz THD -51.9 dB at worst (ac and tone benches, one run each, extracted core).
   * - B2
     - At ss, 1.62 V, 85 C (a crossing, not a sign-off corner) the servo's output is held below the pair's tail: out - vcm +33 mV with the sink's leakage doubled, the level under a tone +33 mV and an overload recovery of 355 ms.
     - serious
     - Partly rerun. At that crossing (slow_hot in make crossings, extracted core) out - vcm reads 12.5 mV with the sink's leakage doubled and 15.6 mV with the inn well's doubled, within the 20 mV row. The level under a tone and the overload recovery were not run there, because the crossings run holds neither the drift nor the overload bench.
   * - B3
     - The pair's mirror is not saturated in the tone's troughs, so the slow servo's mean moves and the level under a 100 Hz tone sits about +22 mV off the operating point. Two stacked long mirror units gave +1.8 and +2.1 mV with an offset sigma of 4.0 mV.
     - moderate
     - Open. The mirror was shrunk to 1/4, and the level under a 100 Hz tone reads up to 23.3 mV with a leakage at half or twice, within the 30 mV row. The stacked mirror was not tried on the present design.
   * - B4
     - Start-up at 85 C at tt and ss took 0.3 to 1.9 s.
     - serious
     - Open. At the four sign-off corners the start-up row reads 70.7 ms at worst. Start-up misses the 100 ms row at 85 C on ss and tt devices at every supply of the range, because the servo starts from the supply ramp's lift of srv, below what inn needs there, and its fast window ends at 62.5 ms. In make crossings (extracted core) out is still 93.5 mV (ss, 1.62 V) and 16.6 mV (tt, 1.62 V) off its operating point at the end of the 150 ms record, and start-up also fails at ss, 1.98 V with either passives and at tt, 1.8 V. Listed in signoff/pending under crossings.
   * - B5
     - With servo_fast high the margin under a 100 Hz tone is about 30 deg.
     - moderate
     - Not measured on the present design. The servo bench reads the loop under the tone from sines at 0.1 to 1.6 Hz, below the fast loop's crossing near 5 to 6 Hz, and with servo_fast high it reads the loop at rest only (servo_margin_fast, 47.8 deg at worst).
   * - B6
     - The loop, headroom and start-up benches did not run with the servo at that commit, and the phase margin was not brought within one turn (the loop read 445.9 deg).
     - serious
     - The benches carry the servo (loop phase margin 84.4 deg at worst). The margin is now given in (-180, 180], with a test of a loop that gains a whole turn before its crossing.
   * - B7
     - With the low-side leakages combined (servo output at twice, sink and inn well at half) out - vcm read -35 mV.
     - moderate
     - No row combines them. With B1 fixed the same combination reads -17.3 mV at fast_hot and -16.9 mV at fast_hot_low_supply (ac bench, one run each, extracted core).
   * - B8
     - The servo pair's offset adds to the channel's: about 4 mV of output sigma.
     - moderate
     - The pair is 8/4 lvt: offset_sigma 3.69 mV at worst, 3.73 mV with every leakage doubled.
   * - B9
     - The servo's output and gate line bring supply ripple onto inn.
     - moderate
     - Open: supply_rejection_stretch in signoff/pending. The filtered supply and the drawn bias and reference come next.
   * - B10
     - The drift bench's post rejected the servo's two-mode return, so a level that settled gave no figure.
     - serious
     - Fixed: a level that no one exponential follows is read from the record's last third, and one still moving counts at the farther of its last cycle mean and its fitted final level (tests of both).
   * - B11
     - A reset without a power cycle holds settle_n low while the servo keeps integrating the offset between out and the tap, so the release starts from a servo level off its operating point.
     - moderate
     - Open, not fixed: the servo's tail is not switched off during settle, and no bench runs a reset without a power cycle.
   * - B12
     - At the low rail the outer settle switch's junction in the fb_out well is forward biased and pulls vdiv down.
     - moderate
     - The state that it allows is the latched operating point of the design notes. The servo's floor sits below the least current that inn needs, so the state has no servo current to hold it, and every operating point of the offset and leakage rows is checked for its level.

The reader also found sound: no second DC state of the servo loop at the corners it ran, a conductance on inn of 0.14% of Rf's, the output noise unchanged, and the main loop's margin unchanged.
