* The cells of bench twotone
* rf_dcblock
.subckt rf_dcblock a
.ends
* cg_pair, extracted by Magic
.subckt cg_pair a
.ends
