# gf at the trough: lvt follower and output half

The follower XGF and the output half of Rf were made pfet_01v8_lvt, so that gf would rest closer to the output and stay above vss at the trough of a 0.3 V tone at slow_cold.

Run: the whole channel on the first drawn core at the four sign-off corners (ac and tone benches). An lvt unit needed only about 0.2 V of VSG at slow_cold, but at 85 C its VSG fell to zero and the lower edge rose to 64 Hz against the 40 Hz limit.

Result: dropped. The analysis that closes the row is in gf_trough_series_device.md.
