* The cells of bench startup
* cg_pair, extracted by Magic
.subckt cg_pair SP SN DP DN VG VBN VSS
.ends cg_pair
* im2_injector, extracted by Magic
.subckt im2_injector SP SN DP DN VBA VBB VBP VDD VSS
.ends im2_injector
* quad, extracted by Magic
.subckt quad DP DN LGP LGN IFP IFN VSS
.ends quad
* rf_dcblock
.subckt rf_dcblock RFP RFN SP SN VSS
.ends
* lo_bias
.subckt lo_bias LOP LON LGP LGN VBLO VSS
.ends
* if_load
.subckt if_load IFP IFN PD VDD VSS
.ends
* bias
.subckt bias VDD VSS EN VG VBN VBA VBB VBP VBLO PD
.ends
