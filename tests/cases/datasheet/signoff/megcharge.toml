include = "signoff/megcharge.limits.toml"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

# PROJECT ROWS

[[spec]]
name = "thd_100hz"
figure = "tone.thd_db"
max = -50
at = {tone_hz = 100}
unit = "dB"

[[spec]]
name = "headroom"
figure = "headroom.headroom_mv"
min = 50
unit = "mV"
