* Common-gate input pair with current sinks
.subckt cg_pair SP SN DP DN VG VBN VSS
* INPUT PAIR
* 2.4 mA at 20 uA/um; minimum L lowers Vdsat for the 1.08 V stack and raises gm at the same current, which
* the 5 GHz gain needs; 120 um keeps Vdsat near 0.2 V
xinp DP VG SP VSS sg13_lv_nmos w=120u l=0.13u ng=24
xinn DN VG SN VSS sg13_lv_nmos w=120u l=0.13u ng=24

* SINKS
* 9 uA/um keeps Vdsat near 0.17 V so SP can sit at 0.22 V; L 0.3 um for ro at 20 MHz; 264 um rather than 240
* lifts the quad current at slow_cold, where IIP3 follows it
xsinkp SP VBN VSS VSS sg13_lv_nmos w=264u l=0.3u ng=48
xsinkn SN VBN VSS VSS sg13_lv_nmos w=264u l=0.3u ng=48
.ends
