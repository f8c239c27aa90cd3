[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 6
unit = "dB"
about = "Gain, every corner"

[[spec]]
name = "ip2"
figure = "tone.ip2_dbm"
min = 40
unit = "dBm"
samples = 3
about = "IP2, worst of 3 samples"

[[spec]]
name = "ip2_plain"
figure = "plain.ip2_dbm"
min = 40
unit = "dBm"
samples = 3
stretch = true
about = "IP2 without the fix (reference)"

[[goal]]
figure = "ip2_gain_db"
value = "spec.ip2 - spec.ip2_plain"
min = 6
