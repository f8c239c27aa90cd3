.param ph2=0 arf=25.1m alo=0.2
* 25.1 mV a side from 50 ohm is -25 dBm available from the 100 ohm differential source

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* RF SOURCE
v1p s1p 0 sin(0 {arf} 2.41g 0 0 0)
v2p rfsp s1p sin(0 {arf} 2.43g 0 0 {ph2})
rsp rfsp RFP 50
v1n s1n 0 sin(0 {-arf} 2.41g 0 0 0)
v2n rfsn s1n sin(0 {-arf} 2.43g 0 0 {ph2})
rsn rfsn RFN 50

* LO SOURCE
vlop losp 0 sin(0 {alo} 2.4g 0 0 0)
vlon losn 0 sin(0 {-alo} 2.4g 0 0 0)
rlop losp LOP 50
rlon losn LON 50

* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(IFP) v(IFN) v(RFP) v(RFN) v(xdut.sp) v(xdut.dp) v(xdut.lgp) v(xdut.lgn) v(xdut.vblo) i(vdd)

op
let vds_sink = v(xdut.sp)
let vds_input = v(xdut.dp) - v(xdut.sp)
let vds_switch = v(IFP) - v(xdut.dp)
let vblo = v(xdut.vblo)
let idd_ma = -1000 * i(vdd)
print vds_sink vds_input vds_switch vblo idd_ma

tran 2p 150n 0 5p
let lo_gate = v(xdut.lgp) - v(xdut.lgn)
meas tran lo_gate_pp pp lo_gate from=50n to=150n
let lo_gate_amp = lo_gate_pp / 2
print lo_gate_amp
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata twotone_p0.txt vif vrf

alterparam ph2=180
reset
tran 2p 150n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
wrdata twotone_p180.txt vif vrf
shell sh $ROOT/bench/cpu_time.sh $$
.endc
