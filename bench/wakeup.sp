jarmix wake-up from power-down, one tone at LO+50 MHz
.include ip/jarmix.sp

.param en0={vdd}

* SUPPLY AND ENABLE
* en0 = vdd is the reference run, enabled from its operating point; en0 = 0 wakes at 20 ns
ven ens 0 pwl(0 {en0} 20n {en0} 20.1n {vdd})
ren ens EN 50

.include bench/wakeup_sources.sp

.include bench/trim_pins.sp
xdut VDD 0 EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS jarmix

.control
set wr_singlescale
set wr_vecnames
save v(IFP) v(IFN) v(RFP) v(RFN) v(EN) v(xdut.lgp) v(xdut.vblo) v(xdut.dp)

tran 2p 150n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let ven = v(EN)
let lgp = v(xdut.lgp)
let vblo = v(xdut.vblo)
let dp = v(xdut.dp)
wrdata wakeup_ref.txt vif vrf ven lgp vblo dp

alterparam en0=0
reset
tran 2p 420n 0 5p
linearize
let vif = v(IFP) - v(IFN)
let vrf = v(RFP) - v(RFN)
let ven = v(EN)
let lgp = v(xdut.lgp)
let vblo = v(xdut.vblo)
let dp = v(xdut.dp)
wrdata wakeup_run.txt vif vrf ven lgp vblo dp
shell sh $ROOT/bench/cpu_time.sh $$
.endc
.end
