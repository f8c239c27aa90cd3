rf_dcblock series reactance and plate loads, one side
* Each copy has one pin driven and every other pin held at ground, so the current into the held top plate is
* the drive over the series branch, and the rest of the drive current is the driven plate's own load.

* RFP DRIVEN
vrfp1 RFP1 0 dc 0 ac 1
vsp1 SP1 0 dc 0
xdrive RFP1 0 SP1 0 0 rf_dcblock

* SP DRIVEN
vsp2 SP2 0 dc 0 ac 1
vrfp2 RFP2 0 dc 0
xload RFP2 0 SP2 0 0 rf_dcblock

.control
ac lin 1 2.41g 2.41g
let w = 2 * pi * 2.41e9
let zs = 1 / i(vsp1)
let x_ohm = -imag(zs)
let r_ohm = real(zs)
let c_rfp_ff = 1e15 * imag(-i(vrfp1) - i(vsp1)) / w
let c_sp_ff = 1e15 * imag(-i(vsp2) - i(vrfp2)) / w
let c_series_pf = 1e12 / (w * x_ohm)
echo "series_x_ohm = $&x_ohm"
echo "series_r_ohm = $&r_ohm"
echo "series_c_pf = $&c_series_pf"
echo "rfp_plate_ff = $&c_rfp_ff"
echo "sp_plate_ff = $&c_sp_ff"

ac lin 1 0.8g 0.8g
let zs = 1 / i(vsp1)
let x08_ohm = -imag(zs)
echo "series_x_0g8_ohm = $&x08_ohm"
.endc
.end
