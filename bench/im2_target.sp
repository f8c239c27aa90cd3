jarmix IM2 target diagnostic: ideal IM2 paths into DP and DN on the no-injection copy (design bench, no row)
* A diagnostic, not a signoff bench: it finds the injection that an injector must make.
* Four cases, each a two-tone pair with tone 2 at 0 and 180 degrees, on one seed's mismatch:
*   zero   ideal gains at zero, which must agree with twotone_noinj
*   point  the point of bench/im2_target_point.sp
*   lf     the point plus 0.02 A/V^2 in phase on the low-pass path (20 MHz)
*   hf     the point plus 0.05 A/V^2 in phase on the high-pass path (4.82 GHz)
* bench/im2_target_fit.py fits the gains from these records over the seeds.
.include bench/im2_ideal.sp
.include bench/jarmix_target.sp
.include bench/im2_target_point.sp
.include bench/twotone_sources.sp

.param on=0 dlf=0 dhf=0
.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix_target
+ lf_re={on * (p_lf_re + dlf)} lf_im={on * p_lf_im} hf_re={on * (p_hf_re + dhf)} hf_im={on * p_hf_im}

.control
set wr_singlescale
set wr_vecnames
save v(IFP) v(IFN) v(RFP) v(RFN) v(xdut.dp) v(xdut.dn)

* ZERO
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_zero_p0.txt vif vrf dp
alterparam ph2=180
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_zero_p180.txt vif vrf dp

* POINT
alterparam on=1
alterparam ph2=0
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_point_p0.txt vif vrf dp
alterparam ph2=180
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_point_p180.txt vif vrf dp

* LOW-PASS STEP
alterparam dlf=0.02
alterparam ph2=0
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_lf_p0.txt vif vrf dp
alterparam ph2=180
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_lf_p180.txt vif vrf dp

* HIGH-PASS STEP
alterparam dlf=0
alterparam dhf=0.05
alterparam ph2=0
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_hf_p0.txt vif vrf dp
alterparam ph2=180
reset
tran 2p $&stop 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let dp = v(xdut.dp)
wrdata target_hf_p180.txt vif vrf dp
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
