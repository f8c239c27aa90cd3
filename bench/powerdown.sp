jarmix current from every source with EN low, LO running
.include ip/jarmix.sp

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 0
ren ens EN 50

* RF PORT, NO SIGNAL
rsp RFP 0 50
rsn RFN 0 50

* LO SOURCE
vlop losp 0 sin(0 0.2 2.4g 0 0 0)
vlon losn 0 sin(0 -0.2 2.4g 0 0 0)
rlop losp LOP 50
rlon losn LON 50

* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix

.control
save i(vdd) i(vcm) i(ven) i(vlop) i(vlon)
* taken from a transient, since an operating point alone can hide a state that is not held
tran 5p 100n 0 10p

* MEAN OVER 96 LO PERIODS
meas tran vdd_avg avg i(vdd) from=60n to=100n
meas tran vcm_avg avg i(vcm) from=60n to=100n
meas tran en_avg avg i(ven) from=60n to=100n
meas tran lop_avg avg i(vlop) from=60n to=100n
meas tran lon_avg avg i(vlon) from=60n to=100n

* CURRENT DRAWN FROM EACH SOURCE
* ngspice counts a source's current from its + node through it, so the current drawn from it is the negative.
* The total adds only what each source delivers, (x + |x|) / 2: the baseband common-mode source can take in
* what the IF header leaks from VDD, and that current, already counted at VDD, must not cancel any other.
let idd_vdd_ua = -1e6 * vdd_avg
let idd_vcm_ua = -1e6 * vcm_avg
let idd_en_ua = -1e6 * en_avg
let idd_lop_ua = -1e6 * lop_avg
let idd_lon_ua = -1e6 * lon_avg
let idd_ua = (idd_vdd_ua + abs(idd_vdd_ua) + idd_vcm_ua + abs(idd_vcm_ua) + idd_en_ua + abs(idd_en_ua) + idd_lop_ua + abs(idd_lop_ua) + idd_lon_ua + abs(idd_lon_ua)) / 2
print idd_vdd_ua idd_vcm_ua idd_en_ua idd_lop_ua idd_lon_ua
print idd_ua
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
