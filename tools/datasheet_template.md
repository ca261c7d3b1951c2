# megcharge datasheet

This file is written by tools/datasheet.tcl from tools/datasheet_template.md (`make datasheet`). Edit those, not this file.

megcharge is a microwatt read-out channel for a capacitive MEMS microphone, in SKY130 with 1.8 V devices. A single-stage charge amplifier with a pfet_01v8_lvt input pair and a folded cascode turns the sensor's charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pseudo-resistor Rf in parallel with it sets the DC level of the sensor node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. A small control block holds the channel in settle mode for 2 ms after reset.

## Runs

Every figure below names the run that made it.

| Run | Command | Netlists | Verdict |
|---|---|---|---|
| channel | `signoff run signoff/megcharge.toml` {{provenance megcharge}} | core (OTA, feedback network, and the servo's output and sink on inn) extracted from its layout, capacitance only; bias block and reference as schematics with estimated wire loads, and the rest of the servo as a schematic; model rows from the real-number model in Icarus, fitted on those netlists at each corner; logic rows from Icarus and the OpenROAD flow | SIGNOFF {{verdict megcharge}} |
| core | `signoff run signoff/megcharge_core.toml` {{provenance megcharge_core}} | core extracted, DRC and LVS | SIGNOFF {{verdict megcharge_core}} |
| sweeps | `make sweeps` | model at each corner with the parameters fitted in the channel run, and the tone bench on the extracted core at slow_cold | doc/sweeps.md |
| bias sweep | `make bias-sweep` | ac bench on the extracted core at fast_hot and 70 C, ibias at 90, 100 and 110 nA | below |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 nA sunk from vdd into the block |
| inn | analog | sensor node, a virtual ground at 0.4 VDD. It connects to the sensor alone, with no ESD structure, pad leakage or other path that carries current, and the sensor's own leakage is taken as zero, because the servo returns only the channel's own leakage on inn (at 85 C every tenth of a pA on inn is worth about 30 mV at the output) |
| out | analog | output, 0.4 VDD at rest, 0.3 V peak full scale, 2 pF load |
| settle_n | input | active low, low from power-up for the control block's hold, 66 rising edges of the 32.768 kHz clock after rst_n rises (2.01 ms), with rst_n released once the supply is valid, then at VDD. A release 0.16 ms after the start of a 100 us supply ramp fails the start-up row at slow_cold, fast_hot and fast_hot_low_supply |
| servo_fast | input | high runs the DC servo's integrator 16 times faster, for its acquisition after settle_n rises; low otherwise |

The control block (rtl/megcharge_ctrl.sv) drives settle_n and servo_fast.

| Port | Direction | Function |
|---|---|---|
| clk | input | always-on 32.768 kHz clock |
| rst_n | input | asynchronous reset, active low |
| settle_n | output | low from reset until 66 rising clock edges after rst_n rises (2.01 ms), then high until the next reset |
| servo_fast | output | low from reset, rises on the edge on which settle_n rises and falls 2048 rising edges later (62.5 ms), then low until the next reset |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Bias current | 100 nA into ibias |
| Sensor | 1 pF sense capacitor with 2 pF to ground, far plate driven through 1 kOhm, no leakage of its own, and nothing else on inn (no ESD structure or pad leakage) |
| Load | 2 pF |

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| slow_cold | slow | 1.62 V | -40 C | high |
| fast_hot | fast | 1.98 V | 85 C | low |
| fast_hot_low_supply | fast | 1.62 V | 85 C | high |

## Results

Channel run, every row of the specification and of the project. Limits are the specification's (project rows hold our own). "Other points" are runs at another temperature or tone frequency, or the statistic of a mismatch run of 30 fixed-seed samples. A stretch row gates nothing, and a row out of reach stands unmet with its three recorded attempts.

{{results_table megcharge}}

Core run, on the extracted core alone:

{{results_table megcharge_core}}

The core cell (OTA, feedback network, and the servo's output and sink) is {{reported megcharge_core megcharge_core.area_um2 %.0f}} um^2, DRC-clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (core run). A p-tap ring and an n-well ring at vdd enclose the input pair, both halves of Rf, the inner settle switch, the servo's output and sink, Cf and the whole inn route, and every line that crosses them does so on metal2.

## Distortion and drift under a tone

Every THD row of the channel run, at 0.3 V peak output (1 kHz where no tone frequency is given). At 5 kHz the loop gain is about a fifth of its 1 kHz value, so the output stage's curvature at the 0.35 V trough at 1.62 V shows there. The fold sits at 0.14 V so that the NMOS output cascode stays saturated at that trough, and the fold sinks are wide enough to keep their own headroom and the open-loop gain.

{{point_table megcharge [rows_on megcharge tone.thd_db]}}

Under a sustained tone the saturated Rf rectifies, and the output's DC level walks with the large-signal time constant of the feedback network, while the slow servo pulls it back toward the divider tap as far as its pair, which does not follow the tone's troughs, allows. The drift bench switches a tone at 0.3 V peak output on at the operating point and records 3 s. It fits one exponential approach to the cycle means, and where the two modes (the feedback network's and the servo's) follow no one exponential, it fits the record's last third. A level settles when the record holds five of the fitted time constants or the last third spans less than 0.1 mV. A level still moving counts at the farther from the operating point of its last cycle mean and the fitted final level, and at 1 kHz at the hot corners it is still moving: `make drift-record` runs the bench for 10 s there. The drift row judges that level less the operating point at 100 Hz and 1 kHz (channel run):

{{point_table megcharge tone_drift}}

## Plots

Gain from the sensor plate to the output at each corner, from the model bench's .ac run on the extracted core (channel run):

![Gain against frequency]({{plot gain.png}})

Output noise density from .noise at each corner (channel run):

![Output noise density]({{plot noise.png}})

THD against output amplitude from the model, with the tone bench's points at slow_cold (sweeps run):

![THD against amplitude]({{plot thd.png}})

The model's curvature is fitted at 0.3 V peak, and it does not follow the transistors at other amplitudes (sweeps run, slow_cold):

{{sweep_table sweeps slow_cold}}

The drawn core (layout/megcharge_core.tcl):

![Core layout]({{picture doc/megcharge_core.png}})

## Design choices that SKY130 forces

### Input headroom at 1.62 V, slow and cold

The input pair sits at vcm, 0.4 VDD, which leaves 0.97 V above it at 1.62 V for the pair's source-gate voltage and the tail. At the slow corner and -40 C a pfet_01v8 needs 0.93 to 1.11 V of VSG at 1 uA, so its tail would have no headroom at all. The pair is therefore pfet_01v8_lvt, which needs about 0.62 V there, and no bias branch stacks two PMOS diodes. In the channel run the OTA's least VDS - VDSAT at slow_cold is {{ota_headroom megcharge slow_cold}} mV over both output extremes (vcm -0.3 V and +0.3 V), and the gain there is {{fig megcharge gain slow_cold %.2f}} dB with {{fig megcharge thd slow_cold %.1f}} dB of THD. The least headroom over the whole channel is {{fig megcharge headroom [lindex [worst megcharge headroom] 1] %.1f}} mV at {{lindex [worst megcharge headroom] 1}}, in {{lindex [least_headroom megcharge [lindex [worst megcharge headroom] 1]] 0}} (project row, at least 50 mV, {{status megcharge headroom}}). The replica's gate sink is five 0.42/3 um nfet_01v8 units in series, so that its drain-end unit's source sits only kT/q ln 5 above vss, because vgr is close to vss at slow_cold. The headroom bench reads the devices of the hand-written netlists, whose names its table needs.

### Pseudo-resistors when hot

A pseudo-resistor's value falls by decades from -40 to 85 C when its gate is free, and junction leakage grows by decades over the same range. Each half of Rf is two 0.42/1 um pfet_01v8 units followed at the midpoint by a 0.42/0.5 um pfet_01v8_lvt unit, and its gates come from a replica of 28 such standard units at a fixed 0.32 pA a unit, so a half saturates near 0.16 pA at 27 C. The lvt unit conducts far more than the standard units at the same gate voltage, so it adds no resistance, and its junction on the midpoint leaks a fifth of a standard one. The input half has its gates on vgr and its own well on inn. The output half has its gates on gf, which a copy of the replica holds one VSG below the output, and its well on the output, so the output swing appears across Rf as drain-source voltage only. The copy's 28 units are drawn with isolated drains of the replica unit's junction, because when hot those drains take a large share of the sink current, and both halves run at one VSG only if the junctions match.

When hot, the junctions of Rf's own nodes conduct in the saturated direction about as much as its channel. The replica's drains on vgr leak in step with them and take a growing share of the fixed sink current from the replica's channel, so Rf's saturated current stays near 0.16 to 0.25 pA from -40 to 85 C. The lower edge is {{fig megcharge lower_edge {slow_cold temp=-40} %.1f}} Hz at slow_cold and -40 C, {{fig megcharge lower_edge {fast_hot temp=70} %.1f}} Hz at fast_hot and 70 C (limit 20 Hz) and {{fig megcharge lower_edge_hot {fast_hot temp=85} %.1f}} Hz at fast_hot and 85 C (limit 40 Hz). Over 30 fixed-seed mismatch samples at the fast corners its mean plus three sigma is {{lindex [worst megcharge lower_edge_mismatch] 0}} Hz at 70 C ({{worst_corner megcharge lower_edge_mismatch}}) and {{lindex [worst megcharge lower_edge_mismatch_hot] 0}} Hz at 85 C ({{worst_corner megcharge lower_edge_mismatch_hot}}).

The small saturated current keeps the distortion low at the bottom of the band, where Rf carries its largest share of the feedback current. A 100 Hz tone at 0.3 V peak gives {{fig megcharge thd_100hz {tt tone_hz=100} %.1f}} dB of THD at tt and {{fig megcharge thd_100hz {fast_hot_low_supply tone_hz=100} %.1f}} dB at fast_hot_low_supply, and {{fig megcharge thd_100hz {fast_hot tone_hz=100} %.1f}} dB at fast_hot ({{status megcharge thd_100hz}}). Its third harmonic, from the symmetric saturation of Rf, leads at 85 C.

The output half's gate line gf sits one replica VSG below the output, so under a full-scale tone it must follow the output's trough. At slow_cold that trough (0.35 V) lies below the replica's VSG (0.51 V), and no follower on one supply can hold gf above vss there. Its least level under the 1 kHz tone at 0.3 V peak is {{fig megcharge gf_trough slow_cold %.1f}} mV against vss at slow_cold and {{fig megcharge gf_trough tt %.1f}} mV at tt ({{status megcharge gf_trough}}).

The replica's current is ibias over 11000, so the lower edge follows the bias input (bias sweep run, fast_hot at 70 C):

{{bias_table bias_sweep lower_edge {fast_hot temp=70} {90n 100n 110n}}}

### DC shift from leakage

Leakage into the input node would be multiplied by Rf, about 4e11 Ohm at 85 C. The input half of Rf therefore sits in its own well on inn, and no junction of that stack conducts from inn to a fixed node. The well's own leakage to the substrate, and that of the two drains that the servo puts on inn, are returned by a slow servo of the output's DC level. An lvt pair compares out with the divider tap, which vcm equals at DC, and integrates on 40 pF. Its integrator sets the current of a pfet_01v8 of two fingers on one drain on inn, and a drain at vss in the inn well, of that junction's own model, gives the servo current to return in every case. Nothing rests on two leakages cancelling: the output sits {{fig megcharge dc_out fast_hot %.1f}} mV from vcm at fast_hot and {{fig megcharge dc_out fast_hot_low_supply %.1f}} mV at fast_hot_low_supply (limit 20 mV, project row), against {{fig megcharge dc_out tt %.2f}} mV at tt. With each leakage on inn at half and twice its value at 85 C, out - vcm reads {{lindex [worst megcharge dc_out_leak_well] 0}} mV at worst for the inn well ({{worst_corner megcharge dc_out_leak_well}}), {{lindex [worst megcharge dc_out_leak_servo] 0}} mV for the servo output's drain and {{lindex [worst megcharge dc_out_leak_sink] 0}} mV for the sink's drain, and the level under a 100 Hz tone at 0.3 V peak {{lindex [worst megcharge tone_drift_leak_well] 0}}, {{lindex [worst megcharge tone_drift_leak_servo] 0}} and {{lindex [worst megcharge tone_drift_leak_sink] 0}} mV (limit 30 mV). The servo's loop keeps {{lindex [worst megcharge servo_margin] 0}} deg of phase margin under that tone ({{worst_corner megcharge servo_margin}}), {{lindex [worst megcharge servo_margin_rest] 0}} deg at rest and {{lindex [worst megcharge servo_margin_fast] 0}} deg at rest with servo_fast high. The output offset over mismatch is {{fig megcharge offset_sigma {fast_hot, sigma of 30 samples} %.2f}} mV sigma at fast_hot, and {{lindex [worst megcharge offset_sigma_leak] 0}} mV with every leakage on inn doubled (limit 5 mV).

### Gain set by the MIM capacitor's absolute value

The gain is the sensor's capacitance over Cf. The sensor is off chip and does not track the MIM capacitor, whose area capacitance moves by about 11% either way over the corners, so the gain moves with Cf alone. Cf is a 6.75 um square, sized with its drawn plates included. The ac bench reads the sensor's 1 pF over the mid-band gain as {{printed megcharge ac tt cf_ff %.1f}} fF at tt, {{printed megcharge ac slow_cold cf_ff %.1f}} fF at slow_cold and {{printed megcharge ac fast_hot cf_ff %.1f}} fF at fast_hot (loop-gain error of about 1% included), and the gain is {{fig megcharge gain fast_hot %.2f}} dB at the low-capacitance corner and {{fig megcharge gain slow_cold %.2f}} dB at the high one, inside the 18.5 to 21.5 dB window.

## Using settle_n

At power-up every slow node of the channel (the sensor node, the output and the filtered reference) would otherwise reach its level through a pseudo-resistor, in seconds. With settle_n low, switches short inn to the output and the reference to its divider tap, so the channel starts at its operating point once settle_n is released. The control block holds settle_n low for 66 clock edges after rst_n rises, and then holds servo_fast high for 2048 edges, while the servo runs 16 times faster to return the leakage that the release leaves on inn. In the channel run, at the four sign-off corners, the startup bench with the control block in the loop through d_cosim and its 32.768 kHz clock settles within 10 mV in {{lindex [worst megcharge startup] 0}} ms at worst ({{lindex [worst megcharge startup] 1}}), and a plate step after the release gives {{fig megcharge startup_gain slow_cold %.2f}} to {{fig megcharge startup_gain fast_hot %.2f}} dB of gain. At 85 C on slow and typical devices, outside those corners, start-up misses the 100 ms row at every supply of the range even with the control block's hold, because the servo starts below the current that inn's leakage needs and its fast window ends first.

A release of settle_n 0.16 ms after the start of a 100 us supply ramp leaves vcm and inn short of their levels, and the rest of their rise reaches the output through the noise gain. The startup row then fails at slow_cold, fast_hot and fast_hot_low_supply.

Without settle_n (tied to VDD), vcm reached its level through the reference's pseudo-resistor alone, in 3.3 to 7.0 s, in runs of the startup bench on the schematic core of an earlier design outside CI, not repeated since. Until then the channel sits away from its operating point.

The overload bench steps the plate by +0.1 V for 5 ms and, 25 ms after the end of that knock, by -0.1 V for 5 ms, with settle_n high throughout. Counted from the end of the second knock, the output returns within 10 mV of its operating point by itself in {{lindex [worst megcharge overload_recovery] 0}} ms at worst ({{lindex [worst megcharge overload_recovery] 1}}, channel run). A single knock and a longer overload take longer, and the bench does not measure them.
