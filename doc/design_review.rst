Design review
=============

The plan was reviewed twice before design work by readers who had no part in it. Each case below held for the plan as it was then. The table gives the failing case, its severity, what the design does about it and the test or run that covers it now. Runs named here are ``signoff run signoff/megcharge.toml`` on the schematics unless stated otherwise.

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
     - Every slow_cold and fast_hot_low_supply row. The VDS - VDSAT print of every device was run only in design decks and is listed as pending (headroom_bench).
   * - R2
     - Zero-VGS pseudo-resistors near 3e16 Ohm let gmin and leakage set out and vcm.
     - serious
     - Both pseudo-resistors are replica-biased stacks of one unit, and gmin is 1e-18 S. Every junction on inn, vcm and the stacks sits in a well at the level of its node, because at 85 C one 0.12 um^2 junction leaks about 0.3 pA.
     - Rows dc_out, dc_vcm and gmin_shift at every corner. The post of every bench gives no figure outside 20 mV and 10 mV.
   * - R3
     - From a 0 V supply, vcm and inn settle in seconds hot and hours cold, and a startup row on the bias lines alone passed with out at a rail.
     - serious
     - settle_n (active low) closes lvt switches across Rf and Rref during power-up.
     - startup row on vcm, out and every bias line at every corner (1.12 ms at slow_cold).
   * - R4
     - A fixed 30 mV plate tone misses 0.3 V peak output by up to 15% at the capacitor corners.
     - serious
     - The tone bench sets the plate amplitude from its own .ac gain.
     - The tone post gives no gain or THD outside 0.300 V +-1% (tests: post_tone cases).
   * - R5
     - A core cell that joins ota_out and fb_out leaves the Tian probe nowhere to go.
     - serious
     - The feedback block keeps fb_out as its own port, joined to ota_out in the top cell. The loop bench breaks the joint.
     - stability row at every corner (88.0 deg worst). The loop post prints the gain error that the loop gain predicts at 1 kHz (-0.09 dB worst). Not yet run on an extracted core.
   * - R6
     - Well diodes in the schematic fail LVS, and leaving them out loses the hot leakage.
     - serious
     - Well diodes and wire loads live in benches/parasitics.spice, included by the benches only.
     - dc_out at fast_hot (0.88 mV). LVS waits for the drawn core.
   * - R7
     - make sim with CORNER, VDD and TEMP alone cannot reach the specification's capacitor corners.
     - serious
     - make sim takes RES and CAP, with defaults from the specification's corner of the process, and refuses values outside the ranges.
     - sim refusal tests in tests/sim.test.tcl. The ac post prints cf_ff, the sensor's 1 pF over the mid-band gain: 101.1 fF at tt, 115.5 at slow_cold, 87.7 at fast_hot and 115.7 at fast_hot_low_supply (``signoff sim`` of the ac bench, loop-gain error of about 1% included).
   * - R8
     - The MIM spread puts the high-C corners 0.17 dB from the gain limit, with no budget for loop gain.
     - minor
     - The budget asks 70 dB or more of open-loop gain. Cf is a 6.92 um square.
     - gain row (18.74 dB worst). Loop gain at 10 Hz is 40.5 to 42.2 dB over the corners, which with a feedback factor near -31 dB puts the open-loop gain near 72 dB.
   * - R9
     - An lvt pair gives about 20 uS at 85 C, fH near 37 kHz and about 330 uV of thermal noise.
     - minor
     - Tail at 2.5 uA.
     - upper_edge (45.8 kHz at fast_hot) and noise (485 uVrms at fast_hot).
   * - R10
     - A 0.35 um res_xhigh_po divider gives 3.1 mV of vcm mismatch.
     - minor
     - The divider uses 1.41 um segments.
     - offset_sigma (2.00 mV at tt, 30 samples).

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
     - tone_drift row (within 30 mV, 7.6 mV worst), from the cycle means over 30 ms and the time constant of the lower edge. Planted fault static_rf_gates fails the thd row.
   * - S2
     - After a knock of three times full scale, a pseudo-resistor with a static gate empties Cf at the rail and then needs about 30 s to refill it, with nothing to trigger settling.
     - serious
     - Rf saturates at the rail as well, so a 5 ms knock moves little charge, and a clamp keeps the open settle switch from leaking into inn while the output sits at a rail. settle_n remains the trigger at power-up.
     - overload_recovery row at every corner with knocks of both signs (0.005 ms at slow_cold, 38.2 ms worst at fast_hot).
   * - S3
     - A replica that fixes the element current makes Rf proportional to absolute temperature, so the lower edge is highest when cold, where no row looks.
     - moderate
     - The replica current leaves fL near 8 to 13 Hz across the range.
     - lower_edge_cold row at -40 C and 27 C for every corner (12.6 Hz worst).
   * - S4
     - Pulling pfet_01v8 gates to vss leaves 0.648 V of VSG at 1.62 V, far below threshold at slow_cold, so the 10 pF reference needs seconds to charge.
     - serious
     - The settle switches are pfet_01v8_lvt, which conduct with their gate at vss at slow_cold.
     - startup row at slow_cold (1.12 ms).
