* Supply, RF and LO sources and IF loads shared by the wake-up benches
.param arf=25.1m alo=0.2
vdd VDD 0 {vdd}

* RF SOURCE
vrfp rfsp 0 sin(0 {arf} 2.45g 0 0 0)
vrfn rfsn 0 sin(0 {-arf} 2.45g 0 0 0)
rsp rfsp RFP 50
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
