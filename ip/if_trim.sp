* IF load balance trim
.subckt if_trim IFP IFN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS VDD VSS
* HEADER
* cut by PD like the load header; 38 uA at the largest code drop about 2 mV here against 12 mV in the load header
xhdr VT PD VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4

* CODE INVERTERS
* minimum devices, so the seven of them leak under 0.05 uA at fast_hot with EN low
xi0n G0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi0p G0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi1n G1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p G1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n G2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p G2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi3n G3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p G3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi4n G4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi4p G4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi5n G5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi5p G5 TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xisn SB TRIMS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xisp SB TRIMS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* SIGN SWITCHES
* TRIMS low feeds the bank on IFP, high the bank on IFN; about 90 ohm, 1 % of the whole bank at the largest code
xsp TP TRIMS VT VDD sg13_lv_pmos w=20u l=0.13u ng=4
xsn TN SB VT VDD sg13_lv_pmos w=20u l=0.13u ng=4

* BIT SWITCHES
* width doubles with the bit, so every switch adds the same 2 to 3 % to its resistor at every corner
xbp0 TP0 G0 TP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xbp1 TP1 G1 TP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xbp2 TP2 G2 TP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbp3 TP3 G3 TP VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xbp4 TP4 G4 TP VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xbp5 TP5 G5 TP VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
xbn0 TN0 G0 TN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xbn1 TN1 G1 TN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn2 TN2 G2 TN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbn3 TN3 G3 TN VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xbn4 TN4 G4 TN VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
xbn5 TN5 G5 TN VDD sg13_lv_pmos w=4.8u l=0.13u ng=1

* BALANCE RESISTORS
* 548 kohm is 0.05 % of the 274 ohm load's conductance, the step that a null of the quad's IM2 needs, and each
* bit halves it; rppd like the load, so the step holds over the corners. Folded in segments of under 20 um.
xrp0 TP0 IFP VSS rppd w=0.5u l=19.79u b=51
xrp1 TP1 IFP VSS rppd w=0.5u l=19.80u b=25
xrp2 TP2 IFP VSS rppd w=0.5u l=19.82u b=12
xrp3 TP3 IFP VSS rppd w=0.5u l=18.38u b=6
xrp4 TP4 IFP VSS rppd w=0.5u l=16.05u b=3
xrp5 TP5 IFP VSS rppd w=0.5u l=16.16u b=1
xrn0 TN0 IFN VSS rppd w=0.5u l=19.79u b=51
xrn1 TN1 IFN VSS rppd w=0.5u l=19.80u b=25
xrn2 TN2 IFN VSS rppd w=0.5u l=19.82u b=12
xrn3 TN3 IFN VSS rppd w=0.5u l=18.38u b=6
xrn4 TN4 IFN VSS rppd w=0.5u l=16.05u b=3
xrn5 TN5 IFN VSS rppd w=0.5u l=16.16u b=1
.ends
