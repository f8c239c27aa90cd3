* IF load with power-down header
.subckt if_load IFP IFN PD VDD VSS
* HEADER
* about 5 ohm on, so the 2.4 mA of both loads drops under 20 mV
xhdr VL PD VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80

* LOADS
* 274 ohm at 5 um width, 25 um2, for about 1 % matching worst of 8; the bias replica copies it at 24 times
xrlp VL IFP VSS rppd w=5u l=5.0u
xrln VL IFN VSS rppd w=5u l=5.0u

* IF CAPACITOR
* 0.5 pF across the IF filters the 2LO ripple and leaves 50 MHz almost flat; its Metal5 bottom plate on IFN
* takes about 6 fF to the substrate, which the extraction carries
xcif IFP IFN cap_cmim w=18u l=18u
.ends
