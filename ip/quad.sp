* Switching quad
.subckt quad DP DN LGP LGN IFP IFN VSS
* Each switch is four 15/0.13 um units, 60 um in all: 11 uA/um at the crossing, minimum L for the lowest Vgs,
* gate load about 0.2 pF per LO pin. The four units of each switch sit in a common centroid with the other
* switches' units, and the kit draws one length deviation per unit, so four units average four draws.
xs1a IFP LGP DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs1b IFP LGP DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs1c IFP LGP DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs1d IFP LGP DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs2a IFN LGN DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs2b IFN LGN DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs2c IFN LGN DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs2d IFN LGN DP VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs3a IFN LGP DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs3b IFN LGP DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs3c IFN LGP DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs3d IFN LGP DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs4a IFP LGN DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs4b IFP LGN DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs4c IFP LGN DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
xs4d IFP LGN DN VSS sg13_lv_nmos w=15u l=0.13u ng=3
.ends
