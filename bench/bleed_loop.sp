jarmix bleed loop gain and phase margin, broken at VBP, probed at the replica's load node FR
.include ip/jarmix.sp

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* PORTS AT REST
rsp RFP 0 50
rsn RFN 0 50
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

* PROBE
* An AC current into FR. The second run holds VBP to VDD with 1 F, which zeroes the bleed's controlled current and
* opens the loop; by Blackman's formula the loop gain is the open-loop impedance at FR over the closed-loop one, less 1
.param hold=0
iprobe 0 xdut.xbias.fr dc 0 ac 1u
chold xdut.vbp VDD {1f + hold}

.control
ac dec 40 1e4 1e10
let z_closed = v(xdut.xbias.fr)
alterparam hold=1
reset
ac dec 40 1e4 1e10
let t = v(xdut.xbias.fr) / ac1.z_closed - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac loop_gain_db find t_db at=1e4
meas ac ugf when t_db=0 fall=1
meas ac t_deg_ugf find t_deg at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + t_deg_ugf
print loop_gain_db ugf_mhz pm_deg
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
