# Rows for the datasheet tests
[library]
cells = ["channel"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 45.0
max = 47.0
unit = "dB"
cell = "channel"
samples = 40

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -56
unit = "dB"
cell = "channel"
stretch = true
at = {vdd = 1.2}

[[spec]]
name = "stage1_f_low"
figure = "stage1.f_low_hz"
max = 264.7
cell = "stage1"
