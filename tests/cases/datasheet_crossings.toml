[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_low_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_high_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 6
unit = "dB"
about = "Gain at 2.41 GHz"

[[spec]]
name = "current"
figure = "pd.idd_ua"
max = 2
unit = "uA"
stretch = true
corners = ["typical", "ff_high_hot"]
reason = "the loop is off there"
about = "Supply current with EN low"
