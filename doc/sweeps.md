# Sweeps of the model

Written by tools/sweeps.tcl from `make sweeps`. The model's parameters come from the model bench of `make model-check` at each corner, fitted on the extracted core. Every figure below is from the model in Icarus, except the transistor rows at slow_cold.

## THD against output amplitude

1 kHz tone, harmonics 2 to 9, noise off. A value above the specification's -50.0 dB is marked as a miss: the model's curvature is fitted at 0.3 V only, and the specification binds THD at 0.3 V.

| Peak (V) | tt | slow_cold | fast_hot | fast_hot_low_supply |
|---|---|---|---|---|
| 0.03 | -83.8 | -82.2 | -80.7 | -82.3 |
| 0.05 | -79.4 | -77.8 | -76.1 | -77.7 |
| 0.1 | -73.3 | -71.7 | -69.6 | -71.0 |
| 0.15 | -69.6 | -68.1 | -65.4 | -66.5 |
| 0.2 | -66.9 | -65.5 | -62.1 | -63.0 |
| 0.3 | -62.9 | -61.8 | -56.9 | -57.4 |
| 0.4 | -59.8 | -58.9 | -52.7 | -53.0 |
| 0.45 | -58.5 | -57.7 | -50.9 | -51.1 |
| 0.5 | -57.2 | -56.6 | -49.3 (miss) | -49.4 (miss) |
| 0.6 | -54.9 | -54.6 | -46.4 (miss) | -46.4 (miss) |

## Model against transistors at slow_cold

The tone bench at slow_cold (core extracted) against the model at the same amplitudes. The model has no mechanism for the drift of the output's DC level under a tone, so its drift stays near zero.

| Peak (V) | THD transistors (dB) | THD model (dB) | Drift transistors (mV) | Drift model (mV) |
|---|---|---|---|---|
| 0.1 | -64.3 | -71.7 | -1.08 | -0.00 |
| 0.3 | -61.6 | -61.8 | -1.04 | -0.00 |
| 0.45 | -44.8 | -57.7 | 0.28 | -0.00 |

## Long spectra

A 1 kHz tone at 0.3 V peak with the model's noise, 2^19 samples at 2 us after 0.2 s, Welch estimate with 2^16-point Hann segments. The densities are in build/sweeps/CORNER/spectrum.txt.

| Corner | Noise density at 100 Hz (uV/rtHz) | at 10 kHz (uV/rtHz) |
|---|---|---|
| tt | 8.61 | 2.50 |
| slow_cold | 7.34 | 1.90 |
| fast_hot | 12.09 | 3.15 |
| fast_hot_low_supply | 9.51 | 2.50 |
