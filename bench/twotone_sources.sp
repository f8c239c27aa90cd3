* Two-tone sources, LO and IF loads shared by the two-tone benches and the IM2 target diagnostic
.param ph2=0 arf=25.1m alo=0.2 flo=2.4g
* 25.1 mV a side from 50 ohm is -25 dBm available from the 100 ohm differential source
* flo moves the LO, and the tones stay at flo + 10 MHz and flo + 30 MHz

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* RF SOURCE
v1p s1p 0 sin(0 {arf} {flo + 10meg} 0 0 0)
v2p rfsp s1p sin(0 {arf} {flo + 30meg} 0 0 {ph2})
rsp rfsp RFP 50
v1n s1n 0 sin(0 {-arf} {flo + 10meg} 0 0 0)
v2n rfsn s1n sin(0 {-arf} {flo + 30meg} 0 0 {ph2})
rsn rfsn RFN 50

* LO SOURCE
vlop losp 0 sin(0 {alo} {flo} 0 0 0)
vlon losn 0 sin(0 {-alo} {flo} 0 0 0)
rlop losp LOP 50
rlon losn LON 50

* BASEBAND FILTER INPUT
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

