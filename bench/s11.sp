jarmix differential S11, 0.8 to 5 GHz, LO at rest so the quad sits at the crossing
.include ip/jarmix.sp

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* 100 OHM DIFFERENTIAL PORT
* 1 V of differential EMF, so the incident wave at the pins is 0.5 V
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rsp rfsp RFP 50
rsn rfsn RFN 50

* LO SOURCES AT ZERO
rlop LOP 0 50
rlon LON 0 50

* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix

.control
ac lin 421 0.8g 5g
let s11 = 2 * (v(RFP) - v(RFN)) - 1
let s11_db = db(s11)

* WORST IN THE SPECIFICATION'S BAND AND TO 5 GHZ
meas ac s11_max_db max s11_db from=0.8g to=3g
meas ac s11_5g_max_db max s11_db from=0.8g to=5g
meas ac s11_at_800m_db find s11_db at=0.8g
meas ac s11_at_3g_db find s11_db at=3g
meas ac s11_at_5g_db find s11_db at=5g

* THE CURVE, FOR THE BAND RECORD
set wr_singlescale
set wr_vecnames
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata s11.txt s11_re s11_im
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
