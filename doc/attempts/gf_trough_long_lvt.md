# gf at the trough: long lvt units

Longer lvt units were tried for the follower and the output half, to bring their current at the hot end back down while keeping the low VSG when cold.

Run: a lone device at ff and 85 C, lengths from 2 to 8 um. At VSG = 0 the units carried 87 pA to 0.5 nA, against the 1 to 2.5 pA a unit that the design then needed, so no gate voltage below the source could be set by a replica on one supply.

Result: dropped. The analysis that closes the row is in gf_trough_series_device.md.
