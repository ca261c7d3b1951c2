# Sweeps of the model

Written by tools/sweeps.tcl from `make sweeps`. The model's parameters come from the model bench of the channel sign-off (`make pex`) at each corner, fitted on the extracted core. Every figure below is from the model in Icarus, except the transistor rows at slow_cold.

## THD against output amplitude

1 kHz tone, harmonics 2 to 9, noise off. A value above the specification's -50.0 dB is marked as a miss: the model's curvature is fitted at 0.3 V only, and the specification binds THD at 0.3 V.

| Peak (V) | tt | slow_cold | fast_hot | fast_hot_low_supply |
|---|---|---|---|---|
| 0.03 | -85.1 | -86.3 | -86.2 | -84.0 |
| 0.05 | -80.7 | -81.9 | -81.7 | -79.6 |
| 0.1 | -74.6 | -75.8 | -75.6 | -73.4 |
| 0.15 | -71.1 | -72.3 | -72.0 | -69.7 |
| 0.2 | -68.6 | -69.8 | -69.3 | -67.0 |
| 0.3 | -65.0 | -66.1 | -65.3 | -62.9 |
| 0.4 | -62.4 | -63.5 | -62.1 | -59.8 |
| 0.45 | -61.3 | -62.4 | -60.8 | -58.4 |
| 0.5 | -60.3 | -61.4 | -59.5 | -57.1 |
| 0.6 | -58.6 | -59.6 | -57.2 | -54.7 |

## Model against transistors at slow_cold

The tone bench at slow_cold (core extracted) against the model at the same amplitudes. The model has no mechanism for the drift of the output's DC level under a tone, so its drift stays near zero.

| Peak (V) | THD transistors (dB) | THD model (dB) | Drift transistors (mV) | Drift model (mV) |
|---|---|---|---|---|
| 0.1 | -68.8 | -75.8 | -1.71 | -0.00 |
| 0.3 | -65.9 | -66.1 | -0.52 | -0.00 |
| 0.45 | -50.0 | -62.4 | -0.33 | -0.00 |

## Long spectra

A 1 kHz tone at 0.3 V peak with the model's noise, 2^19 samples at 2 us after 0.2 s, Welch estimate with 2^16-point Hann segments. The densities are in build/sweeps/CORNER/spectrum.txt.

| Corner | Noise density at 100 Hz (uV/rtHz) | at 10 kHz (uV/rtHz) |
|---|---|---|
| tt | 7.60 | 2.52 |
| slow_cold | 6.53 | 1.90 |
| fast_hot | 11.88 | 3.18 |
| fast_hot_low_supply | 9.19 | 2.52 |
