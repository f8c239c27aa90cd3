* Common-gate input pair with current sinks
.subckt cg_pair SP SN DP DN VG VBN VSS
* INPUT PAIR
* 2 mA at 25 uA/um gives gm + gmb near 20 mS, the 50 ohm match; L above minimum for ro
xinp DP VG SP VSS sg13_lv_nmos w=120u l=0.18u ng=24
xinn DN VG SN VSS sg13_lv_nmos w=120u l=0.18u ng=24

* SINKS
* 12.5 uA/um keeps Vdsat near 0.12 V so SP can sit at 0.2 V; L 0.3 um for ro at 20 MHz
xsinkp SP VBN VSS VSS sg13_lv_nmos w=240u l=0.3u ng=48
xsinkn SN VBN VSS VSS sg13_lv_nmos w=240u l=0.3u ng=48
.ends
