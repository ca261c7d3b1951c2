# Sweeps of the model

Written by tools/sweeps.tcl from `make sweeps`. The model's parameters come from the model bench of the channel sign-off (`make pex`) at each corner, fitted on the extracted core. Every figure below is from the model in Icarus, except the transistor rows at slow_cold.

## THD against output amplitude

1 kHz tone, harmonics 2 to 9, noise off. A value above the specification's -50.0 dB is marked as a miss: the model's curvature is fitted at 0.3 V only, and the specification binds THD at 0.3 V.

| Peak (V) | tt | slow_cold | fast_hot | fast_hot_low_supply |
|---|---|---|---|---|
| 0.03 | -84.9 | -86.0 | -85.6 | -83.5 |
| 0.05 | -80.5 | -81.6 | -81.2 | -79.1 |
| 0.1 | -74.4 | -75.6 | -75.1 | -72.9 |
| 0.15 | -70.9 | -72.0 | -71.4 | -69.3 |
| 0.2 | -68.4 | -69.5 | -68.8 | -66.6 |
| 0.3 | -64.8 | -65.9 | -64.8 | -62.6 |
| 0.4 | -62.2 | -63.2 | -61.8 | -59.4 |
| 0.45 | -61.1 | -62.1 | -60.5 | -58.1 |
| 0.5 | -60.1 | -61.1 | -59.3 | -56.8 |
| 0.6 | -58.3 | -59.3 | -57.1 | -54.5 |

## Model against transistors at slow_cold

The tone bench at slow_cold (core extracted) against the model at the same amplitudes. The model has no mechanism for the drift of the output's DC level under a tone, so its drift stays near zero.

| Peak (V) | THD transistors (dB) | THD model (dB) | Drift transistors (mV) | Drift model (mV) |
|---|---|---|---|---|
| 0.1 | -68.6 | -75.6 | -1.71 | -0.00 |
| 0.3 | -65.6 | -65.9 | -0.57 | -0.00 |
| 0.45 | -50.0 | -62.1 | -0.40 | -0.00 |

## Long spectra

A 1 kHz tone at 0.3 V peak with the model's noise, 2^19 samples at 2 us after 0.2 s, Welch estimate with 2^16-point Hann segments. The densities are in build/sweeps/CORNER/spectrum.txt.

| Corner | Noise density at 100 Hz (uV/rtHz) | at 10 kHz (uV/rtHz) |
|---|---|---|
| tt | 7.59 | 2.52 |
| slow_cold | 6.52 | 1.90 |
| fast_hot | 10.63 | 3.19 |
| fast_hot_low_supply | 8.24 | 2.52 |
