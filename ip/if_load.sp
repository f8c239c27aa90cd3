* IF load with power-down header
.subckt if_load IFP IFN PD VDD VSS
* HEADER
* about 5 ohm on, so the 2.4 mA of both loads drops under 20 mV
xhdr VL PD VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80

* LOADS
* 274 ohm at 10 um width, 103 um2: the loads' mismatch is the largest term of the IIP2 tail, and four times the
* area of 5 x 5 um halves it, which lifts the model's least IIP2 of 1,000 parts from +38.6 to +43.4 dBm; the bias
* replica copies the load at 24 times
xrlp VL IFP VSS rppd w=10u l=10.26u
xrln VL IFN VSS rppd w=10u l=10.26u

* IF CAPACITOR
* 0.5 pF across the IF filters the 2LO ripple and leaves 50 MHz almost flat; its Metal5 bottom plate on IFN
* takes about 6 fF to the substrate, which the extraction carries
xcif IFP IFN cap_cmim w=18u l=18u
.ends
