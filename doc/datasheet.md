# megcharge datasheet

This file is written by tools/datasheet.tcl from tools/datasheet_template.md (`make datasheet`). Edit those, not this file.

megcharge is a microwatt read-out channel for a capacitive MEMS microphone, in SKY130 with 1.8 V devices. A single-stage charge amplifier with a pfet_01v8_lvt input pair and a folded cascode turns the sensor's charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pfet_01v8 pseudo-resistor in parallel with it sets the DC level of the sensor node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. A small control block holds the channel in settle mode for 2 ms after reset.

## Runs

Every figure below names the run that made it.

| Run | Command | Netlists | Verdict |
|---|---|---|---|
| channel | `signoff run signoff/megcharge.toml` on commit 3d593b5fef25 | core (OTA and feedback network) extracted from its layout, capacitance only; bias and reference blocks as schematics with estimated wire loads; model rows from the real-number model in Icarus, fitted on those netlists at each corner; logic rows from Icarus and the OpenROAD flow | SIGNOFF OPEN |
| core | `signoff run signoff/megcharge_core.toml` on commit 3d593b5fef25 | core extracted, DRC and LVS | SIGNOFF PASS |
| sweeps | `make sweeps` | model at each corner, and the tone bench on the extracted core at slow_cold | doc/sweeps.md |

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

Channel run, every row of the specification and of the project. Limits are the specification's (project rows hold our own). "Other points" are runs at another temperature or the statistic of a mismatch run of 30 fixed-seed samples. A stretch row gates nothing.

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | at least 18.5, at most 21.5 | 19.9 | 18.78 | 21.07 | 18.78 |  | extracted core | pass |
| upper_edge (Hz) | at least 20000 | 4.986e+04 | 5.896e+04 | 4.262e+04 | 5.381e+04 |  | extracted core | pass |
| lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=-40: 9.981; tt temp=27: 10.01; tt temp=70: 15.64; slow_cold temp=-40: 7.855; slow_cold temp=27: 8.111; slow_cold temp=70: 13.03; fast_hot temp=-40: 12.48; fast_hot temp=27: 12.28; fast_hot temp=70: 18.74; fast_hot_low_supply temp=-40: 9.12; fast_hot_low_supply temp=27: 9.095; fast_hot_low_supply temp=70: 14.04 | extracted core | pass |
| lower_edge_hot (Hz) | at most 40 |  |  |  |  | tt temp=85: 28.55; slow_cold temp=85: 24.09; fast_hot temp=85: 33.85; fast_hot_low_supply temp=85: 25.44 | extracted core | pass |
| noise (uVrms) | at most 1000 | 387.9 | 305.3 | 488.6 | 388.7 |  | extracted core | pass |
| thd (dB) | at most -50 | -62.76 | -61.63 | -56.76 | -57.22 |  | extracted core | pass |
| offset_sigma (mV) | at most 5 |  |  |  |  | tt, sigma of 30 samples: 2.046; slow_cold, sigma of 30 samples: 2.072; fast_hot, sigma of 30 samples: 2.445; fast_hot_low_supply, sigma of 30 samples: 2.448 | extracted core | pass |
| power (uW) | at most 14 | 10.85 |  |  |  |  | extracted core | pass |
| function_typical (dB) | at least 18.5, at most 21.5 | 19.9 |  |  |  |  | extracted core | pass |
| function (dB) | at least 18.5, at most 21.5 | 19.9 | 18.78 | 21.04 | 18.76 |  | extracted core | pass |
| stability (deg) | at least 60 | 85.68 | 85.29 | 86.07 | 84.95 |  | extracted core | pass |
| startup (ms) | at most 100 | 0.325 | 0.38 | 7.775 | 8.005 |  | extracted core | pass |
| model_gain (dB) | at most 0.3 | 0.005605 | 0.004752 | 0.004255 | 0.01011 |  | model against extracted | pass |
| logic_bench (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_reset (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| logic_slack (ns) | at least 0 | 0.1484 |  |  |  |  | logic | pass |
| logic_route (count) | at most 0 | 0 |  |  |  |  | logic | pass |
| noise_stretch (uVrms) | at most 600 | 387.9 | 305.3 | 488.6 | 388.7 |  | extracted core | stretch, met |
| supply_rejection (dB) | at least 40 | 32.08 | 33.28 | 30.25 | 32.54 |  | extracted core | stretch, missed |
| dc_out (mV) | at least -20, at most 20 | 0.1057 | 0.02994 | 13.18 | 13.42 |  | extracted core | pass |
| dc_vcm (mV) | at least -10, at most 10 | 0.1828 | 0.1465 | 0.1929 | 0.0921 |  | extracted core | pass |
| gmin_shift (mV) | at most 1 | 0.1095 | 0.1146 | 0.04183 | 0.03519 |  | extracted core | pass |
| lower_edge_mismatch (Hz) | at most 20 |  |  |  |  | fast_hot temp=-40, 3sigma of 30 samples: 5.318; fast_hot temp=-40, 3sigma of 30 samples: 17.1 | extracted core | pass |
| tone_drift (mV) | at least -30, at most 30 | 0.5957 | -1.036 | 1.676 | 2.368 |  | extracted core | pass |
| overload_recovery (ms) | at most 100 | 10.97 | 6.785 | 9.355 | 10.19 |  | extracted core | pass |
| startup_gain (dB) | at least 18.5, at most 21.5 | 19.89 | 18.77 | 21.06 | 18.78 |  | extracted core | pass |
| headroom (mV) | at least 50 | 85.69 | 23.6 | 61.25 | 60.12 |  | extracted core | fail |
| gf_trough (mV) | at least 0 | 65.43 | -39.57 | 293.9 | 146.9 |  | extracted core | fail |
| model_own_gain (dB) | at least 18.5, at most 21.5 | 19.89 | 18.77 | 21.04 | 18.75 |  | model | pass |
| model_upper_edge (Hz) | at least 20000 | 4.974e+04 | 5.88e+04 | 4.257e+04 | 5.37e+04 |  | model | pass |
| model_lower_edge (Hz) | at most 20 |  |  |  |  | tt temp=70: 15.67; slow_cold temp=70: 13.05; fast_hot temp=70: 18.77; fast_hot_low_supply temp=70: 14.07 | model | pass |
| model_lower_edge_hot (Hz) | at most 40 | 10.04 | 7.872 | 33.87 | 25.48 |  | model | pass |
| model_noise (uVrms) | at most 1000 | 380.6 | 304.7 | 481.7 | 383.8 |  | model | pass |
| model_thd (dB) | at most -50 | -62.91 | -61.77 | -56.89 | -57.36 |  | model | pass |

Core run, on the extracted core alone:

| Row | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply | Other points | From | Status |
|---|---|---|---|---|---|---|---|---|
| open_loop_gain (dB) | at least 70 | 72.38 | 71.75 | 72.6 | 71.94 |  | extracted | pass |

The core cell is 26107 um^2, DRC-clean in the kit's KLayout deck and in Magic's full rules, and matches its schematic in LVS (core run).

## Plots

Gain from the sensor plate to the output at each corner, from the model bench's .ac run on the extracted core (channel run):

![Gain against frequency](plots/gain.png)

Output noise density from .noise at each corner (channel run):

![Output noise density](plots/noise.png)

THD against output amplitude from the model, with the tone bench's points at slow_cold (sweeps run):

![THD against amplitude](plots/thd.png)

The drawn core (layout/megcharge_core.tcl):

![Core layout](megcharge_core.png)

## Design choices that SKY130 forces

### Input headroom at 1.62 V, slow and cold

The input pair sits at vcm, 0.4 VDD, which leaves 0.97 V above it at 1.62 V for the pair's source-gate voltage and the tail. At the slow corner and -40 C a pfet_01v8 needs 0.93 to 1.11 V of VSG at 1 uA, so its tail would have no headroom at all. The pair is therefore pfet_01v8_lvt, which needs about 0.62 V there, and no bias branch stacks two PMOS diodes. In the channel run the OTA's least VDS - VDSAT at slow_cold is 93 mV over both output extremes (vcm -0.3 V and +0.3 V), and the gain there is 18.78 dB with -61.6 dB of THD. The least headroom over the whole channel at slow_cold is 23.6 mV, in the replica's gate sink of the bias block, below the project's 50 mV row and open in signoff/pending.

### Pseudo-resistors when hot, and the DC shift from leakage

A pseudo-resistor's value falls by decades from -40 to 85 C, and junction leakage grows by decades over the same range, so both the lower edge and the DC level of the sensor node move when hot. Rf is biased from a replica, so that it stays within a window at every corner: the lower edge is 7.9 Hz at slow_cold and -40 C, 18.7 Hz at fast_hot and 70 C (limit 20 Hz) and 33.9 Hz at fast_hot and 85 C (limit 40 Hz). Leakage into the input node would be multiplied by Rf, so the input half of Rf sits in its own well on inn, and no junction of that stack conducts from inn to a fixed node. The well's own leakage to the substrate reaches inn through Rf. An n+ diode on the first node of each gate sink adds a current that grows with the same leakage, so both halves of Rf fall when hot and the shift stays bounded: the output sits 13.2 mV above vcm at fast_hot and 13.4 mV at fast_hot_low_supply (limit 20 mV, project row), against 0.11 mV at tt. The output offset over mismatch is 2.45 mV sigma at fast_hot_low_supply (limit 5 mV).

### Gain set by the MIM capacitor's absolute value

The gain is the sensor's capacitance over Cf. The sensor is off chip and does not track the MIM capacitor, whose area capacitance moves by about 11% either way over the corners, so the gain moves with Cf alone. Cf is a 6.74 um square, re-centred after extraction, because the drawn plates add about 5 fF. The ac bench reads the sensor's 1 pF over the mid-band gain as 101.2 fF at tt, 115.1 fF at slow_cold and 88.4 fF at fast_hot (loop-gain error of about 1% included), and the gain is 21.07 dB at the low-capacitance corner and 18.78 dB at the high one, inside the 18.5 to 21.5 dB window.

## Using settle_n

At power-up every slow node of the channel (the sensor node, the output and the filtered reference) would otherwise reach its level through a pseudo-resistor, in seconds. With settle_n low, switches short inn to the output and the reference to its divider tap, so the channel starts at its operating point once settle_n is released. The control block holds settle_n low for 66 clock edges after rst_n rises. In the channel run the startup bench, with the control block in the loop through d_cosim and its 32.768 kHz clock, settles within 10 mV in 8.005 ms at worst (fast_hot_low_supply), and a plate step after the release gives 18.77 to 21.06 dB of gain. A hold of 0.16 ms from the start of a 100 us supply ramp also met the startup row at every corner, in runs of the startup bench with a PWL source in place of the block on the extracted core, outside CI.

Without settle_n (tied to VDD), vcm reached its level through the reference's pseudo-resistor alone, in 3.3 to 7.0 s, in runs of the startup bench on the schematic core outside CI. Until then the channel sits away from its operating point.

settle_n is not needed after an overload. After the plate has been stepped by +0.1 V and then -0.1 V for 5 ms each, the output returns within 10 mV of its operating point in 10.97 ms at worst (tt, channel run).
