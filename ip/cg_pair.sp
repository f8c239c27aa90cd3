* Common-gate input pair with current sinks
.subckt cg_pair SP SN DP DN VG VBN VSS
* INPUT PAIR
* 2.1 mA at 18 uA/um gives gm + gmb near 24 mS (41 ohm); 120 um holds Vdsat near 0.19 V for the stack
xinp DP VG SP VSS sg13_lv_nmos w=120u l=0.18u ng=24
xinn DN VG SN VSS sg13_lv_nmos w=120u l=0.18u ng=24

* SINKS
* 9 uA/um keeps Vdsat near 0.17 V so SP can sit at 0.22 V; L 0.3 um for ro at 20 MHz
xsinkp SP VBN VSS VSS sg13_lv_nmos w=240u l=0.3u ng=48
xsinkn SN VBN VSS VSS sg13_lv_nmos w=240u l=0.3u ng=48
.ends
