* Switching quad
.subckt quad DP DN LGP LGN IFP IFN VSS
* 11 uA/um at the crossing; minimum L for the lowest Vgs, gate load about 0.2 pF per LO pin
xs1 IFP LGP DP VSS sg13_lv_nmos w=60u l=0.13u ng=12
xs2 IFN LGN DP VSS sg13_lv_nmos w=60u l=0.13u ng=12
xs3 IFN LGP DN VSS sg13_lv_nmos w=60u l=0.13u ng=12
xs4 IFP LGN DN VSS sg13_lv_nmos w=60u l=0.13u ng=12
.ends
