jarmix supply power, enabled, LO running
.include ip/jarmix.sp

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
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
save v(VDD) i(vdd)
tran 2p 30n 0 5p
* the supply comes from v(VDD), since {vdd} is not expanded inside .control
let supply_power = -v(VDD) * i(vdd)
* 48 whole LO periods after 10 ns of settling
meas tran power_avg avg supply_power from=10n to=30n
let power_mw = 1000 * power_avg
print power_mw
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
