* quad without the net LGN
.subckt quad DP DN LGP IFP IFN VSS
xs1a IFP LGP DP VSS sg13_lv_nmos w=15u l=0.13u ng=3 ad=2.85p pd=16.14u as=4.35p ps=26.74u pre_layout=0
Cw0 DP LGP 1f
Cw1 DP LGP 0.5e-15
Cw2 DN LGP 1.5f
Cw5 LGP VSS 8f
Cw7 DP VSS 2.7f
Cw8 DN VSS 2.4f
Cw9 IFP VSS 1.8f
Cw10 IFN VSS 1.8f
Cw11 DN DP 3e-15
Cw12 IFP IFP 9f
.ends quad
