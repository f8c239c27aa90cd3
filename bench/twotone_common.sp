.include bench/twotone_sources.sp
* The records carry the LO and the tone amplitude, so that the post script reads the tones where the deck put them
* and refers the products to the level that drove them
.csparam flo_hz={flo}
.csparam arf_v={arf}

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

* Written out, not taken from the conditions' vectors, so that signoff can check that the measure ends inside the
* run; a test holds these times to the settle time and window of bench/twotone_conditions.sp
tran 2p 150n 0 5p
let lo_gate = v(xdut.lgp) - v(xdut.lgn)
meas tran lo_gate_pp pp lo_gate from=50n to=150n
let lo_gate_amp = lo_gate_pp / 2
print lo_gate_amp
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let lo = 0 * vif + flo_hz
let arf = 0 * vif + arf_v
wrdata twotone_p0.txt vif vrf lo arf

alterparam ph2=180
reset
tran 2p 150n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let lo = 0 * vif + flo_hz
let arf = 0 * vif + arf_v
wrdata twotone_p180.txt vif vrf lo arf
shell sh $ROOT/bench/cpu_time.sh $$
.endc
