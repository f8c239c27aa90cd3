jarmix supply current with EN low, LO running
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

xdut VDD 0 EN RFP RFN LOP LON IFP IFN jarmix

.control
save i(vdd)
* taken from a transient, since an operating point alone can hide a state that is not held
tran 5p 100n 0 10p
meas tran idd_avg avg i(vdd) from=60n to=100n
let idd_ua = -1e6 * idd_avg
print idd_ua
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
