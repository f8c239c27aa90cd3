* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.13u pre_layout=0
X1 VDD G B VDD sg13_lv_pmos ad=0.4p pd=2u as=0.8p ps=5u w=2u l=0.15u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 B G VDD VDD sg13_lv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.15u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.13u pre_layout=0
X6 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.13u pre_layout=0
X7 VDD G B VDD sg13_lv_pmos ad=0.4p pd=2u as=0.8p ps=5u w=2u l=0.15u pre_layout=0
X8 B G VDD VDD sg13_lv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.15u pre_layout=0
X9 B A VSS rppd l=5u w=1u b=0
X10 a VSS cap_cmim l=10u w=10u
Cw0 A B 2.5e-15
Cw1 G VSS 1.25e-15
Rfloat0 n_9 0 1e15
.ends cell
