kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18.5
max = 21.5
unit = "dB"

[[spec]]
name = "lower_edge"
figure = "ac.f_low_hz"
max = 20
at = {temp = [-40, 70]}
unit = "Hz"

[[spec]]
name = "thd"
figure = "tone.thd_db"
max = -50
unit = "dB"

[[spec]]
name = "offset_sigma"
figure = "offset.out_dc_mv"
max = 5
samples = 30
statistic = "sigma"
corners = ["fast_hot"]
unit = "mV"

[[spec]]
name = "supply_rejection"
figure = "psrr.rejection_db"
min = 40
stretch = true
unit = "dB"
