* Two-tone sources, LO and IF loads shared by the two-tone benches and the IM2 target diagnostic
.include bench/twotone_conditions.sp
.param ph2=0
* flo moves the LO, and the tones stay at flo + fif1 and flo + fif2
* The control sections take the run length from these vectors, because they expand no parameter.
.csparam settle={settle}
.csparam stop={settle + window}

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50

* RF SOURCE
v1p s1p 0 sin(0 {arf} {flo + fif1} 0 0 0)
v2p rfsp s1p sin(0 {arf} {flo + fif2} 0 0 {ph2})
rsp rfsp RFP 50
v1n s1n 0 sin(0 {-arf} {flo + fif1} 0 0 0)
v2n rfsn s1n sin(0 {-arf} {flo + fif2} 0 0 {ph2})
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

