kind = "analog"
kit = "sky130"

[[spec]]
name = "open_loop_gain"
figure = "core_gain.open_loop_db"
min = 70
unit = "dB"
