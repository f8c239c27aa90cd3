* Two-stage test cell: a three-finger device, two parallel instances, a resistor and a capacitor
.subckt cell A B G VDD VSS
xone B G A VSS sg13_lv_nmos w=6u l=0.13u ng=3
xtwoa VDD G B VDD sg13_lv_pmos w=4u l=0.15u ng=2
xtwob VDD G B VDD sg13_lv_pmos w=4u l=0.15u ng=2
xres A B VSS rppd w=1u l=5u
xcap A VSS cap_cmim w=10u l=10u
.ends
