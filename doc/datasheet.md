# megcharge datasheet

This file is written by tools/datasheet.tcl from tools/datasheet_template.md (`make datasheet`). Edit those, not this file.

megcharge is a microwatt read-out channel for a capacitive MEMS microphone, in SKY130 with 1.8 V devices. A single-stage charge amplifier with a pfet_01v8_lvt input pair and a folded cascode turns the sensor's charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pseudo-resistor Rf in parallel with it sets the DC level of the sensor node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. A small control block holds the channel in settle mode for 2 ms after reset.

## Runs

Every figure below names the run that made it.

| Run | Command | Netlists | Verdict |
|---|---|---|---|
| channel | `signoff run signoff/megcharge.toml` on commit ff8558df4e0e | core (OTA and feedback network) extracted from its layout, capacitance only; bias and reference blocks as schematics with estimated wire loads; model rows from the real-number model in Icarus, fitted on those netlists at each corner; logic rows from Icarus and the OpenROAD flow | SIGNOFF OPEN |
| core | `signoff run signoff/megcharge_core.toml` on commit ff8558df4e0e | core extracted, DRC and LVS | SIGNOFF PASS |
| sweeps | `make sweeps` | model at each corner with the parameters fitted in the channel run, and the tone bench on the extracted core at slow_cold | doc/sweeps.md |
| bias sweep | `make bias-sweep` | ac bench on the extracted core at fast_hot and 70 C, ibias at 90, 100 and 110 nA | below |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 nA sunk from vdd into the block |
| inn | analog | sensor node, a virtual ground at 0.4 VDD |
| out | analog | output, 0.4 VDD at rest, 0.3 V peak full scale, 2 pF load |
| settle_n | input | active low; low from power-up for 0.16 ms or more, then at VDD |

The control block (rtl/megcharge_ctrl.sv) drives settle_n.

| Port | Direction | Function |
|---|---|---|
| clk | input | always-on 32.768 kHz clock |
| rst_n | input | asynchronous reset, active low |
| settle_n | output | low from reset until 66 rising clock edges after rst_n rises (2.01 ms), then high until the next reset |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Bias current | 100 nA into ibias |
| Sensor | 1 pF sense capacitor with 2 pF to ground, far plate driven through 1 kOhm |
| Load | 2 pF |

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| slow_cold | slow | 1.62 V | -40 C | high |
| fast_hot | fast | 1.98 V | 85 C | low |
| fast_hot_low_supply | fast | 1.62 V | 85 C | high |

## Results

Channel run, every row of the specification and of the project. Limits are the specification's (project rows hold our own). "Other points" are runs at another temperature or tone frequency, or the statistic of a mismatch run of 30 fixed-seed samples. A stretch row gates nothing, and a row out of reach stands unmet with its three recorded attempts.

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 18.5, at most 21.5 | 19.89 | 18.77 | 21.06 | 18.76 |  | extracted core | pass |
| upper_edge (Hz) | at least 20000 | 4.997e+04 | 5.918e+04 | 4.267e+04 | 5.415e+04 |  | extracted core | pass |
| lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=-40: 5.111; tt temp=27: 4.976; tt temp=70: 5.165; slow_cold temp=-40: 4.14; slow_cold temp=27: 4.106; slow_cold temp=70: 4.318; fast_hot temp=-40: 6.261; fast_hot temp=27: 6.024; fast_hot temp=70: 6.2; fast_hot_low_supply temp=-40: 4.597; fast_hot_low_supply temp=27: 4.467; fast_hot_low_supply temp=70: 4.628 | extracted core | pass |
| lower_edge_hot (Hz) | at most 40 |  |  |  |  | tt temp=85: 6.015; slow_cold temp=85: 5.089; fast_hot temp=85: 7.174; fast_hot_low_supply temp=85: 5.384 | extracted core | pass |
| noise (uVrms) | at most 1000 | 383.8 | 296.2 | 485.8 | 384.3 |  | extracted core | pass |
| thd (dB) | at most -50 | -64.58 | -65.63 | -64.78 | -62.28 |  | extracted core | pass |
| offset_sigma (mV) | at most 5 |  |  |  |  | tt, sigma of 30 samples: 1.886; slow_cold, sigma of 30 samples: 1.873; fast_hot, sigma of 30 samples: 2.367; fast_hot_low_supply, sigma of 30 samples: 2.343 | extracted core | pass |
| power (uW) | at most 14 | 10.95 |  |  |  |  | extracted core | pass |
| function_typical (dB) | at least 18.5, at most 21.5 | 19.89 |  |  |  |  | extracted core | pass |
| function (dB) | at least 18.5, at most 21.5 | 19.89 | 18.77 | 21.06 | 18.76 |  | extracted core | pass |
| stability (deg) | at least 60 | 85.21 | 84.81 | 85.61 | 84.3 |  | extracted core | pass |
| startup (ms) | at most 100 | 0.305 | 0.305 | 0.6 | 0.62 |  | extracted core | pass |
| model_gain (dB) | at most 0.3 | 0.0008348 | 0.00499 | 0.009063 | 0.008887 |  | model against extracted | pass |
| logic_bench (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_reset (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_slack (ns) | at least 0 | 0.1484 |  |  |  |  | logic | pass |
| logic_route (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| noise_stretch (uVrms) | at most 600 | 383.8 | 296.2 | 485.8 | 384.3 |  | extracted core | stretch, met |
| supply_rejection (dB) | at least 40 | 40.61 | 40.83 | 39.89 | 41.48 |  | extracted core | stretch, missed |
| dc_out (mV) | at least -20, at most 20 | 0.02614 | 0.04022 | 1.329 | 1.284 |  | extracted core | pass |
| dc_vcm (mV) | at least -10, at most 10 | 0.1952 | 0.1568 | 0.2368 | 0.15 |  | extracted core | pass |
| gmin_shift (mV) | at most 1 | 0.02038 | 0.182 | 0.09949 | 0.02846 |  | extracted core | pass |
| lower_edge_mismatch (Hz) | at most 20 |  |  |  |  | fast_hot temp=70, 3sigma of 30 samples: 4.135; fast_hot temp=70, 3sigma of 30 samples: 7.959; fast_hot_low_supply temp=70, 3sigma of 30 samples: 3.093; fast_hot_low_supply temp=70, 3sigma of 30 samples: 5.934 | extracted core | pass |
| lower_edge_mismatch_hot (Hz) | at most 40 |  |  |  |  | fast_hot temp=85, 3sigma of 30 samples: 5.767; fast_hot temp=85, 3sigma of 30 samples: 8.448; fast_hot_low_supply temp=85, 3sigma of 30 samples: 4.345; fast_hot_low_supply temp=85, 3sigma of 30 samples: 6.327 | extracted core | pass |
| thd_100hz (dB) | at most -50 |  |  |  |  | tt tone_hz=100: -54.79; slow_cold tone_hz=100: -60.17; fast_hot tone_hz=100: -52.06; fast_hot_low_supply tone_hz=100: -54.46 | extracted core | pass |
| thd_5khz (dB) | at most -50 |  |  |  |  | tt tone_hz=5000: -60.55; slow_cold tone_hz=5000: -57.29; fast_hot tone_hz=5000: -62.37; fast_hot_low_supply tone_hz=5000: -52.54 | extracted core | pass |
| tone_drift (mV) | at least -30, at most 30 |  |  |  |  | tt tone_hz=100: -16.75; tt tone_hz=1000: -20.11; slow_cold tone_hz=100: 10.35; slow_cold tone_hz=1000: -3.987; fast_hot tone_hz=100: -2.188; fast_hot tone_hz=1000: -2.532; fast_hot_low_supply tone_hz=100: -1.91; fast_hot_low_supply tone_hz=1000: -1.947 | extracted core | pass |
| overload_recovery (ms) | at most 100 | 0.005 | 0.005 | 13.86 | 0.005 |  | extracted core | pass |
| startup_gain (dB) | at least 18.5, at most 21.5 | 19.88 | 18.76 | 21.06 | 18.77 |  | extracted core | pass |
| headroom (mV) | at least 50 | 82.77 | 72.59 | 77.24 | 76.07 |  | schematic | pass |
| gf_trough (mV) | at least 0 | 107.4 | -49.53 | 392.6 | 248 |  | extracted core | fail, out of reach |
| model_own_gain (dB) | at least 18.5, at most 21.5 | 19.89 | 18.76 | 21.05 | 18.75 |  | model | pass |
| model_upper_edge (Hz) | at least 20000 | 4.985e+04 | 5.902e+04 | 4.257e+04 | 5.399e+04 |  | model | pass |
| model_lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=70: 5.175; slow_cold temp=70: 4.327; fast_hot temp=70: 6.212; fast_hot_low_supply temp=70: 4.637 | model | pass |
| model_lower_edge_hot (Hz) | at most 40 | 4.987 | 4.149 | 7.188 | 5.395 |  | model | pass |
| model_noise (uVrms) | at most 1000 | 386 | 297.7 | 482.1 | 381.8 |  | model | pass |
| model_thd (dB) | at most -50 | -64.77 | -65.86 | -64.83 | -62.56 |  | model | pass |

Core run, on the extracted core alone:

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| open_loop_gain (dB) | at least 70 | 71.47 | 70.74 | 71.64 | 70.91 |  | extracted | pass |

The core cell (OTA and feedback network) is 32055 um^2, DRC-clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (core run). A p-tap ring and an n-well ring at vdd enclose the input pair, the injector, both halves of Rf, the inner settle switch, Cf and the whole inn route, and every line that crosses them does so on metal2.

## Distortion and drift under a tone

Every THD row of the channel run, at 0.3 V peak output (1 kHz where no tone frequency is given). At 5 kHz the loop gain is about a fifth of its 1 kHz value, so the output stage's curvature at the 0.35 V trough at 1.62 V shows there. The fold sits at 0.14 V so that the NMOS output cascode stays saturated at that trough, and the fold sinks are wide enough to keep their own headroom and the open-loop gain.

| Row | Conditions | tt | slow_cold | fast_hot | fast_hot_low_supply | Limit | Status |
|---|---|---|---|---|---|---|---|
| thd (dB) |  | -64.58 | -65.63 | -64.78 | -62.28 | at most -50 | pass |
| thd_100hz (dB) | tone_hz=100 | -54.79 | -60.17 | -52.06 | -54.46 | at most -50 | pass |
| thd_5khz (dB) | tone_hz=5000 | -60.55 | -57.29 | -62.37 | -52.54 | at most -50 | pass |

Under a sustained tone the saturated Rf rectifies, and the output's DC level walks with the large-signal time constant of the feedback network. The drift bench switches a tone at 0.3 V peak output on at the operating point and records 3 s, at least five of the time constants that it fits to the cycle means. The drift row judges the last cycle mean less the operating point at 100 Hz and 1 kHz (channel run):

| Row | Conditions | tt | slow_cold | fast_hot | fast_hot_low_supply | Limit | Status |
|---|---|---|---|---|---|---|---|
| tone_drift (mV) | tone_hz=100 | -16.75 | 10.35 | -2.188 | -1.91 | at least -30, at most 30 | pass |
| tone_drift (mV) | tone_hz=1000 | -20.11 | -3.987 | -2.532 | -1.947 | at least -30, at most 30 | pass |

## Plots

Gain from the sensor plate to the output at each corner, from the model bench's .ac run on the extracted core (channel run):

![Gain against frequency](plots/gain.png)

Output noise density from .noise at each corner (channel run):

![Output noise density](plots/noise.png)

THD against output amplitude from the model, with the tone bench's points at slow_cold (sweeps run):

![THD against amplitude](plots/thd.png)

The model's curvature is fitted at 0.3 V peak, and it does not follow the transistors at other amplitudes (sweeps run, slow_cold):

| Peak (V) | THD, tone bench (dB) | THD, model (dB) |
|---|---|---|
| 0.1 | -68.6 | -75.6 |
| 0.3 | -65.6 | -65.9 |
| 0.45 | -50.0 | -62.1 |

The drawn core (layout/megcharge_core.tcl):

![Core layout](megcharge_core.png)

## Design choices that SKY130 forces

### Input headroom at 1.62 V, slow and cold

The input pair sits at vcm, 0.4 VDD, which leaves 0.97 V above it at 1.62 V for the pair's source-gate voltage and the tail. At the slow corner and -40 C a pfet_01v8 needs 0.93 to 1.11 V of VSG at 1 uA, so its tail would have no headroom at all. The pair is therefore pfet_01v8_lvt, which needs about 0.62 V there, and no bias branch stacks two PMOS diodes. In the channel run the OTA's least VDS - VDSAT at slow_cold is 82 mV over both output extremes (vcm -0.3 V and +0.3 V), and the gain there is 18.77 dB with -65.6 dB of THD. The least headroom over the whole channel is 72.6 mV at slow_cold, in xbias.xmgn1 (project row, at least 50 mV, pass). The replica's gate sink is five 0.42/3 um nfet_01v8 units in series, so that its drain-end unit's source sits only kT/q ln 5 above vss, because vgr is close to vss at slow_cold. The headroom bench reads the devices of the hand-written netlists, whose names its table needs.

### Pseudo-resistors when hot

A pseudo-resistor's value falls by decades from -40 to 85 C when its gate is free, and junction leakage grows by decades over the same range. Each half of Rf is two 0.42/1 um pfet_01v8 units followed at the midpoint by a 0.42/0.5 um pfet_01v8_lvt unit, and its gates come from a replica of 28 such standard units at a fixed 0.32 pA a unit, so a half saturates near 0.16 pA at 27 C. The lvt unit conducts far more than the standard units at the same gate voltage, so it adds no resistance, and its junction on the midpoint leaks a fifth of a standard one. The input half has its gates on vgr and its own well on inn. The output half has its gates on gf, which a copy of the replica holds one VSG below the output, and its well on the output, so the output swing appears across Rf as drain-source voltage only. The copy's 28 units are drawn with isolated drains of the replica unit's junction, because when hot those drains take a large share of the sink current, and both halves run at one VSG only if the junctions match.

When hot, the junctions of Rf's own nodes conduct in the saturated direction about as much as its channel. The replica's drains on vgr leak in step with them and take a growing share of the fixed sink current from the replica's channel, so Rf's saturated current stays near 0.16 to 0.25 pA from -40 to 85 C. The lower edge is 4.1 Hz at slow_cold and -40 C, 6.2 Hz at fast_hot and 70 C (limit 20 Hz) and 7.2 Hz at fast_hot and 85 C (limit 40 Hz). Over 30 fixed-seed mismatch samples at the fast corners its mean plus three sigma is 7.959123 Hz at 70 C (fast_hot) and 8.448352 Hz at 85 C (fast_hot).

The small saturated current keeps the distortion low at the bottom of the band, where Rf carries its largest share of the feedback current. A 100 Hz tone at 0.3 V peak gives -54.8 dB of THD at tt and -54.5 dB at fast_hot_low_supply, and -52.1 dB at fast_hot (pass). Its third harmonic, from the symmetric saturation of Rf, leads at 85 C.

The output half's gate line gf sits one replica VSG below the output, so under a full-scale tone it must follow the output's trough. At slow_cold that trough (0.35 V) lies below the replica's VSG (0.51 V), and no follower on one supply can hold gf above vss there. Its least level under the 1 kHz tone at 0.3 V peak is -49.5 mV against vss at slow_cold and 107.4 mV at tt (fail, out of reach).

The replica's current is ibias over 11000, so the lower edge follows the bias input (bias sweep run, fast_hot at 70 C):

| ibias (nA) | Lower edge (Hz) |
|---|---|
| 90 | 5.68 |
| 100 | 6.20 |
| 110 | 6.71 |

### DC shift from leakage

Leakage into the input node would be multiplied by Rf, about 4e11 Ohm at 85 C. The input half of Rf therefore sits in its own well on inn, and no junction of that stack conducts from inn to a fixed node. The well's own leakage to the substrate is returned by the reverse-biased junctions of a pfet_01v8_lvt in the input pair's well, with drain and gate on inn and its source on a node of its own. The two leakages follow different temperature laws, so the match holds within a few mV over the hot end only: the output sits 1.3 mV from vcm at fast_hot and 1.3 mV at fast_hot_low_supply (limit 20 mV, project row), against 0.03 mV at tt. The match rests on the kit's junction models, which carry no process spread of leakage. The output offset over mismatch is 2.37 mV sigma at fast_hot (limit 5 mV).

### Gain set by the MIM capacitor's absolute value

The gain is the sensor's capacitance over Cf. The sensor is off chip and does not track the MIM capacitor, whose area capacitance moves by about 11% either way over the corners, so the gain moves with Cf alone. Cf is a 6.75 um square, sized with its drawn plates included. The ac bench reads the sensor's 1 pF over the mid-band gain as 101.3 fF at tt, 115.3 fF at slow_cold and 88.5 fF at fast_hot (loop-gain error of about 1% included), and the gain is 21.06 dB at the low-capacitance corner and 18.77 dB at the high one, inside the 18.5 to 21.5 dB window.

## Using settle_n

At power-up every slow node of the channel (the sensor node, the output and the filtered reference) would otherwise reach its level through a pseudo-resistor, in seconds. With settle_n low, switches short inn to the output and the reference to its divider tap, so the channel starts at its operating point once settle_n is released. The control block holds settle_n low for 66 clock edges after rst_n rises. In the channel run the startup bench, with the control block in the loop through d_cosim and its 32.768 kHz clock, settles within 10 mV in 0.62 ms at worst (fast_hot_low_supply), and a plate step after the release gives 18.76 to 21.06 dB of gain. A hold of 0.16 ms from the start of a 100 us supply ramp also met the startup row at every corner, in runs of the startup bench with a PWL source in place of the block on the first extracted core, outside CI, before Rf was rebuilt for the hot end. Those runs were not repeated.

Without settle_n (tied to VDD), vcm reached its level through the reference's pseudo-resistor alone, in 3.3 to 7.0 s, in runs of the startup bench on the schematic core of an earlier design outside CI, not repeated since. Until then the channel sits away from its operating point.

settle_n is not needed after an overload. After the plate has been stepped by +0.1 V and then -0.1 V for 5 ms each, the output returns within 10 mV of its operating point in 13.855 ms at worst (fast_hot, channel run).
