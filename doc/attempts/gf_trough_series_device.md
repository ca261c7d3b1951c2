# gf at the trough: a device in series with the follower's sink, and the analysis

A device in series with the follower's sink was considered, so that the sink would stop before gf reached vss.

Analysis: gf rests one replica VSG below the output. At slow_cold the replica needs 0.51 V of VSG at 0.32 pA a unit (0.54 V at the earlier 1 pA), and the output's trough under a 0.3 V peak tone at 1.62 V is 0.35 V, so gf would have to reach about -0.16 V. gf rests only 0.14 V above vss there, too little for a second device to stay saturated, and no follower on one supply can hold gf above vss at that trough. The row is out of reach for this topology.

Measured on the extracted core (tone bench, 1 kHz at 0.3 V peak, `signoff run signoff/megcharge.toml`): gf reaches -49.5 mV at slow_cold. The cost is small there: THD -63.8 dB at 1 kHz and -59.8 dB at 100 Hz, drift -0.6 mV.
