jarmix IM2 block bench, common-mode current into the quad at 20 MHz and 4.82 GHz
* Three runs: the injector (inj), neither (plain), and the ideal paths at the diagnostic's point (ideal)
.include ip/rf_dcblock.sp
.include ip/cg_pair.sp
.include ip/im2_injector.sp
.include ip/quad.sp
.include ip/if_load.sp
.include ip/bias.sp
.include bench/im2_ideal.sp
.include bench/im2_target_point.sp

.include bench/twotone_conditions.sp
.param inj=1 ideal=0
.csparam stop={settle + window}

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 50
xbias EN PD VG VBN VBA VBB VBP VBLO VDD 0 bias

* RF SOURCE, TONES AT LO+10 AND LO+30 MHZ
v1p s1p 0 sin(0 {arf} {flo + fif1} 0 0 0)
v2p rfsp s1p sin(0 {arf} {flo + fif2} 0 0 0)
rsp rfsp RFP 50
v1n s1n 0 sin(0 {-arf} {flo + fif1} 0 0 0)
v2n rfsn s1n sin(0 {-arf} {flo + fif2} 0 0 0)
rsn rfsn RFN 50

* INPUT STAGE AND INJECTOR
* inj = 0 hands the aux pair VSS in place of SP and SN, which keeps its DC.
* Ideal switches do this and not .if, because a subcircuit under .if draws other mismatch after reset.
xdcblock RFP RFN SP SN 0 rf_dcblock
xcg SP SN DP DN VG VBN 0 cg_pair
rsap SP AP {inj ? 1m : 1e12}
rsan SN AN {inj ? 1m : 1e12}
rgap AP 0 {inj ? 1e12 : 1m}
rgan AN 0 {inj ? 1e12 : 1m}
xinj AP AN DP DN VBA VBB VBP VDD 0 im2_injector
* ideal = 1 adds the diagnostic's ideal paths at its point, the target that the injector is held to
xideal SP SN DP DN im2_ideal lf_re={ideal * p_lf_re} lf_im={ideal * p_lf_im} hf_re={ideal * p_hf_re} hf_im={ideal * p_hf_im}

* QUAD AT THE CROSSING WITH ITS LOAD
vmp DP DPQ 0
vmn DN DNQ 0
rgp VBLO LGP 2k
rgn VBLO LGN 2k
xquad DPQ DNQ LGP LGN IFP IFN 0 quad
xload IFP IFN PD VDD 0 if_load
vcm vcm 0 0.6
rifp IFP vcm 5k
rifn IFN vcm 5k
cifp IFP 0 2p
cifn IFN 0 2p

.control
set wr_singlescale
set wr_vecnames
save i(vmp) i(vmn)
tran 2p $&stop 0 5p
linearize
let icm = (i(vmp) + i(vmn)) / 2
wrdata im2_block_inj.txt icm

alterparam inj=0
reset
tran 2p $&stop 0 5p
linearize
let icm = (i(vmp) + i(vmn)) / 2
wrdata im2_block_plain.txt icm

alterparam ideal=1
reset
tran 2p $&stop 0 5p
linearize
let icm = (i(vmp) + i(vmn)) / 2
wrdata im2_block_ideal.txt icm
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
