# megcharge datasheet

This file is written by tools/datasheet.tcl from tools/datasheet_template.md (`make datasheet`). Edit those, not this file.

megcharge is a microwatt read-out channel for a capacitive MEMS microphone, in SKY130 with 1.8 V devices. A single-stage charge amplifier with a pfet_01v8_lvt input pair and a folded cascode turns the sensor's charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pseudo-resistor Rf in parallel with it sets the DC level of the sensor node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. A small control block holds the channel in settle mode for 2 ms after reset.

## Runs

Every figure below names the run that made it.

| Run | Command | Netlists | Verdict |
|---|---|---|---|
| channel | `signoff run signoff/megcharge.toml` on commit 48f20ab6f5cb with local changes | core (OTA, feedback network, and the servo's output and sink on inn) extracted from its layout, capacitance only; bias block and reference as schematics with estimated wire loads, and the rest of the servo as a schematic; model rows from the real-number model in Icarus, fitted on those netlists at each corner; logic rows from Icarus and the OpenROAD flow | SIGNOFF OPEN |
| core | `signoff run signoff/megcharge_core.toml` on commit 48f20ab6f5cb with local changes | core extracted, DRC and LVS | SIGNOFF PASS |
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

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 18.5, at most 21.5 | 19.88 | 18.76 | 21.05 | 18.75 |  | extracted core | pass |
| upper_edge (Hz) | at least 20000 | 4.887e+04 | 5.773e+04 | 4.18e+04 | 5.296e+04 |  | extracted core | pass |
| lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=-40: 5.106; tt temp=27: 4.978; tt temp=70: 4.974; slow_cold temp=-40: 4.136; slow_cold temp=27: 4.107; slow_cold temp=70: 4.214; fast_hot temp=-40: 6.254; fast_hot temp=27: 6.016; fast_hot temp=70: 5.861; fast_hot_low_supply temp=-40: 4.593; fast_hot_low_supply temp=27: 4.46; fast_hot_low_supply temp=70: 4.375 | extracted core | pass |
| lower_edge_hot (Hz) | at most 40 |  |  |  |  | tt temp=85: 5.568; slow_cold temp=85: 4.727; fast_hot temp=85: 6.45; fast_hot_low_supply temp=85: 4.837 | extracted core | pass |
| noise (uVrms) | at most 1000 | 383.9 | 296.5 | 494.6 | 391.2 |  | extracted core | pass |
| thd (dB) | at most -50 | -64.75 | -65.88 | -65.2 | -62.66 |  | extracted core | pass |
| offset_sigma (mV) | at most 5 |  |  |  |  | tt, sigma of 30 samples: 1.875; slow_cold, sigma of 30 samples: 2.154; fast_hot, sigma of 30 samples: 3.691; fast_hot_low_supply, sigma of 30 samples: 3.672 | extracted core | pass |
| power (uW) | at most 14 | 10.95 |  |  |  |  | extracted core | pass |
| function_typical (dB) | at least 18.5, at most 21.5 | 19.88 |  |  |  |  | extracted core | pass |
| function (dB) | at least 18.5, at most 21.5 | 19.88 | 18.76 | 21.05 | 18.75 |  | extracted core | pass |
| stability (deg) | at least 60 | 85.31 | 84.92 | 85.69 | 84.42 |  | extracted core | pass |
| startup (ms) | at most 100 | 1.42 | 2.8 | 39.02 | 70.67 |  | extracted core | pass |
| model_gain (dB) | at most 0.3 | 0.00116 | 0.002191 | 0.009474 | 0.009138 |  | model against extracted | pass |
| logic_bench (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_reset (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_slack (ns) | at least 0 | 0.1612 |  |  |  |  | logic | pass |
| logic_route (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| noise_stretch (uVrms) | at most 600 | 383.9 | 296.5 | 494.6 | 391.2 |  | extracted core | stretch, met |
| supply_rejection (dB) | at least 40 | 36.83 | 37.27 | 35.97 | 37.71 |  | extracted core | stretch, missed |
| dc_out (mV) | at least -20, at most 20 | -1.534 | 0.02702 | 2.3 | 2.492 |  | extracted core | pass |
| dc_vcm (mV) | at least -10, at most 10 | 0.1952 | 0.1568 | 0.2368 | 0.15 |  | extracted core | pass |
| gmin_shift (mV) | at most 1 | 0.0856 | 0.2448 | 0.001238 | 0.0009761 |  | extracted core | pass |
| lower_edge_mismatch (Hz) | at most 20 |  |  |  |  | fast_hot temp=70, 3sigma of 30 samples: 3.653; fast_hot temp=70, 3sigma of 30 samples: 7.803; fast_hot_low_supply temp=70, 3sigma of 30 samples: 2.732; fast_hot_low_supply temp=70, 3sigma of 30 samples: 5.818 | extracted core | pass |
| lower_edge_mismatch_hot (Hz) | at most 40 |  |  |  |  | fast_hot temp=85, 3sigma of 30 samples: 4.816; fast_hot temp=85, 3sigma of 30 samples: 7.885; fast_hot_low_supply temp=85, 3sigma of 30 samples: 3.624; fast_hot_low_supply temp=85, 3sigma of 30 samples: 5.9 | extracted core | pass |
| thd_100hz (dB) | at most -50 |  |  |  |  | tt tone_hz=100: -54.39; slow_cold tone_hz=100: -60.09; fast_hot tone_hz=100: -51.98; fast_hot_low_supply tone_hz=100: -54.32 | extracted core | pass |
| thd_5khz (dB) | at most -50 |  |  |  |  | tt tone_hz=5000: -61.07; slow_cold tone_hz=5000: -57.75; fast_hot tone_hz=5000: -63.26; fast_hot_low_supply tone_hz=5000: -52.91 | extracted core | pass |
| tone_drift (mV) | at least -30, at most 30 |  |  |  |  | tt tone_hz=100: -23.69; tt tone_hz=1000: -20.36; slow_cold tone_hz=100: 10.25; slow_cold tone_hz=1000: -4.447; fast_hot tone_hz=100: 18.5; fast_hot tone_hz=1000: 16.49; fast_hot_low_supply tone_hz=100: 19.48; fast_hot_low_supply tone_hz=1000: 17.87 | extracted core | pass |
| overload_recovery (ms) | at most 100 | 0.005 | 0.005 | 12.87 | 0.005 |  | extracted core | pass |
| startup_gain (dB) | at least 18.5, at most 21.5 | 19.87 | 18.75 | 21.05 | 18.76 |  | extracted core | pass |
| headroom (mV) | at least 50 | 82.77 | 72.59 | 77.24 | 76.07 |  | schematic | pass |
| gf_trough (mV) | at least 0 | 105.5 | -49.42 | 394.8 | 250.2 |  | extracted core | fail, out of reach |
| servo_margin (deg) | at least 45 | 180 | 180 | 63.56 | 63.43 |  | extracted core | pass |
| servo_margin_rest (deg) | at least 45 | 180 | 180 | 85.49 | 85.45 |  | extracted core | pass |
| servo_margin_fast (deg) | at least 45 |  |  |  |  | tt fast=1: 180; slow_cold fast=1: 180; fast_hot fast=1: 47.81; fast_hot_low_supply fast=1: 48.73 | extracted core | pass |
| dc_out_leak_well (mV) | at least -20, at most 20 |  |  |  |  | fast_hot leak_well=0.5: 1.27; fast_hot leak_well=2: 3.656; fast_hot_low_supply leak_well=0.5: 1.437; fast_hot_low_supply leak_well=2: 3.941 | extracted core | pass |
| dc_out_leak_servo (mV) | at least -20, at most 20 |  |  |  |  | fast_hot leak_servo=0.5: 2.69; fast_hot leak_servo=2: 1.285; fast_hot_low_supply leak_servo=0.5: 2.899; fast_hot_low_supply leak_servo=2: 1.454 | extracted core | pass |
| dc_out_leak_sink (mV) | at least -20, at most 20 |  |  |  |  | fast_hot leak_sink=0.5: 1.463; fast_hot leak_sink=2: 3.483; fast_hot_low_supply leak_sink=0.5: 1.632; fast_hot_low_supply leak_sink=2: 3.749 | extracted core | pass |
| tone_drift_leak_well (mV) | at least -30, at most 30 |  |  |  |  | fast_hot leak_well=0.5 tone_hz=100: 14.91; fast_hot leak_well=2 tone_hz=100: 22.29; fast_hot_low_supply leak_well=0.5 tone_hz=100: 15.96; fast_hot_low_supply leak_well=2 tone_hz=100: 23.26 | extracted core | pass |
| tone_drift_leak_servo (mV) | at least -30, at most 30 |  |  |  |  | fast_hot leak_servo=0.5 tone_hz=100: 19.66; fast_hot leak_servo=2 tone_hz=100: 14.97; fast_hot_low_supply leak_servo=0.5 tone_hz=100: 20.63; fast_hot_low_supply leak_servo=2 tone_hz=100: 16.02 | extracted core | pass |
| tone_drift_leak_sink (mV) | at least -30, at most 30 |  |  |  |  | fast_hot leak_sink=0.5 tone_hz=100: 15.67; fast_hot leak_sink=2 tone_hz=100: 21.84; fast_hot_low_supply leak_sink=0.5 tone_hz=100: 16.69; fast_hot_low_supply leak_sink=2 tone_hz=100: 22.81 | extracted core | pass |
| thd_leak_well (dB) | at most -50 |  |  |  |  | fast_hot leak_well=0.5 tone_hz=100: -52.1; fast_hot leak_well=0.5 tone_hz=1000: -65.11; fast_hot leak_well=2 tone_hz=100: -51.6; fast_hot leak_well=2 tone_hz=1000: -65.35; fast_hot_low_supply leak_well=0.5 tone_hz=100: -54.47; fast_hot_low_supply leak_well=0.5 tone_hz=1000: -62.51; fast_hot_low_supply leak_well=2 tone_hz=100: -53.83; fast_hot_low_supply leak_well=2 tone_hz=1000: -62.86 | extracted core | pass |
| thd_leak_servo (dB) | at most -50 |  |  |  |  | fast_hot leak_servo=0.5 tone_hz=100: -51.9; fast_hot leak_servo=0.5 tone_hz=1000: -65.25; fast_hot leak_servo=2 tone_hz=100: -52.1; fast_hot leak_servo=2 tone_hz=1000: -65.1; fast_hot_low_supply leak_servo=0.5 tone_hz=100: -54.22; fast_hot_low_supply leak_servo=0.5 tone_hz=1000: -62.72; fast_hot_low_supply leak_servo=2 tone_hz=100: -54.47; fast_hot_low_supply leak_servo=2 tone_hz=1000: -62.5 | extracted core | pass |
| thd_leak_sink (dB) | at most -50 |  |  |  |  | fast_hot leak_sink=0.5 tone_hz=100: -52.08; fast_hot leak_sink=0.5 tone_hz=1000: -65.12; fast_hot leak_sink=2 tone_hz=100: -51.67; fast_hot leak_sink=2 tone_hz=1000: -65.34; fast_hot_low_supply leak_sink=0.5 tone_hz=100: -54.45; fast_hot_low_supply leak_sink=0.5 tone_hz=1000: -62.53; fast_hot_low_supply leak_sink=2 tone_hz=100: -53.91; fast_hot_low_supply leak_sink=2 tone_hz=1000: -62.85 | extracted core | pass |
| offset_sigma_leak (mV) | at most 5 |  |  |  |  | fast_hot leak_servo=2 leak_sink=2 leak_well=2, sigma of 30 samples: 3.731 | extracted core | pass |
| model_own_gain (dB) | at least 18.5, at most 21.5 | 19.88 | 18.76 | 21.04 | 18.75 |  | model | pass |
| model_upper_edge (Hz) | at least 20000 | 4.873e+04 | 5.756e+04 | 4.17e+04 | 5.283e+04 |  | model | pass |
| model_lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=70: 4.984; slow_cold temp=70: 4.224; fast_hot temp=70: 5.872; fast_hot_low_supply temp=70: 4.384 | model | pass |
| model_lower_edge_hot (Hz) | at most 40 | 4.989 | 4.145 | 6.461 | 4.847 |  | model | pass |
| model_noise (uVrms) | at most 1000 | 386.1 | 298.1 | 493.9 | 391.1 |  | model | pass |
| model_thd (dB) | at most -50 | -64.96 | -66.12 | -65.26 | -62.95 |  | model | pass |

Core run, on the extracted core alone:

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| open_loop_gain (dB) | at least 70 | 71.47 | 70.74 | 71.64 | 70.91 |  | extracted | pass |

The core cell (OTA, feedback network, and the servo's output and sink) is 32055 um^2, DRC-clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (core run). A p-tap ring and an n-well ring at vdd enclose the input pair, both halves of Rf, the inner settle switch, the servo's output and sink, Cf and the whole inn route, and every line that crosses them does so on metal2.

## Distortion and drift under a tone

Every THD row of the channel run, at 0.3 V peak output (1 kHz where no tone frequency is given). At 5 kHz the loop gain is about a fifth of its 1 kHz value, so the output stage's curvature at the 0.35 V trough at 1.62 V shows there. The fold sits at 0.14 V so that the NMOS output cascode stays saturated at that trough, and the fold sinks are wide enough to keep their own headroom and the open-loop gain.

| Row | Conditions | tt | slow_cold | fast_hot | fast_hot_low_supply | Limit | Status |
|---|---|---|---|---|---|---|---|
| thd (dB) |  | -64.75 | -65.88 | -65.2 | -62.66 | at most -50 | pass |
| thd_100hz (dB) | tone_hz=100 | -54.39 | -60.09 | -51.98 | -54.32 | at most -50 | pass |
| thd_5khz (dB) | tone_hz=5000 | -61.07 | -57.75 | -63.26 | -52.91 | at most -50 | pass |
| thd_leak_well (dB) | leak_well=0.5 tone_hz=100 |  |  | -52.1 | -54.47 | at most -50 | pass |
| thd_leak_well (dB) | leak_well=0.5 tone_hz=1000 |  |  | -65.11 | -62.51 | at most -50 | pass |
| thd_leak_well (dB) | leak_well=2 tone_hz=100 |  |  | -51.6 | -53.83 | at most -50 | pass |
| thd_leak_well (dB) | leak_well=2 tone_hz=1000 |  |  | -65.35 | -62.86 | at most -50 | pass |
| thd_leak_servo (dB) | leak_servo=0.5 tone_hz=100 |  |  | -51.9 | -54.22 | at most -50 | pass |
| thd_leak_servo (dB) | leak_servo=0.5 tone_hz=1000 |  |  | -65.25 | -62.72 | at most -50 | pass |
| thd_leak_servo (dB) | leak_servo=2 tone_hz=100 |  |  | -52.1 | -54.47 | at most -50 | pass |
| thd_leak_servo (dB) | leak_servo=2 tone_hz=1000 |  |  | -65.1 | -62.5 | at most -50 | pass |
| thd_leak_sink (dB) | leak_sink=0.5 tone_hz=100 |  |  | -52.08 | -54.45 | at most -50 | pass |
| thd_leak_sink (dB) | leak_sink=0.5 tone_hz=1000 |  |  | -65.12 | -62.53 | at most -50 | pass |
| thd_leak_sink (dB) | leak_sink=2 tone_hz=100 |  |  | -51.67 | -53.91 | at most -50 | pass |
| thd_leak_sink (dB) | leak_sink=2 tone_hz=1000 |  |  | -65.34 | -62.85 | at most -50 | pass |

Under a sustained tone the saturated Rf rectifies, and the output's DC level walks with the large-signal time constant of the feedback network, while the slow servo pulls it back toward the divider tap as far as its pair, which does not follow the tone's troughs, allows. The drift bench switches a tone at 0.3 V peak output on at the operating point and records 3 s. It fits one exponential approach to the cycle means, and where the two modes (the feedback network's and the servo's) follow no one exponential, it fits the record's last third. A level settles when the record holds five of the fitted time constants or the last third spans less than 0.1 mV. A level still moving counts at the farther from the operating point of its last cycle mean and the fitted final level, and at 1 kHz at the hot corners it is still moving: `make drift-record` runs the bench for 10 s there. The drift row judges that level less the operating point at 100 Hz and 1 kHz (channel run):

| Row | Conditions | tt | slow_cold | fast_hot | fast_hot_low_supply | Limit | Status |
|---|---|---|---|---|---|---|---|
| tone_drift (mV) | tone_hz=100 | -23.69 | 10.25 | 18.5 | 19.48 | at least -30, at most 30 | pass |
| tone_drift (mV) | tone_hz=1000 | -20.36 | -4.447 | 16.49 | 17.87 | at least -30, at most 30 | pass |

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
| 0.1 | -68.8 | -75.8 |
| 0.3 | -65.9 | -66.1 |
| 0.45 | -50.0 | -62.4 |

The drawn core (layout/megcharge_core.tcl):

![Core layout](megcharge_core.png)

## Design choices that SKY130 forces

### Input headroom at 1.62 V, slow and cold

The input pair sits at vcm, 0.4 VDD, which leaves 0.97 V above it at 1.62 V for the pair's source-gate voltage and the tail. At the slow corner and -40 C a pfet_01v8 needs 0.93 to 1.11 V of VSG at 1 uA, so its tail would have no headroom at all. The pair is therefore pfet_01v8_lvt, which needs about 0.62 V there, and no bias branch stacks two PMOS diodes. In the channel run the OTA's least VDS - VDSAT at slow_cold is 82 mV over both output extremes (vcm -0.3 V and +0.3 V), and the gain there is 18.76 dB with -65.9 dB of THD. The least headroom over the whole channel is 72.6 mV at slow_cold, in xbias.xmgn1 (project row, at least 50 mV, pass). The replica's gate sink is five 0.42/3 um nfet_01v8 units in series, so that its drain-end unit's source sits only kT/q ln 5 above vss, because vgr is close to vss at slow_cold. The headroom bench reads the devices of the hand-written netlists, whose names its table needs.

### Pseudo-resistors when hot

A pseudo-resistor's value falls by decades from -40 to 85 C when its gate is free, and junction leakage grows by decades over the same range. Each half of Rf is two 0.42/1 um pfet_01v8 units followed at the midpoint by a 0.42/0.5 um pfet_01v8_lvt unit, and its gates come from a replica of 28 such standard units at a fixed 0.32 pA a unit, so a half saturates near 0.16 pA at 27 C. The lvt unit conducts far more than the standard units at the same gate voltage, so it adds no resistance, and its junction on the midpoint leaks a fifth of a standard one. The input half has its gates on vgr and its own well on inn. The output half has its gates on gf, which a copy of the replica holds one VSG below the output, and its well on the output, so the output swing appears across Rf as drain-source voltage only. The copy's 28 units are drawn with isolated drains of the replica unit's junction, because when hot those drains take a large share of the sink current, and both halves run at one VSG only if the junctions match.

When hot, the junctions of Rf's own nodes conduct in the saturated direction about as much as its channel. The replica's drains on vgr leak in step with them and take a growing share of the fixed sink current from the replica's channel, so Rf's saturated current stays near 0.16 to 0.25 pA from -40 to 85 C. The lower edge is 4.1 Hz at slow_cold and -40 C, 5.9 Hz at fast_hot and 70 C (limit 20 Hz) and 6.4 Hz at fast_hot and 85 C (limit 40 Hz). Over 30 fixed-seed mismatch samples at the fast corners its mean plus three sigma is 7.803427 Hz at 70 C (fast_hot) and 7.885424 Hz at 85 C (fast_hot).

The small saturated current keeps the distortion low at the bottom of the band, where Rf carries its largest share of the feedback current. A 100 Hz tone at 0.3 V peak gives -54.4 dB of THD at tt and -54.3 dB at fast_hot_low_supply, and -52.0 dB at fast_hot (pass). Its third harmonic, from the symmetric saturation of Rf, leads at 85 C.

The output half's gate line gf sits one replica VSG below the output, so under a full-scale tone it must follow the output's trough. At slow_cold that trough (0.35 V) lies below the replica's VSG (0.51 V), and no follower on one supply can hold gf above vss there. Its least level under the 1 kHz tone at 0.3 V peak is -49.4 mV against vss at slow_cold and 105.5 mV at tt (fail, out of reach).

The replica's current is ibias over 11000, so the lower edge follows the bias input (bias sweep run, fast_hot at 70 C):

| ibias (nA) | Lower edge (Hz) |
|---|---|
| 90 | 5.34 |
| 100 | 5.86 |
| 110 | 6.37 |

### DC shift from leakage

Leakage into the input node would be multiplied by Rf, about 4e11 Ohm at 85 C. The input half of Rf therefore sits in its own well on inn, and no junction of that stack conducts from inn to a fixed node. The well's own leakage to the substrate, and that of the two drains that the servo puts on inn, are returned by a slow servo of the output's DC level. An lvt pair compares out with the divider tap, which vcm equals at DC, and integrates on 40 pF. Its integrator sets the current of a pfet_01v8 of two fingers on one drain on inn, and a drain at vss in the inn well, of that junction's own model, gives the servo current to return in every case. Nothing rests on two leakages cancelling: the output sits 2.3 mV from vcm at fast_hot and 2.5 mV at fast_hot_low_supply (limit 20 mV, project row), against -1.53 mV at tt. With each leakage on inn at half and twice its value at 85 C, out - vcm reads 3.94057 mV at worst for the inn well (fast_hot_low_supply), 2.89892 mV for the servo output's drain and 3.74939 mV for the sink's drain, and the level under a 100 Hz tone at 0.3 V peak 23.262, 20.628 and 22.8054 mV (limit 30 mV). The servo's loop keeps 63.4302 deg of phase margin under that tone (fast_hot_low_supply), 85.4518 deg at rest and 47.8126 deg at rest with servo_fast high. The output offset over mismatch is 3.69 mV sigma at fast_hot, and 3.730717 mV with every leakage on inn doubled (limit 5 mV).

### Gain set by the MIM capacitor's absolute value

The gain is the sensor's capacitance over Cf. The sensor is off chip and does not track the MIM capacitor, whose area capacitance moves by about 11% either way over the corners, so the gain moves with Cf alone. Cf is a 6.75 um square, sized with its drawn plates included. The ac bench reads the sensor's 1 pF over the mid-band gain as 101.4 fF at tt, 115.4 fF at slow_cold and 88.7 fF at fast_hot (loop-gain error of about 1% included), and the gain is 21.05 dB at the low-capacitance corner and 18.76 dB at the high one, inside the 18.5 to 21.5 dB window.

## Using settle_n

At power-up every slow node of the channel (the sensor node, the output and the filtered reference) would otherwise reach its level through a pseudo-resistor, in seconds. With settle_n low, switches short inn to the output and the reference to its divider tap, so the channel starts at its operating point once settle_n is released. The control block holds settle_n low for 66 clock edges after rst_n rises, and then holds servo_fast high for 2048 edges, while the servo runs 16 times faster to return the leakage that the release leaves on inn. In the channel run, at the four sign-off corners, the startup bench with the control block in the loop through d_cosim and its 32.768 kHz clock settles within 10 mV in 70.675 ms at worst (fast_hot_low_supply), and a plate step after the release gives 18.75 to 21.05 dB of gain. At 85 C on slow and typical devices, outside those corners, start-up misses the 100 ms row at every supply of the range even with the control block's hold, because the servo starts below the current that inn's leakage needs and its fast window ends first.

A release of settle_n 0.16 ms after the start of a 100 us supply ramp leaves vcm and inn short of their levels, and the rest of their rise reaches the output through the noise gain. The startup row then fails at slow_cold, fast_hot and fast_hot_low_supply.

Without settle_n (tied to VDD), vcm reached its level through the reference's pseudo-resistor alone, in 3.3 to 7.0 s, in runs of the startup bench on the schematic core of an earlier design outside CI, not repeated since. Until then the channel sits away from its operating point.

The overload bench steps the plate by +0.1 V for 5 ms and, 25 ms after the end of that knock, by -0.1 V for 5 ms, with settle_n high throughout. Counted from the end of the second knock, the output returns within 10 mV of its operating point by itself in 12.865 ms at worst (fast_hot, channel run). A single knock and a longer overload take longer, and the bench does not measure them.
